* meas_code_bad_missing: must fail, d4 not saved
Vddd vddd 0 1.2
Vlo lo 0 0
Vhi hi 0 1.2
R0 hi d0 1
R1 lo d1 1
R2 lo d2 1
R3 lo d3 1
R4 lo d4 1
R5 lo d5 1
R6 lo d6 1
R7 hi d7 1
.control
save vddd d0 d1 d2 d3 d5 d6 d7
tran 1u 1m
let code_at = 0.5m
.endc
.include ../../benches/meas/code.inc
.end
