* cal.inc: the whole regulator with its controller, for the benches that
* calibrate (regulate, regulate_100meg, offset). The controller (rtl/, in
* d_cosim through Verilator) drives the analog top of dut.inc; cmp and vdd_ok
* come back through bridges. The including deck defines: the sensor control rctl (its resistance
* in ohms, as a voltage), en, ovr and the ovr_code bits oc0..oc7 (vddd levels),
* and the transient.
* KLU solves the whole regulator's transient about twice as fast as the
* default sparse solver (.noise benches keep the default, which KLU breaks)
.option klu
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
.include dut.inc
* sensor: a resistance of v(rctl) ohms at the top node of dut.inc
Bsens  top 0 i=v(top)/v(rctl)
Rsl    top sense 1
