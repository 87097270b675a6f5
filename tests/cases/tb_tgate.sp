* tb_tgate: on-resistance over the passed range and off-state leakage
* Run: tests/cases/run_corner.sh tests/cases/tb_tgate.sp tt ss_cold ff_hot
*<corner>
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v=3.3 vddd_v=1.2 temp_c=27
.csparam vdd_v={vdd_v} vddd_v={vddd_v} temp_c={temp_c}
*</corner>
.include ../../cells/tgate.spice

Vdd vdd 0 {vdd_v}
* on: a forced at va, b at va - 10 mV; R = 10 mV / I
Ven  en  0 {vdd_v}
Venb enb 0 0
Va   a   0 1.0
Vb   b   x 0
Eb   x   0 a 0 1
Xon  a b en enb vdd 0 tgate
* off: c at one end of the range, d at the other; the currents out of d and
* into c are each side's leakage (channel plus junctions)
Voff  0   off 0
Vonn  onn 0  {vdd_v}
Vc    c   0  2.4
Vd    d   0  0.8
Xoff  c d off onn vdd 0 tgate
* capacitance: g drives an on gate (far side open), h an off one
Vg   g  0 dc 1.0 ac 1
Xcg  g gf en enb vdd 0 tgate
Rgf  gf 0 1g
Vh   h  0 dc 1.0 ac 1
Xch  h hf off onn vdd 0 tgate
Rhf  hf 0 1g

.control
let pass = 0
let fail = 0
* -- on-resistance: b = a - 10 mV (Eb gives a, Vb's dc sets the offset)
alter vb dc=-0.01
dc va 0.8 2.4 0.01
let ron = 0.01 / abs(i(va))
meas dc ron_1v0 find ron at=1.0
meas dc ron_max max ron
let r1 = ron_1v0 / 1e3
let rm = ron_max / 1e3
echo "ron_1v0_kohm = $&r1"
echo "ron_max_0v8_2v4_kohm = $&rm"
if r1 lt 50
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ron_1v0_kohm at or above 50"
end
if rm lt 50
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ron_max_0v8_2v4_kohm at or above 50"
end
* -- off leakage, both directions
*    (each analysis opens a new plot: results are kept in variables)
op
let ia = abs(i(vc))
let ib = abs(i(vd))
set il1 = "$&ia"
set il2 = "$&ib"
alter vc dc=0.8
alter vd dc=2.4
op
let il = vector(4)
let il[0] = $il1
let il[1] = $il2
let il[2] = abs(i(vc))
let il[3] = abs(i(vd))
let ileak = vecmax(il)
let ileak_pa = ileak * 1e12
let vk_uv = ileak * 1e3 * 1e6
echo "ileak_off_pa = $&ileak_pa"
echo "ileak_x_1k_uv = $&vk_uv"
if vk_uv le 1
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL ileak_x_1k_uv above 1"
end
* -- capacitance the gate adds to a node: on, both sides on that node (g, b
*    floating but for 1 GOhm); off, one side (h). From the current at 1 MHz.
ac lin 1 1meg 1meg
let con_ff  = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e15
let coff_ff = abs(imag(i(vh))) / (2 * pi * 1e6) * 1e15
echo "cin_on_ff = $&con_ff"
echo "cin_off_ff = $&coff_ff"
echo "tb_tgate: $&pass passed, $&fail failed"
.endc
.end
