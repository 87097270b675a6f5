* meas_crossing_bad_missing: must fail, no gain vector given
Vin in 0 dc 0 ac 1
R1 in b 1k
C1 b 0 1u
.control
ac dec 20 1 10meg
let crossing_at = 1
set crossing_names = ( low_db unity_khz margin_deg )
.endc
.include ../../benches/meas/crossing.inc
.end
