`timescale 1ps / 1fs

module standin_group #(
  parameter int BITS = 16
) (
  input  logic                  enable_i,
  output logic                  tx_clk_o,
  input  logic [BITS-1:0][7:0]  tx_bits_i,
  input  logic [BITS-1:0][5:0]  tx_en_i,
  input  logic                  fwd_en_i,
  input  logic                  settle_i,
  input  logic [BITS-1:0][6:0]  vref_even_i,
  input  logic [BITS-1:0][6:0]  vref_odd_i,
  input  logic [BITS-1:0][5:0]  deskew_even_i,
  input  logic [BITS-1:0][5:0]  deskew_odd_i,
  input  logic [BITS-1:0]       strobe_sel_i,
  output logic                  rx_clk_o,
  output logic [BITS-1:0][7:0]  rx_q_o
);

  localparam real Ui           = 78.125;
  localparam int  Depth        = 4096;
  localparam real TripMv       = 350.0;
  localparam real SwingMv      = 250.0;
  localparam real CrosstalkMv  = 25.0;
  localparam real EdgeTauPs    = 18.0;
  localparam real PlateTauPs   = 5500.0;
  localparam real SettleTauPs  = 350.0;
  localparam real DacLowMv     = 35.0;
  localparam real DacStepMv    = 0.9 * 700.0 / 127.0;
  localparam real DeskewBasePs = 20.0;
  localparam real TxLatencyPs  = 900.0;
  localparam real ClockLeadPs  = 40.0;

  // case settings
  real    offset_um, skew_ps, slicer_offset_mv, jitter_ps, dac_tau_ps, deskew_step_ps;
  real    even_odd_skew_ps, setup_ps;
  int     rx_phase, seed;
  real    skew_even [BITS], skew_odd [BITS];
  real    offset_even [BITS], offset_odd [BITS];

  function automatic real uniform();
    seed = seed * 1103515245 + 12345;
    return real'((seed >>> 8) & 32'hffff) / 65535.0;
  endfunction

  initial begin
    if (!$value$plusargs("offset_um=%f", offset_um)) offset_um = 8.75;
    if (!$value$plusargs("skew_ps=%f", skew_ps)) skew_ps = 25.0;
    if (!$value$plusargs("even_odd_skew_ps=%f", even_odd_skew_ps)) even_odd_skew_ps = 0.0;
    if (!$value$plusargs("slicer_offset_mv=%f", slicer_offset_mv)) slicer_offset_mv = 15.0;
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("dac_tau_ps=%f", dac_tau_ps)) dac_tau_ps = 5000.0;
    if (!$value$plusargs("deskew_step_ps=%f", deskew_step_ps)) deskew_step_ps = 1.9;
    if (!$value$plusargs("rx_phase=%d", rx_phase)) rx_phase = 0;
    if (!$value$plusargs("setup_ps=%f", setup_ps)) setup_ps = 30.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 7;
    for (int k = 0; k < BITS; k++) begin
      skew_even[k]   = k == 0 ? 0.0 : skew_ps * (2.0 * uniform() - 1.0);
      skew_odd[k]    = skew_even[k] + even_odd_skew_ps;
      offset_even[k] = k == 0 ? 0.0 : slicer_offset_mv * (2.0 * uniform() - 1.0);
      offset_odd[k]  = k == 0 ? 0.0 : slicer_offset_mv * (2.0 * uniform() - 1.0);
    end
  end

  // clocks
  real tx_start;
  bit  started;

  initial begin
    tx_clk_o = 1'b0;
    started  = 1'b0;
    wait (enable_i);
    forever begin
      #312.5 tx_clk_o = ~tx_clk_o;
      if (tx_clk_o && !started) begin
        started  = 1'b1;
        tx_start = $realtime;
      end
    end
  end

  initial begin
    rx_clk_o = 1'b0;
    wait (started);
    #(TxLatencyPs + ClockLeadPs + 100.0);
    repeat (rx_phase) #(2.0 * Ui);
    forever begin
      if (fwd_en_i) begin
        rx_clk_o = 1'b1;
        #312.5 rx_clk_o = 1'b0;
        #312.5;
      end else begin
        #625.0;
      end
    end
  end

  // transmit side: targets and edge start values a unit interval
  real target [BITS][Depth];
  real start [BITS][Depth];
  real mean [BITS];
  real level [BITS];
  int  sent;
  logic [6:0] outer_low, outer_high;

  function automatic real coupling(logic [5:0] enable);
    real plate_low, plate_high, low, high, overlap;
    overlap    = 0.0;
    plate_low  = offset_um - 35.0;
    plate_high = offset_um + 35.0;
    for (int s = 0; s < 6; s++) begin
      low  = -52.5 + 17.5 * s;
      high = low + 17.5;
      if (low < plate_low) low = plate_low;
      if (high > plate_high) high = plate_high;
      if (enable[s] && high > low) overlap += high - low;
    end
    return overlap / 70.0;
  endfunction

  initial begin
    sent       = 0;
    outer_low  = 7'h35;
    outer_high = 7'h4a;
    for (int k = 0; k < BITS; k++) begin
      mean[k]  = 0.0;
      level[k] = 0.0;
    end
  end

  initial begin
    real drive [BITS];
    real alpha_plate, edge_decay, x, y_target;
    edge_decay = $exp(-Ui / EdgeTauPs);
    forever begin
      @(posedge tx_clk_o);
      for (int j = 0; j < 8; j++) begin
        for (int k = 0; k < BITS; k++) begin
          drive[k] = tx_bits_i[k][j] ? SwingMv * coupling(tx_en_i[k]) : 0.0;
        end
        outer_low  = {outer_low[5:0], outer_low[6] ^ outer_low[5]};
        outer_high = {outer_high[5:0], outer_high[6] ^ outer_high[5]};
        alpha_plate = 1.0 - $exp(-Ui / (settle_i ? SettleTauPs : PlateTauPs));
        for (int k = 0; k < BITS; k++) begin
          x = drive[k];
          x += CrosstalkMv / SwingMv * (k > 0 ? drive[k - 1] : SwingMv * real'(outer_low[6]));
          x += CrosstalkMv / SwingMv * (k < BITS - 1 ? drive[k + 1] : SwingMv * real'(outer_high[6]));
          mean[k] += (x - mean[k]) * alpha_plate;
          y_target = TripMv + x - mean[k];
          target[k][sent % Depth] = y_target;
          start[k][sent % Depth]  = level[k];
          level[k] = y_target + (level[k] - y_target) * edge_decay;
        end
        sent++;
      end
    end
  end

  function automatic real slicer_input(logic [$clog2(BITS)-1:0] k, real time_ps);
    real since;
    int  n;
    since = time_ps - tx_start - TxLatencyPs;
    if (since < 0.0) return TripMv;
    n = int'($floor(since / Ui));
    if (n >= sent || n < sent - Depth + 16) return TripMv;
    return target[k][n % Depth]
         + (start[k][n % Depth] - target[k][n % Depth]) * $exp(-(since - n * Ui) / EdgeTauPs);
  endfunction

  // receive side
  real dac_even [BITS], dac_odd [BITS];

  initial begin
    for (int k = 0; k < BITS; k++) begin
      dac_even[k] = DacLowMv + 64.0 * DacStepMv;
      dac_odd[k]  = DacLowMv + 64.0 * DacStepMv;
    end
  end

  function automatic real jitter();
    return jitter_ps * (2.0 * uniform() - 1.0);
  endfunction

  initial begin
    real frame_start, even_base, odd_base, alpha_dac, even_time, odd_time;
    int  first;
    alpha_dac = 1.0 - $exp(-625.0 / dac_tau_ps);
    forever begin
      @(negedge rx_clk_o);
      // the frame two cycles back is complete
      frame_start = $realtime - 312.5 - 2.0 * 625.0;
      for (int k = 0; k < BITS; k++) begin
        dac_even[k] += (DacLowMv + vref_even_i[k] * DacStepMv - dac_even[k]) * alpha_dac;
        dac_odd[k]  += (DacLowMv + vref_odd_i[k] * DacStepMv - dac_odd[k]) * alpha_dac;
        even_base = tx_start + TxLatencyPs + ClockLeadPs + DeskewBasePs
                  + deskew_even_i[k] * deskew_step_ps + skew_even[k];
        odd_base  = tx_start + TxLatencyPs + ClockLeadPs + Ui + DeskewBasePs
                  + deskew_odd_i[k] * deskew_step_ps + skew_odd[k];
        // strobe retiming: the first even sample at least a set-up time after the strobe
        first = int'($ceil((frame_start + setup_ps + (strobe_sel_i[k] ? Ui : 0.0) - even_base
                            + jitter()) / (2.0 * Ui)));
        for (int i = 0; i < 4; i++) begin
          even_time = even_base + (first + i) * 2.0 * Ui + jitter();
          odd_time  = odd_base + (first + i) * 2.0 * Ui + jitter();
          rx_q_o[k][2 * i]     = slicer_input(k[$clog2(BITS)-1:0], even_time) + offset_even[k]
                                 > dac_even[k];
          rx_q_o[k][2 * i + 1] = slicer_input(k[$clog2(BITS)-1:0], odd_time) + offset_odd[k]
                                 > dac_odd[k];
        end
      end
    end
  end

endmodule
