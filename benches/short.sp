* short: the whole regulator with its controller, sensor shorted in run
* Supplies ramp, en rises at 200 us and the controller calibrates; the loop runs
* until 2.5 ms, the sensor's top node is shorted by 1 Ohm for 1 ms (the short's
* conductance rises and falls in 100 ns), then released; the run ends 2 ms later.
* Sensor {rsens}, run at 1 kOhm and 10 MOhm. At 1 kOhm the follower's gate sits
* highest before the short, so the current at its onset is largest, and after
* release the gate has the farthest to climb, so recovery is slowest. At 10 MOhm
* the follower needs the least gate voltage, so a release with the gate high
* overshoots most.
* ifol is the follower's current, (force - top) / 1 Ohm through Rforce:
*   ifol_peak_ma    largest over the whole short, its onset included
*   ifol_held_ma    largest from 20 us into the short to its end, once the
*                   limit's loop has taken hold
*   ifol_ripple_ua  peak to peak over the last 0.3 ms of the short
* sens_peak_v is the sensor's largest voltage from release to the end, err_mv
* |Vsens - 1.000 V| averaged over the last 50 us, 2 ms after release.
.include cells.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 rsens=1k
* clock: en at 200 us, done 805 us later; 106 cycles from 145 us reach 1.205 ms
.param clk_n1=106 clk_t2=1 clk_n2=1
* 1 pA/V from every node (rshunt 1e12: under 0.5 pA at the DAC's nodes
* against its 120 pA unit, 60 nA in the OTA's branches):
* without it the extracted core's transient stopped with 'timestep too
* small' at the short's onset at ss_cold
.option rshunt=1e12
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
Vrctl rctl 0 {rsens}

* the short: 1 S across the sensor from 2.5 ms to 3.5 ms
Vgsh  gsh 0 pwl(0 0 2.5m 0 2.5001m 1 3.5m 1 3.5001m 0)
Bshort top 0 i=v(top)*v(gsh)

.control
save top force done
tran 0.1u 5.5m 0 2u
let ifol_ma = (v(force) - v(top))*1000

let peak_wave = ifol_ma
let peak_from = 2.5m
let peak_to = 3.5m
set peak_name = ifol_peak_ma
.endc
.include meas/peak.inc
.control
let peak_wave = ifol_ma
let peak_from = 2.52m
let peak_to = 3.5m
set peak_name = ifol_held_ma
.endc
.include meas/peak.inc
.control
let ripple_wave = ifol_ma*1000
let ripple_from = 3.2m
let ripple_to = 3.5m
set ripple_name = ifol_ripple_ua
.endc
.include meas/ripple.inc
.control
let peak_wave = v(top)
let peak_from = 3.5m
let peak_to = 5.5m
set peak_name = sens_peak_v
.endc
.include meas/peak.inc
.control
meas tran vs avg v(top) from=5.45m to=5.5m
let err_mv = abs(vs - 1.0)*1000
print err_mv
.endc
.end
