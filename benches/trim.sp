* trim: regulator at 100 kOhm, DC solutions at codes 128, 0 and 255: two DC
* sweeps of the code that start at 128, so that codes 0 and 255 are solved
* from the solution at 128 (a point that fails is an error, not a guess).
* A higher code steers more trim current into lb, which lowers the OTA output,
* so the loop settles with the sensor voltage lower: the intended direction.
* span_lo_mv = V(0) - V(128), span_hi_mv = V(128) - V(255): positive when the
* DAC moves the offset the intended way; lsb_uv = (V(0) - V(255)) / 255, the
* input-referred step of one code.
.include cells.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 rsens=1e5 code=128
.include held.inc
* KLU: with the default solver the operating point did not converge at ff,
* -40 C, 3.6 V
.option klu
Rsl  top sense 1
.control
dc vcode 128 0 -128
set sweep_low = $curplot
dc vcode 128 255 127
set sweep_high = $curplot
setplot new
let span_out = {$sweep_low}.v(top)[1]
let span_code = 0
set span_low = $curplot
setplot new
let span_out = {$sweep_low}.v(top)[0]
let span_code = 128
set span_mid = $curplot
setplot new
let span_out = {$sweep_high}.v(top)[1]
let span_code = 255
set span_high = $curplot
.endc
.include meas/span.inc
.end
