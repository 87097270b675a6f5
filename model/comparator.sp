* comparator: the comparator's offset for the model, at the common mode of the
* threshold (vthr_v). inp = vthr_v + d behind 10 kOhm, inn = vthr_v behind
* 10 kOhm; 24 strobes 1 us apart (high 0.5 us from 1 us) while d ramps from
* -12 to +12 mV, 1 mV a decision. v_cmp_mv is d midway between the first edge
* that gives 1 and the edge before it (signed: positive when inp must exceed
* inn). A 1 at the first edge, or no 1 at all, is an error.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/comparator.spice
.param vdd=3.3 vddd=1.2 vthr_v=1.74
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

* strobe at vdd levels with 5 ns edges, behind 5 kOhm and 20 fF of wire
Vst    st 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 24)
Vstb   stb 0 pulse({vdd} 0 1u 5n 5n 495n 1u 24)
Rc     st  clk  5k
Rcb    stb clkb 5k
Cw1    clk  0 20f
Cw2    clkb 0 20f

* the ramp: d steps 1 mV midway between strobes (at 0.75 us + k us)
Vcm    cm 0 {vthr_v}
Vd     p cm pwl(0 -12m 0.75u -12m 24.75u 12m)
Rp     p inp 10k
Rn     cm inn 10k
XC     inp inn clk clkb out vbc vdd vddd 0 comparator
XO     o out vddd 0 sg13g2_buf_1
Cwo    out 0 10f

.control
tran 5n 25u 0 10n
let vh = vddd_v / 2
let tfirst = -1
meas tran tfirst when v(out)=$&vh rise=1 from=0.9u
if tfirst lt 1.4e-6
  echo "Error: comparator: a 1 at the first strobe, or none at all"
else
  let te = 1e-6 + floor((tfirst - 1e-6) / 1e-6) * 1e-6
  let tp = te - 1e-6
  let d = v(p) - v(cm)
  meas tran dte find d at=$&te
  meas tran dtp find d at=$&tp
  let v_cmp_mv = (dte + dtp) / 2 * 1e3
  print v_cmp_mv
end
.endc
.end
