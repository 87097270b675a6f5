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
save top en done d0 d1 d2 d3 d4 d5 d6 d7 xdut.out
tran 0.1u 4.2m 0 2u
meas tran vb avg v(top) from=1.7m to=1.8m
meas tran va avg v(top) from=4.1m to=4.2m
meas tran q0 find v(d0) at=4.19m
meas tran q1 find v(d1) at=4.19m
meas tran q2 find v(d2) at=4.19m
meas tran q3 find v(d3) at=4.19m
meas tran q4 find v(d4) at=4.19m
meas tran q5 find v(d5) at=4.19m
meas tran q6 find v(d6) at=4.19m
meas tran q7 find v(d7) at=4.19m
let vos_before_uv = (vb - 1.0)*1e6
let vos_after_uv = abs(va - 1.0)*1e6
let code = (q0 gt 0.5) + 2*(q1 gt 0.5) + 4*(q2 gt 0.5) + 8*(q3 gt 0.5) + 16*(q4 gt 0.5) + 32*(q5 gt 0.5) + 64*(q6 gt 0.5) + 128*(q7 gt 0.5)
print vos_before_uv vos_after_uv code
.endc
.end
