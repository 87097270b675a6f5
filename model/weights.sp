* weights: the model's DC parameters from the regulator at 100 kOhm with the
* code held: e = Vsens - 1.000 V at code 128, at code 0 and at each single bit
* (th on its run side), and at code 0 with the half cell on the search side;
* and the follower's gate level against vthr. One sweep steps the code from 0
* to 128, each point from the solution before it; a point that fails is an
* error.
.include ../benches/cells.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 rsens=1e5 code=128
.include ../benches/held.inc
* KLU as in the trim bench: the default solver failed at ff, -40 C, 3.6 V
.option klu
Rsl  top sense 1
.csparam vddd_v={vddd}
.control
save top vref vthr xdut.out
op
let e_128 = v(top) - v(vref)
let v_gate = v(vthr) - v(xdut.out)
print e_128 v_gate
dc vcode 0 128 1
let e_code = v(top) - v(vref)
let e_0 = e_code[0]
print e_0
let k = 0
while k le 7
  let e_point = e_code[2^k]
  echo "e_bit_$&k = $&e_point"
  let k = k + 1
end
alter vcode dc=0
dc vch $&vddd_v 0 -$&vddd_v
let e_half = v(top) - v(vref)
let e_0_run = e_half[0]
let e_0_search = e_half[1]
print e_0_run e_0_search
.endc
.end
