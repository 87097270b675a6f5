# the controller's command benches logic and reset, in Icarus
# (tclsh rtl/tb/bench.tcl MODE)

set root [file normalize [pwd]]
source [file join $root rtl tb read.tcl]

set mode [lindex $argv 0]
proc fail {message} {
    puts stderr "$::mode: $message"
    exit 1
}

if {[llength $argv] != 1 || $mode ni {logic reset}} {
    fail "usage: tclsh rtl/tb/bench.tcl logic|reset"
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "\$SIGNOFF_DIR is not set (run under signoff)"
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
cd $dir

if {$mode eq "logic"} {
    set files {rtl/arostat_ctrl.sv model/arostat_model.sv rtl/tb/logic_tb.sv}
} else {
    set files {rtl/arostat_ctrl.sv rtl/tb/reset_tb.sv}
}
set sources {}
foreach source $files {
    lappend sources [file join $root $source]
}
if {[catch {icarus ${mode}_tb $sources} text]} {
    fail $text
}

if {$mode eq "logic"} {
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
} else {
    if {[catch {reset_unknowns $text} unknown]} {
        fail "$unknown (see $dir/reset_tb.log)"
    }
    foreach line [split $text \n] {
        if {[string match "UNKNOWN *" $line]} {
            puts stderr "reset: $line"
        }
    }
    puts "unknown_outputs = $unknown"
}
