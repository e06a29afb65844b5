module deser4_model
  import model_pkg::*;
#(
  parameter int BITS = 16
) ();
  timeunit 1ps;
  timeprecision 1fs;

  typedef logic [$clog2(BITS)-1:0] index_t;

  logic [2:0] shift_q [BITS];
  logic retimed_q [BITS];
  logic strobe_o [BITS];
  logic [3:0] q_o [BITS];

  // strobe input and its last edge
  logic strobe_level [BITS];
  real strobe_edge_ps [BITS];
  real strobe_rise_ps [BITS];
  real clock_edge_ps [BITS];
  bit strobe_seen [BITS];

  function automatic logic strobe_at(index_t b, real t_ps);
    return strobe_edge_ps[b] <= t_ps ? strobe_level[b] : !strobe_level[b];
  endfunction

  // clock present
  function automatic void strobe_input(index_t b, logic level, real t_ps);
    if (level == strobe_level[b]) return;
    if (level) begin
      assert (!strobe_seen[b] || clock_edge_ps[b] > strobe_rise_ps[b])
        else $fatal(1, "model: deser4 saw no clock edge over the strobe cycle before %.1f ps", t_ps);
      strobe_rise_ps[b] = t_ps;
      strobe_seen[b] = 1'b1;
    end
    strobe_level[b] = level;
    strobe_edge_ps[b] = t_ps;
  endfunction

  // shift register
  function automatic void clock_rise(index_t b, real t_ps, logic d, logic strobe_sel);
    shift_q[b] = {shift_q[b][1:0], d};
    clock_edge_ps[b] = t_ps;
    if (!strobe_sel) retimed_q[b] = strobe_at(b, t_ps - params.deser4_setup_rise_ps);
  endfunction

  // frame, q3 straight from d; true when the strobe output changes
  function automatic bit clock_fall(index_t b, real t_ps, logic d, logic strobe_sel);
    logic retimed;
    retimed = strobe_sel ? strobe_at(b, t_ps - params.deser4_setup_fall_ps) : retimed_q[b];
    if (retimed && !strobe_o[b]) q_o[b] = {d, shift_q[b][0], shift_q[b][1], shift_q[b][2]};
    if (retimed == strobe_o[b]) return 1'b0;
    strobe_o[b] = retimed;
    return 1'b1;
  endfunction

endmodule
