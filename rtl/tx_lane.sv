module tx_lane import domcap_pkg::*; #(
  parameter int unsigned BitIndex = 0
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        word_start_i,
  input  logic        apply_i,
  input  logic [2:0]  pattern_i,
  input  logic [1:0]  steer_i,
  input  logic        wake_i,
  input  logic [15:0] data_i,
  output logic [7:0]  bits_o,
  output logic [5:0]  enable_o
);

  localparam logic [6:0]  PrbsSeed      = prbs7_seed(BitIndex);
  localparam logic [14:0] ScramblerSeed = scrambler_seed(BitIndex);

  logic [2:0]  pattern_q, pattern_d;
  logic [1:0]  steer_q, steer_d;
  logic [1:0]  markers_q, markers_d;
  logic        sync_q, sync_d;
  logic [6:0]  prbs_q;
  logic [14:0] scrambler_q, scrambler_d;
  logic [7:0]  high_q;
  logic [15:0] word;
  logic [5:0]  enable;

  // word of the current pattern
  always_comb begin
    word        = '0;
    markers_d   = markers_q;
    sync_d      = sync_q;
    scrambler_d = scrambler_q;
    unique case (pattern_q)
      PatternWake:   word = WakeWord;
      PatternLevel:  word = LevelWord;
      PatternPrbs:   word = prbs7_word(prbs_q);
      PatternMarker: word = MarkerWord;
      PatternSync: begin
        word   = sync_q ? SyncWord : MarkerWord;
        sync_d = 1'b0;
      end
      PatternData: begin
        if (markers_q != '0) begin
          word        = MarkerWord;
          markers_d   = markers_q - 2'd1;
          scrambler_d = ScramblerSeed;
        end else begin
          word        = data_i ^ scrambler_word(scrambler_q);
          scrambler_d = scrambler_advance(scrambler_q);
        end
      end
      default: word = '0;
    endcase

    // commands take effect from the next word
    pattern_d = pattern_q;
    steer_d   = steer_q;
    if (apply_i) begin
      pattern_d = pattern_i;
      steer_d   = steer_i;
      if (pattern_i == PatternData && pattern_q != PatternData) begin
        markers_d = 2'(MarkerWords);
      end
      if (pattern_i == PatternSync && pattern_q != PatternSync) begin
        sync_d = 1'b1;
      end
    end
    if (wake_i && pattern_d == PatternLevel) begin
      pattern_d = PatternData;
      markers_d = 2'(MarkerWords);
    end
  end

  // steering decode
  always_comb begin
    unique case (steer_q)
      2'd0:    enable = 6'b001111;
      2'd2:    enable = 6'b111100;
      default: enable = 6'b011110;
    endcase
    if (pattern_q == PatternIdle) begin
      enable = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pattern_q   <= PatternIdle;
      steer_q     <= 2'd1;
      markers_q   <= '0;
      sync_q      <= 1'b0;
      prbs_q      <= PrbsSeed;
      scrambler_q <= ScramblerSeed;
      high_q      <= '0;
      bits_o      <= '0;
      enable_o    <= '0;
    end else if (word_start_i) begin
      pattern_q   <= pattern_d;
      steer_q     <= steer_d;
      markers_q   <= markers_d;
      sync_q      <= sync_d;
      prbs_q      <= prbs7_advance(prbs_q, 16);
      scrambler_q <= scrambler_d;
      high_q      <= word[15:8];
      bits_o      <= word[7:0];
      enable_o    <= enable;
    end else begin
      bits_o      <= high_q;
    end
  end

endmodule
