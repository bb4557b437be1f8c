// Register file on ref_clk, with NINT and FRAC in shadow registers checked as a whole at commit.
`timescale 1ns/1ps

module registers #(
  parameter int N = 20,
  parameter int A = 3,
  parameter int NINT_RESET = 12
) (
  input  logic         ref_clk,
  input  logic         rst_n,

  input  logic [2:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,

  input  logic         locked,
  input  logic         cal_done,
  input  logic         cal_fail,
  input  logic         lost,              // one cycle
  input  logic         word_pending,
  input  logic [3:0]   band_used,
  input  logic [5:0]   trim_used,

  output logic         enable,
  output logic         calibrate,         // one cycle
  output logic         auto_recal,
  output logic         manual,
  output logic [3:0]   band_manual,
  output logic [5:0]   trim_manual,
  output logic [5:0]   lock_window,
  output logic [9:0]   lock_count,
  output logic         accept,            // one cycle
  output logic [4:0]   nint,              // accepted word
  output logic [N-1:0] k_word
);

  localparam logic [2:0] CTRL = 3'd0, NINT = 3'd1, FRAC_LOW = 3'd2, FRAC_HIGH = 3'd3,
                         BAND = 3'd4, TRIM = 3'd5, STATUS = 3'd6, LOCKCFG = 3'd7;
  localparam logic [N-1:0] MODULUS = N'((longint'(1) << N) - longint'(A));

  logic [4:0]   shadow_nint;
  logic [N-1:0] shadow_k;
  logic         config_error;
  logic         lost_lock;
  logic         commit, word_valid;

  // COMMIT CHECK
  assign commit = reg_we && reg_addr == CTRL && reg_wdata[4];
  assign word_valid = shadow_nint >= 5'd10 && shadow_nint <= 5'd16
                   && !(shadow_nint == 5'd16 && shadow_k != '0)
                   && shadow_k < MODULUS;

  // WRITES
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      calibrate <= 1'b0;
      auto_recal <= 1'b0;
      manual <= 1'b0;
      shadow_nint <= 5'(NINT_RESET);
      shadow_k <= '0;
      band_manual <= 4'd8;
      trim_manual <= 6'd24;
      lock_window <= 6'd8;
      lock_count <= 10'd128;
      accept <= 1'b0;
      nint <= 5'(NINT_RESET);
      k_word <= '0;
      config_error <= 1'b0;
      lost_lock <= 1'b0;
    end else begin
      calibrate <= 1'b0;
      accept <= 1'b0;
      if (lost) lost_lock <= 1'b1;

      if (reg_we)
        case (reg_addr)
          CTRL:
            if (!commit) begin
              enable <= reg_wdata[0];
              calibrate <= reg_wdata[1];
              auto_recal <= reg_wdata[2];
              manual <= reg_wdata[3];
            end
          NINT: shadow_nint <= reg_wdata[4:0];
          FRAC_LOW: shadow_k[15:0] <= reg_wdata;
          FRAC_HIGH: shadow_k[N-1:16] <= reg_wdata[N-17:0];
          BAND: band_manual <= reg_wdata[3:0];
          TRIM:
            if (reg_wdata[5:0] == '0) config_error <= 1'b1;
            else trim_manual <= reg_wdata[5:0];
          STATUS: begin
            if (reg_wdata[3]) config_error <= 1'b0;
            if (reg_wdata[4] && !lost) lost_lock <= 1'b0;
          end
          LOCKCFG: begin
            lock_window <= reg_wdata[5:0];
            lock_count <= reg_wdata[15:6];
          end
        endcase

      // A commit is a strobe that keeps enable, auto_recal and manual. A
      // refused word leaves the accepted one as it was and starts no
      // calibration either.
      if (commit) begin
        if (word_valid) begin
          nint <= shadow_nint;
          k_word <= shadow_k;
          accept <= 1'b1;
          calibrate <= reg_wdata[1];
          config_error <= 1'b0;
        end else begin
          config_error <= 1'b1;
        end
      end
    end

  // READS
  logic [15:0] k_low, k_high;

  assign k_low = shadow_k[15:0];
  assign k_high = 16'(shadow_k[N-1:16]);

  always_comb
    case (reg_addr)
      CTRL: reg_rdata = {12'd0, manual, auto_recal, 1'b0, enable};
      NINT: reg_rdata = {11'd0, shadow_nint};
      FRAC_LOW: reg_rdata = k_low;
      FRAC_HIGH: reg_rdata = k_high;
      BAND: reg_rdata = {12'd0, band_used};
      TRIM: reg_rdata = {10'd0, trim_used};
      STATUS: reg_rdata = {10'd0, word_pending, lost_lock, config_error, cal_fail, cal_done, locked};
      LOCKCFG: reg_rdata = {lock_count, lock_window};
    endcase

endmodule
