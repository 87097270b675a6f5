* loop: regulator loop gain, broken at the sense pin, code held at 128, at {rsens}
* The sense pin is fed by 1 MH from the sensor's top (closed at DC, open at AC)
* and by 1 F from the AC source, so the loop is cut with its loads in place.
* Loop gain T = -v(top)/v(sense); pm_deg = 180 + phase(T) where |T| = 1.
.include cells.inc
.param vdd=3.3 vddd=1.2 vthr_v=1.74 rsens=1e5 code=128
.include held.inc
Rsl  top sx 1
Lsv  sx sense 1e6
Csv  sense ac 1
Vac  ac 0 dc 0 ac 1
.control
op
ac dec 20 1 10meg
let crossing_gain = -v(top)/v(sense)
let crossing_at = 1
set crossing_names = ( gm_db ugf_khz pm_deg )

* loop gain for the datasheet's plot, in the run's folder
let loop_gain_db = db(crossing_gain)
let loop_phase_deg = 180/PI*cph(crossing_gain)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_gain_db loop_phase_deg
.endc
.include meas/crossing.inc
.end
