* weights: the model's DC parameters, on the core open loop as in the ota
* bench (loaded by the follower at 100 kOhm and by the comparator), with two
* servos: the output's holds out at vthr through inn, so that e = v(inn) -
* v(inp) is the input-referred offset; a second one sinks a current ix into the
* Miller node lb that holds e near 0. The pair then stays at balance, where it
* is linear, whatever the code: a weight taken from e alone at code 0 or 255
* (e near +-20 mV) came out 2 % to 6 % off, from the pair's own curvature.
* ix is read at code 128, at each single bit added to it, at code 0, and at
* code 128 with the half cell on the search side; two targets of e at code 128
* give de/dix, which turns each current into input-referred volts.
* v_gate is vthr minus the gate level that puts 1.000 V on the sensor, taken
* as v(top) - 1.0 V with the follower's gain as 1 (a few mV, which the model
* divides by the OTA's gain).
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/tailgen.spice
.include ../cells/ota.spice
.include ../cells/trimdac.spice
.include ../cells/core.spice
.include ../cells/follower.spice
.include ../cells/comparator.spice
.param vdd=3.3 vddd=1.2 vthr_v=1.74 thrun=1 gx=10u
Vdd   vdds 0 {vdd}
Rdd   vdds vdd 1
Vddd  vddd 0 {vddd}
Ibias vdd ibias 1u
Ribias vdd ibias 1g
XB ibias inp vbp vbn vbc vbt vbt vbl vdd 0 bias
XTG vbtail vbcas vbp vdd 0 tailgen

* the code as a voltage, each bit and its complement at vdd levels (after the
* level shifters); the half cell from thrun
Vindex index 0 0
Bcode code 0 v=pwl(v(index), 0,128, 1,129, 2,130, 3,132, 4,136, 5,144, 6,160, 7,192, 8,0)
.func bit(c,k) {floor(floor(c+0.5)/2^k) - 2*floor(floor(c+0.5)/2^(k+1))}
Bt0 t0 0 v={vdd}*bit(v(code),0)
Bt1 t1 0 v={vdd}*bit(v(code),1)
Bt2 t2 0 v={vdd}*bit(v(code),2)
Bt3 t3 0 v={vdd}*bit(v(code),3)
Bt4 t4 0 v={vdd}*bit(v(code),4)
Bt5 t5 0 v={vdd}*bit(v(code),5)
Bt6 t6 0 v={vdd}*bit(v(code),6)
Bt7 t7 0 v={vdd}*bit(v(code),7)
Bb0 t0b 0 v={vdd}*(1-bit(v(code),0))
Bb1 t1b 0 v={vdd}*(1-bit(v(code),1))
Bb2 t2b 0 v={vdd}*(1-bit(v(code),2))
Bb3 t3b 0 v={vdd}*(1-bit(v(code),3))
Bb4 t4b 0 v={vdd}*(1-bit(v(code),4))
Bb5 t5b 0 v={vdd}*(1-bit(v(code),5))
Bb6 t6b 0 v={vdd}*(1-bit(v(code),6))
Bb7 t7b 0 v={vdd}*(1-bit(v(code),7))
Vth  th 0 {thrun*vdd}
Bthb thb 0 v={vdd}-v(th)
Vcc  cch  0 {vdd}
Vccb cchb 0 0
Vlo  lo 0 0
Vhi  hi 0 {vdd}

* reference 1.000 V behind 1 kOhm
Vrefs vrefs 0 1.0
Rref  vrefs inp 1k
XC inp inn out cch cchb t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbtail vbcas vbt vdd 0 core

* servo: out held at vthr, inn - inp is the offset
Esv  sv 0 out 0 1
Vsh  sv sx {vthr_v-1.0}
Ein  inn 0 sx 0 1

* null: ix = gx (e - target) into lb; 10 uS holds e within 3 mV even at
* code 0, where the pair's curvature changes a weight by 0.05 %, and the rest
* is taken out with de/dix (1 mS left the operating points unconverged)
Eerr err 0 inn inp 1
Vtarget err errt 0
Gx   0 xc.lb errt 0 {gx}

* loads: follower with its sensor, comparator in its reset phase
XF out force cch cchb vbl vdd 0 follower
Rforce force top 1
Clead top 0 10p
Rsens top 0 100k
Vthrs vthrs 0 {vthr_v}
Rthr  vthrs vthr 10k
XCMP out vthr lo hi cmp vbc vdd vddd 0 comparator

* KLU and 1 pA/V shunts, as in the ota bench
.option klu rshunt=1e12
.nodeset v(vbtail)={vdd-0.6} v(vbcas)={vdd-0.85} v(out)={vthr_v} v(inn)=1.0 v(vbt)={vdd-0.74} v(xb.x)=1.0
.csparam vdd_v={vdd} gx_v={gx}
.control
save inp inn out top errt
op
let v_gate = v(top) - 1.0
print v_gate
* each point an operating point from the nodeset: a DC sweep started its
* first point from nothing and landed on the servos' railed solution
set names = ( 128 bit_0 bit_1 bit_2 bit_3 bit_4 bit_5 bit_6 0 )
set index = 0
foreach name $names
  alter vindex dc = $index
  op
  let e = v(inn) - v(inp)
  let railed = abs(e) gt 0.1
  if railed
    alter vtarget dc = 1u
    op
    alter vtarget dc = 0
    op
    let e = v(inn) - v(inp)
  end
  let ix = gx_v * v(errt)
  set e_{$name} = "$&e"
  set ix_{$name} = "$&ix"
  let next = $index + 1
  set index = "$&next"
end
alter vindex dc = 0
set targets = ( low high )
set target = 0
foreach name $targets
  alter vtarget dc = $target
  op
  let e = v(inn) - v(inp)
  let ix = gx_v * v(errt)
  set e_{$name} = "$&e"
  set ix_{$name} = "$&ix"
  set target = 100u
end
alter vtarget dc = 0
set sides = ( run search )
set level = $&vdd_v
foreach name $sides
  alter vth dc = $level
  op
  let e = v(inn) - v(inp)
  let railed = abs(e) gt 0.1
  if railed
    alter vtarget dc = 1u
    op
    alter vtarget dc = 0
    op
    let e = v(inn) - v(inp)
  end
  let ix = gx_v * v(errt)
  set e_{$name} = "$&e"
  set ix_{$name} = "$&ix"
  set level = 0
end
echo "e_128 = $e_128"
echo "ix_128 = $ix_128"
echo "e_bit_0 = $e_bit_0"
echo "ix_bit_0 = $ix_bit_0"
echo "e_bit_1 = $e_bit_1"
echo "ix_bit_1 = $ix_bit_1"
echo "e_bit_2 = $e_bit_2"
echo "ix_bit_2 = $ix_bit_2"
echo "e_bit_3 = $e_bit_3"
echo "ix_bit_3 = $ix_bit_3"
echo "e_bit_4 = $e_bit_4"
echo "ix_bit_4 = $ix_bit_4"
echo "e_bit_5 = $e_bit_5"
echo "ix_bit_5 = $ix_bit_5"
echo "e_bit_6 = $e_bit_6"
echo "ix_bit_6 = $ix_bit_6"
echo "e_0 = $e_0"
echo "ix_0 = $ix_0"
echo "e_low = $e_low"
echo "ix_low = $ix_low"
echo "e_high = $e_high"
echo "ix_high = $ix_high"
echo "e_run = $e_run"
echo "ix_run = $ix_run"
echo "e_search = $e_search"
echo "ix_search = $ix_search"
.endc
.end
