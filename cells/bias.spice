* bias: mirrors from the 1 uA input current.
* The bench sources 1 uA into pin ibias; a
* diode-connected NMOS takes it and every other bias line is mirrored from it.
* Unit convention used by every block:
*   vbn, vbc, vbl: an sg13_hv_nmos W=2u L=4u with its gate there sinks 100 nA
*   vbp:          an sg13_hv_pmos W=2u L=4u with its gate there sources 100 nA
*   vbt:          an sg13_hv_pmos W=1u L=144u (the trim DAC's unit) sources
*                 I_lsb, about 120 pA (buffered, see below)
* Devices are long (L=4u) so that the mirrors hold their ratio in weak/moderate
* inversion and over 3.0-3.6 V; every junction area is given (W x 0.4u drains).
.subckt bias ibias vbp vbn vbc vbt vbtf vbl vdd vss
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
* vbt: the trim DAC's gate line, about 150 pF of unit gates (W=1u L=144u each).
* A reference diode XP4, W/L = 16u/9u = 256 x (1u/144u), which in weak
* inversion carries the current of 256 units at the same Vsg, fed from XN4
* (W=3u L=26.5u: 66 um2, so that its mismatch, about 1.6 %, stays inside the
* 4 % budget of I_lsb's common spread), sets about 120 pA a unit.
* A diode of identical DAC units would make every ratio a count, but its
* node settles with C/gm = 0.19 ms at 120 pA a unit, and its own loop through
* the buffer needed a slew of milliseconds at power-up (doc/design-notes.md):
* the compact diode is kept, and the temperature drift that its unlike
* geometry brings is left in the drift bench's figures.
XN4  vbtr  ibias vss vss sg13_hv_nmos w=3u l=26.5u as=1.2e-12 ad=1.2e-12 ps=6.8e-6 pd=6.8e-6
XP4  vbtr  vbtr  vdd vdd sg13_hv_pmos w=16u l=9u ng=2 as=3.2e-12 ad=3.2e-12 ps=19.2e-6 pd=19.2e-6
* buffer: NMOS pair, PMOS mirror, tail of 10 bias units (1 uA); it senses the
* gate line at the far end of the array (vbtf, Kelvin). Pair WL = 160 um2 each.
XBT  btail vbn  vss   vss sg13_hv_nmos w=2u l=4u m=10 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XBA  vbt   vbtf btail vss sg13_hv_nmos w=40u l=4u ng=2 as=8e-12 ad=8e-12 ps=44e-6 pd=44e-6
XBB  bd    vbtr btail vss sg13_hv_nmos w=40u l=4u ng=2 as=8e-12 ad=8e-12 ps=44e-6 pd=44e-6
XBP1 bd    bd   vdd   vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XBP2 vbt   bd   vdd   vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* decoupling of the vbp line against switching kicks (MIM, ~150 fF)
XC1  vbp vdd cap_cmim w=10u l=10u
.ends bias
