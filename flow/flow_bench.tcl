# tclsh flow/flow_bench.tcl, with SIGNOFF_DIR set

set here [file dirname [file normalize [info script]]]
source [file join $here reports.tcl]

set platform /opt/orfs/flow/platforms/ihp-sg13g2
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
  set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
}
set corners [dict create \
  slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

proc figure {name value} {
  puts "$name = $value"
  flush stdout
}

# one corner's timing on the final layout
proc corner_timing {corner liberty results sdc dir} {
  set script [file join $dir sta_$corner.tcl]
  set log [file join $dir sta_$corner.log]
  set channel [open $script w]
  puts $channel "read_liberty {$liberty}"
  puts $channel "read_db {[file join $results 6_final.odb]}"
  puts $channel "read_sdc {$sdc}"
  puts $channel "set_propagated_clock \[all_clocks\]"
  puts $channel "read_spef {[file join $results 6_final.spef]}"
  puts $channel {
report_units
report_checks -path_delay max -format end -group_path_count 100000 -digits 4
report_checks -path_delay min -format end -group_path_count 100000 -digits 4
report_checks -path_delay min_max -digits 4

# size and cell count
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set fill 0
foreach instance [$block getInsts] {
  if {[string match sg13g2_fill_* [[$instance getMaster] getName]]} {
    incr fill
  } else {
    incr cells
  }
}
set um [expr {double([$block getDbUnitsPerMicron])}]
puts [format "design: die %.2f x %.2f um, core %.2f x %.2f um, %d cells and %d fill" \
  [expr {[$die dx] / $um}] [expr {[$die dy] / $um}] \
  [expr {[$core dx] / $um}] [expr {[$core dy] / $um}] $cells $fill]
}
  close $channel

  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
    error "openroad failed at the $corner corner, see $log"
  }
  return [sta_slacks $log]
}

proc main {} {
  global env here corners
  if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    error "SIGNOFF_DIR is not set"
  }
  set dir [file normalize $env(SIGNOFF_DIR)]
  set work [file join $dir orfs]
  set tail [file join ihp-sg13g2 arostat_ctrl base]

  if {[catch {exec tclsh [file join $here run.tcl] $work >@ stdout 2>@ stderr}]} {
    error "the flow failed"
  }

  # routing
  set count [route_violations [file join $work reports $tail 5_route_drc.rpt]]
  set logged [route_log_violations [file join $work logs $tail 5_2_route.log]]
  if {$count != $logged} {
    error "the DRC report holds $count violations, the router's log $logged"
  }
  figure route_violations $count

  # timing, one corner at a time
  set results [file join $work results $tail]
  dict for {corner liberty} $corners {
    set slacks [corner_timing $corner $liberty $results [file join $here constraint.sdc] $dir]
    figure setup_slack_${corner}_ns [dict get $slacks setup]
    figure hold_slack_${corner}_ns [dict get $slacks hold]
    puts "flow: $corner corner, [dict get $slacks setup_endpoints] setup and\
      [dict get $slacks hold_endpoints] hold endpoints"
  }
  if {![catch {open [file join $dir sta_slow.log]} channel]} {
    foreach line [split [read $channel] \n] {
      if {[string match "design: *" $line]} {
        puts "flow: [string range $line 8 end]"
      }
    }
    close $channel
  }
}

if {[catch main message]} {
  puts stderr "flow: $message"
  exit 1
}
