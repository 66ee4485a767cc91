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

Figures come from `signoff run signoff/adc.toml` and `signoff run signoff/cdac.toml`, the runs that `.ci/run` makes, on the same fixed seeds (`.ci/run` on a clean clone with an empty HOME, which ended SIGNOFF PASS on both). In both, the capacitor array is the drawn layout of `layout/cdac.py`, extracted by Magic with capacitance only; every other block is its schematic, and the controller acts through d_cosim. The tool therefore labels the transistor rows of `adc.toml` as met on the schematic. The model's rows come from the real-number model with parameters from those block runs at the same corner and sample, and the controller's rows from Icarus and the OpenROAD flow. Limits are the specification's. Mismatch rows give the worst of their samples at each corner, or the sigma where the row says so. `doc/datasheet.rst` has the same results with the power, area and plots.

| Row of `signoff/adc.toml` | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `codes_typical`, code error of eight conversions | 2 LSB | 0 LSB | | | met |
| `codes`, the same run at every corner | 4 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `power`, VDD, VREF and VCM over whole conversions | 500 uW | 119.8 uW | | | met |
| `model_agreement`, model against transistors on the eight codes | 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `weights`, worst bit-weight error through the plate drivers, 20 samples | 0.35 LSB | 0.122 LSB | 0.108 LSB | 0.140 LSB | met |
| `settling`, the bit-deciding step at half a clock, at the top plate | 0.25 LSB | 0.0015 LSB | 0.042 LSB | 0.0014 LSB | met |
| `offset`, comparator offset sigma, 30 samples | 2.5 mV | 0.964 mV | 0.983 mV | 0.988 mV | met |
| `decision`, 1.2 mV after a full-scale opposite input | 30 ns | 0.90 ns | 1.11 ns | 0.76 ns | met |
| `noise`, comparator input-referred (stretch) | 0.4 mV | 0.070 mV | 0.059 mV | 0.084 mV | met |
| `sndr`, model, full-scale 239.87 kHz tone, worst of 10 samples | 56 dB | 60.69 dB | 60.71 dB | 60.47 dB | met |
| `sndr_stretch`, the same | 59 dB | 60.69 dB | 60.71 dB | 60.47 dB | met |
| `logic_bench`, failures of the self-checking bench around the model | 0 | 0 | | | met |
| `logic_reset`, output bits unknown after reset (Icarus) | 0 | 0 | | | met |
| `flow_violations`, router DRC markers and antenna violations | 0 | 0 | | | met |
| `flow_setup_slow`, `flow_hold_slow`, setup and hold slack, ss 100 C 1.60 V, 5 % derate | 0 ns | 1.326, 0.436 ns | | | met |
| `flow_setup_fast`, `flow_hold_fast`, the same at ff -40 C 1.95 V | 0 ns | 2.282, 0.145 ns | | | met |

| Row of `signoff/cdac.toml` (one side's array alone, plates driven from ideal sources) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `weights`, worst bit-weight error, 20 samples (the locked row, tt only) | 0.35 LSB | 0.173 LSB | | | met |
| `weights_corners`, the same at every corner | 0.35 LSB | 0.173 LSB | 0.157 LSB | 0.192 LSB | met |

`signoff/cdac.toml` also runs DRC (both decks, zero errors), LVS (match) and the extraction, and ends SIGNOFF PASS. The array measures 15,800 um2 a side by its LVS figure (120.3 x 131.3 um with its buses); `make gds` prints 0.000 um2 of every bit line and bus under top-plate metal.

![One side's capacitor array, 32 x 32 units in a ring of dummies](doc/cdac_layout.png)

The model bench prints more than its row. Its worst values over the 10 samples at each corner, and the sigma of the converter's offset over them:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `sndr_db`, worst of 10 | 60.69 dB | 60.71 dB | 60.47 dB |
| `enob_bits`, worst of 10 | 9.79 | 9.79 | 9.75 |
| `spur_dbc`, largest spur of the worst sample | -77.1 dBc | -77.9 dBc | -76.8 dBc |
| `offset_mv`, converter offset at its input, sigma of 10 | 0.92 mV | 0.93 mV | 1.06 mV |
| `dnl_lsb`, worst of 10, in steps of 1/16 LSB | 0.25 LSB | 0.25 LSB | 0.31 LSB |
| `inl_lsb`, worst of 10, endpoint line | 0.23 LSB | 0.22 LSB | 0.28 LSB |

The model's converter offset is the shift of its middle transitions, so it carries the comparator's offset over the attenuation and the top switches' injection. The comparator sees 0.89 to 0.93 of the residue (`alpha` prints 0.902, 0.928 and 0.865 at tt, ss_cold and ff_hot; the model's own gain, which also counts the array's top-plate parasitic, is about 1 % lower). The lowest and highest top-plate voltages in `convert` are -0.086 and 1.124 V at tt, -0.177 and 1.230 V at ss_cold, -0.017 and 1.141 V at ff_hot. The lowest comes on the overloaded first trial of a conversion near the bottom of the range and lasts about 6 ns; `top_reverse` (`signoff sim signoff/adc.toml top_reverse` at each corner) puts the top switch's current there at 2.3 pA or less at ss_cold and under 0.34 nA at ff_hot, far from a charge that moves a code. The crossings of the specification's ranges that the three corners leave out are in `doc/crossings.rst`.

The controller, through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow`), takes 1,491 um2 of standard cells in a 3,053 um2 core and 17.5 uW at 7 MHz at the typical corner by the flow's power report, with OpenSTA's default activity. d_cosim draws no current, so this is not in `power`; the datasheet adds it.

Each run applies its planted faults to a copy: `settling` fails with a standard-VT PMOS to VREF in the plate driver, `sndr` with one input device of the preamplifier typed 207 um wide instead of 270 um (12 to 20 mV of offset at the comparator, which clips the tone: 45.9 to 51.9 dB over the 30 runs), `logic_bench` with the controller loading `data` from the plates before the last decision (`adc.toml`), and LVS with the terminating unit wired to the LSB's line (`cdac.toml`).

Four rows of the project's own configuration keep design-review cases in the run at every corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `sample_gate_tau`, largest sample-gate time constant over 0 to 1.2 V | 1 ns | 0.198 ns | 0.649 ns | 0.117 ns |
| `preamp_tail_headroom`, voltage across the tail at a 0.6 V input | 0.28 V | 0.71 V | 0.43 V | 1.00 V |
| `input_still`, host input still before each sampling instant | 500 ns | 1082.5 ns | 1082.5 ns | 1082.5 ns |
| `injection`, top switches' step at the input, sigma of 30 samples | 0.4 mV | 0.0044 mV | 0.0033 mV | 0.0056 mV |

The shortest still time is the first conversion after reset. Every later one has 11.5 clocks (1643 ns), because the bench steps its inputs one clock after `sampled` rises. The `gate_resistance` bench also prints the largest sample-gate on-resistance over 0 to 1.2 V (2.25, 6.26 and 1.60 kohm for the smallest gate at tt, ss_cold and ff_hot). The `preamp_bias` bench prints the preamplifier's output common mode (0.52, 0.40 and 0.63 V at tt, ss_cold and ff_hot), its gain (7.5, 7.1 and 6.8 against the plan's 8) and its current (53, 38 and 72 uA).

Not run in CI: the crossings (`make crossings`, recorded in `doc/crossings.rst`). No block but the array is drawn, so the other blocks' rows are on their schematics with estimated wire loads, and the area of the rest of the analog core in the datasheet is an estimate from its device areas.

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
| `make` | builds the controller's d_cosim library and the array's GDS, and runs `convert` at tt (`make CORNER=ss_cold` for another corner) |
| `make test` | builds the library and runs the pytest tests |
| `make gds` | draws one side's array into `build/gds/cdac.gds` with `$PYTHON_EXE` (klayout.db) |
| `make model` | the model bench at tt with no mismatch (`CORNER=`, `SAMPLES=` for others) |
| `make logic` | the controller's self-checking bench and reset test in Icarus, in `build/logic` |
| `make flow` | the controller through the stock OpenROAD flow, timed at its slow and fast corners, in `build/flow` (about 2 minutes) |
| `make datasheet` | the datasheet's results table and plots from a finished `signoff run signoff/adc.toml` (`RUN=` for another run's `spec` folder) |
| `make crossings` | `convert`, `settle`, `decide` and `offset` at the crossings of the specification's ranges, outside CI; results in `doc/crossings.rst` |
| `signoff run signoff/adc.toml` | every bench at every corner on the extracted array, with the planted faults, 20 to 24 minutes on 8 cores inside `.ci/run` (635 to 721 s for its benches, 568 to 699 s for its three faults) |
| `signoff run signoff/cdac.toml` | DRC, LVS, extraction and `weights` of the drawn array, about 15 s (Magic extracts the 1024 units in about 1 s) |
| `.ci/run` | installs what it uses, then `make test`, `make gds` and `signoff run` on each configuration; 1235 and 1449 s in all on 8 cores in two clean-clone runs of this design |

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block. `cdac.spice` is written by `scripts/gen_cdac.py`. |
| `rtl/` | `sar_ctrl`, its d_cosim wrapper and its timing constraints |
| `model/` | The real-number model: `sar_analog_model.sv` (charge balance on each top plate and the comparator) and `sar_adc_model.sv` (it with `sar_ctrl`) |
| `benches/` | ngspice decks of the benches, the controller's d_cosim include, and the SystemVerilog benches of the model and the controller. `cdac_weights.sp` drives one array's plates from ideal sources for `signoff/cdac.toml`. |
| `layout/` | `cdac.py`, the klayout.db script that draws one side's array |
| `scripts/` | The command benches (`convert_bench.py`, `model_bench.py` with `model_blocks.py` and `model_analysis.py`, `logic_bench.py` with `logic_reset.py`, `flow.sh` with its flow configuration and report reader), the array netlist generator, the code decoder of `convert`, and the datasheet's generators (`results_table.py`, `plot_results.py`, `device_area.py`, `render_cdac.py`) |
| `signoff/` | Configurations of the converter (`adc.toml`) and of the drawn array (`cdac.toml`), their locked limits, the pending list, and `crossings/passives.toml` for `make crossings` |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | Datasheet, design review table, design notes, the crossings' results, and the plots |
