// The lock detector alone, with the feedback count driven cycle by cycle.
`timescale 1ns/1ps

module lock_detect_tb;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic late = 1'b0;
  logic [9:0] fb_count = '0;
  logic arm = 1'b0;
  logic [5:0] window = 6'd4;
  logic [9:0] count = 10'd50;
  logic locked, lost, stalled;

  lock_detect dut (.*);

  int failures = 0;
  int checks = 0;
  int losses = 0;

  always #10 ref_clk = !ref_clk;
  bit stall_seen = 1'b0;
  always @(posedge lost) losses++;

  // The detector's own reason, read before the edge that drops lock.
  bit by_sign = 1'b0;
  always @(posedge ref_clk) if (locked) by_sign = dut.slipping;
  always @(posedge stalled) stall_seen = 1'b1;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) failures++;
    $display("check %s %s", condition ? "ok" : "FAIL", what);
  endtask

  // One reference cycle with the given number of feedback edges and sign,
  // which the sampler gives just after the reference edge.
  task automatic cycle(input int edges, input bit sign);
    @(posedge ref_clk);
    #1;
    fb_count = fb_count + 10'(edges);
    late = sign;
  endtask

  // 32 cycles of one edge each, with total - 32 (one or two) edges added
  // or taken evenly, so that every 32-cycle window holds total edges.
  task automatic window_of(input int total);
    int difference, spacing;
    difference = total - 32;
    spacing = difference == 0 ? 64 : 32 / (difference < 0 ? -difference : difference);
    for (int i = 0; i < 32; i++)
      cycle(1 + ((i + 1) % spacing == 0 ? (difference > 0 ? 1 : -1) : 0), 1'(i));
  endtask

  task automatic relock();
    arm = 1'b0;
    cycle(1, 0);
    arm = 1'b1;
    for (int i = 0; i < 200 && !locked; i++) cycle(1, 1'(i));
  endtask

  // A ring off by the given fraction: its edges and the sign of its phase
  // error, which holds for half a slip period at a time.
  real slip_phase, fb_cycles;
  task automatic slipping_cycle(input real slip);
    int edges_before;
    edges_before = int'($floor(fb_cycles));
    fb_cycles = fb_cycles + 1.0 + slip;
    slip_phase = slip_phase + slip;
    slip_phase = slip_phase - $floor(slip_phase);
    cycle(int'($floor(fb_cycles)) - edges_before, slip_phase >= 0.5);
  endtask

  // A sampler that moves at the retimed edge, 0.3 ns before the reference
  // edge when that edge is early and 0.3 ns after it when late.
  task automatic edge_cycle(input bit late_edge);
    @(negedge ref_clk);
    #(late_edge ? 10.3 : 9.7);
    late = late_edge;
    fb_count = fb_count + 10'd1;
  endtask

  // The sign that the requantizer residue gives in lock: second-order
  // shaped noise with a static offset, so one sign leads but flips often.
  real noise [3] = '{0.0, 0.0, 0.0};
  task automatic residue_cycle();
    noise[2] = noise[1];
    noise[1] = noise[0];
    noise[0] = real'($urandom % 1024) / 1024.0 - 0.5;
    cycle(1, noise[0] - 2.0 * noise[1] + noise[2] + 0.2 > 0.0);
  endtask

  real slips [6] = '{-0.01, -0.015, -0.02, -0.03, 0.015, 0.03};

  initial begin
    int cycles_to_lock;
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;

    // LOCK FROM THE SIGN
    arm = 1'b1;
    for (int i = 0; i < 30; i++) cycle(1, 1'(i));
    for (int i = 0; i < 6; i++) cycle(1, 1'b1);       // a run of 6 > window 4
    cycles_to_lock = 0;
    while (!locked && cycles_to_lock < 200) begin
      cycle(1, 1'(cycles_to_lock));
      cycles_to_lock++;
    end
    check(locked, "lock after a run of alternating signs");
    check(cycles_to_lock >= 48 && cycles_to_lock <= 56,
          $sformatf("the long run restarted the count (%0d cycles to lock)", cycles_to_lock));

    // WATCHDOG
    for (int total = 31; total <= 33; total++) window_of(total);
    check(locked && losses == 0, "31, 32 and 33 edges a window keep lock");
    window_of(34);
    window_of(34);
    check(!locked && losses == 1, "34 edges in a window: lost");
    relock();
    window_of(30);
    window_of(30);
    check(!locked && losses == 2, "30 edges in a window: lost");

    // STALL
    relock();
    stall_seen = 1'b0;
    for (int i = 0; i < 3; i++) cycle(0, 1'(i));
    cycle(4, 0);
    check(!stall_seen, "three cycles without an edge are no stall");
    losses = 0;
    relock();
    for (int i = 0; i < 6; i++) cycle(0, 1'(i));
    check(!locked && losses == 1 && stalled, "no edge for four cycles: lost, stalled");
    arm = 1'b0;
    cycle(1, 0);
    check(!locked, "disarmed");

    // SAMPLER AT THE REFERENCE EDGE
    window = 6'd4;
    count = 10'd50;
    arm = 1'b0;
    edge_cycle(1'b0);
    arm = 1'b1;
    for (int i = 0; i < 200 && !locked; i++) edge_cycle(1'(i));
    check(locked, "edges alternately just early and just late give lock");

    // SIGN HELD BEYOND THE WINDOW
    window = 6'd8;
    count = 10'd128;
    relock();
    losses = 0;
    for (int i = 0; i < 20000; i++) residue_cycle();
    check(locked && losses == 0, "residue-like signs for 20000 cycles keep lock");
    for (int i = 0; i < 50000; i++) cycle(1, 1'($urandom));
    check(locked && losses == 0, "random signs for 50000 cycles keep lock");

    // The residue sitting on one side at a slow-ramp word: runs of 29 with
    // single flips, and the edge count reading one short now and then.
    losses = 0;
    for (int i = 0; i < 5000; i++) begin
      bit flip;
      flip = i % 30 == 29;
      cycle(i % 50 == 20 ? 0 : i % 50 == 30 ? 2 : 1, !flip);
    end
    check(locked && losses == 0 && dut.outside > count - 10,
          $sformatf("one-sided sign without a frequency error keeps lock (%0d losses, balance %0d)", losses,
                    dut.outside));

    foreach (slips[j]) begin
      int cycles_to_loss;
      relock();
      losses = 0;
      slip_phase = 0.0;
      fb_cycles = 0.0;
      cycles_to_loss = 0;
      while (locked && cycles_to_loss < 1000) begin
        slipping_cycle(slips[j]);
        cycles_to_loss++;
      end
      check(!locked && losses == 1 && by_sign && cycles_to_loss <= 400,
            $sformatf("ring %.1f%% off: lost by the sign after %0d cycles (%0d losses, by sign %0d)",
                      slips[j] * 100.0, cycles_to_loss, losses, by_sign));
    end

    $display("case lock_detect checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
