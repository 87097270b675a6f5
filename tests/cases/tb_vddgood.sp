* tb_vddgood: trips and hysteresis (slow triangle), ok during a 1 ms ramp of vdd
* up and down with vddd present, current of divider plus comparator.
* Run: tests/cases/run_corner.sh tests/cases/tb_vddgood.sp tt ss_cold ff_hot
* Bench models: vref = min(1.0 V, vdd) behind 1 kOhm (present whenever vdd is);
* vbp from a diode-connected PMOS (10 x W=2u L=4u) fed by a 1 uA sink that is
* off below vdd = 1.2 V and full from 1.5 V (the bias is valid only from there).
*<corner>
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v=3.3 vddd_v=1.2 temp_c=27
.csparam vdd_v={vdd_v} vddd_v={vddd_v} temp_c={temp_c}
*</corner>
.include ../../cells/vddgood.spice

Vddd  vddd 0 {vddd_v}
.subckt benchbias vdd vref vbp
Bref  rs  0 v = min(1.0, max(v(vdd), 0))
Rref  rs  vref 1k
Bbp   vbp 0 i = 1u * min(1, max(0, (v(vdd) - 1.2) / 0.3))
XPB   vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u m=10 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
.ends benchbias

* X1: ramp 0 -> vdd in 1 ms, 0.5 ms at vdd, back to 0 in 1 ms; the bench bias
* has its own copy of vdd so that Vdd1 carries only the cell's current
Vdd1  vdd1 0 pwl(0 0 1m {vdd_v} 1.5m {vdd_v} 2.5m 0)
Vdd1b vdd1b 0 pwl(0 0 1m {vdd_v} 1.5m {vdd_v} 2.5m 0)
XB1   vdd1b vref1 vbp1 benchbias
Vddd1 vddd1 0 {vddd_v}
X1    vdd1 vddd1 vref1 vbp1 0 ok1 vddgood
C1    ok1 0 20f
* X2: the same ramp with vbp held at vss (bias not valid, tail fully on)
Vdd2  vdd2 0 pwl(0 0 1m {vdd_v} 1.5m {vdd_v} 2.5m 0)
X2    vdd2 vddd vref1 0 0 ok2 vddgood
C2    ok2 0 20f
* X3: slow triangle 2.3 -> 3.1 -> 2.3 V (0.1 mV/us) for the trips
Vdd3  vdd3 0 pwl(0 2.3 8m 3.1 16m 2.3)
XB3   vdd3 vref3 vbp3 benchbias
X3    vdd3 vddd vref3 vbp3 0 ok3 vddgood
C3    ok3 0 20f

.option method=gear reltol=1e-4
.control
let pass = 0
let fail = 0
tran 2u 16m
let vh = vddd_v / 2
meas tran trip_rise find v(vdd3) when v(ok3)=$&vh rise=1
meas tran trip_fall find v(vdd3) when v(ok3)=$&vh fall=1
let hyst_mv = (trip_rise - trip_fall) * 1e3
* ok while vdd1 < 2.45 V (both ramps) and after the ramp down
let lowv = v(vdd1) lt 2.45
let ok1l = v(ok1) * lowv
let ok2l = v(ok2) * lowv
meas tran ok_low_max  max ok1l from=0 to=3m
meas tran ok_low_max2 max ok2l from=0 to=3m
meas tran ok_top  find v(ok1) at=1.45m
meas tran ok_top2 find v(ok2) at=1.45m
meas tran ok_end  find v(ok1) at=3m
meas tran ok_end2 find v(ok2) at=3m
meas tran ramp_rise find v(vdd1) when v(ok1)=$&vh rise=1
meas tran ramp_fall find v(vdd1) when v(ok1)=$&vh fall=1
* current of divider and comparator at vdd, and from vddd
meas tran idd  avg i(vdd1) from=1.2m to=1.45m
meas tran iddd avg i(vddd1) from=1.2m to=1.45m
let idd_ua = abs(idd) * 1e6
let iddd_na = abs(iddd) * 1e9
echo "trip_rise_v = $&trip_rise"
echo "trip_fall_v = $&trip_fall"
echo "hysteresis_mv = $&hyst_mv"
echo "ramp_trip_rise_v = $&ramp_rise"
echo "ramp_trip_fall_v = $&ramp_fall"
echo "ok_max_below_2v45_v = $&ok_low_max"
echo "ok_max_below_2v45_vbp0_v = $&ok_low_max2"
echo "i_vdd_ua = $&idd_ua"
echo "i_vddd_na = $&iddd_na"
let okl = ok_low_max gt ok_low_max2 ? ok_low_max : ok_low_max2
if (trip_rise gt 2.45) and (trip_rise lt 2.95) and (trip_fall gt 2.45) and (trip_fall lt 2.95)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL trip outside 2.45 .. 2.95 V"
end
if hyst_mv ge 50
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL hysteresis below 50 mV"
end
if (okl lt 0.1 * vddd_v) and (ok_end lt 0.1 * vddd_v) and (ok_end2 lt 0.1 * vddd_v)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ok not 0 while vdd is low"
end
if (ok_top gt 0.9 * vddd_v) and (ok_top2 gt 0.9 * vddd_v)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ok not high at vdd"
end
if idd_ua le 1
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL divider plus comparator above 1 uA"
end
echo "tb_vddgood: $&pass passed, $&fail failed"
.endc
.end
