* meas_settled_bad_signal: must fail, no signal given
Vs s 0 1.002
Rs s 0 1k
.control
tran 1u 1m
let settled_reference = 1.0
let settled_scale = 1e3
compose settled_from values 0.1m
compose settled_to values 0.2m
let settled_signed = 0
set settled_names = ( first_mv )
set settled_worst = ( )
.endc
.include ../../benches/meas/settled.inc
.end
