`timescale 1ps / 1ps

module reset_tb;
  import domcap_pkg::*;

  localparam int Bits = 16;

  logic                  tx_clk, rx_clk, ctl_clk;
  logic                  rst_n, ctl_rst_n;
  logic                  word_ready, fwd_en, settle, clk_settle, data_valid, irq;
  logic [Bits-1:0][7:0]  tx_bits;
  logic [Bits-1:0][5:0]  tx_en;
  logic [Bits-1:0][6:0]  vref_even, vref_odd;
  logic [Bits-1:0][5:0]  deskew_even, deskew_odd;
  logic [Bits-1:0]       strobe_sel;
  logic [Bits-1:0][15:0] rx_data;
  logic [31:0]           reg_rdata;
  sideband_t             sideband;

  tx_logic #(
    .BITS(Bits)
  ) u_tx (
    .clk_i       (tx_clk),
    .rst_ni      (rst_n),
    .data_i      ('0),
    .word_ready_o(word_ready),
    .wake_i      (1'b0),
    .sideband_i  ('0),
    .tx_bits_o   (tx_bits),
    .tx_en_o     (tx_en),
    .fwd_en_o    (fwd_en)
  );

  rx_logic #(
    .BITS(Bits)
  ) u_rx (
    .clk_i        (rx_clk),
    .ctl_clk_i    (ctl_clk),
    .ctl_rst_ni   (ctl_rst_n),
    .rx_q_i       ('0),
    .settle_o     (settle),
    .clk_settle_o (clk_settle),
    .vref_even_o  (vref_even),
    .vref_odd_o   (vref_odd),
    .deskew_even_o(deskew_even),
    .deskew_odd_o (deskew_odd),
    .strobe_sel_o (strobe_sel),
    .sideband_o   (sideband),
    .data_o       (rx_data),
    .data_valid_o (data_valid),
    .reg_we_i     (1'b0),
    .reg_re_i     (1'b1),
    .reg_addr_i   (8'h04),
    .reg_wdata_i  ('0),
    .reg_rdata_o  (reg_rdata),
    .irq_o        (irq)
  );

  // clocks run through the whole reset: 1.6 GHz on each side, 200 MHz control
  initial begin
    tx_clk = 1'b0;
    forever #312 tx_clk = ~tx_clk;
  end

  initial begin
    rx_clk = 1'b0;
    #100;
    forever #313 rx_clk = ~rx_clk;
  end

  initial begin
    ctl_clk = 1'b0;
    forever #2500 ctl_clk = ~ctl_clk;
  end

  // every output bit, each top in one vector
  logic [$bits(tx_bits) + $bits(tx_en) + 2 - 1:0] tx_outputs;
  logic [$bits(vref_even) * 2 + $bits(deskew_even) * 2 + $bits(strobe_sel) + $bits(sideband)
         + $bits(rx_data) + $bits(reg_rdata) + 4 - 1:0] rx_outputs;

  assign tx_outputs = {word_ready, fwd_en, tx_bits, tx_en};
  assign rx_outputs = {settle, clk_settle, data_valid, irq, vref_even, vref_odd, deskew_even, deskew_odd,
                       strobe_sel, sideband, rx_data, reg_rdata};

  int unknowns;

  initial begin
    rst_n     = 1'b0;
    ctl_rst_n = 1'b0;
    #100000;
    unknowns = 0;
    for (int i = 0; i < $bits(tx_outputs); i++) begin
      if (tx_outputs[i] !== 1'b0 && tx_outputs[i] !== 1'b1) unknowns++;
    end
    for (int i = 0; i < $bits(rx_outputs); i++) begin
      if (rx_outputs[i] !== 1'b0 && rx_outputs[i] !== 1'b1) unknowns++;
    end
    $display("output_bits = %0d", $bits(tx_outputs) + $bits(rx_outputs));
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
