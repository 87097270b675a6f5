* regulate_100meg: the whole regulator with its controller at 100 MOhm. Supplies
* ramp, en rises at 200 us, the controller calibrates, the loop runs; the error
* |Vsens - 1.000 V| is the average over the last 100 us of a 5 ms run (the lead's
* 10 pF and 100 MOhm alone take 1 ms a time constant).
.include cells.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74
* clock: en at 200 us, done 805 us later; 106 cycles from 145 us reach 1.205 ms
.param clk_n1=106 clk_t2=1 clk_n2=1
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
Vrctl rctl 0 100meg
.control
save top en done xdut.out
tran 0.1u 5m 0 2u
let settled_signal = v(top)
let settled_reference = 1.0
let settled_scale = 1000
compose settled_from values 4.9m
compose settled_to values 5m
let settled_signed = 0
set settled_names = ( err_mv )
set settled_worst = ( )
.endc
.include meas/settled.inc
.end
