# checks shared by the tests of the Tcl measurements; each test counts
# ::passed and ::failed

proc case_text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

# a number within a relative tolerance, anything else exactly
proc check {name got want {tolerance 1e-9}} {
    if {[string is double -strict $want]} {
        set ok [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance * max(1.0, abs($want))}]
    } else {
        set ok [expr {$got eq $want}]
    }
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: got '$got', want '$want'"
    }
}

proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr ::passed
            return
        }
        incr ::failed
        puts "FAIL $name: wrong error '$message'"
        return
    }
    incr ::failed
    puts "FAIL $name: no error"
}
