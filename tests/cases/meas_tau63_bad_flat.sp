* meas_tau63_bad_flat: must fail, no step
Vf f 0 0.5663
Rf f 0 10k
.control
tran 0.1u 200u
let tau_signal = v(f)
let tau_step = 20u
compose tau_before values 10u 19u
compose tau_after values 180u 199u
.endc
.include ../../benches/meas/tau63.inc
.end
