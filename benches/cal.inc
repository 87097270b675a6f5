* cal.inc: the whole regulator with its controller, for the benches that
* calibrate (regulate, regulate_100meg, offset). The controller (rtl/, in
* d_cosim through Verilator) drives the analog top through the kit's
* transistor-level sg13g2_buf_1 on vddd; cmp and vdd_ok come back through
* bridges. The including deck defines: the sensor control rctl (its resistance
* in ohms, as a voltage), en, ovr and the ovr_code bits oc0..oc7 (vddd levels),
* and the transient.
* supplies ramp together from 0 over 100 us, each with 1 Ohm source resistance
Vdd   vdds 0 pwl(0 0 100u {vdd})
Rdd   vdds vdd 1
Vddd  vddds 0 pwl(0 0 100u {vddd})
Rddd  vddds vddd 1
* reference 1.000 V behind 1 kOhm (it rises with vdd), threshold behind 10 kOhm,
* the 1 uA bias input from a source of 1 GOhm internal resistance
Vrefs vrefs 0 pwl(0 0 100u 1.0)
Rref  vrefs vref 1k
Vthrs vthrs 0 pwl(0 0 100u {vthr_v})
Rthr  vthrs vthr 10k
Ibias vdd ibias pwl(0 0 100u 1u)
Ribias vdd ibias 1g
* 100 kHz clock with 5 ns edges behind 50 Ohm, reset released at 150 us
Vclk  clks 0 pulse(0 {vddd} 5u 5n 5n {5u-5n} 10u)
Rclk  clks clk 50
Vrst  rsts 0 pwl(0 0 150u 0 150.005u {vddd})
Rrst  rsts rst_n 50
* the controller, its outputs at vddd levels
XCTL clk rst_n en cmpd okd ovr oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7
+ d0 d1 d2 d3 d4 d5 d6 d7 dh dtie dcc dfol dstr done arostat_ctrl_sp
* kit buffers on vddd between the controller and the level shifters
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
* cmp and vdd_ok each reach the controller through a kit buffer on vddd
XBCM cmpd cmp vddd 0 sg13g2_buf_1
XBOK okd vdd_ok vddd 0 sg13g2_buf_1
* sensor: a resistance of v(rctl) ohms, with 10 pF of lead at its top and force
* and sense wires of 1 Ohm
Rforce force top 1
Clead  top 0 10p
Bsens  top 0 i=v(top)/v(rctl)
Rsl    top sense 1
