* meas_settled_bad_names: must fail, three windows but two names
Vs s 0 1.002
Rs s 0 1k
.control
tran 1u 1m
let settled_signal = v(s)
let settled_reference = 1.0
let settled_scale = 1e3
compose settled_from values 0.1m 0.3m 0.5m
compose settled_to values 0.2m 0.4m 0.6m
let settled_signed = vector(3)*0
set settled_names = ( first_mv second_mv )
set settled_worst = worst_mv
.endc
.include ../../benches/meas/settled.inc
.end
