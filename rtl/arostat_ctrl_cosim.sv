// arostat_ctrl_cosim: arostat_ctrl with one input and one output vector, for
// ngspice's d_cosim through Verilator (vlnggen orders ports by its own rule, so a
// single vector each way keeps the bit order fixed). The shim maps the d_cosim
// port lists MSB first: d_in[0] is din[13] and d_out[0] is dout[13].
module arostat_ctrl_cosim (
    input  logic [13:0] din,    // {ovr_code[7:0], ovr, vdd_ok, cmp, en, rst_n, clk}
    output logic [13:0] dout    // {done, strobe, fol_on, cc_on, tie, th, trim[7:0]}
);

  arostat_ctrl #(.W(8)) u_ctrl (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .en      (din[2]),
      .cmp     (din[3]),
      .vdd_ok  (din[4]),
      .ovr     (din[5]),
      .ovr_code(din[13:6]),
      .trim    (dout[7:0]),
      .th      (dout[8]),
      .tie     (dout[9]),
      .cc_on   (dout[10]),
      .fol_on  (dout[11]),
      .strobe  (dout[12]),
      .done    (dout[13])
  );

endmodule
