convert: eight DC inputs through the whole converter from reset
.include $ROOT/spice/dac_side.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_analog.spice
.include $ROOT/benches/controller.inc

* clock edges and the first conversion after reset
.param period=142.857n delay=10n k0=4
.param tstop={delay+(k0+14*8+1)*period+20n}

* code centres, alternating halves of the range
.param lsb={2*vref/1024}
.param d1={(24-511.5)*lsb} d2={(1000-511.5)*lsb} d3={(180-511.5)*lsb} d4={(860-511.5)*lsb}
.param d5={(330-511.5)*lsb} d6={(700-511.5)*lsb} d7={(480-511.5)*lsb} d8={(560-511.5)*lsb}

* multiplexer steps one clock after sampled rises
.param s1={delay+(k0+6)*period+5n} s2={s1+14*period} s3={s2+14*period} s4={s3+14*period}
.param s5={s4+14*period} s6={s5+14*period} s7={s6+14*period} edge=1n

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref_wire 10
lref vref_wire vref 1n
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k

* clock and reset
vclk clock_source 0 pulse(0 {vdd} {delay} 1n 1n {period/2-1n} {period})
rclk clock_source clk 50
vrst rst_source 0 pwl(0 0 {delay+2.25*period} 0 {delay+2.25*period+1n} {vdd})
rrst rst_source rst_n 50

* inputs behind the multiplexer's 1 kohm
vinp inp_source 0 pwl(0 {vcm+d1/2} {s1} {vcm+d1/2} {s1+edge} {vcm+d2/2} {s2} {vcm+d2/2} {s2+edge} {vcm+d3/2}
+ {s3} {vcm+d3/2} {s3+edge} {vcm+d4/2} {s4} {vcm+d4/2} {s4+edge} {vcm+d5/2} {s5} {vcm+d5/2} {s5+edge} {vcm+d6/2}
+ {s6} {vcm+d6/2} {s6+edge} {vcm+d7/2} {s7} {vcm+d7/2} {s7+edge} {vcm+d8/2})
vinn inn_source 0 pwl(0 {vcm-d1/2} {s1} {vcm-d1/2} {s1+edge} {vcm-d2/2} {s2} {vcm-d2/2} {s2+edge} {vcm-d3/2}
+ {s3} {vcm-d3/2} {s3+edge} {vcm-d4/2} {s4} {vcm-d4/2} {s4+edge} {vcm-d5/2} {s5} {vcm-d5/2} {s5+edge} {vcm-d6/2}
+ {s6} {vcm-d6/2} {s6+edge} {vcm-d7/2} {s7} {vcm-d7/2} {s7+edge} {vcm-d8/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* controller through d_cosim, never calibrating
vcal cal_source 0 0
rcal cal_source cal 50
xcontrol clk rst_n comp cal track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ strobe data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sampled calibrated
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss controller

* converter
xadc vdd vss vref vcm inp inn track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe comp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar_analog

.csparam tstop={tstop}
.csparam delay={delay}
.control
save v(vdd) v(vref_source) v(vcm_source) i(vdd) i(vref) i(vcm) v(valid) v(track_top)
+ v(inp_source) v(inn_source) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xadc.top_p) v(xadc.top_n) v(strobe)
tran 1n $&tstop

* top-plate excursions: below about -0.3 V the top switch's junction and its NMOS in reverse conduct
* from the first clock edge: before it the controller's outputs rise from an operating point
* solved with them low, which leaves the top plates floating near ground
meas tran top_p_min min v(xadc.top_p) from=$&delay
meas tran top_p_max max v(xadc.top_p) from=$&delay
meas tran top_n_min min v(xadc.top_n) from=$&delay
meas tran top_n_max max v(xadc.top_n) from=$&delay
let top_min_v = top_p_min
if top_n_min lt top_min_v
  let top_min_v = top_n_min
end
let top_max_v = top_p_max
if top_n_max gt top_max_v
  let top_max_v = top_n_max
end
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"

* power over six whole conversions
meas tran t_begin when v(valid)=0.9 rise=1
meas tran t_end when v(valid)=0.9 rise=7
let p_supply = -v(vdd)*i(vdd)
let p_reference = -v(vref_source)*i(vref)
let p_common = -v(vcm_source)*i(vcm)
meas tran supply_avg avg p_supply from=t_begin to=t_end
meas tran reference_avg avg p_reference from=t_begin to=t_end
meas tran common_avg avg p_common from=t_begin to=t_end
let power_uw = (supply_avg + reference_avg + common_avg)*1e6
echo "power_uw = $&power_uw"

* top plates for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata top_plates.txt v(xadc.top_p) v(xadc.top_n) v(track_top) v(strobe)

* codes for the post script
linearize v(vdd) v(vref_source) v(valid) v(track_top) v(inp_source) v(inn_source) v(data9) v(data8) v(data7) v(data6)
+ v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata convert.txt v(vdd) v(vref_source) v(valid) v(track_top) v(inp_source) v(inn_source) v(data9) v(data8) v(data7)
+ v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
