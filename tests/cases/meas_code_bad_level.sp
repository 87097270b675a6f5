* meas_code_bad_level: must fail, d3 at 0.5 vddd (the controller's unknown)
Vddd vddd 0 1.2
Vlo lo 0 0
Vhi hi 0 1.2
Vmid d3 0 0.6
R0 hi d0 1
R1 lo d1 1
R2 lo d2 1
R4 lo d4 1
R5 lo d5 1
R6 lo d6 1
R7 hi d7 1
.control
tran 1u 1m
let code_at = 0.5m
.endc
.include ../../benches/meas/code.inc
.end
