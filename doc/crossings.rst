Crossings of the specification's ranges
=======================================

The three locked corners pair slow devices with low supply and cold, and fast devices with high supply and hot. ``make crossings`` runs ``convert``, ``settle``, ``decide`` and ``offset`` at the crossings that they leave out, and with the passives' corners against typical transistors, and it runs the drawn comparator's nominal offset (``offset`` in ``signoff/comparator.toml``, no mismatch) at the same six points. It is too long for CI (40 minutes on 8 cores with ``JOBS=8``) and was run once on the design of this document, on 2026-12-25, with status 0; every figure below comes from that run. The capacitor array and the comparator (``preamp_bias``, ``preamp`` and ``strongarm``) are drawn layouts, extracted with capacitance only, and the other blocks are schematics, as in ``signoff run signoff/adc.toml``.

Each crossing is two ``signoff sim`` calls, with the locked corner's models and one of supply or temperature moved to its other end:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Crossing
     - Command
   * - ss, 1.89 V, -40 C
     - ``signoff sim signoff/adc.toml convert settle decide offset --corner ss_cold --at vdd=1.89 -j 8 --out build/crossings/ss_cold-vdd-1.89``, then ``signoff sim signoff/comparator.toml offset --corner ss_cold --at vdd=1.89 -j 8 --out build/crossings/ss_cold-vdd-1.89-nominal``
   * - ff, 1.71 V, 105 C
     - ``signoff sim signoff/adc.toml convert settle decide offset --corner ff_hot --at vdd=1.71 -j 8 --out build/crossings/ff_hot-vdd-1.71``, then ``signoff sim signoff/comparator.toml offset --corner ff_hot --at vdd=1.71 -j 8 --out build/crossings/ff_hot-vdd-1.71-nominal``
   * - ss, 1.71 V, 105 C
     - ``signoff sim signoff/adc.toml convert settle decide offset --corner ss_cold --at temp=105 -j 8 --out build/crossings/ss_cold-temp-105``, then ``signoff sim signoff/comparator.toml offset --corner ss_cold --at temp=105 -j 8 --out build/crossings/ss_cold-temp-105-nominal``
   * - ff, 1.89 V, -40 C
     - ``signoff sim signoff/adc.toml convert settle decide offset --corner ff_hot --at temp=-40 -j 8 --out build/crossings/ff_hot-temp--40``, then ``signoff sim signoff/comparator.toml offset --corner ff_hot --at temp=-40 -j 8 --out build/crossings/ff_hot-temp--40-nominal``
   * - tt, res and cap high; tt, res and cap low
     - ``signoff sim signoff/crossings/passives.toml convert settle decide offset --corner tt_passives_high,tt_passives_low -j 8 --out build/crossings/passives``, then ``signoff sim signoff/crossings/comparator_passives.toml offset --corner tt_passives_high,tt_passives_low -j 8 --out build/crossings/passives-nominal``

Results
-------

Limits are those of ``signoff/adc.limits.toml``, and that of ``offset_nominal`` is the project's row in ``signoff/comparator.toml``; the offset is the sigma of 30 mismatch samples. The last two rows are figures with no limit. The hot crossings keep the top plates above -0.06 V, where the top switch passes at most 0.34 nA (``top_reverse`` at ff_hot), about 2e-18 C over an undershoot.

.. list-table::
   :header-rows: 1
   :widths: 26 10 11 11 11 11 10 10

   * - Figure
     - Limit
     - ss 1.89 V -40 C
     - ff 1.71 V 105 C
     - ss 1.71 V 105 C
     - ff 1.89 V -40 C
     - tt, passives high
     - tt, passives low
   * - ``codes``, worst code error of eight conversions (LSB)
     - 4
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``power`` (uW)
     - 500
     - 111.5
     - 134.1
     - 100.2
     - 146.8
     - 110.8
     - 131.2
   * - ``settling``, at the top plate (LSB)
     - 0.25
     - 0.04
     - 0.002
     - 0.073
     - 0.0019
     - 0.0096
     - 0.00034
   * - ``offset``, comparator, sigma (mV)
     - 2.5
     - 0.892
     - 1.097
     - 1.029
     - 0.912
     - 0.968
     - 1.003
   * - ``offset_nominal``, drawn comparator, no mismatch (mV)
     - -0.1 to 0.1
     - +0.015
     - -0.003
     - +0.009
     - +0.015
     - +0.015
     - +0.015
   * - ``decision`` (ns)
     - 30
     - 1.62
     - 1.46
     - 1.96
     - 1.25
     - 1.56
     - 1.56
   * - ``model_agreement`` (LSB)
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``input_still`` (ns)
     - 500
     - 1082.5
     - 1082.5
     - 1082.5
     - 1082.5
     - 1082.5
     - 1082.5
   * - alpha, from ``settle``
     -
     - 0.907
     - 0.846
     - 0.897
     - 0.859
     - 0.900
     - 0.858
   * - Lowest and highest top plate in ``convert`` (V)
     -
     - -0.210, 1.118
     - 0.014, 1.124
     - -0.045, 1.254
     - -0.081, 1.108
     - -0.092, 1.139
     - -0.050, 1.107

Every row is met at every crossing, on the drawn comparator. The worst settling, 0.073 LSB, is slow devices at 1.71 V and 105 C, where the plate drivers are weakest; the three locked corners' worst is 0.041 LSB at ss_cold. The slowest decision, 1.96 ns, is at the same crossing, against 2.08 ns at ss_cold. The drawn comparator's nominal offset stays within 0.015 mV of zero at all six points, as at the locked corners. The lowest top plate, -0.210 V, is slow devices at 1.89 V and -40 C, on the same overloaded first trial as at ss_cold (-0.161 V); there the top switch passes 2.3 pA (``signoff sim signoff/adc.toml top_reverse --corner ss_cold``, at -0.22 V), far from a charge that moves a code.

Misses and what was not run
---------------------------

No row failed or went unmeasured, and ``make crossings`` ended with status 0. ``weights``, ``noise``, ``gate_resistance``, ``preamp_bias``, ``alpha``, ``injection`` and ``model`` were not run at the crossings.
