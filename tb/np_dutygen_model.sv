// Reference model of the duty-cycle generator, written from its description alone.
//
// A period is P master cycles and starts on a rising edge of the master clock; the period and
// duty codes are taken as it starts. The charge window is open for the first D cycles of the
// period, always open (track) in reset, for D >= P and for P < 2, and shut (hold) for D = 0. A
// period lasts one cycle when P < 2. S1 closes half a cycle after the window opens and opens
// with it; S2 opens with the window and closes half a cycle after it ends. Reset acts at once;
// its release is synchronised, and the first period starts on the RELEASE_EDGES-th rising edge
// after it.
`timescale 1ns / 1ps

module np_dutygen_model #(
  parameter int RELEASE_EDGES = 3   // two synchroniser stages, then the first period
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:0] period,
  input  logic [13:0] duty,
  output logic        phi,          // S1 closed
  output logic        phib          // S2 closed
);

  // The state, read by the bench's checkers
  int      p_now = 0;               // codes in force in the present period
  int      d_now = 0;
  int      at = 0;                  // master cycles since the period started
  int      wait_edges = RELEASE_EDGES; // rising edges left before the first period; 0 running
  longint  periods = 0;             // periods started since the last reset
  realtime period_start = 0;        // when the present period started
  bit      window = 1'b1;           // the charge window in this half cycle
  bit      window_before = 1'b1;    // and in the half cycle before

  function automatic bit tracks(int p, int d);
    return (p < 2) || (d >= p);
  endfunction

  function automatic int cycles(int p);
    return (p < 2) ? 1 : p;
  endfunction

  // A switch closes only where the window is open (S1), or shut (S2), in both half cycles
  task automatic show();
    phi  = window & window_before;
    phib = !window & !window_before;
  endtask

  initial show();

  // Reset: track at once
  always @(rst_n)
    if (rst_n !== 1'b1) begin
      window        = 1'b1;
      window_before = 1'b1;
      wait_edges    = RELEASE_EDGES;
      at            = 0;
      periods       = 0;
      show();
    end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      window_before = window;
      if (wait_edges > 1) begin
        wait_edges = wait_edges - 1;
      end else if (wait_edges == 1 || at + 1 >= cycles(p_now)) begin
        // A period starts: take the codes
        wait_edges   = 0;
        p_now        = period;
        d_now        = duty;
        at           = 0;
        periods      = periods + 1;
        period_start = $realtime;
      end else begin
        at = at + 1;
      end
      window = (wait_edges > 0) || tracks(p_now, d_now) || (at < d_now);
      show();
    end

  always @(negedge clk)
    if (rst_n === 1'b1) begin
      window_before = window;
      show();
    end

endmodule
