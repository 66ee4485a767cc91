alnus-sar datasheet
===================

alnus-sar is a 10-bit, 500 kS/s, fully differential charge-redistribution SAR ADC on SKY130 (sky130A, sky130_fd_sc_hd). It is the housekeeping converter of a power-management chip and digitises divided rail voltages, load currents and die temperature for the telemetry and fault loops, so its main figures are its untrimmed offset and its linearity. Full scale is 2.4 Vpp differential (each input 0 to 1.2 V around a 0.6 V common mode), one LSB is 2.34 mV, and one conversion takes 14 clocks of a 7 MHz clock.

The converter samples on the bottom plates of two binary-weighted arrays of cap_mim_m3_1 units. The top plates sit on VCM while the bottom plates track the inputs, and the opening of the top-plate switches is the sampling instant, so their charge injection does not depend on the signal. The two sides then switch complementarily, which keeps the top plates' common mode at 0.6 V through the conversion. A PMOS-input preamplifier with poly-resistor loads drives a PMOS-input StrongARM latch with a set-reset output, and a synchronous controller in SystemVerilog runs the search.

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
     - The model reaches 61.10 dB SNDR (ENOB 9.86) at the worst of 10 mismatch samples and three corners, on a full-scale 239.87 kHz tone.
   * - cap_mim_m3_1 units of 2.0 x 2.0 um (9.2 fF, 9.5 pF a side) instead of 0.5 fF fringe units
     - The unit is sized from the MIM mismatch that the kit's continuous models draw (0.47 % over the square root of the area in um2), so that the worst bit-weight error stays near a third of an LSB.
     - Worst bit-weight error of the drawn and extracted array is 0.192 LSB in 20 samples for one side driven from ideal sources, and 0.140 LSB through the plate drivers, against 0.35 LSB.
   * - A synchronous 7 MHz clock, 14 clocks a conversion, instead of asynchronous timing
     - A host chip's clock is at hand, and fixed half-clock windows make settling and decision time rows that a bench can hold at every corner.
     - The MSB step settles to 0.041 LSB or less at the top plate in half a clock (limit 0.25 LSB); a 1.2 mV decision takes at most 2.08 ns of the 71 ns half clock on the drawn comparator.
   * - A preamplifier ahead of the StrongARM latch
     - It divides the latch's offset by its gain (6.8 to 7.5) and keeps the latch's kickback off the array.
     - Comparator offset sigma 0.94 to 1.10 mV in 30 samples at the three corners on the drawn comparator, against 2.5 mV, and its nominal offset within 0.021 mV. The model's converter offset at its input is 0.71 to 0.87 mV sigma over 10 samples.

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
     - Analog inputs, 0 to 1.2 V each around a 0.6 V common mode, each behind the host's multiplexer
   * - ``clk``
     - input
     - 7 MHz conversion clock
   * - ``rst_n``
     - input
     - Asynchronous assertion, synchronous release. The converter tracks while it is low.
   * - ``data[9:0]``
     - output
     - Offset binary code, loaded at clock 0
   * - ``valid``
     - output
     - One clock high with each new code
   * - ``sampled``
     - output
     - Rises on clock 5's rising edge, once the input is held; the host switches its multiplexer on this edge

Inside the IP, ``sar_ctrl`` drives ``track_top``, ``track``, ``dac[9:0]`` and ``strobe`` into ``sar_analog``, which returns ``comp``.

Real-number model
-----------------

``model/sar_adc_model.sv`` is the converter for a chip's own simulations: the product's ``sar_ctrl`` around ``model/sar_analog_model.sv``, which holds each top plate's charge from the sampling instant and gets its voltage by a charge balance over the bit capacitors and the plate's parasitic. Its ports are ``clk``, ``rst_n``, ``data``, ``valid`` and ``sampled`` as above, with the inputs as the reals ``vinp`` and ``vinn``; the references are parameters. The parameter ``PARAMETERS`` names a text file of "name value" lines, which the ``model`` bench writes from its block simulations at each corner and sample (``model.params`` in its run folder):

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
     - The comparator's trip point in top_n - top_p and its rms noise, V, at its input
   * - ``injection_p``, ``injection_n``
     - Each top plate's step when the top switches open, V
   * - ``temperature_k``, ``seed``
     - Temperature for the arrays' kT/C noise, and the seed of the model's noise

The model stops on a missing, unknown or unreadable name. Setting ``noise`` and ``temperature_k`` to 0 makes it noiseless, as the controller's self-checking bench does.

Timing
------

The DAC changes on rising edges and the comparator is strobed on falling edges, so each bit has half a clock to settle and half a clock to be decided and captured. The strobe is the inverted clock through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), enabled while the controller converts, so the flow times its enable as a clock-gating check.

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

Results
-------

The table below is every row of ``signoff/adc.toml`` from the ``signoff run`` that ``.ci/run`` made on a clean clone of this design, at its fixed seeds; ``scripts/results_table.py`` generated it from that run's ``spec/values.csv``. Mismatch rows give the worst sample at each corner, or the sigma where the row says so. The capacitor array and the comparator (``preamp_bias``, ``preamp`` and ``strongarm``) are drawn layouts, extracted with capacitance only. The sample gates, plate drivers, top switches and kit buffers are schematics with estimated wire loads, so the tool calls the transistor rows "met on the schematic". The model's rows are simulated on the real-number model with its parameters from the same run's block simulations; those draw their mismatch in their own netlist order, so the model's samples are an ensemble of independent draws, not the chips that the transistor benches simulate at the same seeds. The controller's rows ("configured") come from Icarus and the OpenROAD flow.

The drawn array's own configuration, ``signoff/cdac.toml``, passes DRC in both decks and LVS, and its ``weights`` row gives 0.173, 0.157 and 0.192 LSB at tt, ss_cold and ff_hot. The drawn comparator's, ``signoff/comparator.toml``, passes DRC in both decks and LVS on its three cells, its ``decision`` row gives 1.57, 2.09 and 1.27 ns, and its ``offset_nominal`` row, the comparator's offset with no mismatch, gives +0.015, +0.021 and -0.009 mV against 0.1 mV either way. That nominal offset judges the layout's symmetry; the spread is the ``offset`` row.

.. include:: results_table.rst

Main figures
------------

Each figure below comes from the same run. The model's figures are the worst of the 10 mismatch samples at each corner (``model`` bench), except the offset, which is the sigma over them.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Converter offset at its input, sigma (model, 10 samples)
     - 0.76 mV
     - 0.71 mV
     - 0.87 mV
   * - Comparator offset, sigma (transistors, 30 samples, drawn comparator)
     - 0.98 mV
     - 0.94 mV
     - 1.10 mV
   * - Comparator offset with no mismatch (transistors, drawn comparator)
     - +0.015 mV
     - +0.021 mV
     - -0.009 mV
   * - SNDR, full-scale 239.87 kHz tone (model)
     - 61.32 dB
     - 61.39 dB
     - 61.10 dB
   * - ENOB (model)
     - 9.89
     - 9.90
     - 9.86
   * - Largest spur (model)
     - -80.0 dBc
     - -80.3 dBc
     - -79.9 dBc
   * - DNL, worst (model, endpoint line)
     - 0.25 LSB
     - 0.19 LSB
     - 0.31 LSB
   * - INL, worst (model, endpoint line)
     - 0.26 LSB
     - 0.19 LSB
     - 0.29 LSB
   * - Comparator noise, input-referred, estimated from .noise (transistors)
     - 0.060 mV
     - 0.051 mV
     - 0.072 mV

The converter's offset is the comparator's over the share of the residue that reaches it (0.85 to 0.92, ``alpha``), with the top switches' injection mismatch, which is under 6 uV. Ten samples give only a rough sigma. The comparator's 30 samples over alpha give about 1.10, 1.03 and 1.29 mV, over the plan's 1.2 mV target at ff_hot, while the model's 10 samples give 0.87 mV there; neither set is precise enough to show a change from the schematic comparator's 0.96 to 0.99 mV, and the foreground trim planned next is meant to remove it. The DNL and INL come from a ramp with 16 steps an LSB, so they are read in steps of 1/16 LSB. ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's noise is an estimate from ``.noise``, and the model adds it, with the array's kT/C noise, as seeded Gaussian noise.

The eight DC codes of ``convert`` are exact at every corner on transistors, and the model gives the same eight codes (``model_agreement``).

Power
-----

Power at tt, 1.8 V and 27 C, converting at 500 kS/s:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Source
     - Power
     - Run
   * - VDD (preamplifier and its bias, latch, plate drivers' predrivers, sample-gate and kit buffers)
     - 105.8 uW
     - ``convert`` at tt, transistors
   * - VREF
     - 13.2 uW
     - ``convert`` at tt, transistors
   * - VCM
     - 0.0002 uW
     - ``convert`` at tt, transistors
   * - Controller
     - 17.5 uW
     - ``flow``, the flow's power report at the typical corner with OpenSTA's default activity
   * - Total
     - 136.5 uW
     -

``power`` (119.0 uW against 500 uW) counts VDD, VREF and VCM; the controller is not in it, because d_cosim draws no current. With the worst ENOB at tt (9.89) the figure of merit P / (fs 2^ENOB) is 288 fJ per conversion step, against 12 fJ for the 8-bit source design at 1 V in 90 nm. Most of the difference is the preamplifier, whose 52 uA (about 93 uW) buys the low offset that the telemetry needs.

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
     - 3,053 um2
     - ``flow``: the core at 40 % utilisation, with 1,491 um2 of standard cells
   * - Comparator
     - 6,310 um2
     - The drawn cells' LVS figures: ``preamp`` 3,734 um2 (91.6 x 40.7 um), ``preamp_bias`` 1,738 um2 (32.0 x 54.3 um) and ``strongarm`` 839 um2 (40.3 x 20.8 um)
   * - Rest of the analog core
     - about 3,400 um2
     - An estimate for the blocks not drawn (sample gates, plate drivers, top switches and kit buffers): 2.6 times their 1,250 um2 of transistors with their junctions, and 159 um2 of kit buffers, from ``scripts/device_area.py`` on the schematics. 2.6 is what the drawn comparator took over its own device area of 2,407 um2.
   * - Total
     - about 44,400 um2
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

At the start of the conversion the bottom plates return to the inputs and the top switches pull the top plates back to VCM. They sit there until the sampling instant at 500 ns, jump apart by the sampled input and the MSB trial when ``track`` falls, and then step toward each other with each trial until they meet near 0.6 V. This conversion's input is the centre of code 180. The drawn array is one side, 1024 units of 2.0 x 2.0 um with the LSB and the terminating unit at the centre, met4 straps along the rows over the capacitors only and met2 bit lines under the bottom plates. Its map shows where each bit's units sit: every bit is point-symmetric about the centre, and the edge columns hold a sixteenth of bits 9 to 6.

The preamplifier's pair is two rows of 15 x 1.5 um fingers, each its own island with its source on the left, half of each device in each row and a dummy at each row end, in one n-well tied to ``tail``. Its loads are four 25 um segments each, interleaved in one block with a dummy at each end, and the bias chain is drawn from the same segments so that the ratio of the loads to the chain holds. The latch is mirrored about its horizontal axis, with its input pair as a cross quad of 6 x 1 um fingers and every net that crosses the axis run in pairs of equal length between guard lines. ``scripts/render_cdac_map.py`` draws the map from the placement in ``layout/cdac.py``, and ``scripts/render_layout.py`` renders each cell from its GDS.
