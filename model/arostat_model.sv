// arostat_model: real-number model of the OTA with its trim DAC and of the
// comparator, as the controller sees them in calibration, and of the sensor
// voltage's error once the loop runs.
//
// Every voltage is input-referred and measured the way the trim bench measures
// it: the error e = Vsens - Vref of the closed loop at 100 kOhm with the code
// held. The parameters are set by the bench that drives the model, from block
// simulations at its corner.
`timescale 1ns / 1ps

module arostat_model (
    input  logic [7:0] trim,
    input  logic       th,          // half cell: 0 search side, 1 run side
    input  logic       tie,         // inputs tied to vref (open loop)
    input  logic       cc_on,
    input  logic       fol_on,
    input  logic       strobe,      // rising edge: the latch decides
    output logic       cmp,         // 1: the output is above vthr, keep the bit
    output logic       running      // loop closed, err is the held error
);

  // parameters, in volts and seconds
  real vos = 0.0;                   // e at code 128, half cell on its run side
  real w[8];                        // change of e when bit k is set
  real w_half = 0.0;                // change of e when the half cell moves to the search side
  real gain = 1.0e5;                // OTA DC gain
  real tau1 = 10.0e-6;              // Miller-node time constant, Cc open
  real v_cmp = 0.0;                 // comparator offset at its own input
  real v_gate = 0.0;                // vthr minus the follower's gate level at 100 kOhm

  // state of the Miller node, input-referred: x relaxes to e_tied with tau1
  real x_from = 0.0;
  real t_from = 0.0;
  real target = 0.0;
  real err = 0.0;                   // held error in run (V)
  real settle_left = 0.0;           // x - e_tied at the last strobe (V)

  initial foreach (w[k]) w[k] = 0.0;

  // e at a code, half cell on either side
  function automatic real e_code(input logic [7:0] code, input logic half_search);
    real e;
    e = vos;
    for (int k = 0; k < 8; k++) begin
      e += w[k] * (real'(code[k]) - ((k == 7) ? 1.0 : 0.0));
    end
    if (half_search) e += w_half;
    return e;
  endfunction

  function automatic real x_now();
    return target + (x_from - target) * $exp(-($realtime * 1.0e-9 - t_from) / tau1);
  endfunction

  // open loop: a new trial code, or a new offset, starts a first-order step
  // of the Miller node (the weights are set once, before the first run)
  always @(trim or th or tie or vos or w_half) begin
    x_from = x_now();
    t_from = $realtime * 1.0e-9;
    target = e_code(trim, !th);
  end

  // the latch: out - vthr = gain x - (vthr - gate), against the comparator's offset
  always @(posedge strobe) begin
    settle_left = x_now() - target;
    cmp <= (gain * x_now() > v_cmp + v_gate);
  end

  initial cmp = 1'b0;

  // run: the loop holds Vsens at Vref plus the held code's error
  assign running = !tie && cc_on && fol_on;
  always @(trim or th or running or vos or w_half) err = e_code(trim, !th);

endmodule
