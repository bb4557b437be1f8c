class LoopFilter;
  real r1, c1, c2, r3, c3;
  real r_hold;
  real v_mid;

  function new(ModelParams p);
    r1 = p.get("filter.r1_ohm");
    c1 = p.get("filter.c1_f");
    c2 = p.get("filter.c2_f");
    r3 = p.get("filter.r3_ohm");
    c3 = p.get("filter.c3_f");
    r_hold = p.get("filter.r_hold_ohm");
    v_mid = p.get("filter.v_mid_v");
  endfunction

  // NODE EQUATIONS
  //   C1 dv1/dt = (v2 - v1)/R1 + hold (V_mid - v1)/R_hold
  //   C2 dv2/dt = i_pump - (v2 - v1)/R1 - (v2 - v3)/R3
  //   C3 dv3/dt = (v2 - v3)/R3
  function void stamp(StateSpace s, real i_pump, bit hold);
    s.a[V1][V1] = -1.0 / (r1 * c1);
    s.a[V1][V2] = 1.0 / (r1 * c1);
    s.a[V1][ONE] = 0.0;
    if (hold) begin
      s.a[V1][V1] -= 1.0 / (r_hold * c1);
      s.a[V1][ONE] = v_mid / (r_hold * c1);
    end

    s.a[V2][V1] = 1.0 / (r1 * c2);
    s.a[V2][V2] = -1.0 / (r1 * c2) - 1.0 / (r3 * c2);
    s.a[V2][V3] = 1.0 / (r3 * c2);
    s.a[V2][ONE] = i_pump / c2;

    s.a[V3][V2] = 1.0 / (r3 * c3);
    s.a[V3][V3] = -1.0 / (r3 * c3);
  endfunction
endclass
