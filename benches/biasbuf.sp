* biasbuf: loop gain of the trim reference in the bias block: its amplifier
* drives the core's gate line vbt (the DAC's units and copy, about 180 pF, and
* the line's wiring) at code 128, and the 256 reference sub-units sense it at
* vbtf. The loop is cut there: 1 MH from vbt closes it at DC, 1 F from the AC
* source drives it, and a copy of the sub-units with no current puts their gate
* capacitance back on vbt. T = -v(vbt)/v(vbtf); pm_deg = 180 + phase(T) where
* |T| = 1.
.include cells.inc
.param vdd=3.3
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1
Ibias vdd ibias 1u
Ribias vdd ibias 1g
XB ibias ref vbp vbn vbc vbt vbtf vbl vdd 0 bias
XPRL vdd vbt vdd vdd sg13_hv_pmos w=1u l=36u m=256 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XTG vbtail vbcas vbp vdd 0 tailgen
* the core at code 128 (vdd levels after the shifters), its OTA a unity-gain
* follower of 1.0 V with Cc closed, so that la and lb sit at their levels
Vhi hi 0 {vdd}
Vlo lo 0 0
Vref ref 0 1.0
XC ref out out hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo hi lo vbtail vbcas vbt vdd 0 core
* the beta multiplier also has a state with no current
.nodeset v(vbtail)={vdd-0.53} v(vbcas)={vdd-0.78} v(vbt)={vdd-0.74} v(xb.x)=1.0
Lsv  vbt vbtf 1e6
Csv  vbtf ac 1
Vac  ac 0 dc 0 ac 1
.control
op
ac dec 20 1 100meg
let crossing_gain = -v(vbt)/v(vbtf)
let crossing_at = 1
set crossing_names = ( gain_db ugf_khz pm_deg )
.endc
.include meas/crossing.inc
.end
