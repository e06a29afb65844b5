module outer_neighbour_model
  import model_pkg::*;
();
  timeunit 1ps;
  timeprecision 1fs;

  // PRBS7 at its phase, or a loaded stream
  string stream;

  task automatic load_stream(string bits);
    foreach (bits[i])
      assert (bits[i] == "0" || bits[i] == "1") else $fatal(1, "model: neighbour stream holds '%s'", bits[i]);
    stream = bits;
  endtask

  function automatic logic [7:0] bits_at(int first_slot, int phase);
    logic [7:0] bits;
    for (int k = 0; k < 8; k++)
      if (stream.len() == 0) bits[k] = prbs7_bit(first_slot + k + phase);
      else bits[k] = first_slot + k < stream.len() && stream[first_slot + k] == "1";
    return bits;
  endfunction

endmodule
