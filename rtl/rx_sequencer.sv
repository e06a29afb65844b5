module rx_sequencer import domcap_pkg::*; (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             train_i,
  input  logic             idle_i,
  input  logic             wake_i,
  input  logic             load_i,
  input  logic [6:0][15:0] timeout_i,
  input  tag_t             done_i,
  input  logic             lost_i,
  input  logic             any_in_service_i,
  input  logic             wake_seen_i,
  input  logic             clock_valid_i,
  input  logic             clock_ok_i,
  output tag_t             request_o,
  output stage_e           stage_o,
  output logic             snapshot_o,
  output logic             timeout_o,
  output flags_t           timeout_flags_o,
  output logic [3:0]       state_o,
  output logic             busy_o,
  output logic             done_o,
  output logic             failed_o,
  output logic             verified_o,
  output logic             timed_out_o,
  output logic             no_clock_o,
  output logic             done_event_o,
  output logic             failed_event_o,
  output logic             lost_event_o
);

  typedef enum logic [3:0] {
    SeqOff,
    SeqWake,
    SeqSteer,
    SeqPark,
    SeqDeskew,
    SeqAlign,
    SeqVerify,
    SeqEnter,
    SeqActive,
    SeqIdleEnter,
    SeqIdle,
    SeqLoad,
    SeqStop,
    SeqFailed
  } sequencer_e;

  tag_t       done_sync, request_q;
  sequencer_e state_q, state_d, return_q, return_d;
  logic       issued_q;
  stage_e     stage_q;
  logic [15:0] timer_q;
  logic [1:0]  gap_q;
  logic        training_q, training_d;
  logic        wake_seen_last_q;
  logic        done_q, failed_q, verified_q, timed_out_q;
  logic        complete, expired, issue;
  stage_e      stage;
  logic [15:0] timeout;

  synchroniser #(
    .Width(TagBits)
  ) u_done_sync (
    .clk_i,
    .rst_ni,
    .d_i(done_i),
    .q_o(done_sync)
  );

  assign complete = issued_q && done_sync == request_q;
  assign expired  = issued_q && !complete && timer_q == '0;

  // stage and time-out of each state
  always_comb begin
    stage   = StageStop;
    timeout = timeout_i[6];
    unique case (state_q)
      SeqWake:      begin stage = StageWake;   timeout = timeout_i[0]; end
      SeqSteer:     begin stage = StageSteer;  timeout = timeout_i[1]; end
      SeqPark:      begin stage = StagePark;   timeout = timeout_i[2]; end
      SeqDeskew:    begin stage = StageDeskew; timeout = timeout_i[3]; end
      SeqAlign:     begin stage = StageAlign;  timeout = timeout_i[4]; end
      SeqVerify:    begin stage = StageVerify; timeout = timeout_i[5]; end
      SeqEnter:     begin stage = StageActive; end
      SeqIdleEnter: begin stage = StageIdle;   end
      SeqLoad:      begin stage = StageLoad;   end
      default:      begin stage = StageStop;   end
    endcase
  end

  // waiting states issue no command and are not busy; a train command is taken only in them, so
  // every request is answered by the stage that it started
  logic commanded, start;
  assign commanded = state_q != SeqOff && state_q != SeqActive && state_q != SeqIdle
                     && state_q != SeqFailed;
  assign start     = train_i && !commanded;

  // requests go out at least three cycles apart, so the engine sees every step of the tag
  assign issue = commanded && !issued_q && gap_q == 2'd3;

  always_comb begin
    state_d    = state_q;
    return_d   = return_q;
    training_d = training_q;
    unique case (state_q)
      SeqWake:   if (complete) state_d = SeqSteer;
      SeqSteer:  if (complete) state_d = SeqPark;
      SeqPark:   if (complete) state_d = SeqDeskew;
      SeqDeskew: if (complete) state_d = SeqAlign;
      SeqAlign:  if (complete) state_d = SeqVerify;
      SeqVerify: if (complete) state_d = sequencer_e'(any_in_service_i ? SeqEnter : SeqStop);
      SeqEnter:  if (complete) begin
        state_d    = sequencer_e'(any_in_service_i ? SeqActive : SeqStop);
        training_d = 1'b0;
      end
      SeqActive: begin
        if (idle_i && any_in_service_i) begin
          state_d = SeqIdleEnter;
        end
      end
      SeqIdleEnter: if (complete) state_d = SeqIdle;
      // no time-out, because a self-refresh stay may be long
      SeqIdle: begin
        // a first bit woken by the transmitter, or a wake from here through the sideband
        if ((wake_seen_i && !wake_seen_last_q) || wake_i) begin
          state_d = SeqEnter;
        end
      end
      SeqLoad:   if (complete) state_d = return_q;
      SeqStop:   if (complete || expired) state_d = SeqFailed;
      default: begin
        if (wake_i) begin
          state_d = SeqEnter;
        end
      end
    endcase

    if (expired && state_q != SeqStop) begin
      state_d = SeqStop;
    end

    if (load_i && !commanded) begin
      state_d  = SeqLoad;
      return_d = sequencer_e'(state_q == SeqFailed ? SeqOff : state_q);
    end

    if (start) begin
      state_d    = SeqWake;
      training_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= SeqOff;
      return_q    <= SeqOff;
      request_q   <= '0;
      issued_q    <= 1'b0;
      stage_q     <= StageStop;
      timer_q     <= '0;
      gap_q       <= '0;
      training_q  <= 1'b0;
      done_q      <= 1'b0;
      failed_q    <= 1'b0;
      verified_q  <= 1'b0;
      timed_out_q <= 1'b0;
      wake_seen_last_q <= 1'b0;
    end else begin
      wake_seen_last_q <= wake_seen_i;
      state_q    <= state_d;
      return_q   <= return_d;
      training_q <= training_d;
      gap_q      <= gap_q == 2'd3 ? gap_q : gap_q + 2'd1;

      if (issue) begin
        request_q <= gray_next(request_q);
        stage_q   <= stage;
        timer_q   <= timeout;
        issued_q  <= 1'b1;
        gap_q     <= '0;
      end else if (issued_q && timer_q != '0) begin
        timer_q <= timer_q - 16'd1;
      end
      if (state_d != state_q || start) begin
        issued_q <= 1'b0;
      end

      if (start) begin
        done_q      <= 1'b0;
        failed_q    <= 1'b0;
        verified_q  <= 1'b0;
        timed_out_q <= 1'b0;
      end else begin
        if (state_q == SeqVerify && complete) begin
          verified_q <= 1'b1;
        end
        if (done_event_o) begin
          done_q <= 1'b1;
        end
        if (state_d == SeqFailed && state_q != SeqFailed) begin
          failed_q <= 1'b1;
        end
        if (expired) begin
          timed_out_q <= 1'b1;
        end
      end
    end
  end

  // a stage that times out flags every bit with that stage's flag
  always_comb begin
    timeout_flags_o = '0;
    unique case (state_q)
      SeqSteer, SeqPark: timeout_flags_o.no_signal   = 1'b1;
      SeqDeskew:         timeout_flags_o.no_eye      = 1'b1;
      SeqAlign:          timeout_flags_o.align_fail  = 1'b1;
      SeqVerify:         timeout_flags_o.verify_fail = 1'b1;
      SeqEnter:          timeout_flags_o.wake_fail   = 1'b1;
      default: ;
    endcase
  end

  assign request_o      = request_q;
  assign stage_o        = stage_q;
  assign snapshot_o     = issue && state_q == SeqWake;
  assign timeout_o      = expired;
  assign state_o        = state_q;
  assign busy_o         = commanded;
  assign done_o         = done_q;
  assign failed_o       = failed_q;
  assign verified_o     = verified_q;
  assign timed_out_o    = timed_out_q;
  assign no_clock_o     = clock_valid_i && !clock_ok_i;
  assign done_event_o   = state_q == SeqEnter && complete && training_q && any_in_service_i;
  assign failed_event_o = state_d == SeqFailed && state_q != SeqFailed;
  assign lost_event_o   = state_q == SeqEnter && complete && lost_i;

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // Icarus and Yosys read none of these

  // stage exits
  stage_left_by_event: assert property (@(posedge clk_i) disable iff (!rst_ni)
    commanded && state_d != state_q |-> complete || expired)
    else $error("sequencer left %0d with its request neither done nor timed out", state_q);

  // crossings
  request_tag_step: assert property (@(posedge clk_i) disable iff (!rst_ni)
    $countones(request_q ^ $past(request_q)) <= 1)
    else $error("request tag moved by more than one bit");

  stage_held_with_request: assert property (@(posedge clk_i) disable iff (!rst_ni)
    request_q == $past(request_q) |-> stage_q == $past(stage_q))
    else $error("stage changed without a new request tag");

  results_stable_at_completion: assert property (@(posedge clk_i) disable iff (!rst_ni)
    complete |-> $stable(lost_i) && $stable(any_in_service_i))
    else $error("lane results moved as the engine's done tag arrived");
`endif
`endif

endmodule
