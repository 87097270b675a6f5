* meas_code: code.inc on lines of known codes
* 75 (01001011) to 1 ms and 180 (10110100) after it, at vddd 1.2 V; a bit
* reversal reads 210 and 45. Bits at 0.25 and 0.75 of vddd read 0 and 1.
Vddd vddd 0 1.2
Vd0 d0 0 pwl(0 1.2 1m 1.2 1.001m 0)
Vd1 d1 0 pwl(0 1.2 1m 1.2 1.001m 0)
Vd2 d2 0 pwl(0 0 1m 0 1.001m 1.2)
Vd3 d3 0 pwl(0 1.2 1m 1.2 1.001m 0)
Vd4 d4 0 pwl(0 0 1m 0 1.001m 1.2)
Vd5 d5 0 pwl(0 0 1m 0 1.001m 1.2 2m 1.2 2.001m 0.9)
Vd6 d6 0 pwl(0 1.2 1m 1.2 1.001m 0 2m 0 2.001m 0.3)
Vd7 d7 0 pwl(0 0 1m 0 1.001m 1.2)
.control
tran 1u 3m
let pass = 0
let fail = 0
let code_at = 0.5m
.endc
.include ../../benches/meas/code.inc
.control
if code eq 75
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL code 75"
end
let code_at = 1.5m
.endc
.include ../../benches/meas/code.inc
.control
if code eq 180
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL code 180"
end
let code_at = 2.5m
.endc
.include ../../benches/meas/code.inc
.control
if code eq 180
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL code 180 with d5 at 0.75 vddd and d6 at 0.25 vddd"
end
echo "meas_code: $&pass passed, $&fail failed"
.endc
.end
