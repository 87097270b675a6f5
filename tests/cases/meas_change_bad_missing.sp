* meas_change_bad_missing: must fail, no values against the reference
R1 a 0 1k
V1 a 0 1
.control
op
let change_reference = 2.0
let change_scale = 1e3
set change_names = ( drift_pct ref )
.endc
.include ../../benches/meas/change.inc
.end
