* tb_comparator: decisions at +-1 mV over the input common-mode range, with large
* overdrives in between (memory), decision time, offset, kickback onto inp from
* a 10 MOhm || 0.5 pF source, current, input capacitance.
* Run: tests/cases/run_corner.sh tests/cases/tb_comparator.sp tt ss_cold ff_hot
*<corner>
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v=3.3 vddd_v=1.2 temp_c=27
.csparam vdd_v={vdd_v} vddd_v={vddd_v} temp_c={temp_c}
*</corner>
.include ../../cells/comparator.spice

Vdd   vdd  0 {vdd_v}
Vddd  vddd 0 {vddd_v}
* bias: 100 nA into the reference diode (W=2u L=4u)
Ibc   vdd vbc 100n
XMB   vbc vbc 0 0 sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6
* clock: high 10 us in each 20 us, rising at 10 us + k 20 us; vdd level
Vclk  clk  0 pulse(0 {vdd_v} 10u 10n 10n {10u-10n} 20u)
Vclkb clkb 0 pulse({vdd_v} 0 10u 10n 10n {10u-10n} 20u)

* ---- decisions: inp = cm + d(t), inn = cm behind 10 kOhm. Cycle k (edge at
* 10u + k 20u): d = +1m, -1m, 0.3 V absolute, +1m, vdd - 0.3 V absolute, -1m;
* expected out = 1 0 0 1 1 0. d changes at mid-low, 5 us before each edge.
.param cma=1.4 cmb=1.75 cmc=2.2
.subckt dsrc p n cm=1.75
Vcm  n 0 {cm}
Vd   p n pwl(0 1m 25u 1m 25.01u -1m 45u -1m 45.01u {0.3-cm} 65u {0.3-cm}
+ 65.01u 1m 85u 1m 85.01u {vdd_v-0.3-cm} 105u {vdd_v-0.3-cm} 105.01u -1m)
.ends dsrc
XSA   inpa cma dsrc cm={cma}
XSB   inpb cmb dsrc cm={cmb}
XSC   inpc cmc dsrc cm={cmc}
RNA   cma inna 10k
RNB   cmb innb 10k
RNC   cmc innc 10k
XCA   inpa inna clk clkb outa vbc vdd vddd 0 comparator
XCB   inpb innb clk clkb outb vbc vdd vddd 0 comparator
XCC   inpc innc clk clkb outc vbc vdd vddd 0 comparator
CLA   outa 0 20f
CLB   outb 0 20f
CLC   outc 0 20f

* ---- offset: inp ramps from inn - 10 mV to inn + 10 mV in 200 us, clocked
* every 2 us (0.2 mV a decision); the first 1 marks the offset
Vclkf  clkf  0 pulse(0 {vdd_v} 1u 10n 10n {1u-10n} 2u)
Vclkfb clkfb 0 pulse({vdd_v} 0 1u 10n 10n {1u-10n} 2u)
.subckt rsrc p n cm=1.75
Vcm  n 0 {cm}
Vd   p n pwl(0 -10m 200u 10m)
.ends rsrc
XRA   inpoa cmoa rsrc cm={cma}
XRB   inpob cmob rsrc cm={cmb}
XRC   inpoc cmoc rsrc cm={cmc}
XOA   inpoa cmoa clkf clkfb outoa vbc vdd vddd 0 comparator
XOB   inpob cmob clkf clkfb outob vbc vdd vddd 0 comparator
XOC   inpoc cmoc clkf clkfb outoc vbc vdd vddd 0 comparator

* ---- kickback and current: inp from 10 MOhm || 0.5 pF at inn +- 5 mV;
* own supplies for the current
Vddk  vddk  0 {vdd_v}
Vdddk vdddk 0 {vddd_v}
Vsk1  sk1 0 1.755
Vsk2  sk2 0 1.745
Rsk1  sk1 inpk1 10meg
Rsk2  sk2 inpk2 10meg
Cpk1  inpk1 0 0.5p
Cpk2  inpk2 0 0.5p
Vthr  thr 0 1.75
Rthr  thr innk 10k
XK1   inpk1 innk clk clkb outk1 vbc vddk vdddk 0 comparator
XK2   inpk2 innk clk clkb outk2 vbc vdd  vddd  0 comparator

* ---- input capacitance and dc current (reset state, clk = 0 at the op)
Vac   inpac 0 dc 1.75 ac 1
XAC   inpac innk clk clkb outac vbc vdd vddd 0 comparator

.option method=gear reltol=1e-4
.control
let pass = 0
let fail = 0
op
let iin_pa = abs(i(vac)) * 1e12
set iin = "$&iin_pa"
ac lin 1 100k 100k
let cin = abs(imag(i(vac))) / (2 * pi * 1e5) * 1e15
set cinf = "$&cin"
tran 10n 200u
* -- decisions: value 1 us after each edge, just before the fall, and mid-low
compose expv values 1 0 0 1 1 0
let nbad = 0
let nlow = 0
let vhi = 0.9 * vddd_v
let vlo = 0.1 * vddd_v
foreach c a b c
  let k = 0
  while k lt 6
    let t1 = 11e-6 + k * 20e-6
    let t2 = 19.9e-6 + k * 20e-6
    let t3 = 23e-6 + k * 20e-6
    meas tran va find v(out$c) at=$&t1
    meas tran vb find v(out$c) at=$&t2
    meas tran vc find v(out$c) at=$&t3
    if expv[k] gt 0.5
      if (va lt vhi) or (vb lt vhi)
        let nbad = nbad + 1
        echo "FAIL decision cm $c cycle $&k: expected 1"
      end
    else
      if (va gt vlo) or (vb gt vlo)
        let nbad = nbad + 1
        echo "FAIL decision cm $c cycle $&k: expected 0"
      end
    end
    if (vc gt vlo) and (vc lt vhi)
      let nlow = nlow + 1
    end
    let k = k + 1
  end
end
* decision time at +1 mV (cycles 0 and 3), mid common mode and both ends
meas tran tda trig v(clk) val=$&vdd_v/2 rise=1 targ v(outa) val=$&vddd_v/2 rise=1
meas tran tdb trig v(clk) val=$&vdd_v/2 rise=1 targ v(outb) val=$&vddd_v/2 rise=1
meas tran tdc trig v(clk) val=$&vdd_v/2 rise=1 targ v(outc) val=$&vddd_v/2 rise=1
meas tran tdb4 trig v(clk) val=$&vdd_v/2 rise=4 targ v(outb) val=$&vddd_v/2 rise=2
let td = vector(4)
let td[0] = tda
let td[1] = tdb
let td[2] = tdc
let td[3] = tdb4
let tdmax_ns = vecmax(td) * 1e9
* -- offset: d at the first 1, less half a step (resolution 0.2 mV)
meas tran tfa when v(outoa)=$&vddd_v/2 rise=1
meas tran tfb when v(outob)=$&vddd_v/2 rise=1
meas tran tfc when v(outoc)=$&vddd_v/2 rise=1
let osa = (-10e-3 + 0.1e-3 * (tfa / 1e-6) - 0.1e-3) * 1e3
let osb = (-10e-3 + 0.1e-3 * (tfb / 1e-6) - 0.1e-3) * 1e3
let osc = (-10e-3 + 0.1e-3 * (tfc / 1e-6) - 0.1e-3) * 1e3
* -- kickback: largest excursion of inp from its source after the first edge
let ek1 = abs(v(inpk1) - 1.755)
let ek2 = abs(v(inpk2) - 1.745)
meas tran kick1 max ek1 from=9u to=200u
meas tran kick2 max ek2 from=9u to=200u
let kick_mv = (kick1 gt kick2 ? kick1 : kick2) * 1e3
* -- current of XK1 (vdd and vddd) over two clock periods
meas tran ivdd avg i(vddk) from=50u to=90u
meas tran ivddd avg i(vdddk) from=50u to=90u
let idd_ua = abs(ivdd) * 1e6
let iddd_ua = abs(ivddd) * 1e6
echo "decisions_wrong = $&nbad"
echo "out_midrail_in_reset = $&nlow"
echo "t_decide_1mv_max_ns = $&tdmax_ns"
echo "offset_cm1v4_mv = $&osa"
echo "offset_cm1v75_mv = $&osb"
echo "offset_cm2v2_mv = $&osc"
echo "kick_inp_mv = $&kick_mv"
echo "i_vdd_ua = $&idd_ua"
echo "i_vddd_ua = $&iddd_ua"
echo "cin_inp_ff = $cinf"
echo "iin_dc_pa = $iin"
if nbad = 0
  let pass = pass + 1
else
  let fail = fail + 1
end
if nlow = 0
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL out mid-rail while clk is low"
end
if tdmax_ns lt 1000
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL decision slower than 1 us"
end
if (abs(osa) lt 50) and (abs(osb) lt 50) and (abs(osc) lt 50)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL offset at or above 50 mV"
end
if $cinf lt 100
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL input capacitance at or above 100 fF"
end
if temp_c eq 27
  if idd_ua + iddd_ua le 6
    let pass = pass + 1
  else
    let fail = fail + 1
    echo "FAIL current above 6 uA at tt"
  end
end
echo "tb_comparator: $&pass passed, $&fail failed"
.endc
.end
