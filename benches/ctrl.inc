* arostat_ctrl_sp: the calibration controller (rtl/arostat_ctrl.sv, W = 8) as an
* XSPICE d_cosim instance, for the whole-circuit benches. Needs the global
* .param vddd (logic supply, V) and build/cosim/arostat_ctrl_cosim.so.
* Inputs: threshold vddd/2 with a +-5 % band, inside which the last level holds.
* Outputs: 0 .. vddd with 2 ns edges, 0.1 ns after the clock edge that sets them.
* During the DC operating point every output is 0 (d_cosim starts its outputs at
* zero): the reset or safe state reaches the pins 0.1 ns + 2 ns into the transient.
.subckt arostat_ctrl_sp clk rst_n en cmp vdd_ok ovr oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7
+   t0 t1 t2 t3 t4 t5 t6 t7 th tie cc_on fol_on strobe done

* pins to logic
ain [clk rst_n en cmp vdd_ok ovr oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7]
+   [d_clk d_rst_n d_en d_cmp d_vdd_ok d_ovr d_oc0 d_oc1 d_oc2 d_oc3 d_oc4 d_oc5 d_oc6 d_oc7]
+   ctrl_in
.model ctrl_in adc_bridge in_low={0.45*vddd} in_high={0.55*vddd}
+   rise_delay=1e-10 fall_delay=1e-10

* the controller: the shim maps port lists MSB first, so d_in[0] is din[13]
* (ovr_code[7]) and d_out[0] is dout[13] (done)
actrl [d_oc7 d_oc6 d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0 d_ovr d_vdd_ok d_cmp d_en d_rst_n d_clk]
+   [d_done d_strobe d_fol_on d_cc_on d_tie d_th d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+   ctrl_rtl
.model ctrl_rtl d_cosim simulation="$ROOT/build/cosim/arostat_ctrl_cosim.so" delay=1e-10

* logic to pins
aout [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_th d_tie d_cc_on d_fol_on d_strobe d_done]
+   [t0 t1 t2 t3 t4 t5 t6 t7 th tie cc_on fol_on strobe done]
+   ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+   t_rise=2e-9 t_fall=2e-9
.ends arostat_ctrl_sp
