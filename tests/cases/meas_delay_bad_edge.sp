* meas_delay_bad_edge: must fail, the end never rises
Ven en 0 pwl(0 0 200u 0 200.01u 1.2)
Vdone done 0 pwl(0 1.2 500u 1.2 500.01u 0)
.control
tran 0.1u 1m
let delay_start = v(en)
let delay_end = v(done)
let delay_level = 0.5
.endc
.include ../../benches/meas/delay.inc
.end
