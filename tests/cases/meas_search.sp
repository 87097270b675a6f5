* meas_search: search.inc and drift.inc on a stand-in regulator of known answer
* The code source vcode drives top = 1 V + off - 152 uV x code - 0.1 uV x
* code x (255 - code), off = 3.05 mV + 4 uV/K (T - 27 C) + 0.5 mV/V (vdd - 3.3 V).
* The bow sends the secant through codes 64 and 192 five to six codes short,
* so the walk is used. Nearest codes: 16 at -40 C (-32.4 uV), 17 at 27 C
* (+61.4 uV), 19 at 85 C (-54.4 uV). Drifts: 27 C code at -40 C 0.268 mV, at
* 85 C 0.232 mV; -40 C code at 85 C and 85 C code at -40 C 0.500 mV; 3.3 V
* code at 3.0 V and 3.6 V 0.150 mV; raw error at code 128 -18.0316 mV.
Vdd vdd 0 3.3
Rdd vdd 0 1k
Vcode code 0 128
Btop top 0 v=1.0 + 3.05m + 4u*(temper-27) + 0.5m*(v(vdd)-3.3) - 152u*floor(v(code)+0.5) - 0.1u*floor(v(code)+0.5)*(255-floor(v(code)+0.5))
Rtop top 0 1k
.control
define near(got, want, tol) abs(got - want) le tol
set pass = 0
set fail = 0
option temp = -40
.endc
.include ../../benches/meas/search.inc
.control
set code_cold = {$found}
set e_cold = {$found_uv}
set ok_cold = {$searchok}
option temp = 27
.endc
.include ../../benches/meas/search.inc
.control
set code_mid = {$found}
set e_mid = {$found_uv}
set ok_mid = {$searchok}
option temp = 85
.endc
.include ../../benches/meas/search.inc
.control
set code_hot = {$found}
set e_hot = {$found_uv}
set ok_hot = {$searchok}
let got = ({$code_cold} eq 16) and ({$code_mid} eq 17) and ({$code_hot} eq 19)
if got
  let t = {$pass} + 1
  set pass = "$&t"
else
  let t = {$fail} + 1
  set fail = "$&t"
  echo "FAIL codes 16 17 19"
end
let em = {$e_mid}
let ec = {$e_cold}
let eh = {$e_hot}
if near(em, 61.4, 0.5) and near(ec, -32.4, 0.5) and near(eh, -54.4, 0.5)
  let t = {$pass} + 1
  set pass = "$&t"
else
  let t = {$fail} + 1
  set fail = "$&t"
  echo "FAIL errors +61.4, -32.4, -54.4 uV"
end
.endc
.include ../../benches/meas/drift.inc
.control
if near(drift_cold_mv, 0.268, 0.002) and near(drift_hot_mv, 0.232, 0.002) and near(drift_up_mv, 0.500, 0.002) and near(drift_down_mv, 0.500, 0.002)
  let t = {$pass} + 1
  set pass = "$&t"
else
  let t = {$fail} + 1
  set fail = "$&t"
  echo "FAIL temperature drifts 0.268 0.232 0.500 0.500 mV"
end
if near(drift_vlo_mv, 0.150, 0.002) and near(drift_vhi_mv, 0.150, 0.002) and near(vos_raw_mv, -18.0316, 0.002)
  let t = {$pass} + 1
  set pass = "$&t"
else
  let t = {$fail} + 1
  set fail = "$&t"
  echo "FAIL supply drifts 0.150 mV and raw error"
end
echo "meas_search: $pass passed, $fail failed"
.endc
.end
