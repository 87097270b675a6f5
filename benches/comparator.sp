* comparator: decisions at +-1 mV over the input common-mode range with large
* overdrives between them, decision time, offset from a ramp, kickback onto a
* 10 MOhm source, current and input capacitance
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/comparator.spice
.param vdd=3.3 vddd=1.2
.csparam vdd_v={vdd} vddd_v={vddd}

* supplies: 1 Ohm and 10 pF of decoupling each
Vdds   vdds  0 {vdd}
Rdd    vdds  vdd 1
Cdd    vdd   0 10p
Vddds  vddds 0 {vddd}
Rddd   vddds vddd 1
Cddd   vddd  0 10p

* bias: 100 nA into one bias unit, as from the bias block
Ibc    vdd vbc 100n
XMB    vbc vbc 0 0 sg13_hv_nmos w=2u l=4u as=1e-12 ad=1e-12 ps=5e-6 pd=5e-6

* strobe at vdd levels with 5 ns edges and its complement from the same
* pulses, into each comparator behind 5 kOhm and 20 fF of wire. Six strobes
* 2 us apart (high 1 us from 1 us), then 29 strobes 1 us apart (high 0.5 us
* from 13 us) for the offset ramp.
Vst1   st1 0 pulse(0 {vdd} 1u 5n 5n 995n 2u 6)
Vst2   st st1 pulse(0 {vdd} 13u 5n 5n 495n 1u 29)
Vsb0   sb0 0 {vdd}
Vsb1   sb0 sb1 pulse(0 {vdd} 1u 5n 5n 995n 2u 6)
Vsb2   sb1 stb pulse(0 {vdd} 13u 5n 5n 495n 1u 29)
.subckt strobe st stb clk clkb
Rc     st  clk  5k
Rcb    stb clkb 5k
Cw1    clk  0 20f
Cw2    clkb 0 20f
.ends strobe

* inp = cm + d behind 10 kOhm, inn = cm behind 10 kOhm. Strobe k (k = 0..5,
* edge at 1u + 2u k): d = +1 mV, -1 mV, 0.3 V absolute, +1 mV, vdd - 0.3 V
* absolute, -1 mV, so out = 1 0 0 1 1 0; d changes mid-low. Then d ramps
* through -50, -10.5, +9.5 and +50 mV at the 13, 17, 37 and 41 us edges:
* about 10 mV a decision far out, 1 mV within 10 mV.
.subckt dsrc p n cm=1.75 acm=0
Vcm    n 0 {cm}
Vd     p n ac {acm} pwl(0 1m 2.5u 1m 2.51u -1m 4.5u -1m 4.51u {0.3-cm} 6.5u {0.3-cm}
+ 6.51u 1m 8.5u 1m 8.51u {vdd-0.3-cm} 10.5u {vdd-0.3-cm} 10.51u -1m 12.5u -1m
+ 12.51u -50m 13u -50m 17u -10.5m 37u 9.5m 41u 50m)
.ends dsrc

XSA    pa ca dsrc cm=1.4
RPA    pa inpa 10k
RNA    ca inna 10k
XTA    st stb clka clkba strobe
XCA    inpa inna clka clkba outa vbc vdd vddd 0 comparator
XOA    oa outa vddd 0 sg13g2_buf_1
CWA    outa 0 10f

XSB    pb cb dsrc cm=1.75 acm=1
VIB    pb pbi 0
RPB    pbi inpb 10k
RNB    cb innb 10k
XTB    st stb clkb clkbb strobe
XCB    inpb innb clkb clkbb outb vbc vdd vddd 0 comparator
XOB    ob outb vddd 0 sg13g2_buf_1
CWB    outb 0 10f

XSC    pc cc dsrc cm=2.2
RPC    pc inpc 10k
RNC    cc innc 10k
XTC    st stb clkc clkbc strobe
XCC    inpc innc clkc clkbc outc vbc vdd vddd 0 comparator
XOC    oc outc vddd 0 sg13g2_buf_1
CWC    outc 0 10f

* kickback onto inp from 10 MOhm || 0.5 pF at inn + 5 mV; supplies of its own
* for the current
Vddk   vddks  0 {vdd}
Rddk   vddks  vddk 1
Cddk   vddk   0 10p
Vdddk  vdddks 0 {vddd}
Rdddk  vdddks vdddk 1
Cdddk  vdddk  0 10p
Vsk    sk 0 1.755
Rsk    sk inpk 10meg
Cpk    inpk 0 0.5p
Vthr   thr 0 1.75
Rthr   thr innk 10k
XTK    st stb clkk clkbk strobe
XCK    inpk innk clkk clkbk outk vbc vddk vdddk 0 comparator
XOK    ok outk vddd 0 sg13g2_buf_1
CWK    outk 0 10f

.control
* input capacitance and dc current of inp in reset (strobe low at the op)
op
let iin_pa = abs(i(vib)) * 1e12
print iin_pa
ac lin 1 100k 100k
let cin_ff = abs(imag(i(vib))) / (2 * pi * 1e5) * 1e15
print cin_ff

* tmax 10 ns: with 50 ns, 3 of 10 mismatch seeds at tt stopped with
* 'timestep too small' on vdd at a strobe source's edge
tran 5n 42u 0 10n
let vhi = 0.9 * vddd_v
let vlo = 0.1 * vddd_v
let vh = vddd_v / 2
let vc = vdd_v / 2

* decisions: out 0.5 us after each edge and just before the strobe falls, and
* low in reset
compose expv values 1 0 0 1 1 0
let wrong = 0
let reset_high = 0
foreach c a b c
  let k = 0
  while k lt 6
    let t1 = 1.5e-6 + k * 2e-6
    let t2 = 1.95e-6 + k * 2e-6
    let t3 = 2.5e-6 + k * 2e-6
    meas tran va find v(out$c) at=$&t1
    meas tran vb find v(out$c) at=$&t2
    meas tran vr find v(out$c) at=$&t3
    if expv[k] gt 0.5
      if (va lt vhi) or (vb lt vhi)
        let wrong = wrong + 1
      end
    else
      if (va gt vlo) or (vb gt vlo)
        let wrong = wrong + 1
      end
    end
    if vr gt vlo
      let reset_high = reset_high + 1
    end
    let k = k + 1
  end
end
print wrong reset_high

* decision time at +1 mV (strobes 0 and 3), from each comparator's own clk
let td = vector(6)
let n = 0
foreach c a b c
  meas tran tdf trig v(clk$c) val=$&vc rise=1 targ v(out$c) val=$&vh rise=1
  meas tran tds trig v(clk$c) val=$&vc rise=4 targ v(out$c) val=$&vh rise=2
  let td[n] = tdf
  let td[n + 1] = tds
  let n = n + 2
end
let decide_ns = vecmax(td) * 1e9
print decide_ns

* offset: d midway between the first edge that gives 1 and the edge before
* it (signed figures: positive when inp must exceed inn)
let os = vector(3)
let n = 0
foreach c a b c
  meas tran tfirst when v(out$c)=$&vh rise=1 from=12.6u
  let te = 13e-6 + floor((tfirst - 13e-6) / 1e-6) * 1e-6
  let tp = te - 1e-6
  let dsrc = v(p$c) - v(c$c)
  meas tran dte find dsrc at=$&te
  meas tran dtp find dsrc at=$&tp
  let os[n] = (dte + dtp) / 2 * 1e3
  * a 1 at the ramp's first edge puts the offset below -50 mV: it reads
  * -60 mV, one far step beyond, so that it fails
  if te lt 13.5e-6
    let os[n] = -60
  end
  let n = n + 1
end
let offset_1v4_mv = os[0]
let offset_1v75_mv = os[1]
let offset_2v2_mv = os[2]
let offset_mv = vecmax(abs(os))
print offset_1v4_mv offset_1v75_mv offset_2v2_mv offset_mv

* kickback and current of XCK over four strobes
let ek = abs(v(inpk) - 1.755)
meas tran kick max ek from=0.9u to=42u
let kick_mv = kick * 1e3
meas tran ivdd avg i(vddk) from=1u to=9u
meas tran ivddd avg i(vdddk) from=1u to=9u
let current_ua = (abs(ivdd) + abs(ivddd)) * 1e6
print kick_mv current_ua
.endc
.end
