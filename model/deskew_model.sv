module deskew_model
  import model_pkg::*;
#(
  parameter int BITS = 16,
  parameter bit ODD = 1'b0
) ();
  timeunit 1ps;
  timeprecision 1fs;

  typedef logic [$clog2(BITS)-1:0] index_t;

  // edges in flight in the order they entered; after a code change a later edge can arrive first
  localparam int PENDING = 8;
  longint pending_fs [BITS][PENDING];
  logic pending_level [BITS][PENDING];
  int pending_count [BITS];
  longint earliest_fs [BITS];

  // code taken on the rising edge
  real delay_q [BITS];
  logic clk_o [BITS];

  function automatic void input_edge(logic level, longint t_fs, logic [BITS-1:0][5:0] code);
    real delay_ps;
    for (int b = 0; b < BITS; b++) begin
      // the odd line's table is measured on rx_clkb's high phase, which differs from rx_clk's
      delay_ps = !level ? delay_q[b]
                 : ODD ? params.deskew_odd_ps[code[b]] + params.skew_odd_ps[b]
                 : params.deskew_ps[code[b]] + params.skew_even_ps[b];
      assert (delay_ps > 0.0) else $fatal(1, "model: deskew delay %.2f ps is not positive", delay_ps);
      assert (pending_count[b] < PENDING) else $fatal(1, "model: deskew holds %0d edges in flight", PENDING);
      if (level) delay_q[b] = delay_ps;
      pending_fs[b][pending_count[b]] = t_fs + longint'(1000.0 * delay_ps);
      pending_level[b][pending_count[b]] = level;
      pending_count[b]++;
      if (pending_count[b] == 1 || pending_fs[b][pending_count[b]-1] < earliest_fs[b])
        earliest_fs[b] = pending_fs[b][pending_count[b]-1];
    end
  endfunction

  function automatic longint next_fs(index_t b);
    return pending_count[b] > 0 ? earliest_fs[b] : 64'h7FFF_FFFF_FFFF_FFFF;
  endfunction

  // every edge due at t_fs, the last one entered wins; true when the output changes
  function automatic bit arrive(index_t b, longint t_fs);
    logic level;
    int kept;
    level = clk_o[b];
    kept = 0;
    for (int i = 0; i < pending_count[b]; i++) begin
      if (pending_fs[b][i] == t_fs) begin
        level = pending_level[b][i];
      end else begin
        pending_fs[b][kept] = pending_fs[b][i];
        pending_level[b][kept] = pending_level[b][i];
        kept++;
      end
    end
    pending_count[b] = kept;
    for (int i = 0; i < kept; i++)
      if (i == 0 || pending_fs[b][i] < earliest_fs[b]) earliest_fs[b] = pending_fs[b][i];
    if (level == clk_o[b]) return 1'b0;
    clk_o[b] = level;
    return 1'b1;
  endfunction

endmodule
