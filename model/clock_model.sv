module clock_model
  import model_pkg::*;
();
  timeunit 1ps;
  timeprecision 1fs;

  // first rising edge, period and high time
  real first_edge_ps [CLOCKS];
  real cycle_ui [CLOCKS];
  real high_ui [CLOCKS];
  bit jittered [CLOCKS];

  // next edge of each clock, placed from its last edge as a wait in its own process would place it
  longint next_fs [CLOCKS];
  bit next_rising [CLOCKS];
  longint cycle [CLOCKS];
  longint unsigned state [CLOCKS];

  // peak-to-peak jitter, every forwarded edge
  function automatic real jitter_ps(longint unsigned random_state);
    return options.jitter_ps * (uniform(random_state) - 0.5);
  endfunction

  function automatic longint slot_fs(longint now_fs, real t_ps);
    real now_ps;
    now_ps = real'(now_fs) / 1000.0;
    if (t_ps > now_ps + TIME_RESOLUTION_PS) return now_fs + longint'(1000.0 * (t_ps - now_ps));
    return now_fs;
  endfunction

  function automatic longint place_fs(clock_e clock, longint now_fs);
    real edge_ps;
    edge_ps = first_edge_ps[clock] + cycle[clock] * cycle_ui[clock] * params.ui_ps;
    if (!next_rising[clock]) edge_ps = edge_ps + high_ui[clock] * params.ui_ps;
    if (jittered[clock]) begin
      state[clock] = random_step(state[clock]);
      edge_ps = edge_ps + jitter_ps(state[clock]);
    end
    return slot_fs(now_fs, edge_ps);
  endfunction

  function automatic void start();
    first_edge_ps = '{timing.tx_edge0_ps, params.rx_clk_ps, params.rx_clkb_ps, timing.strobe_edge0_ps};
    cycle_ui = '{8.0, 2.0, 2.0, 8.0};
    high_ui = '{4.0, 1.0, 1.0, 4.0};
    jittered = '{1'b0, 1'b1, 1'b1, 1'b1};
    state = '{64'd0, 64'd3 * options.jitter_seed, 64'd3 * options.jitter_seed + 1, 64'd3 * options.jitter_seed + 2};
    for (int clock = 0; clock < CLOCKS; clock++) begin
      cycle[clock] = 0;
      next_rising[clock] = 1'b1;
      next_fs[clock] = place_fs(clock_e'(clock), 0);
    end
  endfunction

  function automatic void advance(clock_e clock);
    if (!next_rising[clock]) cycle[clock]++;
    next_rising[clock] = !next_rising[clock];
    next_fs[clock] = place_fs(clock, next_fs[clock]);
  endfunction

endmodule
