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

# de/dix at balance from two targets of the null: negative, since current
# into lb lowers e
proc null_slope {e_low ix_low e_high ix_high} {
    if {$ix_high == $ix_low} {
        error "null_slope: the two targets drew the same current"
    }
    set slope [expr {($e_high - $e_low) / double($ix_high - $ix_low)}]
    if {$slope >= 0} {
        error "null_slope: de/dix is $slope V/A, not negative"
    }
    return $slope
}

proc balanced {slope pair} {
    return [expr {[lindex $pair 0] - $slope * [lindex $pair 1]}]
}

# model parameters (volts) from the nulled DC solutions, each an {e ix} pair:
# e - slope ix is the offset the pair would show with no null, taken at balance.
# vos at code 128, w0..w6 adding each bit to 128, w7 from code 0 to 128, the
# half cell from its run side to its search side
proc trim_weights {slope at_128 bits at_0 run search} {
    if {[llength $bits] != 7} {
        error "trim_weights: 7 single-bit solutions expected, got [llength $bits]"
    }
    foreach pair [list $at_128 $at_0 $run $search {*}$bits] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
            || ![string is double -strict [lindex $pair 1]]} {
            error "trim_weights: not an {e ix} pair: '$pair'"
        }
    }
    set vos [balanced $slope $at_128]
    set weights [dict create vos $vos]
    for {set k 0} {$k < 7} {incr k} {
        dict set weights w$k [expr {[balanced $slope [lindex $bits $k]] - $vos}]
    }
    dict set weights w7 [expr {$vos - [balanced $slope $at_0]}]
    dict set weights w_half [expr {[balanced $slope $search] - [balanced $slope $run]}]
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
