* meas_span: span.inc on an output of known value at each code
* out = 1 - 100 uV code - 0.1 uV code^2: 1.0 V, 0.9855616 V and 0.9679975 V at
* codes 0, 128 and 255, so span_lo_mv 14.4384, span_hi_mv 17.5641 and lsb_uv
* 125.500; with the opposite slope the spans change sign.
.param code=0 slope=1
Vout top 0 {1 - slope*(100u*code + 0.1u*code*code)}
Rout top 0 1k
.control
define near(got, want, tol) abs(got - want) le tol
alterparam code=0
reset
op
let span_out = v(top)
let span_code = 0
set span_low = $curplot
alterparam code=128
reset
op
let span_out = v(top)
let span_code = 128
set span_mid = $curplot
alterparam code=255
reset
op
let span_out = v(top)
let span_code = 255
set span_high = $curplot
.endc
.include ../../benches/meas/span.inc
.control
let pass = 0
let fail = 0
if near(span_lo_mv, 14.4384, 1e-4) and near(span_hi_mv, 17.5641, 1e-4) and near(lsb_uv, 125.5000, 1e-3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL 14.4384 mV, 17.5641 mV, 125.500 uV"
end
set pass_first = "$&pass"
set fail_first = "$&fail"
alterparam slope=-1
alterparam code=0
reset
op
let span_out = v(top)
let span_code = 0
set span_low = $curplot
alterparam code=128
reset
op
let span_out = v(top)
let span_code = 128
set span_mid = $curplot
alterparam code=255
reset
op
let span_out = v(top)
let span_code = 255
set span_high = $curplot
.endc
.include ../../benches/meas/span.inc
.control
let pass = $pass_first
let fail = $fail_first
if near(span_lo_mv, -14.4384, 1e-4) and near(span_hi_mv, -17.5641, 1e-4) and near(lsb_uv, -125.5000, 1e-3)
  let pass = pass + 1
else
  let fail = fail + 1
  echo "FAIL -14.4384 mV, -17.5641 mV, -125.500 uV"
end
echo "meas_span: $&pass passed, $&fail failed"
.endc
.end
