* biasbuf: loop gain of the trim DAC's gate buffer in the bias block, driving
* the DAC's 256 unit gates (about 150 pF) at code 128. The loop is cut at the
* buffer's sense input vbtf: 1 MH from vbt closes it at DC, 1 F from the AC
* source drives it. T = -v(vbt)/v(vbtf); pm_deg = 180 + phase(T) where |T| = 1.
.include cells.inc
.param vdd=3.3
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1
Ibias vdd ibias 1u
Ribias vdd ibias 1g
XB ibias vbp vbn vbc vbt vbtf vbl vdd 0 bias
* the DAC at code 128 (vdd levels after the shifters), its outputs at la and
* lb's (and stage 2's) level, modelled by sources
Vhi hi 0 {vdd}
Vlo lo 0 0
Vla la 0 0.45
Vlb lb 0 0.45
Vs2 s2 0 0.45
XD la lb s2 lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo hi lo vbt vdd 0 trimdac
* gate line wiring across the array
Cwvbt vbt 0 100f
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
