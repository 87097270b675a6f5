# tests of rtl/tb/read.tcl, from the project root: tclsh tests/logic_test.tcl
cd [file dirname [file dirname [file normalize [info script]]]]
source rtl/tb/read.tcl
source tests/check.tcl

set passed 0
set failed 0

# sim_count: padded and unpadded lines, a figure that must not read as a
# prefix or half of itself
check count_known [sim_count [case_text logic_log.txt] failures] 2
check count_checks [sim_count [case_text logic_log.txt] checks] 5857
check count_padded [sim_count [case_text logic_log_clean.txt] failures] 0
check count_unpadded [sim_count [case_text logic_log_clean.txt] checks] 5857
check count_two_digits [sim_count [case_text logic_log_many.txt] failures] 12
check_error count_absent {sim_count [case_text logic_log.txt] unknown_outputs} "*not printed*"

# logic_failures: known answers, then every broken log must fail
check logic_known [logic_failures [case_text logic_log.txt]] 2
check logic_clean [logic_failures [case_text logic_log_clean.txt]] 0
check logic_many [logic_failures [case_text logic_log_many.txt]] 12
foreach {name pattern} {
    logic_log_bad_missing.txt "*failures: not printed*"
    logic_log_bad_garbled.txt "*not a whole number*"
    logic_log_bad_hex.txt "*not a whole number*"
    logic_log_bad_negative.txt "*not a whole number*"
    logic_log_bad_fatal.txt "*reports an error: FATAL*"
    logic_log_bad_error.txt "*reports an error: logic_tb: error*"
    logic_log_bad_assert.txt "*reports an error: ERROR*"
    logic_log_bad_twice.txt "*printed 2 times*"
    logic_log_bad_lines.txt "*0 failures counted but 1 FAIL lines*"
    logic_log_bad_nochecks.txt "*no check was made*"
} {
    check_error $name {logic_failures [case_text $name]} $pattern
}
check_error logic_log_none {logic_failures [case_text logic_log_none.txt]} "*no such file*"

# reset_unknowns
check reset_known [reset_unknowns [case_text logic_reset_log.txt]] 2
check reset_clean [reset_unknowns [case_text logic_reset_log_clean.txt]] 0
foreach {name pattern} {
    logic_reset_log_bad_missing.txt "*unknown_outputs: not printed*"
    logic_reset_log_bad_garbled.txt "*not a whole number*"
    logic_reset_log_bad_lines.txt "*0 unknown outputs counted but 1 UNKNOWN lines*"
    logic_reset_log_bad_nosamples.txt "*no sample was taken*"
    logic_reset_log_bad_fatal.txt "*reports an error*"
} {
    check_error $name {reset_unknowns [case_text $name]} $pattern
}
check_error reset_wrong_log {reset_unknowns [case_text logic_log.txt]} "*unknown_outputs: not printed*"

puts "logic_test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
