* ota: the core (OTA with its trim array) open loop at code 128, loaded by the
* follower (driving 100 kOhm and 10 pF of lead) and by the comparator.
* DC servo: inn follows, through a unity VCVS, a node fed by 1 MH from
* (out - (vthr_v - 1.0)) and by 1 F from the AC source, so at DC the output sits
* at the threshold level and at AC the loop is open.
* gain_db: |v(out)/v(inn)| at 10 uHz; gbw_khz: where it crosses 0 dB.
* tau1_us: Cc open (cc_on = 0) and the follower held off, as in calibration:
* time constant of the Miller node lb after a 0.3 mV step at inp (63 % point).
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/tailgen.spice
.include ../cells/ota.spice
.include ../cells/trimdac.spice
.include ../cells/core.spice
.include ../cells/follower.spice
.include ../cells/comparator.spice
.param vdd=3.3 vddd=1.2 vthr_v=1.74 ccon=1
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1
Vddd  vddd 0 {vddd}
Ibias vdd ibias 1u
Ribias vdd ibias 1g
XB ibias inp vbp vbn vbc vbt vbt vbl vdd 0 bias
XTG vbtail vbcas vbp vdd 0 tailgen
* code 128 at vdd levels (after the level shifters), th on its run side
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcc  cch  0 {ccon*vdd}
Vccb cchb 0 {(1-ccon)*vdd}
* reference 1.000 V behind 1 kOhm; a 0.3 mV step at 20 us for tau1 (tran only)
Vrefs vrefs 0 pwl(0 1.0 20u 1.0 20.01u 1.0003)
Rref  vrefs inp 1k
XC inp inn out cch cchb lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo hi lo vbtail vbcas vbt vdd 0 core
* servo
Esv  sv 0 out 0 1
Vsh  sv sv2 {vthr_v-1.0}
Lsv  sv2 sx 1e6
Csv  sx ac 1
Ein  inn 0 sx 0 1
Vac  ac 0 dc 0 ac 1
* loads: follower with its sensor, comparator in its reset phase
XF out force cch cchb vbl vdd 0 follower
Rforce force top 1
Clead top 0 10p
Rsens top 0 100k
Vthrs vthrs 0 {vthr_v}
Rthr  vthrs vthr 10k
XCMP out vthr lo hi cmp vbc vdd vddd 0 comparator
* KLU: on the extracted core the default sparse solver pivots badly and
* the gain comes out in steps. 1 pA/V from every node (rshunt 1e12: under
* 0.5 pA at the DAC's nodes against its 120 pA unit, 60 nA in the OTA's
* branches) lets KLU find the open-Cc operating point at ss_cold.
.option klu rshunt=1e12
* the beta multiplier also has a state with no current; each operating
* point, the one after the reset too, is started at the working one
.nodeset v(vbtail)={vdd-0.6} v(vbcas)={vdd-0.85} v(out)={vthr_v} v(inn)=1.0 v(vbt)={vdd-0.74} v(xb.x)=1.0
.control
op
ac dec 20 1e-5 1e6
* the gain to the inverting input, its sign turned
let crossing_gain = -v(out)/v(inn)
let crossing_at = 1e-5
set crossing_names = ( gain_db gbw_khz )
.endc
.include meas/crossing.inc
.control
alterparam ccon=0
reset
tran 0.1u 120u
let tau_signal = v(xc.lb)
let tau_step = 20u
compose tau_before values 10u 19u
compose tau_after values 110u 119u
.endc
.include meas/tau63.inc
.end
