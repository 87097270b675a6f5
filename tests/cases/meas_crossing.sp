* meas_crossing: crossing.inc on two-pole gains of known crossing and margin
* A0 = 1000 with poles at 10 Hz and 20 kHz: 0 dB at 9.1018 kHz, margin 65.593 deg
* A0 = 1000 with poles at 10 Hz and 5 kHz: 0 dB at 6.2481 kHz, margin 38.760 deg
Vin in 0 dc 0 ac 1
E1 a 0 in 0 1000
R1 a b 1k
C1 b 0 15.91549u
E2 c 0 b 0 1
R2 c d 1k
C2 d 0 7.957747n
R3 c e 1k
C3 e 0 31.83099n
* the same gain through an inverting stage, as an amplifier's gain to its inverting input
E3 f 0 d 0 -1
.control
define near(got, want, tol) abs(got - want) le tol
ac dec 20 1 10meg
let pass = 0
let fail = 0

* poles at 10 Hz and 20 kHz, with its margin
let crossing_gain = v(d)/v(in)
let crossing_at = 1
set crossing_names = ( low_db unity_khz margin_deg )
.endc
.include ../../benches/meas/crossing.inc
.control
if near(low_db, 59.9568, 0.01) and near(unity_khz, 9.1018, 0.05) and near(margin_deg, 65.593, 0.5)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 59.957 dB, 9.1018 kHz, 65.593 deg"
end

* poles at 10 Hz and 5 kHz, the gain read at 100 Hz, no margin
let crossing_gain = v(e)/v(in)
let crossing_at = 100
set crossing_names = ( gain_db gbw_khz )
let margin_deg = 0
.endc
.include ../../benches/meas/crossing.inc
.control
if near(gain_db, 39.9549, 0.01) and near(gbw_khz, 6.2481, 0.04) and (margin_deg eq 0)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 39.955 dB, 6.2481 kHz and no margin"
end

* the same, with its margin
set crossing_names = ( gain_db gbw_khz margin_deg )
.endc
.include ../../benches/meas/crossing.inc
.control
if near(margin_deg, 38.760, 0.5)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 38.760 deg"
end

* through an inverting stage, its sign turned back
let crossing_gain = -v(f)/v(in)
let crossing_at = 1
set crossing_names = ( low_db unity_khz margin_deg )
.endc
.include ../../benches/meas/crossing.inc
.control
if near(low_db, 59.9568, 0.01) and near(unity_khz, 9.1018, 0.05) and near(margin_deg, 65.593, 0.5)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL inverted: 59.957 dB, 9.1018 kHz, 65.593 deg"
end
echo "meas_crossing: $&pass passed, $&fail failed"
.endc
.end
