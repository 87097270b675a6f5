* tailgen: constant-gm bias for the OTA. A weak-inversion PMOS beta multiplier
* sets I = n Ut ln(K) / R with K = 8 and R on rppd; a PMOS unit of the pair's
* own kind (W=10u L=2u) copied by count then gives the pair gm = I / (n Ut),
* the same n cancelling: Gm = ln(8) / R, flat in temperature but for rppd's
* +170 ppm/K.
* vbtail: gate line of the units (15 nA each at tt, PTAT); vbcas: their
* cascode gate; vbp: the fixed bias, used only by the start-up keeper.
.subckt tailgen vbtail vbcas vbp vdd vss
* reference side: 16 units (240 nA), cascoded, diode taken at the cascode
* drain so that every unit, here and in the copies, sits at the same Vsd;
* 320 um2 keep its Vt mismatch to the OTA's tail at 0.25 mV sigma
XPA  pa   vbtail vdd  vdd sg13_hv_pmos w=10u l=2u m=16 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XPAC vbtail vbcas pa  vdd sg13_hv_pmos w=10u l=2u m=16 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
* NMOS mirror 1:1 in strong inversion (gm/I about 5 /V), so that its
* mismatch, 0.5 mV sigma, moves K by a ratio, flat in temperature, and not
* ln K by a voltage
XNA  vbtail ng   vss  vss sg13_hv_nmos w=1u l=100u m=4 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* K side: 128 units, own well on the resistor end so that n is the reference's
XPB  pb   vbtail rb   rb  sg13_hv_pmos w=10u l=2u m=128 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XPBC ng   vbcas  pb   rb  sg13_hv_pmos w=10u l=2u m=128 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XNB  ng   ng     vss  vss sg13_hv_nmos w=1u l=100u m=4 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* R: n Ut ln 8 / 240 nA = 0.32 MOhm: 12 rppd segments (+170 ppm/K) in series
* with 7.7 % of rhigh (-2300 ppm/K), so that R, and Gm, hold flat in
* temperature; the trim reference's R_t is the same segments
XR   vdd  rr  vss rppd w=0.5u l=48.4u b=11
XRH  rr   rb  vss rhigh w=0.5u l=8.4u
* cascode gate: one mirror unit (60 nA) into a long diode, 0.25 V more than a
* unit's Vsg
XPC  vbcas vbcas vdd  vdd sg13_hv_pmos w=4u l=20u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XNC  vbcas ng    vss  vss sg13_hv_nmos w=1u l=100u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* start-up: with no current ng is at vss, the keeper holds x high and XS1 feeds
* ng, which turns on both mirrors and the cascode gate. XS2, half a mirror
* unit (about 30 nA at full current), outgrows the keeper's 8 nA only past a
* third of the full current, so XS1 feeds the slow, low-current part of the
* start too; then x falls to vss and XS1 is off (Vgs below zero). The
* keeper's 8 nA is the start-up's only draw once running.
XS1  vdd  x     ng   vss sg13_hv_nmos w=2u l=2u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XS2  x    ng    vss  vss sg13_hv_nmos w=1u l=200u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3  x    vbp   vdd  vdd sg13_hv_pmos w=0.5u l=12.5u as=0.3e-12 ad=0.3e-12 ps=2e-6 pd=2e-6
* 0.2 pF on x: the keeper then raises it at about 0.04 V/us, so the kick
* comes on over microseconds; a bare x flipped in nanoseconds and stopped
* transient runs with 'timestep too small'
XCX  x    vss  cap_cmim w=11.5u l=11.5u
.ends tailgen
