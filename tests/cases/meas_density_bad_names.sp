* meas_density_bad_names: must fail, one name for two frequencies
Vin in 0 dc 0 ac 1
R1 in a 1k
C1 a 0 159.15494n
.control
noise v(a) Vin dec 20 0.1 5k
setplot noise1
let density_spectrum = onoise_spectrum
compose density_at values 1 1000
let density_scale = 1e9
set density_names = ( a_1hz_nv )
.endc
.include ../../benches/meas/density.inc
.end
