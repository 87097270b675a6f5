* trimdac: 8 binary-weighted steered current cells and a half cell into the OTA's load
.subckt trimdac la lb s2 t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbt vdd vss
* unit: four sub-units of W=1u L=36u in series, one 144 um2 device in weak
* inversion at about 120 pA (0.9 % sigma, major carry 0.14 step); the
* reference in bias is the same sub-unit in parallel, so every ratio is a count
* bit k: four devices of m = 2^k whose inner nodes the bit's stacks share
XS0a n0a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS0b n0b vbt n0a vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS0c n0c vbt n0b vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS0d n0 vbt n0c vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS1a n1a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=2 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS1b n1b vbt n1a vdd sg13_hv_pmos w=1u l=36u m=2 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS1c n1c vbt n1b vdd sg13_hv_pmos w=1u l=36u m=2 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS1d n1 vbt n1c vdd sg13_hv_pmos w=1u l=36u m=2 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS2a n2a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=4 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS2b n2b vbt n2a vdd sg13_hv_pmos w=1u l=36u m=4 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS2c n2c vbt n2b vdd sg13_hv_pmos w=1u l=36u m=4 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS2d n2 vbt n2c vdd sg13_hv_pmos w=1u l=36u m=4 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3a n3a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=8 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3b n3b vbt n3a vdd sg13_hv_pmos w=1u l=36u m=8 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3c n3c vbt n3b vdd sg13_hv_pmos w=1u l=36u m=8 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS3d n3 vbt n3c vdd sg13_hv_pmos w=1u l=36u m=8 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS4a n4a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=16 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS4b n4b vbt n4a vdd sg13_hv_pmos w=1u l=36u m=16 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS4c n4c vbt n4b vdd sg13_hv_pmos w=1u l=36u m=16 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS4d n4 vbt n4c vdd sg13_hv_pmos w=1u l=36u m=16 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS5a n5a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=32 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS5b n5b vbt n5a vdd sg13_hv_pmos w=1u l=36u m=32 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS5c n5c vbt n5b vdd sg13_hv_pmos w=1u l=36u m=32 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS5d n5 vbt n5c vdd sg13_hv_pmos w=1u l=36u m=32 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS6a n6a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=64 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS6b n6b vbt n6a vdd sg13_hv_pmos w=1u l=36u m=64 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS6c n6c vbt n6b vdd sg13_hv_pmos w=1u l=36u m=64 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS6d n6 vbt n6c vdd sg13_hv_pmos w=1u l=36u m=64 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS7a n7a vbt vdd vdd sg13_hv_pmos w=1u l=36u m=128 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS7b n7b vbt n7a vdd sg13_hv_pmos w=1u l=36u m=128 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS7c n7c vbt n7b vdd sg13_hv_pmos w=1u l=36u m=128 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XS7d n7 vbt n7c vdd sg13_hv_pmos w=1u l=36u m=128 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* half cell: two units in series carry I_lsb/2
XSHa nha vbt vdd vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHb nhb vbt nha vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHc nhc vbt nhb vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHd nhd vbt nhc vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHe nhe vbt nhd vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHf nhf vbt nhe vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHg nhg vbt nhf vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XSHh nh vbt nhg vdd sg13_hv_pmos w=1u l=36u m=1 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* steering: small hv PMOS keeps charge and capacitance off la and lb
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
* copy of the DAC's common current (256 units' worth) into stage 2, so that its
* density follows the loads'; 64 sub-units in parallel
XSC s2 vbt vdd vdd sg13_hv_pmos w=1u l=36u m=64 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
.ends trimdac
