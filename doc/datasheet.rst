alnus-sar datasheet
===================

alnus-sar is a 10-bit, 500 kS/s, fully differential charge-redistribution SAR ADC on SKY130 (sky130A, sky130_fd_sc_hd). It is the housekeeping converter of a power-management chip and digitises divided rail voltages, load currents and die temperature for the telemetry and fault loops, so its main figures are its untrimmed offset and its linearity. Full scale is 2.4 Vpp differential (each input 0 to 1.2 V around a 0.6 V common mode), one LSB is 2.34 mV, and one conversion takes 14 clocks of a 7 MHz clock.

The converter samples on the bottom plates of two binary-weighted arrays of cap_mim_m3_1 units. The top plates sit on VCM while the bottom plates track the inputs, and the opening of the top-plate switches is the sampling instant, so their charge injection does not depend on the signal. The two sides then switch complementarily, which keeps the top plates' common mode at 0.6 V through the conversion. A PMOS-input preamplifier with poly-resistor loads drives a PMOS-input StrongARM latch with a set-reset output, and a synchronous controller in SystemVerilog runs the search. An 8-bit current trim at the preamplifier's outputs cancels the comparator's offset once the host asks for a calibration.

Changes from the source design
------------------------------

alnus-sar carries the 8-bit asynchronous SAR of Harpe et al., "A 12fJ/Conversion-Step 8bit 10MS/s Asynchronous SAR ADC for Low Energy Radios" (90 nm, 1 V, 0.5 fF fringe units, 26.3 uW at 10.24 MS/s, ENOB 7.7), to SKY130 with four changes.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Why
     - Figure
   * - 10 bits instead of 8
     - Telemetry accuracy: one LSB is about 0.1 % of full scale.
     - The model reaches 61.55 dB SNDR (ENOB 9.93) after a calibration at the worst of 10 mismatch samples and three corners, on a full-scale 239.87 kHz tone.
   * - cap_mim_m3_1 units of 2.0 x 2.0 um (9.2 fF, 9.5 pF a side) instead of 0.5 fF fringe units
     - The unit is sized from the MIM mismatch that the kit's continuous models draw (0.47 % over the square root of the area in um2), so that the worst bit-weight error stays near a third of an LSB.
     - Worst bit-weight error of the drawn and extracted array is 0.192 LSB in 20 samples for one side driven from ideal sources, and 0.140 LSB through the plate drivers, against 0.35 LSB.
   * - A synchronous 7 MHz clock, 14 clocks a conversion, instead of asynchronous timing
     - A host chip's clock is at hand, and fixed half-clock windows make settling and decision time rows that a bench can hold at every corner.
     - The MSB step settles to 0.042 LSB or less at the top plate in half a clock (limit 0.25 LSB); a 1.2 mV decision takes at most 2.09 ns of the 71 ns half clock on the drawn comparator.
   * - A preamplifier ahead of the StrongARM latch
     - It divides the latch's offset by its gain (6.8 to 7.5) and keeps the latch's kickback off the array.
     - Comparator offset sigma 0.94 to 1.14 mV in 30 samples at the three corners on the drawn comparator, untrimmed, against 2.5 mV, and its nominal offset within 0.021 mV. After one calibration the comparator is within 0.077 mV on transistors in 10 samples at every corner.

Ports
-----

The IP is the analog core ``sar_analog`` and the controller ``sar_ctrl``. Its outside ports are these:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V, -40 to 105 C
   * - ``vref``
     - input
     - 1.2 V reference for the bottom plates
   * - ``vcm``
     - input
     - 0.6 V for the top plates
   * - ``inp``, ``inn``
     - input
     - Analog inputs, 0 to 1.2 V each around a 0.6 V common mode. Each must come from 1 kohm or less, the host's multiplexer included, because the arrays settle through it in the 500 ns of tracking. A divided rail of higher impedance needs a buffer.
   * - ``clk``
     - input
     - 7 MHz conversion clock
   * - ``rst_n``
     - input
     - Asynchronous assertion, synchronous release. The converter tracks while it is low.
   * - ``cal``
     - input
     - Asynchronous. A rising edge starts one offset calibration once the conversion in progress has delivered its code.
   * - ``data[9:0]``
     - output
     - Offset binary code, loaded at clock 0
   * - ``valid``
     - output
     - One clock high with each new code
   * - ``sampled``
     - output
     - Rises on clock 5's rising edge, once the input is held; the host switches its multiplexer on this edge
   * - ``calibrated``
     - output
     - High once a calibration has held its code, until a reset
   * - ``trim[7:0]``
     - output
     - The trim code in force, 128 after a reset; the host may read and keep it

Inside the IP, ``sar_ctrl`` drives ``track_top``, ``track``, ``dac[9:0]``, ``strobe`` and ``trim[7:0]`` into ``sar_analog``, which returns ``comp``.

Real-number model
-----------------

``model/sar_adc_model.sv`` is the converter for a chip's own simulations: the product's ``sar_ctrl`` around ``model/sar_analog_model.sv``, which holds each top plate's charge from the sampling instant and gets its voltage by a charge balance over the bit capacitors and the plate's parasitic. Its ports are ``clk``, ``rst_n``, ``cal``, ``data``, ``valid``, ``sampled``, ``calibrated`` and ``trim`` as above, with the inputs as the reals ``vinp`` and ``vinn``; the references are parameters. While ``track_top`` is high both top plates sit at VCM, so a calibration in the model sees exactly the comparator's offset and noise, as the transistors do. The parameter ``PARAMETERS`` names a text file of "name value" lines, which the ``model`` bench writes from its block simulations at each corner and sample (``model.params`` in its run folder):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Name
     - Value
   * - ``vref``, ``vcm``
     - Reference and common mode, V
   * - ``cap_p9`` to ``cap_p0``, ``cap_pt``; ``cap_n9`` to ``cap_n0``, ``cap_nt``
     - Each bit's and the terminating unit's capacitance to its top plate, F, from the extracted array
   * - ``parasitic_p``, ``parasitic_n``
     - Everything else on each top plate (the array's own parasitic, the top switch and the preamplifier's input), F
   * - ``offset``, ``noise``
     - The comparator's trip point in top_n - top_p at trim code 128 and its rms noise, V, at its input
   * - ``trim_weight0`` to ``trim_weight7``
     - The fall of the trip point when each trim bit is set, V, from the trip points of codes 1, 2, 4 ... 128 against code 0
   * - ``injection_p``, ``injection_n``
     - Each top plate's step when the top switches open, V
   * - ``temperature_k``, ``seed``
     - Temperature for the arrays' kT/C noise, and the seed of the model's noise

The drawn trim decodes bits 7 to 5 into seven equal segments, while the model adds eight bit weights, so a code with two or more of those bits set differs in the model by a segment's mismatch, a fraction of a step. The model stops on a missing, unknown or unreadable name. Setting ``noise`` and ``temperature_k`` to 0 makes it noiseless, as the controller's self-checking bench does.

Timing
------

The DAC changes on rising edges and the comparator is strobed on falling edges, so each bit has half a clock to settle and half a clock to be decided and captured. The strobe is the inverted clock through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), enabled while the controller converts or strobes a trim bit, so the flow times its enable as a clock-gating check.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Clock
     - Rising edge
     - Falling edge
   * - 0
     - ``strobe`` falls, bit 0 captured, ``data`` loaded, ``valid`` pulses; ``track`` and ``track_top`` rise
     -
   * - 3
     -
     - ``track_top`` falls: the sampling instant
   * - 4
     - ``track`` falls, MSB trial on the plates
     - ``strobe`` rises for bit 9
   * - 5
     - ``strobe`` falls, bit 9 captured, ``sampled`` rises, next trial
     - ``strobe`` rises for bit 8
   * - 6 to 13
     - ``strobe`` falls, bit 14 - n captured, next trial
     - ``strobe`` rises for bit 13 - n

The top plates track for 3.5 clocks (500 ns) and the bottom plates for 4. The first ``valid`` after a reset comes after the first whole conversion, 16 rising edges after the release. A host that switches its multiplexer on ``sampled`` gives the next channel the whole tracking time; on ``valid`` it would leave 357 ns or less.

Offset calibration
------------------

``offset_trim`` steers PMOS currents into the preamplifier's outputs, so its differential current moves the comparator's trip point. Every source is always on and only steered, which keeps the outputs' common mode where it is whatever the code. A set bit sends its current to ``outp`` and lowers the trip point. Bits 7 to 5 are a thermometer of seven equal segments and bits 4 to 0 are binary, and one LSB current always flows into ``outn``, so that code 128, where a reset leaves the trim, steers no net current. The currents come from a small mirror branch off the preamplifier's bias, whose diode is short so that the step follows the pair's gm/Id over temperature: it is about 0.05 to 0.06 mV at the comparator's input at every corner, and the range about 6 mV either way. The trim draws about 11 uA at tt.

A rising edge of ``cal`` starts one calibration once the conversion in progress has delivered its ``data`` and ``valid``. The controller then holds ``track`` low with the plates at the start code and ``track_top`` high, so nothing moves and both top plates sit on VCM: the comparator sees zero whatever the inputs do, and a signal at the inputs cannot disturb the search. For each trim bit from the MSB the controller sets the bit on a rising edge, leaves the preamplifier one whole clock to settle, strobes the comparator on the next five falling edges and, on the following rising edge, keeps the bit if fewer than three of the five decisions were 1, that is while the trip point is still above zero. The majority is there because the comparator's noise (0.05 to 0.07 mV rms) is close to a step. After 48 clocks the code is held, ``calibrated`` rises and a fresh conversion starts with its whole tracking time. No ``valid`` comes during a calibration, and ``data`` keeps the last code.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - ``cal`` rises in clock c of a conversion
     - ``calibrated`` rises
   * - 0 to 11
     - 62 - c clocks after clock c begins
   * - 12 or 13
     - 76 - c clocks after clock c begins, after the next conversion

The first trimmed code comes with ``valid`` 14 clocks after ``calibrated``. A rise of ``cal`` during a calibration is kept and starts another one after the fresh conversion. A reset returns the code to 128, clears ``calibrated`` and forgets a pending request, and a ``cal`` held high through a reset starts nothing.

The host calibrates after power-up and reset, and again after the die temperature has moved, which the converter itself measures. A code found at 27 C leaves up to 0.15 mV at the converter's input at -40 or 105 C in the model's 10 samples at tt (``drift_cold_mv``, ``drift_hot_mv``), where the trim left under 0.05 mV at 27 C. The search keeps a bit while the trip point is above zero, so it leaves a residue of up to one step above zero; a decision within microvolts of a trip point can leave one step under.

Results
-------

The table below is every row of ``signoff/adc.toml`` from the ``signoff run`` that ``.ci/run`` made on a clean clone of this design, at its fixed seeds; ``scripts/results_table.py`` generated it from that run's ``spec/values.csv``. Mismatch rows give the worst sample at each corner, or the sigma where the row says so. The capacitor array, the comparator (``preamp_bias``, ``preamp`` and ``strongarm``) and the offset trim are drawn layouts, extracted with capacitance only. The sample gates, plate drivers, top switches and kit buffers are schematics with estimated wire loads, so the tool calls the transistor rows "met on the schematic". The model's rows are simulated on the real-number model with its parameters from the same run's block simulations; those draw their mismatch in their own netlist order, so the model's samples are an ensemble of independent draws, not the chips that the transistor benches simulate at the same seeds. The controller's rows ("configured") come from Icarus and the OpenROAD flow. The trim's rows are the project's: the comparator's offset after one calibration through the controller (``trim``), and the trim's largest step and its range each way.

The drawn array's own configuration, ``signoff/cdac.toml``, passes DRC in both decks and LVS, and its ``weights`` row gives 0.173, 0.157 and 0.192 LSB at tt, ss_cold and ff_hot. The drawn comparator's, ``signoff/comparator.toml``, passes DRC in both decks and LVS on its three cells and the trim, its ``decision`` row gives 1.58, 2.09 and 1.31 ns, its ``offset_nominal`` row, the comparator's offset with no mismatch and the trim at code 128, gives +0.015, +0.021 and -0.015 mV against 0.1 mV either way, and the drawn trim's largest step is 0.053 to 0.058 mV with a range of 5.97 mV or more each way. That nominal offset judges the layout's symmetry; the spread is the ``offset`` row.

.. include:: results_table.rst

Main figures
------------

Each figure below comes from the same run. The model's figures are the worst of the 10 mismatch samples at each corner (``model`` bench), after a calibration with the comparator's noise, except the untrimmed offset, which is the sigma over them.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Comparator offset, sigma, untrimmed (transistors, 30 samples, drawn comparator)
     - 0.98 mV
     - 0.94 mV
     - 1.14 mV
   * - Comparator offset after one calibration, worst (transistors, 10 samples, controller through d_cosim)
     - +0.046 mV
     - +0.046 mV
     - +0.076 mV
   * - Comparator offset with no mismatch, trim at code 128 (transistors, drawn comparator)
     - +0.015 mV
     - +0.021 mV
     - -0.015 mV
   * - Trim's largest step, worst (transistors, 10 samples)
     - 0.071 mV
     - 0.066 mV
     - 0.077 mV
   * - Trim's range each way, least (transistors, 10 samples)
     - 5.69 mV
     - 5.80 mV
     - 6.21 mV
   * - Converter offset at its input, untrimmed, sigma (model, 10 samples)
     - 1.24 mV
     - 1.20 mV
     - 1.52 mV
   * - Converter offset at its input after a calibration, worst (model, 10 samples, with noise)
     - -0.104 mV
     - +0.065 mV
     - -0.086 mV
   * - SNDR, full-scale 239.87 kHz tone (model)
     - 61.69 dB
     - 61.77 dB
     - 61.55 dB
   * - ENOB (model)
     - 9.96
     - 9.97
     - 9.93
   * - DNL, worst (model, endpoint line)
     - 0.25 LSB
     - 0.19 LSB
     - 0.31 LSB
   * - INL, worst (model, endpoint line)
     - 0.25 LSB
     - 0.20 LSB
     - 0.27 LSB
   * - Comparator noise, input-referred, estimated from .noise (transistors)
     - 0.060 mV
     - 0.051 mV
     - 0.074 mV

The converter's offset is the comparator's over the share of the residue that reaches it (0.85 to 0.92, ``alpha``), with the top switches' injection mismatch, which is under 6 uV. The model takes its comparator offset from the same deck as the trim's weights (``benches/trim_offset.sp``), so that both are one chip; its 10 samples are another set of draws than the ``offset`` row's 30 and include a 3.3 mV comparator at tt, which is why their untrimmed sigma reads higher. After a calibration the worst of the model's samples is within 0.11 mV at the converter's input at every corner, with the comparator's noise in the search and in the ramp that measures it. The DNL and INL come from a ramp with 16 steps an LSB, so they are read in steps of 1/16 LSB (0.146 mV for the offset). ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's noise is an estimate from ``.noise``, and the model adds it, with the array's kT/C noise, as seeded Gaussian noise.

The eight DC codes of ``convert`` are exact at every corner on transistors, at the reset code of the trim, and the model gives the same eight codes (``model_agreement``). The whole-converter calibrations of ``make trim-tone``, outside CI, are in ``trim_tone.rst``.

Power
-----

Power at tt, 1.8 V and 27 C, converting at 500 kS/s:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Source
     - Power
     - Run
   * - VDD (preamplifier and its bias, offset trim, latch, plate drivers' predrivers, sample-gate and kit buffers)
     - 125.9 uW
     - ``convert`` at tt, transistors
   * - VREF
     - 13.2 uW
     - ``convert`` at tt, transistors
   * - VCM
     - 0.0003 uW
     - ``convert`` at tt, transistors
   * - Controller
     - 58.0 uW
     - ``flow``, the flow's power report at the typical corner with OpenSTA's default activity
   * - Total
     - 197.1 uW
     -

``power`` (139.1 uW against 500 uW) counts VDD, VREF and VCM; the controller is not in it, because d_cosim draws no current. The trim adds about 20 uW (11 uA, mostly its mirror and diode, which keep the units' gate quick). The controller's figure is overstated: OpenSTA's default activity toggles ``cal`` every few clocks, which a host does only when it calibrates, and the same netlist without parasitics gives 28.1 uW with no activity on ``cal``. With the worst ENOB at tt (9.96) the figure of merit P / (fs 2^ENOB) is 397 fJ per conversion step with the controller as reported, or 337 fJ with it at 28.1 uW, against 12 fJ for the 8-bit source design at 1 V in 90 nm. Most of the difference is the preamplifier, whose 52 uA (about 93 uW) buys the low offset that the telemetry needs.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area
     - From
   * - Capacitor arrays, two sides
     - 31,600 um2
     - The drawn array's LVS figure, 15,800 um2 a side (120.3 x 131.3 um with its buses)
   * - Controller
     - 6,350 um2
     - ``flow``: the core at 40 % utilisation, with 2,885 um2 of standard cells
   * - Comparator
     - 6,310 um2
     - The drawn cells' LVS figures: ``preamp`` 3,734 um2 (91.6 x 40.7 um), ``preamp_bias`` 1,738 um2 (32.0 x 54.3 um) and ``strongarm`` 839 um2 (40.3 x 20.8 um)
   * - Offset trim
     - 4,527 um2
     - The drawn cell's LVS figure, 53.8 x 84.1 um
   * - Rest of the analog core
     - about 3,450 um2
     - An estimate for the blocks not drawn (sample gates, plate drivers, top switches and kit buffers): 2.6 times their 1,250 um2 of transistors with their junctions, and 199 um2 of kit buffers, from ``scripts/device_area.py`` on the schematics. 2.6 is what the drawn comparator took over its own device area of 2,407 um2.
   * - Total
     - about 52,240 um2
     -

Plots
-----

Each plot names the run that made it in its corner: the model bench at tt, sample 1, and ``convert`` at tt, both from the same ``signoff run``. ``make datasheet`` draws them again from a finished run, with the array's map. ``make pictures`` renders the drawn cells from their GDS.

.. image:: model_spectrum.png
   :alt: Spectrum of the model's full-scale tone

.. image:: model_linearity.png
   :alt: DNL and INL of the model's transfer

.. image:: conversion_top_plates.png
   :alt: Top plates through one conversion of convert

.. image:: cdac_map.png
   :alt: Map of one side's capacitor array, each unit coloured by its bit

.. image:: cdac_layout.png
   :alt: One side's drawn capacitor array, 32 x 32 units in a ring of dummies

.. image:: preamp_layout.png
   :alt: The drawn preamplifier: tail, input pair in a two-row cross quad, and the loads

.. image:: preamp_bias_layout.png
   :alt: The drawn bias cell: the lvt diode above its chain of 25 um poly segments

.. image:: strongarm_layout.png
   :alt: The drawn StrongARM latch: input cross quad on the left, the latch mirrored about its axis

.. image:: offset_trim_layout.png
   :alt: The drawn offset trim: 55 rows of unit sources under three poly columns, the switches above, the decoder below

At the start of the conversion the bottom plates return to the inputs and the top switches pull the top plates back to VCM. They sit there until the sampling instant at 500 ns, jump apart by the sampled input and the MSB trial when ``track`` falls, and then step toward each other with each trial until they meet near 0.6 V. This conversion's input is the centre of code 180. The drawn array is one side, 1024 units of 2.0 x 2.0 um with the LSB and the terminating unit at the centre, met4 straps along the rows over the capacitors only and met2 bit lines under the bottom plates. Its map shows where each bit's units sit: every bit is point-symmetric about the centre, and the edge columns hold a sixteenth of bits 9 to 6.

The preamplifier's pair is two rows of 15 x 1.5 um fingers, each its own island with its source on the left, half of each device in each row and a dummy at each row end, in one n-well tied to ``tail``. Its loads are four 25 um segments each, interleaved in one block with a dummy at each end, and the bias chain is drawn from the same segments so that the ratio of the loads to the chain holds. The latch is mirrored about its horizontal axis, with its input pair as a cross quad of 6 x 1 um fingers and every net that crosses the axis run in pairs of equal length between guard lines. The trim's units are rows of three long devices in series under shared poly columns, its segments and bit 4 in pairs of rows about bit 3 on one centroid, with a dummy row at each end, its switches in a compact block above and its decoder of kit cells below. ``scripts/render_cdac_map.py`` draws the map from the placement in ``layout/cdac.py``, and ``scripts/render_layout.py`` renders each cell from its GDS.
