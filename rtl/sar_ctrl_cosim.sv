// sar_ctrl for ngspice's d_cosim

// vlnggen orders a Verilated model's ports its own way, so the model has one input vector and one
// output vector. d_cosim maps the first node of each list to the vector's most significant bit.
module sar_ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [24:0] outputs
);

  logic       track_top;
  logic       track;
  logic [9:0] dac;
  logic       strobe;
  logic [9:0] data;
  logic       valid;
  logic       sampled;

  sar_ctrl controller (
      .clk      (inputs[2]),
      .rst_n    (inputs[1]),
      .comp     (inputs[0]),
      .track_top(track_top),
      .track    (track),
      .dac      (dac),
      .strobe   (strobe),
      .data     (data),
      .valid    (valid),
      .sampled  (sampled)
  );

  assign outputs = {track_top, track, dac, strobe, data, valid, sampled};

endmodule
