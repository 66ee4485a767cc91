// Model testbench: converts a list of differential inputs

// Reads one differential input in volts a line from INPUTS, applies it as vcm +- v/2 from reset
// and then after each rise of sampled, as a host's multiplexer would, and writes one code a line
// to CODES for each valid. With CALIBRATE set, the converter is first calibrated after reset and
// the trim code it found is written to TRIM; without it, the converter keeps the reset code.
module model_tb #(
    parameter PARAMETERS = "model.params",
    parameter INPUTS = "inputs.txt",
    parameter CODES = "codes.txt",
    parameter bit CALIBRATE = 1'b0,
    parameter TRIM = "trim.txt",
    parameter real VCM = 0.6
);

  localparam real PERIOD = 142.857;
  // Clocks from the release of reset to the rise of cal: the controller counts a rise only once
  // its reset and cal synchronisers have seen cal low, about five clocks.
  localparam int CAL_DELAY = 8;
  // A calibration waits for a whole conversion and takes 8 bits of about 6 clocks; four times that
  localparam int CALIBRATION_LIMIT = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal = 1'b0;
  real        vinp;
  real        vinn;
  logic [9:0] data;
  logic       valid;
  logic       sampled;
  logic       calibrated;
  logic [7:0] trim;

  real        inputs[$];
  int         applied = 0;
  int         converted = 0;
  int         codes_file;
  // Low during the calibration, whose conversion in progress is not one of the inputs
  logic       converting = 1'b0;

  sar_adc_model #(.PARAMETERS(PARAMETERS)) adc (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic apply_next();
    vinp = VCM + inputs[applied] / 2.0;
    vinn = VCM - inputs[applied] / 2.0;
    applied++;
  endtask

  task automatic calibrate();
    int clocks = 0;
    int trim_file;

    // cal moves on falling edges, away from the controller's sampling
    repeat (CAL_DELAY) @(negedge clk);
    cal = 1'b1;
    while (!calibrated && clocks < CALIBRATION_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (!calibrated) $fatal(1, "calibrated still low %0d clocks after cal rose", CALIBRATION_LIMIT);
    @(negedge clk) cal = 1'b0;

    trim_file = $fopen(TRIM, "w");
    if (trim_file == 0) $fatal(1, "cannot write %s", TRIM);
    $fdisplay(trim_file, "%0d", trim);
    $fclose(trim_file);
  endtask

  // Inputs
  initial begin
    int  file;
    real value;

    file = $fopen(INPUTS, "r");
    if (file == 0) $fatal(1, "cannot open %s", INPUTS);
    while ($fscanf(file, "%g", value) == 1) inputs.push_back(value);
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "no inputs in %s", INPUTS);

    codes_file = $fopen(CODES, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", CODES);

    // The first input waits through the calibration, whose top plates sit on VCM.
    apply_next();
    #(2.25 * PERIOD) rst_n = 1'b1;
    if (CALIBRATE) calibrate();
    converting = 1'b1;
  end

  always @(posedge sampled) if (converting && applied < inputs.size()) apply_next();

  // Codes
  always @(posedge clk)
    if (valid && converting) begin
      $fdisplay(codes_file, "%0d", data);
      converted++;
      if (converted == inputs.size()) begin
        $fclose(codes_file);
        $finish;
      end
    end

endmodule
