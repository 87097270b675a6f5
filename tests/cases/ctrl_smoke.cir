ctrl_smoke: arostat_ctrl_sp through d_cosim, against a behavioural comparator
* Test input, not a product bench. One transient, six cases in turn:
*   reset   rst_n low: safe state on the pins
*   t77     search to target 77; an ovr pulse mid-search is ignored; restore order
*   t200    en low then high: safe, then search to 200
*   abort   en low mid-search (target 255): safe, then a full search to 255
*   ovr     ovr = 1 at the start: code 75 from ovr_code, no strobe, done after 4 clocks
*   vddok   vdd_ok low: safe, then search to target 0
* Clock edges at 5 + 10k us. Edge 0 of a start is the third rising edge after
* en (or vdd_ok) rises; done follows 78 edges later (4 with ovr).
* Expected done_us (from the enabling pin's rise): 803, 805, 805, 65, 805.
* State word: code + 256 th + 512 tie + 1024 cc_on + 2048 fol_on + 4096 strobe
* + 8192 done; the safe state is 640, a finished run code + 11520.
* Exits 0 only when every case passes.
* $ROOT is the project root: a run by hand needs it substituted here and in
* benches/ctrl.inc (sed), as the Makefile's ctrl_smoke rule does.

.param vddd=1.2
.include $ROOT/benches/ctrl.inc

.param tr=5n
vclk clk 0 pulse(0 {vddd} 5u {tr} {tr} {5u-tr} 10u)
vrst rst_n 0 pwl(0 0 20u 0 {20u+tr} {vddd})
ven en 0 pwl(0 0 22u 0 {22u+tr} {vddd} 900u {vddd} {900u+tr} 0 950u 0 {950u+tr} {vddd}
+   1800u {vddd} {1800u+tr} 0 1850u 0 {1850u+tr} {vddd} 2100u {vddd} {2100u+tr} 0
+   2200u 0 {2200u+tr} {vddd} 3050u {vddd} {3050u+tr} 0 3100u 0 {3100u+tr} {vddd})
vok vdd_ok 0 pwl(0 {vddd} 3300u {vddd} {3300u+tr} 0 3350u 0 {3350u+tr} {vddd})
vovr ovr 0 pwl(0 0 300u 0 {300u+tr} {vddd} 400u {vddd} {400u+tr} 0
+   3060u 0 {3060u+tr} {vddd} 3200u {vddd} {3200u+tr} 0)
* ovr_code = 75 = 0b01001011 (not a bit palindrome, so the pin order is tested)
voc oc_hi 0 {vddd}

* hidden target T (volts = code), changed only while the controller is safe
vtgt tgt 0 pwl(0 77 900u 77 {900u+tr} 200 1800u 200 {1800u+tr} 255 3300u 255 {3300u+tr} 0)

xdut clk rst_n en cmp vdd_ok ovr oc_hi oc_hi 0 oc_hi 0 0 oc_hi 0
+   t0 t1 t2 t3 t4 t5 t6 t7 th tie cc_on fol_on strobe done arostat_ctrl_sp

* decoded trim code and state word
bcode code 0 v = u(v(t0)-vddd/2) + 2*u(v(t1)-vddd/2) + 4*u(v(t2)-vddd/2) + 8*u(v(t3)-vddd/2)
+   + 16*u(v(t4)-vddd/2) + 32*u(v(t5)-vddd/2) + 64*u(v(t6)-vddd/2) + 128*u(v(t7)-vddd/2)
bstate state 0 v = v(code) + 256*u(v(th)-vddd/2) + 512*u(v(tie)-vddd/2) + 1024*u(v(cc_on)-vddd/2)
+   + 2048*u(v(fol_on)-vddd/2) + 4096*u(v(strobe)-vddd/2) + 8192*u(v(done)-vddd/2)

* comparator: while strobe is 1, cmp = 1 if the trim code is not above T; 0.2 us
* time constant, so valid within 1 us; 0 between strobes, so a late sample fails
bcmp cmpi 0 v = vddd * u(v(strobe)-vddd/2) * u(v(tgt)+0.5-v(code))
rcmp cmpi cmp 200k
ccmp cmp 0 1p

.control
set num_threads=1
* tmax 100n: on some periods ngspice skips the PULSE's rise-end breakpoint and
* takes the edge in one step of tmax/10, so the edge would move by 50 ns at 1u
tran 10n 4200u 0 100n

* state words at check points
meas tran s_rst  find v(state) at=15u
meas tran s_a140 find v(state) at=140u
meas tran s_a150 find v(state) at=150u
meas tran s_a160 find v(state) at=160u
meas tran s_a790 find v(state) at=790u
meas tran s_a800 find v(state) at=800u
meas tran s_a810 find v(state) at=810u
meas tran s_a820 find v(state) at=820u
meas tran s_a880 find v(state) at=880u
meas tran s_b935 find v(state) at=935u
meas tran s_b1780 find v(state) at=1780u
meas tran s_c2100 find v(state) at=2100u
meas tran s_c2140 find v(state) at=2140u
meas tran s_c3030 find v(state) at=3030u
meas tran s_d3090 find v(state) at=3090u
meas tran s_d3130 find v(state) at=3130u
meas tran s_d3250 find v(state) at=3250u
meas tran s_e3340 find v(state) at=3340u
meas tran s_e4180 find v(state) at=4180u
meas tran c_a find v(code) at=880u
meas tran c_b find v(code) at=1780u
meas tran c_c find v(code) at=3030u
meas tran c_d find v(code) at=3250u
meas tran c_e find v(code) at=4180u
meas tran td_a when v(done)=0.6 rise=1
meas tran td_b when v(done)=0.6 rise=2
meas tran td_c when v(done)=0.6 rise=3
meas tran td_d when v(done)=0.6 rise=4
meas tran td_e when v(done)=0.6 rise=5
* strobe pulses (one clock each): 8 + 8 + 2 + 8 + 0 + 8, none in the ovr case
meas tran ist_all integ v(strobe) from=0 to=4200u
meas tran ist_d integ v(strobe) from=3050u to=3300u
meas tran vdd_d find v(oc_hi) at=1u

let d_a = (td_a - 22u) * 1e6
let d_b = (td_b - 950u) * 1e6
let d_c = (td_c - 2200u) * 1e6
let d_d = (td_d - 3100u) * 1e6
let d_e = (td_e - 3350u) * 1e6
let n_all = ist_all / (vdd_d * 10u)
let n_d = ist_d / (vdd_d * 10u)

let np = 0
let nf = 0

echo "reset: state = $&s_rst"
if abs(s_rst - 640) < 0.5
  let np = np + 1
else
  let nf = nf + 1
  echo "FAIL reset: state $&s_rst, want 640"
end

echo "t77: code = $&c_a done_us = $&d_a"
let ok = abs(s_a140 - 640) lt 0.5 & abs(s_a150 - 4736) lt 0.5 & abs(s_a160 - 576) lt 0.5
let ok = ok & abs(s_a790 - 845) lt 0.5 & abs(s_a800 - 333) lt 0.5 & abs(s_a810 - 1357) lt 0.5
let ok = ok & abs(s_a820 - 3405) lt 0.5 & abs(s_a880 - 11597) lt 0.5 & abs(d_a - 803) lt 0.1
if ok
  let np = np + 1
else
  let nf = nf + 1
  echo "FAIL t77: states $&s_a140 $&s_a150 $&s_a160 $&s_a790 $&s_a800 $&s_a810 $&s_a820 $&s_a880"
  echo "          want    640 4736 576 845 333 1357 3405 11597, done_us 803"
end

echo "t200: code = $&c_b done_us = $&d_b"
if abs(s_b935 - 640) < 0.5 & abs(s_b1780 - 11720) < 0.5 & abs(d_b - 805) < 0.1
  let np = np + 1
else
  let nf = nf + 1
  echo "FAIL t200: states $&s_b935 $&s_b1780, want 640 11720, done_us 805"
end

echo "abort: code = $&c_c done_us = $&d_c"
if abs(s_c2100 - 736) < 0.5 & abs(s_c2140 - 640) < 0.5 & abs(s_c3030 - 11775) < 0.5 & abs(d_c - 805) < 0.1
  let np = np + 1
else
  let nf = nf + 1
  echo "FAIL abort: states $&s_c2100 $&s_c2140 $&s_c3030, want 736 640 11775, done_us 805"
end

echo "ovr: code = $&c_d done_us = $&d_d strobes = $&n_d"
if abs(s_d3090 - 640) < 0.5 & abs(s_d3130 - 843) < 0.5 & abs(s_d3250 - 11595) < 0.5 & abs(d_d - 65) < 0.1 & abs(n_d) < 0.01
  let np = np + 1
else
  let nf = nf + 1
  echo "FAIL ovr: states $&s_d3090 $&s_d3130 $&s_d3250, want 640 843 11595, done_us 65, strobes 0"
end

echo "vddok: code = $&c_e done_us = $&d_e strobes in all = $&n_all"
if abs(s_e3340 - 640) < 0.5 & abs(s_e4180 - 11520) < 0.5 & abs(d_e - 805) < 0.1 & abs(n_all - 34) < 0.01
  let np = np + 1
else
  let nf = nf + 1
  echo "FAIL vddok: states $&s_e3340 $&s_e4180, want 640 11520, done_us 805, strobes 34"
end

echo "ctrl_smoke: $&np passed, $&nf failed"
if nf > 0
  echo "ctrl_smoke: FAIL"
  quit 1
end
echo "ctrl_smoke: PASS"
quit 0
.endc
.end
