* follower: NMOS source follower that drives the sensor (force), with its
* hold-off switch tg_fol from the OTA output, a pull-down that holds the gate off,
* and a current limit in three parts. A filtered loop (sense device, mirror,
* comparator node lim, clamp) holds a short at about 2.5 mA. A short's edge is
* faster than that loop, so a source ballast and a gate kick that follows force
* down catch it, and a kick on lim primes the loop.
.subckt follower in force fol_on fol_onb vbl vdd vss
* tg_fol: hv transmission gate, OTA output -> gate (on while fol_on = 1)
XTN  in  fol_on  g  vss sg13_hv_nmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XTP  in  fol_onb g  vdd sg13_hv_pmos w=4u l=0.5u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* pull-down: holds the gate at vss while fol_on = 0, so the sensor sees 0 V
XPD  g   fol_onb vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6

* follower: W/L = 400 (20 fingers of 10u x 0.5u) carries 1 mA at Vgs = 1.08 V
* at ss, -40 C, 3.0 V with the body at vss (hand DC run; budget 1.3 V), so the
* gate stays below 2.3 V at 1 mA (2.35 V with the ballast).
XMF  vdd g   fs  vss sg13_hv_nmos w=200u l=0.5u ng=20 as=44e-12 ad=40e-12 ps=240e-6 pd=220e-6
* ballast: about 50 Ohm of rppd, 20 um wide for the tens of mA of a short's
* edge. It takes a third off that edge's current at 50 mV of drop at 1 mA; more
* raises the gate of a held short, and the sensor overshoots on release at
* 10 MOhm (100 Ohm: 1.17 V).
XRS  fs  force vss rppd w=20u l=3.6u

* gate kick: b rests one diode drop (at 20 nA) below the gate and XCB ties it
* to force. When force falls faster than the loop can follow, b falls with it
* and XD pulls the gate down, so the follower's Vgs barely rises; when force
* rises, XD opens and the gate is left alone. 3 pF against about 0.4 pF on the
* gate; XD is wide so that its drop at the hundreds of uA of the kick stays small.
XD   g   g   b   vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10e-12 ad=8e-12 ps=50e-6 pd=44e-6
XB   b   vbl vss vss sg13_hv_nmos w=2u l=20u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XCB  b   force cap_cmim w=45u l=45u
* XD's 20 nA would load the OTA in run but not in calibration (an offset of
* about 0.2 mV); a copy of XB's current, mirrored, feeds it back into the gate.
* L = 4u keeps the copy within a few % over the gate's swing.
XGN  gp  vbl vss vss sg13_hv_nmos w=2u l=20u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XGD  gp  gp  vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XGC  g   gp  vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6

* sense device: W/L = 0.033, nominally 1/12000 of the follower, but the long
* channel carries less, 1/18000 to 1/54000. Its current also flows into the
* sensor: at 1 mA it is 0.002 to 0.006 % of the follower's
XMS  sd  g   fs  vss sg13_hv_nmos w=0.66u l=20u as=0.26e-12 ad=0.26e-12 ps=2.1e-6 pd=2.1e-6
* sense current into a PMOS diode, copied 4:1 against a 500 nA reference from
* vbl (5 bias units): near 2.5 mA the node lim rises and the clamp pulls the
* gate down; at 1 mA lim sits within 25 mV of vss and the clamp is off. The
* copy is 4x so that the zero's resistor can be a quarter as large.
XP1  sd  sd  vdd vdd sg13_hv_pmos w=2u l=2u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XP2  lim sd  vdd vdd sg13_hv_pmos w=8u l=2u as=3.2e-12 ad=3.2e-12 ps=16.8e-6 pd=16.8e-6
XMR  lim vbl vss vss sg13_hv_nmos w=10u l=4u as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
* lim filter: 0.6 pF (MIM) with about 1.25 MOhm of rhigh in series, a zero
* near 200 kHz that gives the limit loop 54 to 59 degrees at 1.3 MHz; a
* longer rhigh adds its own pole there (5 MOhm: 35 degrees)
XCL  lim limz cap_cmim w=20u l=20u
XRZ  limz vss vss rhigh w=0.5u l=460u
* clamp: W=4u L=0.5u sinks far more than the OTA's 120 nA pull-up once lim rises
XMC  g   lim vss vss sg13_hv_nmos w=4u l=0.5u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6

* lim kick: kg rests one PMOS drop (at 10 nA) below vdd and XCK ties it to
* force. A fast fall of force turns XK on hard, which charges lim toward the
* clamp's threshold before the sense current has risen; at rest XK adds 10 nA
* to the 500 nA reference's other side.
XCK  kg  force cap_cmim w=14u l=14u
XKD  kg  kg  vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XKB  kg  vbl vss vss sg13_hv_nmos w=1u l=20u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XK   lim kg  vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
.ends follower
