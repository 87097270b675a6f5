# command bench logic: the controller around the real-number model in Icarus;
# prints failures and checks

set root [file normalize [pwd]]
source [file join $root rtl tb read.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "\$SIGNOFF_DIR is not set (run under signoff)"
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
cd $dir

set sources {}
foreach source {rtl/arostat_ctrl.sv model/arostat_model.sv rtl/tb/logic_tb.sv} {
    lappend sources [file join $root $source]
}
if {[catch {icarus logic_tb $sources} text]} {
    fail $text
}
if {[catch {logic_failures $text} failures]} {
    fail "$failures (see $dir/logic_tb.log)"
}

# the failed checks, for the log
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts stderr "logic: $line"
    }
}
puts "failures = $failures"
puts "checks = [sim_count $text checks]"
