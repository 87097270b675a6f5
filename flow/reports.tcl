# readers of the flow's reports: each returns a figure or raises an error

proc read_report {path} {
  if {![file isfile $path]} {
    error "no report $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# violations in the detailed router's DRC report
# The router leaves the report empty when the routing is clean.
proc route_violations {path} {
  set number {-?[0-9]+(?:\.[0-9]+)?}
  set bbox "^\tbbox = \\(($number), ($number)\\) - \\(($number), ($number)\\) on Layer \\S+$"
  set count 0
  set next type
  set index 0
  foreach line [split [read_report $path] \n] {
    incr index
    if {[string trim $line] eq ""} {
      continue
    }
    if {$next eq "type" && [regexp {^violation type: \S} $line]} {
      incr count
      set next srcs
    } elseif {$next eq "srcs" && [regexp "^\tsrcs:" $line]} {
      set next bbox
    } elseif {$next eq "bbox" && [regexp $bbox $line]} {
      set next type
    } else {
      error "$path:$index: unparsed line: $line"
    }
  }
  if {$next ne "type"} {
    error "$path: the last violation is cut short"
  }
  return $count
}

# the router's count after its last iteration
proc route_log_violations {path} {
  set count ""
  foreach line [split [read_report $path] \n] {
    regexp {\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$} $line - count
  }
  if {$count eq ""} {
    error "$path: no count of violations"
  }
  return $count
}

# worst setup and hold slack (ns) in report_checks -format end tables
# Any warning fails, as an SDC line that matches nothing only warns. Each
# row's slack must agree with its required and actual times, so that
# a shifted column or a flipped sign is caught. OpenSTA works in single
# precision, so the tolerance grows with the times.
proc sta_slacks {path} {
  set number {-?[0-9]+\.[0-9]+}
  set row "^(\\S+)(?: \\(\[^)\]*\\))? +($number) +($number) +($number) \\((MET|VIOLATED)\\)$"
  set text [read_report $path]
  if {![regexp -line {^ *time 1ns$} $text]} {
    error "$path: no time unit of 1ns"
  }

  if {[regexp -line {^\[(WARNING|ERROR) .*$} $text line]} {
    error "$path: $line"
  }

  set result [dict create]
  set check ""
  set state outside
  set index 0
  foreach line [split $text \n] {
    incr index
    if {[regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line - kind]} {
      set check [expr {$kind eq "max_delay/setup" ? "setup" : "hold"}]
      set state header
      set rows 0
    } elseif {$state eq "header" && [regexp {^-+$} $line]} {
      set state rows
    } elseif {$state eq "rows" && [string trim $line] eq ""} {
      if {!$rows} {
        error "$path:$index: a $check table without rows"
      }
      set state outside
    } elseif {$state eq "rows"} {
      if {![regexp $row $line - endpoint required actual slack verdict]} {
        error "$path:$index: unparsed row: $line"
      }
      set expected [expr {$check eq "setup" ? $required - $actual : $actual - $required}]
      if {abs($expected - $slack) > 5e-4 + 2e-7 * (abs($required) + abs($actual))} {
        error "$path:$index: slack $slack of $endpoint disagrees with its times"
      }
      if {([string index $slack 0] eq "-") != ($verdict eq "VIOLATED")} {
        error "$path:$index: slack $slack of $endpoint marked $verdict"
      }
      incr rows
      dict incr result ${check}_endpoints
      if {![dict exists $result $check] || $slack < [dict get $result $check]} {
        dict set result $check $slack
      }
    }
  }
  if {$state eq "rows" && !$rows} {
    error "$path: a $check table without rows"
  }
  foreach check {setup hold} {
    if {![dict exists $result $check]} {
      error "$path: no $check table"
    }
  }
  return $result
}
