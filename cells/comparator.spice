* comparator: clocked comparator for the offset search. Preamplifier (NMOS pair
* on vbc, PMOS diode loads), StrongARM latch on vdd, output inverter on vddd.
* clk = 1 evaluates: the latch decides and holds for the whole clk-high phase;
* clk = 0 resets it (both latch outputs at vdd, so out = 0, a valid level).
* out = vddd when inp > inn at the rising clk edge.
* Polarity: inp > inn -> more current in MN1 -> da below db -> latch side b
* (gate db) is the stronger -> la falls -> out = vddd.
* The preamplifier isolates inp from the latch (kickback) and divides the
* latch's offset by its gain (~6). Offset with the kit's mismatch models, bench
* comparator over 10 seeds at tt (signoff sim signoff/arostat.toml comparator
* --corner tt --samples 10, schematic), three comparators a seed, one at each
* of 1.4, 1.75 and 2.2 V common mode: 30 offsets, mean -0.5 mV, sigma 3.2 mV,
* worst 7 mV, read to 1 mV steps (row limit 50 mV).
.subckt comparator inp inn clk clkb out vbc vdd vddd vss
* ---- preamplifier, 1 uA plus 2 x 100 nA keep-alive
* tail: 10 bias units (W=2u L=4u at vbc, 100 nA each) -> 1 uA
XMT  tail vbc  vss  vss sg13_hv_nmos w=2u l=4u m=10 as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* input pair: WL = 16 um2 (sigma Vt ~1.8 mV); weak inversion at 0.5 uA,
* gm ~15 uS; inp sees ~35 fF (gate and Miller)
XMN1 da   inp  tail vss sg13_hv_nmos w=8u l=2u as=4e-12 ad=4e-12 ps=17e-6 pd=17e-6
XMN2 db   inn  tail vss sg13_hv_nmos w=8u l=2u as=4e-12 ad=4e-12 ps=17e-6 pd=17e-6
* loads: long diodes in strong inversion, gm ~2 uS, so gain gm1/gm3 ~6;
* Vsg ~1.2 V keeps da/db near vdd - 1.2 V (MN1/MN2 saturated up to 2.2 V CM)
XMP3 da   da   vdd  vdd sg13_hv_pmos w=1u l=8u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMP4 db   db   vdd  vdd sg13_hv_pmos w=1u l=8u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* keep-alive sinks: one bias unit (100 nA) on each load, so that neither diode
* is ever cut off when the inputs are far apart (inp railed during the search).
* Without them the starved side floated, was kicked above vdd by the latch's
* precharge and held there, and the simulator lost the node (doc/design-notes.md)
XMK1 da   vbc  vss  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XMK2 db   vbc  vss  vss sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* ---- StrongARM latch on vdd
* clocked tail
XML0 s    clk  vss  vss sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* latch input pair, driven by the preamplifier (sigma Vt ~7 mV, /6 at inp)
XML1 p    db   s    vss sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
XML2 q    da   s    vss sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* cross-coupled inverters: la over p, lb over q
XML3 la   lb   p    vss sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XML4 lb   la   q    vss sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XML5 la   lb   vdd  vdd sg13_hv_pmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XML6 lb   la   vdd  vdd sg13_hv_pmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* reset: outputs and inner nodes to vdd while clk = 0 (no memory of the last
* decision); clkb equalises la and lb during reset
XML7 la   clk  vdd  vdd sg13_hv_pmos w=0.5u l=0.5u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XML8 lb   clk  vdd  vdd sg13_hv_pmos w=0.5u l=0.5u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XML9 p    clk  vdd  vdd sg13_hv_pmos w=0.5u l=0.5u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMLA q    clk  vdd  vdd sg13_hv_pmos w=0.5u l=0.5u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
* the latch's tail node is precharged too, so that no node of the latch floats
* in reset (it used to be charged only through the input pair's subthreshold
* current and followed the preamplifier outputs)
XMLS s    clk  vdd  vdd sg13_hv_pmos w=0.5u l=0.5u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
XMLE la   clkb lb   vss sg13_hv_nmos w=0.5u l=0.5u as=0.25e-12 ad=0.25e-12 ps=2e-6 pd=2e-6
* ---- output inverters on vddd (hv gates see 0..vdd); the one on lb is a dummy
* that loads the latch symmetrically. PMOS W/L = 8: at ss, -40 C its Vsg is only
* vddd = 1.08 V, about 0.1 V above |Vtp|
XMO1 out  la   vss  vss  sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMO2 out  la   vddd vddd sg13_hv_pmos w=4u l=0.5u as=2e-12   ad=2e-12   ps=9e-6 pd=9e-6
XMO3 outd lb   vss  vss  sg13_hv_nmos w=1u l=0.5u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XMO4 outd lb   vddd vddd sg13_hv_pmos w=4u l=0.5u as=2e-12   ad=2e-12   ps=9e-6 pd=9e-6
.ends comparator
