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
Vrctl rctl 0 pwl(0 1k 2.5m 1k 2.501m 10k 3.5m 10k 3.501m 100k 4.5m 100k 4.501m 1meg
+ 5.5m 1meg 5.501m 10meg 7m 10meg)
.control
save top en done d0 d1 d2 d3 d4 d5 d6 d7 vddd rctl vdd#branch xdut.out
tran 0.1u 7m 0 2u

* settled errors, the last 50 us of each step
let settled_signal = v(top)
let settled_reference = 1.0
let settled_scale = 1000
compose settled_from values 2.45m 3.45m 4.45m 5.45m 6.95m
compose settled_to values 2.5m 3.5m 4.5m 5.5m 7m
let settled_signed = vector(5)*0
set settled_names = ( err_1k_mv err_10k_mv err_100k_mv err_1meg_mv err_10meg_mv )
set settled_worst = err_max_mv

* calibration time, quiescent current and code
let delay_start = v(en)
let delay_end = v(done)
let delay_level = 0.5
let supply_current = -i(Vdd)
let supply_load = v(top)/v(rctl)
compose supply_window values 6.95m 7m
let code_at = 6.99m
.endc
.include meas/settled.inc
.include meas/delay.inc
.include meas/supply.inc
.include meas/code.inc
.control
* waveforms for the datasheet's plots, interpolated onto 1 us steps (about
* 0.8 MB), in the run's folder
set wave_plot = $curplot
let wave_half = v(vddd)/2
let wave_code = (v(d0) gt wave_half) + 2*(v(d1) gt wave_half) + 4*(v(d2) gt wave_half)
let wave_code = wave_code + 8*(v(d3) gt wave_half) + 16*(v(d4) gt wave_half)
let wave_code = wave_code + 32*(v(d5) gt wave_half) + 64*(v(d6) gt wave_half)
let wave_code = wave_code + 128*(v(d7) gt wave_half)
setplot new
compose wave_time start=0 stop=7m step=1u
settype time wave_time
setscale wave_time
let sensor = interpolate({$wave_plot}.v(top))
let ota_out = interpolate({$wave_plot}.v(xdut.out))
let code = interpolate({$wave_plot}.wave_code)
let done = interpolate({$wave_plot}.v(done))
let en = interpolate({$wave_plot}.v(en))
let rsens = interpolate({$wave_plot}.v(rctl))
set wr_singlescale
set wr_vecnames
wrdata regulate_wave.txt sensor ota_out code done en rsens
setplot {$wave_plot}
.endc
.end
