module deskew_search import domcap_pkg::*; (
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          step_a_i,
  input  logic          step_b_i,
  input  lane_command_t command_i,
  input  logic          even_error_i,
  input  logic          odd_error_i,
  input  logic [7:0]    even_samples_i,
  input  logic [7:0]    odd_samples_i,
  input  logic          jump_i,
  input  logic          toggle_i,
  input  logic          load_codes_i,
  input  logic [5:0]    load_even_i,
  input  logic [5:0]    load_odd_i,
  input  logic          load_strobe_i,
  input  logic          strobe_i,
  output logic [5:0]    code_even_o,
  output logic [5:0]    code_odd_o,
  output logic          strobe_sel_o,
  output logic          no_eye_o
);

  logic       sweeping_q;
  logic [5:0] code_even_q, code_odd_q;
  logic       strobe_q, no_eye_q;
  logic [5:0] code;
  logic       select;
  logic       act;

  assign code   = command_i.code;
  assign select = command_i.select;
  assign act    = step_b_i && sweeping_q;

  // one code: no error, and both values seen so a stuck slicer never passes
  logic even_error_q, odd_error_q, jump_q;
  logic even_ones_q, even_zeros_q, odd_ones_q, odd_zeros_q;
  logic previous_pass_q;
  logic pass_even, pass_odd, jump;

  assign pass_even = !even_error_q && even_ones_q && even_zeros_q;
  assign pass_odd  = !odd_error_q && odd_ones_q && odd_zeros_q;
  assign jump      = previous_pass_q && jump_q && code != '0;

  // windows, found as the codes go by: a frame jump ends the even window, and the longest run
  // of codes at which both slicers pass marks the pair, so an odd window one UI from the even
  // one never wins. Each slicer then goes to the centre of its own window around that run.
  logic       in_even_q, in_odd_q, in_both_q, better_q, last_code_q;
  logic       was_even_q, was_odd_q, was_both_q;
  logic [5:0] even_start_q, odd_start_q;
  logic [5:0] even_start, odd_start;
  logic [6:0] joint_length_q, joint_length;
  logic       track_even_q, track_odd_q;

  assign even_start   = was_even_q ? even_start_q : code;
  assign odd_start    = was_odd_q ? odd_start_q : code;
  assign joint_length = was_both_q ? joint_length_q + 7'd1 : 7'd1;

  // best pair with each strobe phase
  logic [1:0]      best_valid_q;
  logic [1:0][6:0] best_length_q;
  logic [1:0][5:0] best_even_start_q, best_even_end_q, best_odd_start_q, best_odd_end_q;

  // the phase whose window is longer keeps its code farther from its own frame jumps
  logic       phase_q;
  logic [5:0] even_centre, odd_centre;

  assign even_centre = 6'(({1'b0, best_even_start_q[phase_q]} + {1'b0, best_even_end_q[phase_q]}
                           + 7'd1) >> 1);
  assign odd_centre  = 6'(({1'b0, best_odd_start_q[phase_q]} + {1'b0, best_odd_end_q[phase_q]}
                           + 7'd1) >> 1);

  // first step of a word: what one code showed, and the phase to keep
  logic both;
  assign both = pass_even && !jump && pass_odd;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_pass_q <= 1'b0;
      in_even_q       <= 1'b0;
      in_odd_q        <= 1'b0;
      in_both_q       <= 1'b0;
      better_q        <= 1'b0;
      last_code_q     <= 1'b0;
      phase_q         <= 1'b0;
    end else if (step_a_i) begin
      if (command_i.op == OpDeskewFinish && sweeping_q) begin
        previous_pass_q <= pass_even;
        in_even_q       <= pass_even && !jump;
        in_odd_q        <= pass_odd;
        in_both_q       <= both;
        better_q        <= both && (!best_valid_q[select] || joint_length > best_length_q[select]);
        last_code_q     <= code == 6'd63;
      end
      if (command_i.op == OpChoose) begin
        phase_q <= best_valid_q[1]
                   && (!best_valid_q[0] || best_length_q[1] > best_length_q[0]);
      end
    end
  end

  // second step: sums, windows and codes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sweeping_q        <= 1'b0;
      even_error_q      <= 1'b0;
      odd_error_q       <= 1'b0;
      jump_q            <= 1'b0;
      even_ones_q       <= 1'b0;
      even_zeros_q      <= 1'b0;
      odd_ones_q        <= 1'b0;
      odd_zeros_q       <= 1'b0;
      was_even_q        <= 1'b0;
      was_odd_q         <= 1'b0;
      was_both_q        <= 1'b0;
      even_start_q      <= '0;
      odd_start_q       <= '0;
      joint_length_q    <= '0;
      track_even_q      <= 1'b0;
      track_odd_q       <= 1'b0;
      best_valid_q      <= '0;
      best_length_q     <= '0;
      best_even_start_q <= '0;
      best_even_end_q   <= '0;
      best_odd_start_q  <= '0;
      best_odd_end_q    <= '0;
      code_even_q       <= 6'd32;
      code_odd_q        <= 6'd32;
      strobe_q          <= 1'b0;
      no_eye_q          <= 1'b0;
    end else if (load_codes_i) begin
      sweeping_q  <= 1'b0;
      code_even_q <= load_even_i;
      code_odd_q  <= load_odd_i;
    end else if (load_strobe_i) begin
      sweeping_q <= 1'b0;
      strobe_q   <= strobe_i;
    end else if (toggle_i) begin
      strobe_q <= !strobe_q;
    end else if (step_b_i) begin
      // sweep codes follow the engine
      if (sweeping_q) begin
        code_even_q <= code;
        code_odd_q  <= code;
        strobe_q    <= select;
      end

      unique case (command_i.op)
        OpReset: begin
          sweeping_q  <= 1'b0;
          code_even_q <= 6'd32;
          code_odd_q  <= 6'd32;
          strobe_q    <= 1'b0;
          no_eye_q    <= 1'b0;
        end
        // a sweep cut short by a stop leaves its last code in place
        OpStop: begin
          sweeping_q <= 1'b0;
        end
        OpDeskewStart: begin
          sweeping_q   <= 1'b1;
          best_valid_q <= '0;
          was_even_q   <= 1'b0;
          was_odd_q    <= 1'b0;
          was_both_q   <= 1'b0;
          track_even_q <= 1'b0;
          track_odd_q  <= 1'b0;
        end
        OpDeskewMeasure: if (act) begin
          even_error_q <= (!command_i.clear && even_error_q) || even_error_i;
          odd_error_q  <= (!command_i.clear && odd_error_q) || odd_error_i;
          jump_q       <= (!command_i.clear && jump_q) || jump_i;
          even_ones_q  <= (!command_i.clear && even_ones_q) || even_samples_i != '0;
          even_zeros_q <= (!command_i.clear && even_zeros_q) || even_samples_i != '1;
          odd_ones_q   <= (!command_i.clear && odd_ones_q) || odd_samples_i != '0;
          odd_zeros_q  <= (!command_i.clear && odd_zeros_q) || odd_samples_i != '1;
        end
        OpDeskewFinish: if (act) begin
          // each sweep starts at code 0 with no run open
          was_even_q     <= in_even_q && !last_code_q;
          was_odd_q      <= in_odd_q && !last_code_q;
          was_both_q     <= in_both_q && !last_code_q;
          even_start_q   <= even_start;
          odd_start_q    <= odd_start;
          joint_length_q <= joint_length;
          if (track_even_q) begin
            if (in_even_q) best_even_end_q[select] <= code;
            else track_even_q <= 1'b0;
          end
          if (track_odd_q) begin
            if (in_odd_q) best_odd_end_q[select] <= code;
            else track_odd_q <= 1'b0;
          end
          if (better_q) begin
            best_valid_q[select]      <= 1'b1;
            best_length_q[select]     <= joint_length;
            best_even_start_q[select] <= even_start;
            best_odd_start_q[select]  <= odd_start;
            best_even_end_q[select]   <= code;
            best_odd_end_q[select]    <= code;
            track_even_q              <= 1'b1;
            track_odd_q               <= 1'b1;
          end
          if (last_code_q) begin
            track_even_q <= 1'b0;
            track_odd_q  <= 1'b0;
            sweeping_q   <= !select;
          end
        end
        OpChoose: begin
          no_eye_q <= best_valid_q == '0;
          if (best_valid_q != '0) begin
            code_even_q <= even_centre;
            code_odd_q  <= odd_centre;
            strobe_q    <= phase_q;
          end else begin
            code_even_q <= 6'd32;
            code_odd_q  <= 6'd32;
            strobe_q    <= 1'b0;
          end
        end
        default: ;
      endcase
    end
  end

  assign code_even_o  = code_even_q;
  assign code_odd_o   = code_odd_q;
  assign strobe_sel_o = strobe_q;
  assign no_eye_o     = no_eye_q;

  logic unused_command;
  assign unused_command = ^{command_i.last, command_i.index, command_i.position, command_i.pass,
                            command_i.high};

endmodule
