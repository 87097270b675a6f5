* tailgen: constant-gm bias for the OTA. A weak-inversion PMOS beta multiplier
* sets I = n Ut ln(K) / R with K = 8 and R on rppd; a PMOS unit of the pair's
* own kind (W=10u L=2u) copied by count then gives the pair gm = I / (n Ut),
* the same n cancelling: Gm = ln(8) / R, flat in temperature but for rppd's
* +170 ppm/K.
* vbtail: gate line of the units (15 nA each at tt, PTAT); vbcas: their
* cascode gate; vbp: the fixed bias, used only by the start-up keeper.
.subckt tailgen vbtail vbcas vbp vdd vss
* reference side: 4 units (60 nA), cascoded, diode taken at the cascode drain
* so that every unit, here and in the copies, sits at the same Vsd
XPA  pa   vbtail vdd  vdd sg13_hv_pmos w=10u l=2u m=4 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XPAC vbtail vbcas pa  vdd sg13_hv_pmos w=10u l=2u m=4 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
* NMOS mirror 1:1 in strong inversion (gm/I about 5 /V), so that its
* mismatch, 1 mV sigma, moves K by a ratio (0.5 %), flat in temperature, and
* not ln K by a voltage
XNA  vbtail ng   vss  vss sg13_hv_nmos w=1u l=100u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* K side: 32 units, own well on the resistor end so that n is the reference's
XPB  pb   vbtail rb   rb  sg13_hv_pmos w=10u l=2u m=32 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XPBC ng   vbcas  pb   rb  sg13_hv_pmos w=10u l=2u m=32 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XNB  ng   ng     vss  vss sg13_hv_nmos w=1u l=100u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* R: n Ut ln 8 / 60 nA = 1.3 MOhm: rppd (+170 ppm/K) in series with 7 % of
* rhigh (-2300 ppm/K), so that R, and Gm, hold flat in temperature
XR   vdd  rr  vss rppd w=0.5u l=46.5u b=49
XRH  rr   rb  vss rhigh w=0.5u l=33.5u
* cascode gate: one mirror device (60 nA) into a long diode, 0.25 V more
* than a unit's Vsg
XPC  vbcas vbcas vdd  vdd sg13_hv_pmos w=4u l=20u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6
XNC  vbcas ng    vss  vss sg13_hv_nmos w=1u l=100u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* start-up: with no current ng is at vss, the keeper holds x high and XS1 feeds
* ng, which turns on both mirrors and the cascode gate. XS2, half a mirror
* device (30 nA at tt), outgrows the keeper's 8 nA only past a third of the
* full current, so XS1 feeds the slow, low-current part of the
* start too; then
* x falls to vss and XS1 is off (Vgs below zero). The keeper's 8 nA is the
* start-up's only draw once running.
XS1  vdd  x     ng   vss sg13_hv_nmos w=2u l=2u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XS2  x    ng    vss  vss sg13_hv_nmos w=1u l=200u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3  x    vbp   vdd  vdd sg13_hv_pmos w=0.5u l=12.5u as=0.3e-12 ad=0.3e-12 ps=2e-6 pd=2e-6
.ends tailgen
