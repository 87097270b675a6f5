* meas_supply_bad_window: must fail, a window with its ends swapped
Vdd vdd 0 3.3
Rq vdd 0 330k
Vtop top 0 1.0
Rs top 0 100k
.control
tran 1u 1m
let supply_current = -i(Vdd)
let supply_load = v(top)/100k
compose supply_window values 0.9m 0.5m
.endc
.include ../../benches/meas/supply.inc
.end
