// Fraction path on fb_clk: modulator, retimer word and offset table at the running word.
`timescale 1ns/1ps

module fraction_path #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int K_CAL = 393215                       // 8 K_CAL = 3 M + 1
) (
  input  logic             fb_clk,
  input  logic             rst_n,
  input  logic [4:0]       nint,
  input  logic [N-1:0]     k_word,
  input  logic             run,
  input  logic             calibration,
  input  logic             learn,
  // verilator lint_off UNUSEDSIGNAL
  input  logic             coarse,
  input  logic [7:0][9:0]  table_preset,
  // verilator lint_on UNUSEDSIGNAL
  input  logic             late,
  output logic [4:0]       n,
  output logic [5:0]       d
);

  logic [N-1:0]         k_running;
  logic signed [9:0]    offset;
  logic signed [N+13:0] residue;
  logic                 saturated;

  // RUNNING WORD
  // While the sequencer holds the loop, the modulator sees K = 0, so the
  // divider counts N_int and D holds its word.
  assign k_running = !run ? '0 : calibration ? N'(K_CAL) : k_word;

  retimer_word #(.N(N), .A(A)) word (
    .fb_clk(fb_clk),
    .rst_n(rst_n),
    .nint(nint),
    .k_word(k_running),
    .offset(offset),
    .n(n),
    .d(d),
    .saturated(saturated),
    .residue(residue)
  );

  // OFFSET TABLE
  phase_cal #(.N(N), .A(A)) offsets (
    .fb_clk(fb_clk),
    .rst_n(rst_n),
    .enable(learn && run && k_running != '0),
    .late(late),
    .phase(d[2:0]),
    .residue(residue),
    .saturated(saturated),
    .offset(offset)
  );

endmodule
