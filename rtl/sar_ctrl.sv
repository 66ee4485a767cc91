// Conversion controller of the SAR converter

// Runs one successive-approximation conversion every 14 clocks. The array tracks for the first
// four clocks, then the comparator decides one bit on each falling edge, and each rising edge
// keeps or clears that bit and puts the next trial bit on the plates; the code goes to data with a
// one-clock valid pulse as the next conversion starts tracking. A rising edge of cal, once the
// conversion in progress is done, runs the same search over the comparator's 8-bit offset trim
// with both top plates on VCM, each trim bit decided by the majority of five strobes, and then
// starts a fresh conversion.
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       cal,
    output logic       track_top,
    output logic       track,
    output logic [9:0] dac,
    output logic       strobe,
    output logic [9:0] data,
    output logic       valid,
    output logic       sampled,
    output logic       calibrated,
    output logic [7:0] trim
);

  localparam logic [3:0] LAST_CLOCK = 4'd13;
  localparam logic [3:0] SAMPLE_CLOCK = 4'd3;
  localparam logic [3:0] FIRST_TRIAL_CLOCK = 4'd4;
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;

  // Offset trim search
  // A trim bit takes one clock to settle, then one clock for each strobe.
  localparam int STROBES = 5;
  localparam int ONES_BITS = $clog2(STROBES + 1);
  localparam logic [3:0] LAST_STROBE_CLOCK = 4'(STROBES);
  localparam logic [ONES_BITS-1:0] MAJORITY = ONES_BITS'((STROBES + 1) / 2);
  localparam logic [7:0] TRIM_MIDDLE = 8'b1000_0000;
  localparam logic [2:0] LAST_TRIM_BIT = 3'd7;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] count;
  logic [3:0] count_next;
  logic [9:0] trial;
  logic [9:0] decided;
  logic [9:0] decided_next;
  logic [9:0] code;
  logic       converting;
  logic       plates_held;
  logic       top_open;
  logic       strobing;
  logic       clk_n;

  logic [1:0] cal_low;
  logic       cal_was_low;
  logic       cal_rise;
  logic       cal_pending;
  logic       cal_start;
  logic       calibrating;
  logic       calibrating_next;
  logic       search_done;
  logic [2:0] trim_index;
  logic [7:0] trim_trial;
  logic [7:0] trim_decided;
  logic [7:0] trim_stored;
  logic [ONES_BITS-1:0] ones;
  logic [ONES_BITS-1:0] ones_total;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Calibration request
  // The synchroniser holds cal inverted, so a reset reads cal as high: a rise counts only once the
  // synchroniser has seen cal low after the release, and a cal held high through a reset starts
  // nothing.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_low     <= 2'b00;
      cal_was_low <= 1'b0;
      cal_pending <= 1'b0;
    end else begin
      cal_low     <= {cal_low[0], ~cal};
      cal_was_low <= cal_low[1];
      cal_pending <= (cal_pending | cal_rise) & ~cal_start;
    end

  assign cal_rise = cal_was_low & ~cal_low[1];
  assign cal_start = !calibrating && count == LAST_CLOCK && (cal_pending || cal_rise);
  assign search_done = calibrating && count == LAST_STROBE_CLOCK && trim_index == LAST_TRIM_BIT;
  assign calibrating_next = cal_start || (calibrating && !search_done);

  // Trial bit and decision
  assign count_next = (count == (calibrating ? LAST_STROBE_CLOCK : LAST_CLOCK)) ? 4'd0 : count + 4'd1;

  // The shift wraps past the LSB while tracking (count below 4), so trial is zero there.
  assign trial = START_CODE >> (count - FIRST_TRIAL_CLOCK);
  assign decided = comp ? dac : dac & ~trial;
  assign decided_next = (count == LAST_CLOCK) ? START_CODE : decided | (trial >> 1);

  // Trim bit decision
  // With both top plates on VCM, a majority of ones puts the trip point below zero: clear the bit.
  assign trim_trial = TRIM_MIDDLE >> trim_index;
  assign ones_total = ones + ONES_BITS'(comp);
  assign trim_decided = (ones_total >= MAJORITY) ? trim & ~trim_trial : trim;

  // Rising-edge state
  // Every flip-flop resets to zero, so that a model which starts from zeros (Verilator under
  // d_cosim) starts in reset. track and the MSBs of dac and trim are therefore held inverted.
  // track has a flip-flop of its own: decoded from converting and calibrating, which change on the
  // same edge as a calibration starts, it could glitch high.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count       <= 4'd0;
      converting  <= 1'b0;
      plates_held <= 1'b0;
      sampled     <= 1'b0;
      valid       <= 1'b0;
      code        <= 10'd0;
      data        <= 10'd0;
      calibrating <= 1'b0;
      calibrated  <= 1'b0;
      trim_index  <= 3'd0;
      trim_stored <= 8'd0;
      ones        <= '0;
    end else begin
      count       <= count_next;
      converting  <= !calibrating_next && count_next >= FIRST_TRIAL_CLOCK;
      plates_held <= calibrating_next || count_next >= FIRST_TRIAL_CLOCK;
      sampled     <= !calibrating_next && count_next > FIRST_TRIAL_CLOCK;
      valid       <= !calibrating && count == LAST_CLOCK;
      calibrating <= calibrating_next;
      calibrated  <= calibrated | search_done;

      if (!calibrating && count >= FIRST_TRIAL_CLOCK) code <= decided_next ^ START_CODE;
      if (!calibrating && count == LAST_CLOCK) data <= decided;

      // The search starts from the middle code, its MSB on trial.
      if (cal_start) trim_stored <= 8'd0;
      else if (calibrating && count == LAST_STROBE_CLOCK) begin
        trim_stored <= (trim_decided | (trim_trial >> 1)) ^ TRIM_MIDDLE;
        trim_index  <= trim_index + 3'd1;
        ones        <= '0;
      end else if (calibrating && count != 4'd0) ones <= ones + ONES_BITS'(comp);
    end

  assign track = ~plates_held;
  assign dac = code ^ START_CODE;
  assign trim = trim_stored ^ TRIM_MIDDLE;

  // Sampling instant
  // top_open spans the fall of track, from the falling edge of clock 3 to that of clock 4.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) top_open <= 1'b0;
    else top_open <= !calibrating && count == SAMPLE_CLOCK;

  assign track_top = ~(converting | top_open);

  // Comparator strobe
  // The low clock phases of clocks 4 to 13 of a conversion and of each trim bit's strobing clocks,
  // through the kit's clock gate on the inverted clock. Its latch holds the enable while the clock
  // is low, so the flow times the enable as a gating check and strobe cannot glitch.
  assign clk_n = ~clk;
  assign strobing = converting | (calibrating & (count != 4'd0));

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 strobe_gate (
      .CLK (clk_n),
      .GATE(strobing),
      .GCLK(strobe)
  );
`else
  logic strobe_enable;

  always_latch if (!clk_n) strobe_enable = strobing;

  assign strobe = clk_n & strobe_enable;
`endif

endmodule
