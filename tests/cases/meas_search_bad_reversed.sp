* meas_search_bad_reversed: search.inc and drift.inc on a DAC that moves the sensor voltage the wrong way (up with the code), which must fail
Vdd vdd 0 3.3
Rdd vdd 0 1k
Vcode code 0 128
Btop top 0 v=1.0 + 3.05m + 4u*(temper-27) + 152u*floor(v(code)+0.5)
Rtop top 0 1k
.control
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
.endc
.include ../../benches/meas/drift.inc
.end
