module rx_registers import domcap_pkg::*; #(
  parameter int unsigned Bits = 16
) (
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      reg_we_i,
  input  logic                      reg_re_i,
  input  logic [7:0]                reg_addr_i,
  input  logic [31:0]               reg_wdata_i,
  output logic [31:0]               reg_rdata_o,
  output logic                      irq_o,
  // sequencer
  output logic                      train_o,
  output logic                      idle_o,
  output logic                      wake_o,
  output logic                      load_o,
  output logic [6:0][15:0]          timeout_o,
  input  logic                      snapshot_i,
  input  logic                      timeout_i,
  input  flags_t                    timeout_flags_i,
  input  logic [3:0]                state_i,
  input  logic                      busy_i,
  input  logic                      done_i,
  input  logic                      failed_i,
  input  logic                      verified_i,
  input  logic                      timed_out_i,
  input  logic                      no_clock_i,
  input  logic [6:0]                clock_count_i,
  input  logic                      done_event_i,
  input  logic                      failed_event_i,
  input  logic                      lost_event_i,
  // lanes
  output settings_t                 settings_o,
  output logic [3:0]                load_lane_o,
  output logic                      load_state_o,
  output logic [31:0]               load_data_o,
  input  codes_t [Bits-1:0]         codes_i,
  input  flags_t [Bits-1:0]         flags_i,
  input  logic [Bits-1:0][15:0]     error_count_i,
  input  logic [Bits-1:0][2:0][7:0] separation_i,
  input  logic [Bits-1:0]           in_service_i
);

  localparam logic [7:0] AddressControl   = 8'h00;
  localparam logic [7:0] AddressStatus    = 8'h04;
  localparam logic [7:0] AddressInterrupt = 8'h08;
  localparam logic [7:0] AddressClock     = 8'h0c;
  localparam logic [7:0] AddressSearch    = 8'h2c;
  localparam logic [7:0] AddressDeskew    = 8'h30;
  localparam logic [7:0] AddressNoSignal  = 8'h34;
  localparam logic [7:0] AddressRatio     = 8'h38;

  // time-outs in ctl_clk cycles: wake, steer, park, deskew, align, verify, active
  localparam logic [111:0] TimeoutReset = {16'd256, 16'd256, 16'd256, 16'd2048, 16'd256,
                                           16'd8192, 16'd256};

  // a search wait of 16 words (20 ns) covers the ref_dac's half-scale settling at ss (17.1 ns),
  // and 12 measured words keep a wrong search step rarer than 1e-3 under one outer
  // neighbour's crosstalk. The out_of_range ratio of 196/256 (0.766) lies above the 0.75 of an
  // offset of one segment by more than the searches' spread of about 0.01, so every bit flags
  // beyond one segment; it flags from about 17 um.
  localparam settings_t SettingsReset = {8'd16, 8'd12, 8'd3, 8'd8, 7'd8, 8'd196};

  logic             override_q;
  logic [2:0]       interrupt_q;
  logic [6:0][15:0] timeout_q;
  settings_t        live_q, settings_q;
  flags_t           timeout_flags_q;
  logic [3:0]       load_lane_q;
  logic             load_state_q, load_q;
  logic [31:0]      load_data_q;
  logic [Bits-1:0]  in_service;

  logic       write, bit_write;
  logic [3:0] lane;

  // per-bit codes go to the lanes one register at a time, with override set and nothing busy
  assign write     = reg_we_i;
  assign lane      = reg_addr_i[5:2];
  assign bit_write = write && override_q && !busy_i && !load_q && 32'(lane) < Bits
                     && (reg_addr_i[7:6] == 2'b01 || reg_addr_i[7:6] == 2'b10);

  assign train_o = write && reg_addr_i == AddressControl && reg_wdata_i[0];
  assign idle_o  = write && reg_addr_i == AddressControl && reg_wdata_i[1];
  assign wake_o  = write && reg_addr_i == AddressControl && reg_wdata_i[2];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      override_q      <= 1'b0;
      interrupt_q     <= '0;
      timeout_q       <= TimeoutReset;
      live_q          <= SettingsReset;
      settings_q      <= SettingsReset;
      timeout_flags_q <= '0;
      load_lane_q     <= '0;
      load_state_q    <= 1'b0;
      load_data_q     <= '0;
      load_q          <= 1'b0;
    end else begin
      load_q <= bit_write;
      if (bit_write) begin
        load_lane_q  <= lane;
        load_state_q <= reg_addr_i[7];
        load_data_q  <= reg_wdata_i;
      end
      if (write) begin
        unique case (reg_addr_i)
          AddressControl:   override_q  <= reg_wdata_i[3];
          AddressInterrupt: interrupt_q <= interrupt_q & ~reg_wdata_i[2:0];
          8'h10, 8'h14, 8'h18, 8'h1c, 8'h20, 8'h24, 8'h28: begin
            timeout_q[3'(reg_addr_i[7:2] - 6'd4)] <= reg_wdata_i[15:0];
          end
          AddressSearch: begin
            live_q.search_wait    <= reg_wdata_i[7:0];
            live_q.search_measure <= reg_wdata_i[15:8];
          end
          AddressDeskew: begin
            live_q.deskew_wait    <= reg_wdata_i[7:0];
            live_q.deskew_measure <= reg_wdata_i[15:8];
          end
          AddressNoSignal: live_q.no_signal_min      <= reg_wdata_i[6:0];
          AddressRatio:    live_q.out_of_range_ratio <= reg_wdata_i[7:0];
          default: ;
        endcase
      end
      if (done_event_i) begin
        interrupt_q[0] <= 1'b1;
      end
      if (failed_event_i) begin
        interrupt_q[1] <= 1'b1;
      end
      if (lost_event_i) begin
        interrupt_q[2] <= 1'b1;
      end
      if (snapshot_i) begin
        settings_q <= live_q;
      end
      if (train_o && !busy_i) begin
        timeout_flags_q <= '0;
      end else if (timeout_i) begin
        timeout_flags_q <= timeout_flags_q | timeout_flags_i;
      end
    end
  end

  synchroniser #(
    .Width(Bits)
  ) u_in_service_sync (
    .clk_i,
    .rst_ni,
    .d_i(in_service_i),
    .q_o(in_service)
  );

  // read: per-bit registers come straight from the lanes, which hold still whenever the
  // sequencer is not busy, and read as zero while it is
  logic [31:0]     read_data;
  codes_t          codes;
  flags_t          flags;
  logic [15:0]     error_count;
  logic [2:0][7:0] separation;

  assign codes       = codes_i[lane];
  assign flags       = flags_i[lane] | timeout_flags_q;
  assign error_count = error_count_i[lane];
  assign separation  = separation_i[lane];

  always_comb begin
    read_data = '0;
    unique case (reg_addr_i[7:6])
      2'b00: begin
        unique case (reg_addr_i)
          AddressControl:   read_data = {28'd0, override_q, 3'd0};
          AddressStatus:    read_data = {16'(in_service), 6'd0, no_clock_i, timed_out_i,
                                         verified_i, failed_i, done_i, busy_i, state_i};
          AddressInterrupt: read_data = {29'd0, interrupt_q};
          AddressClock:     read_data = {25'd0, clock_count_i};
          8'h10, 8'h14, 8'h18, 8'h1c, 8'h20, 8'h24, 8'h28: begin
            read_data = {16'd0, timeout_q[3'(reg_addr_i[7:2] - 6'd4)]};
          end
          AddressSearch:    read_data = {16'd0, live_q.search_measure, live_q.search_wait};
          AddressDeskew:    read_data = {16'd0, live_q.deskew_measure, live_q.deskew_wait};
          AddressNoSignal:  read_data = {25'd0, live_q.no_signal_min};
          AddressRatio:     read_data = {24'd0, live_q.out_of_range_ratio};
          default: ;
        endcase
      end
      2'b01: begin
        read_data = {2'd0, codes.deskew_odd, 2'd0, codes.deskew_even, 1'b0, codes.vref_odd,
                     1'b0, codes.vref_even};
      end
      2'b10: begin
        read_data = {error_count, 2'd0, flags, codes.slip, codes.word_delay,
                     codes.strobe_sel, codes.steer};
      end
      default: begin
        read_data = {8'd0, separation[2], separation[1], separation[0]};
      end
    endcase
    if (reg_addr_i[7:6] != 2'b00 && (busy_i || 32'(lane) >= Bits)) begin
      read_data = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reg_rdata_o <= '0;
    end else if (reg_re_i) begin
      reg_rdata_o <= read_data;
    end
  end

  assign irq_o        = |interrupt_q;
  assign load_o       = load_q;
  assign timeout_o    = timeout_q;
  assign settings_o   = settings_q;
  assign load_lane_o  = load_lane_q;
  assign load_state_o = load_state_q;
  assign load_data_o  = load_data_q;

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // Icarus and Yosys read none of these

  // the lanes' results cross unsynchronised, held still by the engine while nothing is busy
  lane_results_held: assert property (@(posedge clk_i) disable iff (!rst_ni)
    !busy_i && !$past(busy_i) |-> $stable(codes_i) && $stable(flags_i) && $stable(error_count_i)
                                  && $stable(separation_i))
    else $error("lane results moved while the sequencer was not busy");

  load_held: assert property (@(posedge clk_i) disable iff (!rst_ni)
    busy_i |-> $stable(load_lane_q) && $stable(load_state_q) && $stable(load_data_q))
    else $error("a per-bit write changed the load while the sequencer was busy");
`endif
`endif

endmodule
