top-switch charge injection referred to the converter's input
.include $ROOT/spice/comparator.spice

.param step=20m

vdd vdd 0 {vdd}
vss vss 0 0

* host common mode and inputs
* 0 V differential; each side's plates are held at its input, the MSB plates
* behind their own 1 kohm so that they can step for alpha
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 1k
vinp inp_source 0 {vcm}
rinp inp_source inp 1k
vinn inn_source 0 {vcm}
rinn inn_source inn 1k
vmsb_p msb_p_source 0 pwl(0 {vcm} 200n {vcm} 201n {vcm+step/2})
rmsb_p msb_p_source msb_p 1k
vmsb_n msb_n_source 0 pwl(0 {vcm} 200n {vcm} 201n {vcm-step/2})
rmsb_n msb_n_source msb_n 1k

* track_top falls at 100 ns through the kit's buffer, as in the converter
vtrack_top track_top_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rtrack_top track_top_source track_top_in 50
xbuf_track_top track_top_in vss vss vdd vdd track_top sky130_fd_sc_hd__buf_4
cw_track_top track_top vss 10f

* strobe low: the latch is in reset while the converter samples
xbuf_strobe vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4
cw_strobe strobe vss 10f

* arrays, top switches and the comparator, wired as in the converter
xarray_p top_p msb_p inp inp inp inp inp inp inp inp inp inp cdac
xarray_n top_n msb_n inn inn inn inn inn inn inn inn inn inn cdac
xtop_p top_p vcm track_top vss top_switch
xtop_n top_n vcm track_top vss top_switch
* trim at its middle code, 128
xcomp top_n top_p strobe comp vdd vss vss vss vss vss vss vss vdd vss comparator
cwcomp comp vss 5f
xload comp vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2

* the same arrays and switches alone, on their own buffer, for alpha
xbuf_track_top_alone track_top_in vss vss vdd vdd track_top_alone sky130_fd_sc_hd__buf_4
cw_track_top_alone track_top_alone vss 10f
xalone_p alone_p msb_p inp inp inp inp inp inp inp inp inp inp cdac
xalone_n alone_n msb_n inn inn inn inn inn inn inn inn inn inn cdac
xtop_alone_p alone_p vcm track_top_alone vss top_switch
xtop_alone_n alone_n vcm track_top_alone vss top_switch

.ic v(comp)=0
.save v(top_p) v(top_n) v(alone_p) v(alone_n)

* The step is a few microvolts on 0.6 V plates, under the default tolerances'
* resolution, hence the tight ones.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
tran 0.1n 300n 0 0.5n

* sampled difference just before the switches open and half a clock after,
* when track falls in the converter
let difference = v(top_p) - v(top_n)
let alone = v(alone_p) - v(alone_n)
meas tran before find difference at=99n
meas tran sampled find difference at=171.45n

* alpha: the MSB plates' step with the comparator attached, against the arrays alone
meas tran loaded_start find difference at=199n
meas tran loaded_end find difference at=300n
meas tran alone_start find alone at=199n
meas tran alone_end find alone at=300n
let alpha = (loaded_end - loaded_start) / (alone_end - alone_start)
echo "alpha = $&alpha"

let top_step_mv = (sampled - before) * 1000
echo "top_step_mv = $&top_step_mv"
let injection_mv = top_step_mv / alpha
echo "injection_mv = $&injection_mv"

* Each side's step
* for the real-number model; read at the first time point from each instant rather than by meas,
* so that the bench's figures stay as they are. Both plates are flat there.
let at_before = length(time) - mean(time ge 99n) * length(time)
let at_sampled = length(time) - mean(time ge 171.45n) * length(time)
let step_p_mv = (v(top_p)[at_sampled] - v(top_p)[at_before]) * 1000
let step_n_mv = (v(top_n)[at_sampled] - v(top_n)[at_before]) * 1000
echo "step of top_p: $&step_p_mv mV"
echo "step of top_n: $&step_n_mv mV"
.endc
.end
