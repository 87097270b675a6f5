* dut.inc: the analog top as every whole-circuit bench sees it. The controller's
* lines d0..d7, dh, dtie, dcc, dfol and dstr (vddd levels, from the controller
* or from fixed sources) reach the level shifters through the kit's
* transistor-level sg13g2_buf_1 on vddd; cmp and vdd_ok leave through two more
* (cmpd, okd). The sensor's top node is top: 10 pF of lead there, force and
* sense wires of 1 Ohm (the including deck connects sense and the sensor).
XB0 t0 d0 vddd 0 sg13g2_buf_1
XB1 t1 d1 vddd 0 sg13g2_buf_1
XB2 t2 d2 vddd 0 sg13g2_buf_1
XB3 t3 d3 vddd 0 sg13g2_buf_1
XB4 t4 d4 vddd 0 sg13g2_buf_1
XB5 t5 d5 vddd 0 sg13g2_buf_1
XB6 t6 d6 vddd 0 sg13g2_buf_1
XB7 t7 d7 vddd 0 sg13g2_buf_1
XBH th dh vddd 0 sg13g2_buf_1
XBT tie dtie vddd 0 sg13g2_buf_1
XBC cc_on dcc vddd 0 sg13g2_buf_1
XBF fol_on dfol vddd 0 sg13g2_buf_1
XBS strobe dstr vddd 0 sg13g2_buf_1
XDUT vdd 0 vddd vref vthr ibias force sense fol_on tie cc_on strobe th
+ t0 t1 t2 t3 t4 t5 t6 t7 cmp vdd_ok arostat
XBCM cmpd cmp vddd 0 sg13g2_buf_1
XBOK okd vdd_ok vddd 0 sg13g2_buf_1
Rforce force top 1
Clead  top 0 10p
