// Word source for the divider bench, standing in for the logic on fb_clk.
`timescale 1ns / 1ps

module divider_words (
    input  logic       fb_clk,
    output logic [4:0] n,
    output logic [5:0] d
);

  localparam int WARMUP = 6;         // cycles the post script skips
  localparam int SWEEP = 2 * 25;     // moduli 7 to 31, two cycles each
  localparam int MODULATOR = 16;     // NINT = 16, y = -3 and +4 in turn
  localparam int CYCLES = WARMUP + SWEEP + MODULATOR;

  int modulus[CYCLES + 4];
  int offset[CYCLES + 4];
  int edge_count;

  // PROGRAM
  // The warm-up passes through every range, so each cell leaves its power-up state.
  initial begin
    for (int i = 0; i < CYCLES + 4; i++) begin
      if (i < WARMUP) begin
        case (i)
          0: modulus[i] = 31;
          1: modulus[i] = 20;
          2: modulus[i] = 9;
          3: modulus[i] = 6;
          4: modulus[i] = 13;
          default: modulus[i] = 24;
        endcase
        offset[i] = (i * 29 + 4) % 36;
      end else if (i < WARMUP + SWEEP) begin
        modulus[i] = 7 + (i - WARMUP) / 2;
        offset[i] = (i - WARMUP) % 36;
      end else begin
        modulus[i] = ((i - WARMUP - SWEEP) % 2 == 0) ? 13 : 20;
        offset[i] = ((i - WARMUP - SWEEP) % 2 == 0) ? 4 : 28;
      end
    end
    edge_count = 0;
    n = 5'(modulus[1]);
    d = 6'(offset[0]);
  end

  // OUTPUT
  // After edge j the logic drives the modulus of cycle j + 2 and the offset of edge j + 1.
  // The clock-to-output delay alternates between 0.3 ns and 1.3 ns, the fast and slow ends
  // of the logic, so both are seen at every corner.
  always @(posedge fb_clk) begin
    edge_count <= edge_count + 1;
    if (edge_count % 2 == 0) begin
      n <= #0.3 5'(modulus[(edge_count + 2) % (CYCLES + 4)]);
      d <= #0.3 6'(offset[(edge_count + 1) % (CYCLES + 4)]);
    end else begin
      n <= #1.3 5'(modulus[(edge_count + 2) % (CYCLES + 4)]);
      d <= #1.3 6'(offset[(edge_count + 1) % (CYCLES + 4)]);
    end
  end

endmodule
