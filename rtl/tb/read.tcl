# figures of the controller's benches, read from Icarus's output; each reader
# is an error on output it cannot read

# lines that void a run: Icarus's ERROR and FATAL reports and any "error:"
# a bench prints
proc sim_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(ERROR|FATAL)\M} $line] || [regexp -nocase {\m(error|fatal)\s*:} $line]} {
            lappend found $line
        }
    }
    return $found
}

# the whole number printed once as "name = N" at the start of a line
proc sim_count {text name} {
    set errors [sim_errors $text]
    if {[llength $errors] > 0} {
        error "sim_count $name: the run reports an error: [lindex $errors 0]"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "sim_count $name: not printed"
    }
    if {[llength $found] > 1} {
        error "sim_count $name: printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "sim_count $name: not a whole number: '$value'"
    }
    return [scan $value %d]
}

proc line_count {text pattern} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    return $count
}

# the logic bench: failures, with at least one check made and a FAIL line
# for each failure
proc logic_failures {text} {
    set failures [sim_count $text failures]
    set checks [sim_count $text checks]
    if {$checks == 0} {
        error "logic_failures: no check was made"
    }
    set lines [line_count $text {^FAIL }]
    if {$lines != $failures} {
        error "logic_failures: $failures failures counted but $lines FAIL lines printed"
    }
    return $failures
}

# the reset bench: unknown outputs, with at least one sample taken and an
# UNKNOWN line for each output
proc reset_unknowns {text} {
    set unknown [sim_count $text unknown_outputs]
    if {[sim_count $text samples] == 0} {
        error "reset_unknowns: no sample was taken"
    }
    set lines [line_count $text {^UNKNOWN }]
    if {$lines != $unknown} {
        error "reset_unknowns: $unknown unknown outputs counted but $lines UNKNOWN lines printed"
    }
    return $unknown
}

# compiles the sources with Icarus and runs top in the present folder; returns
# what the run printed, or an error when the compile or the run fails
proc icarus {top sources} {
    if {[catch {exec iverilog -g2012 -o $top.vvp -s $top {*}$sources 2> $top.iverilog.log} message]} {
        error "iverilog failed ($message), see [file join [pwd] $top.iverilog.log]"
    }
    if {[catch {exec vvp -n $top.vvp > $top.log 2>@1} message]} {
        error "vvp failed ($message), see [file join [pwd] $top.log]"
    }
    set channel [open $top.log r]
    set text [read $channel]
    close $channel
    return $text
}
