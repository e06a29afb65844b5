module level_search import domcap_pkg::*; (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            step_a_i,
  input  logic            step_b_i,
  input  lane_command_t   command_i,
  input  logic            measure_i,
  input  logic [7:0]      samples_i,
  input  logic            park_i,
  input  logic [1:0]      park_position_i,
  input  logic            load_i,
  input  logic [6:0]      load_code_i,
  output logic            valid_o,
  output logic [6:0]      code_o,
  output logic [2:0][6:0] separation_o
);

  logic [6:0]      code_q, code_d;
  logic [7:0]      ones_all_q, zeros_all_q;
  logic [7:0]      mask_high_q, mask_low_q;
  logic            valid;
  logic [1:0][2:0] against_half_q;
  logic [7:0]      against_bits;
  logic [3:0]      against_q, total_q, total_high_q, total_low_q;
  logic            counted_q, counted_clear_q;
  logic [7:0]      against_sum_q, total_sum_q;
  logic [6:0]      high_q;
  logic [2:0][6:0] separation_q, middle_q;
  logic [6:0]      separation_new_q, middle_new_q;
  logic            above;
  logic [2:0]      step;
  logic [7:0]      sum, difference;
  logic            a, b;

  // samples inside a run, away from either edge of the pattern
  function automatic logic [7:0] inner(logic [7:0] steady);
    return steady & {steady[0], steady[7:1]} & {steady[6:0], steady[7]};
  endfunction

  assign a         = step_a_i && measure_i;
  assign b         = step_b_i && measure_i;
  assign step      = command_i.index[2:0];
  assign valid     = mask_high_q != '0 && mask_low_q != '0;

  // high: at most an eighth of the high samples read 0; low: more than an eighth of the low
  // samples read 1, so each level sits at the inner edge of its spread
  assign above = command_i.high ? {against_sum_q, 3'b000} <= {3'b000, total_sum_q}
                                : {against_sum_q, 3'b000} > {3'b000, total_sum_q};

  always_comb begin
    code_d = above ? code_q : code_q & ~(7'd1 << step);
    if (step != 3'd0) begin
      code_d = code_d | (7'd1 << (step - 3'd1));
    end
  end

  // each level half a step above its flip code, midpoint rounded to a code
  assign sum        = 8'(({2'b00, high_q} + {2'b00, code_q} + 9'd2) >> 1);
  assign difference = {1'b0, high_q} - {1'b0, code_q};

  // A measured word passes three steps: the samples against the level counted by halves,
  // their count, and the sums, which are done by step A of the word after the last measured one
  assign against_bits = command_i.high ? ~samples_i & mask_high_q : samples_i & mask_low_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ones_all_q       <= '0;
      zeros_all_q      <= '0;
      against_half_q   <= '0;
      total_high_q     <= '0;
      total_low_q      <= '0;
      against_sum_q    <= '0;
      total_sum_q      <= '0;
      separation_new_q <= '0;
      middle_new_q     <= 7'd64;
    end else if (a) begin
      total_high_q <= count8(mask_high_q);
      total_low_q  <= count8(mask_low_q);
      if (counted_q) begin
        against_sum_q <= (counted_clear_q ? 8'd0 : against_sum_q) + {4'd0, against_q};
        total_sum_q   <= (counted_clear_q ? 8'd0 : total_sum_q) + {4'd0, total_q};
      end
      unique case (command_i.op)
        OpClassify: begin
          ones_all_q  <= command_i.clear ? samples_i : ones_all_q & samples_i;
          zeros_all_q <= command_i.clear ? ~samples_i : zeros_all_q & ~samples_i;
        end
        OpSearchMeasure: begin
          against_half_q <= {count4(against_bits[7:4]), count4(against_bits[3:0])};
        end
        OpStoreLow: begin
          separation_new_q <= (!valid || difference[7]) ? 7'd0 : difference[6:0];
          middle_new_q     <= !valid ? 7'd64 : sum[7] ? 7'd127 : sum[6:0];
        end
        default: ;
      endcase
    end
  end

  // second step: sums, decisions and the code
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q          <= 7'd64;
      mask_high_q     <= '0;
      mask_low_q      <= '0;
      against_q       <= '0;
      total_q         <= '0;
      counted_q       <= 1'b0;
      counted_clear_q <= 1'b0;
      high_q          <= '0;
      separation_q    <= '0;
      middle_q        <= {3{7'd64}};
    end else if (load_i) begin
      code_q <= load_code_i;
    end else if (park_i) begin
      code_q <= middle_q[park_position_i];
    end else if (step_b_i && command_i.op == OpReset) begin
      code_q       <= 7'd64;
      separation_q <= '0;
      middle_q     <= {3{7'd64}};
    end else if (b) begin
      counted_q       <= command_i.op == OpSearchMeasure;
      counted_clear_q <= command_i.clear;
      unique case (command_i.op)
        OpClassify: begin
          mask_high_q <= inner(ones_all_q);
          mask_low_q  <= inner(zeros_all_q);
        end
        OpSearchStart: begin
          code_q <= 7'd64;
        end
        OpSearchMeasure: begin
          against_q <= 4'(against_half_q[0]) + 4'(against_half_q[1]);
          total_q   <= command_i.high ? total_high_q : total_low_q;
        end
        OpSearchDecide: begin
          code_q <= code_d;
        end
        OpStoreHigh: begin
          high_q <= code_q;
        end
        OpStoreLow: begin
          separation_q[command_i.position] <= separation_new_q;
          middle_q[command_i.position]     <= middle_new_q;
        end
        default: ;
      endcase
    end
  end

  assign valid_o      = valid;
  assign code_o       = code_q;
  assign separation_o = separation_q;

  logic unused_command;
  assign unused_command = ^{command_i.last, command_i.index[3], command_i.code, command_i.select,
                            command_i.pass};

endmodule
