# run from the project root. expect lines of a case:
#   expect NAME VALUE      a figure, within tolerance (um), or none
#   expect result PASS     last line RULES PASS and exit 0 (FAIL: exit 1)
#   expect rule NAME PASS  a rule's verdict line
#   expect error TEXT      exit 2, TEXT in the message, no verdict
set tolerance 0.005
cd [file dirname [file dirname [file normalize [info script]]]]
set out_dir build/rules_test

if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts "rules_test: PYTHON_EXE is not set (KLayout's Python writes the test GDS)"
    exit 1
}
file mkdir $out_dir
set cases [lsort [glob -nocomplain tests/cases/rules_*.txt]]
if {![llength $cases]} {
    puts "rules_test: no case under tests/cases"
    exit 1
}

set misses {}
foreach case $cases {
    set name [file rootname [file tail $case]]
    set gds $out_dir/$name.gds
    set expects {}
    set arguments {}
    set nofile 0
    set itself 0
    set channel [open $case]
    foreach line [split [read $channel] \n] {
        set line [string trim [lindex [split $line #] 0]]
        switch -glob -- $line {
            "expect *" {lappend expects [lrange $line 1 end]}
            "args *" {set arguments [lrange $line 1 end]}
            "nofile*" {set nofile 1}
            "itself*" {set itself 1}
        }
    }
    close $channel
    if {![llength $expects]} {
        lappend misses $name
        puts "$name: MISS (the case expects nothing)"
        continue
    }

    file delete -force $gds
    if {$itself} {
        file copy $case $gds
    } elseif {!$nofile && [catch {exec $env(PYTHON_EXE) tests/cases/rules_gds.py $case $gds 2>@1} message]} {
        lappend misses $name
        puts "$name: MISS (writing the GDS failed: $message)"
        continue
    }
    set status 0
    if {[catch {exec tclsh layout/rules.tcl $gds {*}$arguments > $out_dir/$name.out 2> $out_dir/$name.err} - options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    set channel [open $out_dir/$name.out]
    set output [read $channel]
    close $channel
    set channel [open $out_dir/$name.err]
    set errors [read $channel]
    close $channel

    set figures [dict create]
    set verdicts [dict create]
    set lines [split [string trim $output] \n]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line - key value]} {
            dict set figures $key $value
        } elseif {[regexp {^(\S+) (PASS|FAIL)$} $line - key value]} {
            dict set verdicts $key $value
        }
    }

    set problems {}
    set shown {}
    foreach expect $expects {
        lassign $expect key value
        switch -- $key {
            result {
                set wanted [expr {$value eq "PASS" ? 0 : 1}]
                if {[lindex $lines end] ne "RULES $value" || $status != $wanted} {
                    lappend problems "expected RULES $value and exit $wanted, got '[lindex $lines end]' and exit $status"
                }
                lappend shown "RULES [lindex [lindex $lines end] 1]"
            }
            rule {
                set verdict [lindex $expect 2]
                set got [expr {[dict exists $verdicts $value] ? [dict get $verdicts $value] : "missing"}]
                if {$got ne $verdict} {
                    lappend problems "expected $value $verdict, got $got"
                }
                lappend shown "$value $got"
            }
            error {
                set text [lrange $expect 1 end]
                if {$status != 2 || [string first $text $errors] < 0 || [string match "*RULES PASS*" $output]} {
                    lappend problems "expected exit 2 with '$text', got exit $status: [string trim $errors]"
                }
                lappend shown "exit $status: [string trim $errors]"
            }
            default {
                if {![dict exists $figures $key]} {
                    lappend problems "no figure $key"
                    continue
                }
                set got [dict get $figures $key]
                lappend shown "$key = $got"
                if {$value eq "none" || $got eq "none"} {
                    if {$value ne $got} {
                        lappend problems "$key = $got, expected $value"
                    }
                } elseif {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                    lappend problems "$key = $got, expected $value"
                }
            }
        }
    }
    if {[llength $problems]} {
        lappend misses $name
        puts "$name: MISS ([join $problems {; }])"
    } else {
        puts "$name: ok ([join $shown {, }])"
    }
}

if {[llength $misses]} {
    puts "rules_test: [llength $misses] of [llength $cases] cases missed: [join $misses {, }]"
    exit 1
}
puts "rules_test: [llength $cases] cases as expected"
