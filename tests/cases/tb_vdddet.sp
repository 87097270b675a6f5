* tb_vdddet: trip over vddd, static current, lo during the vdd ramp with vddd = 0,
* and the response to vddd steps.
* Run: tests/cases/run_corner.sh tests/cases/tb_vdddet.sp tt ss_cold ff_hot
*<corner>
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v=3.3 vddd_v=1.2 temp_c=27
.csparam vdd_v={vdd_v} vddd_v={vddd_v} temp_c={temp_c}
*</corner>
.include ../../cells/vdddet.spice

* X1: the corner's vdd, vddd swept (dc) or stepped (tran)
Vdd1  vdd1  0 {vdd_v}
Vddd1 vddd1 0 dc 0 pwl(0 0 200u 0 201u {vddd_v} 400u {vddd_v} 401u 0)
X1    vdd1 vddd1 0 lo1 vdddet
* X2: vdd = 3.6 V with vddd = 1.08 V, the highest static current
Vdd2  vdd2  0 3.6
Vddd2 vddd2 0 1.08
X2    vdd2 vddd2 0 lo2 vdddet
* X3: vddd = 0, vdd ramps 0 -> vdd in 100 us
Vdd3  vdd3  0 dc 0 pwl(0 0 100u {vdd_v})
X3    vdd3 0 0 lo3 vdddet
* load on lo: four safe-state NMOS gates (W=1u L=0.5u) of the top level
XL1   0 lo1 0 0 sg13_hv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
XL3   0 lo3 0 0 sg13_hv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6

.option method=gear
.control
let pass = 0
let fail = 0
* ---- static: lo over vddd, both sweep directions
dc vddd1 0 1.32 0.002
meas dc trip_up when v(lo1)=$&vdd_v/2 fall=1
meas dc lo_at_0v6 find v(lo1) at=0.6
meas dc lo_at_0v9 find v(lo1) at=0.9
meas dc iq_vddd find i(vdd1) at=$&vddd_v
set tu = "$&trip_up"
set l6 = "$&lo_at_0v6"
set l9 = "$&lo_at_0v9"
set iq1 = "$&iq_vddd"
dc vddd1 1.32 0 -0.002
meas dc trip_down when v(lo1)=$&vdd_v/2 rise=1
set td = "$&trip_down"
op
let iq36 = abs(i(vdd2)) * 1e9
set iq2 = "$&iq36"
* ---- power-up and steps
tran 100n 600u
let lag = v(vdd3) - v(lo3)
meas tran lo_ramp_lag_max max lag from=0 to=150u
meas tran t_lo_fall trig v(vddd1) val=$&vddd_v/2 rise=1 targ v(lo1) val=$&vdd_v/2 fall=1
meas tran t_lo_rise trig v(vddd1) val=$&vddd_v/2 fall=1 targ v(lo1) val=$&vdd_v/2 rise=1
let tf_us = t_lo_fall * 1e6
let tr_us = t_lo_rise * 1e6
let iq1_na = abs($iq1) * 1e9
echo "vddd_trip_up_v = $tu"
echo "vddd_trip_down_v = $td"
echo "lo_at_vddd_0v6_v = $l6"
echo "lo_at_vddd_0v9_v = $l9"
echo "iq_at_corner_na = $&iq1_na"
echo "iq_3v6_vddd_1v08_na = $iq2"
echo "lo_ramp_lag_max_v = $&lo_ramp_lag_max"
echo "t_lo_fall_us = $&tf_us"
echo "t_lo_rise_us = $&tr_us"
if ($l6 gt 0.9 * vdd_v) and ($l9 lt 0.1 * vdd_v)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL lo at vddd = 0.6 V / 0.9 V"
end
if $iq2 le 20
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL static current above 20 nA at 3.6 V"
end
if lo_ramp_lag_max lt 0.3
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL lo lags vdd by 0.3 V or more during the ramp"
end
echo "tb_vdddet: $&pass passed, $&fail failed"
.endc
.end
