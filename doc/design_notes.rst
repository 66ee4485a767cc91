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
   The plan sized the unit from 2.8 % over sqrt(W L). The kit's model draws ``sw_mm_cmim`` = 4.7e-3 over sqrt(W L) (W and L in um), which is 0.12 % for the 4.0 x 4.0 um unit, so ``weights`` shows 0.035 LSB as its worst of 20 samples against 0.35 LSB. The unit stays at 4.0 x 4.0 um in this cut, because the layout, the reference power and the tracking budget are planned on it. A smaller unit changes the plan and goes through the design review first.

Comparator
----------

Input pair too long for its gain
   The plan's pair of W 90 um and L 3 um reached only about 9.5 of gm/Id at 25 uA, so a gain of 8 would have needed an output common mode of 0.85 V. The pair is now W 270 um and L 1.5 um (405 um2 a device, gm/Id near 16), which also gives 0.54 mV of threshold mismatch with the kit's 10.89 mV um for pfet_01v8_lvt.

Output common mode too high when fast and hot
   The pair's source-gate voltage is only about 0.29 V at ff_hot, so its common source sits near 0.87 V. An output common mode of 0.75 V there put the pair in triode with a gain of 3.3. The bias chain is now five load units, which sets the output common mode to half of VDD minus the mirror's source-gate voltage (0.40 V at ss_cold, 0.63 V at ff_hot) and the gain to 6.8 to 7.5 instead of 8. The latch's input pair grew from 4 to 8 um2 a device to keep its share of the offset.

Standard-VT bias diode
   A pfet_01v8 diode of W 4 um and L 2 um needed 1.43 V of source-gate voltage at 12 uA at tt, which left 0.37 V across the bias resistors. The diode and the tail are now lvt.

Trip point that followed the time step
   The latch decides within 0.3 ns of the strobe, and a 0.1 ns maximum step moved the offset search's trip point by up to 0.5 mV. ``offset`` and ``decide`` run with a 0.019 ns maximum step, which holds the result within 0.01 mV of a 0.005 ns run. A step that divides an edge or the stop time exactly (0.02 ns against 142.9 ns) stopped ngspice with "timestep too small", which 0.019 ns avoids.

ngspice control-block traps in the offset search
   Inside ``let`` and ``if``, ``<`` and ``>`` are read as redirection, so the search compares with ``lt`` and ``gt``. Vectors made with ``let`` are lost at each new ``tran`` plot, so the bisection keeps its state in ``set`` variables.

Controller
----------

Wrong state at time zero in d_cosim
   Verilator starts every register at zero and sees no reset edge at time zero, so before the first clock edge ``track`` was low and ``strobe`` high. Every flip-flop now resets to zero, with ``track`` and the MSB of ``dac`` stored inverted, so the model starts in its reset state.

vlnggen output name and status
   From SystemVerilog sources ngspice's ``vlnggen`` writes a library named ``.so``, and it exits with status 0 when Verilator fails. The Makefile deletes the old library, checks that a new one was made and renames it.

Missing library passes silently
   ngspice exits with status 0 when ``d_cosim`` can't load its library, and the outputs stay low. ``tests/test_controller.py`` fails on any error line in the log and on a missing waveform file.
