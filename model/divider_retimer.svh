class DividerRetimer;
  real divider_latency;         // fb_clk after the tap-0 edge that ends the count
  real retimer_latency;         // besides D
  real skew [8];
  real tap_error [8];

  function new(ModelParams p, Ring ring);
    divider_latency = p.get("divider.latency_s");
    retimer_latency = p.get("retimer.latency_s");
    for (int i = 0; i < 8; i++) begin
      skew[i] = p.get($sformatf("retimer.skew_s.%0d", i));
      tap_error[i] = ring.tap_error[i];
    end
  endfunction

  // Divider edge j ends at P_(j+1) = P_j + n_j tap-0 periods. The retimed
  // edge is the ring's own threshold P_j + D_j/8, taken from tap D_j mod 8.
  function real retimed_phase(real start, int d);
    return start + d / 8.0;
  endfunction

  function real retimed_delay(int d);
    return retimer_latency + tap_error[d % 8] + skew[d % 8];
  endfunction
endclass
