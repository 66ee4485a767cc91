Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below came with a failing case worked through the plan. The table keeps the case, its severity, the fix and the bench that now covers it. Bench names are those of ``signoff/adc.toml``; figures come from the runs that the README lists, on the schematic for the first two reviews, on the extracted array for the review of the first cut, and on the extracted array and comparator for the last review.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a mismatch sigma of 2.87 % for a 1.0 x 1.0 um MIM unit, the MSB's error sigma is 0.46 LSB, so most samples of the ``weights`` row miss 0.35 LSB.
     - Row fails
     - Unit of 4.0 x 4.0 um (35 fF, 0.70 %). The array grows to 36 pF a side, and the MSB driver, reference power, leakage limit and area follow. Finding 10 later brought the unit to 2.0 x 2.0 um.
     - ``weights``, 20 samples at three corners (0.035 LSB at worst). The kit's model draws less than the case assumed, 0.12 % for the 4.0 x 4.0 um unit.
   * - 2
     - The offset budget used the NMOS matching coefficient for a PMOS pair, and a standard pfet_01v8 pair needs about 1.26 V of source-gate voltage when slow and cold, which leaves no room for a tail at 1.71 V with a 0.6 V input.
     - Row fails
     - Preamplifier and latch input pairs of pfet_01v8_lvt with the pair's n-well on its common source, about 270 um2 a device.
     - ``offset``, 30 samples at three corners; ``preamp_bias`` prints ``tail_headroom_v``
   * - 3
     - A standard-VT sampling gate peaks at 54 kohm near 0.95 V when slow and cold, so bottom plates between 0.8 and 1.1 V don't track in 500 ns.
     - Codes fail
     - lvt transmission gates, each sized with its bit for the same time constant.
     - ``gate_resistance`` prints ``max_kohm`` and ``max_tau_ns`` at every corner; ``convert`` at ss_cold
   * - 4
     - The preamplifier's output common mode moves from about 0.32 V slow and cold to 0.56 V fast and hot. An NMOS-input StrongARM needs at least 0.85 V there.
     - Decision fails
     - PMOS-input StrongARM with outputs that reset low, and a NOR set-reset latch.
     - ``decide`` at every corner; ``preamp_bias`` prints ``out_cm_v``
   * - 5
     - ``strobe`` was never lowered after the last bit, so the latch entered the next MSB decision still holding bit 0.
     - Wrong code
     - ``strobe`` falls on clock 0's rising edge together with the capture of bit 0.
     - ``tests/test_controller.py`` through d_cosim; ``convert``
   * - 6
     - A standard pfet_01v8 passing VREF has 1.2 V of gate drive, under the 1.26 V it needs when slow and cold, so the MSB plate would not settle.
     - Settling fails
     - The plate drivers' PMOS to VREF is pfet_01v8_lvt.
     - ``settle`` at ss_cold, and the planted fault that puts a standard-VT device back
   * - 7
     - A full-scale tone passes code 1023, and a 1 LSB offset clips one peak, adding about 0.6 mV rms.
     - Margin
     - The SNDR budget carries the clipping term; the tone stays at full scale.
     - ``sndr``, 10 samples at three corners on the real-number model with the tone at full scale: worst 60.69, 60.71 and 60.47 dB at tt, ss_cold and ff_hot (``signoff run signoff/adc.toml``)
   * - 8
     - The mismatch rows, ``convert`` and two extractions come to about 150 CPU minutes, more than planned.
     - Margin
     - ``convert`` is the longest bench and starts first; ``.ci/run`` prints its own elapsed time.
     - ``.ci/run``
   * - 9
     - A long-channel top switch has about 8 kohm when slow and cold. With 36 pF a side a full-scale differential step then leaves about 100 LSB after 500 ns of tracking.
     - Codes fail
     - Tracking budget of (1 kohm + R_sample + R_top) x 36 pF under 54 ns, so the top switch is under 0.45 kohm. The converter tracks during reset. With the 2.0 um unit of finding 10 the same budget over 9.5 pF lets the top switch shrink to W/L 13, about 1.2 kohm when slow and cold.
     - ``convert``, one run from reset with every conversion after a full-scale step

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A host that switches its input multiplexer on ``valid`` sees it at clock 1 or, through a register, at clock 2. The next conversion then tracks for 357 or 214 ns instead of 500 ns, which leaves 1.4 or 19 LSB of a full-scale step in the first reading of each channel.
     - Codes fail
     - The controller has a ``sampled`` output that rises on clock 5's rising edge, once the input is held, and the host switches its multiplexer on that edge. ``convert`` steps its inputs one clock after ``sampled`` rises.
     - Row ``input_still`` (at least 500 ns) from ``convert`` at every corner; ``tests/test_controller.py`` checks when ``sampled`` rises and falls

Review of the first cut
-----------------------

The first cut met every row at all three corners. The review then read its netlists, benches, controller, configuration and waveforms, ran ``convert`` off the code centres and at four crossings of supply and temperature, and read the revised plan (smaller unit, layout, model and flow) for faults between the parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The 4.0 x 4.0 um unit was sized from the kit's older discrete MIM model. The continuous models that ``signoff`` loads draw 0.47 % over the square root of the area, so the array was four times larger than its matching needs (36 pF a side), with the reference power, area and input load to match.
     - Margin: area, power, input load
     - Unit of 2.0 x 2.0 um, 9.5 pF a side. Sample gates, plate drivers, the top switch and the comparator benches' stand-ins follow the new array.
     - ``weights`` on the extracted array, worst of 20 samples: 0.122, 0.108 and 0.140 LSB at tt, ss_cold and ff_hot through the plate drivers (``signoff run signoff/adc.toml``), 0.173, 0.157 and 0.192 LSB for one side driven from ideal sources (``signoff run signoff/cdac.toml``)
   * - 11
     - When ``track`` falls, the sample gates' edges kick the floating bottom plates before the drivers take them, and a top plate dipped to -0.2 V for about 2 ns. Below about -0.3 V the top switch's junction and its NMOS in reverse conduct.
     - Margin now, codes at risk
     - ``convert`` prints the lowest and highest top-plate voltage of its run from the first clock edge. The lowest comes on the overloaded first trial, not from the sample gates' kick (about 0.15 V at ss_cold): in the conversion 24 codes from the bottom of the range the N top plate falls from 0.74 V toward its final 0.063 V, passes it by 0.24 V to -0.177 V at ss_cold, and is back above -0.1 V within 6 ns. ``top_reverse`` prints the top switch's current with its top plate below ground: 0.11 and 2.3 pA at -0.1 and -0.22 V at ss_cold, 2.2 and 8.6 pA at -0.06 and -0.1 V at tt, 0.34 nA at -0.06 V at ff_hot. At each corner's own excursion that is at most about 2e-18 C over the 6 ns, against 1.1 fC for 0.1 LSB, so the circuit is left as it is.
     - ``convert`` at three corners (``signoff run signoff/adc.toml``): lowest -0.086, -0.177 and -0.017 V, highest 1.124, 1.230 and 1.141 V at tt, ss_cold and ff_hot; every code exact
   * - 12
     - The product is judged by its offset at the converter's input, but only the comparator's was measured. The comparator sees alpha of the residue, so its offset grows by 1/alpha there, and the top switches' injection mismatch adds to it. ``settle`` divided the top plate's error by the input LSB.
     - Margin; the main figure unmeasured
     - ``alpha`` prints the comparator's share of the residue, ``injection`` the top switches' step referred to the input with its sigma as a project row, and ``settle`` states its error in LSB at the top plate. The latch's input pair grew from 8 to 48 um2 a device, which brought the comparator from 1.07 to 1.20 mV down to 0.96 to 0.99 mV.
     - ``alpha``, ``injection`` (30 samples) and ``offset`` (30 samples) at three corners: alpha 0.902, 0.928 and 0.865, injection sigma 4.4, 3.3 and 5.6 uV, comparator offset sigma 0.964, 0.983 and 0.988 mV at tt, ss_cold and ff_hot, so 1.07, 1.06 and 1.14 mV at the converter's input against the 1.2 mV target (``signoff run signoff/adc.toml`` and ``signoff sim signoff/adc.toml alpha``; comparator on the schematic, array extracted). The model bench measures the converter's offset from its transfer: sigma 0.92, 0.93 and 1.06 mV over 10 samples at tt, ss_cold and ff_hot, or about 1.08, 1.07 and 1.15 mV for the comparator's 30 samples over the model's gain (``signoff run signoff/adc.toml``, ``model`` bench).
   * - 13
     - ``strobe = converting & ~clk`` is logic on the clock path; the flow's slack says nothing about it unless it is a clock-gating cell or a declared generated clock.
     - Margin: timing unproven
     - ``strobe`` is the inverted clock through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1) with ``converting`` as its enable, so the enable is timed as a clock-gating check and the strobe's edges as clock edges to an output port.
     - ``flow``: no violation and positive setup and hold slack at the slow and fast corners with a 5 % derate; worst setup and hold slack 1.326 and 0.436 ns slow, 2.282 and 0.145 ns fast, on output and reset paths. On the routed controller of that run, with the slow corner's Liberty, parasitics and derate, the clock gate's enable has 70.2 ns of setup and 72.1 ns of hold slack (``report_checks -to strobe_gate/GATE`` in OpenROAD). The reset test and the logic bench cover the strobe in Icarus, and ``convert`` through d_cosim.
   * - 14
     - With met4 over the row gaps and met2 bit lines under them, each crossing couples a few aF from a bit line to the top plate, by length and not by units, which leaves the MSB about 0.4 LSB short on the extracted array.
     - Row fails
     - No bit line under top-plate metal: met4 straps along the rows over the capm only, met2 bit lines along the columns under the bottom plates. ``layout/cdac.py`` prints each line's area under top-plate metal, zero for every line.
     - ``make gds`` prints 0.000 um2 under top-plate metal for every bit line and bus. ``weights`` on the extracted array: 0.091, 0.076 and 0.110 LSB with no mismatch at tt, ss_cold and ff_hot, worst of 20 samples 0.173, 0.157 and 0.192 LSB (``signoff/cdac.toml``). With straps widened to 3 um, which put 85 um2 of the MSB's line under met4, the error with no mismatch moved only from 0.144 to 0.125 LSB, because in this arrangement a line's length follows its bit's unit count; ``weights`` would not catch such a slip, so the planted layout fault is one that LVS catches (the terminating unit wired to the LSB's line).
   * - 15
     - Magic's rules keep via2 0.1 um from capm, so a bottom plate can't be reached from below inside its margin, and a met3 tab then comes too near the next capm at a 3.48 um pitch.
     - Row fails (drc)
     - A met3 tab into the row gap, where no met4 runs, and a pitch of 3.75 um across the rows and 3.5 um along them.
     - ``signoff/cdac.toml`` drc, zero errors in both decks
   * - 16
     - A full-scale tone clips one peak by the converter's offset plus the last code; at 1.7 mV sigma SNDR falls to about 57.5 dB against its 58.5 dB budget.
     - Margin
     - The converter's offset target of 1.2 mV sigma. The model bench refers the comparator's offset and noise through the array's attenuation and clips the full-scale tone by the converter's own offset.
     - ``sndr``, 10 samples at three corners: worst 60.47 dB at ff_hot against 56 dB, with a converter offset sigma of 0.92, 0.93 and 1.06 mV at tt, ss_cold and ff_hot over the 10 samples. The planted preamplifier fault, 12 to 20 mV of offset at the comparator, takes it to 45.9 to 51.9 dB.

Sample gates and plate drivers hold no accuracy of their own. The converter samples on the bottom plates and the top switches open first, so the charge that sets the code is fixed on the top plates at that instant: a sample gate's resistance, injection or mismatch afterwards moves only floating bottom plates, which the drivers then take to VREF or ground. A plate driver's resistance sets only how fast its plate settles, and its mismatch changes a time constant, not a final value. ``settle`` leaves 0.0015, 0.042 and 0.0014 LSB at the top plate half a clock after the bit-deciding step at tt, ss_cold and ff_hot, against 0.25 LSB (``signoff run signoff/adc.toml``).

Review of the plan beyond the specification
-------------------------------------------

With the specification built, the plan's next steps (the comparator drawn, an offset trim, a power-down mode and a reference buffer) were reviewed against the built netlists, the controller and the measured figures, and the built specification itself was reviewed with inputs that no bench of the project uses. Findings 17 to 20 bear on modes that are not built yet, so their benches do not exist yet; each stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With ``pd`` wired straight to the core, a ``pd`` raised just after clock 5 removes the preamplifier's bias while the controller goes on deciding bits 7 to 0 with the latch alone on two equal inputs. ``data`` is then off by up to 255 LSB and ``valid`` still pulses, and the same edge during a calibration leaves a wrong trim code marked as calibrated.
     - Wrong code
     - ``pd`` goes to the controller only. Its ``power_down`` output to the core is set once the conversion in progress is done and cleared on the synchronised fall of ``pd``, which starts a fresh conversion with its whole tracking time.
     - Not built yet: the logic bench with ``pd`` raised at every clock of a conversion and of a calibration, and a transistor bench from power-down to the first code.
   * - 18
     - A trim search with ``track`` high lets the bottom plates follow the inputs, so a full-scale 240 kHz tone pushes 8.6 uA a side through the top switches and shows the comparator 8.6 mV at tt and 21 mV at ss_cold, beyond the trim's range. The model, which holds the charge of the last sampling instant, cannot show it.
     - Wrong trim
     - During the search ``track`` is low with the plates at the start code and ``track_top`` is high, so nothing moves and both top plates sit on VCM. The model holds its top plates at VCM while ``track_top`` is high.
     - The controller's calibration holds ``track`` low and ``track_top`` high (logic bench, which checks the plates and the strobes through every calibration), and the model holds its top plates at VCM while ``track_top`` is high. ``make trim-tone``, outside CI because it takes about 12 CPU minutes a corner, calibrates the whole converter with still inputs and again with a full-scale 240 kHz tone at the inputs, nominal, at every corner; its results are in ``trim_tone.rst``.
   * - 19
     - A trim current that follows the tail weighs 1 / (gm/Id) of the pair: 0.069, 0.056 and 0.093 at tt, ss_cold and ff_hot. Seven bits cannot give both a 0.1 mV step and a 5 mV range at every corner, and a code found at 27 C leaves about 0.5 mV of a 2 mV offset at 105 C.
     - Range not covered; drift unmeasured
     - An 8-bit code. The model trims at 27 C and converts at -40 and 105 C, and the datasheet gives the drift and asks the host to calibrate again after a change of die temperature.
     - An 8-bit trim whose units' diode is short, so that the step follows the pair's gm/Id: the ``trim`` bench's rows at 10 samples and three corners give a largest step of 0.077 mV or less and a range of 5.69 mV or more each way, and a comparator within 0.077 mV of zero after one calibration through the controller (``signoff run signoff/adc.toml``, extracted trim). The model's drift at tt over 10 samples: a code found at 27 C leaves up to 0.15 mV at the converter's input at -40 or 105 C.
   * - 20
     - The controller must keep running to see ``pd`` fall, and d_cosim draws nothing in a transient. At about 0.041 pJ of clock energy a flip-flop a cycle in the kit's typical Liberty, 30 flip-flops at 7 MHz draw about 10 uW, ten times the idle target, and no bench sees it.
     - Target unmeasurable
     - The controller gates its own clock in power-down with the kit's clock-gating cell, leaving only the synchroniser of ``pd`` clocked. The idle power is the core's current from a transient plus the controller's power from the flow at power-down activity.
     - Not built yet: an idle bench (transient) and the flow's power report at power-down activity.
   * - 21
     - The drawn comparator cannot be judged by its offset sigma. The extracted netlist is flat and renamed, so every device draws new numbers at the same seed, and a 30-sample sigma has a standard error of about 13 %: a layout that changes nothing exceeds 1.0 mV about four times in ten, and a poor one can pass.
     - Untestable
     - The layout is judged by the nominal offset of the extracted comparator, which only a symmetric layout keeps near zero. The spread stays held by the ``offset`` row and by the converter's offset from the model.
     - Project row ``offset_nominal`` of ``signoff/comparator.toml``, within 0.1 mV either way at every corner on the extracted comparator: +0.015, +0.021 and -0.009 mV at tt, ss_cold and ff_hot. The planted layout fault, the ground shield beside the latch's ``outn`` riser placed one pitch too far out, moves it to 0.21 to 0.41 mV, and the row catches it (``signoff run signoff/comparator.toml``). The spread is the ``offset`` row of ``signoff/adc.toml`` on the same extracted cells.
   * - 22
     - One seed draws its mismatch in the netlist's order, so ``offset`` (the comparator after two stand-in arrays), the model's block runs and ``convert`` (the comparator after both sides, the top switches and the buffers) draw different numbers for the same device. Sample 3's comparator offset at tt is -1.61 mV in ``offset`` and +1.36 mV once the comparator comes first. On inputs near transitions the model and the transistors differed by up to 2 LSB at tt over four samples.
     - Wrong claim if made
     - The model's samples are an ensemble of independent draws, and the README and the datasheet claim no sample-by-sample agreement. The ``model_agreement`` row compares the nominal model with the nominal transistors, and the mismatch rows stay statistical.
     - A note in the design notes; the README and the datasheet
