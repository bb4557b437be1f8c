// Handshake that carries an accepted NINT and K from ref_clk to fb_clk as one word.
`timescale 1ns/1ps

module word_crossing #(
  parameter int N = 20,
  parameter int NINT_RESET = 12
) (
  input  logic         ref_clk,
  input  logic         ref_rst_n,
  input  logic         accept,            // one ref_clk cycle
  input  logic [4:0]   nint,
  input  logic [N-1:0] k_word,
  output logic         pending,

  input  logic         fb_clk,
  input  logic         fb_rst_n,
  output logic [4:0]   fb_nint,
  output logic [N-1:0] fb_k_word
);

  logic [4:0]   staged_nint, sent_nint;
  logic [N-1:0] staged_k, sent_k;
  logic         staged;
  logic         request, acknowledge, acknowledge_synced;
  logic         request_synced;
  logic         busy;

  assign busy = request != acknowledge_synced;
  assign pending = staged || busy;

  // REFERENCE SIDE
  // The sent word stays still until the acknowledge returns. A commit made
  // meanwhile waits in the stage, and a later one replaces it.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      staged_nint <= 5'(NINT_RESET);
      staged_k <= '0;
      staged <= 1'b0;
      sent_nint <= 5'(NINT_RESET);
      sent_k <= '0;
      request <= 1'b0;
    end else if (accept) begin
      staged_nint <= nint;
      staged_k <= k_word;
      staged <= 1'b1;
    end else if (staged && !busy) begin
      sent_nint <= staged_nint;
      sent_k <= staged_k;
      request <= !request;
      staged <= 1'b0;
    end

  sync_bit acknowledge_sync (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .level(acknowledge),
    .synced(acknowledge_synced)
  );

  // FEEDBACK SIDE
  // The whole word is taken on the one edge that sees the new request.
  sync_bit request_sync (
    .clk(fb_clk),
    .rst_n(fb_rst_n),
    .level(request),
    .synced(request_synced)
  );

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_nint <= 5'(NINT_RESET);
      fb_k_word <= '0;
      acknowledge <= 1'b0;
    end else if (request_synced != acknowledge) begin
      fb_nint <= sent_nint;
      fb_k_word <= sent_k;
      acknowledge <= request_synced;
    end

endmodule
