top-plate settling half a clock after the MSB step
.include $ROOT/spice/dac_side.spice
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}
vss vss 0 0

* host reference and common mode
vref vref_source 0 {vref}
rref vref_source vref_wire 10
lref vref_wire vref 1n
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k

* input half an LSB above the code-256 threshold
* The MSB trial overloads the preamplifier, and the second trial swings each MSB plate the full
* 1.2 V back to within half an LSB of the threshold, where settling decides the bit.
.param residue={vref/1024}
vinp inp_source 0 {vcm-vref/4+residue/2}
rinp inp_source inp 1k
vinn inn_source 0 {vcm+vref/4-residue/2}
rinn inn_source inn 1k

* track_top falls at 100 ns, track half a clock later with the MSB trial
vtrack_top track_top_source 0 pulse({vdd} 0 100n 1n 1n 2u 4u)
rtrack_top track_top_source track_top_in 50
vtrack track_source 0 pulse({vdd} 0 171.43n 1n 1n 2u 4u)
rtrack track_source track_in 50
xbuf_track_top track_top_in vss vss vdd vdd track_top sky130_fd_sc_hd__buf_4
xbuf_track track_in vss vss vdd vdd track sky130_fd_sc_hd__buf_16
xinv_track track_in vss vss vdd vdd track_b sky130_fd_sc_hd__inv_16

* bits: MSB kept for one clock, then cleared with bit 8 set, P true and N complement
vmsb msb_source 0 pwl(0 {vdd} 314.29n {vdd} 315.29n 0)
rmsb msb_source msb_in 50
vhigh high 0 {vdd}
xbuf_p9 msb_in vss vss vdd vdd p9 sky130_fd_sc_hd__buf_2
xinv_p8 msb_in vss vss vdd vdd p8 sky130_fd_sc_hd__inv_2
xbuf_p_low vss vss vss vdd vdd p_low sky130_fd_sc_hd__buf_2
xinv_n9 msb_in vss vss vdd vdd n9 sky130_fd_sc_hd__inv_2
xbuf_n8 msb_in vss vss vdd vdd n8 sky130_fd_sc_hd__buf_2
xbuf_n_high high vss vss vdd vdd n_high sky130_fd_sc_hd__buf_2

* bit 3 set once the second trial has settled, a small step near the threshold for alpha
vbit3 bit3_source 0 pwl(0 0 1000n 0 1001n {vdd})
rbit3 bit3_source bit3_in 50
xbuf_p3 bit3_in vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xinv_n3 bit3_in vss vss vdd vdd n3 sky130_fd_sc_hd__inv_2

xside_p top_p inp p9 p8 p_low p_low p_low p_low p3 p_low p_low p_low vss track track_b vref vdd vss dac_side
xside_n top_n inn n9 n8 n_high n_high n_high n_high n3 n_high n_high n_high vdd track track_b vref vdd vss dac_side
xtop_p top_p vcm track_top vss top_switch
xtop_n top_n vcm track_top vss top_switch
* comparator in reset, as between strobes
* trim at its middle code, 128
xcomp top_n top_p vss comp vdd vss vss vss vss vss vss vss vdd vss comparator

.save v(top_p) v(top_n) v(vref_source)
.control
tran 1n 1200n

* half a clock after the 50 % point of the second trial's edge
let difference = v(top_p) - v(top_n)
meas tran half find difference at=386.22n
meas tran final find difference at=900n

* alpha: the top plates' step for bit 3 against the ideal step of 16 units of the two arrays
meas tran bit3 find difference at=1200n
let alpha = abs(bit3 - final) / (16 * v(vref_source)[0] / 1024)

* error at the top plate, in the input LSB scaled by alpha
let lsb = 2 * v(vref_source)[0] / 1024
let error_lsb = abs(half - final) / (alpha * lsb)
echo "alpha = $&alpha"
echo "error_lsb = $&error_lsb"
.endc
.end
