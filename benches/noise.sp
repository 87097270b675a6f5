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
let density_spectrum = onoise_spectrum
compose density_at values 1 1000
let density_scale = 1e6
set density_names = ( den_1hz_uv den_1khz_uv )
.endc
.include meas/density.inc
.control
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end
