* vddgood: trips and hysteresis on a slow triangle of vdd, ok during a 1 ms
* ramp of vdd up and down with vddd present, and the current of divider and
* comparator
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/vddgood.spice
.param vdd=3.3 vddd=1.2
.csparam vdd_v={vdd} vddd_v={vddd}

* vref = min(1.0 V, vdd) behind 1 kOhm, present whenever vdd is; vbp from a
* PMOS diode of 10 bias units fed by 1 uA, which is off below vdd = 1.2 V and
* full from 1.5 V, as the bias is valid only from there
.subckt benchbias vdd vref vbp
Bref  rs  0 v = min(1.0, max(v(vdd), 0))
Rref  rs  vref 1k
Bbp   vbp 0 i = 1u * min(1, max(0, (v(vdd) - 1.2) / 0.3))
XPB   vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u m=10 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
.ends benchbias

Vddds  vddds 0 {vddd}
Rddd   vddds vddd 1

* X1: 0 -> vdd in 1 ms, 0.5 ms at vdd, back to 0 in 1 ms; the bench bias has
* a copy of vdd of its own, so that Vdd1 carries only the cell's current
Vdd1   vdd1s  0 pwl(0 0 1m {vdd} 1.5m {vdd} 2.5m 0)
Rdd1   vdd1s  vdd1 1
Vdd1b  vdd1b  0 pwl(0 0 1m {vdd} 1.5m {vdd} 2.5m 0)
XB1    vdd1b vref1 vbp1 benchbias
Vddd1  vddd1s 0 {vddd}
Rddd1  vddd1s vddd1 1
X1     vdd1 vddd1 vref1 vbp1 0 ok1 vddgood
C1     ok1 0 20f

* X2: the same ramp with vbp held at vss (bias not valid, tail fully on)
Vdd2   vdd2s  0 pwl(0 0 1m {vdd} 1.5m {vdd} 2.5m 0)
Rdd2   vdd2s  vdd2 1
X2     vdd2 vddd vref1 0 0 ok2 vddgood
C2     ok2 0 20f

* X3: slow triangle 2.3 -> 3.1 -> 2.3 V (0.1 mV/us) for the trips
Vdd3   vdd3s  0 pwl(0 2.3 8m 3.1 16m 2.3)
Rdd3   vdd3s  vdd3 1
XB3    vdd3 vref3 vbp3 benchbias
X3     vdd3 vddd vref3 vbp3 0 ok3 vddgood
C3     ok3 0 20f

.control
tran 2u 16m
let vh = vddd_v / 2
meas tran trip_rise_v find v(vdd3) when v(ok3)=$&vh rise=1
meas tran trip_fall_v find v(vdd3) when v(ok3)=$&vh fall=1
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1e3

* ok while vdd is below 2.45 V (both ramps), at the top and after the ramp down
let lowv = v(vdd1) lt 2.45
let ok1l = v(ok1) * lowv
let ok2l = v(ok2) * lowv
meas tran ok_low1 max ok1l from=0 to=3m
meas tran ok_low2 max ok2l from=0 to=3m
meas tran ok_top1 find v(ok1) at=1.45m
meas tran ok_top2 find v(ok2) at=1.45m
meas tran ok_end1 find v(ok1) at=3m
meas tran ok_end2 find v(ok2) at=3m
meas tran ramp_rise_v find v(vdd1) when v(ok1)=$&vh rise=1
meas tran ramp_fall_v find v(vdd1) when v(ok1)=$&vh fall=1
let okl = vector(4)
let okl[0] = abs(ok_low1)
let okl[1] = abs(ok_low2)
let okl[2] = abs(ok_end1)
let okl[3] = abs(ok_end2)
let ok_low_pct = vecmax(okl) / vddd_v * 100
let ok_high_pct = (ok_top1 lt ok_top2 ? ok_top1 : ok_top2) / vddd_v * 100

* divider and comparator at vdd, and from vddd
meas tran idd  avg i(vdd1) from=1.2m to=1.45m
meas tran iddd avg i(vddd1) from=1.2m to=1.45m
let idd_ua = abs(idd) * 1e6
let iddd_na = abs(iddd) * 1e9
print hysteresis_mv ok_low_pct ok_high_pct idd_ua iddd_na
.endc
.end
