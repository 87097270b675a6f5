* powerup: the whole regulator with its controller, en high throughout, powered
* up in three sequences ({seq}):
*   1  vddd 1 ms after vdd (vdd from 0, vddd from 1.0 ms, 100 us ramps)
*   2  vdd 1 ms after vddd (vddd from 0, vdd from 1.0 ms)
*   3  vddd up, vdd ramped slowly: 3.0 V at 3 ms, the corner's supply at 3.6 ms
* The sources outside the IP follow their own supply: vref, vthr and the 1 uA
* bias input come from vdd and need headroom, the clock, en and rst_n come from
* vddd, and rst_n is released 50 us after vddd is up (a power-on reset).
* Sensor 10 MOhm: a wrong state that turns the follower on puts the highest
* voltage on it, and it needs the least gate voltage, so an early or wrong
* start overshoots most.
*   sens_peak_v  largest sensor voltage over the whole run
*   done_ok      1 when done has risen and is still high at the end
*   err_mv       |Vsens - 1.000 V| averaged over the last 50 us, at least
*                0.8 ms after done (at tt the sensor was within 0.05 mV of its
*                settled level 0.48 ms after done)
*   code         the code held 10 us before the end
.include cells.inc
.include ctrl.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 seq=1
.param tdd={seq == 2 ? 1m : 0.1u} tdd1={seq == 3 ? 3m : tdd + 100u}
.param vdd1={seq == 3 ? 3.0 : vdd} tdd2={seq == 3 ? 3.6m : tdd1 + 100u}
.param tddd={seq == 1 ? 1m : 0.1u}
.param tend={seq == 3 ? 4.6m : 3.0m}
.csparam tend={tend} vddh={vddd/2}

* KLU, as in cal.inc; a charge tolerance of 1e-17 C, without which the run
* stopped with 'timestep too small' at the end of a vdd ramp at ss_cold
.option klu chgtol=1e-17

* supplies behind 1 Ohm
Vdd   vdds 0 pwl(0 0 {tdd} 0 {tdd1} {vdd1} {tdd2} {vdd})
Rdd   vdds vdd 1
Vddd  vddds 0 pwl(0 0 {tddd} 0 {tddd + 100u} {vddd})
Rddd  vddds vddd 1

* reference 1.000 V behind 1 kOhm, threshold behind 10 kOhm, each at most its
* supply; the 1 uA bias input needs 0.3 V across its source (1 GOhm inside)
Bref  vrefs 0 v = min(1.0, max(v(vdds), 0))
Rref  vrefs vref 1k
Bthr  vthrs 0 v = min({vthr_v}, max(v(vdds), 0))
Rthr  vthrs vthr 10k
Bibias vdds ibias i = 1u*min(1, max(0, v(vdds, ibias)/0.3))
Ribias vdds ibias 1g

* logic side: 100 kHz clock with 5 ns edges, en and rst_n, all at vddd's
* level. The clock starts 5 us before the power-on reset's release: edges in
* reset change nothing, and each costs run time.
Vclk1 clk1 0 pulse(0 1 {tddd + 145u} 5n 5n {5u-5n} 10u)
Bclk  clks 0 v = v(clk1)*max(v(vddds), 0)
Rclk  clks clk 50
Ben   ens 0 v = max(v(vddds), 0)
Ren   ens en 50
Vrst1 rst1 0 pwl(0 0 {tddd + 150u} 0 {tddd + 150.005u} 1)
Brst  rsts 0 v = v(rst1)*max(v(vddds), 0)
Rrst  rsts rst_n 50
Vovr  ovr 0 0
Voc   oc0 0 0
Roc1  oc0 oc1 1
Roc2  oc0 oc2 1
Roc3  oc0 oc3 1
Roc4  oc0 oc4 1
Roc5  oc0 oc5 1
Roc6  oc0 oc6 1
Roc7  oc0 oc7 1

XCTL clk rst_n en cmpd okd ovr oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7
+ d0 d1 d2 d3 d4 d5 d6 d7 dh dtie dcc dfol dstr done arostat_ctrl_sp
.include dut.inc
Rsens top 0 10meg
Rsl   top sense 1

.control
save top done vdd vddd d0 d1 d2 d3 d4 d5 d6 d7
tran 0.1u $&tend 0 2u

let peak_wave = v(top)
let peak_from = 0
let peak_to = tend
set peak_name = sens_peak_v
.endc
.include meas/peak.inc
.control
let tdone = -1
let vend = 0
let tlast = tend - 10u
meas tran tdone when v(done)=$&vddh rise=1
meas tran vend find v(done) at=$&tlast
let done_ok = (tdone gt 0) and (vend gt vddh)
print done_ok
if (tdone gt 0) and (tdone lt tend - 0.85m)
  let tmeas = tend - 50u
  meas tran vs avg v(top) from=$&tmeas to=$&tend
  let err_mv = abs(vs - 1.0)*1000
  print err_mv
else
  echo "powerup: done did not rise 0.85 ms before the end, no settled error"
end
meas tran q0 find v(d0) at=$&tlast
meas tran q1 find v(d1) at=$&tlast
meas tran q2 find v(d2) at=$&tlast
meas tran q3 find v(d3) at=$&tlast
meas tran q4 find v(d4) at=$&tlast
meas tran q5 find v(d5) at=$&tlast
meas tran q6 find v(d6) at=$&tlast
meas tran q7 find v(d7) at=$&tlast
let code = (q0 gt vddh) + 2*(q1 gt vddh) + 4*(q2 gt vddh) + 8*(q3 gt vddh) + 16*(q4 gt vddh) + 32*(q5 gt vddh) + 64*(q6 gt vddh) + 128*(q7 gt vddh)
let done_ms = tdone*1000
print code done_ms
.endc
.end
