* vdddet: trip over vddd, static current, lo while vdd ramps up with vddd
* absent, and lo's response to vddd steps
.lib cornerMOShv.lib mos_tt
.include ../cells/vdddet.spice
.param vdd=3.3 vddd=1.2
.csparam vdd_v={vdd} vddd_v={vddd}

* X1: the corner's vdd; vddd swept (dc), or stepped up at 200 us and down at 400 us
Vdd1   vdd1s  0 {vdd}
Rdd1   vdd1s  vdd1 1
Vddd1  vddd1s 0 dc 0 pwl(0 0 200u 0 201u {vddd} 400u {vddd} 401u 0)
Rddd1  vddd1s vddd1 1
X1     vdd1 vddd1 0 lo1 vdddet

* X2: vdd 3.6 V against vddd 1.08 V, the highest static current
Vdd2   vdd2s  0 3.6
Rdd2   vdd2s  vdd2 1
Vddd2  vddd2s 0 1.08
Rddd2  vddd2s vddd2 1
X2     vdd2 vddd2 0 lo2 vdddet

* X3: vddd absent, vdd ramps 0 -> vdd in 100 us
Vdd3   vdd3s  0 dc 0 pwl(0 0 100u {vdd})
Rdd3   vdd3s  vdd3 1
X3     vdd3 0 0 lo3 vdddet

* lo's load in the top level: 13 safe-state pulls of W = 1u and 20 fF of wire
XL1    0 lo1 0 0 sg13_hv_nmos w=13u l=0.5u as=6.5e-12 ad=6.5e-12 ps=27e-6 pd=27e-6
XL3    0 lo3 0 0 sg13_hv_nmos w=13u l=0.5u as=6.5e-12 ad=6.5e-12 ps=27e-6 pd=27e-6
CL1    lo1 0 20f
CL3    lo3 0 20f

.control
* static: lo over vddd, both ways; each analysis opens a new plot, so the
* results are kept in variables
dc vddd1 0 1.32 0.002
meas dc trip_up when v(lo1)=$&vdd_v/2 fall=1
meas dc lo_0v6 find v(lo1) at=0.6
meas dc lo_0v9 find v(lo1) at=0.9
meas dc iq_corner find i(vdd1) at=$&vddd_v
let lo_high_pct = lo_0v6 / vdd_v * 100
let lo_low_pct = abs(lo_0v9) / vdd_v * 100
let iq_corner_na = abs(iq_corner) * 1e9
print lo_high_pct lo_low_pct iq_corner_na
set tu = "$&trip_up"
dc vddd1 1.32 0 -0.002
meas dc trip_down when v(lo1)=$&vdd_v/2 rise=1
let trip_up_v = $tu
let trip_down_v = trip_down
print trip_up_v trip_down_v
op
let iq_na = abs(i(vdd2)) * 1e9
print iq_na

* power-up and steps
tran 100n 600u
let lag = v(vdd3) - v(lo3)
meas tran ramp_lag_v max lag from=0 to=150u
meas tran t_fall trig v(vddd1) val=$&vddd_v/2 rise=1 targ v(lo1) val=$&vdd_v/2 fall=1
meas tran t_rise trig v(vddd1) val=$&vddd_v/2 fall=1 targ v(lo1) val=$&vdd_v/2 rise=1
let lo_fall_us = t_fall * 1e6
let lo_rise_us = t_rise * 1e6
print lo_fall_us lo_rise_us
.endc
.end
