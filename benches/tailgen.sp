* tailgen: start-up of the OTA's constant-gm bias and the flatness of its Gm.
* Two copies of bias, tailgen and the core they feed, each on its own supply:
* one ramped from 0 in 10 us, the other in 10 ms. A probe unit (W=10u L=2u,
* cascoded, as in the OTA's tail) reads the unit current of each.
* start_fast_us, start_slow_us: from the ramp's start to 90 % of the final
* unit current; i_fast_na, i_slow_na: the unit current 1 ms after each ramp.
* gm_drift_pct: the largest change of the pair's Gm from 27 C over -40 to 85 C,
* on a pair of the OTA's sizes on a tail of 8 units (operating points and AC).
.include cells.inc
.param vdd=3.3
.subckt tgdut vdd vss probe
* the 1 uA bias input comes up with the supply and needs 0.3 V across it;
* the trim reference is held off (its vref at vss, the DAC's gate line at
* vdd), so that the bench judges tailgen's start alone
Bibias vdd ibias i = 1u*min(1, max(0, v(vdd, ibias)/0.3))
Ribias vdd ibias 1g
XB ibias vss vbp vbn vbc vbt vbt vbl vdd vss bias
XTG vbtail vbcas vbp vdd vss tailgen
* the core it feeds, Cc open as in calibration, code 128
Vref ref vss 1.0
XO ref ref out vss vdd vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vss vdd vss vbtail vbcas vbt vdd vss core
Cl out vss 1p
XP  pp  vbtail vdd vdd sg13_hv_pmos w=10u l=2u as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XPC probe vbcas pp vdd sg13_hv_pmos w=10u l=2u as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
.ends tgdut
Vf  vf 0 pwl(0 0 10u {vdd})
Vs  vs 0 pwl(0 0 10m {vdd})
XF vf 0 pf tgdut
XS vs 0 ps tgdut
Vpf pf 0 0.5
Vps ps 0 0.5
* Gm: one more copy on a steady supply, with the pair's drains held at 0.4 V
Vg  vg 0 {vdd}
Ibg vg ibg 1u
Vgref gref 0 1.0
XBG ibg gref gvbp gvbn gvbc gvbt gvbt gvbl vg 0 bias
XTGG gvbtail gvbcas gvbp vg 0 tailgen
XPT t    gvbtail vg vg sg13_hv_pmos w=10u l=2u m=8 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XPTC cs  gvbcas  t  vg sg13_hv_pmos w=10u l=2u m=8 as=4e-12 ad=4e-12 ps=21e-6 pd=21e-6
XM1 d1 inp cs cs sg13_hv_pmos w=40u l=2u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
XM2 d2 inn cs cs sg13_hv_pmos w=40u l=2u ng=4 as=4e-12 ad=4e-12 ps=24e-6 pd=24e-6
Vinp inp 0 1.0 ac 1
Vinn inn 0 1.0
Vd1 d1 0 0.4
Vd2 d2 0 0.4
* KLU, with 1 pA/V from every node (rshunt 1e12, against nanoamperes in
* each branch), a charge tolerance of 1e-17 C and first-order integration:
* without them the run stopped with 'timestep too small' during one of the
* two ramps, at a different corner for each change of the circuit
.option klu rshunt=1e12 chgtol=1e-17 maxord=1
.control
tran 1u 11m 0 10u
let start_signal = i(vpf)
let start_from = 0
let start_final_at = 1.01m
let start_scale = 1e9
set start_names = ( start_fast_us i_fast_na )
.endc
.include meas/start.inc
.control
let start_signal = i(vps)
let start_final_at = 11m
set start_names = ( start_slow_us i_slow_na )
.endc
.include meas/start.inc

.control
* Gm of the pair: twice the AC current of one side
option temp = 27
ac lin 1 1 1
let g27 = 2*abs(i(vd1))
set gm27 = "$&g27"
option temp = -40
ac lin 1 1 1
let gcold = 2*abs(i(vd1))
set gmcold = "$&gcold"
option temp = 85
ac lin 1 1 1
let ghot = 2*abs(i(vd1))
set gmhot = "$&ghot"
let change_reference = $gm27
compose change_values values $gmcold $gmhot
let change_scale = 1e6
set change_names = ( gm_drift_pct gm_us )
.endc
.include meas/change.inc
.end
