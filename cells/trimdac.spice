* trimdac: 8 binary-weighted current cells and one half cell, each steered to la
* or lb and never off, so the difference into the load is (2 code - 255) I_lsb
* plus or minus I_lsb/2 from the half cell (th = 1: to lb, the run side).
* Current into lb raises lb and lowers the OTA output: a higher code corrects a
* more positive output offset.
* Unit source: sg13_hv_pmos W=1u L=144u (WL = 144 um2) in weak inversion at
* about 120 pA: sigma(dI/I) = 4.5 mV.um/sqrt(144 um2) x gm/I (1/40 mV) = 0.9 %,
* so the major carry (255 units) has sigma 16 x 0.9 % = 0.14 step (budget 0.15).
* W = 1u keeps the drain junctions that hang on la/lb small (narrow and long).
* Bit k is ONE device with m = 2^k (the kit scales its sigma by sqrt(m W L));
* bits are separate instances, so they mismatch independently.
* Steering switches: hv PMOS W=0.5u L=0.5u (small, so little charge and
* capacitance on la/lb), gate tkb -> to lb when tk = 1, gate tk -> to la when 0.
.subckt trimdac la lb s2 t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbt vdd vss
XS0 n0 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=1   as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS1 n1 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=2   as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS2 n2 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=4   as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3 n3 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=8   as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS4 n4 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=16  as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS5 n5 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=32  as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS6 n6 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=64  as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS7 n7 vbt vdd vdd sg13_hv_pmos w=1u l=144u m=128 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* half cell: two units in series carry I_lsb/2 in weak inversion, as one
* device of twice the length would; drawn from the array's own unit so that
* it matches the bits
XSH1 nhs vbt vdd vdd sg13_hv_pmos w=1u l=144u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSH2 nh vbt nhs vdd sg13_hv_pmos w=1u l=144u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* steering pairs
XB0 lb t0b n0 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA0 la t0  n0 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB1 lb t1b n1 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA1 la t1  n1 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB2 lb t2b n2 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA2 la t2  n2 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB3 lb t3b n3 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA3 la t3  n3 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB4 lb t4b n4 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA4 la t4  n4 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB5 lb t5b n5 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA5 la t5  n5 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB6 lb t6b n6 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA6 la t6  n6 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XB7 lb t7b n7 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XA7 la t7  n7 vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XBH lb thb nh vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
XAH la th  nh vdd sg13_hv_pmos w=0.5u l=0.5u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
* stage 2's share: the DAC's 256 units add about 31 nA to the two load devices
* at mid code, a current that does not scale with temperature as the pair's
* does; the same current, by a copy of 256 units' W/L (16 of W=1u L=9u), is
* added to stage 2's input device (at s2) so that its current density stays
* the loads' and lb stays at la's level over temperature
XSC s2 vbt vdd vdd sg13_hv_pmos w=1u l=9u m=16 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
.ends trimdac
