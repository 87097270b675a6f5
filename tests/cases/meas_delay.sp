* meas_delay: delay.inc on edges of known times, through 0.5 V
* en: rises at 200 us, falls at 1.8 ms, rises again at 1.9 ms (10 ns edges)
* done: falls at 100 us from high, rises at 1.005 ms (805 us after en)
* late: rises at 2.4 ms, 500 us after en's second rise
Ven en 0 pwl(0 0 200u 0 200.01u 1.2 1.8m 1.2 1.80001m 0 1.9m 0 1.90001m 1.2)
Vdone done 0 pwl(0 1.2 100u 1.2 100.01u 0 1.005m 0 1.00501m 1.2)
Vlate late 0 pwl(0 0 2.4m 0 2.40001m 1.2)
.control
define near(got, want, tol) abs(got - want) le tol
tran 0.1u 3m
let pass = 0
let fail = 0
let delay_start = v(en)
let delay_end = v(done)
let delay_level = 0.5
.endc
.include ../../benches/meas/delay.inc
.control
if near(cal_us, 805, 0.01)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 805 us, first rises only"
end
let delay_start = v(done)
let delay_end = v(late)
.endc
.include ../../benches/meas/delay.inc
.control
if near(cal_us, 1395, 0.01)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 1395 us from done to late"
end
echo "meas_delay: $&pass passed, $&fail failed"
.endc
.end
