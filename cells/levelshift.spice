* levelshift: vddd -> vdd level shifter, out follows in (out = vdd when in = vddd),
* outb its complement. Input inverter on vddd (lv devices, their gates only ever see
* vddd), ratioed hv NMOS pull-downs, cross-coupled hv PMOS: no static current.
* Sized for the worst case, ss at -40 C with vddd = 1.08 V and vdd = 3.0 V: the
* NMOS then has only ~0.3 V of overdrive and must still overpower a PMOS whose
* gate is at 0. out and outb are the latch nodes themselves (no buffer), so that
* the top level's safe-state NMOS (gate lo of vdddet) can force one of them low
* when vddd is absent.
.subckt levelshift in out outb vdd vddd vss
* input inverter on vddd: lv, near minimum (drives two small gates)
XMNI inb in vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMPI inb in vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.5e-12  ad=0.5e-12  ps=3e-6 pd=3e-6
* pull-downs: W/L = 8 at Vgs = 1.08 V (ss, -40 C) sinks ~100 uA, well above what
* the L = 2u PMOS can source, so the latch flips with margin
XMN1 outb in  vss vss sg13_hv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
XMN2 out  inb vss vss sg13_hv_nmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-6 pd=9e-6
* cross-coupled loads: W/L = 1/4, weak enough to lose to the pull-downs, strong
* enough to charge 200 fF by 3 V well inside 200 ns
XMP1 outb out  vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMP2 out  outb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
.ends levelshift
