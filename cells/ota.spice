* ota: two-stage Miller OTA, PMOS input pair, plain NMOS mirror load (la diode
* side, lb output side), NMOS cascoded second stage, Miller capacitor Cc with a
* nulling resistor Rz. During calibration (cc_on = 0) Cc is opened on both plates
* and each plate is held near a run-time level (ca at vcas, cb at vhb ~ out).
* Budgets (architecture section 2): Gm at lb ~1.5 uS (pair in weak inversion at
* 60 nA a side), A1 <= 60 (short-L load sets the lb resistance to ~40 MOhm),
* C1 <= 0.3 pF (stage 2 cascoded so its Cgd is not multiplied), crossover
* Gm/(2 pi Cc) ~ 3 kHz with Cc ~ 88 pF, A2 >= 330. A hand op at tt gave
* gm 1.59 uS and 33 MOhm at lb, so A1 ~ 52.
* vbn is not used by this first cut (the cascode and hold levels come from vbp).
* Polarity: inp up -> M1 less current into lb -> lb down -> out up.
.subckt ota inp inn out la lb cc_on cc_onb vbp vbn vdd vss
* tail: 1.2 bias units (120 nA), long for a high output resistance
XMT  tail vbp vdd vdd sg13_hv_pmos w=2.4u l=4u as=0.96e-12 ad=0.96e-12 ps=5.6e-6 pd=5.6e-6
* input pair: WL = 80 um2 each, sigma(Vt) 4.5/sqrt(80) = 0.5 mV; weak inversion
* at 60 nA gives gm = I/(n Ut) = 1.5 uS; bodies on the common source (one well)
XM1  lb  inp tail tail sg13_hv_pmos w=40u l=2u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XM2  la  inn tail tail sg13_hv_pmos w=40u l=2u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
* mirror load: L = 0.6u gives VA ~ 2.8 V, so ro ~ 40 MOhm at ~75 nA and A1 ~ 60
* (R1); W = 40u keeps WL = 24 um2 (sigma 1.4 mV, trimmed) and weak inversion
XM3  la  la  vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XM4  lb  la  vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
* stage 2: CS NMOS at 2 uA (W/L 100: gm2 ~ 45 uS), cascode M6 keeps M5's Cgd off
* lb when Cc is open; PMOS load of 20 bias units (2 uA), L = 4u for A2 >> 330
XM5  n5  lb  vss vss sg13_hv_nmos w=60u l=0.6u ng=6 as=6e-12 ad=6e-12 ps=36e-6 pd=36e-6
XM6  out vcas n5 vss sg13_hv_nmos w=60u l=0.6u ng=6 as=6e-12 ad=6e-12 ps=36e-6 pd=36e-6
XM7  out vbp vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
* bias of the cascode and of the hold level: one bias unit (100 nA) into two long
* NMOS diodes: vcas ~ 0.8 V (M5 keeps ~0.2 V of Vds), vhb ~ 1.8 V, near the
* output's level during calibration (vthr)
XMH  vhb vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XMHA vhb vhb vcas vss sg13_hv_nmos w=1u l=20u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XMHB vcas vcas vss vss sg13_hv_nmos w=1u l=20u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* compensation: lb -[SA]- ra -[Rz]- ca =[Cc]= cb -[SB]- out
* Cc: 12 MIM units of 70u x 70u (about 7.4 pF each at 1.5 fF/um2) = ~88 pF, so
* that Gm / (2 pi Cc) stays under 3 kHz at tt (10 units gave 3.4 kHz)
XCC  ca cb cap_cmim w=70u l=70u m=12
* Rz: rhigh, 1.36 kOhm/sq, 0.5u x 20u = 40 sq = ~60 kOhm > 1/gm2 (~22 kOhm):
* the zero moves to the left half plane
XRZ  ra ca vss rhigh w=0.5u l=20u
* plate switches: SA NMOS (lb ~ 0.5 V, gate at vdd: fully on); SB transmission
* gate (out swings 0.3 .. 2.7 V)
XSA  lb  cc_on  ra  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSBN out cc_on  cb  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSBP out cc_onb cb  vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
* hold switches (on while cc_on = 0): ca to vcas (NMOS), cb to vhb (NMOS + PMOS).
* ca is held at the quiet bias node vcas, not at la: 74 pF on la would slow the
* mirror (a pole near 300 Hz was seen with it there; see docs/design-notes.md).
XHA  vcas cc_onb ca  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XHBN vhb cc_onb cb  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XHBP vhb cc_on  cb  vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
.ends ota
