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
alterparam code=128
reset
op
alterparam code=255
reset
op
let span_lo_mv = (op1.top - op2.top)*1000
let span_hi_mv = (op2.top - op3.top)*1000
let lsb_uv = (op1.top - op3.top)/255*1e6
print span_lo_mv span_hi_mv lsb_uv
.endc
.end
