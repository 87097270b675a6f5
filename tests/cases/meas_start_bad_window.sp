* meas_start_bad_window: must fail, the final value read past the run
Va a 0 pwl(0 0 10m 1 12m 1)
Ra a 0 1k
.control
tran 10u 12m
let start_signal = v(a)
let start_from = 0
let start_final_at = 20m
let start_scale = 1e3
set start_names = ( start_us final_mv )
.endc
.include ../../benches/meas/start.inc
.end
