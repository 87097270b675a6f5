* meas_change_bad_zero: must fail, a reference of zero
R1 a 0 1k
V1 a 0 1
.control
op
let change_reference = 0
compose change_values values 1.98 2.03
let change_scale = 1e3
set change_names = ( drift_pct ref )
.endc
.include ../../benches/meas/change.inc
.end
