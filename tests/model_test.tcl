# tests of model/measure.tcl, from the project root: tclsh tests/model_test.tcl
cd [file dirname [file dirname [file normalize [info script]]]]
source model/measure.tcl
source tests/check.tcl

set passed 0
set failed 0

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

# null_slope: 100 uV of target for -0.16 nA is -6.25e5 V/A (1.6 uS); a
# positive slope or equal currents are errors
check slope_known [null_slope 0.0 0.0 100e-6 -0.16e-9] -6.25e5 1e-9
check slope_swapped [null_slope 100e-6 -0.16e-9 0.0 0.0] -6.25e5 1e-9
check_error slope_sign {null_slope 0.0 0.0 100e-6 0.16e-9} "*not negative*"
check_error slope_flat {null_slope 0.0 1e-9 100e-6 1e-9} "*same current*"

# trim_weights: with a slope of -6.25e5 V/A a pair {e ix} reads e + 6.25e5 ix.
# At code 128 -0.2 uV and -0.16 nA: vos -100.2 uV. Bit 3 added: -2 uV and
# -1.9 nA, so w3 = -1189.5 - (-100.2) uV. Code 0: +31 uV and +31 nA, so
# w7 = -100.2 - 19406 uV. Half cell: run side as at 128, search side -0.05
# uV and -0.05 nA, so w_half = -31.3 + 100.2 uV
set slope -6.25e5
set at_128 {-0.2e-6 -0.16e-9}
set bits {}
for {set k 0} {$k < 7} {incr k} {
    lappend bits [list -0.2e-6 [expr {-0.16e-9 - 0.24e-9 * (1 << $k)}]]
}
lset bits 3 {-2e-6 -1.9e-9}
set weights [trim_weights $slope $at_128 $bits {31e-6 31e-9} $at_128 {-0.05e-6 -0.05e-9}]
check weights_vos [dict get $weights vos] -100.2e-6 1e-6
check weights_w0 [dict get $weights w0] -150e-6 1e-6
check weights_w3 [dict get $weights w3] -1089.3e-6 1e-6
check weights_w6 [dict get $weights w6] -9600e-6 1e-6
check weights_w7 [dict get $weights w7] -19506.2e-6 1e-6
check weights_half [dict get $weights w_half] 68.9e-6 1e-6
check_error weights_count {trim_weights $slope $at_128 [lrange $bits 0 5] {31e-6 31e-9} $at_128 $at_128} "*7 single-bit*"
check_error weights_garbled {trim_weights $slope $at_128 $bits {31e-6} $at_128 $at_128} "*not an {e ix} pair*"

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
