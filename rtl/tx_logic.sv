module tx_logic import domcap_pkg::*; #(
  parameter int BITS = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic [BITS-1:0][15:0] data_i,
  output logic                  word_ready_o,
  input  logic                  wake_i,
  input  sideband_t             sideband_i,
  output logic [BITS-1:0][7:0]  tx_bits_o,
  output logic [BITS-1:0][5:0]  tx_en_o,
  output logic                  fwd_en_o
);

  logic rst_n;
  logic phase_q;
  logic word_ready_q;
  logic fwd_en_q;
  logic update_sync, update_seen_q;
  logic apply_pending_q, apply;
  logic wake_last_q, wake_pending_q, wake;
  logic [MaxBits-1:0][2:0] pattern_q;
  logic [MaxBits-1:0][1:0] steer_q;

  reset_synchroniser u_reset (
    .clk_i,
    .rst_ni,
    .rst_no(rst_n)
  );

  // word phase and forwarded clock enable
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      phase_q      <= 1'b0;
      word_ready_q <= 1'b1;
      fwd_en_q     <= 1'b0;
    end else begin
      phase_q      <= ~phase_q;
      word_ready_q <= phase_q;
      fwd_en_q     <= 1'b1;
    end
  end

  assign word_ready_o = word_ready_q;
  assign fwd_en_o     = fwd_en_q;

  // sideband: fields are taken when the synchronised update toggle moves
  synchroniser u_update_sync (
    .clk_i,
    .rst_ni(rst_n),
    .d_i   (sideband_i.update),
    .q_o   (update_sync)
  );

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      update_seen_q   <= 1'b0;
      pattern_q       <= '0;
      steer_q         <= '0;
      apply_pending_q <= 1'b0;
      wake_last_q     <= 1'b0;
      wake_pending_q  <= 1'b0;
    end else begin
      update_seen_q <= update_sync;
      if (update_sync != update_seen_q) begin
        pattern_q       <= sideband_i.pattern;
        steer_q         <= sideband_i.steer;
        apply_pending_q <= 1'b1;
      end else if (apply) begin
        apply_pending_q <= 1'b0;
      end
      wake_last_q <= wake_i;
      if (wake_i && !wake_last_q) begin
        wake_pending_q <= 1'b1;
      end else if (wake) begin
        wake_pending_q <= 1'b0;
      end
    end
  end

  assign apply = apply_pending_q && !phase_q;
  assign wake  = wake_pending_q && !phase_q;

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // Icarus and Yosys read none of these
  sideband_fields_held: assert property (@(posedge clk_i) disable iff (!rst_n)
    update_sync != update_seen_q |-> $stable(sideband_i.pattern) && $stable(sideband_i.steer))
    else $error("sideband fields moved as their update toggle arrived");
`endif
`endif

  for (genvar k = 0; k < BITS; k++) begin : gen_lane
    tx_lane #(
      .BitIndex(k)
    ) u_lane (
      .clk_i,
      .rst_ni      (rst_n),
      .word_start_i(!phase_q),
      .apply_i     (apply),
      .pattern_i   (pattern_q[k]),
      .steer_i     (steer_q[k]),
      .wake_i      (wake),
      .data_i      (data_i[k]),
      .bits_o      (tx_bits_o[k]),
      .enable_o    (tx_en_o[k])
    );
  end

endmodule
