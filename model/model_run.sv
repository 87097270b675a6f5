// the controller (rtl/arostat_ctrl.sv) driving the real-number model; the
// model's parameters come as plusargs, in volts and seconds
`timescale 1ns / 1ps

module model_run;

  localparam int W = 8;
  localparam real T_CLK = 10_000.0;           // ns, 100 kHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       vdd_ok = 1'b1;
  logic       ovr = 1'b0;
  logic [7:0] ovr_code = 8'h80;
  logic [7:0] trim;
  logic       th, tie, cc_on, fol_on, strobe, done;
  logic       cmp, running;

  arostat_ctrl #(.W(W)) u_ctrl (
      .clk, .rst_n, .en, .cmp, .vdd_ok, .ovr, .ovr_code,
      .trim, .th, .tie, .cc_on, .fol_on, .strobe, .done
  );

  arostat_model u_model (
      .trim, .th, .tie, .cc_on, .fol_on, .strobe, .cmp, .running
  );

  always #(T_CLK / 2) clk = ~clk;

  real vos_measured;
  int  clocks;

  function automatic real need_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("model_run: error: +%s is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  // one calibration (or override) from the safe state; returns the clocks
  // from en to done, or -1 when done never came
  task automatic calibrate(input logic use_ovr, input logic [7:0] code, output int n);
    en = 1'b0;
    repeat (4) @(posedge clk);
    ovr = use_ovr;
    ovr_code = code;
    @(negedge clk);
    en = 1'b1;
    n = 0;
    while (!done && n < 200) begin
      @(posedge clk);
      n++;
    end
    #1;
    if (!done) n = -1;
  endtask

  // span of the correction: the code's part of e over every code
  task automatic correction_range(output real lo, output real hi);
    lo = 0.0;
    hi = 0.0;
    for (int k = 0; k < 8; k++) begin
      real at0, at1;
      at0 = u_model.w[k] * ((k == 7) ? -1.0 : 0.0);
      at1 = u_model.w[k] * ((k == 7) ? 0.0 : 1.0);
      lo += (at0 < at1) ? at0 : at1;
      hi += (at0 < at1) ? at1 : at0;
    end
  endtask

  initial begin
    int n, count, seed, fd, code;
    string name, file;
    real lo, hi, centre, half_width, offset;

    for (int k = 0; k < 8; k++) begin
      $sformat(name, "w%0d", k);
      u_model.w[k] = need_real(name);
    end
    vos_measured = need_real("vos");
    u_model.vos = vos_measured;
    u_model.w_half = need_real("w_half");
    u_model.gain = need_real("gain");
    u_model.tau1 = need_real("tau1");
    u_model.v_cmp = need_real("v_cmp");
    u_model.v_gate = need_real("v_gate");

    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // the model's own calibration at the measured offset
    calibrate(1'b0, 8'h80, n);
    if (n < 0) begin
      $display("model_run: error: no done within 200 clocks");
      $fatal(1);
    end
    $display("model_code = %0d", trim);
    $display("model_clocks = %0d", n);
    $display("model_cal_err_uv = %.4f", u_model.err * 1.0e6);

    // held at the transistors' code
    if ($value$plusargs("code=%d", code)) begin
      calibrate(1'b1, 8'(code), n);
      if (n < 0 || !running || trim != 8'(code)) begin
        $display("model_run: error: the override did not reach run at code %0d", code);
        $fatal(1);
      end
      $display("model_err_uv = %.4f", u_model.err * 1.0e6);
    end

    // the sweep: offsets uniform over the span and a fifth of it beyond each end
    if ($value$plusargs("sweep=%d", count)) begin
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      if (!$value$plusargs("sweep_file=%s", file)) file = "sweep.txt";
      fd = $fopen(file, "w");
      if (fd == 0) begin
        $display("model_run: error: cannot write %s", file);
        $fatal(1);
      end
      correction_range(lo, hi);
      centre = -(lo + hi) / 2.0;
      half_width = 1.2 * (hi - lo) / 2.0;
      $fdisplay(fd, "# arostat_model calibration sweep: %0d offsets, seed %0d", count, seed);
      $fdisplay(fd, "# offset_uv residual_uv code inside (1: a code reaches zero error)");
      for (int i = 0; i < count; i++) begin
        offset = centre + half_width * (2.0 * ($unsigned($random(seed)) / 4294967296.0) - 1.0);
        u_model.vos = offset;
        calibrate(1'b0, 8'h80, n);
        if (n < 0) begin
          $display("model_run: error: no done within 200 clocks at offset %g", offset);
          $fatal(1);
        end
        $fdisplay(fd, "%.4f %.4f %0d %0d", offset * 1.0e6, u_model.err * 1.0e6, trim,
                  (offset >= -hi && offset <= -lo) ? 1 : 0);
      end
      $fclose(fd);
    end
    $finish;
  end

endmodule
