* bias: mirrors from the 1 uA input current.
* The bench sources 1 uA into pin ibias; a
* diode-connected NMOS takes it and every other bias line is mirrored from it.
* Unit convention used by every block:
*   vbn, vbc, vbl: an sg13_hv_nmos W=2u L=4u with its gate there sinks 100 nA
*   vbp:          an sg13_hv_pmos W=2u L=4u with its gate there sources 100 nA
*   vbt:          the trim DAC's gate line: a stack of four sg13_hv_pmos W=1u
*                 L=36u (the DAC's unit) sources I_lsb, about 120 pA
* Devices are long (L=4u) so that the mirrors hold their ratio in weak/moderate
* inversion and over 3.0-3.6 V; every junction area is given (W x 0.4u drains).
.subckt bias ibias vref vbp vbn vbc vbt vbtf vbl vdd vss
* input diode: 10 units carry the 1 uA input, so 100 nA a unit
XN0  ibias ibias vss vss sg13_hv_nmos w=2u l=4u m=10 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* vbp branch: 2 NMOS units pull 200 nA from a diode of 2 PMOS units
XN1  vbp   ibias vss vss sg13_hv_nmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XP1  vbp   vbp   vdd vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* vbc branch: its own diode (1 unit at 100 nA) so that the comparator's bias can
* later be switched off alone
XP2  vbc   vbp   vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XN2  vbc   vbc   vss vss sg13_hv_nmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
* vbn branch: a diode of its own, so that the input pin carries no other load
XP5  vbn   vbp   vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XN5  vbn   vbn   vss vss sg13_hv_nmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
* vbl branch: the follower's current-limit reference, a diode of its own
XP3  vbl   vbp   vdd vdd sg13_hv_pmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XN3  vbl   vbl   vss vss sg13_hv_nmos w=2u l=4u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
* trim reference: I_lsb = vref / (1024 R_t). 256 of the DAC's sub-units in
* parallel carry vref / R_t and the amplifier below holds x at vref by moving
* the DAC's gate line, so every unit copies a count of them with no offset
* between their gates. R_t is 308 of tailgen's rppd segments with rhigh in the
* same share, so the step is vref times a ratio of resistors. The sub-units
* take their gate at the far end of the line (vbtf).
XPR  x    vbtf vdd  vdd sg13_hv_pmos w=1u l=36u m=256 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XRT  x    rt   vss rppd w=0.5u l=48.4u b=307
XRTH rt   vss  vss rhigh w=0.5u l=215.6u
* gate-line amplifier: PMOS followers lift vref and x by one Vsg so that the
* NMOS pair's tail keeps its headroom at 1 V; its offset only moves x, 0.1 %
* of I_lsb a millivolt. 20 bias units (2 uA) slew the line's 220 pF in about
* 80 us at power-up; the long pair sets the loop's crossover near 20 kHz.
* 200 nA a follower: its pole on the pair's gate sits near 4 MHz, far above
* the loop's crossover; own wells keep the followers free of body effect
XIA  fa   vbp  vdd   vdd sg13_hv_pmos w=2u l=4u m=2 as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XFA  vss  vref fa    fa  sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XIB  fb   vbp  vdd   vdd sg13_hv_pmos w=2u l=4u m=2 as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XFB  vss  x    fb    fb  sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XBT  btail vbn  vss   vss sg13_hv_nmos w=2u l=4u m=20 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XBA  vbt   fa   btail vss sg13_hv_nmos w=2u l=20u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XBB  bd    fb   btail vss sg13_hv_nmos w=2u l=20u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XBP1 bd    bd   vdd   vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XBP2 vbt   bd   vdd   vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* x and the line are both high-impedance: a zero from Rz and Cz on x gives
* the loop its margin
XRZ  x    xz   vss rppd w=0.5u l=96u b=29
XCZ  xz   vss  cap_cmim w=30u l=30u m=16
* decoupling of the vbp line against switching kicks (MIM, ~150 fF)
XC1  vbp vdd cap_cmim w=10u l=10u
.ends bias
