// jq_ctrl: start-up and supervision of the Juniper-quad oscillator (1.2 V logic).
//
// Plan of record, architecture section 6, with the changes of doc/architecture_changes.rst
// (second review, cases 1 to 3):
//   OFF    all outputs low.
//   KICK   OSC_EN high (bias on), KICK high for KICK_CYCLES while the bias settles: the kick
//          switches hold N1 50 mV off VCM and N2 at VCM; I_SETB at its preset (AGC_RUN low).
//   GROW   KICK released; the preset grows the oscillation. AGC_RUN rises once the lower
//          threshold (AMP_LO: VPK above 0.9 AREF) has held SYNC_HOLD cycles -- from AMP_LO
//          alone, so a start that grows straight through the window still hands over.
//          No AMP_LO within GROW_CYCLES: FAULT is raised and AGC_RUN rises all the same, so that
//          the amplitude loop (VPK below AREF) raises I_SETB until the oscillation grows; a
//          re-kick would only repeat the same state (review of the changes, C-1).
//   RUN    AGC_RUN high; READY once AMP_OK (AMP_LO and not AMP_HI) has held READY_CYCLES.
//          No READY within SETTLE_CYCLES of AGC_RUN: FAULT.
//   READY  READY high; AMP_OK lost for LOSS_CYCLES in a row: FAULT.
//   FAULT  FAULT is raised and the oscillator restarts through KICK (a fresh kick); FAULT stays
//          high until READY is reached again, EN falls or RST_N is asserted.
// Counts are sized for the fastest allowed clock (20 MHz) and still serve at 5 MHz:
//   KICK_CYCLES 128: 6.4 us at 20 MHz (bias settles in 5 us), 25.6 us at 5 MHz.
//   GROW_CYCLES 640: 32 us at 20 MHz; growth from the 50 mV kick at 1.08 B_crit takes ~7 us.
//   SETTLE_CYCLES 2048: 102 us at 20 MHz; the preset unwinds in 25 to 45 us at 0.5 MHz.
// EN, AMP_LO and AMP_HI are asynchronous: each passes a two-flop synchroniser.

`timescale 1ns / 1ps

module jq_ctrl #(
    parameter int KICK_CYCLES   = 128,
    parameter int GROW_CYCLES   = 640,
    parameter int SETTLE_CYCLES = 2048,
    parameter int READY_CYCLES  = 256,
    parameter int LOSS_CYCLES   = 64,
    parameter int SYNC_HOLD     = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic amp_lo,
    input  logic amp_hi,
    output logic osc_en,
    output logic kick,
    output logic agc_run,
    output logic ready,
    output logic fault
);

  typedef enum logic [2:0] {
    S_OFF   = 3'd0,
    S_KICK  = 3'd1,
    S_GROW  = 3'd2,
    S_RUN   = 3'd3,
    S_READY = 3'd4
  } state_t;

  // Two-flop synchronisers.
  logic [1:0] en_q, lo_q, hi_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_q <= 2'b00;
      lo_q <= 2'b00;
      hi_q <= 2'b00;
    end else begin
      en_q <= {en_q[0], en};
      lo_q <= {lo_q[0], amp_lo};
      hi_q <= {hi_q[0], amp_hi};
    end
  end
  wire en_s  = en_q[1];
  wire lo_s  = lo_q[1];
  wire ok_s  = lo_q[1] & ~hi_q[1];

  state_t      state;
  logic [11:0] timer;  // cycles spent in the present state
  logic [8:0]  hold;   // cycles the watched condition has held (or been lost) in a row
  logic        fault_q;

  // The condition each state watches: AMP_LO in GROW, AMP_OK in RUN, loss of AMP_OK in READY.
  logic watched;
  always_comb begin
    case (state)
      S_GROW:  watched = lo_s;
      S_RUN:   watched = ok_s;
      S_READY: watched = ~ok_s;
      default: watched = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_OFF;
      timer   <= '0;
      hold    <= '0;
      fault_q <= 1'b0;
    end else if (!en_s) begin
      state   <= S_OFF;
      timer   <= '0;
      hold    <= '0;
      fault_q <= 1'b0;
    end else begin
      timer <= (timer == '1) ? timer : timer + 1'b1;
      hold  <= watched ? ((hold == '1) ? hold : hold + 1'b1) : '0;
      case (state)
        S_OFF: begin
          state <= S_KICK;
          timer <= '0;
          hold  <= '0;
        end
        S_KICK:
          if (timer == KICK_CYCLES - 1) begin
            state <= S_GROW;
            timer <= '0;
            hold  <= '0;
          end
        S_GROW:
          if (watched && hold == SYNC_HOLD - 1) begin
            state <= S_RUN;
            timer <= '0;
            hold  <= '0;
          end else if (timer == GROW_CYCLES - 1) begin
            state   <= S_RUN;
            timer   <= '0;
            hold    <= '0;
            fault_q <= 1'b1;
          end
        S_RUN:
          if (watched && hold == READY_CYCLES - 1) begin
            state   <= S_READY;
            timer   <= '0;
            hold    <= '0;
            fault_q <= 1'b0;
          end else if (timer == SETTLE_CYCLES - 1) begin
            state   <= S_KICK;
            timer   <= '0;
            hold    <= '0;
            fault_q <= 1'b1;
          end
        S_READY:
          if (watched && hold == LOSS_CYCLES - 1) begin
            state   <= S_KICK;
            timer   <= '0;
            hold    <= '0;
            fault_q <= 1'b1;
          end
        default: begin
          state <= S_OFF;
          timer <= '0;
          hold  <= '0;
        end
      endcase
    end
  end

  // Registered outputs: nothing reaches the level shifters through a glitching gate.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      osc_en  <= 1'b0;
      kick    <= 1'b0;
      agc_run <= 1'b0;
      ready   <= 1'b0;
      fault   <= 1'b0;
    end else begin
      osc_en  <= en_s && (state != S_OFF);
      kick    <= en_s && (state == S_KICK);
      agc_run <= en_s && (state == S_RUN || state == S_READY);
      ready   <= en_s && (state == S_READY);
      fault   <= en_s && fault_q;
    end
  end

endmodule
