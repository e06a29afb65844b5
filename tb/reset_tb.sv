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

  // rising edges of each clock, so each release's run is counted
  longint tx_edges, rx_edges, ctl_edges;

  initial begin
    tx_edges  = 0;
    rx_edges  = 0;
    ctl_edges = 0;
  end

  always @(posedge tx_clk)  tx_edges++;
  always @(posedge rx_clk)  rx_edges++;
  always @(posedge ctl_clk) ctl_edges++;

  localparam int ReleaseCycles = 1000;

  // unknown bits of every output, and the outputs when there are any
  function automatic int count_unknowns(string check);
    int total, port;
    total = 0;
    port = 0;
    for (int i = 0; i < $bits(tx_outputs); i++) begin
      if (tx_outputs[i] !== 1'b0 && tx_outputs[i] !== 1'b1) port++;
    end
    if (port != 0) $display("%s: %0d unknown bits in tx_logic's outputs", check, port);
    total += port;
    port = 0;
    for (int i = 0; i < $bits(rx_outputs); i++) begin
      if (rx_outputs[i] !== 1'b0 && rx_outputs[i] !== 1'b1) port++;
    end
    if (port != 0) $display("%s: %0d unknown bits in rx_logic's outputs", check, port);
    total += port;
    if (total != 0) begin
      $display("%s: word_ready %b fwd_en %b settle %b clk_settle %b data_valid %b irq %b", check,
               word_ready, fwd_en, settle, clk_settle, data_valid, irq);
      $display("%s: tx_bits %h tx_en %h", check, tx_bits, tx_en);
      $display("%s: vref_even %h vref_odd %h", check, vref_even, vref_odd);
      $display("%s: deskew_even %h deskew_odd %h strobe_sel %h", check, deskew_even, deskew_odd, strobe_sel);
      $display("%s: sideband %h reg_rdata %h", check, sideband, reg_rdata);
      $display("%s: rx_data %h", check, rx_data);
    end
    return total;
  endfunction

  int     held, tx_released, rx_released;
  longint tx_from, rx_from, ctl_from;

  initial begin
    rst_n     = 1'b0;
    ctl_rst_n = 1'b0;

    // both resets held for 100 ns with every clock running
    #100000;
    held = count_unknowns("held");

    // transmit reset released, control reset still held
    @(negedge tx_clk);
    tx_from = tx_edges;
    rst_n   = 1'b1;
    repeat (ReleaseCycles) @(posedge tx_clk);
    #10;
    tx_released = count_unknowns("tx released");
    $display("tx_release_tx_clk_cycles = %0d", tx_edges - tx_from);

    // control reset released; rx_logic's own synchronisers release its rx_clk side
    @(negedge ctl_clk);
    rx_from   = rx_edges;
    ctl_from  = ctl_edges;
    ctl_rst_n = 1'b1;
    fork
      repeat (ReleaseCycles) @(posedge rx_clk);
      repeat (ReleaseCycles) @(posedge ctl_clk);
    join
    #10;
    rx_released = count_unknowns("rx released");
    $display("rx_release_rx_clk_cycles = %0d", rx_edges - rx_from);
    $display("rx_release_ctl_clk_cycles = %0d", ctl_edges - ctl_from);

    $display("output_bits = %0d", $bits(tx_outputs) + $bits(rx_outputs));
    $display("reset_unknowns_held = %0d", held);
    $display("reset_unknowns_tx_released = %0d", tx_released);
    $display("reset_unknowns_rx_released = %0d", rx_released);
    $display("reset_unknowns = %0d", held + tx_released + rx_released);
    $finish;
  end

endmodule
