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
if {[catch {exec iverilog -g2012 -o logic.vvp -s logic_tb {*}$sources 2> iverilog.log} message]} {
    fail "iverilog failed ($message), see $dir/iverilog.log"
}
if {[catch {exec vvp -n logic.vvp > logic.log 2>@1} message]} {
    fail "vvp failed ($message), see $dir/logic.log"
}

set channel [open logic.log r]
set text [read $channel]
close $channel
if {[catch {logic_failures $text} failures]} {
    fail "$failures (see $dir/logic.log)"
}

# the failed checks, for the log
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts stderr "logic: $line"
    }
}
puts "failures = $failures"
puts "checks = [sim_count $text checks]"
