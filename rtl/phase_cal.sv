// Per-phase offset table on fb_clk, learnt from the early/late sign of the retimed edge.
`timescale 1ns/1ps

module phase_cal #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int LIMIT = 63,                          // largest entry, 1/1024 period
  parameter int FRACTION = 10,                       // entry bits below 1/1024 period
  parameter int STEP = 1,
  parameter int LATENCY = 3                          // words from a lookup to the word it moves
) (
  input  logic                 fb_clk,
  input  logic                 rst_n,
  input  logic                 enable,               // loop running at K > 0
  input  logic                 late,                 // asynchronous
  input  logic [2:0]           phase,                // tap of the word that the retimer takes next
  input  logic signed [N+13:0] residue,              // of that word, 1/(1024 M) period
  input  logic                 saturated,
  output logic signed [9:0]    offset                // 1/1024 period, for that tap
);

  localparam longint MODULUS = (longint'(1) << N) - longint'(A);
  localparam int EW = 10 + FRACTION;
  localparam int RW = N + 14;

  logic signed [EW-1:0] entry [8];
  logic signed [EW-1:0] entry_next [8];
  logic signed [8:0]    common;                      // mean sign, 1/128
  logic [2:0]           phase_history [LATENCY];     // taps of the last words
  logic [2:0]           phase_sample;
  logic                 gate_word, gate_sample, late_sample;
  logic                 near_zero, own_entry, fits;
  logic signed [5:0]    change;                      // sign less its mean, 1/8

  // GATE
  // Only an edge whose residue is within 1/256 period of zero updates the
  // table; elsewhere the residue, not the tap, decides the sign.
  assign near_zero = residue < RW'(4 * MODULUS) && residue > -RW'(4 * MODULUS);

  // The offset looked up for a word reaches the requantizer's output
  // LATENCY words later, so an edge carries the entry of an earlier word's
  // tap. Only an edge whose tap equals that word's tap judges its own entry
  // alone, and only such an edge updates the table.
  assign own_entry = phase == phase_history[LATENCY-1];

  // PIPELINE
  // At the edge after word D_j was taken, late holds the sample of retimed
  // edge j. It is taken there and used one edge later, which gives the
  // sampler's flop a whole cycle to settle.
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < LATENCY; i++) phase_history[i] <= '0;
      gate_word <= 1'b0;
      phase_sample <= '0;
      gate_sample <= 1'b0;
      late_sample <= 1'b0;
    end else begin
      phase_history[0] <= phase;
      for (int i = 1; i < LATENCY; i++) phase_history[i] <= phase_history[i-1];
      gate_word <= enable && near_zero && !saturated && own_entry;
      phase_sample <= phase_history[0];
      gate_sample <= gate_word;
      late_sample <= late;
    end

  // UPDATE
  // The entry used moves against the sign less its running mean over all
  // phases, and every entry takes back an eighth of that move, so the table
  // mean stays exactly zero. A common bias from the pump or the sampler
  // then walks no entry. An update that would take any entry past its limit
  // is dropped whole, which keeps the mean.
  always_comb begin
    change = (late_sample ? 6'sd8 : -6'sd8) - 6'(common >>> 4);
    fits = 1'b1;
    for (int i = 0; i < 8; i++) begin
      entry_next[i] = entry[i] + EW'(change) * EW'(STEP);
      if (3'(i) == phase_sample) entry_next[i] = entry_next[i] - EW'(change) * EW'(8 * STEP);
      if (entry_next[i] > EW'(LIMIT << FRACTION) || entry_next[i] < -EW'(LIMIT << FRACTION))
        fits = 1'b0;
    end
  end

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) entry[i] <= '0;
      common <= '0;
    end else if (enable && gate_sample) begin
      if (fits)
        for (int i = 0; i < 8; i++) entry[i] <= entry_next[i];
      common <= common + (late_sample ? 9'sd8 : -9'sd8) - (common >>> 4);
    end

  // OUTPUT
  assign offset = enable ? 10'((entry[phase] + EW'(1 << (FRACTION - 1))) >>> FRACTION) : '0;

endmodule
