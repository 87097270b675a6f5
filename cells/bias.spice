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
* I_lsb must not move with temperature, so it is copied only between identical
* units, every ratio a count: the input's 100 nA NMOS unit (W=2u L=4u) feeds a
* series stack of 24 such units (100 nA / 24 = 4.17 nA), into a diode of 34 DAC
* units (123 pA each); a unity-gain buffer copies that gate onto vbt.
XN4A vbtr  ibias s1   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4B s1    ibias s2   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4C s2    ibias s3   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4D s3    ibias s4   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4E s4    ibias s5   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4F s5    ibias s6   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4G s6    ibias s7   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4H s7    ibias s8   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4I s8    ibias s9   vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4J s9    ibias s10  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4K s10   ibias s11  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4L s11   ibias s12  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4M s12   ibias s13  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4N s13   ibias s14  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4O s14   ibias s15  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4P s15   ibias s16  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4Q s16   ibias s17  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4R s17   ibias s18  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4S s18   ibias s19  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4T s19   ibias s20  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4U s20   ibias s21  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4V s21   ibias s22  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4W s22   ibias s23  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XN4X s23   ibias vss  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XP4  vbtr vbtr  vdd vdd sg13_hv_pmos w=1u l=144u m=34 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* buffer: NMOS pair, PMOS mirror, tail of 10 bias units (1 uA); it senses the
* gate line at the far end of the array (vbtf, Kelvin). Pair WL = 160 um2 each,
* sigma(Vt) ~0.8 mV for the pair, 2.3 % of I_lsb common to every bit.
XBT  btail vbn  vss   vss sg13_hv_nmos w=2u l=4u m=10 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XBA  vbt   vbtf btail vss sg13_hv_nmos w=40u l=4u ng=2 as=8e-12 ad=8e-12 ps=44e-6 pd=44e-6
XBB  bd    vbtr btail vss sg13_hv_nmos w=40u l=4u ng=2 as=8e-12 ad=8e-12 ps=44e-6 pd=44e-6
XBP1 bd    bd   vdd   vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XBP2 vbt   bd   vdd   vdd sg13_hv_pmos w=4u l=4u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
* decoupling of the vbp line against switching kicks (MIM, ~150 fF)
XC1  vbp vdd cap_cmim w=10u l=10u
.ends bias
