# command bench reset: the controller from power-on with unknown inputs, in
# Icarus; prints unknown_outputs

set root [file normalize [pwd]]
source [file join $root rtl tb read.tcl]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "\$SIGNOFF_DIR is not set (run under signoff)"
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
cd $dir

set sources {}
foreach source {rtl/arostat_ctrl.sv rtl/tb/reset_tb.sv} {
    lappend sources [file join $root $source]
}
if {[catch {icarus reset_tb $sources} text]} {
    fail $text
}
if {[catch {reset_unknowns $text} unknown]} {
    fail "$unknown (see $dir/reset_tb.log)"
}

foreach line [split $text \n] {
    if {[string match "UNKNOWN *" $line]} {
        puts stderr "reset: $line"
    }
}
puts "unknown_outputs = $unknown"
