// sar_ctrl for ngspice's d_cosim

// vlnggen lists a Verilated model's ports by their storage width, so the model has one input
// vector and two output vectors of the same width, which keep their order. d_cosim maps the first
// node of each list to the first vector's most significant bit. Its shim reads each output bit
// through a 32-bit shift, so no vector may be wider than 32 bits.
module sar_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [16:0] outputs_first,
    output logic [16:0] outputs_second
);

  logic       track_top;
  logic       track;
  logic [9:0] dac;
  logic       strobe;
  logic [9:0] data;
  logic       valid;
  logic       sampled;
  logic       calibrated;
  logic [7:0] trim;

  sar_ctrl controller (
      .clk       (inputs[3]),
      .rst_n     (inputs[2]),
      .comp      (inputs[1]),
      .cal       (inputs[0]),
      .track_top (track_top),
      .track     (track),
      .dac       (dac),
      .strobe    (strobe),
      .data      (data),
      .valid     (valid),
      .sampled   (sampled),
      .calibrated(calibrated),
      .trim      (trim)
  );

  assign {outputs_first, outputs_second} =
      {track_top, track, dac, strobe, data, valid, sampled, calibrated, trim};

endmodule
