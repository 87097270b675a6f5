* tgate: hv transmission gate, a <-> b, on when en = vdd and enb = 0.
* Passes 0.8 .. 2.4 V at vdd 3.0 .. 3.6 V: the NMOS carries the low end, the PMOS
* the high end, both conduct in the middle. It sits at OTA inputs and at the
* follower gate, so both devices are near minimum: on-resistance is not critical
* there (budget 50 kOhm at 1.0 V), leakage and added capacitance are.
.subckt tgate a b en enb vdd vss
* NMOS: at 1.0 V and vdd = 3.0 V it has Vgs = 2.0 V, a few kOhm alone;
* L = 0.5u (hv minimum ~0.45u), W = 1u keeps Cgd ~1 fF per side
XMN a en  b vss sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* PMOS: twice the NMOS width for its lower mobility, so the on-resistance is
* flat across the 0.8 .. 2.4 V range; body on vdd (shared n-well)
XMP a enb b vdd sg13_hv_pmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
.ends tgate
