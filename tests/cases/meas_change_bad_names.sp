* meas_change_bad_names: must fail, one name for two figures
R1 a 0 1k
V1 a 0 1
.control
op
let change_reference = 2.0
compose change_values values 1.98 2.03
let change_scale = 1e3
set change_names = ( drift_pct )
.endc
.include ../../benches/meas/change.inc
.end
