* ota: two-stage Miller OTA, PMOS input pair, plain NMOS mirror load (la diode
* side, lb output side), cascoded NMOS second stage, Miller capacitor Cc with a
* nulling resistor Rz. With cc_on = 0 (calibration) Cc is opened on both plates
* and each plate is held near its run-time level (ca at vcas, cb at vhb).
* Every current is a count of tailgen's units (W=10u L=2u, 15 nA at tt, PTAT),
* so the pair's Gm is ln(8) / R of tailgen's resistor at any temperature.
* Stage 2's input device runs at the load mirror's current density and at its
* Vds, so lb rests at la's level and no systematic offset is left to drift.
* Polarity: inp up -> M1 less current into lb -> lb down -> out up.
.subckt ota inp inn out la lb n5 cc_on cc_onb vbtail vbcas vdd vss
* tail: 8 units (120 nA), cascoded against the supply
XMT  t    vbtail vdd vdd sg13_hv_pmos w=10u l=2u m=8 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XMTC tail vbcas  t   vdd sg13_hv_pmos w=10u l=2u m=8 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
* input pair: WL = 80 um2 each, sigma(Vt) 4.5/sqrt(80) = 0.5 mV; weak inversion
* at 60 nA, gm = I/(n Ut) = 1.6 uS; bodies on the common source (one well)
XM1  lb  inp tail tail sg13_hv_pmos w=40u l=2u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XM2  la  inn tail tail sg13_hv_pmos w=40u l=2u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
* mirror load: L = 0.6u gives ro ~ 40 MOhm at 60 nA, so A1 ~ 60 and tau1 stays
* short; WL = 24 um2 each (sigma 1.4 mV, trimmed)
XM3  la  la  s3  vss sg13_hv_nmos w=40u l=0.45u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XM4  lb  la  s4  vss sg13_hv_nmos w=40u l=0.45u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XR3  s3  vss vss rppd w=0.5u l=1100u
XR4  s4  vss vss rppd w=0.5u l=1100u
* stage 2: twice a load device at twice its current (120 nA), so the same Vgs;
* cascode M6 keeps M5's Cgd off lb while Cc is open and holds M5's Vds at la's
XM5  n5  lb  s5  vss sg13_hv_nmos w=80u l=0.45u ng=8 as=8e-12 ad=8e-12 ps=48e-6 pd=48e-6
XR5  s5  vss vss rppd w=0.5u l=550u
XM6  out vcas n5 vss sg13_hv_nmos w=80u l=0.45u ng=8 as=8e-12 ad=8e-12 ps=48e-6 pd=48e-6
* stage 2 load: 8 units (120 nA), cascoded for A2
XM7  p7  vbtail vdd vdd sg13_hv_pmos w=10u l=2u m=8 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XM7C out vbcas  p7  vdd sg13_hv_pmos w=10u l=2u m=8 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
* replica of stage 2 at one unit (15 nA) and the load's density: vcas = two
* Vgs, so n5 sits at one Vgs (la's level); a long diode above gives the hold
* level vhb ~ 1.7 V, near the output's level in calibration (vthr)
XMH  vhb vbtail vdd vdd sg13_hv_pmos w=10u l=2u m=4 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XMHL vhb vhb  vcas vss sg13_hv_nmos w=1u l=20u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMHA vcas vcas vr  vss sg13_hv_nmos w=40u l=0.45u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XMHB vr  vr   sr  vss sg13_hv_nmos w=40u l=0.45u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XRH  sr  vss vss rppd w=0.5u l=1100u
* compensation: lb -[SA]- ra -[Rz]- ca =[Cc]= cb -[SB]- out
* Cc: 12 MIM units of 70u x 70u (about 7.4 pF each) = ~88 pF, crossover
* Gm / (2 pi Cc) ~ 3 kHz
XCC  ca cb cap_cmim w=70u l=70u m=12
* Rz: rppd like tailgen's resistor, so Rz gm5 holds over process and temperature;
* 0.5u x 400u = 800 squares x 260 = ~210 kOhm ... see sizing in the notes
XRZ  ra ca vss rppd w=0.5u l=50u b=31
* plate switches: SA NMOS (lb ~ 0.4 V, gate at vdd: fully on); SB transmission
* gate (out swings 0.3 .. 2.7 V)
XSA  lb  cc_on  ra  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSBN out cc_on  cb  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSBP out cc_onb cb  vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
* hold switches (on while cc_on = 0): ca to vcas (NMOS), cb to vhb (NMOS + PMOS).
* ca is held at the quiet bias node vcas, not at la: 74 pF on la would slow the
* mirror (a pole near 300 Hz)
XHA  vcas cc_onb ca  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XHBN vhb cc_onb cb  vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XHBP vhb cc_on  cb  vdd sg13_hv_pmos w=2u l=0.5u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
.ends ota
