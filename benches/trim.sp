* trim: regulator at 100 kOhm, operating points at codes 0, 128 and 255.
* A higher code steers more trim current into lb, which lowers the OTA output,
* so the loop settles with the sensor voltage lower: the intended direction.
* span_lo_mv = V(0) - V(128), span_hi_mv = V(128) - V(255): positive when the
* DAC moves the offset the intended way; lsb_uv = (V(0) - V(255)) / 255, the
* input-referred step of one code.
.include cells.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 rsens=1e5 code=128
.include held.inc
Rsl  top sense 1
.control
alterparam code=0
reset
op
let span_out = v(top)
let span_code = 0
set span_low = $curplot
alterparam code=128
reset
op
let span_out = v(top)
let span_code = 128
set span_mid = $curplot
alterparam code=255
reset
op
let span_out = v(top)
let span_code = 255
set span_high = $curplot
.endc
.include meas/span.inc
.end
