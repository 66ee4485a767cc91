# alnus-sar

alnus-sar is the housekeeping ADC of a power-management chip on SKY130: a 10-bit, 500 kS/s, fully differential charge-redistribution SAR that digitises divided rails, load currents and die temperature for the chip's telemetry and fault loops. Its main figures are untrimmed offset and linearity. It carries the 8-bit asynchronous SAR for low-energy radios by Harpe et al. ("A 12fJ/Conversion-Step 8bit 10MS/s Asynchronous SAR ADC for Low Energy Radios") to this kit, with four changes:

- 10 bits instead of 8, for telemetry accuracy;
- cap_mim_m3_1 units of 2.0 x 2.0 um (9.5 pF a side) instead of 0.5 fF fringe units, sized from the kit's mismatch data as its continuous models draw them (0.47 % over the square root of the area in um2): the worst bit-weight error of the drawn, extracted array is 0.19 LSB in 20 samples against 0.35 LSB;
- a synchronous 7 MHz clock, 14 clocks a conversion, instead of asynchronous timing;
- a PMOS-input preamplifier ahead of the StrongARM latch, which divides the latch's offset by its gain and keeps the kickback off the array.

The converter samples on the bottom plates. Both top plates sit on VCM while the bottom plates track the inputs, and the opening of the top-plate switches is the sampling instant. The sides switch complementarily, so the top plates keep a 0.6 V common mode through the conversion. A PMOS-input preamplifier with poly loads drives a PMOS-input StrongARM latch, and a synchronous controller in SystemVerilog runs the search.

The untrimmed offset is about 1 mV sigma at the converter's input, so the comparator also carries a foreground offset trim. `offset_trim` steers 8-bit PMOS currents into the preamplifier's outputs, about 0.05 to 0.08 mV a step at the comparator's input over a range of 5.7 mV or more either way. A rising edge of `cal` makes the controller search the trim code from its MSB, with both top plates on VCM so that the inputs cannot disturb it, and then resume converting. The datasheet's calibration section gives the sequence and what the host does.

```
 inp --[sample_gate x11]--+ bottom plates           top_p
                          [cdac P]-------------------+--[top_switch]-- vcm
 vref/vss --[plate_driver x11]                        |
                                                      +--[preamp]--[strongarm]-- comp
                                                      |  [offset_trim]<-- trim[7:0]
 inn --[sample_gate x11]--+ bottom plates           top_n
                          [cdac N]-------------------+--[top_switch]-- vcm
 vref/vss --[plate_driver x11]

 clk, rst_n, comp, cal --> sar_ctrl --> track_top, track, dac[9:0], strobe, trim[7:0],
                                         data[9:0], valid, sampled, calibrated
```

## Results

Figures come from `signoff run signoff/adc.toml`, `signoff run signoff/cdac.toml` and `signoff run signoff/comparator.toml`, the runs that `.ci/run` makes, on the same fixed seeds (`.ci/run` on a clean clone with an empty HOME, which ended SIGNOFF PASS on all three). The capacitor array (`layout/cdac.py`), the comparator's three cells (`layout/preamp_bias.py`, `layout/preamp.py`, `layout/strongarm.py`) and the offset trim (`layout/offset_trim.py`) are drawn layouts, extracted by Magic with capacitance only, in every configuration that holds them. The sample gates, plate drivers, top switches and kit buffers are still schematics, and the controller acts through d_cosim, so the tool labels the transistor rows of `adc.toml` as met on the schematic. The model's rows come from the real-number model with parameters from block runs at the same corner and seed. Those block runs draw their mismatch in their own netlist order, so the model's samples are an ensemble of independent draws, not the chips that `convert` or `offset` simulate at the same seeds, and the model and the transistors are compared code for code only without mismatch (`model_agreement`). The controller's rows come from Icarus and the OpenROAD flow. Limits are the specification's, and the trim's rows are the project's. Mismatch rows give the worst of their samples at each corner, or the sigma where the row says so. `doc/datasheet.rst` has the same results with the power, area and plots.

| Row of `signoff/adc.toml` | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `codes_typical`, code error of eight conversions | 2 LSB | 0 LSB | | | met |
| `codes`, the same run at every corner | 4 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `power`, VDD, VREF and VCM over whole conversions | 500 uW | 139.1 uW | | | met |
| `model_agreement`, model against transistors on the eight codes | 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `weights`, worst bit-weight error through the plate drivers, 20 samples | 0.35 LSB | 0.122 LSB | 0.108 LSB | 0.140 LSB | met |
| `settling`, the bit-deciding step at half a clock, at the top plate | 0.25 LSB | 0.0021 LSB | 0.042 LSB | 0.0015 LSB | met |
| `offset`, comparator offset sigma, 30 samples, untrimmed | 2.5 mV | 0.977 mV | 0.941 mV | 1.145 mV | met |
| `decision`, 1.2 mV after a full-scale opposite input | 30 ns | 1.57 ns | 2.08 ns | 1.31 ns | met |
| `noise`, comparator input-referred (stretch) | 0.4 mV | 0.060 mV | 0.051 mV | 0.074 mV | met |
| `sndr`, model, full-scale 239.87 kHz tone after a calibration, worst of 10 samples | 56 dB | 61.69 dB | 61.77 dB | 61.55 dB | met |
| `sndr_stretch`, the same | 59 dB | 61.69 dB | 61.77 dB | 61.55 dB | met |
| `sndr_nominal`, the same with no mismatch | 56 dB | 61.75 dB | 61.80 dB | 61.64 dB | met |
| `trimmed_offset`, comparator offset after one calibration through the controller, 10 samples | -0.1 to 0.1 mV | -0.009 to +0.046 mV | -0.003 to +0.046 mV | -0.052 to +0.076 mV | met |
| `trimmed_offset_nominal`, the same with no mismatch | -0.1 to 0.1 mV | +0.015 mV | +0.021 mV | +0.046 mV | met |
| `trim_step`, largest step between neighbouring trim codes, 10 samples | 0.1 mV | 0.071 mV | 0.066 mV | 0.077 mV | met |
| `trim_range_up`, `trim_range_down`, trim range from code 128 each way, least of 10 samples | 5 mV | 5.75, 5.69 mV | 5.85, 5.80 mV | 6.26, 6.21 mV | met |
| `logic_bench`, failures of the self-checking bench around the model | 0 | 0 | | | met |
| `logic_reset`, output bits unknown after reset (Icarus) | 0 | 0 | | | met |
| `flow_violations`, router DRC markers and antenna violations | 0 | 0 | | | met |
| `flow_setup_slow`, `flow_hold_slow`, setup and hold slack, ss 100 C 1.60 V, 5 % derate | 0 ns | 1.429, 0.437 ns | | | met |
| `flow_setup_fast`, `flow_hold_fast`, the same at ff -40 C 1.95 V | 0 ns | 2.317, 0.147 ns | | | met |

| Row of `signoff/comparator.toml` (the drawn comparator alone, top plates stood in by the drawn arrays) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `decision`, the locked row on the comparator alone | 30 ns | 1.58 ns | 2.09 ns | 1.31 ns | met |
| `offset_nominal`, the comparator's offset with no mismatch, trim at code 128 | -0.1 to 0.1 mV | +0.015 mV | +0.021 mV | -0.015 mV | met |
| `trim_step`, the drawn trim's largest step, no mismatch | 0.1 mV | 0.053 mV | 0.055 mV | 0.058 mV | met |
| `trim_range_up`, `trim_range_down`, its range each way, no mismatch | 5 mV | 6.02, 5.97 mV | 6.13, 6.08 mV | 6.53, 6.48 mV | met |

| Row of `signoff/cdac.toml` (one side's array alone, plates driven from ideal sources) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `weights`, worst bit-weight error, 20 samples (the locked row, tt only) | 0.35 LSB | 0.173 LSB | | | met |
| `weights_corners`, the same at every corner | 0.35 LSB | 0.173 LSB | 0.157 LSB | 0.192 LSB | met |

`signoff/cdac.toml` and `signoff/comparator.toml` also run DRC (both decks, zero errors), LVS (match) and the extraction on each drawn cell, and end SIGNOFF PASS. The nominal offset judges the comparator's layout: the extracted netlist is flat and renamed, so every device draws new numbers at the same seed, and a 30-sample sigma (standard error about 13 %) cannot tell a symmetric layout from a poor one. The `decision` figures of `comparator.toml` and `adc.toml` come from the same deck on the same extracted cells and differ by 3 to 7 ps; the cause was not looked into.

The trim's rows come from the `trim` bench (`scripts/trim_bench.py`). At each corner and sample it runs one calibration through the controller on the extracted comparator with both inputs on VCM (`benches/trim_calibration.sp`), then searches the comparator's trip point at the code that the calibration found (`benches/trim_offset.sp`, the same devices in the same order, so the same chip), and takes each code's trip point with the preamplifier's outputs balanced for the steps and the range. The search keeps a bit while the trip point is still above zero, so the residue lies within one step above zero, or one step under it where a decision fell within microvolts of a trip point (the negative figures above). The calibration and the residue's search run at a relative tolerance of 1e-4, because at ngspice's default a trial decided off its trip point by up to 0.1 mV. The untrimmed `offset` row and `convert` run at the reset code, 128.

## Drawn cells

Areas are the LVS figures and wiring the extraction's total capacitance of each cell, from `signoff run signoff/comparator.toml` in `.ci/run` (the array's also from `signoff/cdac.toml`); the named nets' wiring was read from the same extracted netlists that `signoff extract` writes.

| Cell | Script | Area (LVS) | Size | Wiring (extraction) |
|---|---|---|---|---|
| `cdac`, one side's array | `layout/cdac.py` | 15,800 um2 | 120.3 x 131.3 um | 2,250 fF, 0.000 um2 of any bit line under top-plate metal |
| `preamp` | `layout/preamp.py` | 3,734 um2 | 91.6 x 40.7 um | 440 fF; `outp` 45.95 fF, `outn` 45.78 fF |
| `preamp_bias` | `layout/preamp_bias.py` | 1,738 um2 | 32.0 x 54.3 um | 44 fF; `bias` 5.6 fF |
| `strongarm` | `layout/strongarm.py` | 839 um2 | 40.3 x 20.8 um | 171 fF; `xp`, `xn` 15.62 fF each, `inp` 17.94 fF, `inn` 17.96 fF |
| `offset_trim` | `layout/offset_trim.py` | 4,527 um2 | 53.8 x 84.1 um | 1,139 fF; `outp` 3.88 fF, `outn` 3.87 fF |

The preamplifier's pair is a two-row cross quad of 15 x 1.5 um lvt fingers, 18 a device, each finger its own island with its source on the left and a dummy at each row end, in one n-well tied to `tail`, with the tail beside it and the loads as four 25 um poly segments each, interleaved with a dummy at each end. The cell is mirrored about its horizontal axis with `outp` and `outn` exchanged, and the one crossover where row 1 meets row 2 has equal lengths. The bias chain is drawn from the same 25 um segments as the loads, because the kit's model gives each segment a head resistance of about 222 ohm, and only equal segments keep the ratio that sets the output common mode. The latch is mirrored about its axis, with its input pair as a cross quad of 6 x 1 um fingers with dummies and a p-tap ring round the whole cell. `doc/design_notes.rst` has what the layout cost in margin.

The trim's unit sources are 55 rows of one unit each under three shared poly columns: a unit is three pfet_01v8 of W 0.42 um and L 12 um in series, eight LSB currents, with its source on the left and a dummy row at each end. The seven segments of bits 7 to 5 and bit 4 sit in pairs of rows about bit 3 on one centroid, and the series stacks of bits 2 to 0 and of the fixed half step lie in neighbouring rows. The switches are a compact block of two rows above the array's drain side, with the `outp` and `outn` buses drawn alike, and the segment decoder and select inverters are kit cells in a row under the array. `scripts/gen_offset_trim.py` types out the schematic that LVS compares with.

![One side's capacitor array, each unit by its bit](doc/cdac_map.png)

![The preamplifier](doc/preamp_layout.png)

![The StrongARM latch](doc/strongarm_layout.png)

![The offset trim](doc/offset_trim_layout.png)

## Other figures

The model bench prints more than its row. It converts a short ramp at the reset code for the untrimmed offset, then runs one calibration with the comparator's noise and converts the tone and a ramp with the code found. Its worst values over the 10 samples at each corner:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `sndr_db`, worst of 10, after the calibration | 61.69 dB | 61.77 dB | 61.55 dB |
| `enob_bits`, worst of 10 | 9.96 | 9.97 | 9.93 |
| `offset_mv`, untrimmed converter offset at its input, sigma of 10 | 1.24 mV | 1.20 mV | 1.52 mV |
| `trimmed_offset_mv`, converter offset after the calibration, worst of 10 | -0.104 mV | +0.065 mV | -0.086 mV |
| `dnl_lsb`, worst of 10, in steps of 1/16 LSB | 0.25 LSB | 0.19 LSB | 0.31 LSB |
| `inl_lsb`, worst of 10, endpoint line | 0.25 LSB | 0.20 LSB | 0.27 LSB |

The model's converter offset is the shift of its middle transitions, so it carries the comparator's offset over the attenuation and the top switches' injection; the comparator sees 0.85 to 0.92 of the residue (`alpha` 0.891, 0.919 and 0.854 at tt, ss_cold and ff_hot). The model now takes the comparator's offset from `benches/trim_offset.sp`, so that offset and trim weights are one chip, and its 10 samples at tt include a draw of 3.3 mV at the comparator: the untrimmed sigma of 1.2 to 1.5 mV is that of another set of draws than before (0.76 to 0.87 mV), not a wider spread; the `offset` row's 30 samples give 0.98, 0.94 and 1.14 mV at the comparator. After the calibration the worst sample is within 0.11 mV at the converter's input at every corner, against the 0.2 mV goal, with the comparator's noise (0.05 to 0.07 mV rms) in the search and in the ramp. The ramp reads the offset in steps of 1/16 LSB (0.146 mV), dithered by that noise.

The drift of a code found at 27 C is taken at tt on the same chip at -40 and 105 C (`benches/trim_offset.sp` at the three temperatures on each sample's seed, the code from a noise-free search at 27 C). Over the 10 samples it is -0.07 to +0.13 mV at -40 C and -0.13 to +0.15 mV at 105 C at the converter's input, where the trim left 0.006 to 0.049 mV at 27 C. The host calibrates again after a change of die temperature (datasheet). The drift is not taken at ss_cold and ff_hot, whose own temperatures are the extremes, because its two extra block runs cost about 40 s of CPU a sample.

The lowest and highest top-plate voltages in `convert` are -0.071 and 1.119 V at tt, -0.160 and 1.226 V at ss_cold, -0.004 and 1.136 V at ff_hot. The lowest comes on the overloaded first trial of a conversion near the bottom of the range and lasts about 6 ns; `top_reverse` (`signoff sim signoff/adc.toml top_reverse` at each corner) puts the top switch's current there at 2.3 pA or less at ss_cold and under 0.34 nA at ff_hot, far from a charge that moves a code. The crossings of the specification's ranges that the three corners leave out are in `doc/crossings.rst`; they were run before the trim was added.

The controller, through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow`), takes 2,885 um2 of standard cells in a 6,350 um2 core and 58.0 uW at 7 MHz at the typical corner by the flow's power report, with OpenSTA's default activity, which toggles `cal` every few clocks and so overstates it (28.1 uW with no activity on `cal`, by the same report without parasitics). d_cosim draws no current, so this is not in `power`; the datasheet adds it.

Each run applies its planted faults to a copy. In `adc.toml`, `settling` fails with a standard-VT PMOS to VREF in the plate driver (8.6 to 111 LSB); `sndr_nominal` fails with the preamplifier's input device at `outp` drawn with 11.5 um fingers and typed 207 um wide instead of 270 um, so that LVS still matches (13 to 18 mV of offset at the comparator, more than the trim's range, so the tone clips: 51.0 to 55.8 dB); `logic_bench` fails with the controller loading `data` from the plates before the last decision; and `trimmed_offset_nominal` fails with the calibration keeping a trim bit when most of its five decisions are 1 instead of 0 (-6.57 to +6.14 mV). The preamplifier's and the calibration's faults aim at rows with no mismatch, because a fault reruns its row alone and the 10-sample rows would take 30 runs of the model or the calibration. In `comparator.toml`, `offset_nominal` fails with the ground shield beside the latch's `outn` riser placed one pitch too far out (0.22 to 0.45 mV), and in `cdac.toml` LVS fails with the terminating unit wired to the LSB's line.

Four rows of the project's own configuration keep design-review cases in the run at every corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `sample_gate_tau`, largest sample-gate time constant over 0 to 1.2 V | 1 ns | 0.198 ns | 0.649 ns | 0.117 ns |
| `preamp_tail_headroom`, voltage across the tail at a 0.6 V input | 0.28 V | 0.71 V | 0.43 V | 1.00 V |
| `input_still`, host input still before each sampling instant | 500 ns | 1082.5 ns | 1082.5 ns | 1082.5 ns |
| `injection`, top switches' step at the input, sigma of 30 samples | 0.4 mV | 0.0044 mV | 0.0032 mV | 0.0054 mV |

The shortest still time is the first conversion after reset. Every later one has 11.5 clocks (1643 ns), because the bench steps its inputs one clock after `sampled` rises. The `gate_resistance` bench also prints the largest sample-gate on-resistance over 0 to 1.2 V (2.25, 6.26 and 1.60 kohm for the smallest gate at tt, ss_cold and ff_hot). The `preamp_bias` bench prints the preamplifier's output common mode (0.55, 0.43 and 0.66 V at tt, ss_cold and ff_hot, about 27 mV over the figures without the trim, whose 2.5 uA add to the loads' current), its gain (7.5, 7.1 and 6.4 against the plan's 8) and its supply current with the trim's (63, 46 and 85 uA).

Not run in CI: the crossings (`make crossings`, recorded in `doc/crossings.rst`), and the whole-converter calibrations with still inputs and with a full-scale tone (`make trim-tone`, about 12 CPU minutes a corner, recorded in `doc/trim_tone.rst`). The sample gates, plate drivers and top switches are not drawn, so their rows are on their schematics with estimated wire loads, and their area in the datasheet is an estimate from their device areas.

## Ports

`sar_analog` is the analog core.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `vref` | input | 1.2 V reference for the bottom plates |
| `vcm` | input | 0.6 V for the top plates |
| `inp`, `inn` | input | Analog inputs, 0 to 1.2 V each around a 0.6 V common mode. Each must come from 1 kohm or less, the host's multiplexer included, because the arrays settle through it in the 500 ns of tracking. A divided rail of higher impedance needs a buffer. |
| `track_top` | input | High: top plates on VCM. Its falling edge is the sampling instant. |
| `track` | input | High: bottom plates on the inputs and plate drivers off |
| `d9` to `d0` | input | Bit states. 1 puts the P plate on VREF and the N plate on ground. |
| `strobe` | input | High: the latch evaluates; low: it resets |
| `trim7` to `trim0` | input | Offset trim code, 128 the middle. A higher code lowers the comparator's trip point. |
| `comp` | output | 1 when the differential input exceeds the differential DAC voltage |

`sar_ctrl` runs the search on a 7 MHz clock, 14 clocks a conversion.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 7 MHz conversion clock |
| `rst_n` | input | Asynchronous assertion, synchronous release. The converter tracks while it is low. |
| `comp` | input | From `sar_analog` |
| `cal` | input | Asynchronous. A rising edge starts one offset calibration once the conversion in progress has delivered its code. |
| `track_top`, `track`, `dac[9:0]`, `strobe`, `trim[7:0]` | output | To `sar_analog` |
| `data[9:0]` | output | Offset binary code, loaded at clock 0 |
| `valid` | output | One clock high with each new code |
| `sampled` | output | Rises on clock 5's rising edge, once the input is held, and falls with `valid`. The host switches its input multiplexer on its rising edge, which gives the next channel the whole tracking time. |
| `calibrated` | output | High once a calibration has held its code, until a reset |
| `trim[7:0]` | output | The trim code, also read by the host; 128 after a reset |

A host that switches its multiplexer on `valid` instead leaves the next conversion only 2.5 clocks (357 ns) of tracking, or 1.5 clocks (214 ns) through a register, as the timing table gives, so it must use `sampled`.

## Use

`signoff` is a tool that the project needs, and it must be on the path. It judges the benches against the locked limits, and only its last line SIGNOFF PASS is signed off. ngspice with d_cosim, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Magic, Netgen, KLayout, Python 3 with numpy and pytest, and the SKY130 PDK under `$PDK_ROOT` are needed as well. `make datasheet` also needs matplotlib.

| Command | Does |
|---|---|
| `make` | builds the controller's d_cosim library and the drawn cells' GDS, and runs `convert` at tt (`make CORNER=ss_cold` for another corner) |
| `make test` | builds the library and runs the pytest tests |
| `make gds` | draws one side's array, the comparator's three cells and the offset trim into `build/gds/` with `$PYTHON_EXE` (klayout.db) |
| `make pictures` | renders the drawn cells from their GDS into `doc/` |
| `make model` | the model bench at tt with no mismatch (`CORNER=`, `SAMPLES=` for others) |
| `make logic` | the controller's self-checking bench and reset test in Icarus, in `build/logic` |
| `make flow` | the controller through the stock OpenROAD flow, timed at its slow and fast corners, in `build/flow` (about 2 minutes) |
| `make datasheet` | the datasheet's results table and plots from a finished `signoff run signoff/adc.toml` (`RUN=` for another run's `spec` folder), and the array's map |
| `make trim-tone` | the whole converter calibrating with still inputs and with a full-scale tone at the inputs, then converting 0.3 LSB either side of the middle transition, at every corner, outside CI; results in `doc/trim_tone.rst` |
| `make crossings` | `convert`, `settle`, `decide` and `offset`, and the drawn comparator's nominal offset, at the crossings of the specification's ranges, outside CI; results in `doc/crossings.rst` |
| `signoff run signoff/adc.toml` | every bench at every corner on the extracted array, comparator and trim, with the planted faults (2010 s on 8 cores with four simulations at once, 124 minutes of user CPU, inside `.ci/run`) |
| `signoff run signoff/cdac.toml` | DRC, LVS, extraction and `weights` of the drawn array, about 7 s (Magic extracts the 1024 units in about 1 s) |
| `signoff run signoff/comparator.toml` | DRC, LVS and extraction of the comparator's cells, the trim and the array, `decide`, the nominal offset and the trim's step and range at every corner, and the layout fault (78 s, 3.5 minutes of user CPU) |
| `.ci/run` | installs what it uses, then `make test`, `make gds` and `signoff run` on each configuration with at most four simulations at once, and prints each configuration's CPU time and its own elapsed and CPU time; 2112 s in all on 8 cores and 127.6 minutes of user CPU in the clean-clone run of this design, under the 140 minutes that a 2-core machine can give CI. The first clean-clone run of the trim, with eight simulations at once and the sparse solver, took 1975 s but 230 minutes of user CPU, which is why it now runs four at once with KLU and takes longer than the 30 minutes it aimed at |

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block. `cdac.spice` is written by `scripts/gen_cdac.py` and `offset_trim.spice` by `scripts/gen_offset_trim.py`. |
| `rtl/` | `sar_ctrl`, its d_cosim wrapper and its timing constraints |
| `model/` | The real-number model: `sar_analog_model.sv` (charge balance on each top plate, and the comparator with its trim) and `sar_adc_model.sv` (it with `sar_ctrl`) |
| `benches/` | ngspice decks of the benches, the controller's d_cosim include, and the SystemVerilog benches of the model and the controller. `cdac_weights.sp` drives one array's plates from ideal sources for `signoff/cdac.toml`; `trim_calibration.sp`, `trim_offset.sp` and `trim_tone.sp` are the trim's. |
| `layout/` | The klayout.db scripts of the drawn cells, one a cell (`cdac.py`, `preamp_bias.py`, `preamp.py`, `strongarm.py`, `offset_trim.py`), and `shapes.py`, the finger rows, resistor segments, tap rings and kit-cell placement that the comparator's cells share |
| `scripts/` | The command benches (`convert_bench.py`, `model_bench.py` with `model_blocks.py` and `model_analysis.py`, `logic_bench.py` with `logic_reset.py`, `trim_bench.py`, `flow.sh` with its flow configuration and report reader), the array's and the trim's netlist generators, the code decoder of `convert`, and the datasheet's generators (`results_table.py`, `plot_results.py`, `device_area.py`, `render_cdac_map.py`, `render_layout.py`) |
| `signoff/` | Configurations of the converter (`adc.toml`), the drawn array (`cdac.toml`) and the drawn comparator (`comparator.toml`), their locked limits, the pending list, `crossings/passives.toml` and `crossings/comparator_passives.toml` for `make crossings`, and `long/trim_tone.toml` for `make trim-tone` |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | Datasheet, design review table, design notes, the crossings' and the tone calibrations' results, and the plots |
