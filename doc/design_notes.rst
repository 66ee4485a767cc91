Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs with ``signoff sim`` at the corner named, or from hand runs of single devices where the entry says so.

Capacitor DAC
-------------

Top-plate switch too weak when slow and cold
   The plan's W/L of about 22 (W 4 um, L 0.15 um) gave 520 ohm at ss_cold, over the 0.45 kohm that tracking allows. W is now 8 um (W/L 53), 261 ohm at ss_cold, with leakage near 20 pA at ff_hot.

No model for a short lvt PMOS
   A sample gate drawn with pfet_01v8_lvt at L 0.15 um stopped ngspice with "could not find a valid modelname", because the kit bins that device from L 0.35 um. Every lvt PMOS is now 0.35 um long.

Small sample gates over 1 ns
   With the first width floor, the 4-unit gate reached 1.007 ns at ss_cold. The widths are now 0.3 um (NMOS) and 1.2 um (PMOS) a unit with a 4 um PMOS floor, and the worst gate is 0.81 ns (``gate_resistance``, ss_cold).

Plate driver turn-on delay too long
   The first break-before-make delay took 7.6 ns at tt out of the bit's 71 ns. The two delay inverters are now 2 um and 1 um long, 2.3 ns at tt and 2.8 ns at ss_cold.

Top plates drift while the preamplifier is overloaded
   An MSB step that leaves a full-scale difference on the top plates moved them by about 5 mV (2 LSB at tt, 6 LSB at ff_hot) between half a clock and 900 ns. The on device of the input pair sits in deep triode there, and its gate-channel capacitance (3.4 pF) relaxes through the 23 kohm load with a time constant near 80 ns. The decision in that state has hundreds of millivolts of margin, so the error cannot change a bit, and the charge returns once the pair leaves overload. ``settle`` therefore measures the step that decides a bit: the MSB plate swings the full 1.2 V from an overloaded trial back to half an LSB from the threshold, so the pair's recovery is inside the figure (0.0005 LSB at tt). ``convert`` decodes every code exactly at tt and ss_cold with the same preamplifier.

MIM mismatch smaller than planned
   The plan sized the unit from 2.8 % over sqrt(W L). The kit's model draws ``sw_mm_cmim`` = 4.7e-3 over sqrt(W L) (W and L in um), which is 0.12 % for the 4.0 x 4.0 um unit, so ``weights`` showed 0.035 LSB as its worst of 20 samples against 0.35 LSB. After the design review the unit is 2.0 x 2.0 um (9.5 pF a side), and the sample gates, plate drivers, top switch and the comparator benches' top-plate stand-ins follow it.

Edge columns heavier than inner ones
   On the first drawn array the side dummies' met3 on ``top`` lies 1.22 um from the edge columns' plates, so an edge unit adds 0.72 to 0.74 fF of wiring capacitance to the top plate beside its own capacitor, where an inner one adds 0.60 fF. The two edge columns held 16 units each of bits 9 and 8 and nothing else, which left bit 8 at +0.144 LSB and bit 7 at -0.120 LSB with no mismatch at tt (``signoff sim signoff/cdac.toml weights --samples 0``, extracted). A wider gap to the dummies helped little (2 um: +0.060 and -0.080 LSB; 5 um: +0.027 and -0.064 LSB) and costs area. ``layout/cdac.py`` now trades units between the edge columns and the inner columns, keeping each bit point-symmetric, so that bits 9 to 6 each have a sixteenth of their units at the edge and the extra coupling scales their weights alike; bit 5 has four edge units and the lower bits none. Trading the last pair with the centre column's bit 4 instead (two edge units each for bits 5 and 4) brought bit 5 from +0.091 to +0.022 LSB but left bit 8 at -0.098 LSB and put 2 to 9 um2 of three bit lines under top-plate metal, so the script keeps the first arrangement. The worst error with no mismatch fell to 0.091, 0.076 and 0.110 LSB at tt, ss_cold and ff_hot, and the worst of 20 samples from 0.186, 0.161 and 0.218 LSB to 0.173, 0.157 and 0.192 LSB (``signoff run signoff/cdac.toml``, extracted).

Top-plate excursion read before the first clock edge
   The first ``top_min_v`` of ``convert`` came from the start of the run, before the first clock edge: the controller's outputs rise there from an operating point solved with them low, which leaves the top plates floating near ground for a moment. ``convert`` now measures the top plates from the first clock edge on.

One corner a call for the array's own bench
   ``signoff sim signoff/cdac.toml weights --corner tt,ss_cold,ff_hot`` stops with an error: the deck drives the plates from ideal sources and does not use ``{vdd}``, and the locked ``weights`` row of the array has no reason for its corners. The bench runs one corner a call while designing; ``signoff run`` runs every corner of the project's ``weights_corners`` row.

Comparator
----------

Input pair too long for its gain
   The plan's pair of W 90 um and L 3 um reached only about 9.5 of gm/Id at 25 uA, so a gain of 8 would have needed an output common mode of 0.85 V. The pair is now W 270 um and L 1.5 um (405 um2 a device, gm/Id near 16), which also gives 0.54 mV of threshold mismatch with the kit's 10.89 mV um for pfet_01v8_lvt.

Output common mode too high when fast and hot
   The pair's source-gate voltage is only about 0.29 V at ff_hot, so its common source sits near 0.87 V. An output common mode of 0.75 V there put the pair in triode with a gain of 3.3. The bias chain is now five load units, which sets the output common mode to half of VDD minus the mirror's source-gate voltage (0.40 V at ss_cold, 0.63 V at ff_hot) and the gain to 6.8 to 7.5 instead of 8. The latch's input pair grew from 4 to 8 um2 a device to keep its share of the offset.

Offset at the converter over the plan's target (attempt 1)
   The plan's target is 1.2 mV sigma at the converter's input, which it put at about 0.85 mV at the comparator with an attenuation of 0.71 to 0.79. The first cut's latch pair of 8 um2 a device left 3.9 mV of threshold mismatch a device, about 0.8 mV at the comparator's input over the preamplifier's gain near 7, and the comparator's offset was 1.07 to 1.20 mV. The latch pair is now 48 um2 a device (W 48 um, L 1 um), about 0.3 mV over the gain, and ``offset`` gives 0.964, 0.983 and 0.988 mV at tt, ss_cold and ff_hot (30 samples, ``signoff run signoff/adc.toml``, schematic comparator on the extracted array). That is still over 0.85 mV, but ``alpha`` measures 0.902, 0.928 and 0.865, more than the plan assumed: the plan took the preamplifier's gate capacitance in strong inversion (2.3 pF), while the measured attenuation puts the whole load on each top plate at 0.7 to 1.5 pF. The converter's offset sigma, the comparator's over alpha with the top switches' injection (under 6 uV), is 1.07, 1.06 and 1.14 mV, under the 1.2 mV target, so no second attempt was made. The decision time stays at 0.76 to 1.11 ns.

Standard-VT bias diode
   A pfet_01v8 diode of W 4 um and L 2 um needed 1.43 V of source-gate voltage at 12 uA at tt, which left 0.37 V across the bias resistors. The diode and the tail are now lvt.

Trip point that followed the time step
   The latch decides within 0.3 ns of the strobe, and a 0.1 ns maximum step moved the offset search's trip point by up to 0.5 mV. ``offset`` and ``decide`` ran with a 0.019 ns maximum step, which held the result within 0.01 mV of a 0.005 ns run on the samples then tried; ``offset`` has since moved to a tighter tolerance (below), and ``decide`` keeps the step. A step that divides an edge or the stop time exactly (0.02 ns against 142.9 ns) stopped ngspice with "timestep too small", which 0.019 ns avoids.

ngspice control-block traps in the offset search
   Inside ``let`` and ``if``, ``<`` and ``>`` are read as redirection, so the search compares with ``lt`` and ``gt``. Vectors made with ``let`` are lost at each new ``tran`` plot, so the bisection keeps its state in ``set`` variables.

Trip point that followed the tolerance
   ``offset`` searched with a 0.019 ns maximum step and ngspice's default tolerance. Runs of the same sample with other settings showed that the trip point still moved by 30 to 70 uV with the step: sample 3 at tt gave 0.906 mV with a 0.01 ns first step, 0.980 mV with a 1 ns first step and 0.974 mV with 0.005 ns steps. A relative tolerance of 1e-4 with steps of up to 1 ns gave 0.974, -0.284 and 0.607 mV on samples 3, 14 and 10, the 0.005 ns figures within the bisection's 6 uV, at a fifth of the time. ``offset``, ``trim_offset`` and the calibration deck now run that way. Fine breakpoints only around the strobe did not serve: with 1 ns steps elsewhere they left sample 16 at -2.68 mV against -2.57 mV.


Comparator layout
-----------------

Figures in this section come from ``signoff sim`` on the extracted cells at the corner named, in scratch configurations that drew one cell at a time while the others stayed schematic, unless the entry names ``signoff run signoff/comparator.toml``, in which every cell of the comparator is drawn.

Load segments raise the common mode
   Each 100 um load is drawn as four 25 um segments of res_high_po so that the two loads share one centroid. The kit's model gives every segment its own head resistance, about 222 ohm, so a drawn load is about 3.6 % above one 100 um resistor, and with the schematic bias the output common mode and the gain rose from 0.520 V and 7.46 to 0.537 V and 7.69 at tt. The bias chain is now drawn from the same 25 um segments, four a resistor, so that the ratio of the loads to the chain holds. With the drawn bias the preamplifier gives 0.521 V and 7.51 at tt (``preamp_bias``).

Split diode fingers change the mirror
   The bias diode drawn as two 4 um fingers passed LVS, but the output common mode fell to 0.499 V and the gain to 7.26 at tt. At the drawn source-gate voltage of 0.755 V two 4 um fingers carry 5.2 % more current than one 8 um finger (the narrow-width effect), while the tail's two 20 um fingers behave as its single 40 um device, so the mirror's ratio fell from 5.26 to 4.99 (single devices in a hand-written ngspice deck). The diode is now one 8 um finger between dummies, as in the schematic.

Dummy kept by LVS
   A dummy finger whose strips sat on two nets (bias and vdd) is not a shorted device, so LVS kept it and failed. Every dummy now has all its terminals on one net (tail in the pair, bias or vdd beside the diode), and LVS drops it.

Output wiring of the preamplifier
   With met1 straps over the full length of each 15 um finger, ``outp`` and ``outn`` carried about 80 fF of wiring each, over the 50 fF that the preamplifier's recovery within the half clock allows. The source and drain strips are now li, with met1 only at their channel end, which leaves 45.95 and 45.78 fF on ``outp`` and ``outn`` (``signoff extract``). The strips add roughly 20 ohm a device, equal on both sides.

First latch offset from wiring asymmetry
   The first drawn latch gave +0.235 mV of nominal offset at tt, over the 0.1 mV that the project row allows. A copy of its extracted netlist with every mirrored pair of capacitors averaged gave -0.009 mV, as the schematic does, so the whole residue was capacitance asymmetry. Added capacitors on the schematic put the sensitivity at -1.17 mV a femtofarad on ``xp``, -0.77 mV on the latch's ``outn`` and +0.067 mV on ``inp`` (tt). The ``inn`` riser ran beside the left dummy's tail straps, 1.0 fF more to ``tail`` than ``inp`` had, which alone was worth +0.30 mV. The input risers now run between vdd guards, the latch's cross links and the set-reset nets run the full height between ground shields, all four set-reset buses have one length, and the right dummy's drain strap mirrors the tail spine beside the ``xn`` joiner. The nominal offset is now +0.015, +0.021 and -0.009 mV at tt, ss_cold and ff_hot (``signoff run signoff/comparator.toml``).

Riser spacing on met3
   Risers 0.6 um apart failed m3.2 in both decks, because their 0.33 um via2 pads came 0.285 um from the next line. The pitch is now 0.65 um.

Straps that stopped short of the diffusion
   When the latch moved to the shared finger row, its wires still ended at the diffusion edge while the row's met1 straps stop at their contacts, about 0.15 um inside. LVS then saw 16 separate input devices, each on a drain net of its own, and DRC found m1.2 gaps. The latch's rows now extend every full strap to the diffusion edge.

Decision time with the drawn latch
   ``decide`` rose from 0.90, 1.11 and 0.76 ns on the schematic to 1.57, 2.09 and 1.27 ns at tt, ss_cold and ff_hot (``signoff run signoff/comparator.toml``), against 30 ns. Most of it is the wiring on the latch's ``xp`` and ``xn``. Shortening the input pair's met1 drain straps to their channel end took ``xp`` from 21.2 to 15.6 fF, and the two nodes now differ by under 0.01 fF. The preamplifier's recovery is inside this figure, because the 1.2 mV input follows a full-scale opposite one.

Margin that the layout took
   With every cell of the comparator drawn (``signoff run signoff/adc.toml``), the comparator's offset sigma over 30 samples is 0.983, 0.944 and 1.098 mV at tt, ss_cold and ff_hot against 0.964, 0.983 and 0.988 mV on the schematic. The extracted devices draw new numbers, about 13 % is the standard error of such a sigma, and the fingers keep each device's gate area, so this is not read as a change in the spread. ``alpha`` fell by about 1 % (0.891, 0.919 and 0.854) with the wiring on the pair's gates, so the comparator's sigma over alpha is 1.10, 1.03 and 1.29 mV at the converter's input, over the 1.2 mV target at ff_hot; the model's own 10 samples give 0.76, 0.71 and 0.87 mV. ``settle`` moved from 0.0015 to 0.0027 LSB at tt and stays at 0.041 LSB at ss_cold against 0.25 LSB, and ``decide`` is in the entry above. No row lost its margin, and the offset target is left to the trim.

Load noise share no longer printed
   ``noise`` printed the loads' share of the comparator's noise, read from the resistors' instance names. The extracted preamplifier is flat and renamed by Magic, so those names are gone, and the bench now prints only the total. A run of the same deck with every device's total kept (``noise`` at tt on the extracted comparator, run by hand in ngspice) showed each of the eight load segments at about 59 uV rms at the output, about 0.022 mV at the input in all, so the poly resistors do make noise in ``.noise``. The total fell from 0.070 to 0.060 mV at tt (``signoff run signoff/adc.toml``), mostly because the outputs' 46 fF of wiring narrows the noise bandwidth.

Offset trim
-----------

Figures in this section come from ``trim_offset`` and the comparator's benches on the extracted comparator cells, with the trim as a schematic until its layout is named, from ``signoff sim`` at the corner given.

Trim unit outside the model's bins
   The first trim unit, pfet_01v8 of W 0.42 um and L 26 um, stopped ngspice with "could not find a valid modelname", because the kit bins that device only up to L 20 um. At W 0.42 um (and 0.45 um) with L 20 um, and at W 1 um with L 8 or 20 um, the ss corner's bin has a negative Pclm, which stops a hand run with "Fatal: Pclm = -0.00102272 is not positive"; signoff's runs skip that check (``ng_nomodcheck``) and would have gone on with it. A unit is now three devices of L 12 um in series, whose bin passes at every corner.

Trip point at the middle code when fast and hot
   The first cut's trim moved the comparator's nominal trip point at code 128 from -0.009 to -0.37 mV at ff_hot. The latch's kickback lifts the preamplifier's outputs by 0.25 to 0.33 V, which pushed the steering switches, gated to ground, into triode, so each source node shared its charge with the output it fed: 3.9 fF on ``outp`` and 9.9 fF on ``outn`` at code 128 at ff_hot (2.1 and 2.6 fF at tt). 2 fF added to ``outp`` alone moved the trip point by +0.117 mV. The selects now swing between ``vdd`` and the units' gate instead of ground, so a switch stays saturated and hides its source node from the kickback. lvt switches still left 0.04 mV, because their source nodes sat only about 50 mV above ``outp``. The trip point at code 128 is now +0.015, +0.021 and -0.015 mV at tt, ss_cold and ff_hot.

Weights read through the preamplifier's compression
   The first ``trim_offset`` read each weight as the output at a far code over the gain at the middle code. Codes 54 mV apart in output at ff_hot compress the preamplifier, so that reading put the middle carry's step at 0.161 mV where the trip points moved by 0.085 mV. Each code's trip point is now found with the outputs balanced, by two Newton steps on the input.

Series stacks weaker than their count
   Two units of L 18 um in series carried 2.8 % less than half a unit at ff_hot, and eight in series 6 % less than an eighth, which left bit 0 weak and gave +0.22 of a step of DNL. With units that are themselves stacks of three, every stack is within 1.5 % of its count.

Step spread over the corners
   A trim current that follows the bias current weighs 1 / (gm/Id) of the pair, and the first cut's LSB was 1.38 times larger at ff_hot than at ss_cold, which left little room between the 0.1 mV step and the 5 mV range. The units' diode is now six short fingers (W 0.42 um, L 2 um) at the units' current density. Its ratio to the long units falls with temperature as the pair's gm/Id does, and the LSB now varies by about 9 % over the corners.

Middle carry of a binary trim
   With 8 steps a unit and every bit binary, the middle carry sums the errors of all 255 steps' units, about 0.3 of a step sigma. Bits 7 to 5 are now a thermometer of seven segments of four units, decoded by kit cells, which halves the error at the worst carry to about 0.15 of a step sigma. Segmenting only bits 7 and 6 left a negative step (-0.009 mV) at ss_cold in 10 samples.

Well ties too far apart
   With L 18 um devices the middle of each diffusion was more than 15 um from an n-tap, which Magic's LU.3 rule flags. Devices of L 12 um with taps on both sides pass.

Coupling between the outputs
   With one switch pair a slice, stacked along the array, ``outp`` and ``outn`` carried 11 to 13 fF of wiring each, 4.45 fF of it between them. The switches are now a compact block of two rows above the array, with 3.9 fF on each output.

Slow gate of the units
   The first cut's diode of four long units left the units' gate (6.9 pF) with a 1.23 us time constant. The short diode at 7.4 uA brings it to about 200 ns (a -5 mV step of ``bias``: 63 % at 203, 219 and 189 ns at tt, ss_cold and ff_hot). A gate pulled to ``vdd`` would come back slew-limited in about 750 ns, so power-down should hold this node rather than let it collapse.

Calibration decided off the tolerance
   The calibration deck first ran at ngspice's default tolerance. At ff_hot over 5 samples one trimmed offset came out -0.143 mV, against -0.052 to +0.058 mV with the same samples at a relative tolerance of 1e-4, where the residue is searched: the comparator decided some trials on the wrong side of a trip point that the tighter run placed within a step. The deck now runs at 1e-4, which costs about 1.6 times the CPU.

CI over its CPU budget with the trim
   The first clean-clone run with the drawn trim ended SIGNOFF PASS on all three configurations but took 230 minutes of user CPU against about 140. The trim's 265 devices weigh on every run that holds the comparator: a calibration took 70 s alone and 143 s a run in CI, ``convert`` 958 s, the model 76 s and ``offset`` 20 s. Two causes were mended. With eight simulations at once each run took 1.4 to 1.9 times its CPU time alone (8 copies of ``trim_offset`` side by side: 10.7 s each against 7.4 s alone, 8.8 s with 4), so ``.ci/run`` now runs at most four at once. And ngspice's KLU solver takes the calibration from 70 to 48 s and ``trim_offset`` from 10.8 to 8.5 s alone, with the same trip points and codes, and ``convert`` at tt ran in 427 s alone with it, with the same power to 0.003 uW, so the converter's and the comparator's configurations now use it (``noise`` keeps sparse for its ``.noise``). The planted faults of the preamplifier and of the calibration also aim at rows with no mismatch, which saves 27 runs of the model. Bypassing latent devices (``bypass=1``) would have saved more, but it moved a trip point by one step of the bisection, so it is not used.

Controller
----------

Wrong state at time zero in d_cosim
   Verilator starts every register at zero and sees no reset edge at time zero, so before the first clock edge ``track`` was low and ``strobe`` high. Every flip-flop now resets to zero, with ``track`` and the MSB of ``dac`` stored inverted, so the model starts in its reset state.

vlnggen output name and status
   From SystemVerilog sources ngspice's ``vlnggen`` writes a library named ``.so``, and it exits with status 0 when Verilator fails. The Makefile deletes the old library, checks that a new one was made and renames it.

Missing library passes silently
   ngspice exits with status 0 when ``d_cosim`` can't load its library, and the outputs stay low. ``tests/test_controller.py`` fails on any error line in the log and on a missing waveform file.

Strobe held through a reset in the low clock phase
   With the strobe made by the kit's clock gate, the gate's latch holds its enable while the clock is low. A reset asserted in that phase therefore leaves ``strobe`` high until the next rising edge, where the plain AND gate of the first cut dropped it at once. The comparator acts only on the rising edge of ``strobe``, so the extra time in evaluation is harmless. The reset test holds ``strobe`` to a known level from 20 ns after the next rising edge, and every other output from 20 ns after the assertion.

Delay cells at the ports
   The flow's port buffering put slow delay cells (clkdlybuf4s15_1) on every port. The setup slack stayed positive, but the cells cost about 120 um2. ``BUFFER_PORTS_ARGS`` now asks for buf_2.

Random stimulus that never moved
   In Icarus a ``$dist_uniform(seed, ...)`` written inside a task's argument list does not advance its seed, so the first version of the logic bench converted the same "random" input 1000 times. The draw now goes through a variable, and the bench fails when its random inputs don't spread across their span.

Output vector wider than 32 bits in d_cosim
   With ``cal``, ``calibrated`` and ``trim`` the controller's output vector grew to 34 bits. ngspice's d_cosim reads each output bit through a 32-bit shift, so bits 32 and 33 carried garbage: ``track`` and ``track_top`` came out wrong and every code read 3. The wrapper now has two output vectors of 17 bits. Verilator orders a model's ports by their storage width and then by declaration, so two vectors of one width keep the node order.

A stale library after a failed build
   The library rule deletes the old library before it runs vlnggen. While the wrapper lagged behind the controller's new ports, ``make cosim`` failed and left no library, so every run through d_cosim stopped until the wrapper was mended. The rule is kept, because a stale library that no longer matches the RTL is worse than none.

A glitch on track at the start of a calibration
   Decoded from ``converting`` and ``calibrating``, which change on the same clock edge when a calibration starts, ``track`` could glitch high between the two. It has a flip-flop of its own now.

Power at the flow's default activity
   The flow's power report gives 58.0 uW at tt against 17.5 uW before the calibration, because OpenSTA's default activity toggles ``cal`` every few clocks and spreads through the calibration's logic. The same netlist without parasitics gives 52.1 uW as the flow runs it and 28.1 uW with no activity on ``cal``. A host raises ``cal`` only when it calibrates, so the report overstates the converter's own figure until the power comes from the controller's simulated activity.

Model
-----

Converter gain below alpha
   ``alpha`` compares the top plate's response with the comparator attached against the array alone, so it leaves out the array's own top-plate parasitic (about 97 fF a side). The model's gain from the input to the comparator, the array over everything on its top plate, is 0.893 at tt where ``alpha`` gives 0.902, so the converter's offset referred through ``alpha`` read about 1 % low. The datasheet takes the converter's offset from the model's transfer instead.

Model bench stopped by a large offset
   The first model bench ran its ramp 8 LSB past each end of the range. Under the planted preamplifier fault the converter's offset reached about 20 mV (8.5 LSB) at ff_hot, the ramp no longer reached code 0, and 8 of the fault's 30 runs stopped without an SNDR, so the fault counted as not caught. The ramp now runs 32 LSB (75 mV) past each end, and all 30 runs report.

Model samples are not the converter's samples
   One seed draws its mismatch in the netlist's order, device by device. ``offset`` puts the comparator after two stand-in arrays, the model's block runs each hold a different part, and ``convert`` puts the comparator after both sides, the top switches and the kit buffers, so the same seed gives the same device a different draw in each. Sample 3's comparator offset at tt is -1.61 mV in ``offset`` and +1.36 mV once the comparator comes first in the deck. In the review of the built specification, on inputs near transitions that no bench of the project uses, the model and the transistors at the same four seeds at tt differed by up to 2 LSB. The model's samples are therefore an ensemble of independent draws, and the documents compare the model with the transistors only in distribution, and code for code only without mismatch (``model_agreement``).

DNL in sixteenths of an LSB
   The model's transfer comes from a ramp histogram with 16 steps an LSB, so its DNL and INL are read to 1/16 LSB (0.0625 LSB). The worst DNL of 0.25 LSB at most samples is four steps.

Segments that the model adds as bits
   The drawn trim decodes bits 7 to 5 into seven segments, while the model adds eight weights measured from code 0 (codes 1, 2, 4 ... 128). A code with two or more of bits 7 to 5 set is therefore off in the model by a segment's mismatch, a fraction of a step; at code 198 of tt sample 1 the difference was within 0.01 mV.

Drift run at a room-temperature corner only
   The drift needs ``trim_offset`` at two more temperatures on the same seed, about 20 s of CPU each, and the model bench runs some 36 times in CI. It is taken only where the corner itself runs at 27 C, the calibration temperature, which is the tt corner.
