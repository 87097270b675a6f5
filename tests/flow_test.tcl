# run from anywhere: tclsh tests/flow_test.tcl
cd [file dirname [file dirname [file normalize [info script]]]]
source flow/reports.tcl
set tolerance 1e-4

# reader, case, expected figures or error
set cases {
  route_violations     flow_route_clean.rpt         0
  route_violations     flow_route_three.rpt         3
  route_violations     flow_route_bad_garbled.rpt   error
  route_violations     flow_route_bad_cut.rpt       error
  route_violations     flow_route_missing.rpt       error
  route_log_violations flow_route_log_falling.log   0
  route_log_violations flow_route_log_rising.log    4
  route_log_violations flow_route_log_bad_none.log  error
  route_log_violations flow_route_log_missing.log   error
  sta_slacks flow_sta.log          {setup 7995.4839 hold 0.1032 setup_endpoints 4 hold_endpoints 3}
  sta_slacks flow_sta_reversed.log {setup 7995.4839 hold 0.1032 setup_endpoints 4 hold_endpoints 3}
  sta_slacks flow_sta_violated.log {setup 7995.4839 hold -0.0503 setup_endpoints 4 hold_endpoints 4}
  sta_slacks flow_sta_bad_unit.log     error
  sta_slacks flow_sta_bad_row.log      error
  sta_slacks flow_sta_bad_sign.log     error
  sta_slacks flow_sta_bad_columns.log  error
  sta_slacks flow_sta_bad_verdict.log  error
  sta_slacks flow_sta_bad_no_hold.log  error
  sta_slacks flow_sta_bad_empty.log    error
  sta_slacks flow_sta_bad_warning.log  error
  sta_slacks flow_sta_missing.log      error
}

set passed 0
set misses {}
set used {}
foreach {reader case expected} $cases {
  set name [file rootname $case]
  lappend used tests/cases/$case
  set status [catch {$reader tests/cases/$case} result]
  if {$expected eq "error"} {
    if {$status} {
      puts "$name: failed as it should ($result)"
      incr passed
    } else {
      puts "$name: MISS (read $result, an error expected)"
      lappend misses $name
    }
    continue
  }
  if {$status} {
    puts "$name: MISS ($result)"
    lappend misses $name
    continue
  }
  if {[llength $expected] == 1} {
    set expected [list value $expected]
    set result [list value $result]
  }
  set wrong {}
  dict for {key value} $expected {
    if {![dict exists $result $key] || abs([dict get $result $key] - $value) > $tolerance} {
      lappend wrong "$key [expr {[dict exists $result $key] ? [dict get $result $key] : "missing"}], expected $value"
    }
  }
  if {[llength $wrong]} {
    puts "$name: MISS ([join $wrong {; }])"
    lappend misses $name
  } else {
    puts "$name: $result"
    incr passed
  }
}

# the bench without its run folder
set name flow_bench_no_dir
set environment [array get env]
unset -nocomplain env(SIGNOFF_DIR)
set status [catch {exec tclsh flow/flow_bench.tcl 2>@1} output]
array set env $environment
if {$status && ![regexp -line {^\S+ = } $output]} {
  puts "$name: failed as it should ($output)"
  incr passed
} else {
  puts "$name: MISS (exit status $status, output $output)"
  lappend misses $name
}

# every case file is read
foreach path [lsort [glob -nocomplain tests/cases/flow_*]] {
  if {$path ni $used} {
    puts "[file tail $path]: MISS (no test reads it)"
    lappend misses [file tail $path]
  }
}

puts "flow_test: $passed passed, [llength $misses] failed"
exit [expr {[llength $misses] > 0}]
