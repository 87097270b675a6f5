* cal.inc: the whole regulator with its controller, for the benches that
* calibrate (regulate, regulate_100meg, offset). The controller (rtl/, in
* d_cosim through Verilator) drives the analog top of dut.inc; cmp and vdd_ok
* come back through bridges. The including deck defines: the sensor control rctl (its resistance
* in ohms, as a voltage), en, ovr and the ovr_code bits oc0..oc7 (vddd levels),
* the clock's bursts (clk_n1, clk_t2, clk_n2) and the transient.
* KLU solves the whole regulator's transient about twice as fast as the
* default sparse solver (.noise benches keep the default, which KLU breaks);
* a charge tolerance of 1e-17 C, without which the 100 MOhm run stopped with
* 'timestep too small' during the supply ramp
.option klu chgtol=1e-17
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
* 100 kHz clock with 5 ns edges behind 50 Ohm, reset released at 150 us. The
* clock comes in two bursts on one phase, clk_n1 cycles from 145 us (edges in
* reset change nothing) and clk_n2 from clk_t2, which the including deck sets
* to cover every clock the controller uses, with 20 to spare. Once done is
* high with en and vdd_ok steady, the controller holds its outputs (run
* state), so the analog circuit sees no change without the edges, and each
* edge costs about 0.35 s of run.
Vclk  clks clk2 pulse(0 {vddd} 145u 5n 5n {5u-5n} 10u {clk_n1})
Vclk2 clk2 0 pulse(0 {vddd} {clk_t2} 5n 5n {5u-5n} 10u {clk_n2})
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
