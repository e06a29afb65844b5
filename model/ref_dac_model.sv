module ref_dac_model
  import model_pkg::*;
#(
  parameter int BITS = 16
) ();
  timeunit 1ps;
  timeprecision 1fs;

  // first-order step toward the code's level; a code change is taken on the next model step
  logic [6:0] code_q [BITS];
  bit started_q [BITS];
  real v_start_q [BITS];
  real v_target_q [BITS];
  real t_change_q [BITS];
  real v_ref_v [BITS];

  // references stepped at the same instant share their decay; once a reference rounds to its level it stays there
  real exponent_q;
  real decay_q;

  function automatic void step(logic [BITS-1:0][6:0] code, real t_ps);
    real exponent;
    for (int b = 0; b < BITS; b++) begin
      if (started_q[b] && code[b] == code_q[b] && v_ref_v[b] == v_target_q[b]) continue;
      exponent = -(t_ps - t_change_q[b]) / params.dac_tau_ps;
      if (exponent != exponent_q) begin
        exponent_q = exponent;
        decay_q = $exp(exponent);
      end
      v_ref_v[b] = v_target_q[b] + (v_start_q[b] - v_target_q[b]) * decay_q;
      if (!started_q[b] || code[b] != code_q[b]) begin
        if (!started_q[b]) v_ref_v[b] = params.dac_v[code[b]];
        v_start_q[b] = v_ref_v[b];
        v_target_q[b] = params.dac_v[code[b]];
        t_change_q[b] = t_ps;
        code_q[b] = code[b];
        started_q[b] = 1'b1;
      end
    end
  endfunction

endmodule
