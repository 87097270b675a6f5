* meas_tau63_bad_settle: must fail, the second window is not settled (tau 100 us)
Vup u 0 pwl(0 0.5663 20u 0.5663 20.01u 0.5813)
Ru u up 100k
Cu up 0 1n
.control
tran 0.1u 200u
let tau_signal = v(up)
let tau_step = 20u
compose tau_before values 10u 19u
compose tau_after values 180u 199u
.endc
.include ../../benches/meas/tau63.inc
.end
