Controller smoke run through d_cosim
.param vdd=1.8
.param tclk=142.9n
.param lsb={2.4/1024}
.param trim_step=20u
.include $ROOT/benches/controller.inc

* Supply, clock and reset
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 {2.2*tclk} 0 {2.2*tclk+1n} {vdd})

* Calibration
* cal rises in clock 6 of the eighth conversion, so the search follows that conversion and a ninth
* one converts the same input with the trim found.
vcal cal_source 0 pwl(0 0 {107.8*tclk} 0 {107.8*tclk+1n} {vdd})
rcal cal_source cal 50

xcontroller clk rst_n comp cal track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ strobe data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sampled calibrated
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 controller

* Differential input
* Code centres, each stepped in as sampled rises at clock 5 of a conversion. The first
* conversion's clock 0 is the rising edge at 3.5 tclk, where the synchronised reset lets go.
vinput input 0 pwl(
+ 0 {(3.5-512)*lsb}
+ {8.5*tclk+1n} {(3.5-512)*lsb} {8.5*tclk+2n} {(1000.5-512)*lsb}
+ {22.5*tclk+1n} {(1000.5-512)*lsb} {22.5*tclk+2n} {(0.5-512)*lsb}
+ {36.5*tclk+1n} {(0.5-512)*lsb} {36.5*tclk+2n} {(1023.5-512)*lsb}
+ {50.5*tclk+1n} {(1023.5-512)*lsb} {50.5*tclk+2n} {(511.5-512)*lsb}
+ {64.5*tclk+1n} {(511.5-512)*lsb} {64.5*tclk+2n} {(512.5-512)*lsb}
+ {78.5*tclk+1n} {(512.5-512)*lsb} {78.5*tclk+2n} {(200.5-512)*lsb}
+ {92.5*tclk+1n} {(200.5-512)*lsb} {92.5*tclk+2n} {(700.5-512)*lsb})

* Ideal array
* The input is held from the fall of track_top, and the DAC is (2D - 1024) 1.2 V / 1024.
ssample input held track_top 0 sample_switch
.model sample_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
chold held 0 1p
bdac dac_voltage 0 v = (2 * (512 * u(v(dac9) - {vdd/2}) + 256 * u(v(dac8) - {vdd/2})
+ + 128 * u(v(dac7) - {vdd/2}) + 64 * u(v(dac6) - {vdd/2}) + 32 * u(v(dac5) - {vdd/2})
+ + 16 * u(v(dac4) - {vdd/2}) + 8 * u(v(dac3) - {vdd/2}) + 4 * u(v(dac2) - {vdd/2})
+ + 2 * u(v(dac1) - {vdd/2}) + u(v(dac0) - {vdd/2})) - 1024) * 1.2 / 1024

* Ideal comparator
* Decides 1 ns after strobe rises and holds the decision until the next strobe, as the
* set-reset latch does. It sees zero while track_top holds the top plates on VCM. Its trip point
* falls by trim_step a trim code from -0.53 mV at the middle code, so the search ends on code 101
* with 10 uV left, and every code centre converts to its code with either trim.
btrim trim_code 0 v = 128 * u(v(trim7) - {vdd/2}) + 64 * u(v(trim6) - {vdd/2})
+ + 32 * u(v(trim5) - {vdd/2}) + 16 * u(v(trim4) - {vdd/2}) + 8 * u(v(trim3) - {vdd/2})
+ + 4 * u(v(trim2) - {vdd/2}) + 2 * u(v(trim1) - {vdd/2}) + u(v(trim0) - {vdd/2})
btrip trip 0 v = -0.53m - {trim_step} * (v(trim_code) - 128)
bdecision decision 0 v = (1 - u(v(track_top) - {vdd/2})) * (v(held) - v(dac_voltage)) - v(trip)
adecision [decision strobe] [comparator_decision comparator_strobe] decision_bridge
.model decision_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
acomparator comparator_decision comparator_strobe null null comparator_out null comparator_latch
.model comparator_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n
acomp [comparator_out] [comp] comp_bridge
.model comp_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output code
bcode code 0 v = 512 * u(v(data9) - {vdd/2}) + 256 * u(v(data8) - {vdd/2})
+ + 128 * u(v(data7) - {vdd/2}) + 64 * u(v(data6) - {vdd/2}) + 32 * u(v(data5) - {vdd/2})
+ + 16 * u(v(data4) - {vdd/2}) + 8 * u(v(data3) - {vdd/2}) + 4 * u(v(data2) - {vdd/2})
+ + 2 * u(v(data1) - {vdd/2}) + u(v(data0) - {vdd/2})

.meas tran code1 find v(code) when v(valid)={vdd/2} fall=1
.meas tran code2 find v(code) when v(valid)={vdd/2} fall=2
.meas tran code3 find v(code) when v(valid)={vdd/2} fall=3
.meas tran code4 find v(code) when v(valid)={vdd/2} fall=4
.meas tran code5 find v(code) when v(valid)={vdd/2} fall=5
.meas tran code6 find v(code) when v(valid)={vdd/2} fall=6
.meas tran code7 find v(code) when v(valid)={vdd/2} fall=7
.meas tran code8 find v(code) when v(valid)={vdd/2} fall=8
.meas tran code9 find v(code) when v(valid)={vdd/2} fall=9

.save v(clk) v(rst_n) v(track_top) v(track) v(strobe) v(valid) v(sampled) v(code) v(held) v(cal)
+ v(calibrated) v(trim_code)

.control
set num_threads=1
tran 1n 25.8u 0 5n
wrdata controller_smoke.txt v(clk) v(track_top) v(track) v(strobe) v(valid) v(sampled) v(code)
+ v(cal) v(calibrated) v(trim_code)
* Batch mode would otherwise run the transient a second time
quit
.endc
.end
