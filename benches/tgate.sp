* tgate: on-resistance over the passed range, off-state leakage, added capacitance
.lib cornerMOShv.lib mos_tt
.include ../cells/tgate.spice
.param vdd=3.3 vddd=1.2
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1

* gate drives at vdd levels, each behind 1 kOhm
Ven   ens  0 {vdd}
Ren   ens  en 1k
Venb  enbs 0 0
Renb  enbs enb 1k
Voff  offs 0 0
Roff  offs off 1k
Vonn  onns 0 {vdd}
Ronn  onns onn 1k

* on: a at va behind 1 kOhm, b 10 mV lower behind 1 kOhm
Va    va 0 1.0
Ra    va a 1k
Vab   va vb 10m
Rb    vb b 1k
Xon   a b en enb vdd 0 tgate

* off: one side at each end of the passed range, then swapped
Vc    c 0 2.4
Vd    d 0 0.8
Xoff  c d off onn vdd 0 tgate

* capacitance at 1 MHz: g on an on gate (far side open), h on an off one
Vg    g 0 dc 1.0 ac 1
Xcg   g gf en enb vdd 0 tgate
Rgf   gf 0 1g
Vh    h 0 dc 1.0 ac 1
Xch   h hf off onn vdd 0 tgate
Rhf   hf 0 1g

.control
* on-resistance from the voltage across the gate and its current
dc va 0.8 2.4 0.01
let ron = (v(a) - v(b)) / abs(i(vab))
meas dc ron_1v0 find ron at=1.0
meas dc ron_max max ron
let ron_1v0_kohm = ron_1v0 / 1e3
let ron_max_kohm = ron_max / 1e3
print ron_1v0_kohm ron_max_kohm

* off leakage both ways; each op opens a new plot
op
let il1 = abs(i(vc))
let il2 = abs(i(vd))
set il1 = "$&il1"
set il2 = "$&il2"
alter vc dc=0.8
alter vd dc=2.4
op
let il = vector(4)
let il[0] = $il1
let il[1] = $il2
let il[2] = abs(i(vc))
let il[3] = abs(i(vd))
let leak_pa = vecmax(il) * 1e12
let leak_x_1k_uv = vecmax(il) * 1e3 * 1e6
print leak_pa leak_x_1k_uv

ac lin 1 1meg 1meg
let cin_on_ff = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e15
let cin_off_ff = abs(imag(i(vh))) / (2 * pi * 1e6) * 1e15
print cin_on_ff cin_off_ff
.endc
.end
