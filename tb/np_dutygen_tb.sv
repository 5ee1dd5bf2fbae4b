// Self-checking bench of the duty-cycle generator against its reference model (np_dutygen_model).
//
// Every half cycle the generator's switch states are compared with the model's. Edge checkers
// measure what the description states: the window, from S2's opening (phib's fall) to S1's
// opening (phi's fall), is D master cycles; S1 closes half a cycle after S2 opens and S2 closes
// half a cycle after S1 opens; S1 and S2 are never closed at once; a window opens only as a
// period starts, and openings are P cycles apart. Directed cases check literal lengths for the
// code corners, codes changed in the middle of a period and reset in the middle of a window;
// random codes and resets from a fixed seed follow, by count. The last lines are
// `failures = N` and `np_dutygen_tb: complete`; a run without them did not complete.
`timescale 1ns / 1ps

module np_dutygen_tb;

  localparam real T              = 100.0;     // 10 MHz master clock, ns
  localparam int  RELEASE_EDGES  = 3;         // rising edges from the release to the first period
  localparam int  RANDOM_CHANGES = 3000;      // random code changes
  localparam real WATCHDOG_NS    = 5.0e8;     // 5 M master cycles, seven times a full run

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:0] period = 14'd1000;
  logic [13:0] duty = 14'd100;
  logic        phi_n;
  logic        phib;
  logic        m_phi;
  logic        m_phib;
  wire         phi = ~phi_n;                  // S1 closed

  always #(T / 2) clk = ~clk;

  np_dutygen dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .period (period),
    .duty   (duty),
    .phi_n  (phi_n),
    .phib   (phib)
  );

  np_dutygen_model #(.RELEASE_EDGES(RELEASE_EDGES)) model (
    .clk    (clk),
    .rst_n  (rst_n),
    .period (period),
    .duty   (duty),
    .phi    (m_phi),
    .phib   (m_phib)
  );

  // ---- Failures and the count of each kind of check
  int failures = 0;
  int n_compare = 0;      // half-cycle comparisons with the model
  int n_overlap = 0;      // switch-state changes checked for S1 and S2 closed at once
  int n_window = 0;       // window closings timed against D
  int n_gap_before = 0;   // S1 closings timed against S2's opening
  int n_gap_after = 0;    // S2 closings timed against S1's opening
  int n_opening = 0;      // window openings checked to fall on a period start
  int n_period = 0;       // spacings of openings timed against P
  int n_literal = 0;      // directed checks against literal values

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0.1f ns: %s (codes in force P %0d D %0d, inputs P %0d D %0d)",
             $realtime, what, model.p_now, model.d_now, period, duty);
  endtask

  function automatic bit same_time(input real a, input real b);
    return (a - b < 0.001) && (b - a < 0.001);
  endfunction

  task automatic literal(input bit ok, input string what);
    n_literal = n_literal + 1;
    if (!ok) fail(what);
  endtask

  // ---- Comparison with the model, 10 ns after each clock edge
  task automatic compare();
    n_compare = n_compare + 1;
    if (phi !== m_phi || phib !== m_phib)
      fail($sformatf("S1 %b S2 %b, the model gives S1 %b S2 %b", phi, phib, m_phi, m_phib));
  endtask

  always @(posedge clk) begin #10; compare(); end
  always @(negedge clk) begin #10; compare(); end

  // ---- Never both switches closed
  always @(phi or phib) begin
    n_overlap = n_overlap + 1;
    if (phi === 1'b1 && phib === 1'b1) fail("S1 and S2 closed at once");
  end

  // ---- Edge checkers, while the generator runs (reset released)
  real    t_open = -1.0;       // S2's last opening (window opened)
  longint open_period = -1;    // the model's period count then
  int     open_p = 0;          // and the period code in force then
  real    t_close = -1.0;      // S1's last opening (window closed)

  always @(negedge rst_n) begin
    t_open      = -1.0;
    open_period = -1;
    t_close     = -1.0;
  end

  // S2 opens: the window opens, only as a period starts, P cycles after the last opening
  always @(negedge phib)
    if (rst_n === 1'b1) begin
      n_opening = n_opening + 1;
      if (!same_time($realtime, model.period_start))
        fail("the window opened (S2 opened) away from a period start");
      if (open_period >= 0 && model.periods == open_period + 1) begin
        n_period = n_period + 1;
        if (!same_time($realtime - t_open, open_p * T))
          fail($sformatf("window openings %0.1f ns apart, not P of %0d cycles",
                         $realtime - t_open, open_p));
      end
      t_open      = $realtime;
      open_period = model.periods;
      open_p      = model.p_now;
    end

  // S1 closes half a cycle after S2 opened
  always @(posedge phi)
    if (rst_n === 1'b1) begin
      n_gap_before = n_gap_before + 1;
      if (t_open < 0.0 || !same_time($realtime - t_open, T / 2) || phib !== 1'b0)
        fail($sformatf("S1 closed %0.1f ns after S2 opened, not half a master period",
                       $realtime - t_open));
    end

  // S1 opens: the window closes D cycles after its period started
  always @(negedge phi)
    if (rst_n === 1'b1) begin
      n_window = n_window + 1;
      t_close  = $realtime;
      if (!same_time($realtime - model.period_start, model.d_now * T))
        fail($sformatf("the window closed %0.1f ns into its period, not D of %0d cycles",
                       $realtime - model.period_start, model.d_now));
      if (t_open >= 0.0 && open_period == model.periods &&
          !same_time($realtime - t_open, model.d_now * T))
        fail($sformatf("window of %0.1f ns from S2's opening to S1's, not D of %0d cycles",
                       $realtime - t_open, model.d_now));
    end

  // S2 closes half a cycle after S1 opened
  always @(posedge phib)
    if (rst_n === 1'b1) begin
      n_gap_after = n_gap_after + 1;
      if (t_close < 0.0 || !same_time($realtime - t_close, T / 2) || phi !== 1'b0)
        fail($sformatf("S2 closed %0.1f ns after S1 opened, not half a master period",
                       $realtime - t_close));
    end

  // ---- Stimulus helpers
  integer seed = 20261224;

  function automatic int rnd(input int n);   // 0 to n - 1
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return r % n;
  endfunction

  function automatic int cycles(input int p);
    return (p < 2) ? 1 : p;
  endfunction

  // New codes a third of a cycle after a rising edge
  task automatic apply(input int p, input int d);
    @(posedge clk);
    #30;
    period = p[13:0];
    duty   = d[13:0];
  endtask

  // Wait until the model has taken these codes at a period start
  task automatic wait_taken(input int p, input int d);
    int n;
    n = 0;
    while (!(model.wait_edges == 0 && model.p_now == p && model.d_now == d) && n < 16390) begin
      @(posedge clk);
      #1;
      n = n + 1;
    end
    if (n >= 16390) fail($sformatf("codes P %0d D %0d never taken", p, d));
  endtask

  // Wait for n more period starts
  task automatic wait_periods(input int n);
    longint target;
    int     k;
    target = model.periods + n;
    k = 0;
    while (model.periods < target && k < (n + 1) * 16390) begin
      @(posedge clk);
      #1;
      k = k + 1;
    end
    if (model.periods < target) fail("periods did not start");
  endtask

  // Both switch states held for a number of half cycles
  task automatic expect_steady(input bit s1, input bit s2, input int halves, input string what);
    repeat (halves) begin
      @(clk);
      #10;
      literal(phi === s1 && phib === s2,
              $sformatf("%s: S1 %b S2 %b, expected S1 %b S2 %b", what, phi, phib, s1, s2));
    end
  endtask

  // Wait for one switch edge, at most two periods (the longer of the code in force and the
  // input) and 8 cycles; a missing edge is a failure, and the cases go on
  localparam int S2_OPENS = 0, S1_OPENS = 1, S2_CLOSES = 2;
  bit edge_seen;

  task automatic await(input int which, output real at);
    int limit;
    limit = 2 * ((model.p_now > period) ? model.p_now : period) + 8;
    edge_seen = 1'b0;
    fork
      begin
        case (which)
          S2_OPENS: @(negedge phib);
          S1_OPENS: @(negedge phi);
          default:  @(posedge phib);
        endcase
        edge_seen = 1'b1;
      end
      #(limit * T);
    join_any
    disable fork;
    at = $realtime;
    if (!edge_seen)
      fail($sformatf("no %s within %0d master cycles",
                     (which == S2_OPENS) ? "S2 opening" : (which == S1_OPENS) ? "S1 opening" : "S2 closing",
                     limit));
  endtask

  // The next window: when S2 opens and when S1 opens again
  task automatic next_window(output real opened, output real closed);
    await(S2_OPENS, opened);
    await(S1_OPENS, closed);
  endtask

  // One code pair, held for n periods once taken: track, hold or n windows of literal length
  task automatic code_case(input int p, input int d, input int n);
    real o0, c0, o1, c1;
    string name;
    name = $sformatf("P %0d D %0d", p, d);
    apply(p, d);
    wait_taken(p, d);
    wait_periods(1);
    if (p < 2 || d >= p) begin
      expect_steady(1'b1, 1'b0, 2 * n * cycles(p) + 2, {name, " tracks"});
    end else if (d == 0) begin
      expect_steady(1'b0, 1'b1, 2 * n * p + 2, {name, " holds"});
    end else begin
      next_window(o0, c0);
      literal(same_time(c0 - o0, d * T),
              $sformatf("%s: window %0.1f ns, expected %0d cycles", name, c0 - o0, d));
      repeat (n - 1) begin
        next_window(o1, c1);
        literal(same_time(c1 - o1, d * T),
                $sformatf("%s: window %0.1f ns, expected %0d cycles", name, c1 - o1, d));
        literal(same_time(o1 - o0, p * T),
                $sformatf("%s: period %0.1f ns, expected %0d cycles", name, o1 - o0, p));
        o0 = o1;
      end
    end
  endtask

  // Reset asserted now, held for some half cycles, released a third of a cycle after an edge;
  // the outputs track at once and throughout
  task automatic reset_pulse(input int halves, output real released);
    rst_n = 1'b0;
    #1;
    literal(phi === 1'b1 && phib === 1'b0, "reset asserted: S1 not closed or S2 not open at once");
    expect_steady(1'b1, 1'b0, halves, "in reset");
    @(posedge clk);
    #30;
    rst_n = 1'b1;
    released = $realtime;
  endtask

  // After a release: the first window closes D cycles into the first period, which starts on
  // the RELEASE_EDGES-th rising edge; then full windows of D in periods of P
  task automatic first_period(input real released, input int p, input int d);
    real start, closed, o1, c1;
    start = released - 30.0 + RELEASE_EDGES * T;
    await(S1_OPENS, closed);
    literal(same_time(closed - start, d * T),
            $sformatf("after the release the first window closed %0.1f ns after the first period's start, expected %0d cycles",
                      closed - start, d));
    next_window(o1, c1);
    literal(same_time(o1 - start, p * T),
            $sformatf("after the release the second period started %0.1f ns after the first, expected %0d cycles",
                      o1 - start, p));
    literal(same_time(c1 - o1, d * T),
            $sformatf("after the release a window of %0.1f ns, expected %0d cycles", c1 - o1, d));
  endtask

  // ---- The cases
  real o1, c1, o2, c2, o3, c3, rel;
  int  n_s1_closings;
  int  p, d, pick, wait_cycles;

  initial begin
    // Power-up in reset, then the acceptance codes
    rst_n  = 1'b0;
    period = 14'd1000;
    duty   = 14'd100;
    expect_steady(1'b1, 1'b0, 6, "power-up reset");
    @(posedge clk);
    #30;
    rst_n = 1'b1;
    first_period($realtime, 1000, 100);

    // Code corners: D = 0, 1, P - 1, P and above; P < 2; P at full scale
    code_case(1000, 100, 3);
    code_case(1000, 0, 2);
    code_case(1000, 1, 3);
    code_case(1000, 999, 3);
    code_case(1000, 1000, 2);
    code_case(1000, 1001, 2);
    code_case(1000, 16383, 2);
    code_case(2, 0, 4);
    code_case(2, 1, 4);
    code_case(2, 2, 4);
    code_case(3, 1, 4);
    code_case(3, 2, 4);
    code_case(1, 0, 4);
    code_case(1, 1, 4);
    code_case(1, 5, 4);
    code_case(0, 0, 4);
    code_case(0, 1, 4);
    code_case(0, 16383, 4);
    code_case(5, 4, 4);
    code_case(16383, 1, 2);
    code_case(16383, 16382, 2);
    code_case(16383, 16383, 1);
    code_case(16383, 0, 1);
    code_case(16383, 8191, 2);
    code_case(2, 1, 4);

    // Codes changed in the middle of a period take effect at the next period start
    code_case(10, 3, 3);
    next_window(o1, c1);
    repeat (2) @(posedge clk);                // cycle 5 of 10, after the window
    #30;
    period = 14'd20;
    duty   = 14'd7;
    next_window(o2, c2);
    literal(same_time(o2 - o1, 10 * T), "P 10 to 20 after the window: the period did not keep 10 cycles");
    literal(same_time(c2 - o2, 7 * T), "P 10 to 20, D 3 to 7: the next window is not 7 cycles");
    next_window(o3, c3);
    literal(same_time(o3 - o2, 20 * T), "P 10 to 20: the next period is not 20 cycles");
    // inside the window
    repeat (2) @(posedge clk);                // cycle 2 of the 7-cycle window
    #30;
    period = 14'd6;
    duty   = 14'd1;
    next_window(o1, c1);
    literal(same_time(c3 - o3, 7 * T), "D 7 to 1 in the window: the window did not keep 7 cycles");
    literal(same_time(o1 - o3, 20 * T), "P 20 to 6 in the window: the period did not keep 20 cycles");
    literal(same_time(c1 - o1, 1 * T), "D 7 to 1: the next window is not 1 cycle");
    next_window(o2, c2);
    literal(same_time(o2 - o1, 6 * T), "P 20 to 6: the next period is not 6 cycles");
    // the period shortened below the count already reached
    code_case(20, 7, 2);
    next_window(o1, c1);
    repeat (5) @(posedge clk);                // cycle 12 of 20
    #30;
    period = 14'd5;
    duty   = 14'd2;
    next_window(o2, c2);
    literal(same_time(o2 - o1, 20 * T), "P 20 to 5 at cycle 12: the period did not keep 20 cycles");
    literal(same_time(c2 - o2, 2 * T), "P 20 to 5, D 7 to 2: the next window is not 2 cycles");
    // the duty raised after the window closed: no second window in the same period
    code_case(20, 7, 2);
    next_window(o1, c1);
    n_s1_closings = n_gap_before;
    repeat (2) @(posedge clk);                // cycle 9 of 20
    #30;
    duty = 14'd15;
    next_window(o2, c2);
    literal(n_gap_before == n_s1_closings + 1, "D 7 to 15 after the window: S1 closed again in the same period");
    literal(same_time(o2 - o1, 20 * T), "D 7 to 15 after the window: the period did not keep 20 cycles");
    literal(same_time(c2 - o2, 15 * T), "D 7 to 15: the next window is not 15 cycles");
    // the duty lowered inside the window
    next_window(o1, c1);
    literal(same_time(c1 - o1, 15 * T), "D 15: the window is not 15 cycles");
    await(S2_OPENS, o1);
    repeat (2) @(posedge clk);                // cycle 2 of the 15-cycle window
    #30;
    duty = 14'd2;
    await(S1_OPENS, c1);
    literal(same_time(c1 - o1, 15 * T), "D 15 to 2 in the window: the window did not keep 15 cycles");
    next_window(o2, c2);
    literal(same_time(o2 - o1, 20 * T), "D 15 to 2: the period did not keep 20 cycles");
    literal(same_time(c2 - o2, 2 * T), "D 15 to 2: the next window is not 2 cycles");
    // into track and out of it in the middle of a period
    code_case(20, 7, 2);
    next_window(o1, c1);
    #30;
    duty = 14'd20;
    await(S2_CLOSES, c2);
    literal(same_time(c2 - o1, 7.5 * T), "D 7 to 20 at the window's end: S2 did not close as before");
    await(S2_OPENS, o2);
    literal(same_time(o2 - o1, 20 * T), "D 7 to 20: track did not start at the period start");
    repeat (3) @(posedge clk);
    #30;
    duty = 14'd4;
    await(S1_OPENS, c2);
    literal(same_time(c2 - o1, 44 * T), "D 20 to 4 in a track period: the window did not close 4 cycles into the next period");

    // Reset in the middle of a window, in the gap after it, and shorter than a cycle
    code_case(50, 20, 2);
    next_window(o1, c1);
    await(S2_OPENS, o2);
    repeat (7) @(posedge clk);
    #30;                                      // cycle 7 of the 20-cycle window
    reset_pulse(6, rel);
    first_period(rel, 50, 20);
    await(S1_OPENS, c2);
    repeat (5) @(posedge clk);
    #70;                                      // after the window, S2 closed
    literal(phib === 1'b1, "D 20 of 50, 5 cycles after the window: S2 is not closed");
    reset_pulse(1, rel);
    first_period(rel, 50, 20);
    @(posedge clk);
    #20;
    rst_n = 1'b0;                             // a pulse of 60 ns
    #1;
    literal(phi === 1'b1 && phib === 1'b0, "a short reset pulse: S1 not closed or S2 not open at once");
    #59;
    rst_n = 1'b1;
    first_period($realtime - 50.0, 50, 20);   // released 80 ns after an edge: the same edge count
    code_case(40, 0, 1);
    #10;
    reset_pulse(4, rel);                      // from hold
    code_case(40, 40, 1);
    reset_pulse(4, rel);                      // from track
    code_case(40, 10, 2);

    // Random codes and resets from a fixed seed, by count
    for (int i = 0; i < RANDOM_CHANGES; i++) begin
      pick = rnd(16);
      if (pick == 0)       p = rnd(2);
      else if (pick < 12)  p = 2 + rnd(30);
      else if (pick < 15)  p = 2 + rnd(300);
      else                 p = 301 + rnd(16083);
      pick = rnd(8);
      if (pick == 0)       d = 0;
      else if (pick == 1)  d = 1;
      else if (pick == 2)  d = (p > 0) ? p - 1 : 0;
      else if (pick == 3)  d = p;
      else if (pick == 4)  d = p + rnd(3);
      else                 d = rnd(p + 1);
      if (d > 16383) d = 16383;
      @(posedge clk);
      #(5 + 10 * rnd(9) + ((rnd(2) == 1) ? 50 : 0));   // anywhere in the cycle but on an edge
      period = p[13:0];
      duty   = d[13:0];
      wait_cycles = 2 + rnd(4 * ((p > 300) ? 300 : cycles(p)));
      repeat (wait_cycles) @(posedge clk);
      if (rnd(25) == 0) begin
        #(5 + 10 * rnd(9) + ((rnd(2) == 1) ? 50 : 0));
        rst_n = 1'b0;
        #1;
        literal(phi === 1'b1 && phib === 1'b0, "random reset: S1 not closed or S2 not open at once");
        repeat (rnd(5)) @(posedge clk);
        #(5 + 10 * rnd(9) + ((rnd(2) == 1) ? 50 : 0));
        rst_n = 1'b1;
      end
    end
    repeat (100) @(posedge clk);

    // The run must have checked what it claims
    $display("np_dutygen_tb: %0d comparisons with the model, %0d switch changes checked for overlap",
             n_compare, n_overlap);
    $display("np_dutygen_tb: %0d windows, %0d gaps before S1, %0d gaps after S1, %0d openings, %0d periods timed",
             n_window, n_gap_before, n_gap_after, n_opening, n_period);
    $display("np_dutygen_tb: %0d literal checks", n_literal);
    if (n_compare < 100000) fail($sformatf("only %0d comparisons with the model", n_compare));
    if (n_overlap < 1000 || n_window < 1000 || n_gap_before < 1000 || n_gap_after < 1000 ||
        n_opening < 1000 || n_period < 500)
      fail("too few edges checked");
    if (n_literal < 1000) fail($sformatf("only %0d literal checks", n_literal));
    $display("failures = %0d", failures);
    $display("np_dutygen_tb: complete");
    $finish;
  end

  initial begin
    #(WATCHDOG_NS);
    fail("watchdog: the cases did not end");
    $display("np_dutygen_tb: stopped by the watchdog, failures so far %0d", failures);
    $finish;
  end

endmodule
