module rx_amp_model
  import model_pkg::*;
#(
  parameter int BITS = 16
) ();
  timeunit 1ps;
  timeprecision 1fs;

  // state at the last step
  real d_plate_q [BITS];
  poles_t d_poles_q [BITS];
  real v_out_v [BITS];
  real slope_v_per_ps [BITS];

  function automatic void start();
    foreach (v_out_v[b]) v_out_v[b] = timing.amp_rest_v;
  endfunction

  function automatic void step(real v_plate_v [BITS], real t_last_ps, real t_ps);
    poles_t d_poles;
    for (int b = 0; b < BITS; b++) begin
      d_poles = amp_step(d_poles_q[b], params.amp_trip_v + d_plate_q[b], v_plate_v[b], t_ps - t_last_ps);
      v_out_v[b] = timing.amp_rest_v + d_poles.pole2_v;
      assert (v_out_v[b] > params.amp_out_v[AMP_POINTS-1] - 1e-3 && v_out_v[b] < params.amp_out_v[0] + 1e-3)
        else $fatal(1, "model: rx_amp output %.4f V outside its curve at %.1f ps", v_out_v[b], t_ps);
      slope_v_per_ps[b] = (d_poles.pole1_v - d_poles.pole2_v) / params.amp_pole2_ps;
      d_plate_q[b] = v_plate_v[b] - params.amp_trip_v;
      d_poles_q[b] = d_poles;
    end
  endfunction

endmodule
