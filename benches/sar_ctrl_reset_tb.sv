// Reset of sar_ctrl from an unknown state, asserted at eight phases of the clock
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 142.857;
  localparam int COPIES = 8;
  localparam int OUTPUT_BITS = 34;
  localparam int STROBE_BIT = 21;
  localparam int VALID_BIT = 10;
  localparam int CALIBRATED_BIT = 8;
  localparam int CONVERSION = 14;
  localparam logic [7:0] TRIM_MIDDLE = 8'd128;

  // Outputs must be known this long after the reset is asserted, and strobe this long after the
  // next rising clock edge: the clock gate's latch holds while the clock is low, so it keeps an
  // unknown enable until then. The RTL settles at once; a gate netlist under unit delays takes a
  // few nanoseconds through its reset buffers, well inside the half period.
  localparam real SETTLE = 20.0;

  // Rising edges from the release to the first valid, the first after the release counting one:
  // two through the synchroniser, then a whole conversion
  localparam int FIRST_VALID_EDGE = 16;

  // Phase of the reset after a rising edge, in periods; the clock falls at 0.5
  function automatic real phase(int index);
    case (index)
      0: return 0.0;
      1: return 0.02;
      2: return 0.25;
      3: return 0.49;
      4: return 0.5;
      5: return 0.6;
      6: return 0.75;
      default: return 0.98;
    endcase
  endfunction

  // Clock of the second conversion that the second reset cuts, which is also the clock of the
  // calibration that cal asks for during the first conversion
  function automatic int cut_clock(int index);
    case (index)
      0: return 3;
      1: return 8;
      2: return 13;
      3: return 4;
      4: return 9;
      5: return 0;
      6: return 5;
      default: return 10;
    endcase
  endfunction

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits(logic [OUTPUT_BITS-1:0] value);
    for (int b = 0; b < OUTPUT_BITS; b++) unknown_bits[b] = $isunknown(value[b]);
  endfunction

  logic clk = 1'b0;
  logic comp = 1'bx;
  logic cal = 1'bx;
  int   unknowns = 0;
  int   valid_misses = 0;
  int   trim_misses = 0;
  int   finished = 0;
  int   seed = 7;

  always #(PERIOD / 2) clk = ~clk;

  // Host's cal
  // Unknown until the first release, then low, and high from the fifth clock after it to the end,
  // so that a calibration follows the first conversion and the second reset cuts it
  initial begin
    repeat (6) @(posedge clk);
    #(0.75 * PERIOD) cal = 1'b0;
    repeat (5) @(posedge clk);
    #(0.25 * PERIOD) cal = 1'b1;
  end

  // Comparator
  // A random decision 5 ns after each falling clock edge, from the first release on
  initial begin
    repeat (7) @(posedge clk);
    forever begin
      @(negedge clk);
      #5 comp = $random(seed);
    end
  end

  for (genvar i = 0; i < COPIES; i++) begin : copy
    logic                   rst_n = 1'b1;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] must_know = '0;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic                   awaiting_valid = 1'b0;
    int                     edges = 0;

    sar_ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .cal       (cal),
        .track_top (outputs[33]),
        .track     (outputs[32]),
        .dac       (outputs[31:22]),
        .strobe    (outputs[STROBE_BIT]),
        .data      (outputs[20:11]),
        .valid     (outputs[VALID_BIT]),
        .sampled   (outputs[9]),
        .calibrated(outputs[CALIBRATED_BIT]),
        .trim      (outputs[7:0])
    );

    // Reset at a phase, after the clocks given; trim is back to its middle code and calibrated
    // low with the other outputs
    task automatic assert_reset(int clocks);
      repeat (clocks) @(posedge clk);
      #(phase(i) * PERIOD) rst_n = 1'b0;
      fork
        begin
          #SETTLE must_know |= ~(OUTPUT_BITS'(1) << STROBE_BIT);
          if (outputs[7:0] !== TRIM_MIDDLE || outputs[CALIBRATED_BIT] !== 1'b0) begin
            trim_misses++;
            $display("copy %0d: trim %b and calibrated %b in reset", i, outputs[7:0], outputs[CALIBRATED_BIT]);
          end
        end
        begin
          @(posedge clk);
          #SETTLE must_know = '1;
        end
      join_none
    endtask

    // Release in the low phase, away from both edges
    task automatic release_reset();
      repeat (3) @(posedge clk);
      #(0.75 * PERIOD) rst_n = 1'b1;
      edges = 0;
      awaiting_valid = 1'b1;
    endtask

    initial begin
      assert_reset(3);
      release_reset();
      assert_reset(FIRST_VALID_EDGE + cut_clock(i));
      release_reset();
      repeat (FIRST_VALID_EDGE + 2 * CONVERSION) @(posedge clk);
      if (awaiting_valid) valid_misses++;
      unknowns += $countones(seen_unknown);
      for (int b = 0; b < OUTPUT_BITS; b++)
        if (seen_unknown[b]) $display("copy %0d: output bit %0d unknown", i, b);
      finished++;
    end

    always @(outputs or must_know) seen_unknown |= must_know & unknown_bits(outputs);

    always @(posedge clk) edges++;

    // First valid
    always @(posedge outputs[VALID_BIT])
      if (outputs[VALID_BIT] === 1'b1) begin
        if (!rst_n || (awaiting_valid && edges != FIRST_VALID_EDGE)) begin
          valid_misses++;
          $display("copy %0d: valid on edge %0d after the release", i, edges);
        end
        awaiting_valid = 1'b0;
      end
  end

  initial begin
    wait (finished == COPIES);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_valid_misses = %0d", valid_misses);
    $display("reset_trim_misses = %0d", trim_misses);
    $finish;
  end

endmodule
