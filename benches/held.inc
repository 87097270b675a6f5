* held.inc: the analog top in its run state with the controller's outputs held
* at fixed levels (the trim code from .param code), for the benches that need no
* controller (loop, trim). Each control line reaches its level shifter through
* the kit's sg13g2_buf_1 on vddd, as from the controller. The including deck
* sets .param code and connects the sense pin.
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
Vc0 c0 0 {b0*vddd}
Vc1 c1 0 {b1*vddd}
Vc2 c2 0 {b2*vddd}
Vc3 c3 0 {b3*vddd}
Vc4 c4 0 {b4*vddd}
Vc5 c5 0 {b5*vddd}
Vc6 c6 0 {b6*vddd}
Vc7 c7 0 {b7*vddd}
Vch ch 0 {vddd}
Vctie ctie 0 0
Vccc ccc 0 {vddd}
Vcfol cfol 0 {vddd}
Vcstr cstr 0 0
XB0 t0 c0 vddd 0 sg13g2_buf_1
XB1 t1 c1 vddd 0 sg13g2_buf_1
XB2 t2 c2 vddd 0 sg13g2_buf_1
XB3 t3 c3 vddd 0 sg13g2_buf_1
XB4 t4 c4 vddd 0 sg13g2_buf_1
XB5 t5 c5 vddd 0 sg13g2_buf_1
XB6 t6 c6 vddd 0 sg13g2_buf_1
XB7 t7 c7 vddd 0 sg13g2_buf_1
XBH th ch vddd 0 sg13g2_buf_1
XBT tie ctie vddd 0 sg13g2_buf_1
XBC cc_on ccc vddd 0 sg13g2_buf_1
XBF fol_on cfol vddd 0 sg13g2_buf_1
XBS strobe cstr vddd 0 sg13g2_buf_1
XDUT vdd 0 vddd vref vthr ibias force sense fol_on tie cc_on strobe th
+ t0 t1 t2 t3 t4 t5 t6 t7 cmp vdd_ok arostat
* cmp and vdd_ok each drive one controller input (a buf_1 input here)
XLC1 cmpl cmp vddd 0 sg13g2_buf_1
XLC2 okl vdd_ok vddd 0 sg13g2_buf_1
* sensor: lead of 10 pF at its top, force and sense wires of 1 Ohm
Rforce force top 1
Clead top 0 10p
Rsens top 0 {rsens}
