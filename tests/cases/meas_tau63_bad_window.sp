* meas_tau63_bad_window: must fail, the first window overlaps the step
Vup u 0 pwl(0 0.5663 20u 0.5663 20.01u 0.5813)
Ru u up 10k
Cu up 0 1n
.control
tran 0.1u 200u
let tau_signal = v(up)
let tau_step = 20u
compose tau_before values 10u 30u
compose tau_after values 180u 199u
.endc
.include ../../benches/meas/tau63.inc
.end
