* meas_crossing_bad_sign: must fail, a loop gain with its sign turned
Vin in 0 dc 0 ac 1
E1 a 0 in 0 -1000
R1 a b 1k
C1 b 0 15.91549u
E2 c 0 b 0 1
R2 c d 1k
C2 d 0 7.957747n
.control
ac dec 20 1 10meg
let crossing_gain = v(d)/v(in)
let crossing_at = 1
set crossing_names = ( low_db unity_khz margin_deg )
.endc
.include ../../benches/meas/crossing.inc
.end
