* tb_levelshift: flips driven by sg13g2_buf_1 into 200 fF, and the safe state
* with vddd absent while vdd ramps up.
* Run: tests/cases/run_corner.sh tests/cases/tb_levelshift.sp tt ss_cold ff_hot
* A: vdd and vddd present. Shifter XA has the top level's safe-state NMOS
*    (W=1u L=0.5u) from out to vss, XB the one from outb to vss, both gated by
*    lo of a vdddet (which is 0 here): they must flip as if the NMOS were absent.
* B: vddd = 0, vdd ramps 0 -> vdd in 100 us: out of XC (NMOS on out) and outb
*    of XD (NMOS on outb) must stay below 0.3 V.
*<corner>
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v=3.3 vddd_v=1.2 temp_c=27
.csparam vdd_v={vdd_v} vddd_v={vddd_v} temp_c={temp_c}
*</corner>
.include ../../cells/levelshift.spice
.include ../../cells/vdddet.spice
.include sg13g2_stdcell.spice

* ---- A: normal flips
Vdda   vdda   0 {vdd_v}
Vddsa  vddsa  0 {vdd_v}
Vddda  vddda  0 {vddd_v}
Vina   ina    0 pulse(0 {vddd_v} 110u 1n 1n 10u 200u)
Xbufa  da ina vddda 0 sg13g2_buf_1
Xbufb  db ina vddda 0 sg13g2_buf_1
XA     da outa outba vddsa vddda 0 levelshift
XB     db outc outbc vdda  vddda 0 levelshift
XDETA  vdda vddda 0 loa vdddet
XSA    outa  loa 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XSB    outbc loa 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
C1     outa  0 200f
C2     outba 0 200f
C3     outc  0 200f
C4     outbc 0 200f

* ---- B: power-up with vddd absent
Vddb   vddb   0 pwl(0 0 100u {vdd_v})
Vdddb  vdddb  0 0
Xbufc  dc 0 vdddb 0 sg13g2_buf_1
XC     dc outd outbd vddb vdddb 0 levelshift
XD     dc oute outbe vddb vdddb 0 levelshift
XDETB  vddb vdddb 0 lob vdddet
XSC    outd  lob 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XSD    outbe lob 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
C5     outd  0 200f
C6     outbd 0 200f
C7     oute  0 200f
C8     outbe 0 200f

.option method=gear
.control
let pass = 0
let fail = 0
tran 1n 140u
let vh = vdd_v / 2
let vi = vddd_v / 2
* delays from the buffer's input (50 %) to each output (50 %)
meas tran tr_out  trig v(ina) val=$&vi rise=1 targ v(outa)  val=$&vh rise=1
meas tran tf_outb trig v(ina) val=$&vi rise=1 targ v(outba) val=$&vh fall=1
meas tran tf_out  trig v(ina) val=$&vi fall=1 targ v(outa)  val=$&vh fall=1
meas tran tr_outb trig v(ina) val=$&vi fall=1 targ v(outba) val=$&vh rise=1
meas tran tr_out_b  trig v(ina) val=$&vi rise=1 targ v(outc)  val=$&vh rise=1
meas tran tf_out_b  trig v(ina) val=$&vi fall=1 targ v(outc)  val=$&vh fall=1
* levels and static current of XA (its own vdd), lo of the detector
meas tran vout_hi  find v(outa)  at=119u
meas tran voutb_lo find v(outba) at=119u
meas tran vout_lo  find v(outa)  at=139u
meas tran lo_a     max  v(loa)   from=100u to=140u
meas tran iq_hi    avg  i(vddsa) from=115u to=119u
meas tran iq_lo    avg  i(vddsa) from=135u to=139u
* power-up: the forced-low nodes, and lo
meas tran vout_ramp_max  max v(outd)  from=0 to=140u
meas tran voutb_ramp_max max v(outbe) from=0 to=140u
meas tran out_safe1_end  find v(oute) at=139u
let d = vector(6)
let d[0] = tr_out
let d[1] = tf_outb
let d[2] = tf_out
let d[3] = tr_outb
let d[4] = tr_out_b
let d[5] = tf_out_b
let tmax_ns = vecmax(d) * 1e9
let iq_na = (abs(iq_hi) gt abs(iq_lo) ? abs(iq_hi) : abs(iq_lo)) * 1e9
echo "t_flip_max_ns = $&tmax_ns"
echo "iq_static_na = $&iq_na"
echo "out_ramp_max_v = $&vout_ramp_max"
echo "outb_ramp_max_v = $&voutb_ramp_max"
if tmax_ns lt 200
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL t_flip_max_ns at or above 200"
end
if (vout_hi gt 0.95 * vdd_v) and (voutb_lo lt 0.05 * vdd_v) and (vout_lo lt 0.05 * vdd_v)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL output levels"
end
if lo_a lt 0.1
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL lo not low with vddd present"
end
if (vout_ramp_max lt 0.3) and (voutb_ramp_max lt 0.3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL safe state during the vdd ramp"
end
if out_safe1_end gt 0.95 * vdd_v
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL out of the safe-high shifter not high after the ramp"
end
echo "tb_levelshift: $&pass passed, $&fail failed"
.endc
.end
