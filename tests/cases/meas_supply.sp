* meas_supply: supply.inc on a supply of known current and load
* 3.3 V into 330 kOhm (10 uA quiescent) and a 1 V sensor of 100 kOhm (10 uA)
* from 0 to 1 ms, then of 1 MOhm (1 uA): 20 uA in all, then 11 uA
Vdd vdd 0 3.3
Rq vdd 0 330k
Vtop top 0 pwl(0 0 10u 1.0)
Vrs rctl 0 pwl(0 100k 1m 100k 1.001m 1meg)
Gs vdd 0 cur='v(top)/v(rctl)'
.control
define near(got, want, tol) abs(got - want) le tol
tran 1u 2m
let pass = 0
let fail = 0
let supply_current = -i(Vdd)
let supply_load = v(top)/v(rctl)
compose supply_window values 0.5m 0.9m
.endc
.include ../../benches/meas/supply.inc
.control
if near(iq_ua, 10, 1e-3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 10 uA at 100 kOhm"
end
compose supply_window values 1.5m 2m
.endc
.include ../../benches/meas/supply.inc
.control
if near(iq_ua, 10, 1e-3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 10 uA at 1 MOhm"
end
echo "meas_supply: $&pass passed, $&fail failed"
.endc
.end
