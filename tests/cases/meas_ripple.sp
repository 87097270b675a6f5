* meas_ripple: benches/meas/ripple.inc on synthetic waveforms with known answers
* Every waveform is a PWL source, so its vertices are samples of the run.
* a: a triangle 0.9 .. 1.1 inside the window 1 .. 2 ms, spikes of 3.0 just outside it
* b: a ramp through both ends of the window (1.2013 .. 1.7013 ms, between samples)
* c, d: an excursion of +0.3 and one of -0.1 from 0, in both orders
* e: a constant 1.0
* f: a triangle -1.1 .. -0.9
Va a 0 pwl(0 1 0.4m 1 0.5m 3 0.6m 1 1.1m 1 1.2m 0.9 1.4m 1.1 1.6m 0.9 1.8m 1.1 1.9m 1 2.4m 1 2.5m 3 2.6m 1 3m 1)
Vb b 0 pwl(0 0 1m 0 2m 1 3m 1)
Vc c 0 pwl(0 0 1.1m 0 1.2m 0.3 1.3m 0 1.5m 0 1.6m -0.1 1.7m 0 3m 0)
Vd d 0 pwl(0 0 1.1m 0 1.2m -0.1 1.3m 0 1.5m 0 1.6m 0.3 1.7m 0 3m 0)
Ve e 0 1
Vf f 0 pwl(0 -1 1.1m -1 1.2m -1.1 1.4m -0.9 1.6m -1.1 1.8m -0.9 1.9m -1 3m -1)
Ra a 0 1k
Rb b 0 1k
Rc c 0 1k
Rd d 0 1k
Re e 0 1k
Rf f 0 1k

.control
set num_threads=1
let pass = 0
let fail = 0
tran 10u 3m
* known answer, window between the spikes
let ripple_value = -999
let ripple_wave = v(a)
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_a
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0.2) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL triangle: $&ripple_value, expected 0.2"
end

* both ends of the window fall between samples
let ripple_value = -999
let ripple_wave = v(b)
let ripple_from = 1.2013m
let ripple_to = 1.7013m
set ripple_name = ripple_b
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0.5) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL interpolated ends: $&ripple_value, expected 0.5"
end

* the upward excursion first
let ripple_value = -999
let ripple_wave = v(c)
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_c
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0.4) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL upward excursion first: $&ripple_value, expected 0.4"
end

* the downward excursion first
let ripple_value = -999
let ripple_wave = v(d)
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_d
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0.4) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL downward excursion first: $&ripple_value, expected 0.4"
end

* a constant has none
let ripple_value = -999
let ripple_wave = v(e)
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_e
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL constant: $&ripple_value, expected 0"
end

* a negative waveform
let ripple_value = -999
let ripple_wave = v(f)
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_f
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0.2) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL negative waveform: $&ripple_value, expected 0.2"
end

* a window that ends at the run's stop time
let ripple_value = -999
let ripple_wave = v(b)
let ripple_from = 1.5m
let ripple_to = 3m
set ripple_name = ripple_b_end
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 1) and (abs(ripple_value - 0.5) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL window to the stop time: $&ripple_value, expected 0.5"
end

* inputs are used once: a second include with none set gives no figure
let ripple_value = -999
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL stale inputs gave a figure"
end

* no name
let ripple_value = -999
let ripple_wave = v(a)
let ripple_from = 1m
let ripple_to = 2m
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure without a name"
end

* window reversed
let ripple_value = -999
let ripple_wave = v(a)
let ripple_from = 2m
let ripple_to = 1m
set ripple_name = ripple_bad
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a reversed window"
end

* window past the end of the run
let ripple_value = -999
let ripple_wave = v(a)
let ripple_from = 2m
let ripple_to = 4m
set ripple_name = ripple_bad
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a window past the run"
end

* a scalar in place of the waveform
let ripple_value = -999
let ripple_wave = 0.5
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_bad
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a scalar"
end

* a window given as two values
let ripple_value = -999
let ripple_wave = v(a)
let ripple_from = vector(2)*1m
let ripple_to = 2m
set ripple_name = ripple_bad
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a window of two values"
end

* no waveform
let ripple_value = -999
let ripple_from = 1m
let ripple_to = 2m
set ripple_name = ripple_bad
.endc
.include ../../benches/meas/ripple.inc
.control
if (ripple_ok eq 0) and (ripple_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure with no waveform"
end

echo "meas_ripple: $&pass passed, $&fail failed"
.endc
.end
