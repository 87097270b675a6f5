* held.inc: the analog top in its run state with the controller's outputs held
* at fixed levels (the trim code from .param code), for the benches that need no
* controller (loop, trim). Each control line reaches its level shifter through
* the kit's sg13g2_buf_1 on vddd (dut.inc), as from the controller. The
* including deck sets .param code and connects the sense pin.
* supplies: 1 Ohm source resistance each
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1
Vddd  vddds 0 {vddd}
Rddd  vddds vddd 1
* reference 1.000 V behind 1 kOhm, threshold behind 10 kOhm, 1 uA bias input
* (from a source of 1 GOhm internal resistance)
Vrefs vrefs 0 1.0
Rref  vrefs vref 1k
Vthrs vthrs 0 {vthr_v}
Rthr  vthrs vthr 10k
Ibias vdd ibias 1u
Ribias vdd ibias 1g
* the held code, bit by bit, and the run-state controls (vddd levels)
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vc0 d0 0 {b0*vddd}
Vc1 d1 0 {b1*vddd}
Vc2 d2 0 {b2*vddd}
Vc3 d3 0 {b3*vddd}
Vc4 d4 0 {b4*vddd}
Vc5 d5 0 {b5*vddd}
Vc6 d6 0 {b6*vddd}
Vc7 d7 0 {b7*vddd}
Vch dh 0 {vddd}
Vctie dtie 0 0
Vccc dcc 0 {vddd}
Vcfol dfol 0 {vddd}
Vcstr dstr 0 0
.include dut.inc
Rsens top 0 {rsens}
