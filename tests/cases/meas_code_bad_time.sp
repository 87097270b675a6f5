* meas_code_bad_time: must fail, code_at after the end of the data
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
tran 1u 1m
let code_at = 2m
.endc
.include ../../benches/meas/code.inc
.end
