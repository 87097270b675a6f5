* vdddet: vddd-present detector on vdd. lo = vdd when vddd is below ~0.6 V or
* absent (also while vdd itself ramps up with vddd = 0), lo = 0 when vddd >= 0.9 V.
* Stage 1 is a ratioed inverter whose input is vddd: the NMOS MNA (gate vddd)
* against a weak pull-up made of one PMOS diode MPD and a very long PMOS MPL*
* (gate vddd). Its trip sits where MNA's current equals the pull-up's, near
* 0.75 V: the diode lowers the long PMOS's Vsg by about one |Vtp|, which cuts the
* static current and makes the trip follow |Vtp| - Vtn, so the process and
* temperature shifts of the two device types largely cancel (trip 0.71 .. 0.77 V
* against 0.74 .. 0.86 V for the long PMOS alone).
* With vddd present, the pull-up's ~12 nA (at most, 3.6 V) is the only static current.
.subckt vdddet vdd vddd vss lo
* pull-up diode: W/L = 2, in weak inversion at the pull-up's few nA
XMPD  pd  pd   vdd vdd sg13_hv_pmos w=2u l=1u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* the long PMOS: 20 x 0.5u/50u in series (1 mm of channel) keeps the pull-up at
* ~12 nA with vdd = 3.6 V and vddd = 1.08 V (ff, 85 C); gates at vddd
XMPL1  p1  vddd pd  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL2  p2  vddd p1  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL3  p3  vddd p2  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL4  p4  vddd p3  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL5  p5  vddd p4  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL6  p6  vddd p5  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL7  p7  vddd p6  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL8  p8  vddd p7  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL9  p9  vddd p8  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL10 p10 vddd p9  vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL11 p11 vddd p10 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL12 p12 vddd p11 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL13 p13 vddd p12 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL14 p14 vddd p13 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL15 p15 vddd p14 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL16 p16 vddd p15 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL17 p17 vddd p16 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL18 p18 vddd p17 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL19 p19 vddd p18 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPL20 x   vddd p19 vdd sg13_hv_pmos w=0.5u l=50u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
* sensing NMOS: W/L = 1/160 puts the trip where the pull-up's current equals
* MNA's at Vgs ~0.75 V (0.71 .. 0.77 V over tt, ss and ff at -40 .. 85 C)
XMNA  x   vddd vss vss sg13_hv_nmos w=0.5u l=80u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
* stage 2, ratioed (NMOS W/L = 2 against PMOS W/L = 1/8): its trip is well below
* vdd/2, so lo stays high while x, behind the slow 1 mm channel, lags vdd at
* power-up; x's high level is vdd less ~0.2 V (the diode at leakage current)
XMN2  y   x    vss vss sg13_hv_nmos w=2u   l=1u as=1e-12    ad=1e-12    ps=5e-6 pd=5e-6
XMP2  y   x    vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
* stage 3, clean output inverter: drives a few W = 1u safe-state NMOS gates
XMN3  lo  y    vss vss sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMP3  lo  y    vdd vdd sg13_hv_pmos w=2u l=0.5u as=1e-12   ad=1e-12   ps=5e-6 pd=5e-6
* power-up steering: below vdd ~1 V (ss, -40 C) every device here carries less
* than the ramp's displacement currents, so the nodes follow their capacitances.
* Cy (~100 fF, 20x the few fF that tie y to vdd) holds y near vss, and Clo
* (~55 fF, several times the safe-state NMOS gates on lo) lifts lo with vdd,
* until the inverters take over. Linear MIM: MOS capacitors would be in depletion
* at these voltages.
XCY   y   vss  cap_cmim w=8u l=8u
XCLO  vdd lo   cap_cmim w=6u l=6u
.ends vdddet
