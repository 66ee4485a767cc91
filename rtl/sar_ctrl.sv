// Conversion controller of the SAR converter

// Runs one successive-approximation conversion every 14 clocks. The array tracks for the first
// four clocks, then the comparator decides one bit on each falling edge, and each rising edge
// keeps or clears that bit and puts the next trial bit on the plates. The finished code is loaded
// into data with a one-clock valid pulse as the next conversion starts tracking.
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       track_top,
    output logic       track,
    output logic [9:0] dac,
    output logic       strobe,
    output logic [9:0] data,
    output logic       valid,
    output logic       sampled
);

  localparam logic [3:0] LAST_CLOCK = 4'd13;
  localparam logic [3:0] SAMPLE_CLOCK = 4'd3;
  localparam logic [3:0] FIRST_TRIAL_CLOCK = 4'd4;
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] count;
  logic [3:0] count_next;
  logic [9:0] trial;
  logic [9:0] decided;
  logic [9:0] decided_next;
  logic [9:0] code;
  logic       converting;
  logic       top_open;
  logic       clk_n;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Trial bit and decision
  assign count_next = (count == LAST_CLOCK) ? 4'd0 : count + 4'd1;

  // The shift wraps past the LSB while tracking (count below 4), so trial is zero there.
  assign trial = START_CODE >> (count - FIRST_TRIAL_CLOCK);
  assign decided = comp ? dac : dac & ~trial;
  assign decided_next = (count == LAST_CLOCK) ? START_CODE : decided | (trial >> 1);

  // Rising-edge state
  // Every flip-flop resets to zero, so that a model which starts from zeros (Verilator under
  // d_cosim) starts in reset. track and the MSB of dac are therefore held inverted.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count      <= 4'd0;
      converting <= 1'b0;
      sampled    <= 1'b0;
      valid      <= 1'b0;
      code       <= 10'd0;
      data       <= 10'd0;
    end else begin
      count      <= count_next;
      converting <= count_next >= FIRST_TRIAL_CLOCK;
      sampled    <= count_next > FIRST_TRIAL_CLOCK;
      valid      <= count == LAST_CLOCK;

      if (count >= FIRST_TRIAL_CLOCK) code <= decided_next ^ START_CODE;
      if (count == LAST_CLOCK) data <= decided;
    end

  assign track = ~converting;
  assign dac = code ^ START_CODE;

  // Sampling instant
  // top_open spans the fall of track, from the falling edge of clock 3 to that of clock 4.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) top_open <= 1'b0;
    else top_open <= count == SAMPLE_CLOCK;

  assign track_top = ~(converting | top_open);

  // Comparator strobe
  // The low clock phases of clocks 4 to 13, through the kit's clock gate on the inverted clock.
  // Its latch holds converting while the clock is low, so the flow times the enable as a gating
  // check and strobe cannot glitch.
  assign clk_n = ~clk;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 strobe_gate (
      .CLK (clk_n),
      .GATE(converting),
      .GCLK(strobe)
  );
`else
  logic strobe_enable;

  always_latch if (!clk_n) strobe_enable = converting;

  assign strobe = clk_n & strobe_enable;
`endif

endmodule
