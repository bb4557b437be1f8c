// The tap table alone: a stimulus file edge by edge, or a closed loop with modelled tap errors.
`timescale 1ns/1ps

module phase_cal_tb;

  logic fb_clk = 1'b0;
  logic rst_n = 1'b1;
  logic learn = 1'b0;
  logic coarse = 1'b0;
  logic late = 1'b0;
  logic [2:0] tap = '0;
  logic signed [33:0] residue = '0;
  logic usable = 1'b0;
  logic [7:0][9:0] preset = '0;
  logic signed [7:0] level [8];

  phase_cal #(.N(20), .A(3)) dut (.*);

  task automatic clock();
    #5 fb_clk = 1'b1;
    #5 fb_clk = 1'b0;
  endtask

  task automatic print_table();
    $write("edge");
    for (int i = 0; i < 8; i++) $write(" %0d", dut.entry[i]);
    $write(" %0d %0d\n", dut.common, dut.centre);
  endtask

  // Tap errors in 1/1024 period, a sine of 10 steps and a step of 3 on taps 4 to 7.
  function automatic real tap_error(input int p);
    return 10.0 * $sin(2.0 * 3.14159265358979 * p / 8.0 + 0.4) + (p >= 4 ? 3.0 : -3.0);
  endfunction

  initial begin
    string stimulus;
    int file, edges, seed, weight_zero;
    int stim_learn, stim_coarse, stim_late, stim_tap, stim_usable;
    longint stim_residue;
    real bias, noise, spread, errors, realized, reach;
    bit sampled;

    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;

    // STIMULUS FILE
    // Each line: learn, coarse, late, tap, residue and usable for one edge.
    if ($value$plusargs("stimulus=%s", stimulus)) begin
      file = $fopen(stimulus, "r");
      if (file == 0) begin
        $display("no stimulus %s", stimulus);
        $finish;
      end
      while ($fscanf(file, "%d %d %d %d %d %d\n", stim_learn, stim_coarse, stim_late, stim_tap,
                     stim_residue, stim_usable) == 6) begin
        learn = 1'(stim_learn);
        coarse = 1'(stim_coarse);
        late = 1'(stim_late);
        tap = 3'(stim_tap);
        residue = 34'(stim_residue);
        usable = 1'(stim_usable);
        clock();
        print_table();
      end
      $display("done");
      $finish;
    end

    // CLOSED LOOP
    // The sampler sees the tap error of the word it follows less that
    // tap's level, plus the word's realized error, a common bias and
    // uniform noise, and reports late when the sum is positive. The
    // realized error must spread beyond the gate, or the gate's centre
    // meets no restoring sign.
    if (!$value$plusargs("edges=%d", edges)) edges = 40000;
    if (!$value$plusargs("bias=%f", bias)) bias = 0.0;
    if (!$value$plusargs("noise=%f", spread)) spread = 20.0;
    if (!$value$plusargs("realized=%f", reach)) reach = 4.5;
    if (!$value$plusargs("errors=%f", errors)) errors = 1.0;
    if (!$value$plusargs("weight=%d", weight_zero)) weight_zero = 1;
    coarse = $test$plusargs("coarse");
    seed = 17;
    learn = 1'b1;
    usable = 1'b1;
    residue = '0;
    sampled = 1'b0;
    for (int j = 0; j < edges; j++) begin
      int draw;
      draw = $urandom(seed) % (7 + weight_zero);
      tap = draw < weight_zero ? 3'd0 : 3'(draw - weight_zero + 1);
      late = sampled;
      #1;
      realized = reach * (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;
      residue = 34'($rtoi(realized * real'(dut.MODULUS)));
      noise = spread * (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;
      sampled = errors * tap_error(tap) - real'(level[tap]) + realized + bias + noise > 0.0;
      clock();
    end
    for (int i = 0; i < 8; i++)
      $display("tap %0d error %0.3f level %0d", i, errors * tap_error(i), level[i]);
    $display("centre %0d", dut.centre);
    $display("sum %0d", dut.entry[0] + dut.entry[1] + dut.entry[2] + dut.entry[3] + dut.entry[4]
                        + dut.entry[5] + dut.entry[6] + dut.entry[7]);
    $display("done");
    $finish;
  end

endmodule
