* meas_density_bad_missing: must fail, no spectrum given
Vin in 0 dc 0 ac 1
R1 in a 1k
C1 a 0 159.15494n
.control
noise v(a) Vin dec 20 0.1 5k
setplot noise1
compose density_at values 1 1000
let density_scale = 1e9
set density_names = ( a_1hz_nv a_1khz_nv )
.endc
.include ../../benches/meas/density.inc
.end
