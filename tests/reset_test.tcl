# the reset bench on copies of the controller, from the project root:
# tclsh tests/reset_test.tcl. A clean copy counts no unknown output, a copy
# with tests/cases/reset_planted_x.patch applied counts at least one, and a
# copy that does not compile or a run outside signoff fails.
cd [file dirname [file dirname [file normalize [info script]]]]
source rtl/tb/read.tcl
set root [pwd]
set work [file join $root build reset_test]

set passed 0
set failed 0

proc result {name ok message} {
    if {$ok} {
        incr ::passed
        puts "$name: $message"
    } else {
        incr ::failed
        puts "FAIL $name: $message"
    }
}

# a copy of rtl/ under build/reset_test/NAME
proc copy {name} {
    set tree [file join $::work $name]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $::root rtl] [file join $tree rtl]
    return $tree
}

# runs the copy's reset bench; returns its exit status and its output
proc bench {tree {dir sim}} {
    set saved [pwd]
    cd $tree
    if {$dir eq ""} {
        set command [list env -u SIGNOFF_DIR tclsh rtl/tb/bench.tcl reset]
    } else {
        set command [list env SIGNOFF_DIR=[file join $tree $dir] tclsh rtl/tb/bench.tcl reset]
    }
    set status [catch {exec {*}$command 2>@1} output]
    cd $saved
    return [list $status $output]
}

# clean copy
lassign [bench [copy clean]] status output
if {$status == 0 && ![catch {sim_count $output unknown_outputs} count]} {
    result clean [expr {$count == 0}] "unknown_outputs = $count, want 0"
} else {
    result clean 0 "the bench failed: $output"
}

# planted unknown: fol_on left out of the reset
set tree [copy planted]
if {[catch {exec patch -p1 -d $tree -i [file join $root tests cases reset_planted_x.patch]} message]} {
    result planted 0 "the patch did not apply: $message"
} else {
    lassign [bench $tree] status output
    if {$status == 0 && ![catch {sim_count $output unknown_outputs} count]} {
        result planted [expr {$count >= 1 && [string match "*UNKNOWN fol_on*" $output]}] \
            "unknown_outputs = $count, want 1 or more, fol_on among them"
    } else {
        result planted 0 "the bench failed: $output"
    }
}

# a controller that does not compile, and a run without SIGNOFF_DIR
set tree [copy broken]
set channel [open [file join $tree rtl arostat_ctrl.sv] a]
puts $channel "module broken ("
close $channel
lassign [bench $tree] status output
result broken [expr {$status != 0 && ![regexp -line {^unknown_outputs} $output]}] \
    "exit status $status, [lindex [split $output \n] 0]"
lassign [bench [copy clean] ""] status output
result no_dir [expr {$status != 0 && ![regexp -line {^unknown_outputs} $output]}] \
    "exit status $status, [lindex [split $output \n] 0]"

puts "reset_test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
