* cal: one transistor calibration for the model bench. The whole regulator at
* 100 kOhm with its controller: en rises at 200 us and the controller
* calibrates; the loop then runs and settles (the follower starts from its
* held-off gate). cal_err_uv is Vsens - 1.000 V, signed, averaged over
* 2.5 to 2.6 ms; code is the one the controller chose.
.include ../benches/cells.inc
.include ../benches/ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74
* clock: en at 200 us, done about 805 us later; 106 cycles from 145 us reach 1.205 ms
.param clk_n1=106 clk_t2=1 clk_n2=1
.include ../benches/cal.inc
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
Vrctl rctl 0 100k
.control
save top en done d0 d1 d2 d3 d4 d5 d6 d7 vddd
tran 0.1u 2.6m 0 2u
let settled_signal = v(top)
let settled_reference = 1.0
let settled_scale = 1e6
compose settled_from values 2.5m
compose settled_to values 2.6m
compose settled_signed values 1
set settled_names = ( cal_err_uv )
set settled_worst = ( )
let code_at = 2.59m
.endc
.include ../benches/meas/settled.inc
.include ../benches/meas/code.inc
.end
