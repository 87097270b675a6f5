* meas_supply_bad_sign: must fail, the supply's branch current given as it is
* (negative, since the source delivers it)
Vdd vdd 0 3.3
Rq vdd 0 330k
Vtop top 0 1.0
Rs top 0 100k
.control
tran 1u 1m
let supply_current = i(Vdd)
let supply_load = v(top)/100k
compose supply_window values 0.5m 0.9m
.endc
.include ../../benches/meas/supply.inc
.end
