// Real-number model of the converter

// The controller is the product's own sar_ctrl, so the model converts with the RTL's timing:
// sampling on the fall of track_top, one bit a clock, and data with valid at clock 0.
module sar_adc_model #(
    parameter PARAMETERS = "model.params"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] data,
    output logic       valid,
    output logic       sampled,
    output logic       calibrated,
    output logic [7:0] trim
);

  logic       track_top;
  logic       track;
  logic [9:0] dac;
  logic       strobe;
  logic       comp;

  sar_ctrl controller (
      .clk,
      .rst_n,
      .comp,
      .cal,
      .track_top,
      .track,
      .dac,
      .strobe,
      .data,
      .valid,
      .sampled,
      .calibrated,
      .trim
  );

  sar_analog_model #(.PARAMETERS(PARAMETERS)) analog (
      .vinp,
      .vinn,
      .track_top,
      .track,
      .dac,
      .strobe,
      .trim,
      .comp
  );

endmodule
