* meas_density: density.inc on the thermal noise of 1 kOhm through a single
* pole, 4.0714 nV/rtHz (27 C) falling by sqrt(2) at the pole
* pole at 1 kHz: 4.0714 nV/rtHz at 1 Hz, 2.8789 nV/rtHz at 1 kHz
* pole at 1 Hz: 2.8789 nV/rtHz at 1 Hz, 0.0040714 nV/rtHz at 1 kHz
* (the neighbouring points of the sweep lie 6 % or more away)
Vin in 0 dc 0 ac 1
R1 in a 1k
C1 a 0 159.15494n
R2 in b 1k
C2 b 0 159.15494u
.control
define near(got, want, tol) abs(got - want) le tol
let pass = 0
let fail = 0
noise v(a) Vin dec 20 0.1 5k
noise v(b) Vin dec 20 0.1 5k

* pole at 1 kHz, the frequencies rising
setplot noise1
let density_spectrum = onoise_spectrum
compose density_at values 1 1000
let density_scale = 1e9
set density_names = ( a_1hz_nv a_1khz_nv )
.endc
.include ../../benches/meas/density.inc
.control
if near(a_1hz_nv, 4.07137, 0.004) and near(a_1khz_nv, 2.87889, 0.003)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL pole at 1 kHz: 4.0714 and 2.8789 nV/rtHz"
end

* pole at 1 Hz, the frequencies falling
setplot noise3
let density_spectrum = onoise_spectrum
compose density_at values 1000 1
let density_scale = 1e9
set density_names = ( b_1khz_nv b_1hz_nv )
.endc
.include ../../benches/meas/density.inc
.control
if near(b_1hz_nv, 2.87889, 0.003) and near(b_1khz_nv, 0.00407137, 4e-6)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL pole at 1 Hz: 2.8789 and 0.0040714 nV/rtHz"
end

* one frequency
let density_at = 1
set density_names = ( c_1hz_nv )
.endc
.include ../../benches/meas/density.inc
.control
if near(c_1hz_nv, 2.87889, 0.003)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL one frequency: 2.8789 nV/rtHz"
end
echo "meas_density: $&pass passed, $&fail failed"
.endc
.end
