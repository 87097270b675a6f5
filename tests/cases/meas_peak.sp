* meas_peak: benches/meas/peak.inc on synthetic waveforms with known answers
* Every waveform is a PWL source, so its vertices are samples of the run.
* a: 0.75 at 1.3 ms inside the window 1 .. 2 ms, spikes of 2.0 just outside it
* b: a ramp through the window's end (0.7013 at 1.7013 ms, between samples)
* c, d: two bumps of 0.6 and 0.9, in both orders
* e: a negative waveform, -0.5 with a bump to -0.3
Va a 0 pwl(0 0 0.4m 0 0.5m 2 0.6m 0 1.3m 0.75 1.7m 0 2.4m 0 2.5m 2 2.6m 0 3m 0)
Vb b 0 pwl(0 0 1m 0 2m 1 3m 1)
Vc c 0 pwl(0 0 1.1m 0 1.2m 0.6 1.3m 0 1.5m 0 1.6m 0.9 1.7m 0 3m 0)
Vd d 0 pwl(0 0 1.1m 0 1.2m 0.9 1.3m 0 1.5m 0 1.6m 0.6 1.7m 0 3m 0)
Ve e 0 pwl(0 -0.5 1.4m -0.5 1.5m -0.3 1.6m -0.5 3m -0.5)
Ra a 0 1k
Rb b 0 1k
Rc c 0 1k
Rd d 0 1k
Re e 0 1k

.control
set num_threads=1
let pass = 0
let fail = 0
tran 10u 3m

* known answer, window between the spikes
let peak_value = -999
let peak_wave = v(a)
let peak_from = 1m
let peak_to = 2m
set peak_name = peak_a
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 1) and (abs(peak_value - 0.75) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL known answer: $&peak_value, expected 0.75"
end

* the window's end falls between samples
let peak_value = -999
let peak_wave = v(b)
let peak_from = 1m
let peak_to = 1.7013m
set peak_name = peak_b
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 1) and (abs(peak_value - 0.7013) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL interpolated end: $&peak_value, expected 0.7013"
end

* the larger bump second
let peak_value = -999
let peak_wave = v(c)
let peak_from = 1m
let peak_to = 2m
set peak_name = peak_c
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 1) and (abs(peak_value - 0.9) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL larger bump second: $&peak_value, expected 0.9"
end

* the larger bump first
let peak_value = -999
let peak_wave = v(d)
let peak_from = 1m
let peak_to = 2m
set peak_name = peak_d
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 1) and (abs(peak_value - 0.9) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL larger bump first: $&peak_value, expected 0.9"
end

* a negative waveform keeps its sign
let peak_value = -999
let peak_wave = v(e)
let peak_from = 1m
let peak_to = 2m
set peak_name = peak_e
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 1) and (abs(peak_value + 0.3) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL negative waveform: $&peak_value, expected -0.3"
end

* a window that ends at the run's stop time
let peak_value = -999
let peak_wave = v(b)
let peak_from = 1.5m
let peak_to = 3m
set peak_name = peak_b_end
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 1) and (abs(peak_value - 1) le 1e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL window to the stop time: $&peak_value, expected 1"
end

* inputs are used once: a second include with none set gives no figure
let peak_value = -999
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL stale inputs gave a figure"
end

* no name
let peak_value = -999
let peak_wave = v(a)
let peak_from = 1m
let peak_to = 2m
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure without a name"
end

* window reversed
let peak_value = -999
let peak_wave = v(a)
let peak_from = 2m
let peak_to = 1m
set peak_name = peak_bad
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a reversed window"
end

* window past the end of the run
let peak_value = -999
let peak_wave = v(a)
let peak_from = 2m
let peak_to = 4m
set peak_name = peak_bad
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a window past the run"
end

* a scalar in place of the waveform
let peak_value = -999
let peak_wave = 0.5
let peak_from = 1m
let peak_to = 2m
set peak_name = peak_bad
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a scalar"
end

* a window given as two values
let peak_value = -999
let peak_wave = v(a)
let peak_from = vector(2)*1m
let peak_to = 2m
set peak_name = peak_bad
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure from a window of two values"
end

* no waveform
let peak_value = -999
let peak_from = 1m
let peak_to = 2m
set peak_name = peak_bad
.endc
.include ../../benches/meas/peak.inc
.control
if (peak_ok eq 0) and (peak_value eq -999)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL a figure with no waveform"
end

echo "meas_peak: $&pass passed, $&fail failed"
.endc
.end
