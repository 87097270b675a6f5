* meas_span_bad_order: must fail, the codes run high to low
.param code=0
Vout top 0 {1 - 100u*code}
Rout top 0 1k
.control
alterparam code=255
reset
op
let span_out = v(top)
let span_code = 255
set span_low = $curplot
alterparam code=128
reset
op
let span_out = v(top)
let span_code = 128
set span_mid = $curplot
alterparam code=0
reset
op
let span_out = v(top)
let span_code = 0
set span_high = $curplot
.endc
.include ../../benches/meas/span.inc
.end
