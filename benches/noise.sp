* noise: the sensor voltage's noise in the loop band, closed loop, code held
* at 128, at {rsens}. An estimate from .noise (the devices are silent in a
* transient): noise_uv is the output noise integrated from 0.1 Hz to 5 kHz,
* den_1hz_uv and den_1khz_uv the density at 1 Hz and 1 kHz in uV/rtHz.
.include cells.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 rsens=1e5 code=128
.include held.inc
Rsl  top sense 1
.control
alter Vrefs ac=1
op
noise v(top) Vrefs dec 20 0.1 5k
setplot noise1
* 20 points a decade from 0.1 Hz: 1 Hz and 1 kHz are points 20 and 80
let den = onoise_spectrum*1e6
let f1 = frequency[20]
let f2 = frequency[80]
let den_1hz_uv = den[20]
let den_1khz_uv = den[80]
print f1 f2 den_1hz_uv den_1khz_uv
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end
