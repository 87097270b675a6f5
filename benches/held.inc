* held.inc: the analog top in its run state with the controller's outputs held
* at fixed levels (the trim code from .param code), for the benches that need no
* controller (loop, trim, noise, biasbuf). Each control line reaches its level shifter through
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
* the held code, as a voltage, so that a DC sweep can step it from a solved
* point (an operating point that fails to converge falls back silently on a
* short transient; a failed sweep point is an error); each bit at vddd
* levels; then the run-state controls
Vcode code 0 {code}
.func bit(c,k) {floor(floor(c+0.5)/2^k) - 2*floor(floor(c+0.5)/2^(k+1))}
Bc0 d0 0 v={vddd}*bit(v(code),0)
Bc1 d1 0 v={vddd}*bit(v(code),1)
Bc2 d2 0 v={vddd}*bit(v(code),2)
Bc3 d3 0 v={vddd}*bit(v(code),3)
Bc4 d4 0 v={vddd}*bit(v(code),4)
Bc5 d5 0 v={vddd}*bit(v(code),5)
Bc6 d6 0 v={vddd}*bit(v(code),6)
Bc7 d7 0 v={vddd}*bit(v(code),7)
Vch dh 0 {vddd}
Vctie dtie 0 0
Vccc dcc 0 {vddd}
Vcfol dfol 0 {vddd}
Vcstr dstr 0 0
.include dut.inc
Rsens top 0 {rsens}
* the loop's own level, as a first guess for each operating point, released
* before it is solved (a DC solution from nothing was seen to fail at ff_hot,
* and ngspice's fallback, a short transient, ends before tailgen has started)
.nodeset v(top)=1.0 v(xdut.out)={vthr_v} v(xdut.inn)=1.0 v(xdut.vbt)={vdd-0.74} v(xdut.xbias.x)=1.0
