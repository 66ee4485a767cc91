// Model testbench: converts a list of differential inputs

// Reads one differential input in volts a line from INPUTS, applies it as vcm +- v/2 from reset
// and then after each rise of sampled, as a host's multiplexer would, and writes one code a line
// to CODES for each valid.
module model_tb #(
    parameter PARAMETERS = "model.params",
    parameter INPUTS = "inputs.txt",
    parameter CODES = "codes.txt",
    parameter real VCM = 0.6
);

  localparam real PERIOD = 142.857;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp;
  real        vinn;
  logic [9:0] data;
  logic       valid;
  logic       sampled;

  real        inputs[$];
  int         applied = 0;
  int         converted = 0;
  int         codes_file;

  sar_adc_model #(.PARAMETERS(PARAMETERS)) adc (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic apply_next();
    vinp = VCM + inputs[applied] / 2.0;
    vinn = VCM - inputs[applied] / 2.0;
    applied++;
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

    apply_next();
    #(2.25 * PERIOD) rst_n = 1'b1;
  end

  always @(posedge sampled) if (applied < inputs.size()) apply_next();

  // Codes
  always @(posedge clk)
    if (valid) begin
      $fdisplay(codes_file, "%0d", data);
      converted++;
      if (converted == inputs.size()) begin
        $fclose(codes_file);
        $finish;
      end
    end

endmodule
