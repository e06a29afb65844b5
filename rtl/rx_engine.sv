module rx_engine import domcap_pkg::*; #(
  parameter int unsigned Bits = 16
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 step_b_i,
  input  tag_t                 request_i,
  input  stage_e               stage_i,
  input  settings_t            settings_i,
  input  logic [Bits-1:0]      in_service_i,
  input  logic [Bits-1:0]      running_i,
  input  logic [Bits-1:0][1:0] steer_i,
  input  logic                 any_sync_i,
  input  logic                 any_unclear_i,
  output lane_command_t        command_o,
  output logic                 load_o,
  output sideband_t            sideband_o,
  output logic                 settle_o,
  output logic                 clk_settle_o,
  output tag_t                 done_o,
  output logic                 lost_o
);

  // word counts less one
  localparam logic [7:0] SidebandWords = 8'd31;
  localparam logic [7:0] HoldWords     = 8'd3;
  localparam logic [7:0] SettleWords   = 8'd33;
  localparam logic [7:0] VerifyWords   = 8'd127;
  localparam logic [7:0] AlignWords    = 8'd47;
  localparam logic [7:0] WatchWords    = 8'd63;
  localparam logic [7:0] ParkSteps     = 8'd13;
  // a bit that has not seen the wake's marker pair eight words after the first bit did is taken
  // out of service; ALIGN puts every bit on the same word, so one word would do
  localparam logic [7:0] WakeWords     = 8'd7;

  typedef enum logic [4:0] {
    EngIdle,
    EngStart,
    EngWait,
    EngHold,
    EngWakeSettle,
    EngSteerStart,
    EngClassify,
    EngClassifyCheck,
    EngRetry,
    EngSearchStart,
    EngSearchMeasure,
    EngSearchDecide,
    EngSearchStore,
    EngPark,
    EngParkSideband,
    EngDeskewStart,
    EngDeskewMeasure,
    EngDeskewFinish,
    EngChoose,
    EngAlignStart,
    EngAlignMeasure,
    EngAlignFinish,
    EngSyncStart,
    EngSyncWatch,
    EngVerifyStart,
    EngVerifyMeasure,
    EngVerifyFinish,
    EngActiveWait,
    EngWakeMiss,
    EngLoad
  } engine_e;

  // request handshake: the stage is taken when the synchronised tag moves, and the done tag
  // returns it once the stage has finished
  tag_t   request_sync, taken_q, done_q;
  logic   lost_q, lost_d;
  stage_e stage_q;

  synchroniser #(
    .Width(TagBits)
  ) u_request_sync (
    .clk_i,
    .rst_ni,
    .d_i(request_i),
    .q_o(request_sync)
  );

  // settings as word counts less one, taken when a stage starts; a measurement holds at most
  // 31 words, the size of the level search sums
  logic [7:0] search_wait_q, search_measure_q, deskew_wait_q, deskew_measure_q;

  function automatic logic [7:0] less_one(logic [7:0] words, logic [7:0] most);
    return words == '0 ? 8'd0 : words > most ? most - 8'd1 : words - 8'd1;
  endfunction

  engine_e       state_q, state_d, next_q, next_d;
  logic [7:0]    count_q, count_d;
  logic [3:0]    index_q, index_d;
  logic [2:0]    step_q, step_d;
  logic          high_q, high_d;
  logic [1:0]    position_q, position_d;
  logic          pass_q, pass_d;
  logic [5:0]    code_q, code_d;
  logic          select_q, select_d;
  logic          sighted_q, sighted_d;
  logic          retried_q, retried_d;
  logic          first_q, first_d;
  logic [2:0]    age_q;
  lane_command_t command_q, command_d;
  sideband_t     sideband_q;
  logic          settle_q;
  logic          clock_settled_q;
  logic          update, last, finish, load_d, load_q;
  logic [2:0]    pattern, other_pattern;
  logic          by_parity, by_service, steer_position, steer_centre, keep_patterns;
  logic          all_running, any_running;

  assign last        = count_q == '0;
  assign all_running = &(running_i | ~in_service_i);
  assign any_running = |(running_i & in_service_i);

  // a wait of some words, then a state whose count is set here
  function automatic logic [7:0] entry_count(engine_e state);
    unique case (state)
      EngClassify, EngSearchMeasure: return search_measure_q;
      EngDeskewMeasure:              return deskew_measure_q;
      EngVerifyMeasure:              return VerifyWords;
      EngAlignMeasure:               return AlignWords;
      default:                       return HoldWords;
    endcase
  endfunction

  always_comb begin
    state_d    = state_q;
    next_d     = next_q;
    count_d    = last ? count_q : count_q - 8'd1;
    index_d    = index_q;
    step_d     = step_q;
    high_d     = high_q;
    position_d = position_q;
    pass_d     = pass_q;
    code_d     = code_q;
    select_d   = select_q;
    sighted_d  = sighted_q;
    retried_d  = retried_q;
    first_d    = 1'b0;
    load_d     = 1'b0;
    lost_d     = lost_q;
    finish     = 1'b0;

    update         = 1'b0;
    pattern        = PatternIdle;
    other_pattern  = PatternIdle;
    by_parity      = 1'b0;
    by_service     = 1'b0;
    steer_position = 1'b0;
    steer_centre   = 1'b0;
    keep_patterns  = 1'b0;

    command_d          = '0;
    command_d.op       = OpNone;
    command_d.clear    = first_q;
    command_d.last     = last;
    command_d.index    = {1'b0, step_q};
    command_d.position = position_q;
    command_d.pass     = pass_q;
    command_d.high     = high_q;
    command_d.code     = code_q;
    command_d.select   = select_q;

    unique case (state_q)
      EngIdle: ;

      // sideband updates go out at least four words apart, so the transmitter takes each
      EngStart: begin
        if (age_q >= 3'd4) begin
          count_d = HoldWords;
          unique case (stage_q)
            StageWake: begin
              command_d.op = OpReset;
              update       = 1'b1;
              pattern      = PatternWake;
              steer_centre = 1'b1;
              count_d      = SettleWords;
              state_d      = EngWakeSettle;
            end
            StageSteer: begin
              position_d = '0;
              pass_d     = 1'b0;
              state_d    = EngSteerStart;
            end
            StagePark: begin
              index_d = '0;
              count_d = ParkSteps;
              state_d = EngPark;
            end
            StageDeskew: state_d = EngDeskewStart;
            StageAlign:  state_d = EngAlignStart;
            StageVerify: state_d = EngVerifyStart;
            StageActive: begin
              command_d.op  = OpActive;
              update        = 1'b1;
              pattern       = PatternData;
              by_service    = 1'b1;
              sighted_d     = 1'b0;
              state_d       = EngActiveWait;
            end
            StageIdle: begin
              command_d.op  = OpIdle;
              update        = 1'b1;
              pattern       = PatternLevel;
              by_service    = 1'b1;
              state_d       = EngHold;
            end
            StageLoad: begin
              load_d  = 1'b1;
              count_d = 8'd1;
              state_d = EngLoad;
            end
            default: begin
              command_d.op = OpStop;
              update       = 1'b1;
              state_d      = EngHold;
            end
          endcase
        end
      end

      EngWait: begin
        if (last) begin
          count_d = entry_count(next_q);
          first_d = 1'b1;
          state_d = next_q;
        end
      end

      EngHold: begin
        finish = last;
      end

      // wake: 1010 with settle held for the sideband and 32 bits, then the level pattern
      EngWakeSettle: begin
        if (last) begin
          update   = 1'b1;
          pattern  = PatternLevel;
          count_d  = SidebandWords;
          next_d   = EngHold;
          state_d  = EngWait;
        end
      end

      // steer: each position, two passes of alternate lanes
      EngSteerStart: begin
        command_d.op   = OpSearchStart;
        update         = 1'b1;
        pattern        = PatternLevel;
        other_pattern  = PatternHold;
        by_parity      = 1'b1;
        steer_position = 1'b1;
        retried_d      = 1'b0;
        count_d        = SidebandWords;
        next_d         = EngClassify;
        state_d        = EngWait;
      end
      // the lanes' verdict on the pattern's runs arrives a few words after the last word
      EngClassify: begin
        command_d.op = OpClassify;
        if (last) begin
          high_d  = 1'b1;
          count_d = HoldWords;
          next_d  = EngClassifyCheck;
          state_d = EngWait;
        end
      end
      EngClassifyCheck: begin
        state_d = engine_e'(any_unclear_i && !retried_q ? EngRetry : EngSearchStart);
      end
      // a lane whose frame flickers at its present deskew code cannot see the pattern's runs,
      // so it tries once more on the other strobe phase
      EngRetry: begin
        command_d.op = OpClassifyRetry;
        retried_d    = 1'b1;
        count_d      = 8'd7;
        next_d       = EngClassify;
        state_d      = EngWait;
      end
      EngSearchStart: begin
        command_d.op = OpSearchStart;
        step_d       = 3'd6;
        count_d      = search_wait_q;
        next_d       = EngSearchMeasure;
        state_d      = EngWait;
      end
      EngSearchMeasure: begin
        command_d.op = OpSearchMeasure;
        if (last) begin
          state_d = EngSearchDecide;
        end
      end
      EngSearchDecide: begin
        command_d.op = OpSearchDecide;
        if (step_q != '0) begin
          step_d  = step_q - 3'd1;
          count_d = search_wait_q;
          next_d  = EngSearchMeasure;
          state_d = EngWait;
        end else begin
          state_d = EngSearchStore;
        end
      end
      EngSearchStore: begin
        if (high_q) begin
          command_d.op = OpStoreHigh;
          high_d       = 1'b0;
          state_d      = EngSearchStart;
        end else begin
          command_d.op = OpStoreLow;
          count_d      = HoldWords;
          if (!pass_q) begin
            pass_d  = 1'b1;
            state_d = EngSteerStart;
          end else if (position_q != 2'd2) begin
            pass_d     = 1'b0;
            position_d = position_q + 2'd1;
            state_d    = EngSteerStart;
          end else begin
            state_d = EngHold;
          end
        end
      end

      // park: fourteen steps in every lane, then the chosen positions go out
      EngPark: begin
        command_d.op    = OpPark;
        command_d.index = index_q;
        index_d         = index_q + 4'd1;
        if (last) begin
          state_d = EngParkSideband;
        end
      end
      EngParkSideband: begin
        update        = 1'b1;
        pattern       = PatternLevel;
        other_pattern = PatternLevel;
        count_d       = SidebandWords;
        next_d        = EngHold;
        state_d       = EngWait;
      end

      // deskew: prbs7, every code with each strobe phase, then the choice
      EngDeskewStart: begin
        command_d.op     = OpDeskewStart;
        command_d.code   = '0;
        command_d.select = 1'b0;
        update           = 1'b1;
        pattern          = PatternPrbs;
        other_pattern    = PatternPrbs;
        code_d           = '0;
        select_d         = 1'b0;
        count_d          = SidebandWords;
        next_d           = EngDeskewMeasure;
        state_d          = EngWait;
      end
      EngDeskewMeasure: begin
        command_d.op = OpDeskewMeasure;
        if (last) begin
          state_d = EngDeskewFinish;
        end
      end
      // the first code of the second sweep follows a jump across the whole range
      EngDeskewFinish: begin
        command_d.op = OpDeskewFinish;
        code_d       = code_q + 6'd1;
        count_d      = deskew_wait_q;
        next_d       = EngDeskewMeasure;
        state_d      = EngWait;
        if (code_q == 6'd63) begin
          select_d = 1'b1;
          count_d  = SidebandWords;
          if (select_q) begin
            state_d = EngChoose;
          end
        end
      end
      EngChoose: begin
        command_d.op = OpChoose;
        count_d      = HoldWords;
        state_d      = EngHold;
      end

      // align: marker words for the slip, then one sync word on every lane at once
      EngAlignStart: begin
        update        = 1'b1;
        pattern       = PatternMarker;
        other_pattern = PatternMarker;
        count_d       = SidebandWords;
        next_d        = EngAlignMeasure;
        state_d       = EngWait;
      end
      EngAlignMeasure: begin
        command_d.op = OpAlignMeasure;
        if (last) begin
          state_d = EngAlignFinish;
        end
      end
      EngAlignFinish: begin
        command_d.op = OpAlignFinish;
        state_d      = EngSyncStart;
      end
      EngSyncStart: begin
        update        = 1'b1;
        pattern       = PatternSync;
        other_pattern = PatternSync;
        sighted_d     = 1'b0;
        count_d       = WatchWords;
        state_d       = EngSyncWatch;
      end
      EngSyncWatch: begin
        command_d.op = OpSyncWatch;
        if (any_sync_i && !sighted_q) begin
          sighted_d = 1'b1;
          count_d   = 8'd2;
        end
        if (last) begin
          command_d.op = OpSyncEnd;
          count_d      = HoldWords;
          state_d      = EngHold;
        end
      end

      // verify: prbs7 on the serial stream
      EngVerifyStart: begin
        update        = 1'b1;
        pattern       = PatternPrbs;
        other_pattern = PatternPrbs;
        count_d       = SidebandWords;
        next_d        = EngVerifyMeasure;
        state_d       = EngWait;
      end
      EngVerifyMeasure: begin
        command_d.op = OpVerifyMeasure;
        if (last) begin
          state_d = EngVerifyFinish;
        end
      end
      EngVerifyFinish: begin
        command_d.op = OpVerifyFinish;
        count_d      = HoldWords;
        state_d      = EngHold;
      end

      // the wait for the first bit to see the marker pair ends by the stage's time-out; the
      // other bits then get WakeWords more
      EngActiveWait: begin
        if (all_running && (last || sighted_q)) begin
          finish = 1'b1;
        end else if (!sighted_q) begin
          if (any_running && last) begin
            sighted_d = 1'b1;
            count_d   = WakeWords;
          end
        end else if (last) begin
          command_d.op = OpWakeMiss;
          lost_d       = 1'b1;
          count_d      = HoldWords;
          state_d      = EngWakeMiss;
        end
      end
      EngWakeMiss: begin
        finish = last;
      end

      EngLoad: begin
        if (last) begin
          update        = 1'b1;
          keep_patterns = 1'b1;
          count_d       = HoldWords;
          state_d       = EngHold;
        end
      end

      default: begin
        state_d = EngIdle;
      end
    endcase

    if (finish) begin
      state_d = EngIdle;
    end
  end

  // sideband fields
  sideband_t               sideband_d;
  logic [MaxBits-1:0][2:0] patterns;
  logic [MaxBits-1:0][1:0] steers;

  always_comb begin
    patterns = sideband_q.pattern;
    steers   = sideband_q.steer;
    for (int unsigned k = 0; k < Bits; k++) begin
      if (!keep_patterns) begin
        if (by_parity) begin
          patterns[k] = (k % 2 == 32'(pass_q)) ? pattern : other_pattern;
        end else if (by_service) begin
          patterns[k] = in_service_i[k] ? pattern : other_pattern;
        end else begin
          patterns[k] = pattern;
        end
      end
      steers[k] = steer_position ? position_q : steer_centre ? 2'd1 : steer_i[k];
    end
    sideband_d = update ? {~sideband_q.update, patterns, steers} : sideband_q;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      taken_q          <= '0;
      done_q           <= '0;
      lost_q           <= 1'b0;
      stage_q          <= StageStop;
      search_wait_q    <= '0;
      search_measure_q <= '0;
      deskew_wait_q    <= '0;
      deskew_measure_q <= '0;
      state_q          <= EngIdle;
      next_q           <= EngIdle;
      count_q          <= '0;
      index_q          <= '0;
      step_q           <= '0;
      high_q           <= 1'b0;
      position_q       <= '0;
      pass_q           <= 1'b0;
      code_q           <= '0;
      select_q         <= 1'b0;
      sighted_q        <= 1'b0;
      retried_q        <= 1'b0;
      first_q          <= 1'b0;
      age_q            <= '1;
      command_q        <= '0;
      load_q           <= 1'b0;
      settle_q         <= 1'b0;
      clock_settled_q  <= 1'b0;
      sideband_q       <= {1'b0, {MaxBits{PatternIdle}}, {MaxBits{2'd1}}};
    end else begin
      load_q <= 1'b0;
      if (request_sync != taken_q) begin
        // a new stage abandons the one in progress, whose tag is returned as it goes
        taken_q          <= request_sync;
        done_q           <= taken_q;
        lost_q           <= 1'b0;
        settle_q         <= 1'b0;
        if (settle_q) clock_settled_q <= 1'b1;
        stage_q          <= stage_i;
        search_wait_q    <= less_one(settings_i.search_wait, 8'd255);
        search_measure_q <= less_one(settings_i.search_measure, 8'd31);
        deskew_wait_q    <= less_one(settings_i.deskew_wait, 8'd255);
        deskew_measure_q <= less_one(settings_i.deskew_measure, 8'd255);
        state_q          <= EngStart;
      end else if (step_b_i) begin
        state_q    <= state_d;
        next_q     <= next_d;
        count_q    <= count_d;
        index_q    <= index_d;
        step_q     <= step_d;
        high_q     <= high_d;
        position_q <= position_d;
        pass_q     <= pass_d;
        code_q     <= code_d;
        select_q   <= select_d;
        sighted_q  <= sighted_d;
        retried_q  <= retried_d;
        first_q    <= first_d;
        command_q  <= command_d;
        load_q     <= load_d;
        lost_q     <= lost_d;
        settle_q   <= state_d == EngWakeSettle;
        if (settle_q && state_d != EngWakeSettle) clock_settled_q <= 1'b1;
        sideband_q <= sideband_d;
        age_q      <= update ? 3'd0 : (age_q == '1 ? age_q : age_q + 3'd1);
        if (finish) begin
          done_q <= taken_q;
        end
      end
    end
  end

  assign command_o  = command_q;
  assign load_o     = load_q;
  assign sideband_o = sideband_q;
  assign settle_o   = settle_q;
  // the forwarded clock runs from reset, so clk_rx settles with the first wake only; a later settle
  // would move its plate off the level the running clock holds it at
  assign clk_settle_o = settle_q && !clock_settled_q;
  assign done_o     = done_q;
  assign lost_o     = lost_q;

  logic unused_settings;
  assign unused_settings = ^{settings_i.no_signal_min, settings_i.out_of_range_ratio};

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // Icarus and Yosys read none of these

  // settings and stage are held by the control side from one request tag to the next
  settings_held: assert property (@(posedge clk_i) disable iff (!rst_ni)
    state_q != EngIdle && request_i == taken_q |-> $stable(settings_i))
    else $error("settings changed while the engine ran a stage");

  stage_held: assert property (@(posedge clk_i) disable iff (!rst_ni)
    state_q != EngIdle && request_i == taken_q |-> stage_i == stage_q)
    else $error("stage changed while the engine ran one");

  done_tag_step: assert property (@(posedge clk_i) disable iff (!rst_ni)
    $countones(done_q ^ $past(done_q)) <= 1)
    else $error("done tag moved by more than one bit");

  // settle only during WAKE's own settle words
  settle_in_wake: assert property (@(posedge clk_i) disable iff (!rst_ni)
    settle_q |-> state_q == EngWakeSettle && stage_q == StageWake)
    else $error("settle high outside WAKE, engine state %0d", state_q);

  clock_settle_within_settle: assert property (@(posedge clk_i) disable iff (!rst_ni)
    clk_settle_o |-> settle_q)
    else $error("clk_settle high without settle");

  // the transmitter takes a sideband update only when the one before has gone through
  sideband_spacing: assert property (@(posedge clk_i) disable iff (!rst_ni)
    sideband_q.update != $past(sideband_q.update) |-> $past(age_q) >= 3'd4)
    else $error("sideband updates %0d words apart", $past(age_q));
`endif
`endif

endmodule
