module transmit_model
  import model_pkg::*;
#(
  parameter int COUNT = 18
) ();
  timeunit 1ps;
  timeprecision 1fs;

  typedef logic [$clog2(COUNT)-1:0] index_t;

  localparam int SLOT_BITS = 6;
  localparam int SLOTS = 2**SLOT_BITS;
  // bits settle after the clock edge
  localparam real SAMPLE_LAG_PS = 0.5;

  // slot levels: segments (the driver inverts), then the plate drive a neighbour sees
  logic [SEGMENTS:0] level_q [COUNT][SLOTS];
  int last_slot_q [COUNT];

  // driver outputs a step ahead
  real v_segment_v [COUNT][SEGMENTS];
  real v_drive_v [COUNT];

  // serialiser clock edge and the last edge taken
  real t_edge_ps;
  real t_taken_ps;

  initial begin
    foreach (last_slot_q[index]) last_slot_q[index] = -1;
    foreach (level_q[index, slot]) level_q[index][slot] = '0;
  end

  function automatic logic [SEGMENTS:0] level_of(index_t index, int slot);
    if (slot < 0 || last_slot_q[index] < 0) return '0;
    if (slot > last_slot_q[index]) return level_q[index][last_slot_q[index][SLOT_BITS-1:0]];
    return level_q[index][slot[SLOT_BITS-1:0]];
  endfunction

  function automatic void clock_rise(real now_ps);
    t_edge_ps = now_ps;
  endfunction

  function automatic bit edge_waiting(real now_ps);
    return t_edge_ps > t_taken_ps && now_ps > t_edge_ps + SAMPLE_LAG_PS;
  endfunction

  function automatic void take(logic [COUNT-1:0][7:0] bits, logic [COUNT-1:0][SEGMENTS-1:0] enable, real t_next_ps,
                               real now_ps);
    int first_slot;
    int slot_now;
    logic [SEGMENTS:0] held;
    first_slot = 8 * int'($floor((t_edge_ps - timing.tx_edge0_ps) / (8.0 * params.ui_ps) + 0.5));
    slot_now = int'($floor((t_next_ps - timing.launch_origin_ps) / params.ui_ps));
    for (int i = 0; i < COUNT; i++) begin
      index_t index;
      index = index_t'(i);
      assert (first_slot + 8 - slot_now < SLOTS / 2 && first_slot > slot_now && first_slot > last_slot_q[index])
        else $fatal(1, "model: transmit slots out of order at %.1f ps", now_ps);
      held = level_of(index, last_slot_q[index]);
      for (int slot = last_slot_q[index] + 1 > first_slot - SLOTS / 2 ? last_slot_q[index] + 1 : first_slot - SLOTS / 2;
           slot < first_slot; slot++)
        level_q[index][slot[SLOT_BITS-1:0]] = held;
      for (int k = 0; k < 8; k++)
        level_q[index][SLOT_BITS'(first_slot + k)] = {(|enable[index]) & !bits[index][k],
                                                      enable[index] & {SEGMENTS{!bits[index][k]}}};
      last_slot_q[index] = first_slot + 7;
    end
    t_taken_ps = t_edge_ps;
  endfunction

  // driver ramps; past the ramp the drives hold until the next slot
  int drive_slot_q = -1;
  real drive_fraction_q;

  function automatic void drive(real t_next_ps);
    int slot;
    logic [SEGMENTS:0] level_now;
    logic [SEGMENTS:0] level_before;
    real fraction;
    slot = int'($floor((t_next_ps - timing.launch_origin_ps) / params.ui_ps));
    fraction = ramp_fraction(t_next_ps, timing.launch_origin_ps + slot * params.ui_ps);
    if (slot == drive_slot_q && fraction == 1.0 && drive_fraction_q == 1.0) return;
    drive_slot_q = slot;
    drive_fraction_q = fraction;
    for (int i = 0; i < COUNT; i++) begin
      index_t index;
      index = index_t'(i);
      level_now = level_of(index, slot);
      level_before = level_of(index, slot - 1);
      for (int s = 0; s < SEGMENTS; s++)
        v_segment_v[index][s] = params.vdd_v * (level_before[s] + (real'(level_now[s]) - level_before[s]) * fraction);
      v_drive_v[index] = params.vdd_v * (level_before[SEGMENTS]
                       + (real'(level_now[SEGMENTS]) - level_before[SEGMENTS]) * fraction);
    end
  endfunction

endmodule
