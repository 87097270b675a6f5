* levelshift: flips driven by the kit's sg13g2_buf_1 into 200 fF, and the safe
* level with vddd absent while vdd ramps up
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/levelshift.spice
.include ../cells/vdddet.spice
.param vdd=3.3 vddd=1.2
.csparam vdd_v={vdd} vddd_v={vddd}

* supplies present: XA has the top level's safe-state pull on out, XB the one
* on outb, both gated by lo of a vdddet (low here), so both must flip as if the
* pulls were absent. XA has a supply of its own for its static current.
Vdda   vddas  0 {vdd}
Rdda   vddas  vdda 1
Vddsa  vddsas 0 {vdd}
Rddsa  vddsas vddsa 1
Vddda  vdddas 0 {vddd}
Rddda  vdddas vddda 1
Vina   inas 0 pulse(0 {vddd} 2u 1n 1n 2u 10u 1)
Rina   inas ina 50
Xbufa  da ina vddda 0 sg13g2_buf_1
Xbufb  db ina vddda 0 sg13g2_buf_1
XA     da outa outba vddsa vddda 0 levelshift
XB     db outc outbc vdda  vddda 0 levelshift
XDETA  vdda vddda 0 loa vdddet
XSA    outa  loa 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XSB    outbc loa 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* the other 11 pulls that lo drives in the top level
XLA    0 loa 0 0 sg13_hv_nmos w=11u l=0.5u as=5.5e-12 ad=5.5e-12 ps=23e-6 pd=23e-6
C1     outa  0 200f
C2     outba 0 200f
C3     outc  0 200f
C4     outbc 0 200f

* power-up with vddd absent: vdd ramps 0 -> vdd in 100 us; XC's out and XD's
* outb are pulled low, so outd must stay low and oute must end high
Vddb   vddbs 0 pwl(0 0 100u {vdd})
Rddb   vddbs vddb 1
Vdddb  vdddb 0 0
Xbufc  dc 0 vdddb 0 sg13g2_buf_1
XC     dc outd outbd vddb vdddb 0 levelshift
XD     dc oute outbe vddb vdddb 0 levelshift
XDETB  vddb vdddb 0 lob vdddet
XSC    outd  lob 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XSD    outbe lob 0 0 sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XLB    0 lob 0 0 sg13_hv_nmos w=11u l=0.5u as=5.5e-12 ad=5.5e-12 ps=23e-6 pd=23e-6
C5     outd  0 200f
C6     outbd 0 200f
C7     oute  0 200f
C8     outbe 0 200f

.control
tran 1n 110u 0 20n
let vh = vdd_v / 2
let vi = vddd_v / 2

* delays from the buffer's input to each output, 50 % to 50 %
meas tran tr_out   trig v(ina) val=$&vi rise=1 targ v(outa)  val=$&vh rise=1
meas tran tf_outb  trig v(ina) val=$&vi rise=1 targ v(outba) val=$&vh fall=1
meas tran tf_out   trig v(ina) val=$&vi fall=1 targ v(outa)  val=$&vh fall=1
meas tran tr_outb  trig v(ina) val=$&vi fall=1 targ v(outba) val=$&vh rise=1
meas tran tr_out_b trig v(ina) val=$&vi rise=1 targ v(outc)  val=$&vh rise=1
meas tran tf_out_b trig v(ina) val=$&vi fall=1 targ v(outc)  val=$&vh fall=1
let d = vector(6)
let d[0] = tr_out
let d[1] = tf_outb
let d[2] = tf_out
let d[3] = tr_outb
let d[4] = tr_out_b
let d[5] = tf_out_b
let flip_ns = vecmax(d) * 1e9

* settled levels and static current of XA, lo of the detector
meas tran vout_hi  find v(outa)  at=3.9u
meas tran voutb_lo find v(outba) at=3.9u
meas tran vout_lo  find v(outa)  at=9.9u
meas tran iq_hi    avg  i(vddsa) from=3.5u to=3.9u
meas tran iq_lo    avg  i(vddsa) from=9.5u to=9.9u
meas tran lo_max   max  v(loa)   from=1u to=10u
let high_pct = vout_hi / vdd_v * 100
let low_pct = (abs(voutb_lo) gt abs(vout_lo) ? abs(voutb_lo) : abs(vout_lo)) / vdd_v * 100
let iq_na = (abs(iq_hi) gt abs(iq_lo) ? abs(iq_hi) : abs(iq_lo)) * 1e9
let lo_present_mv = abs(lo_max) * 1e3

* safe levels during and after the ramp
meas tran outd_max  max v(outd)  from=0 to=110u
meas tran outbe_max max v(outbe) from=0 to=110u
meas tran oute_end  find v(oute) at=109u
let safe_low_mv = (abs(outd_max) gt abs(outbe_max) ? abs(outd_max) : abs(outbe_max)) * 1e3
let safe_high_pct = oute_end / vdd_v * 100
print flip_ns high_pct low_pct iq_na lo_present_mv safe_low_mv safe_high_pct
.endc
.end
