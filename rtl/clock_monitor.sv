module clock_monitor (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       ctl_clk_i,
  input  logic       ctl_rst_ni,
  output logic       valid_o,
  output logic       clock_ok_o,
  output logic [6:0] count_o
);

  // the tap toggles every 32 forwarded-clock cycles (20 ns), slow enough to count on ctl_clk
  localparam logic [6:0] Minimum = 7'd8;

  logic [5:0] divider_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      divider_q <= '0;
    end else begin
      divider_q <= divider_q + 6'd1;
    end
  end

  logic tap_sync, tap_last_q;
  logic [5:0] window_q;
  logic [6:0] edges_q, count_q;
  logic       valid_q, ok_q;

  synchroniser u_tap_sync (
    .clk_i (ctl_clk_i),
    .rst_ni(ctl_rst_ni),
    .d_i   (divider_q[5]),
    .q_o   (tap_sync)
  );

  // edges over 64 ctl_clk cycles (320 ns), 16 expected
  always_ff @(posedge ctl_clk_i or negedge ctl_rst_ni) begin
    if (!ctl_rst_ni) begin
      tap_last_q <= 1'b0;
      window_q   <= '0;
      edges_q    <= '0;
      count_q    <= '0;
      valid_q    <= 1'b0;
      ok_q       <= 1'b0;
    end else begin
      tap_last_q <= tap_sync;
      window_q   <= window_q + 6'd1;
      if (window_q == '1) begin
        count_q <= edges_q;
        ok_q    <= edges_q >= Minimum;
        valid_q <= 1'b1;
        edges_q <= 7'(tap_sync != tap_last_q);
      end else if (tap_sync != tap_last_q && edges_q != '1) begin
        edges_q <= edges_q + 7'd1;
      end
    end
  end

  assign valid_o    = valid_q;
  assign clock_ok_o = ok_q;
  assign count_o    = count_q;

endmodule
