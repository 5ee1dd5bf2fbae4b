// Reset test of the duty-cycle generator: from unknown or random state and inputs, reset must
// give known outputs at once, all the while it is held, and after its release.
//
// Trial 0 starts from power-up: clock, reset and codes unknown. Every later trial first runs
// the generator on random codes from a fixed seed (random state); odd trials then drive the
// clock, reset and codes unknown for a few cycles, so that every register is unknown, and even
// trials leave the codes undriven while the clock runs. Reset is then asserted at a random
// point of the cycle, with the codes (and in odd trials the clock) still unknown, held for a
// random time, and released with random known codes. Both output bits are sampled just after
// the assertion, every quarter cycle while reset is held, and every half cycle for 300 cycles
// after the release; each unknown (X or Z) bit counts. The last lines are
// `reset_unknowns = N` and `np_dutygen_reset_tb: complete`; a run that sampled less than it
// claims does not print the second.
`timescale 1ns / 1ps

module np_dutygen_reset_tb;

  localparam real T      = 100.0;   // 10 MHz master clock, ns
  localparam int  TRIALS = 64;
  localparam int  AFTER  = 300;     // master cycles sampled after each release

  logic        clk;
  logic        clk_run = 1'b0;      // 1: the clock toggles; 0: it is held unknown
  logic        rst_n;
  logic [13:0] period;
  logic [13:0] duty;
  logic        phi_n;
  logic        phib;

  np_dutygen dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .period (period),
    .duty   (duty),
    .phi_n  (phi_n),
    .phib   (phib)
  );

  initial begin
    clk = 1'bx;
    forever begin
      #(T / 2);
      clk = clk_run ? ((clk === 1'b1) ? 1'b0 : 1'b1) : 1'bx;
    end
  end

  integer seed = 20261225;
  int     unknowns = 0;
  int     samples = 0;
  int     in_reset_samples = 0;

  function automatic int rnd(input int n);
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return r % n;
  endfunction

  task automatic sample(input string when);
    samples = samples + 1;
    for (int b = 0; b < 2; b++) begin
      logic v;
      v = (b == 0) ? phi_n : phib;
      if (v !== 1'b0 && v !== 1'b1) begin
        unknowns = unknowns + 1;
        $display("UNKNOWN at %0.1f ns, %s: %s is %b", $realtime, when, (b == 0) ? "phi_n" : "phib", v);
      end
    end
  endtask

  task automatic random_codes();
    int p;
    p = (rnd(4) == 0) ? rnd(16384) : rnd(40);
    period = p[13:0];
    duty   = (rnd(4) == 0) ? rnd(16384) : rnd(p + 2);
  endtask

  initial begin
    rst_n  = 1'bx;
    period = 14'bx;
    duty   = 14'bx;
    for (int trial = 0; trial < TRIALS; trial++) begin
      if (trial > 0) begin
        // Random state: run on random codes for a random time
        clk_run = 1'b1;
        rst_n   = 1'b1;
        random_codes();
        repeat (rnd(200)) @(posedge clk);
        if (trial % 2 == 1) begin
          // Unknown state: clock, reset and codes unknown for a few cycles
          clk_run = 1'b0;
          rst_n   = 1'bx;
          period  = 14'bx;
          duty    = 14'bx;
          #(T * (2 + rnd(4)));
        end else begin
          // Undriven codes while the clock runs
          period = 14'bz;
          duty   = 14'bz;
        end
      end
      // Assert reset anywhere in the cycle, codes unknown
      #(1 + rnd(99));
      rst_n = 1'b0;
      #1;
      sample("just after reset asserted");
      in_reset_samples = in_reset_samples + 1;
      // Held for up to 8 cycles; the clock starts again partway in the odd trials
      repeat (1 + rnd(32)) begin
        #(T / 4);
        if (rnd(8) == 0) clk_run = 1'b1;
        sample("reset held");
        in_reset_samples = in_reset_samples + 1;
      end
      clk_run = 1'b1;
      repeat (2) @(posedge clk);              // a known clock before the release
      #(T / 4);
      sample("reset held, clock running");
      in_reset_samples = in_reset_samples + 1;
      // Release with known codes
      random_codes();
      #(1 + rnd(40));
      rst_n = 1'b1;
      repeat (2 * AFTER) begin
        @(clk);
        #10;
        sample("after the release");
        if (rnd(400) == 0) random_codes();
      end
    end
    $display("np_dutygen_reset_tb: %0d trials, %0d samples of both outputs, %0d of them in reset",
             TRIALS, samples, in_reset_samples);
    $display("reset_unknowns = %0d", unknowns);
    // A run that sampled less than it claims did not complete
    if (samples < TRIALS * 2 * AFTER || in_reset_samples < TRIALS * 2)
      $display("np_dutygen_reset_tb: too few samples");
    else
      $display("np_dutygen_reset_tb: complete");
    $finish;
  end

endmodule
