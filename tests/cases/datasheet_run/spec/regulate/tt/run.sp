* regulate
XDUT vdd 0 vddd vref vthr ibias force sense fol_on tie cc_on strobe th
+ t0 t1 t2 t3 t4 t5 t6 t7 cmp vdd_ok arostat
.end
