class Pfd;
  real reset_delay;             // up and down overlap
  real sampler_offset;          // feedback must lag by this much to read late
  real period;

  bit  up;
  bit  down;
  bit  reset_pending;
  real reset_time;
  real last_reference;

  function new(ModelParams p);
    reset_delay = p.get("pump.reset_delay_s");
    sampler_offset = p.get("pump.sampler_offset_s");
    period = 1.0 / p.get("f_ref_hz");
    last_reference = -1.0;
  endfunction

  function void reference_edge(real t);
    last_reference = t;
    if (reset_pending) return;
    up = 1'b1;
    arm(t);
  endfunction

  // Returns the early/late sample: the reference is high for half a period
  // after its edge, so a feedback edge inside that half is late.
  function bit feedback_edge(real t);
    real lag;
    lag = t - sampler_offset - last_reference;
    if (!reset_pending) begin
      down = 1'b1;
      arm(t);
    end
    return last_reference >= 0.0 && lag >= 0.0 && lag < 0.5 * period;
  endfunction

  function void arm(real t);
    if (up && down) begin
      reset_pending = 1'b1;
      reset_time = t + reset_delay;
    end
  endfunction

  function void reset();
    up = 1'b0;
    down = 1'b0;
    reset_pending = 1'b0;
  endfunction
endclass
