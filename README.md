# alnus-sar

alnus-sar is the housekeeping ADC of a power-management chip on SKY130: a 10-bit, 500 kS/s, fully differential charge-redistribution SAR that digitises divided rails, load currents and die temperature for the chip's telemetry and fault loops. Its main figures are untrimmed offset and linearity. It carries the 8-bit asynchronous SAR for low-energy radios by Harpe et al. ("A 12fJ/Conversion-Step 8bit 10MS/s Asynchronous SAR ADC for Low Energy Radios") to this kit, with four changes:

- 10 bits instead of 8, for telemetry accuracy;
- cap_mim_m3_1 units of 4.0 x 4.0 um instead of 0.5 fF fringe units. The plan sized the unit from a sigma of 2.87 % for a 1.0 x 1.0 um unit, which would put the MSB's weight error near 0.46 LSB. The kit's mismatch model draws much less (0.12 % for the 4.0 x 4.0 um unit), so `weights` shows 0.035 LSB at worst, and the unit stays at 4.0 x 4.0 um until the plan is reviewed again;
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

Every figure below is from the schematic (transistor level, no extracted layout) in the run `signoff run signoff/adc.toml`, with the controller acting through d_cosim. Limits are the specification's. Mismatch rows give the worst of their samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| `codes_typical`, code error of eight conversions | 2 LSB | 0 LSB | | | met |
| `codes`, the same run at every corner | 4 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| `power`, VDD, VREF and VCM over whole conversions | 500 uW | 139.3 uW | | | met |
| `weights`, worst bit weight error, 20 samples | 0.35 LSB | 0.035 LSB | 0.034 LSB | 0.035 LSB | met |
| `settling`, the bit-deciding step at half a clock | 0.25 LSB | 0.00051 LSB | 0.00015 LSB | 0.000011 LSB | met |
| `offset`, comparator offset sigma, 30 samples | 2.5 mV | 1.07 mV | 1.12 mV | 1.20 mV | met |
| `decision`, 1.2 mV after a full-scale opposite input | 30 ns | 0.70 ns | 0.93 ns | 0.56 ns | met |
| `noise`, comparator input-referred (stretch) | 0.4 mV | 0.082 mV | 0.070 mV | 0.097 mV | met |
| `sndr`, `model_agreement` | | not built | | | pending |

The same run applies the planted fault in `tests/faults/` (a standard-VT PMOS to VREF in the plate driver) to a copy, and `settling` fails on it.

The controller's own power (100 uW in the plan's budget, from the flow's power report) is not in `power`, because d_cosim draws no current.

Three rows of the project's own configuration keep design-review cases in the run at every corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `sample_gate_tau`, largest sample-gate time constant over 0 to 1.2 V | 1 ns | 0.253 ns | 0.815 ns | 0.154 ns |
| `preamp_tail_headroom`, voltage across the tail at a 0.6 V input | 0.28 V | 0.71 V | 0.43 V | 1.00 V |
| `input_still`, host input still before each sampling instant | 500 ns | 1082.5 ns | 1082.5 ns | 1082.5 ns |

The shortest still time is the first conversion after reset. Every later one has 11.5 clocks (1643 ns), because the bench steps its inputs one clock after `sampled` rises. The `gate_resistance` bench also prints the largest sample-gate on-resistance over 0 to 1.2 V (2.25, 6.26 and 1.60 kohm for the smallest gate at tt, ss_cold and ff_hot). The `preamp_bias` bench prints the preamplifier's output common mode (0.52, 0.40 and 0.63 V at tt, ss_cold and ff_hot), its gain (7.5, 7.1 and 6.8 against the plan's 8) and its current (54, 38 and 72 uA).

Not run yet: no layout is drawn, so nothing is extracted and the array is the schematic's. The real-number model, its SNDR bench, the controller's self-checking bench, its reset test and its OpenROAD flow are not built. The crossings of the specification's ranges have not been run. `signoff/pending` lists each of these with its reason, so the run ends SIGNOFF OPEN.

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

`signoff` is a tool that the project needs, and it must be on the path. It judges the benches against the locked limits, and only its last line SIGNOFF PASS is signed off. ngspice with d_cosim, Verilator, Python 3 with numpy and pytest, and the SKY130 PDK under `$PDK_ROOT` are needed as well.

| Command | Does |
|---|---|
| `make` | builds the controller's d_cosim library and runs `convert` at tt (`make CORNER=ss_cold` for another corner). It ends with status 1 until the model is built, because `convert` does not print `model_diff_lsb` yet. |
| `make test` | builds the library and runs the pytest tests |
| `signoff run signoff/adc.toml` | every bench at every corner, 220 s on 8 cores inside `.ci/run` |
| `.ci/run` | installs what it uses, then `make test` and `signoff run` on each configuration |

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block. `cdac.spice` is written by `scripts/gen_cdac.py`. |
| `rtl/` | `sar_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks of the benches, and the controller's d_cosim include |
| `scripts/` | Array generator and the code decoder of `convert` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | Design review table and design notes |
