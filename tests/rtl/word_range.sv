// The fraction path at one word, with the lowest and highest retimer word it drives.
`timescale 1ns/1ps

module word_range (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [19:0]  k_word,
  output logic [5:0]   lowest,
  output logic [5:0]   highest,
  output logic [31:0]  saturations
);

  logic [4:0] n;
  logic [5:0] d;

  fraction_path #(.N(20), .A(3)) chain (
    .fb_clk(clk),
    .rst_n(rst_n),
    .nint(5'd12),
    .k_word(k_word),
    .run(1'b1),
    .calibration(1'b0),
    .learn(1'b0),
    .coarse(1'b0),
    .late(1'b0),
    .table_preset('0),
    .n(n),
    .d(d)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lowest <= 6'd63;
      highest <= '0;
      saturations <= '0;
    end else begin
      if (d < lowest) lowest <= d;
      if (d > highest) highest <= d;
      if (chain.saturated) saturations <= saturations + 32'd1;
    end

  wire unused = &{1'b0, n};

endmodule
