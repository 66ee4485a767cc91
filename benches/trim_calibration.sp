comparator offset calibration through the controller
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/controller.inc

.param period=142.857n delay=10n clocks=70
.param tstop={delay+clocks*period}

* Supply
vdd vdd 0 {vdd}

* Clock, reset and calibration request
* cal rises during the first conversion, which ends before the search starts
vclk clock_source 0 pulse(0 {vdd} {delay} 1n 1n {period/2-1n} {period})
rclk clock_source clk 50
vrst rst_source 0 pwl(0 0 {delay+2.25*period} 0 {delay+2.25*period+1n} {vdd})
rrst rst_source rst_n 50
vcal cal_source 0 pwl(0 0 {delay+6.25*period} 0 {delay+6.25*period+1n} {vdd})
rcal cal_source cal 50

* Strobe
xstrobe strobe_control 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
* on VCM, as the top switches hold them during a calibration, with the stand-ins of trim_offset.sp
vp plate_p 0 {vcm}
vn plate_n 0 {vcm}
rp plate_p inp 200
rn plate_n inn 200
xplate_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=68.65 l=68.65
xplate_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=68.65 l=68.65

* Comparator
* The devices up to the next stage come in the order of trim_offset.sp, so one seed draws the
* same chip in both decks and the trip point found there is this calibration's residue.
xcomp inp inn strobe comp trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i vdd 0 comparator

* Next stage
cwcomp comp 0 5f
xload comp 0 0 vdd vdd comp_buffered sky130_fd_sc_hd__buf_2

* Trim code through kit buffers, as in the core
xbuft7 trim7 0 0 vdd vdd trim7_i sky130_fd_sc_hd__buf_2
xbuft6 trim6 0 0 vdd vdd trim6_i sky130_fd_sc_hd__buf_2
xbuft5 trim5 0 0 vdd vdd trim5_i sky130_fd_sc_hd__buf_2
xbuft4 trim4 0 0 vdd vdd trim4_i sky130_fd_sc_hd__buf_2
xbuft3 trim3 0 0 vdd vdd trim3_i sky130_fd_sc_hd__buf_2
xbuft2 trim2 0 0 vdd vdd trim2_i sky130_fd_sc_hd__buf_2
xbuft1 trim1 0 0 vdd vdd trim1_i sky130_fd_sc_hd__buf_2
xbuft0 trim0 0 0 vdd vdd trim0_i sky130_fd_sc_hd__buf_2

* Controller through d_cosim
xcontrol clk rst_n comp_buffered cal track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ strobe_control data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sampled
+ calibrated trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 controller

* the offset search's tolerance, so that both decide alike
.option reltol=1e-4
.ic v(comp)=0
.csparam tstop={tstop}
.csparam period={period}

.control
save v(vdd) v(cal) v(calibrated) v(strobe) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0)
tran 1n $&tstop 0 1n
let half = v(vdd)[0] / 2
meas tran cal_rise when v(cal)=half rise=1
meas tran calibrated_rise when v(calibrated)=half rise=1
let calibration_clocks = (calibrated_rise - cal_rise) / period
echo "calibration_clocks = $&calibration_clocks"
let last = length(time) - 1
let trim_code = 128 * (v(trim7)[last] gt half) + 64 * (v(trim6)[last] gt half)
+ + 32 * (v(trim5)[last] gt half) + 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half)
+ + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
echo "trim_code = $&trim_code"
.endc
.end
