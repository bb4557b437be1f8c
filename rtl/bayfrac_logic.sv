// Bayfrac logic: registers, sequencer and lock detector on ref_clk, the fraction path on fb_clk.
`timescale 1ns/1ps

module bayfrac_logic #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int NINT_RESET = 12
) (
  // REFERENCE DOMAIN
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        lock,

  // ANALOG CONTROLS
  output logic [3:0]  band,
  output logic [5:0]  trim,
  output logic        hold,
  output logic        force_up,
  output logic        force_down,

  // FEEDBACK DOMAIN
  input  logic        fb_clk,
  input  logic        late,
  output logic [4:0]  n,
  output logic [5:0]  d
);

  localparam int COUNT_WIDTH = 10;

  logic ref_rst_n, fb_rst_n;
  logic enable, calibrate, auto_recal, manual;
  logic [3:0] band_manual;
  logic [5:0] trim_manual, trim_code;
  logic [5:0] lock_window;
  logic [9:0] lock_count;
  logic accept, word_pending;
  logic [4:0] nint, fb_nint;
  logic [N-1:0] k_word, fb_k_word;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic stalled, locked, lost, arm;
  logic run, calibration, learn, coarse;
  logic fb_run, fb_calibration, fb_learn, fb_coarse;
  logic cal_done, cal_fail;

  // RESETS
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .domain_rst_n(ref_rst_n));
  reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .domain_rst_n(fb_rst_n));

  // REGISTERS
  registers #(.N(N), .A(A), .NINT_RESET(NINT_RESET)) register_file (
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .locked(lock),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .lost(lost),
    .word_pending(word_pending),
    .band_used(band),
    .trim_used(trim_code),
    .enable(enable),
    .calibrate(calibrate),
    .auto_recal(auto_recal),
    .manual(manual),
    .band_manual(band_manual),
    .trim_manual(trim_manual),
    .lock_window(lock_window),
    .lock_count(lock_count),
    .accept(accept),
    .nint(nint),
    .k_word(k_word)
  );

  word_crossing #(.N(N), .NINT_RESET(NINT_RESET)) crossing (
    .ref_clk(ref_clk),
    .ref_rst_n(ref_rst_n),
    .accept(accept),
    .nint(nint),
    .k_word(k_word),
    .pending(word_pending),
    .fb_clk(fb_clk),
    .fb_rst_n(fb_rst_n),
    .fb_nint(fb_nint),
    .fb_k_word(fb_k_word)
  );

  // FEEDBACK COUNT AND LOCK
  edge_counter #(.WIDTH(COUNT_WIDTH)) counter (
    .fb_clk(fb_clk),
    .fb_rst_n(fb_rst_n),
    .ref_clk(ref_clk),
    .ref_rst_n(ref_rst_n),
    .count(fb_count)
  );

  lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) detector (
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .late(late),
    .fb_count(fb_count),
    .arm(arm),
    .window(lock_window),
    .count(lock_count),
    .locked(locked),
    .lost(lost),
    .stalled(stalled)
  );

  // SEQUENCER
  sequencer #(.N(N), .A(A), .COUNT_WIDTH(COUNT_WIDTH)) control (
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(enable),
    .calibrate(calibrate),
    .auto_recal(auto_recal),
    .manual(manual),
    .band_manual(band_manual),
    .trim_manual(trim_manual),
    .nint(nint),
    .k_word(k_word),
    .fb_count(fb_count),
    .stalled(stalled),
    .locked(locked),
    .lost(lost),
    .band(band),
    .trim(trim),
    .trim_code(trim_code),
    .hold(hold),
    .force_up(force_up),
    .force_down(force_down),
    .run(run),
    .calibration(calibration),
    .learn(learn),
    .coarse(coarse),
    .arm(arm),
    .lock(lock),
    .cal_done(cal_done),
    .cal_fail(cal_fail)
  );

  // FRACTION PATH
  sync_bit run_sync (.clk(fb_clk), .rst_n(fb_rst_n), .level(run), .synced(fb_run));
  sync_bit calibration_sync (.clk(fb_clk), .rst_n(fb_rst_n), .level(calibration), .synced(fb_calibration));
  sync_bit learn_sync (.clk(fb_clk), .rst_n(fb_rst_n), .level(learn), .synced(fb_learn));
  sync_bit coarse_sync (.clk(fb_clk), .rst_n(fb_rst_n), .level(coarse), .synced(fb_coarse));

  fraction_path #(.N(N), .A(A)) fraction (
    .fb_clk(fb_clk),
    .rst_n(fb_rst_n),
    .nint(fb_nint),
    .k_word(fb_k_word),
    .run(fb_run),
    .calibration(fb_calibration),
    .learn(fb_learn),
    .coarse(fb_coarse),
    .late(late),
    .table_preset('0),
    .n(n),
    .d(d)
  );

endmodule
