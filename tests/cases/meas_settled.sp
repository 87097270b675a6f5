* meas_settled: settled.inc on a stepped source of known levels
* levels: 1.002 V to 1 ms, 0.9995 V to 2 ms, 0.997 V to 3 ms, 1.001 V to 4 ms,
* then a ramp from 1.000 V to 1.004 V over 1 ms (average 1.002 V)
Vs s 0 pwl(0 1.002 1m 1.002 1.001m 0.9995 2m 0.9995 2.001m 0.997 3m 0.997 3.001m 1.001
+ 4m 1.001 4.001m 1.000 5.001m 1.004)
Rs s 0 1k
.control
define near(got, want, tol) abs(got - want) le tol
tran 1u 5.001m
let pass = 0
let fail = 0

* the worst last, then first: +2.0 mV and -0.5 mV
let settled_signal = v(s)
let settled_reference = 1.0
let settled_scale = 1e3
compose settled_from values 0.5m 1.5m
compose settled_to values 0.9m 1.9m
let settled_signed = vector(2)*0
set settled_names = ( first_mv second_mv )
set settled_worst = worst_mv
.endc
.include ../../benches/meas/settled.inc
.control
if near(first_mv, 2.0, 1e-6) and near(second_mv, 0.5, 1e-6) and near(worst_mv, 2.0, 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL magnitudes 2.0, 0.5 and worst 2.0"
end
compose settled_from values 1.5m 0.5m
compose settled_to values 1.9m 0.9m
.endc
.include ../../benches/meas/settled.inc
.control
if near(first_mv, 0.5, 1e-6) and near(second_mv, 2.0, 1e-6) and near(worst_mv, 2.0, 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL magnitudes 0.5, 2.0 and worst 2.0 (reversed order)"
end

* the worst a negative error (-3 mV against +1 mV), in uV, with the first signed
let settled_scale = 1e6
compose settled_from values 2.5m 3.5m
compose settled_to values 2.9m 3.9m
compose settled_signed values 1 0
set settled_names = ( low_uv high_uv )
set settled_worst = worst_uv
.endc
.include ../../benches/meas/settled.inc
.control
if near(low_uv, -3000, 1e-3) and near(high_uv, 1000, 1e-3) and near(worst_uv, 3000, 1e-3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL signed -3000 uV, magnitude 1000 uV, worst 3000 uV"
end

* one window, no worst
compose settled_from values 1.2m
compose settled_to values 1.8m
let settled_signed = 1
set settled_names = ( only_uv )
set settled_worst = ( )
.endc
.include ../../benches/meas/settled.inc
.control
if near(only_uv, -500, 1e-3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL signed -500 uV"
end

* an average, not a point: the ramp
compose settled_from values 4.001m
compose settled_to values 5.001m
let settled_signed = 0
set settled_names = ( ramp_uv )
.endc
.include ../../benches/meas/settled.inc
.control
if near(ramp_uv, 2000, 1)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ramp average 2000 uV"
end
echo "meas_settled: $&pass passed, $&fail failed"
.endc
.end
