* offset: the whole regulator at 100 kOhm, calibrated right after power-up
* At 100 kOhm the follower's gate sits at the comparator threshold, so
* |Vsens - Vref| is the input offset (finite gain adds (gate - vthr)/A, under
* 1 uV here). en rises at 200 us and the controller calibrates: vos_after_uv,
* a magnitude, at 3.4 ms (the follower starts from its held-off gate and the
* OTA slews about 1.3 mV/us), and the code it chose. Then en falls, ovr rises
* and en rises at 3.5 ms, so the override holds code 128: vos_before_uv,
* signed, at 5.2 ms.
.include cells.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74
* clock: the calibration by 1.005 ms, 106 cycles from 145 us; then the
* override's run state, 26 cycles from 45 us before en falls
.param clk_n1=106 clk_t2=3.355m clk_n2=26
.include cal.inc
Ven   ens 0 pwl(0 0 200u 0 200.005u {vddd} 3.4m {vddd} 3.400005m 0 3.5m 0 3.500005m {vddd})
Ren   ens en 50
Vovr  ovrs 0 pwl(0 0 3.45m 0 3.450005m {vddd})
Rovr  ovrs ovr 50
* ovr_code 128: bit 7 high, the rest low
Voc7  oc7 0 {vddd}
Voc   oc0 0 0
Roc1  oc0 oc1 1
Roc2  oc0 oc2 1
Roc3  oc0 oc3 1
Roc4  oc0 oc4 1
Roc5  oc0 oc5 1
Roc6  oc0 oc6 1
Vrctl rctl 0 100k
.control
save top en done d0 d1 d2 d3 d4 d5 d6 d7 vddd xdut.out
tran 0.1u 5.2m 0 2u
let settled_signal = v(top)
let settled_reference = 1.0
let settled_scale = 1e6
compose settled_from values 3.3m 5.1m
compose settled_to values 3.4m 5.2m
compose settled_signed values 0 1
set settled_names = ( vos_after_uv vos_before_uv )
set settled_worst = ( )
let code_at = 3.39m
.endc
.include meas/settled.inc
.include meas/code.inc
.end
