top-plate settling half a clock after the MSB step
.include $ROOT/spice/dac_side.spice

vdd vdd 0 {vdd}
vss vss 0 0

* host reference and common mode
vref vref_source 0 {vref}
rref vref_source vref_wire 10
lref vref_wire vref 1n
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k

* inputs at the ends of the range, so that each MSB plate swings the full 1.2 V
vinp inp_source 0 0
rinp inp_source inp 1k
vinn inn_source 0 {vref}
rinn inn_source inn 1k

* track_top falls at 100 ns, track half a clock later: the MSB step
vtrack_top track_top_source 0 pulse({vdd} 0 100n 1n 1n 2u 4u)
rtrack_top track_top_source track_top_in 50
vtrack track_source 0 pulse({vdd} 0 171.43n 1n 1n 2u 4u)
rtrack track_source track_in 50
xbuf_track_top track_top_in vss vss vdd vdd track_top sky130_fd_sc_hd__buf_4
xbuf_track track_in vss vss vdd vdd track sky130_fd_sc_hd__buf_16
xinv_track track_in vss vss vdd vdd track_b sky130_fd_sc_hd__inv_16

* bits: MSB trial, P true and N complement
vhigh high 0 {vdd}
xbuf_p_high high vss vss vdd vdd p_high sky130_fd_sc_hd__buf_2
xbuf_p_low vss vss vss vdd vdd p_low sky130_fd_sc_hd__buf_2
xbuf_n_high high vss vss vdd vdd n_high sky130_fd_sc_hd__buf_2
xbuf_n_low vss vss vss vdd vdd n_low sky130_fd_sc_hd__buf_2

xside_p top_p inp p_high p_low p_low p_low p_low p_low p_low p_low p_low p_low vss track track_b vref vdd vss dac_side
xside_n top_n inn n_low n_high n_high n_high n_high n_high n_high n_high n_high n_high vdd track track_b vref vdd vss dac_side
xtop_p top_p vcm track_top vss top_switch
xtop_n top_n vcm track_top vss top_switch
xpreamp top_p top_n out_p out_n vdd vss preamp

.save v(top_p) v(top_n) v(vref_source)
.control
tran 1n 900n

* the step starts at the 50 % point of the track source's falling edge
let difference = v(top_p) - v(top_n)
meas tran half find difference at=243.33n
meas tran final find difference at=900n
let lsb = 2 * v(vref_source)[0] / 1024
let error_lsb = abs(half - final) / lsb
echo "error_lsb = $&error_lsb"
.endc
.end
