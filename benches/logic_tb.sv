// Self-checking bench of the controller around the real-number model
`timescale 1ns / 1ps

module logic_tb #(
    parameter PARAMETERS = "tests/cases/logic.params"
);

  localparam real PERIOD = 142.857;
  localparam real VCM = 0.6;
  localparam int BITS = 10;
  localparam int TOP_CODE = 2 ** BITS - 1;
  localparam int CLOCKS = 14;
  localparam int SAMPLE_CLOCK = 3;
  localparam int FIRST_TRIAL_CLOCK = 4;
  localparam int SAMPLED_CLOCK = 5;
  localparam int SYNCHRONISER_EDGES = 2;
  localparam int RANDOM_CONVERSIONS = 1000;
  localparam real RANDOM_SPAN = 1.5;
  localparam int SHOWN_FAILURES = 10;

  // checks after each edge, ns
  localparam real SETTLE = 1.0;

  logic       clk = 1'b0;
  logic       rst_n;
  real        vinp;
  real        vinn;
  logic [9:0] data;
  logic       valid;
  logic       sampled;

  sar_adc_model #(.PARAMETERS(PARAMETERS)) adc (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int conversions = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("failure at %0.3f ns: %s", $realtime, message);
  endtask

  // Reference transfer
  // Worked out from the model's charge balance: after the sampling instant, top_p is
  // vcm + injection_p - attenuation_p vinp + vref D_p / (A_p + parasitic_p), and top_n is
  // vcm + injection_n - attenuation_n vinn + vref (A_n - D_n) / (A_n + parasitic_n), where A is a
  // side's whole array, D its capacitors on VREF's side for the trial code, and attenuation
  // A / (A + parasitic). A bit is kept when top_n - top_p exceeds the comparator's offset.
  real array_p;
  real array_n;
  real attenuation_p;
  real attenuation_n;

  task automatic read_model();
    array_p = adc.analog.terminating_p;
    array_n = adc.analog.terminating_n;
    for (int i = 0; i < BITS; i++) begin
      array_p += adc.analog.cap_p[i];
      array_n += adc.analog.cap_n[i];
    end
    attenuation_p = array_p / (array_p + adc.analog.parasitic_p);
    attenuation_n = array_n / (array_n + adc.analog.parasitic_n);
  endtask

  function automatic real input_seen(real positive, real negative);
    return attenuation_p * positive - attenuation_n * negative;
  endfunction

  function automatic real trial_level(int trial);
    real on_p = 0.0;
    real on_n = 0.0;
    for (int i = 0; i < BITS; i++)
      if (trial[i]) begin
        on_p += adc.analog.cap_p[i];
        on_n += adc.analog.cap_n[i];
      end
    return adc.analog.offset + adc.analog.injection_p - adc.analog.injection_n
        + adc.analog.vref * (on_p / (array_p + adc.analog.parasitic_p)
        - (array_n - on_n) / (array_n + adc.analog.parasitic_n));
  endfunction

  function automatic int expected_code(real positive, real negative);
    int code = 0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--)
      if (input_seen(positive, negative) > trial_level(code | (1 << bit_index)))
        code |= 1 << bit_index;
    return code;
  endfunction

  // Differential input at which a trial code's bit flips, with the inputs at VCM +- v/2
  function automatic real threshold(int trial);
    return (trial_level(trial) - (attenuation_p - attenuation_n) * VCM) / ((attenuation_p + attenuation_n) / 2.0);
  endfunction

  // Stimulus list
  real inputs[$];
  int  converted[$];
  bit  dropped[$];
  int  applied = 0;
  int  first_random;

  task automatic add_input(real differential);
    inputs.push_back(differential);
    converted.push_back(0);
    dropped.push_back(1'b0);
  endtask

  task automatic add_beyond(real differential);
    int clipped = differential > 0 ? TOP_CODE : 0;
    if (expected_code(VCM + differential / 2, VCM - differential / 2) != clipped)
      fail($sformatf("the reference does not clip %+0.3f V to %0d", differential, clipped));
    add_input(differential);
  endtask

  task automatic add_directed();
    real lsb = 2.0 * adc.analog.vref / 2 ** BITS;

    // Mid-scale
    add_input(0.0);
    for (int step = 1; step <= 2; step++) begin
      add_input(step * lsb);
      add_input(-step * lsb);
    end

    // Carries and both ends
    for (int code = 64; code < 1024; code += 64) begin
      add_input(threshold(code) - lsb / 4);
      add_input(threshold(code) + lsb / 4);
    end
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      add_input(threshold(1 << bit_index) - lsb / 4);
      add_input(threshold(1 << bit_index) + lsb / 4);
      add_input(threshold(1024 - (1 << bit_index)) - lsb / 4);
      add_input(threshold(1024 - (1 << bit_index)) + lsb / 4);
    end
    add_input(adc.analog.vref);
    add_input(-adc.analog.vref);

    // Beyond full scale
    add_beyond(1.25);
    add_beyond(-1.25);
    add_beyond(1.5);
    add_beyond(-1.5);
    add_beyond(2.0);
    add_beyond(-2.0);
  endtask

  // Icarus does not advance the seed of a $dist_uniform written inside a task's argument, hence
  // the variable, and the check that the inputs spread over the span.
  task automatic add_random();
    integer seed = 1000;
    real    differential;
    real    lowest = 0.0;
    real    highest = 0.0;

    for (int n = 0; n < RANDOM_CONVERSIONS; n++) begin
      differential = RANDOM_SPAN * $dist_uniform(seed, -1_000_000, 1_000_000) / 1.0e6;
      lowest = differential < lowest ? differential : lowest;
      highest = differential > highest ? differential : highest;
      add_input(differential);
    end
    if (highest - lowest < 1.9 * RANDOM_SPAN)
      fail($sformatf("the random inputs span only %+0.3f to %+0.3f V", lowest, highest));
  endtask

  // Host: next input on each rise of sampled
  task automatic apply_next();
    if (applied == inputs.size()) return;
    vinp = VCM + inputs[applied] / 2.0;
    vinn = VCM - inputs[applied] / 2.0;
    applied++;
  endtask

  always @(posedge sampled) apply_next();

  // Clock of the conversion
  // Rising edges since the release of rst_n: the synchroniser takes two, so the counter
  // leaves clock 0 on the third and the first valid comes on the sixteenth.
  int  edges = 0;
  bit  reset_seen = 1'b1;
  bit  held = 1'b0;
  int  held_index;
  real held_p;
  real held_n;

  always @(posedge clk) if (rst_n) edges++;

  always @(negedge rst_n) begin
    edges = 0;
    reset_seen = 1'b1;
    if (held) dropped[held_index] = 1'b1;
    held = 1'b0;
  end

  function automatic bit running();
    return rst_n && edges >= SYNCHRONISER_EDGES;
  endfunction

  function automatic int clock_index();
    return running() ? (edges - SYNCHRONISER_EDGES) % CLOCKS : 0;
  endfunction

  function automatic string clock_name();
    if (!running()) return "in reset";
    return $sformatf("in clock %0d", clock_index());
  endfunction

  // Protocol checks
  logic [9:0] data_seen = 10'd0;

  task automatic expect_level(string name, logic seen, bit expected);
    if (seen !== expected)
      fail($sformatf("%s is %b %s, not %b", name, seen, clock_name(), expected));
  endtask

  task automatic check_levels(bit after_fall);
    int clock = clock_index();
    bit converting = running() && clock >= FIRST_TRIAL_CLOCK;

    expect_level("valid", valid, running() && clock == 0 && edges >= SYNCHRONISER_EDGES + CLOCKS);
    expect_level("sampled", sampled, running() && clock >= SAMPLED_CLOCK);
    expect_level("track", adc.track, !converting);
    expect_level("track_top", adc.track_top, !converting && !(after_fall && running() && clock == SAMPLE_CLOCK));
    expect_level("strobe", adc.strobe, after_fall && converting);

    if (data !== data_seen && !reset_seen && !(valid === 1'b1 && !after_fall))
      fail($sformatf("data changed from %0d to %0d without valid", data_seen, data));
    data_seen = data;
    reset_seen = 1'b0;
  endtask

  task automatic check_code();
    int expected;
    if (!held) begin
      fail("a conversion ended that held no input");
      return;
    end
    expected = expected_code(held_p, held_n);
    conversions++;
    converted[held_index]++;
    if (data !== expected)
      fail($sformatf("input %0d (%+0.6f V) gives %0d, not %0d", held_index, held_p - held_n, data, expected));
    held = 1'b0;
  endtask

  always @(posedge clk) begin
    #(SETTLE);
    if (running() && clock_index() == 0 && edges >= SYNCHRONISER_EDGES + CLOCKS) check_code();
    check_levels(1'b0);
  end

  always @(negedge clk) begin
    #(SETTLE);
    check_levels(1'b1);
    if (running() && clock_index() == SAMPLE_CLOCK) begin
      held = 1'b1;
      held_index = applied - 1;
      held_p = vinp;
      held_n = vinn;
    end
  end

  // Resets
  // Asserted at a given clock of a conversion and fraction of a period after its rising edge,
  // while the host runs the random inputs. valid and sampled fall and the array tracks at once,
  // without a clock; strobe may stay high until the next rising edge, as the clock gate's latch
  // holds it, and the edge checks see it low from then on.
  task automatic pulse_reset(real hold);
    rst_n = 1'b0;
    #(SETTLE);
    expect_level("valid at the assertion", valid, 1'b0);
    expect_level("sampled at the assertion", sampled, 1'b0);
    expect_level("track at the assertion", adc.track, 1'b1);
    expect_level("track_top at the assertion", adc.track_top, 1'b1);
    #(hold * PERIOD - SETTLE);
    rst_n = 1'b1;
  endtask

  task automatic reset_at(int conversion, int clock, real fraction, real hold);
    wait (applied > first_random + conversion);
    do begin
      @(posedge clk);
      #(SETTLE);
    end while (!(running() && clock_index() == clock));
    #(fraction * PERIOD - SETTLE);
    pulse_reset(hold);
  endtask

  task automatic report();
    int lost = 0;
    for (int i = 0; i < applied; i++) if (converted[i] == 0 && !dropped[i]) lost++;
    if (applied < inputs.size()) fail($sformatf("%0d of %0d inputs applied", applied, inputs.size()));
    if (lost > 0) fail($sformatf("%0d inputs never converted", lost));
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    int budget;

    // The model reads its parameters at time 0. rst_n falls from unknown, an edge that the
    // asynchronous reset sees, before the first rising edge of clk.
    #(SETTLE);
    rst_n = 1'b0;
    read_model();
    add_directed();
    first_random = inputs.size();
    add_random();

    apply_next();
    #(2.3 * PERIOD) rst_n = 1'b1;

    fork
      begin
        budget = CLOCKS * (inputs.size() + 40);
        repeat (budget) @(posedge clk);
        fail($sformatf("the bench ran out of its %0d clocks", budget));
        report();
      end
    join_none

    // tracking, clk high
    reset_at(50, 1, 0.25, 2.0);
    // just after the sampling instant
    reset_at(150, 3, 0.75, 0.5);
    // strobe high
    reset_at(250, 4, 0.6, 3.3);
    // mid-conversion, clk high
    reset_at(350, 8, 0.3, 1.0);
    // a short pulse between edges, clk low
    reset_at(450, 13, 0.8, 0.15);
    // valid high
    reset_at(550, 0, 0.3, 4.45);
    // a short pulse with clk high, sampled high
    reset_at(650, 6, 0.1, 0.2);

    // again while the synchroniser releases
    reset_at(750, 10, 0.55, 1.0);
    @(posedge clk);
    #(0.2 * PERIOD);
    pulse_reset(0.6);

    // tracking, clk low, before the sampling instant
    reset_at(850, 2, 0.9, 2.0);

    wait (applied == inputs.size());
    repeat (3 * CLOCKS) @(posedge clk);
    report();
  end

endmodule
