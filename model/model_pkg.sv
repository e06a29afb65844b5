package model_pkg;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int SEGMENTS = 6;
  localparam int AMP_POINTS = 65;
  localparam int DAC_CODES = 128;
  localparam int DESKEW_CODES = 64;
  localparam int SPREAD_BITS = 16;
  localparam int PRBS7_LENGTH = 127;
  localparam real EDGE_10_90 = 0.8;
  localparam real TIME_TOLERANCE_PS = 1e-6;
  localparam real TIME_RESOLUTION_PS = 0.001;
  // measurement noise a monotonic table may carry
  localparam real AMP_NOISE_V = 1e-3;
  localparam real DAC_NOISE_V = 1e-4;
  localparam real DESKEW_NOISE_PS = 0.05;

  typedef struct {
    real vdd_v;
    real ui_ps;
    real plate_k_seg [SEGMENTS];
    real plate_k_neighbour;
    real seg_edge_ps;
    real plate_tau_ps;
    real settle_tau_ps;
    real amp_in_v [AMP_POINTS];
    real amp_out_v [AMP_POINTS];
    real amp_trip_v;
    real amp_pole1_ps;
    real amp_pole2_ps;
    real slicer_offset_mv;
    real slicer_delay_ps;
    real slicer_aperture_ps;
    real slicer_clk_q_ps;
    real dac_v [DAC_CODES];
    real dac_settle_ps;
    real dac_tau_ps;
    real deskew_ps [DESKEW_CODES];
    real deskew_odd_ps [DESKEW_CODES];
    real tx_clk_ps;
    real tx_b0_ps;
    real rx_clk_ps;
    real rx_clkb_ps;
    real rx_strobe_ps;
    real deser4_setup_rise_ps;
    real deser4_setup_fall_ps;
    real skew_even_ps [SPREAD_BITS];
    real skew_odd_ps [SPREAD_BITS];
    real offset_even_mv [SPREAD_BITS];
    real offset_odd_mv [SPREAD_BITS];
    string spread_seed;
  } params_t;

  typedef struct {
    int steps_per_ui;
    int tx_phase;
    int rx_phase;
    real jitter_ps;
    int jitter_seed;
    int outer_left_phase;
    int outer_right_phase;
  } options_t;

  // transmit clock at the tx_mux4 pins, forwarded clocks at the deskew inputs, receive strobe at the far site
  localparam int CLOCKS = 4;
  typedef enum logic [1:0] {
    TRANSMIT,
    FORWARDED,
    FORWARDED_B,
    STROBE
  } clock_e;

  // derived timing
  typedef struct {
    real step_ps;
    real shortest_step_ps;
    real amp_rest_v;
    real ramp_ps;
    real plate_swing_v;
    real launch_latency_ps;
    real tx_edge0_ps;
    real launch_origin_ps;
    real strobe_edge0_ps;
    real step_offsets_ps [$];
  } timing_t;

  typedef struct {
    real pole1_v;
    real pole2_v;
  } poles_t;

  params_t params;
  options_t options;
  timing_t timing;
  bit ready;

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // time

  task automatic wait_until(real t_ps);
    if (t_ps > $realtime + TIME_RESOLUTION_PS) #(t_ps - $realtime);
  endtask

  function automatic real next_step_ps(real t_ps);
    real ui_index;
    real step_ps;
    ui_index = $floor((t_ps - timing.launch_origin_ps) / params.ui_ps);
    for (int period = 0; period <= 1; period++)
      foreach (timing.step_offsets_ps[index]) begin
        step_ps = timing.launch_origin_ps + (ui_index + period) * params.ui_ps + timing.step_offsets_ps[index];
        if (step_ps > t_ps + TIME_TOLERANCE_PS) return step_ps;
      end
    return t_ps + params.ui_ps;
  endfunction

  function automatic real ramp_fraction(real t_ps, real start_ps);
    if (t_ps <= start_ps) return 0.0;
    if (t_ps >= start_ps + timing.ramp_ps) return 1.0;
    return (t_ps - start_ps) / timing.ramp_ps;
  endfunction

  // exact steps for a linear input

  // decays of the last step length, shared by every bit that steps alike
  real high_pass_h_ps = -1.0;
  real high_pass_tau_ps = -1.0;
  real high_pass_decay;
  real low_pass_h_ps = -1.0;
  real low_pass_decay1;
  real low_pass_decay2;

  function automatic real high_pass_step(real d_v, real x0_v, real x1_v, real h_ps, real tau_ps);
    if (h_ps < TIME_TOLERANCE_PS) return d_v + x1_v - x0_v;
    if (h_ps != high_pass_h_ps || tau_ps != high_pass_tau_ps) begin
      high_pass_h_ps = h_ps;
      high_pass_tau_ps = tau_ps;
      high_pass_decay = $exp(-h_ps / tau_ps);
    end
    return d_v * high_pass_decay + (x1_v - x0_v) * tau_ps / h_ps * (1.0 - high_pass_decay);
  endfunction

  function automatic poles_t low_pass_pair_step(poles_t poles, real u0_v, real u1_v, real h_ps);
    poles_t next;
    real tau1_ps;
    real tau2_ps;
    real slope_v_per_ps;
    real decay1;
    real decay2;
    real transient1_v;
    real transient2_v;
    real forced_v;
    tau1_ps = params.amp_pole1_ps;
    tau2_ps = params.amp_pole2_ps;
    slope_v_per_ps = (u1_v - u0_v) / h_ps;
    if (h_ps != low_pass_h_ps) begin
      low_pass_h_ps = h_ps;
      low_pass_decay1 = $exp(-h_ps / tau1_ps);
      low_pass_decay2 = $exp(-h_ps / tau2_ps);
    end
    decay1 = low_pass_decay1;
    decay2 = low_pass_decay2;
    transient1_v = poles.pole1_v - u0_v + slope_v_per_ps * tau1_ps;
    next.pole1_v = u1_v - slope_v_per_ps * tau1_ps + transient1_v * decay1;
    if (magnitude(tau1_ps - tau2_ps) > 1e-6 * tau1_ps) begin
      forced_v = transient1_v * tau1_ps / (tau1_ps - tau2_ps);
      transient2_v = poles.pole2_v - (u0_v - slope_v_per_ps * (tau1_ps + tau2_ps)) - forced_v;
      next.pole2_v = u1_v - slope_v_per_ps * (tau1_ps + tau2_ps) + forced_v * decay1 + transient2_v * decay2;
    end else begin
      transient2_v = poles.pole2_v - (u0_v - 2.0 * slope_v_per_ps * tau1_ps);
      next.pole2_v = u1_v - 2.0 * slope_v_per_ps * tau1_ps + (transient1_v * h_ps / tau1_ps + transient2_v) * decay1;
    end
    return next;
  endfunction

  // cubic between two steps through their values and slopes, at a fraction s of the step

  function automatic real cubic_v(real v0_v, real slope0_v_per_ps, real v1_v, real slope1_v_per_ps, real h_ps,
                                  real s);
    real s2;
    real s3;
    s2 = s * s;
    s3 = s2 * s;
    return (2.0 * s3 - 3.0 * s2 + 1.0) * v0_v + (s3 - 2.0 * s2 + s) * h_ps * slope0_v_per_ps
         + (3.0 * s2 - 2.0 * s3) * v1_v + (s3 - s2) * h_ps * slope1_v_per_ps;
  endfunction

  function automatic real cubic_integral_v_ps(real v0_v, real slope0_v_per_ps, real v1_v, real slope1_v_per_ps,
                                              real h_ps, real s);
    real s2;
    real s3;
    real s4;
    s2 = s * s;
    s3 = s2 * s;
    s4 = s3 * s;
    return h_ps * ((s4 / 2.0 - s3 + s) * v0_v + (s4 / 4.0 - 2.0 * s3 / 3.0 + s2 / 2.0) * h_ps * slope0_v_per_ps
                 + (s3 - s4 / 2.0) * v1_v + (s4 / 4.0 - s3 / 3.0) * h_ps * slope1_v_per_ps);
  endfunction

  function automatic real linear_integral_v_ps(real v0_v, real v1_v, real h_ps, real s);
    return h_ps * ((s - s * s / 2.0) * v0_v + s * s / 2.0 * v1_v);
  endfunction

  // last curve point at or below v_in_v, from a guess on the nearly even spacing
  function automatic int curve_index(real v_in_v);
    int low;
    if (v_in_v < params.amp_in_v[0]) return -1;
    if (v_in_v >= params.amp_in_v[AMP_POINTS-1]) return AMP_POINTS - 1;
    low = int'($floor((v_in_v - params.amp_in_v[0]) * (AMP_POINTS - 1)
                      / (params.amp_in_v[AMP_POINTS-1] - params.amp_in_v[0])));
    if (low > AMP_POINTS - 2) low = AMP_POINTS - 2;
    if (low < 0) low = 0;
    while (params.amp_in_v[low] > v_in_v) low--;
    while (params.amp_in_v[low+1] <= v_in_v) low++;
    return low;
  endfunction

  function automatic real amp_transfer_v(real v_in_v);
    return amp_transfer_at_v(v_in_v, curve_index(v_in_v));
  endfunction

  function automatic real amp_transfer_at_v(real v_in_v, int low);
    if (low < 0) return params.amp_out_v[0];
    if (low >= AMP_POINTS - 1) return params.amp_out_v[AMP_POINTS-1];
    return params.amp_out_v[low] + (params.amp_out_v[low+1] - params.amp_out_v[low])
         * (v_in_v - params.amp_in_v[low]) / (params.amp_in_v[low+1] - params.amp_in_v[low]);
  endfunction

  // rx_amp over one step, through each corner of the dc curve that the plate crosses;
  // poles and result are distances from the resting output
  function automatic poles_t amp_step(poles_t poles, real v_from_v, real v_to_v, real h_ps);
    real v_rest_v;
    real t_ps;
    real t_corner_ps;
    real d_from_v;
    real d_corner_v;
    int from_index;
    int to_index;
    int first;
    int last;
    int direction;
    v_rest_v = timing.amp_rest_v;
    t_ps = 0.0;
    from_index = curve_index(v_from_v);
    to_index = curve_index(v_to_v);
    d_from_v = amp_transfer_at_v(v_from_v, from_index) - v_rest_v;
    if (v_to_v >= v_from_v) begin
      first = from_index + 1;
      last = to_index;
      direction = 1;
    end else begin
      first = from_index;
      last = to_index + 1;
      direction = -1;
    end
    for (int k = first; direction * (last - k) >= 0; k += direction) begin
      t_corner_ps = h_ps * (params.amp_in_v[k] - v_from_v) / (v_to_v - v_from_v);
      if (t_corner_ps - t_ps < TIME_TOLERANCE_PS || h_ps - t_corner_ps < TIME_TOLERANCE_PS) continue;
      d_corner_v = params.amp_out_v[k] - v_rest_v;
      poles = low_pass_pair_step(poles, d_from_v, d_corner_v, t_corner_ps - t_ps);
      d_from_v = d_corner_v;
      t_ps = t_corner_ps;
    end
    return low_pass_pair_step(poles, d_from_v, amp_transfer_at_v(v_to_v, to_index) - v_rest_v, h_ps - t_ps);
  endfunction

  // launch calibration, a balanced plate step through the same equations
  function automatic real trip_delay_ps(real swing_v);
    localparam real STEP_PS = 0.05;
    real t_ps;
    real x_v;
    real x_next_v;
    real d_v;
    real d_next_v;
    real v_rest_v;
    real v_before_v;
    real v_after_v;
    real stop_ps;
    poles_t poles;
    v_rest_v = timing.amp_rest_v;
    d_v = -swing_v / 2.0;
    x_v = 0.0;
    poles.pole1_v = amp_transfer_v(params.amp_trip_v + d_v) - v_rest_v;
    poles.pole2_v = poles.pole1_v;
    t_ps = 0.0;
    stop_ps = timing.ramp_ps + 40.0 * (params.amp_pole1_ps + params.amp_pole2_ps) + params.ui_ps;
    while (t_ps < stop_ps) begin
      x_next_v = swing_v * ramp_fraction(t_ps + STEP_PS, 0.0);
      d_next_v = high_pass_step(d_v, x_v, x_next_v, STEP_PS, params.plate_tau_ps);
      v_before_v = v_rest_v + poles.pole2_v;
      poles = amp_step(poles, params.amp_trip_v + d_v, params.amp_trip_v + d_next_v, STEP_PS);
      v_after_v = v_rest_v + poles.pole2_v;
      if ((v_before_v - params.amp_trip_v) * (v_after_v - params.amp_trip_v) <= 0.0 && v_after_v != v_before_v)
        return t_ps + STEP_PS * (params.amp_trip_v - v_before_v) / (v_after_v - v_before_v);
      x_v = x_next_v;
      d_v = d_next_v;
      t_ps += STEP_PS;
    end
    $fatal(1, "model: a plate step of %.1f mV never takes the amp output across %.4f V",
           swing_v * 1e3, params.amp_trip_v);
    return 0.0;
  endfunction

  // name value files

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic void split_words(string line, ref string words [$]);
    int start;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic void read_pairs(string path, string reader, ref string value_of [string]);
    int file;
    int line_number;
    string line;
    string words [$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open %s", reader, path);
    line_number = 0;
    value_of.delete();
    while ($fgets(line, file) > 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0 || words[0].substr(0, 0) == "#") continue;
      if (words.size() != 2)
        $fatal(1, "%s: %s line %0d is not 'name value': %s", reader, path, line_number, line);
      if (value_of.exists(words[0]))
        $fatal(1, "%s: %s line %0d repeats %s", reader, path, line_number, words[0]);
      value_of[words[0]] = words[1];
    end
    $fclose(file);
  endfunction

  // parameter file

  function automatic real take(ref string value_of [string], input string name, input string path);
    string text;
    if (!value_of.exists(name)) $fatal(1, "model: parameter %s missing in %s", name, path);
    text = value_of[name];
    value_of.delete(name);
    if (!is_number(text)) $fatal(1, "model: parameter %s in %s is not a number: %s", name, path, text);
    return text.atoreal();
  endfunction

  function automatic void read_params(string path);
    string value_of [string];
    string name;
    read_pairs(path, "model", value_of);
    if (!value_of.exists("spread_seed")) $fatal(1, "model: parameter spread_seed missing in %s", path);
    params.spread_seed = value_of["spread_seed"];
    value_of.delete("spread_seed");
    params.vdd_v = take(value_of, "vdd_v", path);
    params.ui_ps = take(value_of, "ui_ps", path);
    for (int s = 0; s < SEGMENTS; s++)
      params.plate_k_seg[s] = take(value_of, $sformatf("plate_k_seg%0d", s), path);
    params.plate_k_neighbour = take(value_of, "plate_k_neighbour", path);
    params.seg_edge_ps = take(value_of, "seg_edge_ps", path);
    params.plate_tau_ps = take(value_of, "plate_tau_ps", path);
    params.settle_tau_ps = take(value_of, "settle_tau_ps", path);
    for (int i = 0; i < AMP_POINTS; i++) begin
      params.amp_in_v[i] = take(value_of, $sformatf("amp_in_v%0d", i), path);
      params.amp_out_v[i] = take(value_of, $sformatf("amp_out_v%0d", i), path);
    end
    params.amp_trip_v = take(value_of, "amp_trip_v", path);
    params.amp_pole1_ps = take(value_of, "amp_pole1_ps", path);
    params.amp_pole2_ps = take(value_of, "amp_pole2_ps", path);
    params.slicer_offset_mv = take(value_of, "slicer_offset_mv", path);
    params.slicer_delay_ps = take(value_of, "slicer_delay_ps", path);
    params.slicer_aperture_ps = take(value_of, "slicer_aperture_ps", path);
    params.slicer_clk_q_ps = take(value_of, "slicer_clk_q_ps", path);
    for (int code = 0; code < DAC_CODES; code++)
      params.dac_v[code] = take(value_of, $sformatf("dac_v%0d", code), path);
    params.dac_settle_ps = take(value_of, "dac_settle_ps", path);
    params.dac_tau_ps = take(value_of, "dac_tau_ps", path);
    for (int code = 0; code < DESKEW_CODES; code++) begin
      params.deskew_ps[code] = take(value_of, $sformatf("deskew_ps%0d", code), path);
      params.deskew_odd_ps[code] = take(value_of, $sformatf("deskew_odd_ps%0d", code), path);
    end
    params.tx_clk_ps = take(value_of, "tx_clk_ps", path);
    params.tx_b0_ps = take(value_of, "tx_b0_ps", path);
    params.rx_clk_ps = take(value_of, "rx_clk_ps", path);
    params.rx_clkb_ps = take(value_of, "rx_clkb_ps", path);
    params.rx_strobe_ps = take(value_of, "rx_strobe_ps", path);
    params.deser4_setup_rise_ps = take(value_of, "deser4_setup_rise_ps", path);
    params.deser4_setup_fall_ps = take(value_of, "deser4_setup_fall_ps", path);
    params.skew_even_ps[0] = 0.0;
    params.skew_odd_ps[0] = 0.0;
    params.offset_even_mv[0] = 0.0;
    params.offset_odd_mv[0] = 0.0;
    for (int b = 1; b < SPREAD_BITS; b++) begin
      params.skew_even_ps[b] = take(value_of, $sformatf("bit%0d_skew_even_ps", b), path);
      params.skew_odd_ps[b] = take(value_of, $sformatf("bit%0d_skew_odd_ps", b), path);
      params.offset_even_mv[b] = take(value_of, $sformatf("bit%0d_offset_even_mv", b), path);
      params.offset_odd_mv[b] = take(value_of, $sformatf("bit%0d_offset_odd_mv", b), path);
    end
    if (value_of.first(name) != 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
  endfunction

  function automatic void check_deskew_table(real delays_ps [DESKEW_CODES], string name);
    assert (delays_ps[0] > 0.0) else $fatal(1, "model: %s0 %g not positive", name, delays_ps[0]);
    // the characterisation reads one edge a code, up to 1.7 ps off the bench's settled edges at ss_hot, so a
    // dip is reported and the table is used as measured; the deskew bench holds the line monotonic
    for (int code = 1; code < DESKEW_CODES; code++)
      assert (delays_ps[code] >= delays_ps[code-1] - DESKEW_NOISE_PS)
        else $warning("model: %s%0d %g below %s%0d %g, not monotonic", name, code, delays_ps[code], name, code - 1,
                      delays_ps[code-1]);
  endfunction

  function automatic void check_params();
    real ui_ps;
    real vdd_v;
    real coupling;
    ui_ps = params.ui_ps;
    vdd_v = params.vdd_v;
    assert (vdd_v > 0.3 && vdd_v < 1.5) else $fatal(1, "model: vdd_v %g out of range", vdd_v);
    assert (ui_ps > 10.0 && ui_ps < 1000.0) else $fatal(1, "model: ui_ps %g out of range", ui_ps);

    // channel
    coupling = 2.0 * params.plate_k_neighbour;
    // a segment outside the plate measures a few 1e-5 below zero, the kick of the shared driver input
    foreach (params.plate_k_seg[s]) begin
      assert (params.plate_k_seg[s] > -1.0e-3 && params.plate_k_seg[s] < 1.0)
        else $fatal(1, "model: plate_k_seg%0d %g is not a fraction", s, params.plate_k_seg[s]);
      coupling += params.plate_k_seg[s];
    end
    assert (params.plate_k_neighbour >= 0.0 && coupling < 1.0)
      else $fatal(1, "model: plate couplings add to %g, not under 1", coupling);
    assert (params.seg_edge_ps > 0.0 && params.seg_edge_ps / EDGE_10_90 < ui_ps)
      else $fatal(1, "model: seg_edge_ps %g does not fit in a UI", params.seg_edge_ps);
    assert (params.plate_tau_ps > 0.0 && params.settle_tau_ps > 0.0)
      else $fatal(1, "model: plate_tau_ps and settle_tau_ps must be positive");

    // rx_amp
    for (int i = 1; i < AMP_POINTS; i++) begin
      assert (params.amp_in_v[i] > params.amp_in_v[i-1])
        else $fatal(1, "model: amp_in_v%0d does not rise", i);
      assert (params.amp_out_v[i] <= params.amp_out_v[i-1] + AMP_NOISE_V)
        else $fatal(1, "model: amp_out_v%0d rises, rx_amp inverts", i);
    end
    assert (params.amp_out_v[0] <= vdd_v + 0.05 && params.amp_out_v[AMP_POINTS-1] >= -0.05)
      else $fatal(1, "model: amp_out_v leaves the supply");
    assert (params.amp_trip_v > params.amp_in_v[0] && params.amp_trip_v < params.amp_in_v[AMP_POINTS-1])
      else $fatal(1, "model: amp_trip_v %g outside the transfer curve", params.amp_trip_v);
    assert (magnitude(amp_transfer_v(params.amp_trip_v) - params.amp_trip_v) < 5e-3)
      else $fatal(1, "model: the transfer curve gives %g at amp_trip_v %g, not out = in",
                  amp_transfer_v(params.amp_trip_v), params.amp_trip_v);
    assert (params.amp_pole1_ps > 0.0 && params.amp_pole2_ps > 0.0)
      else $fatal(1, "model: amp poles must be positive");

    // slicer
    assert (params.slicer_aperture_ps >= 0.0 && params.slicer_aperture_ps < ui_ps)
      else $fatal(1, "model: slicer_aperture_ps %g out of range", params.slicer_aperture_ps);
    assert (magnitude(params.slicer_delay_ps) < ui_ps / 2.0)
      else $fatal(1, "model: slicer_delay_ps %g beyond half a UI", params.slicer_delay_ps);
    assert (params.slicer_clk_q_ps > 0.0 && params.slicer_clk_q_ps < ui_ps)
      else $fatal(1, "model: slicer_clk_q_ps %g leaves no time for deser4", params.slicer_clk_q_ps);
    assert (magnitude(params.slicer_offset_mv) < 100.0)
      else $fatal(1, "model: slicer_offset_mv %g out of range", params.slicer_offset_mv);

    // ref_dac; a table that falls is a faulty DAC as characterised, which the level search must meet, so
    // it only warns
    for (int code = 0; code < DAC_CODES; code++) begin
      assert (params.dac_v[code] >= 0.0 && params.dac_v[code] <= vdd_v)
        else $fatal(1, "model: dac_v%0d %g outside the supply", code, params.dac_v[code]);
      if (code > 0)
        assert (params.dac_v[code] >= params.dac_v[code-1] - DAC_NOISE_V)
          else $warning("model: dac_v%0d %g falls below dac_v%0d %g, not monotonic", code, params.dac_v[code],
                        code - 1, params.dac_v[code-1]);
    end
    assert (params.dac_v[DAC_CODES-1] > params.dac_v[0])
      else $warning("model: dac_v%0d %g not above dac_v0 %g", DAC_CODES - 1, params.dac_v[DAC_CODES-1],
                    params.dac_v[0]);
    assert (params.dac_tau_ps > 0.0 && params.dac_settle_ps > 0.0)
      else $fatal(1, "model: dac_tau_ps and dac_settle_ps must be positive");

    // deskew
    check_deskew_table(params.deskew_ps, "deskew_ps");
    check_deskew_table(params.deskew_odd_ps, "deskew_odd_ps");

    // clocks and framing
    assert (params.tx_clk_ps >= 0.0 && params.tx_clk_ps < 8.0 * ui_ps)
      else $fatal(1, "model: tx_clk_ps %g not within the first 1.6 GHz cycle", params.tx_clk_ps);
    assert (params.tx_b0_ps > params.tx_clk_ps)
      else $fatal(1, "model: tx_b0_ps %g not after tx_clk_ps %g", params.tx_b0_ps, params.tx_clk_ps);
    assert (params.rx_clk_ps >= 0.0 && params.rx_clk_ps < 2.0 * ui_ps)
      else $fatal(1, "model: rx_clk_ps %g not within the first clock cycle", params.rx_clk_ps);
    assert (params.rx_clkb_ps >= 0.0 && params.rx_clkb_ps < 2.0 * ui_ps)
      else $fatal(1, "model: rx_clkb_ps %g not within the first clock cycle", params.rx_clkb_ps);
    assert (params.rx_strobe_ps >= 0.0 && params.rx_strobe_ps < 8.0 * ui_ps)
      else $fatal(1, "model: rx_strobe_ps %g not within the first 1.6 GHz cycle", params.rx_strobe_ps);
    assert (magnitude(params.deser4_setup_rise_ps) < 2.0 * ui_ps && magnitude(params.deser4_setup_fall_ps) < 2.0 * ui_ps)
      else $fatal(1, "model: deser4 set-up times beyond a clock cycle");

    // spread
    for (int b = 1; b < SPREAD_BITS; b++) begin
      assert (magnitude(params.skew_even_ps[b]) < ui_ps && magnitude(params.skew_odd_ps[b]) < ui_ps)
        else $fatal(1, "model: bit%0d skew beyond a UI", b);
      assert (magnitude(params.offset_even_mv[b]) < 100.0 && magnitude(params.offset_odd_mv[b]) < 100.0)
        else $fatal(1, "model: bit%0d offset out of range", b);
    end
  endfunction

  function automatic void read_options();
    if (!$value$plusargs("steps_per_ui=%d", options.steps_per_ui)) options.steps_per_ui = 8;
    if (!$value$plusargs("tx_phase=%d", options.tx_phase)) options.tx_phase = 0;
    if (!$value$plusargs("rx_phase=%d", options.rx_phase)) options.rx_phase = 0;
    if (!$value$plusargs("jitter_ps=%f", options.jitter_ps)) options.jitter_ps = 0.0;
    if (!$value$plusargs("jitter_seed=%d", options.jitter_seed)) options.jitter_seed = 1;
    if (!$value$plusargs("outer_left_phase=%d", options.outer_left_phase)) options.outer_left_phase = 42;
    if (!$value$plusargs("outer_right_phase=%d", options.outer_right_phase)) options.outer_right_phase = 85;
    assert (options.steps_per_ui >= 4 && options.steps_per_ui <= 64)
      else $fatal(1, "model: steps_per_ui %0d out of 4..64", options.steps_per_ui);
    assert (options.tx_phase >= 0 && options.tx_phase <= 3 && options.rx_phase >= 0 && options.rx_phase <= 3)
      else $fatal(1, "model: tx_phase and rx_phase take 0..3");
    assert (options.jitter_ps >= 0.0 && options.jitter_ps < params.ui_ps / 2.0)
      else $fatal(1, "model: jitter_ps %g out of range", options.jitter_ps);
    assert (options.outer_left_phase >= 0 && options.outer_left_phase < PRBS7_LENGTH
            && options.outer_right_phase >= 0 && options.outer_right_phase < PRBS7_LENGTH)
      else $fatal(1, "model: outer neighbour phases take 0..126");
  endfunction

  function automatic void derive_timing();
    real min_gap_ps;
    real ramp_end_ps;
    timing.step_ps = params.ui_ps / options.steps_per_ui;
    timing.amp_rest_v = amp_transfer_v(params.amp_trip_v);
    timing.ramp_ps = params.seg_edge_ps / EDGE_10_90;
    timing.plate_swing_v = 0.0;
    for (int s = 1; s <= 4; s++) timing.plate_swing_v += params.plate_k_seg[s] * params.vdd_v;
    assert (timing.plate_swing_v > 1e-3)
      else $fatal(1, "model: the centre steering position couples no swing");
    timing.launch_latency_ps = (trip_delay_ps(timing.plate_swing_v) + trip_delay_ps(-timing.plate_swing_v)) / 2.0;
    timing.tx_edge0_ps = params.tx_clk_ps + 2.0 * params.ui_ps * options.tx_phase;
    timing.launch_origin_ps = params.tx_b0_ps + 2.0 * params.ui_ps * options.tx_phase - timing.launch_latency_ps;
    assert (timing.launch_origin_ps > timing.tx_edge0_ps + 1.0 + 3.0 * timing.step_ps)
      else $fatal(1, "model: tx_b0_ps %g leaves no time to launch after the clock edge (latency %g ps)",
                  params.tx_b0_ps, timing.launch_latency_ps);
    timing.strobe_edge0_ps = params.rx_strobe_ps + 2.0 * params.ui_ps * options.rx_phase;

    // step lattice, ramp ends included
    min_gap_ps = timing.step_ps / 8.0;
    ramp_end_ps = timing.ramp_ps;
    assert (params.ui_ps - ramp_end_ps >= min_gap_ps)
      else $fatal(1, "model: the segment ramp of %g ps fills the UI", ramp_end_ps);
    timing.step_offsets_ps.delete();
    for (int step = 0; step < options.steps_per_ui; step++)
      if (step == 0 || magnitude(step * timing.step_ps - ramp_end_ps) >= min_gap_ps)
        timing.step_offsets_ps.push_back(step * timing.step_ps);
    timing.step_offsets_ps.push_back(ramp_end_ps);
    timing.step_offsets_ps.sort();
    timing.shortest_step_ps = params.ui_ps - timing.step_offsets_ps[$];
    for (int i = 1; i < timing.step_offsets_ps.size(); i++)
      if (timing.step_offsets_ps[i] - timing.step_offsets_ps[i-1] < timing.shortest_step_ps)
        timing.shortest_step_ps = timing.step_offsets_ps[i] - timing.step_offsets_ps[i-1];
  endfunction

  function automatic void setup(string path);
    read_params(path);
    check_params();
    read_options();
    derive_timing();
    ready = 1'b1;
  endfunction

  // jitter random numbers

  function automatic longint unsigned random_step(longint unsigned state);
    return state + 64'h9E3779B97F4A7C15;
  endfunction

  function automatic real uniform(longint unsigned state);
    longint unsigned mixed;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return real'(mixed >> 11) / 9007199254740992.0;
  endfunction

  function automatic bit prbs7_bit(int index);
    int state;
    bit out;
    state = 'h7F;
    out = 1'b0;
    for (int i = 0; i <= index % PRBS7_LENGTH; i++) begin
      out = state[6];
      state = ((state << 1) | ((state >> 6) ^ (state >> 5)) & 1) & 'h7F;
    end
    return out;
  endfunction

endpackage
