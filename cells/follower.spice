* follower: NMOS source follower that drives the sensor (force), with its
* hold-off switch tg_fol from the OTA output, a pull-down that holds the gate off,
* and a current limit. A filtered loop (sense device, mirror, node lim, clamp)
* holds a short near 2.5 mA. A short's edge outruns that loop, so a source
* ballast, a gate kick that follows force down and a kick that primes lim catch
* it. A DC run of this cell with the source grounded and 120 nA pulling the gate
* up (schematic) put the limit at 1.86 to 3.04 mA over tt, ss_hot, ss_cold and
* ff_hot (4.32 mA at ff, -40 C, 3.6 V); bench short shows it in the regulator.
.subckt follower in force fol_on fol_onb vbl vdd vss
* tg_fol: hv transmission gate, OTA output -> gate (on while fol_on = 1)
XTN  in  fol_on  g  vss sg13_hv_nmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XTP  in  fol_onb g  vdd sg13_hv_pmos w=4u l=0.5u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* pull-down: holds the gate at vss while fol_on = 0, so the sensor sees 0 V
XPD  g   fol_onb vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6

* follower: W/L = 400 (20 fingers of 10u x 0.5u) carries 1 mA at Vgs = 1.08 V
* at ss, -40 C, 3.0 V with the body at vss (hand DC run; budget 1.3 V); with
* the ballast the gate sits at 1.96 to 2.15 V at 1 mA into 1 kOhm
XMF  vdd g   fs  vss sg13_hv_nmos w=200u l=0.5u ng=20 as=44e-12 ad=40e-12 ps=240e-6 pd=220e-6
* ballast: about 50 Ohm of rppd, 20 um wide for a short's edge. It takes a
* third off the current at the edge for 50 mV at 1 mA. More raises the gate in
* a held short, and the sensor overshoots on release at 10 MOhm (100 Ohm gave
* 1.17 V in a scratch run)
XRS  fs  force vss rppd w=20u l=3.6u

* gate kick: b rests one diode drop (20 nA) below the gate, and XCB ties it to
* force. When force falls faster than the loop, b falls with it and XD drags
* the gate down; when force rises XD opens, so a release does not lift the
* gate. 3 pF against about 0.4 pF on the gate; XD is wide so that its drop at
* the few hundred uA of the kick stays small.
XD   g   g   b   vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10e-12 ad=8e-12 ps=50e-6 pd=44e-6
XB   b   vbl vss vss sg13_hv_nmos w=2u l=20u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XCB  b   force cap_cmim w=45u l=45u
* XD's 20 nA loads the OTA in run but not in calibration (about 0.2 mV of
* error in a scratch run), so a copy of XB's current feeds the gate; L = 4u
* holds the copy over the gate's swing
XGN  gp  vbl vss vss sg13_hv_nmos w=2u l=20u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XGD  gp  gp  vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XGC  g   gp  vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6

* sense device: W/L = 0.033, nominally 1/12000 of the follower, but the long
* channel carries less, 1/18000 to 1/54000. Its current also flows into the
* sensor: at 1 mA it is 0.002 to 0.006 % of the follower's
XMS  sd  g   fs  vss sg13_hv_nmos w=0.66u l=20u as=0.26e-12 ad=0.26e-12 ps=2.1e-6 pd=2.1e-6
* sense current into a PMOS diode, copied 4x against 450 nA from vbl (4.5 bias
* units): near 2.5 mA lim rises and the clamp pulls the gate down; at 1 mA into
* 1 kOhm lim sits within 30 mV of vss and the clamp is off. The copy is 4x so
* that the zero's resistor can be a quarter as large.
XP1  sd  sd  vdd vdd sg13_hv_pmos w=2u l=2u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XP2  lim sd  vdd vdd sg13_hv_pmos w=8u l=2u as=3.2e-12 ad=3.2e-12 ps=16.8e-6 pd=16.8e-6
XMR  lim vbl vss vss sg13_hv_nmos w=9u l=4u as=3.6e-12 ad=3.6e-12 ps=19e-6 pd=19e-6
* lim filter: 0.6 pF (MIM) with about 1.25 MOhm of rhigh in series, a zero
* near 200 kHz under the limit loop's crossover (1.4 to 1.6 MHz, 45 to 57
* degrees in a scratch AC run of a held short). A longer rhigh brings its own
* pole there (5 MOhm: 35 degrees)
XCL  lim limz cap_cmim w=20u l=20u
XRZ  limz vss vss rhigh w=0.5u l=460u
* clamp: W=4u L=0.5u sinks far more than the OTA's 120 nA pull-up once lim rises
XMC  g   lim vss vss sg13_hv_nmos w=4u l=0.5u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6

* lim kick: kg rests one PMOS drop (10 nA) below vdd, and XCK ties it to force.
* A fast fall of force turns XK on hard and charges lim toward the clamp's
* threshold before the sense current has risen; at rest XK adds 10 nA to lim
XCK  kg  force cap_cmim w=14u l=14u
XKD  kg  kg  vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XKB  kg  vbl vss vss sg13_hv_nmos w=1u l=20u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XK   lim kg  vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
.ends follower
