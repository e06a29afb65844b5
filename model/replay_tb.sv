module replay_tb;
  import model_pkg::*;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int BITS = 16;
  // run on past the last stream bit
  localparam int FLUSH_BITS = 40;

  typedef struct {
    int steer;
    int vref_even;
    int vref_odd;
    int deskew_even;
    int deskew_odd;
    int strobe_sel;
    real settle_release_ps;
    string bit0;
    string bit1;
    string outer;
  } stimulus_t;

  stimulus_t stimulus;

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
  logic [7:0]            rx_q_bit0;
  logic [BITS-1:1][7:0]  rx_q_unused;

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
    .rx_q_o({rx_q_unused, rx_q_bit0})
  );

  // stimulus file

  function automatic int code_of(string text, string name, int codes);
    if (!is_number(text) || text.atoi() < 0 || text.atoi() >= codes || text != $sformatf("%0d", text.atoi()))
      $fatal(1, "replay: %s '%s' is not a code 0..%0d", name, text, codes - 1);
    return text.atoi();
  endfunction

  function automatic string stream_of(string text, string name);
    foreach (text[i])
      if (text[i] != "0" && text[i] != "1") $fatal(1, "replay: %s holds '%s'", name, text[i]);
    return text;
  endfunction

  function automatic void read_stimulus(string path);
    string value_of [string];
    string names [$];
    string name;
    read_pairs(path, "replay", value_of);
    names = '{"steer", "vref_even", "vref_odd", "deskew_even", "deskew_odd", "strobe_sel",
              "settle_release_ps", "stream_bit0", "stream_bit1", "stream_outer"};
    foreach (names[i])
      if (!value_of.exists(names[i])) $fatal(1, "replay: %s missing in %s", names[i], path);
    if (value_of.num() != names.size()) begin
      foreach (names[i]) value_of.delete(names[i]);
      void'(value_of.first(name));
      $fatal(1, "replay: unknown name %s in %s", name, path);
    end
    stimulus.steer = code_of(value_of["steer"], "steer", 3);
    stimulus.vref_even = code_of(value_of["vref_even"], "vref_even", DAC_CODES);
    stimulus.vref_odd = code_of(value_of["vref_odd"], "vref_odd", DAC_CODES);
    stimulus.deskew_even = code_of(value_of["deskew_even"], "deskew_even", DESKEW_CODES);
    stimulus.deskew_odd = code_of(value_of["deskew_odd"], "deskew_odd", DESKEW_CODES);
    stimulus.strobe_sel = code_of(value_of["strobe_sel"], "strobe_sel", 2);
    if (!is_number(value_of["settle_release_ps"]) || value_of["settle_release_ps"].atoreal() < 0.0)
      $fatal(1, "replay: settle_release_ps '%s' is not a time", value_of["settle_release_ps"]);
    stimulus.settle_release_ps = value_of["settle_release_ps"].atoreal();
    stimulus.bit0 = stream_of(value_of["stream_bit0"], "stream_bit0");
    stimulus.bit1 = stream_of(value_of["stream_bit1"], "stream_bit1");
    stimulus.outer = stream_of(value_of["stream_outer"], "stream_outer");
    if (stimulus.bit0.len() == 0) $fatal(1, "replay: stream_bit0 is empty");
    if (stimulus.bit1.len() < stimulus.bit0.len() || stimulus.outer.len() < stimulus.bit0.len())
      $fatal(1, "replay: the neighbour streams are shorter than stream_bit0");
  endfunction

  // run

  int wave_file;
  int bits_file;

  initial begin : run
    string path;
    real stop_ps;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "replay: no +stimulus=FILE");
    read_stimulus(path);
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "replay: no +wave=FILE");
    wave_file = $fopen(path, "w");
    if (wave_file == 0) $fatal(1, "replay: cannot write %s", path);
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "replay: no +bits=FILE");
    bits_file = $fopen(path, "w");
    if (bits_file == 0) $fatal(1, "replay: cannot write %s", path);

    enable = 1'b1;
    fwd_en = 1'b1;
    settle = 1'b1;
    tx_bits = '1;
    tx_en = '0;
    for (int s = 0; s < 4; s++) begin
      tx_en[0][stimulus.steer + s] = 1'b1;
      tx_en[1][stimulus.steer + s] = 1'b1;
    end
    vref_even = {BITS{7'(stimulus.vref_even)}};
    vref_odd = {BITS{7'(stimulus.vref_odd)}};
    deskew_even = {BITS{6'(stimulus.deskew_even)}};
    deskew_odd = {BITS{6'(stimulus.deskew_odd)}};
    strobe_sel = {BITS{1'(stimulus.strobe_sel)}};
    u_group.u_outer_left.load_stream(stimulus.outer);

    wait (ready);
    $fwrite(wave_file, "%.4f %.6f\n", 0.0, timing.amp_rest_v);
    wait_until(stimulus.settle_release_ps);
    settle = 1'b0;
    stop_ps = params.tx_b0_ps + 2.0 * params.ui_ps * options.tx_phase
            + (stimulus.bit0.len() + FLUSH_BITS) * params.ui_ps;
    wait_until(stop_ps);
    $fclose(wave_file);
    $fclose(bits_file);
    $finish;
  end

  // transmit, 0 after the streams end; stream bit i crosses at tx_b0_ps + i ui_ps
  always_ff @(posedge tx_clk) begin : send
    int first;
    first = 8 * int'($floor(($realtime - timing.tx_edge0_ps) / (8.0 * params.ui_ps) + 0.5));
    for (int k = 0; k < 8; k++) begin
      tx_bits[0][k] <= first + k < stimulus.bit0.len() && stimulus.bit0[first + k] == "1";
      tx_bits[1][k] <= first + k < stimulus.bit1.len() && stimulus.bit1[first + k] == "1";
    end
  end

  // amp output of bit 0
  always @(u_group.step)
    $fwrite(wave_file, "%.4f %.6f\n", u_group.t_ps, u_group.u_rx_amp.v_out_v[0]);

  // received bits, read as the logic reads them
  always @(posedge rx_clk) begin : receive
    string text;
    text = "";
    for (int i = 0; i < 8; i++) text = {text, rx_q_bit0[i] ? "1" : "0"};
    $fwrite(bits_file, "%.3f %s\n", $realtime, text);
  end

endmodule
