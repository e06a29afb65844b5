package domcap_pkg;

  localparam int unsigned MaxBits = 16;

  // transmit patterns
  localparam logic [2:0] PatternIdle   = 3'd0;
  localparam logic [2:0] PatternHold   = 3'd1;
  localparam logic [2:0] PatternWake   = 3'd2;
  localparam logic [2:0] PatternLevel  = 3'd3;
  localparam logic [2:0] PatternPrbs   = 3'd4;
  localparam logic [2:0] PatternMarker = 3'd5;
  localparam logic [2:0] PatternSync   = 3'd6;
  localparam logic [2:0] PatternData   = 3'd7;

  // words, bit 0 first on the wire
  localparam logic [15:0] WakeWord   = 16'h5555;
  localparam logic [15:0] LevelWord  = 16'h00ff;
  // no two rotations of the marker are equal, and none is a window of PRBS7, of the level
  // pattern or of 1010, so the slip is unique and training traffic never imitates it
  localparam logic [15:0] MarkerWord = 16'hf43a;
  localparam logic [15:0] SyncWord   = 16'hcccc;

  localparam int unsigned MarkerWords = 2;
  localparam int unsigned ArmWords    = 4;

  // sideband from rx_logic to tx_logic: fields are stable whenever update toggles
  typedef struct packed {
    logic                    update;
    logic [MaxBits-1:0][2:0] pattern;
    logic [MaxBits-1:0][1:0] steer;
  } sideband_t;

  // request and done tags cross between ctl_clk and the forwarded clock as gray codes, one bit
  // moving a step
  localparam int unsigned TagBits = 3;

  typedef logic [TagBits-1:0] tag_t;

  function automatic tag_t gray_next(tag_t gray);
    tag_t binary;
    binary = gray;
    for (int unsigned i = 1; i < TagBits; i++) begin
      binary ^= gray >> i;
    end
    binary = binary + tag_t'(1);
    return binary ^ (binary >> 1);
  endfunction

  // stages that the control sequencer hands to the training engine
  typedef enum logic [3:0] {
    StageStop,
    StageWake,
    StageSteer,
    StagePark,
    StageDeskew,
    StageAlign,
    StageVerify,
    StageActive,
    StageIdle,
    StageLoad
  } stage_e;

  // one word of work for every lane, issued by the training engine
  typedef enum logic [4:0] {
    OpNone,
    OpReset,
    OpClassify,
    OpClassifyRetry,
    OpSearchStart,
    OpSearchMeasure,
    OpSearchDecide,
    OpStoreHigh,
    OpStoreLow,
    OpPark,
    OpDeskewStart,
    OpDeskewMeasure,
    OpDeskewFinish,
    OpChoose,
    OpAlignMeasure,
    OpAlignFinish,
    OpSyncWatch,
    OpSyncEnd,
    OpVerifyMeasure,
    OpVerifyFinish,
    OpActive,
    OpWakeMiss,
    OpIdle,
    OpStop
  } lane_op_e;

  typedef struct packed {
    lane_op_e   op;
    logic       clear;     // first word of a measurement
    logic       last;      // last word of a measurement
    logic [3:0] index;     // search bit or park step
    logic [1:0] position;  // steering position under test
    logic       pass;      // lanes of this parity measure levels
    logic       high;      // high-level search
    logic [5:0] code;      // deskew sweep code
    logic       select;    // strobe_sel of the sweep
  } lane_command_t;

  // flags of one bit
  typedef struct packed {
    logic wake_fail;
    logic verify_fail;
    logic align_fail;
    logic no_eye;
    logic out_of_range;
    logic no_signal;
  } flags_t;

  // codes of one bit as held in the registers
  typedef struct packed {
    logic [1:0] steer;
    logic [6:0] vref_even;
    logic [6:0] vref_odd;
    logic [5:0] deskew_even;
    logic [5:0] deskew_odd;
    logic       strobe_sel;
    logic [3:0] slip;
    logic       word_delay;
  } codes_t;

  // training settings, held stable while the engine runs
  typedef struct packed {
    logic [7:0] search_wait;
    logic [7:0] search_measure;
    logic [7:0] deskew_wait;
    logic [7:0] deskew_measure;
    logic [6:0] no_signal_min;
    logic [7:0] out_of_range_ratio;
  } settings_t;

  // prbs7, x^7 + x^6 + 1: out = state[6], state <= {state[5:0], state[6] ^ state[5]}, written
  // with shifts because Icarus handles selects in functions poorly
  function automatic logic [6:0] prbs7_advance(logic [6:0] state, int unsigned steps);
    logic [6:0] next;
    next = state;
    for (int unsigned i = 0; i < steps; i++) begin
      next = (next << 1) | 7'(((next >> 6) ^ (next >> 5)) & 7'd1);
    end
    return next;
  endfunction

  function automatic logic [15:0] prbs7_word(logic [6:0] state);
    logic [6:0]  next;
    logic [15:0] word;
    next = state;
    for (int unsigned i = 0; i < 16; i++) begin
      word[i] = next[6];
      next    = (next << 1) | 7'(((next >> 6) ^ (next >> 5)) & 7'd1);
    end
    return word;
  endfunction

  // bit 0 starts where the lane bench's prbs7 starts, the others 8 steps apart each
  function automatic logic [6:0] prbs7_seed(int unsigned bit_index);
    return prbs7_advance(7'h7f, 8 * bit_index);
  endfunction

  // additive scrambler, x^15 + x^14 + 1, same form as prbs7
  function automatic logic [15:0] scrambler_word(logic [14:0] state);
    logic [14:0] next;
    logic [15:0] word;
    next = state;
    for (int unsigned i = 0; i < 16; i++) begin
      word[i] = next[14];
      next    = (next << 1) | 15'(((next >> 14) ^ (next >> 13)) & 15'd1);
    end
    return word;
  endfunction

  function automatic logic [14:0] scrambler_advance(logic [14:0] state);
    logic [14:0] next;
    next = state;
    for (int unsigned i = 0; i < 16; i++) begin
      next = (next << 1) | 15'(((next >> 14) ^ (next >> 13)) & 15'd1);
    end
    return next;
  endfunction

  function automatic logic [14:0] scrambler_seed(int unsigned bit_index);
    logic [14:0] spread;
    spread = 15'(bit_index * 2645);
    return 15'h7fff ^ spread;
  endfunction

  // self-synchronising prbs7 check: every bit against the two that came 6 and 7 before it
  function automatic logic [15:0] prbs7_errors16(logic [6:0] history, logic [15:0] data);
    logic [22:0] stream;
    logic [15:0] errors;
    stream = {data, history};
    for (int unsigned i = 0; i < 16; i++) begin
      errors[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end
    return errors;
  endfunction

  function automatic logic [7:0] prbs7_errors8(logic [6:0] history, logic [7:0] data);
    logic [14:0] stream;
    logic [7:0]  errors;
    stream = {data, history};
    for (int unsigned i = 0; i < 8; i++) begin
      errors[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end
    return errors;
  endfunction

  // eight bits that follow a history, free running
  function automatic logic [7:0] prbs7_predict8(logic [6:0] history);
    logic [14:0] stream;
    stream = {8'd0, history};
    for (int unsigned i = 0; i < 8; i++) begin
      stream[i + 7] = stream[i + 1] ^ stream[i];
    end
    return stream[14:7];
  endfunction

  // population counts as adder trees
  function automatic logic [2:0] count4(logic [3:0] bits);
    return (3'(bits[0]) + 3'(bits[1])) + (3'(bits[2]) + 3'(bits[3]));
  endfunction

  function automatic logic [3:0] count8(logic [7:0] bits);
    return 4'(count4(bits[3:0])) + 4'(count4(bits[7:4]));
  endfunction

endpackage
