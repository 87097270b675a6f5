// arostat_ctrl: power-up offset calibration controller of the arostat sensor bias.
//
// ovr and ovr_code are static straps, sampled once when the enable is seen;
// they must be stable from before en rises.
//
// cmp is not synchronised: it is sampled on the edge that ends the strobe, one
// clock after the strobe rises, when the comparator has long decided and still
// holds its output.
//
// Reset release needs no synchroniser of its own: the two-flop synchronisers
// of en and vdd_ok hold the FSM in the safe state for two more edges, and no
// other register changes while they do.
module arostat_ctrl #(
    parameter int W = 8                 // clocks of settling after each trial bit
) (
    input  logic       clk,             // 100 kHz
    input  logic       rst_n,           // asynchronous, active low
    input  logic       en,              // asynchronous to clk
    input  logic       cmp,             // comparator: 1 = keep the trial bit
    input  logic       vdd_ok,          // asynchronous to clk
    input  logic       ovr,             // static strap, see above
    input  logic [7:0] ovr_code,        // static strap, see above
    output logic [7:0] trim,            // trim DAC code
    output logic       th,              // trim half-cell side: 0 search, 1 run
    output logic       tie,             // 1: OTA inputs tied (open loop)
    output logic       cc_on,           // 1: compensation connected
    output logic       fol_on,          // 1: source follower enabled
    output logic       strobe,          // 1: comparator evaluates
    output logic       done             // 1: calibrated, loop running
);

  if (W < 1) begin : g_w_check
    $error("arostat_ctrl: W must be at least 1");
  end

  localparam int SETTLE = 2;                         // clocks, OTA open loop
  localparam int CW = (W < 3) ? 2 : $clog2(W + 1);   // counts 0..W and 0..3

  localparam logic [CW-1:0] SETTLE_LAST = CW'(SETTLE - 1);
  localparam logic [CW-1:0] STROBE_AT   = CW'(W - 1);  // strobe rises after W waits
  localparam logic [CW-1:0] DECIDE_AT   = CW'(W);      // end of the strobe clock
  localparam logic [CW-1:0] R_TIE       = CW'(0);
  localparam logic [CW-1:0] R_CC        = CW'(1);
  localparam logic [CW-1:0] R_FOL       = CW'(2);

  typedef enum logic [2:0] {
    S_SAFE,
    S_SETTLE,
    S_SEARCH,
    S_RESTORE,
    S_RUN
  } state_t;

  state_t        state;
  logic [CW-1:0] cnt;        // clocks within the present step
  logic [2:0]    bit_idx;    // bit under trial, 7 down to 0
  logic [1:0]    en_sync;    // two-flop synchronisers
  logic [1:0]    vok_sync;
  logic          go;
  logic [7:0]    bit_mask;
  logic [7:0]    decided;    // code after the decision on bit_idx, next trial bit set

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= '0;
      vok_sync <= '0;
    end else begin
      en_sync  <= {en_sync[0], en};
      vok_sync <= {vok_sync[0], vdd_ok};
    end
  end

  assign go       = en_sync[1] & vok_sync[1];
  assign bit_mask = 8'b1 << bit_idx;
  // Keep the bit if cmp = 1, clear it if 0; the next lower bit becomes the trial
  // (none after bit 0, as the mask shifts out).
  assign decided  = (trim & ~bit_mask) | ({8{cmp}} & bit_mask) | (bit_mask >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_SAFE;
      cnt     <= '0;
      bit_idx <= 3'd7;
      trim    <= 8'h80;
      th      <= 1'b0;
      tie     <= 1'b1;
      cc_on   <= 1'b0;
      fol_on  <= 1'b0;
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else if (!go) begin                // safe state, from any state
      state   <= S_SAFE;
      cnt     <= '0;
      bit_idx <= 3'd7;
      trim    <= 8'h80;
      th      <= 1'b0;
      tie     <= 1'b1;
      cc_on   <= 1'b0;
      fol_on  <= 1'b0;
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else begin
      unique case (state)
        S_SAFE: begin
          cnt <= '0;
          if (ovr) begin                   // straps: fixed code, no search
            trim  <= ovr_code;
            th    <= 1'b1;
            state <= S_RESTORE;
          end else begin
            state <= S_SETTLE;
          end
        end

        S_SETTLE: begin
          if (cnt == SETTLE_LAST) begin
            cnt     <= '0;
            bit_idx <= 3'd7;
            trim    <= 8'h80;              // first trial: bit 7 alone
            state   <= S_SEARCH;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        S_SEARCH: begin
          if (cnt == STROBE_AT) begin
            strobe <= 1'b1;
            cnt    <= cnt + 1'b1;
          end else if (cnt == DECIDE_AT) begin
            strobe  <= 1'b0;
            trim    <= decided;
            cnt     <= '0;
            bit_idx <= bit_idx - 1'b1;
            if (bit_idx == 3'd0) begin     // last decision: restore step 1
              th    <= 1'b1;
              state <= S_RESTORE;
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        S_RESTORE: begin                   // th is already 1
          cnt <= cnt + 1'b1;
          if (cnt == R_TIE) begin
            tie <= 1'b0;
          end else if (cnt == R_CC) begin
            cc_on <= 1'b1;
          end else if (cnt == R_FOL) begin
            fol_on <= 1'b1;
          end else begin
            done  <= 1'b1;
            state <= S_RUN;
          end
        end

        S_RUN: begin
          cnt <= '0;                       // code and switches held
        end

        default: begin
          state <= S_SAFE;
        end
      endcase
    end
  end

endmodule
