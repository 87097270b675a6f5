`timescale 1ns / 1ps

module reset_tb;

  localparam real T_CLK = 10_000.0;             // ns, 100 kHz
  localparam int EXIT = 3;                      // synchroniser edges and the first state change

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic       cmp = 1'bx;
  logic       vdd_ok = 1'bx;
  logic       ovr = 1'bx;
  logic [7:0] ovr_code = 8'hxx;
  logic [7:0] trim;
  logic       th, tie, cc_on, fol_on, strobe, done;

  arostat_ctrl #(.W(8)) u_ctrl (
      .clk, .rst_n, .en, .cmp, .vdd_ok, .ovr, .ovr_code,
      .trim, .th, .tie, .cc_on, .fol_on, .strobe, .done
  );

  always #(T_CLK / 2) clk = ~clk;

  int samples = 0;
  logic [13:0] seen = '0;
  string names[14] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "trim[5]", "trim[6]",
                       "trim[7]", "th", "tie", "cc_on", "fol_on", "strobe", "done"};

  task automatic sample(input string when);
    logic [13:0] outputs;
    outputs = {done, strobe, fol_on, cc_on, tie, th, trim};
    samples++;
    for (int i = 0; i < 14; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
        seen[i] = 1'b1;
        $display("UNKNOWN %s is %b %s", names[i], outputs[i], when);
      end
    end
  endtask

  task automatic sample_edges(input int n, input string when);
    for (int e = 1; e <= n; e++) begin
      @(posedge clk);
      #1;
      sample($sformatf("%s, edge %0d", when, e));
    end
  endtask

  task automatic inputs_unknown();
    en = 1'bx;
    cmp = 1'bx;
    vdd_ok = 1'bx;
    ovr = 1'bx;
    ovr_code = 8'hxx;
  endtask

  task automatic inputs_idle();
    en = 1'b0;
    cmp = 1'b0;
    vdd_ok = 1'b1;
    ovr = 1'b0;
    ovr_code = 8'h80;
  endtask

  // the comparator's answers in a search, a fixed pattern
  logic [7:0] pattern = 8'b1011_0010;
  always @(negedge clk) if (cmp !== 1'bx) begin
    cmp = pattern[0];
    pattern = {pattern[0], pattern[7:1]};
  end

  task automatic calibration_and_override(input string when);
    @(negedge clk);
    en = 1'b1;
    sample_edges(2 + 1 + 78 + 4, {when, ", calibration"});
    @(negedge clk);
    en = 1'b0;
    sample_edges(EXIT + 1, {when, ", en low"});
    @(negedge clk);
    ovr = 1'b1;
    ovr_code = 8'h3C;
    en = 1'b1;
    sample_edges(EXIT + 4 + 2, {when, ", override"});
    @(negedge clk);
    en = 1'b0;
    ovr = 1'b0;
    sample_edges(EXIT + 1, {when, ", en low"});
  endtask

  // Every output bit must be known:
  //   - from the moment reset is asserted and at every edge in reset, with
  //     every input unknown;
  //   - on the two edges after release while the inputs are still unknown,
  //     in which the synchronisers fill and the state machine sees only their
  //     reset value;
  //   - once the inputs have taken levels and the synchronisers have passed
  //     them (three edges), at every edge of a calibration and an override;
  //   - after a release with the inputs already at their levels, at every edge.
  // The edges on which the state machine sees a synchronised unknown are not
  // sampled: what an unknown condition does there is the simulator's choice,
  // not the design's.
  initial begin
    // power-on: unknown inputs, reset undriven
    repeat (3) @(posedge clk);
    #(T_CLK / 4);
    rst_n = 1'b0;
    #1;
    sample("as reset is asserted, inputs unknown");
    sample_edges(4, "in reset, inputs unknown");

    @(negedge clk);
    rst_n = 1'b1;
    sample_edges(2, "after release, inputs unknown");
    #(T_CLK / 4);
    inputs_idle();
    repeat (EXIT) @(posedge clk);
    #1;
    sample("after the inputs took levels");
    sample_edges(5, "inputs at levels");
    calibration_and_override("first release");

    // reset again from run, inputs unknown in reset, released at their levels
    @(negedge clk);
    en = 1'b1;
    repeat (90) @(posedge clk);
    #(T_CLK / 4);
    inputs_unknown();
    rst_n = 1'b0;
    #1;
    sample("as reset is asserted in run, inputs unknown");
    sample_edges(4, "in reset from run, inputs unknown");
    @(negedge clk);
    inputs_idle();
    sample_edges(2, "in reset from run, inputs at levels");
    @(negedge clk);
    rst_n = 1'b1;
    sample_edges(6, "after the second release");
    calibration_and_override("second release");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end

  initial begin
    #(T_CLK * 10_000);
    $display("reset_tb: error: the bench did not finish within 10000 clocks");
    $fatal(1);
  end

endmodule
