* meas_start: start.inc on piecewise-linear waveforms of known start-up time
* a: 0 to 1 over 10 ms from 0: 90 % at 9 ms
* b: 0 until 2 ms, then to 2 at 4 ms: 90 % 1.8 ms after its start at 2 ms
* c: to 1.5 at 1 ms, down to 0.5 at 2 ms, settling at 1 from 3 ms: it rises
* through 0.9 at 0.6 ms, falls through it at 1.6 ms and rises again at 2.8 ms
Va a 0 pwl(0 0 10m 1 12m 1)
Vb b 0 pwl(0 0 2m 0 4m 2 12m 2)
Vc c 0 pwl(0 0 1m 1.5 2m 0.5 3m 1 12m 1)
Ra a 0 1k
Rb b 0 1k
Rc c 0 1k
.control
define near(got, want, tol) abs(got - want) le tol
tran 10u 12m
let pass = 0
let fail = 0

* a ramp from the run's start
let start_signal = v(a)
let start_from = 0
let start_final_at = 11m
let start_scale = 1e3
set start_names = ( start_a_us final_a_mv )
.endc
.include ../../benches/meas/start.inc
.control
if near(start_a_us, 9000, 0.01) and near(final_a_mv, 1000, 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ramp from 0: 9000 us, 1000 mV"
end

* a ramp that starts at 2 ms, read at the run's stop time
let start_signal = v(b)
let start_from = 2m
let start_final_at = 12m
let start_scale = 1e3
set start_names = ( start_b_us final_b_mv )
.endc
.include ../../benches/meas/start.inc
.control
if near(start_b_us, 1800, 0.01) and near(final_b_mv, 2000, 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ramp from 2 ms: 1800 us, 2000 mV"
end

* an overshoot: the first rise counts
let start_signal = v(c)
let start_from = 0
let start_final_at = 11m
let start_scale = 1
set start_names = ( start_c_us final_c )
.endc
.include ../../benches/meas/start.inc
.control
if near(start_c_us, 600, 0.01) and near(final_c, 1, 1e-9)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL overshoot: 600 us, final 1"
end
echo "meas_start: $&pass passed, $&fail failed"
.endc
.end
