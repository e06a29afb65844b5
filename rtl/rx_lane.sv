module rx_lane import domcap_pkg::*; #(
  parameter int unsigned BitIndex = 0
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic [7:0]      rx_q_i,
  input  logic            step_a_i,
  input  logic            step_b_i,
  input  lane_command_t   command_i,
  input  settings_t       settings_i,
  input  logic            any_sync_i,
  input  logic            load_i,
  input  logic            load_state_i,
  input  logic [31:0]     load_data_i,
  output codes_t          codes_o,
  output flags_t          flags_o,
  output logic [15:0]     error_count_o,
  output logic [2:0][7:0] separation_o,
  output logic            sync_seen_o,
  output logic            unclear_o,
  output logic            in_service_o,
  output logic            running_o,
  output logic [15:0]     data_o
);

  localparam logic [14:0] ScramblerSeed = scrambler_seed(BitIndex);

  // Each word takes two cycles. Step A ends the first and takes the raw word as it is
  // replaced, step B ends the second. A command holds for both steps. Each lane keeps its own
  // copy of the engine's command, a word later, so its fan-out to sixteen lanes costs no depth.
  lane_command_t command_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      command_q <= '0;
    end else if (step_b_i) begin
      command_q <= command_i;
    end
  end

  // 1:2 stage
  logic [7:0]  q_q, first_half_q;
  logic [15:0] raw_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      q_q          <= '0;
      first_half_q <= '0;
      raw_q        <= '0;
    end else begin
      q_q <= rx_q_i;
      if (step_a_i) begin
        raw_q <= {q_q, first_half_q};
      end else begin
        first_half_q <= q_q;
      end
    end
  end

  logic [7:0] even, odd;
  for (genvar i = 0; i < 8; i++) begin : gen_split
    assign even[i] = raw_q[2 * i];
    assign odd[i]  = raw_q[2 * i + 1];
  end

  // prbs7 checkers: one a slicer, one on the serial stream, and one free-running on the even
  // slicer that shows a frame jump
  logic [6:0] history_even_q, history_odd_q, history_full_q, locked_q;
  logic [7:0] predicted;
  logic       even_error_q, odd_error_q, full_error_q, jump_q;
  logic [7:0] even_q, odd_q;
  logic       raw_ones_q, raw_zeros_q;

  assign predicted = prbs7_predict8(locked_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_even_q <= '0;
      history_odd_q  <= '0;
      history_full_q <= '0;
      locked_q       <= '0;
      even_error_q   <= 1'b0;
      odd_error_q    <= 1'b0;
      full_error_q   <= 1'b0;
      jump_q         <= 1'b0;
      even_q         <= '0;
      odd_q          <= '0;
      raw_ones_q     <= 1'b0;
      raw_zeros_q    <= 1'b0;
    end else if (step_a_i) begin
      history_even_q <= even[7:1];
      history_odd_q  <= odd[7:1];
      history_full_q <= raw_q[15:9];
      locked_q       <= command_q.op == OpDeskewMeasure && command_q.last ? even[7:1]
                                                                          : predicted[7:1];
      even_error_q   <= prbs7_errors8(history_even_q, even) != '0;
      odd_error_q    <= prbs7_errors8(history_odd_q, odd) != '0;
      full_error_q   <= prbs7_errors16(history_full_q, raw_q) != '0;
      jump_q         <= predicted != even;
      even_q         <= even;
      odd_q          <= odd;
      raw_ones_q     <= raw_q != '0;
      raw_zeros_q    <= raw_q != '1;
    end
  end

  // level search
  logic            measure, park;
  logic [1:0]      best_q;
  logic [2:0][6:0] separation_even, separation_odd;
  logic            valid_even, valid_odd, retry;
  logic            load_codes;

  // a load carries one register: the codes, or steering, strobe phase and alignment
  assign load_codes = load_i && !load_state_i;

  assign measure = BitIndex[0] == command_q.pass;
  assign park    = step_b_i && command_q.op == OpPark && command_q.index == 4'd11;
  assign retry   = step_b_i && measure && command_q.op == OpClassifyRetry
                   && !(valid_even && valid_odd);

  // a measuring lane that cannot see the level pattern's runs
  logic unclear_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      unclear_q <= 1'b0;
    end else if (step_b_i) begin
      unclear_q <= measure && !(valid_even && valid_odd);
    end
  end

  level_search u_level_even (
    .clk_i,
    .rst_ni,
    .step_a_i,
    .step_b_i,
    .command_i      (command_q),
    .measure_i      (measure),
    .samples_i      (even),
    .park_i         (park),
    .park_position_i(best_q),
    .load_i         (load_codes),
    .load_code_i    (load_data_i[6:0]),
    .valid_o        (valid_even),
    .code_o         (codes_o.vref_even),
    .separation_o   (separation_even)
  );

  level_search u_level_odd (
    .clk_i,
    .rst_ni,
    .step_a_i,
    .step_b_i,
    .command_i      (command_q),
    .measure_i      (measure),
    .samples_i      (odd),
    .park_i         (park),
    .park_position_i(best_q),
    .load_i         (load_codes),
    .load_code_i    (load_data_i[14:8]),
    .valid_o        (valid_odd),
    .code_o         (codes_o.vref_odd),
    .separation_o   (separation_odd)
  );

  // park: best position, ties within six steps a slicer to the centre, else the lower index; a level's
  // threshold error may reach 12 mV, about three steps, so a separation about five, and on the coupling
  // table's channel bit 0 at the 8.75 um tie measured ten codes apart in the sum
  // Each step takes one word, its comparisons in step A and its choice in step B.
  logic [2:0][7:0] sum_q;
  logic [7:0]      maximum_q, best_sum_q;
  logic [15:0]     product_q, addend_q;
  logic [7:0]      ratio_q, addend_high_q;
  logic            carry_q;
  logic [2:0]      greater_q;
  logic [1:0]      tied_q;
  // six DAC steps a slicer, so twelve in the sum of both slicers' separations
  localparam logic [8:0] TieCodes = 9'd12;
  logic            weak_q, low_ratio_q;
  logic [1:0]      steer_q;
  logic            no_signal_q, out_of_range_q;
  logic [15:0]     addend;
  logic            park_a, park_b;

  // the ratio times the best separation, one ratio bit a step, low half in step A
  assign park_a = step_a_i && command_q.op == OpPark;
  assign park_b = step_b_i && command_q.op == OpPark;
  assign addend = ratio_q[0] ? addend_q : 16'd0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      greater_q     <= '0;
      tied_q        <= '0;
      product_q     <= '0;
      addend_high_q <= '0;
      addend_q      <= '0;
      ratio_q       <= '0;
      carry_q       <= 1'b0;
      weak_q        <= 1'b0;
      low_ratio_q   <= 1'b0;
    end else if (park_a) begin
      unique case (command_q.index)
        4'd1: greater_q <= {sum_q[1] > sum_q[2], sum_q[0] > sum_q[2], sum_q[0] > sum_q[1]};
        4'd2: begin
          tied_q[0] <= {1'b0, sum_q[0]} + TieCodes >= {1'b0, maximum_q};
          tied_q[1] <= {1'b0, sum_q[1]} + TieCodes >= {1'b0, maximum_q};
        end
        4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10: begin
          {carry_q, product_q[7:0]} <= {1'b0, product_q[7:0]} + {1'b0, addend[7:0]};
          addend_high_q             <= addend[15:8];
        end
        4'd11: begin
          weak_q      <= best_sum_q < {settings_i.no_signal_min, 1'b0};
          low_ratio_q <= {sum_q[1], 8'd0} < product_q;
        end
        default: ;
      endcase
    end else if (park_b && command_q.index == 4'd1) begin
      product_q <= '0;
      ratio_q   <= settings_i.out_of_range_ratio;
    end else if (park_b && command_q.index == 4'd2) begin
      addend_q <= {8'd0, tied_q[1] ? sum_q[1] : tied_q[0] ? sum_q[0] : sum_q[2]};
    end else if (park_b && command_q.index >= 4'd3 && command_q.index <= 4'd10) begin
      product_q[15:8] <= product_q[15:8] + addend_high_q + {7'd0, carry_q};
      addend_q        <= addend_q << 1;
      ratio_q         <= ratio_q >> 1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sum_q          <= '0;
      maximum_q      <= '0;
      best_sum_q     <= '0;
      best_q         <= 2'd1;
      steer_q        <= 2'd1;
      no_signal_q    <= 1'b0;
      out_of_range_q <= 1'b0;
    end else if (load_i && load_state_i) begin
      steer_q <= load_data_i[1:0];
    end else if (step_b_i && command_q.op == OpReset) begin
      sum_q          <= '0;
      best_q         <= 2'd1;
      steer_q        <= 2'd1;
      no_signal_q    <= 1'b0;
      out_of_range_q <= 1'b0;
    end else if (park_b) begin
      unique case (command_q.index)
        4'd0: begin
          for (int unsigned p = 0; p < 3; p++) begin
            sum_q[p] <= {1'b0, separation_even[p]} + {1'b0, separation_odd[p]};
          end
        end
        4'd1: begin
          maximum_q <= greater_q[0] ? (greater_q[1] ? sum_q[0] : sum_q[2])
                                    : (greater_q[2] ? sum_q[1] : sum_q[2]);
        end
        4'd2: begin
          best_q     <= tied_q[1] ? 2'd1 : tied_q[0] ? 2'd0 : 2'd2;
          best_sum_q <= tied_q[1] ? sum_q[1] : tied_q[0] ? sum_q[0] : sum_q[2];
        end
        4'd11: begin
          steer_q        <= best_q;
          no_signal_q    <= weak_q;
          out_of_range_q <= best_q != 2'd1 && low_ratio_q;
        end
        default: ;
      endcase
    end
  end

  // deskew
  logic no_eye;

  deskew_search u_deskew (
    .clk_i,
    .rst_ni,
    .step_a_i,
    .step_b_i,
    .command_i     (command_q),
    .even_error_i  (even_error_q),
    .odd_error_i   (odd_error_q),
    .even_samples_i(even_q),
    .odd_samples_i (odd_q),
    .jump_i        (jump_q),
    .toggle_i      (retry),
    .load_codes_i  (load_codes),
    .load_even_i   (load_data_i[21:16]),
    .load_odd_i    (load_data_i[29:24]),
    .load_strobe_i (load_i && load_state_i),
    .strobe_i      (load_data_i[2]),
    .code_even_o   (codes_o.deskew_even),
    .code_odd_o    (codes_o.deskew_odd),
    .strobe_sel_o  (codes_o.strobe_sel),
    .no_eye_o      (no_eye)
  );

  // word aligner: the slip steps until the marker shows twice in a row
  logic [15:0] previous_q, aligned_q, delayed_q, word;
  logic [3:0]  slip_q;
  logic        word_delay_q, align_fail_q;
  logic        hit_q, found_q;
  logic        seen_q, first_q, second_q, early_q, sighted_q;

  assign word = word_delay_q ? delayed_q : aligned_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q <= '0;
      aligned_q  <= '0;
      delayed_q  <= '0;
    end else if (step_a_i) begin
      previous_q <= raw_q;
      aligned_q  <= 16'({raw_q, previous_q} >> slip_q);
      delayed_q  <= aligned_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slip_q       <= '0;
      word_delay_q <= 1'b0;
      align_fail_q <= 1'b0;
      hit_q        <= 1'b0;
      found_q      <= 1'b0;
      seen_q       <= 1'b0;
      first_q      <= 1'b0;
      second_q     <= 1'b0;
      early_q      <= 1'b0;
      sighted_q    <= 1'b0;
    end else if (load_i) begin
      align_fail_q <= 1'b0;
      if (load_state_i) begin
        slip_q       <= load_data_i[7:4];
        word_delay_q <= load_data_i[3];
      end
    end else if (step_b_i) begin
      seen_q <= !align_fail_q && word == SyncWord;
      unique case (command_q.op)
        OpReset: begin
          slip_q       <= '0;
          word_delay_q <= 1'b0;
          align_fail_q <= 1'b0;
        end
        // a new slip shows in the aligned word of the next word
        OpAlignMeasure: begin
          if (command_q.clear) begin
            slip_q       <= '0;
            word_delay_q <= 1'b0;
            hit_q        <= 1'b0;
            found_q      <= 1'b0;
          end else if (!found_q) begin
            if (aligned_q == MarkerWord) begin
              hit_q   <= 1'b1;
              found_q <= hit_q;
            end else begin
              hit_q  <= 1'b0;
              slip_q <= slip_q + 4'd1;
            end
          end
          first_q   <= 1'b0;
          second_q  <= 1'b0;
          sighted_q <= 1'b0;
        end
        OpAlignFinish: begin
          align_fail_q <= !found_q;
        end
        // one sync word on every lane: lanes that see it a word early wait a word
        OpSyncWatch: begin
          if (any_sync_i && !first_q) begin
            first_q <= 1'b1;
            early_q <= seen_q;
          end else if (first_q && !second_q) begin
            second_q     <= 1'b1;
            word_delay_q <= early_q && any_sync_i;
            sighted_q    <= early_q || seen_q;
          end
        end
        OpSyncEnd: begin
          align_fail_q <= align_fail_q || !sighted_q;
        end
        default: ;
      endcase
    end
  end

  // wake detector
  typedef enum logic [2:0] {
    RunOff,
    RunArming,
    RunArmed,
    RunMarker,
    RunFirst,
    RunOn
  } run_e;

  run_e run_q;

  // verify on the serial stream: words with an error, at most 128
  logic [7:0]  errors_q;
  logic        ones_q, zeros_q, verify_fail_q, wake_fail_q, in_service_q;
  logic        missed;

  // a bit in service that has not seen the wake's marker pair when the engine gives up on it
  assign missed = command_q.op == OpWakeMiss && in_service_q && run_q != RunOn
                  && run_q != RunFirst;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q      <= '0;
      ones_q        <= 1'b0;
      zeros_q       <= 1'b0;
      verify_fail_q <= 1'b0;
      wake_fail_q   <= 1'b0;
      in_service_q  <= 1'b0;
    end else if (load_i) begin
      verify_fail_q <= 1'b0;
      wake_fail_q   <= 1'b0;
      in_service_q  <= 1'b1;
    end else if (step_b_i) begin
      unique case (command_q.op)
        OpReset: begin
          errors_q      <= '0;
          verify_fail_q <= 1'b0;
          wake_fail_q   <= 1'b0;
          in_service_q  <= 1'b0;
        end
        OpStop: begin
          in_service_q <= 1'b0;
        end
        OpWakeMiss: begin
          if (missed) begin
            wake_fail_q  <= 1'b1;
            in_service_q <= 1'b0;
          end
        end
        OpVerifyMeasure: begin
          if (command_q.clear) begin
            errors_q <= 8'(full_error_q);
          end else if (full_error_q && errors_q != '1) begin
            errors_q <= errors_q + 8'd1;
          end
          ones_q  <= (!command_q.clear && ones_q) || raw_ones_q;
          zeros_q <= (!command_q.clear && zeros_q) || raw_zeros_q;
        end
        OpVerifyFinish: begin
          verify_fail_q <= errors_q != '0 || !ones_q || !zeros_q;
          in_service_q  <= errors_q == '0 && ones_q && zeros_q && !align_fail_q;
        end
        default: ;
      endcase
    end
  end

  // wake detection and descrambler
  logic [2:0]  arm_count_q;
  logic [1:0]  markers_q;
  logic [14:0] scrambler_q;
  logic [15:0] word_q, data_q;
  logic        level_q, marker_q;

  // the word and what it is, then the state and the data one step later
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= '0;
      level_q  <= 1'b0;
      marker_q <= 1'b0;
    end else if (step_b_i) begin
      word_q   <= word;
      level_q  <= word == LevelWord;
      marker_q <= word == MarkerWord;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_q       <= RunOff;
      arm_count_q <= '0;
      markers_q   <= '0;
      scrambler_q <= ScramblerSeed;
      data_q      <= '0;
    end else if (step_a_i) begin
      data_q <= '0;
      unique case (run_q)
        RunArming: begin
          arm_count_q <= level_q ? arm_count_q + 3'd1 : 3'd0;
          if (level_q && arm_count_q == 3'(ArmWords - 1)) begin
            run_q <= RunArmed;
          end
        end
        // exactly the wake's marker words, then data whatever its value; a lone marker is no wake
        RunArmed: begin
          if (marker_q) begin
            run_q     <= RunMarker;
            markers_q <= 2'd1;
          end
        end
        RunMarker: begin
          if (!marker_q) begin
            run_q <= RunArmed;
          end else if (markers_q == 2'(MarkerWords - 1)) begin
            run_q <= RunFirst;
          end else begin
            markers_q <= markers_q + 2'd1;
          end
        end
        RunFirst: begin
          run_q       <= RunOn;
          data_q      <= word_q ^ scrambler_word(ScramblerSeed);
          scrambler_q <= scrambler_advance(ScramblerSeed);
        end
        RunOn: begin
          data_q      <= word_q ^ scrambler_word(scrambler_q);
          scrambler_q <= scrambler_advance(scrambler_q);
        end
        default: ;
      endcase
      unique case (command_q.op)
        OpReset, OpStop: begin
          run_q <= RunOff;
        end
        OpWakeMiss: begin
          if (missed) begin
            run_q <= RunOff;
          end
        end
        OpActive: begin
          if (!in_service_q) begin
            run_q <= RunOff;
          end else if (run_q != RunOn) begin
            run_q <= RunArmed;
          end
        end
        OpIdle: begin
          run_q       <= run_e'(in_service_q ? RunArming : RunOff);
          arm_count_q <= '0;
        end
        default: ;
      endcase
    end
  end

  // outputs
  assign codes_o.steer      = steer_q;
  assign codes_o.slip       = slip_q;
  assign codes_o.word_delay = word_delay_q;

  assign flags_o.wake_fail    = wake_fail_q;
  assign flags_o.verify_fail  = verify_fail_q;
  assign flags_o.align_fail   = align_fail_q;
  assign flags_o.no_eye       = no_eye;
  assign flags_o.out_of_range = out_of_range_q;
  assign flags_o.no_signal    = no_signal_q;

  assign error_count_o = 16'(errors_q);
  assign sync_seen_o   = seen_q;
  assign unclear_o     = unclear_q;
  assign in_service_o  = in_service_q;
  // running from the word before the first data word, so data_valid comes with that word
  assign running_o     = run_q == RunFirst || run_q == RunOn;
  assign data_o        = data_q;

  for (genvar p = 0; p < 3; p++) begin : gen_separation
    assign separation_o[p] = sum_q[p];
  end

  logic unused_data;
  assign unused_data = ^{load_data_i[31:30], load_data_i[23:22], load_data_i[15], load_data_i[7]};

  logic unused_settings;
  assign unused_settings = ^{settings_i.search_wait, settings_i.search_measure,
                             settings_i.deskew_wait, settings_i.deskew_measure};

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // Icarus and Yosys read none of these
  flagged_out_of_service: assert property (@(posedge clk_i) disable iff (!rst_ni)
    align_fail_q || verify_fail_q || wake_fail_q |-> !in_service_q)
    else $error("bit %0d in service with flags %06b", BitIndex, flags_o);

  running_in_service: assert property (@(posedge clk_i) disable iff (!rst_ni)
    running_o |-> in_service_q)
    else $error("bit %0d descrambles out of service", BitIndex);
`endif
`endif

endmodule
