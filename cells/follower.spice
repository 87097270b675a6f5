* follower: NMOS source follower that drives the sensor (force), with its
* hold-off switch tg_fol from the OTA output, a pull-down that holds the gate off,
* and a current limit: a small sense device sharing gate and source that pulls the
* gate down above about 2.5 mA. A DC run of this cell with the source grounded
* (schematic) put the limit at 1.84 to 2.73 mA over tt, ss_hot, ss_cold and
* ff_hot (3.9 mA at ff, -40 C, 3.6 V); bench short shows it in the regulator.
.subckt follower in force fol_on fol_onb vbl vdd vss
* tg_fol: hv transmission gate, OTA output -> gate (on while fol_on = 1)
XTN  in  fol_on  g  vss sg13_hv_nmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XTP  in  fol_onb g  vdd sg13_hv_pmos w=4u l=0.5u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* pull-down: holds the gate at vss while fol_on = 0, so the sensor sees 0 V
XPD  g   fol_onb vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* follower: W/L = 400 (20 fingers of 10u x 0.5u) carries 1 mA at Vgs = 1.08 V
* at ss, -40 C, 3.0 V with the body at vss (hand DC run; budget 1.3 V), so the
* gate stays below 2.3 V at 1 mA.
XMF  vdd g   force vss sg13_hv_nmos w=200u l=0.5u ng=20 as=44e-12 ad=40e-12 ps=240e-6 pd=220e-6
* sense device: W/L = 0.033, nominally 1/12000 of the follower, but the long
* channel carries less, 1/18000 to 1/54000 (same DC run; W = 0.4u put the limit
* at 3.3 to 4.9 mA). Its current also flows into the sensor: at 1 mA it is
* 0.002 to 0.006 % of the follower's
XMS  sd  g   force vss sg13_hv_nmos w=0.66u l=20u as=0.26e-12 ad=0.26e-12 ps=2.1e-6 pd=2.1e-6
* sense current into a PMOS diode, copied 1:1 against a 125 nA reference from
* vbl (2.5 bias units): near 2.5 mA the node lim rises and the clamp pulls the
* gate down; at 1 mA lim sits within 25 mV of vss and the clamp is off
XP1  sd  sd  vdd vdd sg13_hv_pmos w=2u l=2u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XP2  lim sd  vdd vdd sg13_hv_pmos w=2u l=2u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XMR  lim vbl vss vss sg13_hv_nmos w=2.5u l=4u as=1e-12 ad=1e-12 ps=5.8e-6 pd=5.8e-6
* lim filter (MIM): the limit loop's dominant pole, well below the gate node's.
* It also sets how fast the limit answers a sudden short, about 0.2 us
XCL  lim vss cap_cmim w=10u l=10u
* clamp: W=4u L=0.5u sinks far more than the OTA's 2 uA pull-up once lim rises
XMC  g   lim vss vss sg13_hv_nmos w=4u l=0.5u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
.ends follower
