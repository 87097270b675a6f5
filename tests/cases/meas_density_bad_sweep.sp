* meas_density_bad_sweep: must fail, 1 Hz is not a point of a sweep from 0.15 Hz
Vin in 0 dc 0 ac 1
R1 in a 1k
C1 a 0 159.15494n
.control
noise v(a) Vin dec 20 0.15 5k
setplot noise1
let density_spectrum = onoise_spectrum
compose density_at values 1 1000
let density_scale = 1e9
set density_names = ( a_1hz_nv a_1khz_nv )
.endc
.include ../../benches/meas/density.inc
.end
