// jq_ctrl_seq_tb: self-checking sequences of jq_ctrl with the comparator outputs driven by the
// bench (no oscillator model yet; the bench around the model is the ctrl bench, still pending).
// Cases: a normal start; a start that grows straight through the window (AMP_LO and AMP_HI rise
// together, second review case 1); no growth (FAULT, the amplitude loop runs, then a fresh kick); loss of amplitude in READY;
// EN low; unknown outputs after reset. Prints 'failures = N' and exits non-zero on any failure.

`timescale 1ns / 1ps

module jq_ctrl_seq_tb;
  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, amp_lo = 1'b0, amp_hi = 1'b0;
  wire osc_en, kick, agc_run, ready, fault;
  int failures = 0;

  jq_ctrl dut (.*);

  always #50 clk = ~clk;  // 10 MHz

  task automatic check(input string what, input logic got, input logic want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %b, want %b at %0t ns", what, got, want, $time);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // The output that wait_for watches, by name.
  typedef enum {W_OSC, W_KICK, W_AGC, W_READY, W_FAULT} watch_t;
  function automatic logic pick(input watch_t w);
    case (w)
      W_OSC:   return osc_en;
      W_KICK:  return kick;
      W_AGC:   return agc_run;
      W_READY: return ready;
      default: return fault;
    endcase
  endfunction

  // Count the cycles until the watched output equals val, up to limit; -1 when it never does.
  task automatic wait_for(input watch_t w, input logic val, input int limit, output int n);
    n = -1;
    for (int i = 0; i < limit; i++) begin
      if (pick(w) === val) begin
        n = i;
        return;
      end
      @(posedge clk);
      #1;
    end
  endtask

  int n;
  initial begin
    // Reset at power-up: every output known and low.
    #1 rst_n = 1'b0;
    #2;
    check("osc_en in reset", osc_en, 1'b0);
    check("kick in reset", kick, 1'b0);
    check("agc_run in reset", agc_run, 1'b0);
    check("ready in reset", ready, 1'b0);
    check("fault in reset", fault, 1'b0);
    cycles(3);
    rst_n = 1'b1;
    cycles(3);
    check("osc_en off with EN low", osc_en, 1'b0);

    // 1. Normal start.
    en = 1'b1;
    wait_for(W_OSC, 1'b1, 10, n);
    if (n < 0) begin failures++; $display("FAIL osc_en never rose"); end
    check("kick with osc_en", kick, 1'b1);
    wait_for(W_KICK, 1'b0, 200, n);
    if (n < 120 || n > 132) begin failures++; $display("FAIL kick lasted %0d cycles, want 128", n); end
    check("agc_run low after kick", agc_run, 1'b0);
    cycles(20);
    amp_lo = 1'b1;
    wait_for(W_AGC, 1'b1, 10, n);
    if (n < 0) begin failures++; $display("FAIL agc_run never rose on AMP_LO"); end
    wait_for(W_READY, 1'b1, 300, n);
    if (n < 250) begin failures++; $display("FAIL ready after %0d cycles of AMP_OK, want 256", n); end
    check("fault in a normal start", fault, 1'b0);

    // 2. Loss of amplitude in READY for 64 cycles: FAULT and a fresh kick.
    amp_lo = 1'b0;
    wait_for(W_KICK, 1'b1, 100, n);
    if (n < 60 || n > 72) begin failures++; $display("FAIL restart %0d cycles after loss, want 64", n); end
    check("fault after loss", fault, 1'b1);
    check("ready after loss", ready, 1'b0);
    check("agc_run during the fresh kick", agc_run, 1'b0);

    // 3. A start that grows straight through the window: AMP_LO and AMP_HI together.
    wait_for(W_KICK, 1'b0, 200, n);
    amp_lo = 1'b1;
    amp_hi = 1'b1;
    wait_for(W_AGC, 1'b1, 10, n);
    if (n < 0) begin failures++; $display("FAIL agc_run did not rise with AMP_HI high"); end
    cycles(50);
    amp_hi = 1'b0;  // the loop pulls the amplitude into the window
    wait_for(W_READY, 1'b1, 300, n);
    if (n < 0) begin failures++; $display("FAIL ready never came after the window was reached"); end
    check("fault cleared at ready", fault, 1'b0);

    // 4. EN low: everything off at once (after the synchroniser).
    en = 1'b0;
    cycles(4);
    check("osc_en after EN low", osc_en, 1'b0);
    check("ready after EN low", ready, 1'b0);
    check("agc_run after EN low", agc_run, 1'b0);

    // 5. No growth: FAULT after the grow time-out, and the amplitude loop runs (no re-kick);
    //    with no AMP_OK within the settle time-out, a fresh kick.
    amp_lo = 1'b0;
    amp_hi = 1'b0;
    cycles(4);
    en = 1'b1;
    wait_for(W_KICK, 1'b1, 10, n);
    wait_for(W_KICK, 1'b0, 200, n);
    wait_for(W_FAULT, 1'b1, 700, n);
    if (n < 630) begin failures++; $display("FAIL grow time-out after %0d cycles, want 640", n); end
    check("agc_run after the grow time-out", agc_run, 1'b1);
    check("no re-kick at the grow time-out", kick, 1'b0);
    wait_for(W_KICK, 1'b1, 2100, n);
    if (n < 2030) begin failures++; $display("FAIL settle time-out after %0d cycles, want 2048", n); end
    check("fault held through the restart", fault, 1'b1);

    // 6. Reset in the middle of a run clears every output.
    rst_n = 1'b0;
    #1;
    check("osc_en at reset", osc_en, 1'b0);
    check("kick at reset", kick, 1'b0);
    check("fault at reset", fault, 1'b0);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "jq_ctrl_seq_tb: %0d failures", failures);
    $finish;
  end
endmodule
