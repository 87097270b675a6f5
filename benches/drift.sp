* drift: the held trim correction against temperature and supply, one mismatch
* draw throughout. The analog path in its run state (bias, tailgen, the core,
* the follower into 100 kOhm and 10 pF of lead, the comparator, tg_tie open and
* tg_run closed) with the trim bits at vdd levels, as the level shifters hold
* them; the shifters are left out, since their bistable cells make every
* operating point a long search. A rounding search by operating points
* (meas/search.inc) stands in for calibration at -40, 27 and 85 C: the code
* whose sensor voltage lies nearest 1.000 V. Each figure is the change of the
* sensor voltage, in mV, when the code found at one point is held at another:
* drift_cold_mv, drift_hot_mv: 27 C code at -40 C and at 85 C
* drift_up_mv: -40 C code at 85 C; drift_down_mv: 85 C code at -40 C
* drift_vlo_mv, drift_vhi_mv: 3.3 V code at 3.0 V and at 3.6 V (27 C)
* vos_raw_mv, signed: the error at code 128 and 27 C, the raw offset.
* vos_plant (V) adds a source in series with the OTA's non-inverting input, so
* that the correction found covers a large offset; vbuf_plant (V) one in series
* with the trim reference amplifier's input, which moves the trim step.
.include cells.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 vos_plant=0 vbuf_plant=0
* the default solver: with KLU the operating points of the stacked DAC fell
* back on a transient at tt
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1
Vddd  vddd 0 {vddd}
Ibias vdd ibias 1u
Ribias vdd ibias 1g
Vrefs vrefs 0 1.0
Rref  vrefs vref 1k
Vthrs vthrs 0 {vthr_v}
Rthr  vthrs vthr 10k
Vbufp vrefb vref {vbuf_plant}
XB  ibias vrefb vbp vbn vbc vbt vbt vbl vdd 0 bias
XTG vbtail vbcas vbp vdd 0 tailgen
* the code as a voltage, so that a DC sweep can step it; each bit and its
* complement at vdd levels
Vcode code 0 128
.func bit(c,k) {floor(floor(c+0.5)/2^k) - 2*floor(floor(c+0.5)/2^(k+1))}
Bt0 t0 0 v=v(vdd)*bit(v(code),0)
Bt1 t1 0 v=v(vdd)*bit(v(code),1)
Bt2 t2 0 v=v(vdd)*bit(v(code),2)
Bt3 t3 0 v=v(vdd)*bit(v(code),3)
Bt4 t4 0 v=v(vdd)*bit(v(code),4)
Bt5 t5 0 v=v(vdd)*bit(v(code),5)
Bt6 t6 0 v=v(vdd)*bit(v(code),6)
Bt7 t7 0 v=v(vdd)*bit(v(code),7)
Bb0 t0b 0 v=v(vdd)*(1-bit(v(code),0))
Bb1 t1b 0 v=v(vdd)*(1-bit(v(code),1))
Bb2 t2b 0 v=v(vdd)*(1-bit(v(code),2))
Bb3 t3b 0 v=v(vdd)*(1-bit(v(code),3))
Bb4 t4b 0 v=v(vdd)*(1-bit(v(code),4))
Bb5 t5b 0 v=v(vdd)*(1-bit(v(code),5))
Bb6 t6b 0 v=v(vdd)*(1-bit(v(code),6))
Bb7 t7b 0 v=v(vdd)*(1-bit(v(code),7))
* run state: th to lb, Cc in, follower on, inputs untied, strobe low
Bhi hi 0 v=v(vdd)
Vlo lo 0 0
Vplant inp vref {vos_plant}
XC inp inn out hi lo t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b hi lo vbtail vbcas vbt vdd 0 core
XF out force hi lo vbl vdd 0 follower
XCMP out vthr lo hi cmp vbc vdd vddd 0 comparator
XTIE vref inn lo hi vdd 0 tgate
XRUN sense inn hi lo vdd 0 tgate
Rforce force top 1
Clead top 0 10p
Rsens top 0 100k
Rsl top sense 1
* the loop's own level, as a first guess for each operating point
.nodeset v(top)=1.0 v(out)={vthr_v} v(inn)=1.0 v(vbt)={vdd-0.74} v(xb.x)=1.0
.control
alter vdd dc = 3.3
option temp = -40
.endc
.include meas/search.inc
.control
set code_cold = {$found}
set e_cold = {$found_uv}
set ok_cold = {$searchok}
option temp = 27
.endc
.include meas/search.inc
.control
set code_mid = {$found}
set e_mid = {$found_uv}
set ok_mid = {$searchok}
option temp = 85
.endc
.include meas/search.inc
.control
set code_hot = {$found}
set e_hot = {$found_uv}
set ok_hot = {$searchok}
.endc
.include meas/drift.inc
.end
