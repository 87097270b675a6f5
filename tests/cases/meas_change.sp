* meas_change: change.inc on values of known largest change from 2.0
* 1.98 and 2.03: 1 % and 1.5 %; 2.02 and 1.94: +1 % and -3 %, whose larger
* magnitude is the negative one; each pair in both orders
R1 a 0 1k
V1 a 0 1
.control
define near(got, want, tol) abs(got - want) le tol
op
let pass = 0
let fail = 0

* the larger change second, then first
let change_reference = 2.0
compose change_values values 1.98 2.03
let change_scale = 1e3
set change_names = ( drift_a_pct ref_a )
.endc
.include ../../benches/meas/change.inc
.control
if near(drift_a_pct, 1.5, 1e-9) and near(ref_a, 2000, 1e-9)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 1.98, 2.03: 1.5 %, reference 2000"
end
compose change_values values 2.03 1.98
set change_names = ( drift_b_pct ref_b )
.endc
.include ../../benches/meas/change.inc
.control
if near(drift_b_pct, 1.5, 1e-9)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 2.03, 1.98: 1.5 %"
end

* a fall larger than the rise, in both orders
compose change_values values 2.02 1.94
set change_names = ( drift_c_pct ref_c )
.endc
.include ../../benches/meas/change.inc
.control
if near(drift_c_pct, 3, 1e-9)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 2.02, 1.94: 3 %"
end
compose change_values values 1.94 2.02
set change_names = ( drift_d_pct ref_d )
.endc
.include ../../benches/meas/change.inc
.control
if near(drift_d_pct, 3, 1e-9)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 1.94, 2.02: 3 %"
end

* one value, on a reference of 1.6 uS shown in uS
let change_reference = 1.6e-6
let change_values = 1.64e-6
let change_scale = 1e6
set change_names = ( drift_e_pct ref_e_us )
.endc
.include ../../benches/meas/change.inc
.control
if near(drift_e_pct, 2.5, 1e-9) and near(ref_e_us, 1.6, 1e-12)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL one value: 2.5 %, reference 1.6 uS"
end
echo "meas_change: $&pass passed, $&fail failed"
.endc
.end
