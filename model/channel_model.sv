module channel_model
  import model_pkg::*;
#(
  parameter int BITS = 16
) ();
  timeunit 1ps;
  timeprecision 1fs;

  // drives: the group's bits, then the outer neighbours; bits BITS/2 - 1 and BITS/2 face the guard plate
  localparam int OUTER_LEFT = BITS;
  localparam int OUTER_RIGHT = BITS + 1;
  localparam real V_GUARD = 0.0;

  // state at the last step
  real v_coupled_q [BITS];
  real d_plate_q [BITS];
  real v_plate_v [BITS];

  function automatic real tau_ps(logic settle);
    return settle ? params.settle_tau_ps : params.plate_tau_ps;
  endfunction

  function automatic void step(real v_segment_v [BITS+2][SEGMENTS], real v_drive_v [BITS+2], logic settle,
                               real t_settle_change_ps, real t_last_ps, real t_ps);
    real v_left_v;
    real v_right_v;
    real v_coupled_v;
    real t_change_ps;
    real v_coupled_change_v;
    real d_plate_change_v;
    real d_plate_v;
    // settle edge inside the step
    t_change_ps = t_settle_change_ps > t_last_ps && t_settle_change_ps < t_ps ? t_settle_change_ps : t_last_ps;
    for (int b = 0; b < BITS; b++) begin
      v_left_v = b == 0 ? v_drive_v[OUTER_LEFT] : b == BITS / 2 ? V_GUARD : v_drive_v[b-1];
      v_right_v = b == BITS - 1 ? v_drive_v[OUTER_RIGHT] : b == BITS / 2 - 1 ? V_GUARD : v_drive_v[b+1];
      v_coupled_v = params.plate_k_neighbour * (v_left_v + v_right_v);
      for (int s = 0; s < SEGMENTS; s++) v_coupled_v += params.plate_k_seg[s] * v_segment_v[b][s];
      v_coupled_change_v = v_coupled_q[b] + (v_coupled_v - v_coupled_q[b]) * (t_change_ps - t_last_ps) / (t_ps - t_last_ps);
      d_plate_change_v = high_pass_step(d_plate_q[b], v_coupled_q[b], v_coupled_change_v, t_change_ps - t_last_ps,
                                        tau_ps(!settle));
      d_plate_v = high_pass_step(d_plate_change_v, v_coupled_change_v, v_coupled_v, t_ps - t_change_ps, tau_ps(settle));
      assert (d_plate_v > -params.vdd_v && d_plate_v < params.vdd_v)
        else $fatal(1, "model: plate %.3f V from its operating point at %.1f ps", d_plate_v, t_ps);
      v_coupled_q[b] = v_coupled_v;
      d_plate_q[b] = d_plate_v;
      v_plate_v[b] = params.amp_trip_v + d_plate_v;
    end
  endfunction

endmodule
