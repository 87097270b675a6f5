# tclsh flow/run.tcl WORK_DIR

if {[llength $argv] != 1} {
  puts stderr "usage: tclsh flow/run.tcl WORK_DIR"
  exit 2
}
set work [file normalize [lindex $argv 0]]
set config [file normalize [file join [file dirname [info script]] config.mk]]

if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
  set flow_home $env(FLOW_HOME)
} else {
  set flow_home /opt/orfs/flow
}
if {![file exists [file join $flow_home Makefile]]} {
  puts stderr "flow: no ORFS Makefile under $flow_home"
  exit 1
}

# abc hangs under a long TMPDIR
set env(TMPDIR) /tmp

# make runs in the work folder, so that nothing lands in the flow's own tree
file mkdir $work
cd $work
set log [file join $work flow.log]
set start [clock seconds]
set status [catch {
  exec make -f [file join $flow_home Makefile] \
      DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$flow_home \
      NUM_CORES=1 finish >& $log
} message]
set seconds [expr {[clock seconds] - $start}]

if {$status} {
  puts stderr "flow: make failed after $seconds s, see $log"
  if {![catch {open $log} channel]} {
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-25 end] \n]
  }
  exit 1
}
puts "flow: make finish took $seconds s"
