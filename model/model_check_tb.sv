module model_check_tb;
  import model_pkg::*;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int BITS = 16;
  // bit 2 sends 1010, bits 5, 10 and 14 PRBS7 after settle, bit 12's even DAC steps; no two are neighbours
  localparam int SWING_BIT = 2;
  localparam int CENTRE_BIT = 5;
  localparam int OFF_BIT = 10;
  localparam int DAC_BIT = 12;
  localparam int EDGE_BIT = 14;
  // sampling instants either side of the data crossings
  localparam real BEFORE_CROSSING_PS = -2.0;
  localparam real AFTER_CROSSING_PS = 3.5;
  // slicer clock against its deskew table
  localparam real CLOCK_TOLERANCE_PS = 0.01;
  localparam int POSITION = 1;
  localparam real SETTLE_END_PS = 2000.0;
  localparam real CHECK_START_PS = 4000.0;
  localparam real DAC_STEP_PS = 1000.0;
  localparam real CLOCK_STOP_PS = 13000.0;
  localparam real END_PS = 15000.0;

  logic                  enable;
  logic                  tx_clk;
  logic [BITS-1:0][7:0]  tx_bits;
  logic [BITS-1:0][5:0]  tx_en;
  logic                  fwd_en;
  logic                  settle;
  logic [BITS-1:0][6:0]  vref_even;
  logic [BITS-1:0][6:0]  vref_odd;
  logic [BITS-1:0][5:0]  deskew_even;
  logic [BITS-1:0][5:0]  deskew_odd;
  logic [BITS-1:0]       strobe_sel;
  logic                  rx_clk;
  logic [BITS-1:0][7:0]  rx_q;

  group_model #(.BITS(BITS), .EVERY_STEP(1'b1)) u_group (
    .enable_i(enable),
    .tx_clk_o(tx_clk),
    .tx_bits_i(tx_bits),
    .tx_en_i(tx_en),
    .fwd_en_i(fwd_en),
    .settle_i(settle),
    .vref_even_i(vref_even),
    .vref_odd_i(vref_odd),
    .deskew_even_i(deskew_even),
    .deskew_odd_i(deskew_odd),
    .strobe_sel_i(strobe_sel),
    .rx_clk_o(rx_clk),
    .rx_q_o(rx_q)
  );

  int passed;
  int failed;

  function automatic void report(string name, bit ok, string detail);
    $display("model_check: %s %s: %s", ok ? "pass" : "FAIL", name, detail);
    if (ok) passed++;
    else failed++;
  endfunction

  function automatic real wrap_ps(real t_ps, real period_ps);
    return t_ps - period_ps * $floor(t_ps / period_ps + 0.5);
  endfunction

  function automatic real crossing0_ps();
    return params.tx_b0_ps + 2.0 * params.ui_ps * options.tx_phase;
  endfunction

  // deskew code nearest target_ps, modulo period_ps
  function automatic int nearest_code(real delays_ps [DESKEW_CODES], real clock_ps, real target_ps, real period_ps);
    int best;
    best = 0;
    for (int code = 1; code < DESKEW_CODES; code++)
      if (magnitude(wrap_ps(clock_ps + delays_ps[code] + params.slicer_delay_ps - target_ps, period_ps))
          < magnitude(wrap_ps(clock_ps + delays_ps[best] + params.slicer_delay_ps - target_ps, period_ps)))
        best = code;
    return best;
  endfunction

  function automatic int dac_code(real v_v);
    int best;
    best = 0;
    for (int code = 1; code < DAC_CODES; code++)
      if (magnitude(params.dac_v[code] - v_v) < magnitude(params.dac_v[best] - v_v)) best = code;
    return best;
  endfunction

  // transmit, 1010 while settle holds the plates as WAKE sends it, then PRBS7 by slot

  always_ff @(posedge tx_clk) begin : send
    int first;
    first = 8 * int'($floor(($realtime - timing.tx_edge0_ps) / (8.0 * params.ui_ps) + 0.5));
    for (int k = 0; k < 8; k++) begin
      tx_bits[SWING_BIT][k] <= k % 2 == 0;
      tx_bits[CENTRE_BIT][k] <= settle ? k % 2 == 0 : prbs7_bit(first + k);
      tx_bits[OFF_BIT][k] <= settle ? k % 2 == 0 : prbs7_bit(first + k);
      tx_bits[EDGE_BIT][k] <= settle ? k % 2 == 0 : prbs7_bit(first + k);
    end
  end

  // swing and trip crossings of the 1010 bit, crossings on the cubic between steps
  real t_before_ps;
  real v_before_v;
  real slope_before_v_per_ps;
  real v_high_v;
  real v_low_v;
  real swing_sum_v;
  int swing_periods;
  real t_rise_start_ps;
  real rise_sum_ps;
  int rises;
  real period_low_v;
  real period_swing_v;
  int period_index;
  bit period_whole;
  real crossing_errors_ps [$];

  function automatic real cubic_at(real t0_ps, real v0_v, real m0, real t1_ps, real v1_v, real m1, real t_ps);
    real h_ps;
    real s;
    h_ps = t1_ps - t0_ps;
    s = (t_ps - t0_ps) / h_ps;
    return (2.0 * s**3 - 3.0 * s**2 + 1.0) * v0_v + (s**3 - 2.0 * s**2 + s) * h_ps * m0
         + (3.0 * s**2 - 2.0 * s**3) * v1_v + (s**3 - s**2) * h_ps * m1;
  endfunction

  // time at which the cubic between two steps crosses level_v, or -1
  function automatic real crossing_ps(real t0_ps, real v0_v, real m0, real t1_ps, real v1_v, real m1, real level_v);
    real low_ps;
    real high_ps;
    real middle_ps;
    if ((v0_v - level_v) * (v1_v - level_v) >= 0.0) return -1.0;
    low_ps = t0_ps;
    high_ps = t1_ps;
    middle_ps = t0_ps;
    for (int i = 0; i < 40; i++) begin
      middle_ps = (low_ps + high_ps) / 2.0;
      if ((cubic_at(t0_ps, v0_v, m0, t1_ps, v1_v, m1, middle_ps) - level_v) * (v0_v - level_v) > 0.0) low_ps = middle_ps;
      else high_ps = middle_ps;
    end
    return middle_ps;
  endfunction

  initial begin : watch_swing
    real t_ps;
    real v_v;
    real slope_v_per_ps;
    real low_ps;
    real high_ps;
    real middle_ps;
    real expected_ps;
    wait (ready);
    expected = reference_1010(timing.plate_swing_v);
    forever begin
      @(u_group.step);
      t_ps = u_group.t_ps;
      v_v = u_group.u_rx_amp.v_out_v[SWING_BIT];
      slope_v_per_ps = u_group.u_rx_amp.slope_v_per_ps[SWING_BIT];
      if (t_ps > CHECK_START_PS && t_ps < CHECK_START_PS + 3000.0) begin
        // swing over each period, so the baseline drift adds nothing
        if (int'($floor((t_ps - crossing0_ps()) / (2.0 * params.ui_ps))) != period_index) begin
          if (period_whole) begin
            swing_sum_v += v_high_v - v_low_v;
            swing_periods++;
            period_low_v = v_low_v;
            period_swing_v = v_high_v - v_low_v;
          end
          period_whole = period_index >= 0;
          period_index = int'($floor((t_ps - crossing0_ps()) / (2.0 * params.ui_ps)));
          v_high_v = v_v;
          v_low_v = v_v;
        end
        if (v_v > v_high_v) v_high_v = v_v;
        if (v_v < v_low_v) v_low_v = v_v;
        middle_ps = crossing_ps(t_before_ps, v_before_v, slope_before_v_per_ps, t_ps, v_v, slope_v_per_ps,
                                params.amp_trip_v);
        if (middle_ps > 0.0) begin
          expected_ps = crossing0_ps() + params.ui_ps * $floor((middle_ps - crossing0_ps()) / params.ui_ps + 0.5);
          crossing_errors_ps.push_back(middle_ps - expected_ps);
        end
        // rising edges, 20 to 80 % of the last period's levels
        if (v_v > v_before_v && swing_periods > 0) begin
          low_ps = crossing_ps(t_before_ps, v_before_v, slope_before_v_per_ps, t_ps, v_v, slope_v_per_ps,
                               period_low_v + 0.2 * period_swing_v);
          high_ps = crossing_ps(t_before_ps, v_before_v, slope_before_v_per_ps, t_ps, v_v, slope_v_per_ps,
                                period_low_v + 0.8 * period_swing_v);
          if (low_ps > 0.0) t_rise_start_ps = low_ps;
          if (high_ps > 0.0 && high_ps - t_rise_start_ps < params.ui_ps) begin
            rise_sum_ps += high_ps - t_rise_start_ps;
            rises++;
          end
        end
      end
      t_before_ps = t_ps;
      v_before_v = v_v;
      slope_before_v_per_ps = slope_v_per_ps;
    end
  end

  // expected 1010 waveform, fine forward Euler with the segment ramp written out
  typedef struct {
    real swing_v;
    real rise_ps;
  } reference_t;

  function automatic reference_t reference_1010(real swing_v);
    localparam real STEP_PS = 0.005;
    reference_t reference;
    real period_ps;
    real ramp_ps;
    real d_v;
    real x_v;
    real x_next_v;
    real y1_v;
    real y2_v;
    real y2_before_v;
    real high_v;
    real low_v;
    real t_ps;
    real phase_ps;
    real t_low_ps;
    period_ps = 2.0 * params.ui_ps;
    ramp_ps = params.seg_edge_ps / 0.8;
    d_v = -swing_v / 2.0;
    x_v = 0.0;
    y1_v = amp_transfer_v(params.amp_trip_v + d_v);
    y2_v = y1_v;
    high_v = -1.0;
    low_v = 2.0;
    t_low_ps = 0.0;
    reference.rise_ps = 0.0;
    for (t_ps = 0.0; t_ps < 13.0 * period_ps; t_ps += STEP_PS) begin
      phase_ps = t_ps + STEP_PS - period_ps * $floor((t_ps + STEP_PS) / period_ps);
      if (phase_ps < params.ui_ps) x_next_v = swing_v * (phase_ps < ramp_ps ? phase_ps / ramp_ps : 1.0);
      else x_next_v = swing_v * (phase_ps - params.ui_ps < ramp_ps ? 1.0 - (phase_ps - params.ui_ps) / ramp_ps : 0.0);
      d_v += x_next_v - x_v - d_v / params.plate_tau_ps * STEP_PS;
      x_v = x_next_v;
      y2_before_v = y2_v;
      y1_v += (amp_transfer_v(params.amp_trip_v + d_v) - y1_v) / params.amp_pole1_ps * STEP_PS;
      y2_v += (y1_v - y2_v) / params.amp_pole2_ps * STEP_PS;
      if (t_ps > 10.0 * period_ps && t_ps < 12.0 * period_ps) begin
        if (y2_v > high_v) high_v = y2_v;
        if (y2_v < low_v) low_v = y2_v;
      end
      // 20 to 80 % of the last rising edge
      if (t_ps > 12.0 * period_ps) begin
        if (y2_before_v < low_v + 0.2 * (high_v - low_v) && y2_v >= low_v + 0.2 * (high_v - low_v)) t_low_ps = t_ps;
        if (y2_before_v < low_v + 0.8 * (high_v - low_v) && y2_v >= low_v + 0.8 * (high_v - low_v))
          reference.rise_ps = t_ps - t_low_ps;
      end
    end
    reference.swing_v = high_v - low_v;
    return reference;
  endfunction

  reference_t expected;

  // even_indices counts changed bits on the crossing watches
  typedef struct {
    int decisions;
    int errors;
    int even_indices;
    real worst_clock_ps;
  } tally_t;

  tally_t centre_even;
  tally_t centre_odd;
  tally_t off_even;
  tally_t before_crossing;
  tally_t after_crossing;
  // even slicers by forwarded clock edge
  int centre_index [int];
  int off_index [int];
  logic centre_read [int];
  logic off_read [int];

  function automatic int sampled_index(real t_clock_ps);
    return int'($floor((t_clock_ps + params.slicer_delay_ps - crossing0_ps()) / params.ui_ps));
  endfunction

  function automatic int forwarded_edge(real t_clock_ps, logic [5:0] code);
    return int'($floor((t_clock_ps - params.deskew_ps[code] - params.rx_clk_ps) / (2.0 * params.ui_ps) + 0.5));
  endfunction

  typedef logic [$clog2(BITS)-1:0] index_t;

  function automatic real decided_ps(index_t b, bit odd);
    return odd ? u_group.u_slicer_odd.t_decided_ps[b] : u_group.u_slicer_even.t_decided_ps[b];
  endfunction

  // the next decision of a slicer and its clock edge; one that skips an edge counts as an error
  task automatic next_decision(input index_t b, input bit odd, inout real t_clock_ps, output logic decision,
                               output bit skipped);
    real t_last_decided_ps;
    t_last_decided_ps = t_clock_ps;
    do @(u_group.step); while (decided_ps(b, odd) == t_last_decided_ps);
    t_clock_ps = decided_ps(b, odd);
    decision = odd ? u_group.u_slicer_odd.decision[b] : u_group.u_slicer_even.decision[b];
    skipped = t_last_decided_ps > 0.0 && magnitude(t_clock_ps - t_last_decided_ps - 2.0 * params.ui_ps) > 1.0;
  endtask

  // the larger of worst_ps and a slicer clock's distance from its line's table, modulo the clock period
  function automatic real clock_error_ps(real worst_ps, real t_clock_ps, real table_ps);
    real error_ps;
    error_ps = magnitude(wrap_ps(t_clock_ps - table_ps, 2.0 * params.ui_ps));
    return error_ps > worst_ps ? error_ps : worst_ps;
  endfunction

  initial begin : watch_centre_even
    real t_clock_ps;
    logic decision;
    bit skipped;
    int index;
    t_clock_ps = 0.0;
    forever begin
      next_decision(index_t'(CENTRE_BIT), 1'b0, t_clock_ps, decision, skipped);
      index = sampled_index(t_clock_ps);
      if (t_clock_ps > CHECK_START_PS && t_clock_ps < CLOCK_STOP_PS) begin
        centre_even.decisions++;
        centre_even.errors += int'(decision != prbs7_bit(index)) + int'(skipped);
        centre_even.even_indices += int'(index % 2 == 0);
        centre_even.worst_clock_ps = clock_error_ps(centre_even.worst_clock_ps, t_clock_ps, params.rx_clk_ps
                                                    + params.skew_even_ps[CENTRE_BIT]
                                                    + params.deskew_ps[deskew_even[CENTRE_BIT]]);
        centre_index[forwarded_edge(t_clock_ps, deskew_even[CENTRE_BIT])] = index;
        centre_read[forwarded_edge(t_clock_ps, deskew_even[CENTRE_BIT])] = decision;
      end
    end
  end

  initial begin : watch_centre_odd
    real t_clock_ps;
    logic decision;
    bit skipped;
    int index;
    t_clock_ps = 0.0;
    forever begin
      next_decision(index_t'(CENTRE_BIT), 1'b1, t_clock_ps, decision, skipped);
      index = sampled_index(t_clock_ps);
      if (t_clock_ps > CHECK_START_PS && t_clock_ps < CLOCK_STOP_PS) begin
        centre_odd.decisions++;
        centre_odd.errors += int'(decision != prbs7_bit(index)) + int'(skipped);
        centre_odd.even_indices += int'(index % 2 == 0);
        centre_odd.worst_clock_ps = clock_error_ps(centre_odd.worst_clock_ps, t_clock_ps, params.rx_clkb_ps
                                                   + params.skew_odd_ps[CENTRE_BIT]
                                                   + params.deskew_odd_ps[deskew_odd[CENTRE_BIT]]);
      end
    end
  end

  initial begin : watch_off_even
    real t_clock_ps;
    logic decision;
    bit skipped;
    int index;
    t_clock_ps = 0.0;
    forever begin
      next_decision(index_t'(OFF_BIT), 1'b0, t_clock_ps, decision, skipped);
      index = sampled_index(t_clock_ps);
      if (t_clock_ps > CHECK_START_PS && t_clock_ps < CLOCK_STOP_PS) begin
        off_even.decisions++;
        off_even.errors += int'(decision != prbs7_bit(index)) + int'(skipped);
        off_even.even_indices += int'(index % 2 == 0);
        off_index[forwarded_edge(t_clock_ps, deskew_even[OFF_BIT])] = index;
        off_read[forwarded_edge(t_clock_ps, deskew_even[OFF_BIT])] = decision;
      end
    end
  end

  initial begin : watch_before_crossing
    real t_clock_ps;
    logic decision;
    bit skipped;
    int index;
    t_clock_ps = 0.0;
    forever begin
      next_decision(index_t'(EDGE_BIT), 1'b0, t_clock_ps, decision, skipped);
      index = sampled_index(t_clock_ps);
      if (t_clock_ps > CHECK_START_PS && t_clock_ps < CLOCK_STOP_PS) begin
        before_crossing.decisions++;
        before_crossing.errors += int'(decision != prbs7_bit(index)) + int'(skipped);
        before_crossing.even_indices += int'(prbs7_bit(index) != prbs7_bit(index + 1));
      end
    end
  end

  initial begin : watch_after_crossing
    real t_clock_ps;
    logic decision;
    bit skipped;
    int index;
    t_clock_ps = 0.0;
    forever begin
      next_decision(index_t'(EDGE_BIT), 1'b1, t_clock_ps, decision, skipped);
      index = sampled_index(t_clock_ps);
      if (t_clock_ps > CHECK_START_PS && t_clock_ps < CLOCK_STOP_PS) begin
        after_crossing.decisions++;
        after_crossing.errors += int'(decision != prbs7_bit(index)) + int'(skipped);
        after_crossing.even_indices += int'(prbs7_bit(index) != prbs7_bit(index - 1));
      end
    end
  end

  // rebuilt serial stream of the centred bit
  int serial_bits;
  int serial_errors;
  logic [6:0] history;
  int rx_clk_edges;

  initial begin : watch_serial
    forever begin
      @(posedge rx_clk);
      rx_clk_edges++;
      if ($realtime > CHECK_START_PS && $realtime < CLOCK_STOP_PS) begin
        for (int i = 0; i < 8; i++) begin
          if (serial_bits >= 7) serial_errors += int'(rx_q[CENTRE_BIT][i] != (history[6] ^ history[5]));
          history = {history[5:0], rx_q[CENTRE_BIT][i]};
          serial_bits++;
        end
      end
    end
  end

  int tx_clk_edges;
  always_ff @(posedge tx_clk) tx_clk_edges <= tx_clk_edges + 1;

  // settle
  initial begin : release_settle
    settle = 1'b1;
    wait (ready);
    // mid-bit, where the 1010 ripple passes the balanced level
    wait_until(timing.launch_origin_ps + timing.ramp_ps / 2.0 + params.ui_ps / 2.0
               + params.ui_ps * $ceil((SETTLE_END_PS - timing.launch_origin_ps) / params.ui_ps));
    settle = 1'b0;
  end

  // dac step
  initial begin : step_dac
    real dac_start_v;
    real dac_end_v;
    real t_dac_ps;
    real v_dac_v;
    real v_dac_before_v;
    real t_dac_before_ps;
    real t_tau_ps;
    real v_expected_v;
    wait (ready);
    wait_until(DAC_STEP_PS);
    dac_start_v = params.dac_v[32];
    dac_end_v = params.dac_v[96];
    vref_even[DAC_BIT] = 7'd96;
    t_tau_ps = 0.0;
    v_expected_v = dac_start_v + (1.0 - $exp(-1.0)) * (dac_end_v - dac_start_v);
    v_dac_before_v = dac_start_v;
    t_dac_before_ps = DAC_STEP_PS;
    while (t_tau_ps == 0.0) begin
      @(u_group.step);
      t_dac_ps = u_group.t_ps;
      v_dac_v = u_group.u_ref_dac_even.v_ref_v[DAC_BIT];
      if (v_dac_v >= v_expected_v)
        t_tau_ps = t_dac_before_ps + (t_dac_ps - t_dac_before_ps) * (v_expected_v - v_dac_before_v) / (v_dac_v - v_dac_before_v);
      v_dac_before_v = v_dac_v;
      t_dac_before_ps = t_dac_ps;
      if (t_dac_ps > DAC_STEP_PS + 5.0 * params.dac_tau_ps) break;
    end
    // a code change is taken on the next model step
    report("dac time constant", t_tau_ps - DAC_STEP_PS - params.dac_tau_ps > -1.0
           && t_tau_ps - DAC_STEP_PS - params.dac_tau_ps < timing.step_ps + 1.0,
           $sformatf("63%% of the 32 to 96 step after %.1f ps, dac_tau_ps %.1f", t_tau_ps - DAC_STEP_PS, params.dac_tau_ps));

    wait_until(DAC_STEP_PS + 3.0 * params.dac_tau_ps);
    @(u_group.step);
    v_dac_v = u_group.u_ref_dac_even.v_ref_v[DAC_BIT];
    v_expected_v = dac_end_v + (dac_start_v - dac_end_v) * $exp(-(u_group.t_ps - DAC_STEP_PS) / params.dac_tau_ps);
    report("dac after three time constants", magnitude(v_dac_v - v_expected_v) < 0.2e-3,
           $sformatf("%.2f mV of the step left, %.2f mV expected", (dac_end_v - v_dac_v) * 1e3, (dac_end_v - v_expected_v) * 1e3));
  end

  // run
  initial begin : run
    int code_centre_even;
    int code_centre_odd;
    int code_off_even;
    int code_before;
    int code_after;
    real centre_ps;
    int rx_edges_before;
    int tx_edges_before;
    passed = 0;
    failed = 0;
    period_index = -1;
    enable = 1'b1;
    fwd_en = 1'b1;
    tx_bits = '1;
    tx_en = '0;
    strobe_sel = '0;
    vref_even = '0;
    vref_odd = '0;
    deskew_even = '0;
    deskew_odd = '0;
    wait (ready);

    for (int s = POSITION; s < POSITION + 4; s++) begin
      tx_en[SWING_BIT][s] = 1'b1;
      tx_en[CENTRE_BIT][s] = 1'b1;
      tx_en[OFF_BIT][s] = 1'b1;
      tx_en[EDGE_BIT][s] = 1'b1;
    end
    vref_even = {BITS{7'(dac_code(params.amp_trip_v))}};
    vref_odd = vref_even;
    vref_even[DAC_BIT] = 7'd32;
    centre_ps = crossing0_ps() + params.ui_ps / 2.0;
    code_centre_even = nearest_code(params.deskew_ps, params.rx_clk_ps + params.skew_even_ps[CENTRE_BIT], centre_ps,
                                    params.ui_ps);
    // the odd line's own table can centre it on the even slicer's bit, so it aims a UI after that slicer
    code_centre_odd = nearest_code(params.deskew_odd_ps, params.rx_clkb_ps + params.skew_odd_ps[CENTRE_BIT],
                                   params.rx_clk_ps + params.skew_even_ps[CENTRE_BIT]
                                   + params.deskew_ps[code_centre_even] + params.slicer_delay_ps + params.ui_ps,
                                   2.0 * params.ui_ps);
    code_off_even = nearest_code(params.deskew_ps, params.rx_clk_ps + params.skew_even_ps[OFF_BIT],
                                 params.rx_clk_ps + params.deskew_ps[code_centre_even] + params.slicer_delay_ps
                                 + params.ui_ps, 2.0 * params.ui_ps);
    deskew_even[CENTRE_BIT] = 6'(code_centre_even);
    deskew_odd[CENTRE_BIT] = 6'(code_centre_odd);
    deskew_even[OFF_BIT] = 6'(code_off_even);
    code_before = nearest_code(params.deskew_ps, params.rx_clk_ps + params.skew_even_ps[EDGE_BIT],
                               crossing0_ps() + BEFORE_CROSSING_PS, params.ui_ps);
    code_after = nearest_code(params.deskew_odd_ps, params.rx_clkb_ps + params.skew_odd_ps[EDGE_BIT],
                              crossing0_ps() + AFTER_CROSSING_PS, params.ui_ps);
    deskew_even[EDGE_BIT] = 6'(code_before);
    deskew_odd[EDGE_BIT] = 6'(code_after);
    $display("model_check: deskew codes %0d and %0d at the centre, %0d a UI off, %0d and %0d at %.2f and %.2f ps from a crossing",
             code_centre_even, code_centre_odd, code_off_even, code_before, code_after,
             wrap_ps(params.rx_clk_ps + params.skew_even_ps[EDGE_BIT] + params.deskew_ps[code_before]
                     + params.slicer_delay_ps - crossing0_ps(), params.ui_ps),
             wrap_ps(params.rx_clkb_ps + params.skew_odd_ps[EDGE_BIT] + params.deskew_odd_ps[code_after]
                     + params.slicer_delay_ps - crossing0_ps(), params.ui_ps));

    wait_until(CLOCK_STOP_PS);
    report("1010 swing at the amp output", swing_periods > 10
           && magnitude(swing_sum_v / swing_periods - expected.swing_v) < 1e-3,
           $sformatf("%.1f mV, %.1f mV expected from a %.1f mV plate swing", swing_sum_v / swing_periods * 1e3,
                     expected.swing_v * 1e3, timing.plate_swing_v * 1e3));
    report("1010 rising edge at the amp output", rises > 10 && magnitude(rise_sum_ps / rises - expected.rise_ps) < 0.3,
           $sformatf("20 to 80 %% in %.2f ps, %.2f ps expected", rise_sum_ps / rises, expected.rise_ps));
    // a baseline left by the release moves rising and falling crossings apart, so pairs are averaged
    begin
      real worst_ps;
      real spread_ps;
      worst_ps = 0.0;
      spread_ps = 0.0;
      for (int i = 1; i < crossing_errors_ps.size(); i++) begin
        if (magnitude(crossing_errors_ps[i] + crossing_errors_ps[i-1]) / 2.0 > magnitude(worst_ps))
          worst_ps = (crossing_errors_ps[i] + crossing_errors_ps[i-1]) / 2.0;
        if (magnitude(crossing_errors_ps[i]) > spread_ps) spread_ps = magnitude(crossing_errors_ps[i]);
      end
      report("trip crossings at tx_b0_ps", crossing_errors_ps.size() > 20 && magnitude(worst_ps) < 0.1,
             $sformatf("%0d crossings from tx_b0_ps + k ui_ps, a rising and a falling one together %.3f ps at worst, each within %.3f ps",
                       crossing_errors_ps.size(), worst_ps, spread_ps));
    end
    report("centred even slicer reads PRBS7", centre_even.decisions > 50 && centre_even.errors == 0
           && centre_even.worst_clock_ps < CLOCK_TOLERANCE_PS,
           $sformatf("%0d errors in %0d decisions, clock %.3f ps from deskew_ps at worst", centre_even.errors,
                     centre_even.decisions, centre_even.worst_clock_ps));
    report("centred odd slicer reads PRBS7", centre_odd.decisions > 50 && centre_odd.errors == 0
           && centre_odd.even_indices != centre_even.even_indices && centre_odd.worst_clock_ps < CLOCK_TOLERANCE_PS,
           $sformatf("%0d errors in %0d decisions, clock %.3f ps from deskew_odd_ps at worst", centre_odd.errors,
                     centre_odd.decisions, centre_odd.worst_clock_ps));
    report("slicers either side of the crossings read the bit on their side",
           before_crossing.decisions > 50 && after_crossing.decisions > 50 && before_crossing.errors == 0
           && after_crossing.errors == 0 && before_crossing.even_indices > 10 && after_crossing.even_indices > 10,
           $sformatf("%0d and %0d errors in %0d and %0d decisions, %0d and %0d at a changing bit",
                     before_crossing.errors, after_crossing.errors, before_crossing.decisions,
                     after_crossing.decisions, before_crossing.even_indices, after_crossing.even_indices));
    report("rebuilt serial stream is PRBS7", serial_bits > 100 && serial_errors == 0,
           $sformatf("%0d recurrence errors in %0d bits", serial_errors, serial_bits));
    begin
      int compared;
      int beside;
      int differing;
      compared = 0;
      beside = 0;
      differing = 0;
      foreach (off_index[clock_edge])
        if (centre_index.exists(clock_edge)) begin
          compared++;
          if (magnitude(off_index[clock_edge] - centre_index[clock_edge]) == 1.0) beside++;
          if (off_read[clock_edge] != centre_read[clock_edge]) differing++;
        end
      report("slicer a UI off reads the neighbouring bits",
             compared > 50 && off_even.errors == 0 && beside == compared && differing > compared / 4,
             $sformatf("%0d errors in %0d decisions; on %0d shared clock edges %0d a bit beside the centred slicer's, %0d differ from it",
                       off_even.errors, off_even.decisions, compared, beside, differing));
    end

    // forwarded clock off
    fwd_en = 1'b0;
    wait_until(CLOCK_STOP_PS + 500.0);
    rx_edges_before = rx_clk_edges;
    tx_edges_before = tx_clk_edges;
    wait_until(END_PS);
    report("no receive clock without the forwarded clock", rx_clk_edges == rx_edges_before
           && tx_clk_edges - tx_edges_before >= 2,
           $sformatf("%0d rx_clk and %0d tx_clk edges over %.0f ps", rx_clk_edges - rx_edges_before,
                     tx_clk_edges - tx_edges_before, END_PS - CLOCK_STOP_PS - 500.0));

    $display("model_check: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "model_check: %0d checks failed", failed);
    $finish;
  end

endmodule
