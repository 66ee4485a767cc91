Calibration with a tone at the inputs
=====================================

During a calibration the controller holds ``track`` low with the plates at the start code and ``track_top`` high, so the top plates sit on VCM and a signal at the inputs cannot reach the comparator. ``make trim-tone`` shows it on the whole converter: every analog block as in ``signoff run signoff/adc.toml`` (the array, the comparator and the trim drawn and extracted with capacitance only, the other blocks schematics), the controller through d_cosim, and no mismatch. It is too long for CI, about 9 CPU minutes a corner, and was run once on the design of this document, on 2026-12-25, with status 0:

``signoff sim signoff/long/trim_tone.toml trim_tone --corner tt,ss_cold,ff_hot -j 3 --out build/trim_tone``

The deck, ``benches/trim_tone.sp``, releases the reset, raises ``cal`` in clock 11 of the first conversion with both inputs still at 0.6 V, and reads the trim code once that calibration is done. It then applies a full-scale 240 kHz tone (each input 0.6 V +- 0.6 V, in antiphase) from clock 77, raises ``cal`` again in clock 11 of the conversion after the first calibration, and reads the code that the second search finds with the tone running through it. The tone stops at clock 124, before the fresh conversion that follows the second calibration, and the inputs then sit 0.3 LSB under the middle transition for that conversion and 0.3 LSB over it for the next, stepped one clock after ``sampled`` rises.

Results
-------

The rows are the project's, in ``signoff/long/trim_tone.toml``: the code found with the tone may differ from the one found with still inputs by one code at most, and the two conversions must decode 511 and 512.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, still inputs
     - 129
     - 128
     - 130
   * - Trim code, full-scale tone at the inputs
     - 129
     - 128
     - 130
   * - ``trim_tone_code``, difference (at most 1)
     - 0
     - 0
     - 0
   * - Codes 0.3 LSB under and over the middle transition
     - 511, 512
     - 511, 512
     - 511, 512
   * - ``trim_middle``, conversions off those codes (at most 0)
     - 0
     - 0
     - 0

The codes found in the converter are one or two above those that the comparator alone finds with no mismatch (128, 128 and 127 in the ``trim`` bench), because the converter's comparator sits behind the top switches and the arrays instead of the bench's stand-ins. The two conversions show that the trimmed converter puts its middle transition within 0.3 LSB (0.7 mV) of zero at every corner with no mismatch; the spread of the trimmed offset over mismatch comes from the ``trim`` bench and the model.
