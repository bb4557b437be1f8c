class Plant;
  StateSpace s;
  LoopFilter filter;
  Regulator regulator;
  Ring ring;
  real theta;                   // ring periods, tap 0 rises at every integer
  real cached_dt;               // interval of the last propagation, while the input holds

  function new(ModelParams p);
    s = new();
    filter = new(p);
    regulator = new(p);
    ring = new(p);
    cached_dt = -1.0;
    regulator.stamp(s);
    filter.stamp(s, 0.0, 1'b0);
  endfunction

  function void preset(real v_ctrl, real phase);
    s.x[V1] = v_ctrl;
    s.x[V2] = v_ctrl;
    s.x[V3] = v_ctrl;
    s.x[VREG] = regulator.gain * v_ctrl;
    s.x[Q] = 0.0;
    theta = phase;
    cached_dt = -1.0;
  endfunction

  // The pump sources no current once V_ctrl reaches the top of its range.
  // The check is made at each event, so the pump node can pass the top by
  // up to Icp R1 within one pulse, where the ring's frequency is flat.
  function void drive(real i_pump, bit hold);
    if (i_pump > 0.0 && v_ctrl() >= ring.v_ctrl_max) i_pump = 0.0;
    filter.stamp(s, i_pump, hold);
    cached_dt = -1.0;
  endfunction

  function real v_ctrl();
    return s.x[V2];
  endfunction

  function real frequency();
    return ring.frequency(s.x[VREG]);
  endfunction

  function real phase_after(real dt);
    if (dt != cached_dt) begin
      s.propagate(dt);
      cached_dt = dt;
    end
    return theta + ring.phase_gain(dt, s.y[Q]);
  endfunction

  function void advance(real dt);
    if (dt <= 0.0) return;
    theta = phase_after(dt);
    s.x = s.y;
    s.x[Q] = 0.0;
    cached_dt = -1.0;
  endfunction

  // Time from now at which theta reaches target, inside (0, limit], by Newton
  // steps on the exact phase.
  function real crossing(real target, real limit);
    real dt, phase, step;
    dt = (target - theta) / frequency();
    if (dt > limit) dt = limit;
    if (dt < 0.0) dt = 0.0;
    for (int i = 0; i < 20; i++) begin
      phase = phase_after(dt);
      step = (target - phase) / ring.frequency(s.y[VREG]);
      dt += step;
      if (dt > limit) dt = limit;
      if (dt < 0.0) dt = 0.0;
      if (step < 1e-17 && step > -1e-17) break;
    end
    return dt;
  endfunction
endclass
