* regulate: the whole regulator with its controller. Supplies ramp, reset
* releases, en rises at 200 us and the controller calibrates (follower held off,
* inputs tied); then the loop runs and the sensor steps 1 k, 10 k, 100 k, 1 M and
* 10 MOhm, each settled: 1 k until 2.5 ms (the follower starts from its held-off
* gate and the OTA slews about 1.3 mV/us), the others 1 ms each, 10 M 1.5 ms.
* Each error is |Vsens - 1.000 V|, the average over the last 50 us of its step;
* Vsens is the sensor's top node. iq_ua is the vdd supply's current at 10 MOhm
* less the sensor's (the 1 uA bias input comes from vdd, so it is counted; the
* logic supply vddd, which feeds only the buffers and shifter inputs, is not).
.include cells.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74
.include cal.inc
Ven   ens 0 pwl(0 0 200u 0 200.005u {vddd})
Ren   ens en 50
Vovr  ovr 0 0
Voc   oc0 0 0
Roc1  oc0 oc1 1
Roc2  oc0 oc2 1
Roc3  oc0 oc3 1
Roc4  oc0 oc4 1
Roc5  oc0 oc5 1
Roc6  oc0 oc6 1
Roc7  oc0 oc7 1
Vrctl rctl 0 pwl(0 1k 2.5m 1k 2.501m 10k 3.5m 10k 3.501m 100k 4.5m 100k 4.501m 1meg
+ 5.5m 1meg 5.501m 10meg 7m 10meg)
.control
save top en done d0 d1 d2 d3 d4 d5 d6 d7 vdd#branch xdut.out
tran 0.1u 7m 0 2u
meas tran v1k    avg v(top) from=2.45m to=2.5m
meas tran v10k   avg v(top) from=3.45m to=3.5m
meas tran v100k  avg v(top) from=4.45m to=4.5m
meas tran v1meg  avg v(top) from=5.45m to=5.5m
meas tran v10meg avg v(top) from=6.95m to=7m
meas tran idd    avg i(Vdd) from=6.95m to=7m
meas tran ten    when v(en)=0.5 rise=1
meas tran tdone  when v(done)=0.5 rise=1
meas tran q0 find v(d0) at=6.99m
meas tran q1 find v(d1) at=6.99m
meas tran q2 find v(d2) at=6.99m
meas tran q3 find v(d3) at=6.99m
meas tran q4 find v(d4) at=6.99m
meas tran q5 find v(d5) at=6.99m
meas tran q6 find v(d6) at=6.99m
meas tran q7 find v(d7) at=6.99m
let err_1k_mv    = abs(v1k - 1.0)*1000
let err_10k_mv   = abs(v10k - 1.0)*1000
let err_100k_mv  = abs(v100k - 1.0)*1000
let err_1meg_mv  = abs(v1meg - 1.0)*1000
let err_10meg_mv = abs(v10meg - 1.0)*1000
let errs = vector(5)
let errs[0] = err_1k_mv
let errs[1] = err_10k_mv
let errs[2] = err_100k_mv
let errs[3] = err_1meg_mv
let errs[4] = err_10meg_mv
let err_max_mv = vecmax(errs)
let cal_us = (tdone - ten)*1e6
let iq_ua = (-idd - v10meg/10meg)*1e6
let code = (q0 gt 0.5) + 2*(q1 gt 0.5) + 4*(q2 gt 0.5) + 8*(q3 gt 0.5) + 16*(q4 gt 0.5) + 32*(q5 gt 0.5) + 64*(q6 gt 0.5) + 128*(q7 gt 0.5)
print err_1k_mv err_10k_mv err_100k_mv err_1meg_mv err_10meg_mv err_max_mv cal_us iq_ua code
.endc
.end
