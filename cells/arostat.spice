* arostat: the analog top. vref drives the OTA's non-inverting input; the
* sensor's top node returns through sense (a Kelvin line apart from force) and
* tg_run to the inverting input. During calibration tg_tie joins inn to vref and
* tg_run is open (architecture section 1, corrected by review finding R6).
* Controller signals arrive at vddd levels (kit sg13g2_buf_1 outputs in the
* benches) and are shifted to vdd by 13 level shifters. With vddd absent, vdddet
* raises lo and 13 small NMOS force each shifter to its safe level: fol_on 0,
* tie 1, cc_on 0, strobe 0, trim and th 0 (review finding R4).
* cmp and vdd_ok leave at vddd levels.
.subckt arostat vdd vss vddd vref vthr ibias force sense fol_on tie cc_on strobe th
+ t0 t1 t2 t3 t4 t5 t6 t7 cmp vdd_ok
* the trim reference's gate (vbtf) joins vbt here; once drawn, at the far end
* of the DAC's gate line
XBIAS ibias vref vbp vbn vbc vbt vbt vbl vdd vss bias
* constant-gm bias of the OTA
XTG   vbtail vbcas vbp vdd vss tailgen
* the OTA with its trim array
XCORE vref inn out cch cchb h0 h1 h2 h3 h4 h5 h6 h7 h0b h1b h2b h3b h4b h5b h6b h7b
+ hh hhb vbtail vbcas vbt vdd vss core
XFOL  out force folh folhb vbl vdd vss follower
* comparator: OTA output against vthr, strobed by the controller
XCMP  out vthr strh strhb cmp vbc vdd vddd vss comparator
* input switches: tg_tie (on in calibration), tg_run (on in run)
XTIE  vref  inn tieh tiehb vdd vss tgate
XRUN  sense inn tiehb tieh vdd vss tgate
* calibration clamp: while tie is high the OTA output stays within about 0.7 V
* of vthr, so a small input in the last decisions still crosses vthr within W
* clocks (from a rail it did not, and the search ended one code off at
* ss_cold). The diodes carry no current at the comparator's trip; while they
* clamp they draw up to about 5 uA from vthr. In run the open switch leaves
* only leakage on out.
XCLT  vthr  ocl tieh tiehb vdd vss tgate
* W/L = 1: about 0.7 V at the 0.1 to 5 uA of a clamp, and a few fF on out;
* own wells (body on source) keep the level free of body effect
XCLU  ocl ocl out out sg13_hv_pmos w=1u l=1u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
XCLD  out out ocl ocl sg13_hv_pmos w=1u l=1u as=0.5e-12 ad=0.5e-12 ps=3e-6 pd=3e-6
* supervisors: vdd-good (trip with hysteresis, shifted down to vddd) and vddd-present
XVG   vdd vddd vref vbp vss vdd_ok vddgood
XVD   vdd vddd vss lo vdddet
* level shifters vddd -> vdd
XL0  t0     h0   h0b   vdd vddd vss levelshift
XL1  t1     h1   h1b   vdd vddd vss levelshift
XL2  t2     h2   h2b   vdd vddd vss levelshift
XL3  t3     h3   h3b   vdd vddd vss levelshift
XL4  t4     h4   h4b   vdd vddd vss levelshift
XL5  t5     h5   h5b   vdd vddd vss levelshift
XL6  t6     h6   h6b   vdd vddd vss levelshift
XL7  t7     h7   h7b   vdd vddd vss levelshift
XLH  th     hh   hhb   vdd vddd vss levelshift
XLT  tie    tieh tiehb vdd vddd vss levelshift
XLC  cc_on  cch  cchb  vdd vddd vss levelshift
XLF  fol_on folh folhb vdd vddd vss levelshift
XLS  strobe strh strhb vdd vddd vss levelshift
* safe-state pulls (on only while lo is high, i.e. vddd absent): W=1u L=0.5u
* easily overpowers a cross-coupled shifter whose inputs are both off
XF0  h0    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF1  h1    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF2  h2    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF3  h3    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF4  h4    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF5  h5    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF6  h6    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XF7  h7    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XFH  hh    lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* tie's safe level is 1: pull its complement down
XFT  tiehb lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XFC  cch   lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XFF  folh  lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XFS  strh  lo vss vss sg13_hv_nmos w=1u l=0.5u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
* estimated wire loads of the schematic: each shifted control runs ~150 um
* from its shifter to the core, the switches or the comparator (~20 fF a net);
* the OTA output and the inverting input a little less
Cwh0 h0 vss 20f
Cwh0b h0b vss 20f
Cwh1 h1 vss 20f
Cwh1b h1b vss 20f
Cwh2 h2 vss 20f
Cwh2b h2b vss 20f
Cwh3 h3 vss 20f
Cwh3b h3b vss 20f
Cwh4 h4 vss 20f
Cwh4b h4b vss 20f
Cwh5 h5 vss 20f
Cwh5b h5b vss 20f
Cwh6 h6 vss 20f
Cwh6b h6b vss 20f
Cwh7 h7 vss 20f
Cwh7b h7b vss 20f
Cwhh hh vss 20f
Cwhhb hhb vss 20f
Cwtieh tieh vss 20f
Cwtiehb tiehb vss 20f
Cwcch cch vss 20f
Cwcchb cchb vss 20f
Cwfolh folh vss 20f
Cwfolhb folhb vss 20f
Cwstrh strh vss 20f
Cwstrhb strhb vss 20f
Cwout out vss 30f
Cwinn inn vss 10f
Cwcmp cmp vss 10f
.ends arostat
