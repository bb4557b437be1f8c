// Assertions on the closed loop: words in range, edge k retimed by D_k, V_ctrl inside the rails.
`timescale 1ns/1fs

module loop_checks (
  input logic       fb_clk,
  input logic [4:0] n,
  input logic [5:0] d,
  input logic       capture,          // divider edge, words captured
  input logic       retimer_busy,     // a retimed edge is still on its way
  input logic       retimed,          // pulses at every retimed edge
  input real        v_ctrl,
  input real        vdd
);

  // LOGIC OUTPUTS
  always @(negedge fb_clk)
    assert (!$isunknown(n) && !$isunknown(d)) else $error("X on the logic's words");

  // WORDS TAKEN
  always @(posedge capture) begin
    assert (n >= 7 && n <= 20) else $fatal(1, "modulus %0d outside 7 to 20", n);
    assert (d <= 39) else $fatal(1, "retimer word %0d above 39", d);
  end

  // EDGE K GETS D_K
  // The retimer holds one word, so edge k must leave before divider edge k+1
  // captures the next.
  always @(posedge capture)
    assert (!retimer_busy) else $error("divider edge captured a word before the last retimed edge left");

  always @(posedge retimed)
    assert (v_ctrl >= 0.0 && v_ctrl <= vdd) else $error("V_ctrl %f V outside the rails", v_ctrl);

endmodule
