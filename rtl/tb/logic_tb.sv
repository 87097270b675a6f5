`timescale 1ns / 1ps

module logic_tb;

  localparam int W = 8;
  localparam real T_CLK = 10_000.0;             // ns, 100 kHz
  localparam int SYNC = 2;
  localparam int SETTLE = 2;
  localparam int SEARCH = 8 * (W + 1);
  localparam int RESTORE = 4;
  localparam int CAL_CLOCKS = SETTLE + SEARCH + RESTORE;

  // Every calibration starts from a trigger (en, vdd_ok or the reset's release)
  // set at a falling edge. Two rising edges fill the synchronisers and the
  // third leaves the safe state; the clocks to done are the rising edges after
  // that one, up to and including the edge on which done rises.
  localparam int EXIT = SYNC + 1;
  localparam int MAX_EDGES = 200;
  localparam int HOLD = 6;                      // edges kept after done
  localparam real TIE_BAND = 10.0e-6;           // settling left after W clocks, with margin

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

  int failures = 0;
  int checks = 0;
  int ties = 0;
  int searches = 0;
  string name = "setup";

  // the model's parameters, kept here too for the ideal code
  real weight[8];
  real half;
  real vos;
  real threshold;                               // comparator's decision level, input-referred

  // relative error of each bit in the unequal sets: a few % on the small bits,
  // less than half a step on bit 7, so the DAC stays monotonic
  real skew[8] = '{0.04, -0.03, 0.025, -0.02, 0.01, -0.005, 0.003, -0.002};

  // outputs after each rising edge from the trigger on
  logic [7:0] t_trim[MAX_EDGES + 1];
  logic       t_th[MAX_EDGES + 1];
  logic       t_tie[MAX_EDGES + 1];
  logic       t_cc[MAX_EDGES + 1];
  logic       t_fol[MAX_EDGES + 1];
  logic       t_strobe[MAX_EDGES + 1];
  logic       t_done[MAX_EDGES + 1];
  int         t_len;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  function automatic logic is_safe(input logic [7:0] tr, input logic h, input logic ti,
                                   input logic c, input logic f, input logic s, input logic d);
    return tr === 8'h80 && h === 1'b0 && ti === 1'b1 && c === 1'b0 && f === 1'b0
           && s === 1'b0 && d === 1'b0;
  endfunction

  function automatic string outputs_now();
    return $sformatf("trim %h th %b tie %b cc_on %b fol_on %b strobe %b done %b",
                     trim, th, tie, cc_on, fol_on, strobe, done);
  endfunction

  function automatic string outputs_at(input int e);
    return $sformatf("trim %h th %b tie %b cc_on %b fol_on %b strobe %b done %b",
                     t_trim[e], t_th[e], t_tie[e], t_cc[e], t_fol[e], t_strobe[e], t_done[e]);
  endfunction

  task automatic check_safe_now(input string when);
    check(is_safe(trim, th, tie, cc_on, fol_on, strobe, done),
          $sformatf("safe state expected %s, got %s", when, outputs_now()));
  endtask

  // model parameters
  task automatic set_weights(input real step, input real skew_sign, input real half_deviation,
                             input real gain, input real v_cmp, input real v_gate);
    for (int k = 0; k < 8; k++) begin
      weight[k] = -step * (2.0 ** k) * (1.0 + skew_sign * skew[k]);
      u_model.w[k] = weight[k];
    end
    half = step / 2.0 * (1.0 + half_deviation);
    u_model.w_half = half;
    u_model.gain = gain;
    u_model.v_cmp = v_cmp;
    u_model.v_gate = v_gate;
    u_model.tau1 = 10.0e-6;
    threshold = (v_cmp + v_gate) / gain;
    for (int c = 0; c < 255; c++) begin
      if (e_run(8'(c + 1)) >= e_run(8'(c))) begin
        $display("logic_tb: error: the weights are not monotonic at code %0d", c);
        $fatal(1);
      end
    end
  endtask

  // a new offset starts the model's relaxation by itself
  task automatic set_offset(input real offset);
    vos = offset;
    u_model.vos = offset;
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real e_run(input logic [7:0] code);
    real e;
    e = vos;
    for (int k = 0; k < 8; k++) e += weight[k] * (real'(code[k]) - ((k == 7) ? 1.0 : 0.0));
    return e;
  endfunction

  // The search switches between two neighbours where the half cell puts the
  // upper code on the threshold, not at their midpoint: near that midpoint
  // either code is accepted.
  task automatic ideal_code(output logic [7:0] best, output logic [7:0] other, output logic near_tie);
    logic [7:0] second;
    real step;
    best = 8'd0;
    for (int c = 1; c < 256; c++) begin
      if (magnitude(e_run(8'(c))) < magnitude(e_run(best))) best = 8'(c);
    end
    if (best == 8'd0) second = 8'd1;
    else if (best == 8'd255) second = 8'd254;
    else if (magnitude(e_run(best - 8'd1)) < magnitude(e_run(best + 8'd1))) second = best - 8'd1;
    else second = best + 8'd1;
    step = magnitude(e_run(best) - e_run(second));
    near_tie = (magnitude(e_run(second)) - magnitude(e_run(best)))
          < 2.0 * (TIE_BAND + magnitude(half - step / 2.0) + magnitude(threshold));
    other = near_tie ? second : best;
    if (near_tie) ties++;
    searches++;
  endtask

  // the rounding search's own result: the highest code whose trial, half cell
  // on the search side, lies above the threshold; a neighbour is accepted
  // where the settling left after W clocks could tip a decision
  task automatic search_code(output logic [7:0] code, output logic [7:0] other);
    code = 8'd0;
    for (int c = 0; c < 256; c++) begin
      if (e_run(8'(c)) + half > threshold) code = 8'(c);
    end
    other = code;
    if (code < 8'd255 && magnitude(e_run(code + 8'd1) + half - threshold) < TIE_BAND) other = code + 8'd1;
    else if (code > 8'd0 && magnitude(e_run(code) + half - threshold) < TIE_BAND) other = code - 8'd1;
  endtask

  // records the outputs after every rising edge, from a trigger set at a
  // falling edge to HOLD edges after done; done_at is -1 if done never rose
  task automatic trace(output int done_at);
    done_at = -1;
    t_len = 0;
    for (int e = 1; e <= MAX_EDGES; e++) begin
      @(posedge clk);
      #1;
      t_trim[e] = trim;
      t_th[e] = th;
      t_tie[e] = tie;
      t_cc[e] = cc_on;
      t_fol[e] = fol_on;
      t_strobe[e] = strobe;
      t_done[e] = done;
      t_len = e;
      if (done_at < 0 && done === 1'b1) done_at = e;
      if (done_at > 0 && e >= done_at + HOLD) break;
    end
  endtask

  // first edge from which a signal holds its run level to the end of the trace
  function automatic int settled_from(input int which);
    int from;
    from = -1;
    for (int e = t_len; e >= 1; e--) begin
      logic v;
      case (which)
        0: v = t_th[e] === 1'b1;
        1: v = t_tie[e] === 1'b0;
        2: v = t_cc[e] === 1'b1;
        3: v = t_fol[e] === 1'b1;
        default: v = t_done[e] === 1'b1;
      endcase
      if (!v) break;
      from = e;
    end
    return from;
  endfunction

  // th, tie, cc_on, fol_on and done one clock apart from th's edge, each held
  task automatic check_restore(input int th_edge);
    string order;
    int at[5];
    logic ok;
    ok = 1'b1;
    order = "";
    for (int i = 0; i < 5; i++) begin
      at[i] = settled_from(i);
      order = {order, $sformatf(" %0d", at[i])};
      if (at[i] != th_edge + i) ok = 1'b0;
    end
    check(ok, $sformatf("restore: th, tie, cc_on, fol_on, done held from edges%s, want %0d to %0d",
                        order, th_edge, th_edge + 4));
    for (int i = 0; i < 5; i++) begin
      for (int e = 1; e < th_edge + i && e <= t_len; e++) begin
        logic early;
        case (i)
          0: early = t_th[e] !== 1'b0;
          1: early = t_tie[e] !== 1'b1;
          2: early = t_cc[e] !== 1'b0;
          3: early = t_fol[e] !== 1'b0;
          default: early = t_done[e] !== 1'b0;
        endcase
        if (early) begin
          check(1'b0, $sformatf("restore: an output left its safe level early at edge %0d: %s",
                                e, outputs_at(e)));
          break;
        end
      end
    end
  endtask

  // a full search traced from its trigger
  task automatic check_search(input int done_at, input logic [7:0] want, input logic [7:0] other);
    logic [7:0] code, searched, searched_other;
    int first_bad;
    logic ok;

    check(done_at > 0, $sformatf("done did not rise within %0d clocks of the trigger", MAX_EDGES));
    if (done_at <= 0) return;
    code = t_trim[t_len];
    check(done_at - EXIT == CAL_CLOCKS,
          $sformatf("clocks from leaving the safe state to done: got %0d, want %0d",
                    done_at - EXIT, CAL_CLOCKS));

    // safe levels through the synchronisers and the settle
    first_bad = 0;
    for (int e = 1; e <= EXIT + SETTLE; e++) begin
      if (!is_safe(t_trim[e], t_th[e], t_tie[e], t_cc[e], t_fol[e], t_strobe[e], t_done[e])
          && first_bad == 0) first_bad = e;
    end
    check(first_bad == 0, $sformatf("safe levels expected up to the search, edge %0d: %s",
                                    first_bad, outputs_at(first_bad)));

    // one strobe a bit, W clocks after its trial bit is set
    first_bad = 0;
    for (int e = 1; e <= t_len; e++) begin
      int in_search;
      in_search = e - (EXIT + SETTLE);
      if (t_strobe[e] !== ((in_search > 0 && in_search <= SEARCH && in_search % (W + 1) == W) ? 1'b1 : 1'b0)
          && first_bad == 0) first_bad = e;
    end
    check(first_bad == 0, $sformatf("strobe pattern wrong at edge %0d: %s", first_bad,
                                    outputs_at(first_bad)));

    // trial codes, MSB first: the bits above as finally decided, the trial bit set, none below
    for (int k = 0; k < 8; k++) begin
      int b, strobe_at;
      logic [7:0] trial;
      b = 7 - k;
      strobe_at = EXIT + SETTLE + k * (W + 1) + W;
      trial = ((code >> (b + 1)) << (b + 1)) | (8'h1 << b);
      ok = 1'b1;
      for (int e = strobe_at - W; e <= strobe_at; e++) begin
        if (t_trim[e] !== trial) ok = 1'b0;
      end
      check(ok, $sformatf("trial of bit %0d: trim %h at its strobe (edge %0d), want %h held from edge %0d",
                          b, t_trim[strobe_at], strobe_at, trial, strobe_at - W));
    end

    check_restore(EXIT + SETTLE + SEARCH);

    ok = 1'b1;
    for (int e = EXIT + SETTLE + SEARCH; e <= t_len; e++) begin
      if (t_trim[e] !== code) ok = 1'b0;
    end
    check(ok, "code not held after the last decision");
    if (want == other) begin
      check(code === want, $sformatf("code %0d at offset %.2f uV, want %0d", code, vos * 1.0e6, want));
    end else begin
      check(code === want || code === other,
            $sformatf("code %0d at offset %.2f uV (tie), want %0d or %0d", code, vos * 1.0e6,
                      want, other));
    end
    search_code(searched, searched_other);
    check(code === searched || code === searched_other,
          $sformatf("code %0d at offset %.2f uV, the search's own decisions give %0d (or %0d)", code,
                    vos * 1.0e6, searched, searched_other));
    check(running === 1'b1, "the model is not running after done");
  endtask

  // an override traced from its trigger
  task automatic check_override(input int done_at, input logic [7:0] code);
    logic ok;
    check(done_at > 0, $sformatf("done did not rise within %0d clocks of the trigger", MAX_EDGES));
    if (done_at <= 0) return;
    check(done_at - EXIT == RESTORE,
          $sformatf("clocks from leaving the safe state to done: got %0d, want %0d",
                    done_at - EXIT, RESTORE));
    ok = 1'b1;
    for (int e = 1; e < EXIT; e++) begin
      if (!is_safe(t_trim[e], t_th[e], t_tie[e], t_cc[e], t_fol[e], t_strobe[e], t_done[e])) ok = 1'b0;
    end
    check(ok, "safe levels expected through the synchronisers");
    ok = 1'b1;
    for (int e = 1; e <= t_len; e++) begin
      if (t_strobe[e] !== 1'b0) ok = 1'b0;
    end
    check(ok, "strobe in an override");
    ok = 1'b1;
    for (int e = EXIT; e <= t_len; e++) begin
      if (t_trim[e] !== code) ok = 1'b0;
    end
    check(ok, $sformatf("override code %h not held from edge %0d, last %h", code, EXIT, t_trim[t_len]));
    check_restore(EXIT);
    check(running === 1'b1 && magnitude(u_model.err - e_run(code)) < 1.0e-9,
          $sformatf("the model holds %.2f uV, want %.2f uV at code %h", u_model.err * 1.0e6,
                    e_run(code) * 1.0e6, code));
  endtask

  // en low long enough for the synchronisers and the model to settle
  task automatic idle();
    @(negedge clk);
    en = 1'b0;
    repeat (EXIT + 2) @(posedge clk);
    #1;
    check_safe_now("with en low");
    @(negedge clk);
  endtask

  task automatic calibrate(input string label, input real offset);
    logic [7:0] want, other;
    logic near_tie;
    int done_at;
    name = label;
    idle();
    set_offset(offset);
    ideal_code(want, other, near_tie);
    ovr = 1'b0;
    en = 1'b1;
    trace(done_at);
    check_search(done_at, want, other);
  endtask

  task automatic override(input string label, input logic [7:0] code);
    int done_at;
    name = label;
    idle();
    ovr = 1'b1;
    ovr_code = code;
    en = 1'b1;
    trace(done_at);
    check_override(done_at, code);
    ovr = 1'b0;
    ovr_code = 8'h80;
  endtask

  // drops en or vdd_ok after n edges of a search: safe on the edge after the
  // synchronisers and while low, then a whole new calibration when restored
  task automatic abort(input string label, input logic by_vdd, input int n, input real offset,
                       input real next_offset);
    logic [7:0] want, other;
    logic near_tie;
    int done_at;
    logic ok;
    name = label;
    idle();
    set_offset(offset);
    en = 1'b1;
    repeat (n) @(posedge clk);
    @(negedge clk);
    if (by_vdd) vdd_ok = 1'b0;
    else en = 1'b0;
    repeat (EXIT) @(posedge clk);
    #1;
    check_safe_now($sformatf("on edge %0d after the drop", EXIT));
    ok = 1'b1;
    repeat (5) begin
      @(posedge clk);
      #1;
      if (!is_safe(trim, th, tie, cc_on, fol_on, strobe, done)) ok = 1'b0;
    end
    check(ok, "safe state not held while low");
    set_offset(next_offset);
    ideal_code(want, other, near_tie);
    @(negedge clk);
    if (by_vdd) vdd_ok = 1'b1;
    else en = 1'b1;
    trace(done_at);
    check_search(done_at, want, other);
  endtask

  // asserts the reset after n edges of a search, between edges: safe at
  // once and while low, then a whole new calibration after release, en high
  task automatic reset_case(input string label, input int n, input real offset,
                            input real next_offset);
    logic [7:0] want, other;
    logic near_tie;
    int done_at;
    logic ok;
    name = label;
    idle();
    set_offset(offset);
    en = 1'b1;
    repeat (n) @(posedge clk);
    #(T_CLK / 4);
    rst_n = 1'b0;
    #1;
    check_safe_now("at once on reset");
    ok = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1;
      if (!is_safe(trim, th, tie, cc_on, fol_on, strobe, done)) ok = 1'b0;
    end
    check(ok, "safe state not held in reset");
    set_offset(next_offset);
    ideal_code(want, other, near_tie);
    @(negedge clk);
    rst_n = 1'b1;
    trace(done_at);
    check_search(done_at, want, other);
  endtask

  // sweep of offsets over the span and a fifth beyond each end
  task automatic sweep(input string label, input int count);
    real at_0, at_255, centre, half_width;
    at_0 = weight[7];
    at_255 = 0.0;
    for (int k = 0; k < 7; k++) at_255 -= weight[k];
    centre = (at_0 + at_255) / 2.0;
    half_width = 1.2 * (at_255 - at_0) / 2.0;
    for (int i = 0; i < count; i++) begin
      calibrate($sformatf("%s %0d", label, i),
                centre + half_width * (2.0 * (real'(i) + 0.37) / real'(count) - 1.0));
    end
  endtask

  // strobe only in the search configuration
  always @(posedge clk) begin
    #1;
    if (strobe === 1'b1) begin
      check(th === 1'b0 && tie === 1'b1 && cc_on === 1'b0 && fol_on === 1'b0 && done === 1'b0,
            $sformatf("strobe outside the search: %s", outputs_now()));
    end
  end

  initial begin
    #(T_CLK * 100_000);
    $display("logic_tb: error: the bench did not finish within 100000 clocks");
    $fatal(1);
  end

  initial begin
    set_weights(150.0e-6, 0.0, 0.0, 1.0e5, 0.0, 0.0);
    set_offset(0.0);
    repeat (3) @(posedge clk);
    #(T_CLK / 4);
    check_safe_now("in reset");
    @(negedge clk);
    rst_n = 1'b1;

    // ideal binary weights: known codes, both ends and beyond
    calibrate("mid code", 0.0);
    calibrate("code 129", 140.0e-6);
    calibrate("code 127", -170.0e-6);
    calibrate("code 255", 19.04e-3);
    calibrate("code 0", -19.19e-3);
    calibrate("beyond code 255", 25.0e-3);
    calibrate("beyond code 0", -25.0e-3);
    calibrate("far beyond code 0", -60.0e-3);
    calibrate("code 170", 6.31e-3);
    calibrate("code 85", -6.43e-3);
    calibrate("tie 128 or 129", 75.0e-6);
    sweep("binary sweep", 96);

    // unequal weights, one set each way, comparator offsets included
    set_weights(150.0e-6, 1.0, 0.02, 31623.0, 2.0e-3, 15.0e-3);
    calibrate("unequal a mid", 20.0e-6);
    calibrate("unequal a beyond 255", 24.0e-3);
    calibrate("unequal a beyond 0", -24.0e-3);
    sweep("unequal a sweep", 48);
    set_weights(181.0e-6, -1.0, -0.03, 31623.0, -2.0e-3, -15.0e-3);
    calibrate("unequal b mid", -30.0e-6);
    calibrate("unequal b beyond 255", 28.0e-3);
    calibrate("unequal b beyond 0", -28.0e-3);
    sweep("unequal b sweep", 48);

    // en and vdd_ok dropped in every phase, then a full calibration; a drop
    // after edge n reaches the state machine on edge n + 3 (settle 4 to 5,
    // bit 7 6 to 14, each later bit 9 edges on, restore 78 to 81)
    set_weights(150.0e-6, 0.0, 0.0, 1.0e5, 0.0, 0.0);
    abort("en low in settle", 1'b0, 1, 3.0e-3, -5.02e-3);
    abort("en low in search bit 7", 1'b0, 8, 3.0e-3, -5.02e-3);
    abort("en low in search bit 4", 1'b0, 34, -7.3e-3, 11.22e-3);
    abort("en low in search bit 0", 1'b0, 70, 12.0e-3, -2.03e-3);
    abort("en low in restore", 1'b0, 76, 1.0e-3, 4.41e-3);
    abort("en low in run", 1'b0, 90, -1.0e-3, 9.97e-3);
    abort("vdd_ok low in search bit 6", 1'b1, 16, 3.0e-3, -12.04e-3);
    abort("vdd_ok low in search bit 2", 1'b1, 52, -4.0e-3, 8.49e-3);
    abort("vdd_ok low in run", 1'b1, 100, 6.0e-3, -0.61e-3);

    // straps: codes whose nibble swap and bit reversal differ from them
    override("override a5", 8'hA5);
    override("override 5a", 8'h5A);
    override("override 1c", 8'h1C);
    override("override e6", 8'hE6);
    name = "override held";
    idle();
    ovr = 1'b1;
    ovr_code = 8'h3D;
    @(negedge clk);
    en = 1'b1;
    repeat (EXIT + RESTORE + 2) @(posedge clk);
    ovr_code = 8'hC2;
    repeat (4) @(posedge clk);
    #1;
    check(trim === 8'h3D && done === 1'b1, $sformatf("straps not sampled once: %s", outputs_now()));
    ovr = 1'b0;
    ovr_code = 8'h80;

    // reset in the search and in run
    reset_case("reset in search", 30, 2.0e-3, -8.77e-3);
    reset_case("reset in run", 95, -3.0e-3, 15.33e-3);
    calibrate("after the resets", 0.52e-3);

    $display("logic_tb: %0d of %0d searches near a tie, either neighbour accepted", ties, searches);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
