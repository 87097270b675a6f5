* meas_tau63: tau63.inc on RC steps of known time constant
* 10 kOhm and 1 nF (10 us) rising 15 mV at 20 us, 10 kOhm and 0.5 nF (5 us)
* falling 15 mV at 20 us; the 63.2 % point lies at 0.99967 tau after the step
Vup u 0 pwl(0 0.5663 20u 0.5663 20.01u 0.5813)
Ru u up 10k
Cu up 0 1n
Vdn w 0 pwl(0 0.5663 20u 0.5663 20.01u 0.5513)
Rd w dn 10k
Cd dn 0 0.5n
.control
define near(got, want, tol) abs(got - want) le tol
tran 0.1u 200u
let pass = 0
let fail = 0
let tau_signal = v(up)
let tau_step = 20u
compose tau_before values 10u 19u
compose tau_after values 180u 199u
.endc
.include ../../benches/meas/tau63.inc
.control
if near(tau1_us, 10.0, 0.05)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL rising step, 10 us"
end
let tau_signal = v(dn)
.endc
.include ../../benches/meas/tau63.inc
.control
if near(tau1_us, 5.0, 0.05)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL falling step, 5 us"
end
echo "meas_tau63: $&pass passed, $&fail failed"
.endc
.end
