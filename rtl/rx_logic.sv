module rx_logic import domcap_pkg::*; #(
  parameter int BITS = 16
) (
  input  logic                  clk_i,
  input  logic                  ctl_clk_i,
  input  logic                  ctl_rst_ni,
  input  logic [BITS-1:0][7:0]  rx_q_i,
  output logic                  settle_o,
  output logic                  clk_settle_o,
  output logic [BITS-1:0][6:0]  vref_even_o,
  output logic [BITS-1:0][6:0]  vref_odd_o,
  output logic [BITS-1:0][5:0]  deskew_even_o,
  output logic [BITS-1:0][5:0]  deskew_odd_o,
  output logic [BITS-1:0]       strobe_sel_o,
  output sideband_t             sideband_o,
  output logic [BITS-1:0][15:0] data_o,
  output logic                  data_valid_o,
  input  logic                  reg_we_i,
  input  logic                  reg_re_i,
  input  logic [7:0]            reg_addr_i,
  input  logic [31:0]           reg_wdata_i,
  output logic [31:0]           reg_rdata_o,
  output logic                  irq_o
);

  // forwarded-clock domain: a word every two cycles, step A then step B
  logic rst_n, core_rst_n_q;
  logic step_a_q, step_b_q, data_valid_q;

  reset_synchroniser u_reset (
    .clk_i,
    .rst_ni(ctl_rst_ni),
    .rst_no(rst_n)
  );

  // one more reset stage for each lane and one for the rest, so no reset net reaches every
  // flop, and all still leave reset on the same cycle
  logic [BITS-1:0] lane_rst_n_q;

  always_ff @(posedge clk_i or negedge ctl_rst_ni) begin
    if (!ctl_rst_ni) begin
      lane_rst_n_q <= '0;
      core_rst_n_q <= 1'b0;
    end else begin
      lane_rst_n_q <= {BITS{rst_n}};
      core_rst_n_q <= rst_n;
    end
  end

  always_ff @(posedge clk_i or negedge core_rst_n_q) begin
    if (!core_rst_n_q) begin
      step_a_q <= 1'b0;
      step_b_q <= 1'b0;
    end else begin
      step_a_q <= ~step_a_q;
      step_b_q <= step_a_q;
    end
  end

  lane_command_t              command;
  logic                       load;
  settings_t                  settings;
  codes_t [BITS-1:0]          codes;
  logic [3:0]                 load_lane;
  logic                       load_state;
  logic [31:0]                load_data;
  flags_t [BITS-1:0]          flags;
  logic [BITS-1:0][15:0]      error_count;
  logic [BITS-1:0][2:0][7:0]  separation;
  logic [BITS-1:0]            sync_seen, unclear, in_service, running;
  logic [BITS-1:0][1:0]       steer;
  logic                       any_sync_q, any_unclear_q, all_running_q, wake_seen_q;

  // the lanes' summaries, taken in step A between two steps B
  always_ff @(posedge clk_i or negedge core_rst_n_q) begin
    if (!core_rst_n_q) begin
      any_sync_q    <= 1'b0;
      any_unclear_q <= 1'b0;
      all_running_q <= 1'b0;
      wake_seen_q   <= 1'b0;
    end else begin
      any_sync_q    <= |sync_seen;
      any_unclear_q <= |unclear;
      all_running_q <= &(running | ~in_service) && |in_service;
      wake_seen_q   <= |(running & in_service);
    end
  end

  for (genvar k = 0; k < BITS; k++) begin : gen_lane
    rx_lane #(
      .BitIndex(k)
    ) u_lane (
      .clk_i,
      .rst_ni       (lane_rst_n_q[k]),
      .rx_q_i       (rx_q_i[k]),
      .step_a_i     (step_a_q),
      .step_b_i     (step_b_q),
      .command_i    (command),
      .settings_i   (settings),
      .any_sync_i   (any_sync_q),
      .load_i       (load && load_lane == 4'(k)),
      .load_state_i (load_state),
      .load_data_i  (load_data),
      .codes_o      (codes[k]),
      .flags_o      (flags[k]),
      .error_count_o(error_count[k]),
      .separation_o (separation[k]),
      .sync_seen_o  (sync_seen[k]),
      .unclear_o    (unclear[k]),
      .in_service_o (in_service[k]),
      .running_o    (running[k]),
      .data_o       (data_o[k])
    );

    assign vref_even_o[k]   = codes[k].vref_even;
    assign vref_odd_o[k]    = codes[k].vref_odd;
    assign deskew_even_o[k] = codes[k].deskew_even;
    assign deskew_odd_o[k]  = codes[k].deskew_odd;
    assign strobe_sel_o[k]  = codes[k].strobe_sel;
    assign steer[k]         = codes[k].steer;
  end

  always_ff @(posedge clk_i or negedge core_rst_n_q) begin
    if (!core_rst_n_q) begin
      data_valid_q <= 1'b0;
    end else begin
      data_valid_q <= step_a_q && all_running_q;
    end
  end

  assign data_valid_o = data_valid_q;

  tag_t   request, done;
  logic   lost;
  stage_e stage;

  rx_engine #(
    .Bits(BITS)
  ) u_engine (
    .clk_i,
    .rst_ni      (core_rst_n_q),
    .step_b_i    (step_b_q),
    .request_i   (request),
    .stage_i     (stage),
    .settings_i  (settings),
    .in_service_i(in_service),
    .running_i   (running),
    .steer_i     (steer),
    .any_sync_i  (any_sync_q),
    .any_unclear_i(any_unclear_q),
    .command_o   (command),
    .load_o      (load),
    .sideband_o,
    .settle_o,
    .clk_settle_o,
    .done_o      (done),
    .lost_o      (lost)
  );

  // ctl_clk domain
  logic ctl_rst_n;

  reset_synchroniser u_ctl_reset (
    .clk_i (ctl_clk_i),
    .rst_ni(ctl_rst_ni),
    .rst_no(ctl_rst_n)
  );

  logic       clock_valid, clock_ok;
  logic [6:0] clock_count;

  clock_monitor u_clock_monitor (
    .clk_i,
    .rst_ni    (core_rst_n_q),
    .ctl_clk_i,
    .ctl_rst_ni(ctl_rst_n),
    .valid_o   (clock_valid),
    .clock_ok_o(clock_ok),
    .count_o   (clock_count)
  );

  logic wake_seen_sync;

  synchroniser u_wake_seen_sync (
    .clk_i (ctl_clk_i),
    .rst_ni(ctl_rst_n),
    .d_i   (wake_seen_q),
    .q_o   (wake_seen_sync)
  );

  logic             train, idle, wake, load_request;
  logic [6:0][15:0] timeout;
  logic             snapshot, timeout_event;
  flags_t           timeout_flags;
  logic [3:0]       state;
  logic             busy, trained, failed, verified, timed_out, no_clock;
  logic             done_event, failed_event, lost_event;

  // lane results, in_service and lost hold still whenever the engine's done tag has moved
  rx_sequencer u_sequencer (
    .clk_i           (ctl_clk_i),
    .rst_ni          (ctl_rst_n),
    .train_i         (train),
    .idle_i          (idle),
    .wake_i          (wake),
    .load_i          (load_request),
    .timeout_i       (timeout),
    .done_i          (done),
    .lost_i          (lost),
    .any_in_service_i(|in_service),
    .wake_seen_i     (wake_seen_sync),
    .clock_valid_i   (clock_valid),
    .clock_ok_i      (clock_ok),
    .request_o       (request),
    .stage_o         (stage),
    .snapshot_o      (snapshot),
    .timeout_o       (timeout_event),
    .timeout_flags_o (timeout_flags),
    .state_o         (state),
    .busy_o          (busy),
    .done_o          (trained),
    .failed_o        (failed),
    .verified_o      (verified),
    .timed_out_o     (timed_out),
    .no_clock_o      (no_clock),
    .done_event_o    (done_event),
    .failed_event_o  (failed_event),
    .lost_event_o    (lost_event)
  );

  rx_registers #(
    .Bits(BITS)
  ) u_registers (
    .clk_i          (ctl_clk_i),
    .rst_ni         (ctl_rst_n),
    .reg_we_i,
    .reg_re_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .irq_o,
    .train_o        (train),
    .idle_o         (idle),
    .wake_o         (wake),
    .load_o         (load_request),
    .timeout_o      (timeout),
    .snapshot_i     (snapshot),
    .timeout_i      (timeout_event),
    .timeout_flags_i(timeout_flags),
    .state_i        (state),
    .busy_i         (busy),
    .done_i         (trained),
    .failed_i       (failed),
    .verified_i     (verified),
    .timed_out_i    (timed_out),
    .no_clock_i     (no_clock),
    .clock_count_i  (clock_count),
    .done_event_i   (done_event),
    .failed_event_i (failed_event),
    .lost_event_i   (lost_event),
    .settings_o     (settings),
    .load_lane_o    (load_lane),
    .load_state_o   (load_state),
    .load_data_o    (load_data),
    .codes_i        (codes),
    .flags_i        (flags),
    .error_count_i  (error_count),
    .separation_i   (separation),
    .in_service_i   (in_service)
  );

endmodule
