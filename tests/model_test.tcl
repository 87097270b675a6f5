# tests of model/measure.tcl, from the project root: tclsh tests/model_test.tcl
cd [file dirname [file dirname [file normalize [info script]]]]
source model/measure.tcl

set passed 0
set failed 0

proc case_text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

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

# figure: known values, padded and repeated lines, missing and garbled ones
set log [case_text model_log.txt]
check figure_signed [figure $log e_128] -3.125e-4
check figure_padded [figure $log gain_db] 106.4
check figure_repeat [figure $log code] 134
check figure_prefix [figure $log e_0] 0.0185
check_error figure_missing {figure $log e_bit_1} "*not printed*"
check_error figure_nan {figure [case_text model_log_bad_nan.txt] gain_db} "*not a number*"
check_error figure_unit {figure [case_text model_log_bad_text.txt] tau1_us} "*not a number*"
check_error figure_twice {figure [case_text model_log_bad_twice.txt] tau1_us} "*different values*"

# trim_weights: bit 3 steps -1.168 mV from code 0, the half cell +73 uV
set bits {}
for {set k 0} {$k < 8} {incr k} {
    lappend bits [expr {0.0185 - 146e-6 * (1 << $k)}]
}
set weights [trim_weights -3.1e-4 0.0185 $bits 0.0185 0.018573]
check weights_vos [dict get $weights vos] -3.1e-4
check weights_w0 [dict get $weights w0] -146e-6 1e-6
check weights_w3 [dict get $weights w3] -1.168e-3 1e-6
check weights_w7 [dict get $weights w7] -18.688e-3 1e-6
check weights_half [dict get $weights w_half] 73e-6 1e-6
check_error weights_count {trim_weights 0 0 {1 2 3} 0 0} "*8 single-bit*"

# gain_linear: 100 dB is 1e5, 6.0206 dB is 2
check gain_100db [gain_linear 100] 1e5 1e-9
check gain_double [gain_linear 6.0206] 2.0 1e-4
check_error gain_garbled {gain_linear abc} "*not a gain*"
check_error gain_negative {gain_linear -3} "*not a gain*"

# sweep_summary: the worst inside is -160.5 uV, first or last; the 9 mV
# outside the span does not count; 151 and -160.5 pass the 150 uV limit
foreach name {model_sweep_worst_first.txt model_sweep_worst_last.txt} {
    lassign [sweep_summary [case_text $name] 150] worst over inside
    check $name.worst $worst 160.5
    check $name.over $over 2
    check $name.inside $inside 4
}
lassign [sweep_summary [case_text model_sweep_worst_first.txt] 155] worst over inside
check sweep_limit_155 $over 1
foreach {name pattern} {
    model_sweep_bad_columns.txt "*4 columns*"
    model_sweep_bad_flag.txt "*bad code or flag*"
    model_sweep_bad_number.txt "*not a number*"
    model_sweep_bad_outside.txt "*no offset inside*"
    model_sweep_bad_empty.txt "*no offsets*"
} {
    check_error $name {sweep_summary [case_text $name] 150} $pattern
}
check_error sweep_missing {sweep_summary [case_text model_sweep_none.txt] 150} "*no such file*"

# agreement: signed errors, so +50 against -50 uV is 0.1 mV
check agree_same_sign [agreement 120 80] 0.04
check agree_swapped [agreement 80 120] 0.04
check agree_opposite [agreement 50 -50] 0.1
check_error agree_garbled {agreement 50 {}} "*not a number*"

puts "model_test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
