trim_tone: whole-converter calibrations with still inputs and with a full-scale tone
.include $ROOT/spice/dac_side.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_analog.spice
.include $ROOT/benches/controller.inc

* Schedule, in clocks from the first edge
* The first conversion's clock 0 is edge 4. A cal raised in clock 11 of a conversion gives
* calibrated 51 clocks later, and the fresh conversion after it is 14 clocks long.
.param period=142.857n delay=10n
.param still_cal={delay+15.25*period} tone_start={delay+77*period} tone_cal={delay+77.25*period}
.param tone_end={delay+124*period} second_input={delay+134*period} tstop={delay+157*period}
.param lsb={2*vref/1024} below={-0.3*lsb} above={0.3*lsb} amplitude={vref/2} tone=240k

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref_wire 10
lref vref_wire vref 1n
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k

* clock, reset and the two calibration requests
vclk clock_source 0 pulse(0 {vdd} {delay} 1n 1n {period/2-1n} {period})
rclk clock_source clk 50
vrst rst_source 0 pwl(0 0 {delay+2.25*period} 0 {delay+2.25*period+1n} {vdd})
rrst rst_source rst_n 50
vcal cal_source 0 pwl(0 0 {still_cal} 0 {still_cal+1n} {vdd} {still_cal+period} {vdd} {still_cal+period+1n} 0
+ {tone_cal} 0 {tone_cal+1n} {vdd} {tone_cal+period} {vdd} {tone_cal+period+1n} 0)
rcal cal_source cal 50

* Inputs behind the multiplexer's 1 kohm
* Still at the middle for the first calibration, a full-scale tone through the second, then
* 0.3 LSB under and over the middle transition for the two conversions after it.
binp inp_source 0 v = {vcm} + u(time - {tone_start}) * u({tone_end} - time) * {amplitude} * sin(6.283185307 * {tone} * (time - {tone_start}))
+ + u(time - {tone_end}) * u({second_input} - time) * {below/2} + u(time - {second_input}) * {above/2}
binn inn_source 0 v = {vcm} - u(time - {tone_start}) * u({tone_end} - time) * {amplitude} * sin(6.283185307 * {tone} * (time - {tone_start}))
+ - u(time - {tone_end}) * u({second_input} - time) * {below/2} - u(time - {second_input}) * {above/2}
rinp inp_source inp 1k
rinn inn_source inn 1k

* controller through d_cosim
xcontrol clk rst_n comp cal track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sampled calibrated
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss controller

* converter
xadc vdd vss vref vcm inp inn track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe comp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_analog

.csparam tstop={tstop}
.csparam tone_cal={tone_cal}
.csparam period={period}
.control
save v(vdd) v(calibrated) v(valid) v(inp_source) v(inn_source) v(trim7) v(trim6) v(trim5) v(trim4)
+ v(trim3) v(trim2) v(trim1) v(trim0) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3)
+ v(data2) v(data1) v(data0)
tran 1n $&tstop

* Codes
* The trim code half a clock before the second request and at the end, and each of the last
* two conversions' data half a clock after its valid rises. A missing edge voids the run.
let half = v(vdd)[0] / 2
let trim_code = 128 * (v(trim7) gt half) + 64 * (v(trim6) gt half) + 32 * (v(trim5) gt half)
+ + 16 * (v(trim4) gt half) + 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half)
+ + 2 * (v(trim1) gt half) + 1 * (v(trim0) gt half)
let data_code = 512 * (v(data9) gt half) + 256 * (v(data8) gt half) + 128 * (v(data7) gt half)
+ + 64 * (v(data6) gt half) + 32 * (v(data5) gt half) + 16 * (v(data4) gt half)
+ + 8 * (v(data3) gt half) + 4 * (v(data2) gt half) + 2 * (v(data1) gt half)
+ + 1 * (v(data0) gt half)
let still_at = tone_cal - period / 2
let tone_at = tstop - period / 2
meas tran still_code find trim_code at=$&still_at
meas tran tone_code find trim_code at=$&tone_at
let conversions_from = tstop - 25 * period
meas tran valid_first when v(valid)=half rise=1 from=$&conversions_from
meas tran valid_second when v(valid)=half rise=2 from=$&conversions_from
let first_at = valid_first + period / 2
let second_at = valid_second + period / 2
meas tran first_code find data_code at=$&first_at
meas tran second_code find data_code at=$&second_at

* find interpolates, so the codes are rounded before they are compared
let still = floor(still_code + 0.5)
let toned = floor(tone_code + 0.5)
let first = floor(first_code + 0.5)
let second = floor(second_code + 0.5)
let tone_shift_codes = abs(toned - still)
let middle_misses = (abs(first - 511) gt 0.5) + (abs(second - 512) gt 0.5)
echo "still_code = $&still"
echo "tone_code = $&toned"
echo "tone_shift_codes = $&tone_shift_codes"
echo "first_code = $&first"
echo "second_code = $&second"
echo "middle_misses = $&middle_misses"
.endc
.end
