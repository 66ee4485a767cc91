# alnus-sar

alnus-sar is the housekeeping ADC of a power-management chip on SKY130: a 10-bit, 500 kS/s, fully differential charge-redistribution SAR that digitises divided rails, load currents and die temperature for the chip's telemetry and fault loops. Its main figures are untrimmed offset and linearity. It carries the 8-bit asynchronous SAR for low-energy radios by Harpe et al. ("A 12fJ/Conversion-Step 8bit 10MS/s Asynchronous SAR ADC for Low Energy Radios") to this kit, with four changes:

- 10 bits instead of 8, for telemetry accuracy;
- cap_mim_m3_1 units of 2.0 x 2.0 um (9.5 pF a side) instead of 0.5 fF fringe units, sized from the kit's mismatch data as its continuous models draw them (0.47 % over the square root of the area in um2): the worst bit-weight error of the drawn, extracted array is 0.19 LSB in 20 samples against 0.35 LSB;
- a synchronous 7 MHz clock, 14 clocks a conversion, instead of asynchronous timing;
- a PMOS-input preamplifier ahead of the StrongARM latch, which divides the latch's offset by its gain and keeps the kickback off the array.

The converter samples on the bottom plates. Both top plates sit on VCM while the bottom plates track the inputs, and the opening of the top-plate switches is the sampling instant. The sides switch complementarily, so the top plates keep a 0.6 V common mode through the conversion. A PMOS-input preamplifier with poly loads drives a PMOS-input StrongARM latch, and a synchronous controller in SystemVerilog runs the search.

```
 inp --[sample_gate x11]--+ bottom plates           top_p
                          [cdac P]-------------------+--[top_switch]-- vcm
 vref/vss --[plate_driver x11]                        |
                                                      +--[preamp]--[strongarm]-- comp
 inn --[sample_gate x11]--+ bottom plates           top_n
                          [cdac N]-------------------+--[top_switch]-- vcm
 vref/vss --[plate_driver x11]

 clk, rst_n, comp --> sar_ctrl --> track_top, track, dac[9:0], strobe, data[9:0], valid, sampled
```

## Results

Figures come from `signoff run signoff/adc.toml`, `signoff run signoff/cdac.toml` and `signoff run signoff/comparator.toml`, the runs that `.ci/run` makes, on the same fixed seeds (`.ci/run` on a clean clone with an empty HOME, which ended SIGNOFF PASS on all three). The capacitor array (`layout/cdac.py`) and the comparator's three cells (`layout/preamp_bias.py`, `layout/preamp.py`, `layout/strongarm.py`) are drawn layouts, extracted by Magic with capacitance only, in every configuration that holds them. The sample gates, plate drivers, top switches and kit buffers are still schematics, and the controller acts through d_cosim, so the tool labels the transistor rows of `adc.toml` as met on the schematic. The model's rows come from the real-number model with parameters from block runs at the same corner and seed. Those block runs draw their mismatch in their own netlist order, so the model's samples are an ensemble of independent draws, not the chips that `convert` or `offset` simulate at the same seeds, and the model and the transistors are compared code for code only without mismatch (`model_agreement`). The controller's rows come from Icarus and the OpenROAD flow. Limits are the specification's. Mismatch rows give the worst of their samples at each corner, or the sigma where the row says so. `doc/datasheet.rst` has the same results with the power, area and plots.

| Row of `signoff/adc.toml` | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `codes_typical`, code error of eight conversions | 2 LSB | 0 LSB | | | met |
| `codes`, the same run at every corner | 4 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `power`, VDD, VREF and VCM over whole conversions | 500 uW | 119.0 uW | | | met |
| `model_agreement`, model against transistors on the eight codes | 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `weights`, worst bit-weight error through the plate drivers, 20 samples | 0.35 LSB | 0.122 LSB | 0.108 LSB | 0.140 LSB | met |
| `settling`, the bit-deciding step at half a clock, at the top plate | 0.25 LSB | 0.0027 LSB | 0.041 LSB | 0.0023 LSB | met |
| `offset`, comparator offset sigma, 30 samples | 2.5 mV | 0.983 mV | 0.944 mV | 1.098 mV | met |
| `decision`, 1.2 mV after a full-scale opposite input | 30 ns | 1.56 ns | 2.08 ns | 1.26 ns | met |
| `noise`, comparator input-referred (stretch) | 0.4 mV | 0.060 mV | 0.051 mV | 0.072 mV | met |
| `sndr`, model, full-scale 239.87 kHz tone, worst of 10 samples | 56 dB | 61.32 dB | 61.39 dB | 61.10 dB | met |
| `sndr_stretch`, the same | 59 dB | 61.32 dB | 61.39 dB | 61.10 dB | met |
| `logic_bench`, failures of the self-checking bench around the model | 0 | 0 | | | met |
| `logic_reset`, output bits unknown after reset (Icarus) | 0 | 0 | | | met |
| `flow_violations`, router DRC markers and antenna violations | 0 | 0 | | | met |
| `flow_setup_slow`, `flow_hold_slow`, setup and hold slack, ss 100 C 1.60 V, 5 % derate | 0 ns | 1.326, 0.436 ns | | | met |
| `flow_setup_fast`, `flow_hold_fast`, the same at ff -40 C 1.95 V | 0 ns | 2.282, 0.145 ns | | | met |

| Row of `signoff/comparator.toml` (the drawn comparator alone, top plates stood in by the drawn arrays) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `decision`, the locked row on the comparator alone | 30 ns | 1.57 ns | 2.09 ns | 1.27 ns | met |
| `offset_nominal`, the comparator's offset with no mismatch | -0.1 to 0.1 mV | +0.015 mV | +0.021 mV | -0.009 mV | met |

| Row of `signoff/cdac.toml` (one side's array alone, plates driven from ideal sources) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `weights`, worst bit-weight error, 20 samples (the locked row, tt only) | 0.35 LSB | 0.173 LSB | | | met |
| `weights_corners`, the same at every corner | 0.35 LSB | 0.173 LSB | 0.157 LSB | 0.192 LSB | met |

`signoff/cdac.toml` and `signoff/comparator.toml` also run DRC (both decks, zero errors), LVS (match) and the extraction on each drawn cell, and end SIGNOFF PASS. The nominal offset judges the comparator's layout: the extracted netlist is flat and renamed, so every device draws new numbers at the same seed, and a 30-sample sigma (standard error about 13 %) cannot tell a symmetric layout from a poor one. The `decision` figures of `comparator.toml` and `adc.toml` come from the same deck on the same extracted cells and differ by 3 to 7 ps; the cause was not looked into.

## Drawn cells

Areas are the LVS figures and wiring the extraction's total capacitance of each cell, from `signoff run signoff/comparator.toml` in `.ci/run` (the array's also from `signoff/cdac.toml`); the named nets' wiring was read from the same extracted netlists that `signoff extract` writes.

| Cell | Script | Area (LVS) | Size | Wiring (extraction) |
|---|---|---|---|---|
| `cdac`, one side's array | `layout/cdac.py` | 15,800 um2 | 120.3 x 131.3 um | 2,250 fF, 0.000 um2 of any bit line under top-plate metal |
| `preamp` | `layout/preamp.py` | 3,734 um2 | 91.6 x 40.7 um | 440 fF; `outp` 45.95 fF, `outn` 45.78 fF |
| `preamp_bias` | `layout/preamp_bias.py` | 1,738 um2 | 32.0 x 54.3 um | 44 fF; `bias` 5.6 fF |
| `strongarm` | `layout/strongarm.py` | 839 um2 | 40.3 x 20.8 um | 171 fF; `xp`, `xn` 15.62 fF each, `inp` 17.94 fF, `inn` 17.96 fF |

The preamplifier's pair is a two-row cross quad of 15 x 1.5 um lvt fingers, 18 a device, each finger its own island with its source on the left and a dummy at each row end, in one n-well tied to `tail`, with the tail beside it and the loads as four 25 um poly segments each, interleaved with a dummy at each end. The cell is mirrored about its horizontal axis with `outp` and `outn` exchanged, and the one crossover where row 1 meets row 2 has equal lengths. The bias chain is drawn from the same 25 um segments as the loads, because the kit's model gives each segment a head resistance of about 222 ohm, and only equal segments keep the ratio that sets the output common mode. The latch is mirrored about its axis, with its input pair as a cross quad of 6 x 1 um fingers with dummies and a p-tap ring round the whole cell. `doc/design_notes.rst` has what the layout cost in margin.

![One side's capacitor array, each unit by its bit](doc/cdac_map.png)

![The preamplifier](doc/preamp_layout.png)

![The StrongARM latch](doc/strongarm_layout.png)

## Other figures

The model bench prints more than its row. Its worst values over the 10 samples at each corner, and the sigma of the converter's offset over them:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `sndr_db`, worst of 10 | 61.32 dB | 61.39 dB | 61.10 dB |
| `enob_bits`, worst of 10 | 9.89 | 9.90 | 9.86 |
| `spur_dbc`, largest spur of the worst sample | -80.0 dBc | -80.3 dBc | -79.9 dBc |
| `offset_mv`, converter offset at its input, sigma of 10 | 0.76 mV | 0.71 mV | 0.87 mV |
| `dnl_lsb`, worst of 10, in steps of 1/16 LSB | 0.25 LSB | 0.19 LSB | 0.31 LSB |
| `inl_lsb`, worst of 10, endpoint line | 0.26 LSB | 0.19 LSB | 0.29 LSB |

The model's converter offset is the shift of its middle transitions, so it carries the comparator's offset over the attenuation and the top switches' injection. The comparator sees 0.85 to 0.92 of the residue (`alpha` prints 0.891, 0.919 and 0.854 at tt, ss_cold and ff_hot with `signoff sim signoff/adc.toml alpha`, about 1 % less than with the schematic comparator, because of the pair's gate wiring). The comparator's 30 samples over alpha give 1.10, 1.03 and 1.29 mV at the converter's input, so the ff_hot estimate is over the 1.2 mV target of the plan, while the model's 10 samples give 0.87 mV there. Both are estimates from few samples of draws that differ from those of the schematic run (0.96 to 0.99 mV at the comparator), so neither shows a change in the spread; the offset trim of the next step addresses the target. The lowest and highest top-plate voltages in `convert` are -0.072 and 1.119 V at tt, -0.161 and 1.226 V at ss_cold, -0.005 and 1.134 V at ff_hot. The lowest comes on the overloaded first trial of a conversion near the bottom of the range and lasts about 6 ns; `top_reverse` (`signoff sim signoff/adc.toml top_reverse` at each corner) puts the top switch's current there at 2.3 pA or less at ss_cold and under 0.34 nA at ff_hot, far from a charge that moves a code. The crossings of the specification's ranges that the three corners leave out are in `doc/crossings.rst`.

The controller, through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow`), takes 1,491 um2 of standard cells in a 3,053 um2 core and 17.5 uW at 7 MHz at the typical corner by the flow's power report, with OpenSTA's default activity. d_cosim draws no current, so this is not in `power`; the datasheet adds it.

Each run applies its planted faults to a copy. In `adc.toml`, `settling` fails with a standard-VT PMOS to VREF in the plate driver (8.9 to 112 LSB), `sndr` with the preamplifier's input device at `outp` drawn with 11.5 um fingers and typed 207 um wide instead of 270 um, so that LVS still matches (13 to 18 mV of offset at the comparator, which clips the tone: 46.2 to 51.6 dB over the 30 runs), and `logic_bench` with the controller loading `data` from the plates before the last decision. In `comparator.toml`, `offset_nominal` fails with the ground shield beside the latch's `outn` riser placed one pitch too far out (0.21 to 0.41 mV), and in `cdac.toml` LVS fails with the terminating unit wired to the LSB's line.

Four rows of the project's own configuration keep design-review cases in the run at every corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `sample_gate_tau`, largest sample-gate time constant over 0 to 1.2 V | 1 ns | 0.198 ns | 0.649 ns | 0.117 ns |
| `preamp_tail_headroom`, voltage across the tail at a 0.6 V input | 0.28 V | 0.71 V | 0.43 V | 1.00 V |
| `input_still`, host input still before each sampling instant | 500 ns | 1082.5 ns | 1082.5 ns | 1082.5 ns |
| `injection`, top switches' step at the input, sigma of 30 samples | 0.4 mV | 0.0045 mV | 0.0034 mV | 0.0052 mV |

The shortest still time is the first conversion after reset. Every later one has 11.5 clocks (1643 ns), because the bench steps its inputs one clock after `sampled` rises. The `gate_resistance` bench also prints the largest sample-gate on-resistance over 0 to 1.2 V (2.25, 6.26 and 1.60 kohm for the smallest gate at tt, ss_cold and ff_hot). The `preamp_bias` bench prints the preamplifier's output common mode (0.52, 0.40 and 0.64 V at tt, ss_cold and ff_hot), its gain (7.5, 7.1 and 6.8 against the plan's 8) and its current (52, 37 and 70 uA).

Not run in CI: the crossings (`make crossings`, recorded in `doc/crossings.rst`). The sample gates, plate drivers and top switches are not drawn, so their rows are on their schematics with estimated wire loads, and their area in the datasheet is an estimate from their device areas.

## Ports

`sar_analog` is the analog core.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `vref` | input | 1.2 V reference for the bottom plates |
| `vcm` | input | 0.6 V for the top plates |
| `inp`, `inn` | input | Analog inputs, 0 to 1.2 V each, common mode 0.6 V, each behind the multiplexer |
| `track_top` | input | High: top plates on VCM. Its falling edge is the sampling instant. |
| `track` | input | High: bottom plates on the inputs and plate drivers off |
| `d9` to `d0` | input | Bit states. 1 puts the P plate on VREF and the N plate on ground. |
| `strobe` | input | High: the latch evaluates; low: it resets |
| `comp` | output | 1 when the differential input exceeds the differential DAC voltage |

`sar_ctrl` runs the search on a 7 MHz clock, 14 clocks a conversion.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 7 MHz conversion clock |
| `rst_n` | input | Asynchronous assertion, synchronous release. The converter tracks while it is low. |
| `comp` | input | From `sar_analog` |
| `track_top`, `track`, `dac[9:0]`, `strobe` | output | To `sar_analog` |
| `data[9:0]` | output | Offset binary code, loaded at clock 0 |
| `valid` | output | One clock high with each new code |
| `sampled` | output | Rises on clock 5's rising edge, once the input is held, and falls with `valid`. The host switches its input multiplexer on its rising edge, which gives the next channel the whole tracking time. |

A host that switches its multiplexer on `valid` instead leaves the next conversion only 2.5 clocks (357 ns) of tracking, or 1.5 clocks (214 ns) through a register, as the timing table gives, so it must use `sampled`.

## Use

`signoff` is a tool that the project needs, and it must be on the path. It judges the benches against the locked limits, and only its last line SIGNOFF PASS is signed off. ngspice with d_cosim, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Magic, Netgen, KLayout, Python 3 with numpy and pytest, and the SKY130 PDK under `$PDK_ROOT` are needed as well. `make datasheet` also needs matplotlib.

| Command | Does |
|---|---|
| `make` | builds the controller's d_cosim library and the drawn cells' GDS, and runs `convert` at tt (`make CORNER=ss_cold` for another corner) |
| `make test` | builds the library and runs the pytest tests |
| `make gds` | draws one side's array and the comparator's three cells into `build/gds/` with `$PYTHON_EXE` (klayout.db) |
| `make pictures` | renders the drawn cells from their GDS into `doc/` |
| `make model` | the model bench at tt with no mismatch (`CORNER=`, `SAMPLES=` for others) |
| `make logic` | the controller's self-checking bench and reset test in Icarus, in `build/logic` |
| `make flow` | the controller through the stock OpenROAD flow, timed at its slow and fast corners, in `build/flow` (about 2 minutes) |
| `make datasheet` | the datasheet's results table and plots from a finished `signoff run signoff/adc.toml` (`RUN=` for another run's `spec` folder), and the array's map |
| `make crossings` | `convert`, `settle`, `decide` and `offset`, and the drawn comparator's nominal offset, at the crossings of the specification's ranges, outside CI; results in `doc/crossings.rst` |
| `signoff run signoff/adc.toml` | every bench at every corner on the extracted array and comparator, with the planted faults, about 15 minutes on 8 cores inside `.ci/run` (443 s for its benches, 446 s for its three faults) |
| `signoff run signoff/cdac.toml` | DRC, LVS, extraction and `weights` of the drawn array, about 15 s (Magic extracts the 1024 units in about 1 s) |
| `signoff run signoff/comparator.toml` | DRC, LVS and extraction of the comparator's cells and the array, `decide` and the nominal offset at every corner, and the layout fault, about 40 s |
| `.ci/run` | installs what it uses, then `make test`, `make gds` and `signoff run` on each configuration, and prints its elapsed and CPU time; 944 and 1219 s in all on 8 cores, and 71.4 and 92.2 minutes of user CPU time, in two clean-clone runs of this design with identical figures, under the 100 minutes that a 2-core machine can give CI |

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block. `cdac.spice` is written by `scripts/gen_cdac.py`. |
| `rtl/` | `sar_ctrl`, its d_cosim wrapper and its timing constraints |
| `model/` | The real-number model: `sar_analog_model.sv` (charge balance on each top plate and the comparator) and `sar_adc_model.sv` (it with `sar_ctrl`) |
| `benches/` | ngspice decks of the benches, the controller's d_cosim include, and the SystemVerilog benches of the model and the controller. `cdac_weights.sp` drives one array's plates from ideal sources for `signoff/cdac.toml`. |
| `layout/` | The klayout.db scripts of the drawn cells, one a cell (`cdac.py`, `preamp_bias.py`, `preamp.py`, `strongarm.py`), and `shapes.py`, the finger rows, resistor segments and tap rings that the comparator's cells share |
| `scripts/` | The command benches (`convert_bench.py`, `model_bench.py` with `model_blocks.py` and `model_analysis.py`, `logic_bench.py` with `logic_reset.py`, `flow.sh` with its flow configuration and report reader), the array netlist generator, the code decoder of `convert`, and the datasheet's generators (`results_table.py`, `plot_results.py`, `device_area.py`, `render_cdac_map.py`, `render_layout.py`) |
| `signoff/` | Configurations of the converter (`adc.toml`), the drawn array (`cdac.toml`) and the drawn comparator (`comparator.toml`), their locked limits, the pending list, and `crossings/passives.toml` and `crossings/comparator_passives.toml` for `make crossings` |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | Datasheet, design review table, design notes, the crossings' results, and the plots |
