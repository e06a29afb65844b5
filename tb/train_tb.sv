`timescale 1ps / 1fs

module train_tb;
  import domcap_pkg::*;

  localparam int         Bits          = 16;
  localparam int         SidebandDepth = 32;
  localparam real        CtlPeriodPs   = 5003.0;
  localparam logic [7:0] Control       = 8'h00;
  localparam logic [7:0] Status        = 8'h04;
  localparam logic [7:0] Interrupt     = 8'h08;
  localparam logic [7:0] TimeoutWake   = 8'h10;
  localparam int         WakeTimeout   = 300;
  localparam int         WakeWordsMost = 32;
  int                    wake_most;
  localparam int         HeldWords     = 100;
  localparam int         ShortTimeout  = 200;
  localparam logic [5:0] WakeFailFlag  = 6'b100000;
  localparam string      StageNames [8] = '{"off", "wake", "steer", "park", "deskew", "align",
                                            "verify", "active_entry"};

  logic                  enable, tx_clk, rx_clk, ctl_clk, rst_n, ctl_rst_n;
  logic [Bits-1:0][15:0] tx_data, rx_data;
  logic                  word_ready, wake, fwd_en, fwd_en_channel, settle, clk_settle, data_valid;
  logic [Bits-1:0][7:0]  tx_bits, rx_q, rx_q_model;
  logic [Bits-1:0][5:0]  tx_en;
  logic [Bits-1:0][6:0]  vref_even, vref_odd;
  logic [Bits-1:0][5:0]  deskew_even, deskew_odd;
  logic [Bits-1:0]       strobe_sel;
  sideband_t             sideband_rx, sideband_tx;
  sideband_t             pipe [SidebandDepth];
  logic                  reg_we, reg_re, irq;
  logic [7:0]            reg_addr;
  logic [31:0]           reg_wdata, reg_rdata;

  tx_logic #(
    .BITS(Bits)
  ) u_tx (
    .clk_i       (tx_clk),
    .rst_ni      (rst_n),
    .data_i      (tx_data),
    .word_ready_o(word_ready),
    .wake_i      (wake),
    .sideband_i  (sideband_tx),
    .tx_bits_o   (tx_bits),
    .tx_en_o     (tx_en),
    .fwd_en_o    (fwd_en)
  );

`ifdef STANDIN
  standin_group #(
`else
  group_model #(
`endif
    .BITS(Bits)
  ) u_channel (
    .enable_i     (enable),
    .tx_clk_o     (tx_clk),
    .tx_bits_i    (tx_bits),
    .tx_en_i      (tx_en),
    .fwd_en_i     (fwd_en_channel),
    .settle_i     (settle),
    .vref_even_i  (vref_even),
    .vref_odd_i   (vref_odd),
    .deskew_even_i(deskew_even),
    .deskew_odd_i (deskew_odd),
    .strobe_sel_i (strobe_sel),
    .rx_clk_o     (rx_clk),
    .rx_q_o       (rx_q_model)
  );

  rx_logic #(
    .BITS(Bits)
  ) u_rx (
    .clk_i        (rx_clk),
    .ctl_clk_i    (ctl_clk),
    .ctl_rst_ni   (ctl_rst_n),
    .rx_q_i       (rx_q),
    .settle_o     (settle),
    .clk_settle_o (clk_settle),
    .vref_even_o  (vref_even),
    .vref_odd_o   (vref_odd),
    .deskew_even_o(deskew_even),
    .deskew_odd_o (deskew_odd),
    .strobe_sel_o (strobe_sel),
    .sideband_o   (sideband_rx),
    .data_o       (rx_data),
    .data_valid_o (data_valid),
    .reg_we_i     (reg_we),
    .reg_re_i     (reg_re),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (reg_wdata),
    .reg_rdata_o  (reg_rdata),
    .irq_o        (irq)
  );

  // sideband: a pipe of 16 word clocks outside the product
  initial begin
    for (int i = 0; i < SidebandDepth; i++) pipe[i] = '0;
    forever begin
      @(posedge rx_clk);
      for (int i = SidebandDepth - 1; i > 0; i--) pipe[i] = pipe[i - 1];
      pipe[0] = sideband_rx;
    end
  end
  assign sideband_tx = pipe[SidebandDepth - 1];

  // case controls
  bit         no_clock, expect_fail, may_fail, train_only, marker_data, flags_at_least, any_flag;
  bit         first_word_marker, held_warm, held_cold, long_idle, override_after_fail;
  int         expected_steer, train_again, timeout_stage, timeout_cycles, held_bit;
  int         limit_us;
  logic [5:0] expected_flags;
  string      out_dir;
  int         trace_file;

  assign fwd_en_channel = fwd_en && !no_clock;

  // one bit's deser4 outputs held still, as if its slicers saw nothing
  logic [Bits-1:0] held;
  always_comb begin
    for (int k = 0; k < Bits; k++) rx_q[k] = held[k] ? 8'h00 : rx_q_model[k];
  end

  task automatic hold_bit();
    $display("holding bit %0d for %0d words", held_bit, HeldWords);
    held[held_bit] = 1'b1;
    repeat (2 * HeldWords) @(posedge rx_clk);
    held[held_bit] = 1'b0;
  endtask

  initial begin
    ctl_clk = 1'b0;
    forever #(CtlPeriodPs / 2.0) ctl_clk = ~ctl_clk;
  end

  // user words: a count and the bit index, so a received word shows its own place; the count
  // moves on falling edges, clear of the rising edge that takes the word
  logic [11:0] count;
  initial begin
    count = '0;
    forever begin
      @(negedge tx_clk);
      if (word_ready) count = count + 12'd1;
    end
  end

  // probes into the lanes
  logic [Bits-1:0][14:0] tx_scrambler;
  logic [Bits-1:0][2:0]  tx_pattern;
  logic [Bits-1:0][1:0]  tx_markers;
  logic [Bits-1:0][1:0]  tx_steer;
  logic [Bits-1:0][6:0]  high_even, low_even, high_odd, low_odd;

  for (genvar k = 0; k < Bits; k++) begin : gen_probe
    assign tx_scrambler[k] = u_tx.gen_lane[k].u_lane.scrambler_q;
    assign tx_steer[k]     = u_tx.gen_lane[k].u_lane.steer_q;
    assign tx_pattern[k]   = u_tx.gen_lane[k].u_lane.pattern_q;
    assign tx_markers[k]   = u_tx.gen_lane[k].u_lane.markers_q;
    assign high_even[k]    = u_rx.gen_lane[k].u_lane.u_level_even.high_q;
    assign low_even[k]     = u_rx.gen_lane[k].u_lane.u_level_even.code_q;
    assign high_odd[k]     = u_rx.gen_lane[k].u_lane.u_level_odd.high_q;
    assign low_odd[k]      = u_rx.gen_lane[k].u_lane.u_level_odd.code_q;
  end

  // a first word after the markers that scrambles to the marker itself (0x8bc5 on bit 0)
  function automatic logic [15:0] marker_first_word(int k);
    return MarkerWord ^ scrambler_word(scrambler_seed(k));
  endfunction

  always_comb begin
    for (int k = 0; k < Bits; k++) begin
      if (marker_data || (first_word_marker && tx_scrambler[k] == scrambler_seed(k))) begin
        tx_data[k] = MarkerWord ^ scrambler_word(tx_scrambler[k]);
      end else begin
        tx_data[k] = {count, 4'(k)};
      end
    end
  end

  int failures;

  // a word is two transmit clock cycles
  real word_ps;
  initial begin
    real rise_ps;
    word_ps = 1250.0;
    @(posedge tx_clk);
    rise_ps = $realtime;
    @(posedge tx_clk);
    word_ps = 2.0 * ($realtime - rise_ps);
  end

  task automatic fail(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  // clk_rx settles with the first wake after reset only, and never without settle
  int clk_settle_starts;
  initial begin
    clk_settle_starts = 0;
    forever begin
      @(posedge clk_settle);
      clk_settle_starts++;
    end
  end
  initial forever begin
    @(posedge rx_clk);
    if (clk_settle && !settle) fail("clk_settle high without settle");
  end

  // every request completes only once the engine has answered it since it was issued
  int engine_answers;
  initial begin
    engine_answers = 0;
    forever begin
      @(u_rx.u_engine.done_q);
      engine_answers++;
    end
  end

  // settle only in WAKE, or in the stop that follows its time-out
  localparam logic [3:0] SeqWake = 4'd1, SeqEnter = 4'd7, SeqStop = 4'd12;
  initial begin
    int  answers_at_issue;
    bit  settle_seen, early_seen;
    answers_at_issue = 0;
    settle_seen      = 1'b0;
    early_seen       = 1'b0;
    forever begin
      @(posedge ctl_clk);
      if (u_rx.u_sequencer.complete && engine_answers == answers_at_issue && !early_seen) begin
        fail($sformatf("sequencer state %0d completed with no answer from the engine",
                       u_rx.u_sequencer.state_q));
        early_seen = 1'b1;
      end
      if (u_rx.u_sequencer.issue) answers_at_issue = engine_answers;
      @(negedge ctl_clk);
      if ((settle || clk_settle) && u_rx.u_sequencer.state_q != SeqWake
          && u_rx.u_sequencer.state_q != SeqStop && !settle_seen) begin
        fail($sformatf("settle high in sequencer state %0d", u_rx.u_sequencer.state_q));
        settle_seen = 1'b1;
      end
    end
  end

  // the bench drives on falling edges, the logic samples on rising edges
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge ctl_clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge ctl_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge ctl_clk);
    reg_re   = 1'b1;
    reg_addr = address;
    @(negedge ctl_clk);
    reg_re = 1'b0;
    value  = reg_rdata;
  endtask

  // count of the first data word that each bit sends after its markers
  logic [Bits-1:0][11:0] first_sent_count;
  initial begin
    first_sent_count = '0;
    forever begin
      @(posedge tx_clk);
      for (int k = 0; k < Bits; k++) begin
        if (!u_tx.phase_q && tx_pattern[k] == PatternData && tx_markers[k] == '0
            && tx_scrambler[k] == scrambler_seed(k)) begin
          first_sent_count[k] = tx_data[k][15:4];
        end
      end
    end
  end

  // received words: every in-service bit shows the same count, one more than the last, after the
  // first word where that one scrambles to the marker; data_valid is high one cycle a word, so a
  // gap is two cycles without it
  int          good_words, bad_words;
  real         first_good_ps;
  initial begin
    logic [11:0] last_count, word_count;
    bit          have_last, good, found, first_word;
    int          quiet_cycles;
    good_words    = 0;
    bad_words     = 0;
    first_good_ps = 0.0;
    have_last     = 1'b0;
    first_word    = 1'b1;
    last_count    = '0;
    quiet_cycles  = 0;
    forever begin
      @(posedge rx_clk);
      quiet_cycles = data_valid ? 0 : quiet_cycles + 1;
      if (quiet_cycles > 1) begin
        have_last  = 1'b0;
        first_word = 1'b1;
      end
      if (data_valid) begin
        good = 1'b1;
        if (first_word && first_word_marker) begin
          for (int k = 0; k < Bits; k++) begin
            if (u_rx.in_service[k]) good &= rx_data[k] == marker_first_word(k);
          end
        end else begin
          found      = 1'b0;
          word_count = '0;
          for (int k = 0; k < Bits; k++) begin
            if (u_rx.in_service[k]) begin
              if (!found) word_count = rx_data[k][15:4];
              found = 1'b1;
              good &= rx_data[k][3:0] == 4'(k) && rx_data[k][15:4] == word_count;
              // no word lost at the start, unless a held bit kept the group waiting
              if (first_word && !held_warm && !held_cold && word_count != first_sent_count[k]) begin
                good = 1'b0;
                $display("bit %0d's first word after a wake has count %0h, sent %0h", k, word_count,
                         first_sent_count[k]);
              end
            end
          end
          if (have_last) good &= word_count == last_count + 12'd1;
          last_count = word_count;
          have_last  = 1'b1;
        end
        first_word = 1'b0;
        if (good) begin
          good_words++;
          if (first_good_ps == 0.0) first_good_ps = $realtime;
        end else begin
          bad_words++;
        end
      end
    end
  end

  // park's sideband update, sent and then applied at the transmitter
  logic park_update;
  bit   park_sent;
  real  park_delivered_ps;
  initial begin
    logic update_last;
    park_sent   = 1'b0;
    update_last = 1'b0;
    forever begin
      @(negedge rx_clk);
      if (u_rx.u_engine.stage_q == StagePark && sideband_rx.update != update_last) begin
        park_update = sideband_rx.update;
        park_sent   = 1'b1;
      end
      update_last = sideband_rx.update;
    end
  end

  // no deskew measurement before the transmitter holds the parked steering
  real first_deskew_ps;
  bit  deskew_steer_held;
  initial begin
    park_delivered_ps = 0.0;
    first_deskew_ps   = 0.0;
    deskew_steer_held = 1'b0;
    forever begin
      @(negedge tx_clk);
      if (park_sent && park_delivered_ps == 0.0 && u_tx.update_seen_q == park_update &&
          !u_tx.apply_pending_q) begin
        park_delivered_ps = $realtime;
      end
      if (u_rx.command.op == OpDeskewMeasure && first_deskew_ps == 0.0) begin
        first_deskew_ps   = $realtime;
        deskew_steer_held = 1'b1;
        for (int k = 0; k < Bits; k++) deskew_steer_held &= tx_steer[k] == u_rx.codes[k].steer;
      end
    end
  end

  // the first sideband update to reach the transmitter after a time
  real sideband_watch_ps, sideband_moved_ps;
  initial begin
    logic update_last;
    sideband_watch_ps = 0.0;
    sideband_moved_ps = 0.0;
    update_last       = 1'b0;
    forever begin
      @(negedge tx_clk);
      if (sideband_watch_ps > 0.0 && sideband_moved_ps == 0.0 && sideband_tx.update != update_last) begin
        sideband_moved_ps = $realtime;
      end
      update_last = sideband_tx.update;
    end
  end

  // trace of steering, references, deskew codes and measured levels
  initial begin
    codes_t [Bits-1:0] last;
    lane_command_t     command_last;
    last         = '0;
    command_last = '0;
    forever begin
      @(posedge rx_clk);
      if (trace_file != 0) begin
        for (int k = 0; k < Bits; k++) begin
          if (u_rx.codes[k] != last[k]) begin
            $fdisplay(trace_file, "%.3f code %0d %0d %0d %0d %0d %0d %0d", $realtime / 1.0e3, k,
                      u_rx.codes[k].steer, u_rx.codes[k].vref_even, u_rx.codes[k].vref_odd,
                      u_rx.codes[k].deskew_even, u_rx.codes[k].deskew_odd,
                      u_rx.codes[k].strobe_sel);
          end
        end
        if (u_rx.command != command_last && u_rx.command.op == OpStoreLow) begin
          for (int k = 0; k < Bits; k++) begin
            if (k % 2 == int'(u_rx.command.pass)) begin
              $fdisplay(trace_file, "%.3f level %0d %0d %0d %0d %0d %0d", $realtime / 1.0e3, k,
                        u_rx.command.position, high_even[k], low_even[k], high_odd[k],
                        low_odd[k]);
            end
          end
        end
      end
      last         = u_rx.codes;
      command_last = u_rx.command;
    end
  end

  // stage lengths in words
  initial begin
    real        start_ps;
    logic [3:0] state_last;
    start_ps   = 0.0;
    state_last = '0;
    forever begin
      @(posedge ctl_clk);
      if (u_rx.u_sequencer.state_q != state_last) begin
        if (state_last >= 4'd1 && state_last <= 4'd7) begin
          $display("%s_words = %0d", StageNames[state_last[2:0]], int'(($realtime - start_ps) / word_ps));
        end
        if (trace_file != 0) begin
          $fdisplay(trace_file, "%.3f stage %0d", $realtime / 1.0e3, u_rx.u_sequencer.state_q);
        end
        start_ps   = $realtime;
        state_last = u_rx.u_sequencer.state_q;
      end
    end
  end

  // cold training, within 40 us, or 10 us where it is meant to fail
  real train_us, limit_ps, train_ps, no_clock_ps;
  task automatic train(output bit trained, output bit ended);
    logic [31:0] value;
    real         verified_ps;
    write_register(Control, 32'h1);
    train_ps    = $realtime;

    // a second train command while the first runs, and settings written under it, are ignored
    if (train_again > 0) begin
      repeat (train_again - 2) @(negedge ctl_clk);
      write_register(Control, 32'h1);
      write_register(8'h2c, {16'd0, 8'd12, 8'd20});
    end

    verified_ps = 0.0;
    no_clock_ps = 0.0;
    value       = '0;
    while (!value[5] && !value[6] && $realtime - train_ps < limit_ps) begin
      read_register(Status, value);
      if (value[7] && verified_ps == 0.0) verified_ps = $realtime;
      if (value[9] && no_clock_ps == 0.0) no_clock_ps = $realtime;
    end
    trained  = value[5];
    ended    = value[5] || value[6];
    train_us = (verified_ps - train_ps) / 1.0e6;
    $display("status = %08h", value);
    $display("search_wait_words = %0d", u_rx.settings.search_wait);
    if (train_again > 0 && u_rx.settings.search_wait != 8'd16) fail("settings written during training were taken");
    if (!trained) begin
      if (value[6]) $display("cold_training_us: no value, training failed");
      else $display("cold_training_us: no value, training did not end within the bench's limit");
    end
    if (!irq) fail("no interrupt after training");
    read_register(Interrupt, value);
    if (value[2] != held_cold) fail($sformatf("interrupt %0h after training", value));
    write_register(Interrupt, 32'h7);
  endtask

  task automatic report_codes(input bit trained);
    int   codes_file;
    logic flagged;
    codes_file = 0;
    flagged    = 1'b0;
    if (out_dir != "") begin
      codes_file = $fopen({out_dir, "/codes.txt"}, "w");
      if (codes_file == 0) $fatal(1, "cannot write %s/codes.txt", out_dir);
      $fdisplay(codes_file, "# bit steer vref_even vref_odd deskew_even deskew_odd strobe_sel flags");
    end
    for (int k = 0; k < Bits; k++) begin
      logic [31:0] codes, state, levels;
      read_register(8'h40 + 8'(4 * k), codes);
      read_register(8'h80 + 8'(4 * k), state);
      read_register(8'hc0 + 8'(4 * k), levels);
      $display("bit %2d steer %0d vref %3d %3d deskew %2d %2d strobe %0d slip %2d delay %0d flags %06b errors %0d separations %0d %0d %0d",
               k, state[1:0], codes[6:0], codes[14:8], codes[21:16], codes[29:24], state[2],
               state[7:4], state[3], state[13:8], state[31:16], levels[7:0], levels[15:8],
               levels[23:16]);
      flagged |= state[13:8] != '0;
      if (codes_file != 0) begin
        $fdisplay(codes_file, "%0d %0d %0d %0d %0d %0d %0d %0d", k, state[1:0], codes[6:0],
                  codes[14:8], codes[21:16], codes[29:24], state[2], state[13:8]);
      end
      if (expected_steer >= 0 && state[1:0] != 2'(expected_steer)) begin
        fail($sformatf("bit %0d steer %0d, expected %0d", k, state[1:0], expected_steer));
      end
      if (held_cold && k == held_bit) begin
        if (state[13:8] != WakeFailFlag) fail($sformatf("bit %0d flags %06b after missing the wake", k, state[13:8]));
      end else if (flags_at_least ? (state[13:8] & expected_flags) != expected_flags
                                  : state[13:8] != expected_flags) begin
        fail($sformatf("bit %0d flags %06b, expected %s %06b", k, state[13:8],
                       flags_at_least ? "at least" : "exactly", expected_flags));
      end
      if (any_flag && state[13:8] == '0) fail($sformatf("bit %0d not flagged", k));
      if (codes[31:30] != '0 || codes[23:22] != '0 || codes[15] || codes[7] ||
          state[15:14] != '0 || levels[31:24] != '0) begin
        fail($sformatf("bit %0d reserved register bits set", k));
      end
`ifdef STANDIN
      check_references(k, codes[6:0], codes[14:8]);
`endif
    end
    if (codes_file != 0) $fclose(codes_file);
    if (trained) begin
      if (flagged) $display("cold_training_us: no value, bits end flagged");
      else $display("cold_training_us = %.3f", train_us);
    end
  endtask

`ifdef STANDIN
  // the stand-in knows its eye centre: the trip point plus the slicer's offset
  task automatic check_references(input int k, input logic [6:0] even, input logic [6:0] odd);
    real ideal_even, ideal_odd;
    ideal_even = (u_channel.TripMv + u_channel.offset_even[k] - u_channel.DacLowMv)
               / u_channel.DacStepMv;
    ideal_odd  = (u_channel.TripMv + u_channel.offset_odd[k] - u_channel.DacLowMv)
               / u_channel.DacStepMv;
    if (real'(even) - ideal_even > 2.0 || ideal_even - real'(even) > 2.0 ||
        real'(odd) - ideal_odd > 2.0 || ideal_odd - real'(odd) > 2.0) begin
      fail($sformatf("bit %0d references %0d %0d against %.1f %.1f", k, even, odd, ideal_even,
                     ideal_odd));
    end
  endtask
`endif

  task automatic idle_and_wake();
    logic [31:0] value;
    real         wake_ps;
    int          wake_words;

    // time-outs all shorter than the idle stay that follows
    if (long_idle) begin
      for (int stage = 0; stage < 7; stage++) write_register(TimeoutWake + 8'(4 * stage), ShortTimeout);
    end

    // idle, optionally with the marker's value sent as data just after the command
    write_register(Control, 32'h2);
    marker_data = $test$plusargs("marker_data");
    repeat (40) @(posedge ctl_clk);
    marker_data = 1'b0;
    repeat (long_idle ? 2 * ShortTimeout : 20) @(posedge ctl_clk);
    read_register(Status, value);
    if (value != {16'(u_rx.in_service), 16'h00aa}) fail($sformatf("idle status %08h", value));
    if (data_valid) fail("data valid in idle");

    // warm wake at the transmitter, with no sideband update in its path
    good_words    = 0;
    bad_words     = 0;
    first_good_ps = 0.0;
    @(negedge tx_clk);
    wake              = 1'b1;
    wake_ps           = $realtime;
    sideband_watch_ps = wake_ps;
    if (held_warm) fork hold_bit(); join_none
    @(negedge tx_clk);
    wake = 1'b0;
    repeat (2 * HeldWords) @(posedge rx_clk);
    if (first_good_ps == 0.0) begin
      fail("no error-free word after the warm wake");
    end else begin
      wake_words = int'($ceil((first_good_ps - wake_ps) / word_ps));
      $display("warm_wake_words = %0d", wake_words);
      if (wake_words > wake_most) fail($sformatf("warm wake took %0d words", wake_words));
      if (sideband_moved_ps > 0.0 && sideband_moved_ps <= first_good_ps) begin
        fail("a sideband update reached the transmitter within the warm wake");
      end
    end
    if (bad_words > 0 || good_words < 50) begin
      fail($sformatf("after the warm wake %0d good and %0d bad words", good_words, bad_words));
    end

    // a bit that missed the wake is flagged, out of service, and raised the interrupt
    if (held_warm) begin
      read_register(8'h80 + 8'(4 * held_bit), value);
      if (value[13:8] != WakeFailFlag) fail($sformatf("bit %0d flags %06b after missing the wake", held_bit, value[13:8]));
      if (u_rx.in_service[held_bit]) fail($sformatf("bit %0d still in service after missing the wake", held_bit));
      read_register(Interrupt, value);
      if (value != 32'h4) fail($sformatf("interrupt %0h after a missed wake", value));
      write_register(Interrupt, 32'h7);
    end
    read_register(Status, value);
    if (value != {16'(u_rx.in_service), 16'h00a8}) fail($sformatf("status after the warm wake %08h", value));

    // idle again, and a wake from the receiver through the sideband
    write_register(Control, 32'h2);
    repeat (60) @(posedge ctl_clk);
    good_words = 0;
    bad_words  = 0;
    write_register(Control, 32'h4);
    repeat (60) @(posedge ctl_clk);
    read_register(Status, value);
    if (value != {16'(u_rx.in_service), 16'h00a8}) fail($sformatf("status after the wake %08h", value));
    if (bad_words > 0 || good_words < 50) begin
      fail($sformatf("after the wake %0d good and %0d bad words", good_words, bad_words));
    end
  endtask

  task automatic wait_not_busy();
    logic [31:0] value;
    value = 32'h10;
    for (int i = 0; i < 100 && value[4]; i++) read_register(Status, value);
    if (value[4]) fail($sformatf("still busy, status %08h", value));
  endtask

  // codes written with override reach the outputs
  task automatic override();
    logic [31:0] value;
    write_register(Control, 32'h8);
    wait_not_busy();
    write_register(8'h40, {2'd0, 6'd17, 2'd0, 6'd21, 1'b0, 7'd90, 1'b0, 7'd30});
    wait_not_busy();
    if (vref_even[0] != 7'd30 || vref_odd[0] != 7'd90 || deskew_even[0] != 6'd21 ||
        deskew_odd[0] != 6'd17) begin
      fail("override codes did not reach the outputs");
    end
    read_register(8'h40, value);
    if (value != {2'd0, 6'd17, 2'd0, 6'd21, 1'b0, 7'd90, 1'b0, 7'd30}) fail("override readback");
  endtask

  // a run that gives no verdict within its count of simulated time stops without one
  initial begin
    if (!$value$plusargs("limit_us=%d", limit_us)) limit_us = 60;
    repeat (limit_us) #1.0e6;
    $fatal(1, "no verdict within %0d us of simulated time", limit_us);
  end

  initial begin
    bit          trained, ended;
    logic [31:0] value;
    failures       = 0;
    trace_file     = 0;
    marker_data    = 1'b0;
    no_clock       = $test$plusargs("no_clock");
    expect_fail    = $test$plusargs("expect_fail");
    may_fail       = $test$plusargs("may_fail");
    train_only     = $test$plusargs("train_only");
    any_flag       = $test$plusargs("any_flag");
    flags_at_least = $test$plusargs("flags_at_least") || any_flag;
    first_word_marker   = $test$plusargs("first_word_marker");
    held_warm           = $test$plusargs("held_warm");
    held_cold           = $test$plusargs("held_cold");
    long_idle           = $test$plusargs("long_idle");
    override_after_fail = $test$plusargs("override_after_fail");
    held                = '0;
    limit_ps       = expect_fail ? 10.0e6 : 40.0e6;
    if (!$value$plusargs("train_again=%d", train_again)) train_again = 0;
    if (!$value$plusargs("timeout_stage=%d", timeout_stage)) timeout_stage = -1;
    if (!$value$plusargs("timeout_cycles=%d", timeout_cycles)) timeout_cycles = 0;
    if (!$value$plusargs("held_bit=%d", held_bit)) held_bit = 5;
    if (!$value$plusargs("wake_most=%d", wake_most)) wake_most = WakeWordsMost;
    if (!$value$plusargs("expected_steer=%d", expected_steer)) expected_steer = -1;
    if (!$value$plusargs("expected_flags=%d", expected_flags)) expected_flags = '0;
    if (!$value$plusargs("out=%s", out_dir)) out_dir = "";
    if (out_dir != "") begin
      trace_file = $fopen({out_dir, "/trace.txt"}, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s/trace.txt", out_dir);
      $fdisplay(trace_file, "# time_ns code bit steer vref_even vref_odd deskew_even deskew_odd strobe_sel");
      $fdisplay(trace_file, "# time_ns level bit position high_even low_even high_odd low_odd");
      $fdisplay(trace_file, "# time_ns stage state");
    end
    enable    = 1'b0;
    wake      = 1'b0;
    reg_we    = 1'b0;
    reg_re    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    rst_n     = 1'b0;
    ctl_rst_n = 1'b0;

    // both sides held in reset with their clocks running
    #1000.0 enable = 1'b1;
    #50000.0;
    rst_n     = 1'b1;
    ctl_rst_n = 1'b1;
    #20000.0;

    write_register(TimeoutWake, 32'(WakeTimeout));
    read_register(TimeoutWake, value);
    if (value != 32'(WakeTimeout)) fail("time-out register readback");
    if (timeout_stage >= 0) write_register(TimeoutWake + 8'(4 * timeout_stage), 32'(timeout_cycles));

    // the bit held from the cold entry into ACTIVE
    if (held_cold) fork
      begin
        wait (u_rx.u_sequencer.state_q == SeqEnter);
        hold_bit();
      end
    join_none

    train(trained, ended);
    if (!ended) fail("training did not end");
    if (expect_fail) begin
      read_register(Status, value);
      if (trained || !value[6]) fail("training did not fail");
      if (no_clock && no_clock_ps == 0.0) fail("no_clock not flagged");
      if (no_clock && no_clock_ps - train_ps > WakeTimeout * CtlPeriodPs) begin
        fail($sformatf("no_clock flagged %.0f ns after the train command, beyond the wake time-out",
                       (no_clock_ps - train_ps) / 1.0e3));
      end
      read_register(TimeoutWake, value);
      if (value != 32'(WakeTimeout)) fail("registers not readable after the failure");
      report_codes(trained);
      if (override_after_fail) override();
    end else if (!trained) begin
      if (!may_fail) fail("training did not succeed");
      report_codes(trained);
    end else begin
      if (park_delivered_ps == 0.0) fail("the parked steering never reached the transmitter");
      if (first_deskew_ps <= park_delivered_ps) begin
        fail("deskew measured before the parked steering reached the transmitter");
      end
      if (!deskew_steer_held) fail("the transmitter's steering differs from the parked codes at deskew");
      report_codes(trained);
      if (!train_only) begin
        repeat (64) @(posedge rx_clk);
        if (good_words < 20 || bad_words > 0) begin
          fail($sformatf("active: %0d good and %0d bad words", good_words, bad_words));
        end
        idle_and_wake();
        override();
      end
    end

    if (trace_file != 0) $fclose(trace_file);
    if (clk_settle_starts > 1) fail($sformatf("clk_settle rose %0d times after one reset", clk_settle_starts));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
