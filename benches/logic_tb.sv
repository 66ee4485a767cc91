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
  localparam logic [9:0] START_CODE = 10'b10_0000_0000;
  localparam int SAMPLED_CLOCK = 5;
  localparam int SYNCHRONISER_EDGES = 2;
  localparam int RANDOM_CONVERSIONS = 1000;
  localparam real RANDOM_SPAN = 1.5;
  localparam int SHOWN_FAILURES = 10;

  // Offset trim
  localparam int TRIM_BITS = 8;
  localparam logic [7:0] TRIM_MIDDLE = 8'd128;
  localparam int STROBES = 5;
  localparam int CLOCKS_PER_TRIM_BIT = 1 + STROBES;
  localparam int CALIBRATION_CLOCKS = TRIM_BITS * CLOCKS_PER_TRIM_BIT;
  // A rise of cal reaches the controller on the third rising edge after it: two through the
  // synchroniser and one to register it.
  localparam int CAL_EDGES = 3;
  // No trial of the reference search may lie this close to its trip point, so that the model's
  // sum and the bench's, taken in other orders, decide alike.
  localparam real TRIP_MARGIN = 1.0e-9;
  // Calibrations that end: one for each clock of a conversion at which cal rises, one while cal
  // stays high, one with disturbed decisions, and two when cal rises again during a calibration
  localparam int CALIBRATIONS = 18;

  // checks after each edge, ns
  localparam real SETTLE = 1.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal = 1'b0;
  real        vinp;
  real        vinn;
  logic [9:0] data;
  logic       valid;
  logic       sampled;
  logic       calibrated;
  logic [7:0] trim;

  sar_adc_model #(.PARAMETERS(PARAMETERS)) adc (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int conversions = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("failure at %0.3f ns: %s", $realtime, message);
  endtask

  // Reference trim
  // The comparator's trip point in top_n - top_p is the offset at the middle code, lowered by the
  // weight of each trim bit set above it. Both top plates sit on VCM during the search, so the
  // comparator gives 1, and the trial bit is cleared, where the trip point is below zero.
  logic [7:0] trim_trials[TRIM_BITS];
  logic [7:0] trim_found;
  logic [7:0] trim_applied = TRIM_MIDDLE;

  function automatic real trip(logic [7:0] code);
    real shift = 0.0;
    for (int i = 0; i < TRIM_BITS; i++)
      shift += (real'(code[i]) - real'(TRIM_MIDDLE[i])) * adc.analog.trim_weight[i];
    return adc.analog.offset - shift;
  endfunction

  task automatic search_trim();
    logic [7:0] code = 8'd0;
    for (int bit_index = TRIM_BITS - 1; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      trim_trials[TRIM_BITS - 1 - bit_index] = code;
      if (trip(code) < TRIP_MARGIN && trip(code) > -TRIP_MARGIN)
        fail($sformatf("trim code %0d lies %0.3g V from the trip point", code, trip(code)));
      if (trip(code) < 0.0) code[bit_index] = 1'b0;
    end
    trim_found = code;
    if (trim_found == TRIM_MIDDLE) fail("the reference search ends on the middle code");
  endtask

  // Reference transfer
  // Worked out from the model's charge balance: after the sampling instant, top_p is
  // vcm + injection_p - attenuation_p vinp + vref D_p / (A_p + parasitic_p), and top_n is
  // vcm + injection_n - attenuation_n vinn + vref (A_n - D_n) / (A_n + parasitic_n), where A is a
  // side's whole array, D its capacitors on VREF's side for the trial code, and attenuation
  // A / (A + parasitic). A bit is kept when top_n - top_p exceeds the trip point of the trim code
  // in use.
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
    return trip(trim_applied) + adc.analog.injection_p - adc.analog.injection_n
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

  // Reference schedule
  // Rising edges since the release of rst_n: the synchroniser takes two, so the counter leaves
  // clock 0 of the first conversion on the third and the first valid comes on the sixteenth. Each
  // later edge advances the clock of a conversion or of a calibration. A calibration starts on the
  // edge that ends a conversion once a rise of cal has been registered, and a fresh conversion
  // follows it.
  int  edges = 0;
  int  clock = 0;
  bit  calibrating = 1'b0;
  bit  conversion_ended = 1'b0;
  int  cal_rise_edges = -1;
  bit  cal_requested = 1'b0;
  bit  calibrated_expected = 1'b0;
  int  calibrations = 0;
  bit  reset_seen = 1'b1;
  bit  held = 1'b0;
  int  held_index;
  real held_p;
  real held_n;

  task automatic advance();
    conversion_ended = !calibrating && clock == CLOCKS - 1;
    if (cal_rise_edges >= 0 && ++cal_rise_edges == CAL_EDGES) begin
      cal_requested  = 1'b1;
      cal_rise_edges = -1;
    end
    if (conversion_ended) begin
      clock = 0;
      calibrating = cal_requested;
      cal_requested = 1'b0;
    end else if (calibrating && clock == CALIBRATION_CLOCKS - 1) begin
      clock = 0;
      calibrating = 1'b0;
      calibrations++;
      calibrated_expected = 1'b1;
      trim_applied = trim_found;
    end else clock++;
  endtask

  always @(posedge clk)
    if (rst_n) begin
      edges++;
      if (edges > SYNCHRONISER_EDGES) advance();
    end

  always @(negedge rst_n) begin
    edges = 0;
    clock = 0;
    calibrating = 1'b0;
    conversion_ended = 1'b0;
    cal_rise_edges = -1;
    cal_requested = 1'b0;
    calibrated_expected = 1'b0;
    trim_applied = TRIM_MIDDLE;
    reset_seen = 1'b1;
    if (held) dropped[held_index] = 1'b1;
    held = 1'b0;
  end

  function automatic bit running();
    return rst_n && edges >= SYNCHRONISER_EDGES;
  endfunction

  function automatic string clock_name();
    if (!running()) return "in reset";
    return $sformatf("in clock %0d of a %s", clock, calibrating ? "calibration" : "conversion");
  endfunction

  // Host's cal
  // A rise counts once the synchroniser, released with the reset, has seen cal low on an edge:
  // a cal that is high at the release is no rise.
  task automatic raise_cal();
    cal = 1'b1;
    if (rst_n && edges > SYNCHRONISER_EDGES) cal_rise_edges = 0;
  endtask

  // Protocol checks
  logic [9:0] data_seen = 10'd0;

  task automatic expect_level(string name, logic seen, bit expected);
    if (seen !== expected)
      fail($sformatf("%s is %b %s, not %b", name, seen, clock_name(), expected));
  endtask

  task automatic expect_trim(string name, logic [7:0] expected);
    if (trim !== expected)
      fail($sformatf("%s is %0d %s, not %0d", name, trim, clock_name(), expected));
  endtask

  task automatic check_levels(bit after_fall);
    bit converting = running() && !calibrating && clock >= FIRST_TRIAL_CLOCK;
    bit searching = running() && calibrating;
    bit strobing = converting || (searching && clock % CLOCKS_PER_TRIM_BIT != 0);

    expect_level("valid", valid, running() && conversion_ended);
    expect_level("sampled", sampled, running() && !calibrating && clock >= SAMPLED_CLOCK);
    expect_level("track", adc.track, !converting && !searching);
    expect_level("track_top", adc.track_top,
                 !converting && !(after_fall && running() && !calibrating && clock == SAMPLE_CLOCK));
    expect_level("strobe", adc.strobe, after_fall && strobing);
    expect_level("calibrated", calibrated, calibrated_expected);
    expect_trim("trim", searching ? trim_trials[clock / CLOCKS_PER_TRIM_BIT] : trim_applied);
    if (searching && adc.dac !== START_CODE)
      fail($sformatf("dac is %b %s, not the start code", adc.dac, clock_name()));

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
    if (running() && conversion_ended) check_code();
    check_levels(1'b0);
  end

  always @(negedge clk) begin
    #(SETTLE);
    check_levels(1'b1);
    if (running() && !calibrating && clock == SAMPLE_CLOCK) begin
      held = 1'b1;
      held_index = applied - 1;
      held_p = vinp;
      held_n = vinn;
    end
  end

  // Disturbed decisions
  // The model's noise is off, so its five decisions on a trim bit always agree. In one calibration
  // the bench flips two of them after the comparator has decided, as noise might: the majority
  // must still find the reference code.
  bit disturbing = 1'b0;

  // Strobes of a trim bit whose decision is flipped, bit 0 the first strobe
  function automatic logic [STROBES-1:0] flipped(int trim_bit);
    case (trim_bit)
      7: return 5'b00011;
      6: return 5'b11000;
      5: return 5'b10001;
      4: return 5'b00110;
      3: return 5'b10100;
      2: return 5'b01001;
      1: return 5'b10010;
      default: return 5'b01100;
    endcase
  endfunction

  always @(posedge adc.strobe)
    if (disturbing && running() && calibrating) begin
      logic [STROBES-1:0] mask;
      mask = flipped(TRIM_BITS - 1 - clock / CLOCKS_PER_TRIM_BIT);
      #(SETTLE);
      if (mask[clock % CLOCKS_PER_TRIM_BIT - 1]) adc.analog.comp = !adc.analog.comp;
    end

  task automatic wait_for_clock(bit in_calibration, int which);
    do begin
      @(posedge clk);
      #(SETTLE);
    end while (!(running() && calibrating == in_calibration && clock == which));
  endtask

  // Resets
  // Asserted at a given clock of a conversion or a calibration and fraction of a period after its
  // rising edge, while the host runs the random inputs. valid, sampled and calibrated fall, trim
  // returns to its middle code and the array tracks at once, without a clock; strobe may stay
  // high until the next rising edge, as the clock gate's latch holds it, and the edge checks see
  // it low from then on.
  task automatic pulse_reset(real hold);
    rst_n = 1'b0;
    #(SETTLE);
    expect_level("valid at the assertion", valid, 1'b0);
    expect_level("sampled at the assertion", sampled, 1'b0);
    expect_level("track at the assertion", adc.track, 1'b1);
    expect_level("track_top at the assertion", adc.track_top, 1'b1);
    expect_level("calibrated at the assertion", calibrated, 1'b0);
    expect_trim("trim at the assertion", TRIM_MIDDLE);
    #(hold * PERIOD - SETTLE);
    rst_n = 1'b1;
  endtask

  // A fraction of a period after the rising edge of a given clock of a random conversion
  task automatic wait_in_conversion(int conversion, int at_clock, real fraction);
    wait (applied > first_random + conversion);
    wait_for_clock(1'b0, at_clock);
    #(fraction * PERIOD - SETTLE);
  endtask

  task automatic reset_at(int conversion, int at_clock, real fraction, real hold);
    wait_in_conversion(conversion, at_clock, fraction);
    pulse_reset(hold);
  endtask

  // Calibrations
  // cal rises at a given clock of a conversion and fraction of a period after its rising edge,
  // and falls half a period after the rising edges given.
  task automatic pulse_cal(int high_edges);
    raise_cal();
    repeat (high_edges) @(posedge clk);
    #(PERIOD / 2);
    cal = 1'b0;
  endtask

  task automatic cal_at(int conversion, int at_clock, real fraction, int high_edges);
    wait_in_conversion(conversion, at_clock, fraction);
    pulse_cal(high_edges);
  endtask

  // A calibration cut by a reset at a given clock of its own
  task automatic reset_in_calibration(int conversion, int at_clock, real fraction, real hold);
    cal_at(conversion, 5, 0.5, 2);
    wait_for_clock(1'b1, at_clock);
    #(fraction * PERIOD - SETTLE);
    pulse_reset(hold);
  endtask

  task automatic report();
    int lost = 0;
    for (int i = 0; i < applied; i++) if (converted[i] == 0 && !dropped[i]) lost++;
    if (applied < inputs.size()) fail($sformatf("%0d of %0d inputs applied", applied, inputs.size()));
    if (lost > 0) fail($sformatf("%0d inputs never converted", lost));
    if (calibrations != CALIBRATIONS) fail($sformatf("%0d calibrations ended, not %0d", calibrations, CALIBRATIONS));
    $display("conversions = %0d", conversions);
    $display("calibrations = %0d", calibrations);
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
    search_trim();
    add_directed();
    first_random = inputs.size();
    add_random();

    apply_next();
    #(2.3 * PERIOD) rst_n = 1'b1;

    fork
      begin
        budget = CLOCKS * (inputs.size() + 40) + 2 * CALIBRATIONS * (CALIBRATION_CLOCKS + CLOCKS);
        repeat (budget) @(posedge clk);
        fail($sformatf("the bench ran out of its %0d clocks", budget));
        report();
      end
    join_none

    // cal at every clock of a conversion; from clock 12 on, it is registered after the
    // conversion's end and waits for the next
    for (int at_clock = 0; at_clock < CLOCKS; at_clock++)
      cal_at(10 + 10 * at_clock, at_clock, 0.1 + 0.06 * at_clock, 2 + at_clock % 3);

    // tracking, clk high
    reset_at(150, 1, 0.25, 2.0);

    // cal high through a whole calibration and beyond: one calibration
    cal_at(170, 7, 0.4, CALIBRATION_CLOCKS + 2 * CLOCKS);
    // two decisions of each trim bit flipped
    disturbing = 1'b1;
    cal_at(180, 11, 0.15, 2);
    wait_for_clock(1'b0, 0);
    disturbing = 1'b0;
    // cal rises again during a calibration: one more after the fresh conversion
    cal_at(190, 9, 0.7, 3);
    wait_for_clock(1'b1, 20);
    #(0.3 * PERIOD - SETTLE);
    pulse_cal(3);

    // just after the sampling instant
    reset_at(210, 3, 0.75, 0.5);

    // resets during a calibration: in its first clock, during a strobe, in a settling clock, and
    // in its last clock with the code complete
    reset_in_calibration(230, 0, 0.3, 1.0);
    reset_in_calibration(245, 3 * CLOCKS_PER_TRIM_BIT + 2, 0.7, 2.0);
    reset_in_calibration(260, 4 * CLOCKS_PER_TRIM_BIT, 0.2, 0.6);
    reset_in_calibration(275, CALIBRATION_CLOCKS - 1, 0.9, 1.5);

    // strobe high
    reset_at(290, 4, 0.6, 3.3);

    // cal raised in reset and held high past the release: no calibration
    wait (applied > first_random + 310);
    wait_for_clock(1'b0, 9);
    #(0.4 * PERIOD - SETTLE);
    fork
      pulse_reset(1.5);
      #(0.5 * PERIOD) raise_cal();
    join
    repeat (4 * CLOCKS) @(posedge clk);
    cal = 1'b0;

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
