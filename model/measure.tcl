# measurements of the model and calsweep benches, each an error on input it
# cannot read

# the one value printed as "name = number" in a log; missing, unreadable or
# printed twice with different values is an error
proc figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
                error "figure $name: not a number: '$value'"
            }
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "figure $name: not printed"
    }
    foreach value $found {
        if {$value != [lindex $found 0]} {
            error "figure $name: printed with different values: $found"
        }
    }
    return [expr {double([lindex $found 0])}]
}

# model parameters from the DC solutions of the weights deck (volts): the
# offset at code 128, each bit's step from code 0, the half cell's step
proc trim_weights {e_128 e_0 e_bits e_0_run e_0_search} {
    if {[llength $e_bits] != 8} {
        error "trim_weights: 8 single-bit solutions expected, got [llength $e_bits]"
    }
    set weights [dict create vos $e_128]
    for {set k 0} {$k < 8} {incr k} {
        dict set weights w$k [expr {[lindex $e_bits $k] - $e_0}]
    }
    dict set weights w_half [expr {$e_0_search - $e_0_run}]
    return $weights
}

# OTA gain from dB
proc gain_linear {gain_db} {
    if {![string is double -strict $gain_db] || $gain_db <= 0} {
        error "gain_linear: not a gain in dB: '$gain_db'"
    }
    return [expr {pow(10.0, $gain_db / 20.0)}]
}

# the sweep file: worst residual magnitude among the offsets inside the span,
# how many of them pass the limit, and how many lie inside
proc sweep_summary {text limit_uv} {
    set worst -1.0
    set over 0
    set inside 0
    set lines 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4} {
            error "sweep_summary: 4 columns expected: '$line'"
        }
        lassign $line offset residual code in_span
        foreach value [list $offset $residual] {
            if {![string is double -strict $value]} {
                error "sweep_summary: not a number: '$line'"
            }
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 255
            || ($in_span ne "0" && $in_span ne "1")} {
            error "sweep_summary: bad code or flag: '$line'"
        }
        incr lines
        if {$in_span} {
            incr inside
            set magnitude [expr {abs($residual)}]
            if {$magnitude > $worst} {
                set worst $magnitude
            }
            if {$magnitude > $limit_uv} {
                incr over
            }
        }
    }
    if {$lines == 0} {
        error "sweep_summary: no offsets"
    }
    if {$inside == 0} {
        error "sweep_summary: no offset inside the span"
    }
    return [list $worst $over $inside]
}

# the model's held error against the transistors', both signed (uV), in mV
proc agreement {model_uv transistor_uv} {
    foreach value [list $model_uv $transistor_uv] {
        if {![string is double -strict $value]} {
            error "agreement: not a number: '$value'"
        }
    }
    return [expr {abs($model_uv - $transistor_uv) / 1000.0}]
}
