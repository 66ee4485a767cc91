// Real-number model of sar_analog

// While track_top is high both top plates sit on VCM. Once it falls, each side's top plate holds
// the charge it had at that instant, and its voltage follows from that charge and the bottom
// plates by a charge balance over the side's capacitors and the top plate's parasitic. The
// comparator compares the two top plates with its offset, moved by the trim code, and a seeded
// Gaussian noise, on the rising edge of strobe, and holds its decision until the next one.
module sar_analog_model #(
    parameter PARAMETERS = "model.params"
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       track_top,
    input  logic       track,
    input  logic [9:0] dac,
    input  logic       strobe,
    input  logic [7:0] trim,
    output logic       comp
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam logic [7:0] TRIM_MIDDLE = 8'd128;

  // Capacitors of each side in farads: bits 9 to 0 and the terminating unit
  real    cap_p[9:0];
  real    cap_n[9:0];
  real    terminating_p;
  real    terminating_n;
  real    parasitic_p;
  real    parasitic_n;
  real    vref;
  real    vcm;
  real    temperature;  // kelvin
  real    offset;
  real    noise;
  real    injection_p;
  real    injection_n;
  real    trim_weight[7:0];  // fall of the trip point with each trim bit set, volts
  integer seed;

  real    charge_p;
  real    charge_n;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // Parameters
  // One "name value" pair a line; '#' starts a comment line. A name that the model does not
  // know, or one that is missing, stops the simulation, so that a stale file can't pass.
  function automatic bit assign_parameter(string name, real value);
    if (name == "vref") vref = value;
    else if (name == "vcm") vcm = value;
    else if (name == "temperature_k") temperature = value;
    else if (name == "offset") offset = value;
    else if (name == "noise") noise = value;
    else if (name == "injection_p") injection_p = value;
    else if (name == "injection_n") injection_n = value;
    else if (name == "parasitic_p") parasitic_p = value;
    else if (name == "parasitic_n") parasitic_n = value;
    else if (name == "cap_pt") terminating_p = value;
    else if (name == "cap_nt") terminating_n = value;
    else if (name == "seed") seed = int'(value);
    else begin
      for (int i = 0; i < 8; i++) begin
        if (name == $sformatf("trim_weight%0d", i)) begin
          trim_weight[i] = value;
          return 1'b1;
        end
      end
      for (int i = 0; i < 10; i++) begin
        if (name == $sformatf("cap_p%0d", i)) begin
          cap_p[i] = value;
          return 1'b1;
        end
        if (name == $sformatf("cap_n%0d", i)) begin
          cap_n[i] = value;
          return 1'b1;
        end
      end
      return 1'b0;
    end
    return 1'b1;
  endfunction

  initial begin
    integer file;
    integer fields;
    integer found;
    string  line;
    string  name;
    real    value;

    found = 0;
    file  = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", PARAMETERS);

    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %g", name, value);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "model parameters: unreadable line '%s'", line);
      if (!assign_parameter(name, value)) $fatal(1, "model parameters: unknown name '%s'", name);
      found++;
    end
    $fclose(file);

    // 12 scalars, 20 bit capacitors and 8 trim weights
    if (found != 40) $fatal(1, "model parameters: %0d of 40 values in %s", found, PARAMETERS);
  end

  // Bottom plates
  // While track is high they follow the inputs. Then a 1 in dac puts the P plate on VREF and the
  // N plate on ground; the P side's terminating unit stays on ground and the N side's on VREF.
  function automatic real bottom_p(int bit_index);
    if (track) return vinp;
    return dac[bit_index] ? vref : 0.0;
  endfunction

  function automatic real bottom_n(int bit_index);
    if (track) return vinn;
    return dac[bit_index] ? 0.0 : vref;
  endfunction

  function automatic real array_p();
    real total = terminating_p;
    foreach (cap_p[i]) total += cap_p[i];
    return total;
  endfunction

  function automatic real array_n();
    real total = terminating_n;
    foreach (cap_n[i]) total += cap_n[i];
    return total;
  endfunction

  // Charge balance on a top plate: Q = sum C_i (v_top - v_i) + C_par v_top
  function automatic real top_p();
    real coupled = track ? terminating_p * vinp : 0.0;
    if (track_top) return vcm;
    foreach (cap_p[i]) coupled += cap_p[i] * bottom_p(i);
    return (charge_p + coupled) / (array_p() + parasitic_p);
  endfunction

  function automatic real top_n();
    real coupled = terminating_n * (track ? vinn : vref);
    if (track_top) return vcm;
    foreach (cap_n[i]) coupled += cap_n[i] * bottom_n(i);
    return (charge_n + coupled) / (array_n() + parasitic_n);
  endfunction

  // Sampling instant
  // The top plates leave VCM with the switches' injection and the kT/C noise of each side's
  // whole top-plate capacitance.
  always @(negedge track_top) begin
    real total_p;
    real total_n;
    real sampled_p;
    real sampled_n;

    total_p   = array_p() + parasitic_p;
    total_n   = array_n() + parasitic_n;
    sampled_p = vcm + injection_p + $sqrt(BOLTZMANN * temperature / total_p) * gaussian();
    sampled_n = vcm + injection_n + $sqrt(BOLTZMANN * temperature / total_n) * gaussian();
    charge_p  = array_p() * (sampled_p - vinp) + parasitic_p * sampled_p;
    charge_n  = array_n() * (sampled_n - vinn) + parasitic_n * sampled_n;
  end

  // Comparator
  // The latch's inputs are top_n and top_p; offset is its trip point in top_n - top_p at the
  // middle trim code, and each trim bit set above that code lowers the trip point by its weight.
  function automatic real trip();
    real shift = 0.0;
    foreach (trim_weight[i]) shift += (real'(trim[i]) - real'(TRIM_MIDDLE[i])) * trim_weight[i];
    return offset - shift;
  endfunction

  initial comp = 1'b0;

  always @(posedge strobe) comp <= top_n() - top_p() - trip() + noise * gaussian() > 0.0;

endmodule
