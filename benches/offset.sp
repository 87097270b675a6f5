* offset: the whole regulator at 100 kOhm, where the follower's gate sits at the
* comparator threshold, so |Vsens - Vref| is the input offset (finite gain adds
* (gate - vthr)/A, under 1 uV here). First the override holds code 128 (ovr high
* before en rises at 200 us): vos_before_uv, signed, at 1.8 ms (the follower
* starts from its held-off gate and the OTA slews about 1.3 mV/us). Then en falls
* at 1.8 ms, ovr falls, en rises at 1.9 ms and the controller calibrates:
* vos_after_uv at 4.2 ms, a magnitude, and the code it chose.
.include cells.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74
* clock: the override's run state by about 290 us, 26 cycles from 145 us to
* 405 us; then from 45 us before en falls to 200 us after the calibration's
* done (2.705 ms)
.param clk_n1=26 clk_t2=1.755m clk_n2=115
.include cal.inc
Ven   ens 0 pwl(0 0 200u 0 200.005u {vddd} 1.8m {vddd} 1.800005m 0 1.9m 0 1.900005m {vddd})
Ren   ens en 50
Vovr  ovrs 0 pwl(0 {vddd} 1.85m {vddd} 1.850005m 0)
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
tran 0.1u 4.2m 0 2u
let settled_signal = v(top)
let settled_reference = 1.0
let settled_scale = 1e6
compose settled_from values 1.7m 4.1m
compose settled_to values 1.8m 4.2m
compose settled_signed values 1 0
set settled_names = ( vos_before_uv vos_after_uv )
set settled_worst = ( )
let code_at = 4.19m
.endc
.include meas/settled.inc
.include meas/code.inc
.end
