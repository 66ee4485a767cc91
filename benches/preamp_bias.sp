preamplifier operating point and gain

* Supplies
* the preamplifier has its own source, so its current is read alone
vdd vdd 0 {vdd}
vpre vdd_pre 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 71.45n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
vp plate_p 0 dc {vcm} ac 0.5
vn plate_n 0 dc {vcm} ac 0.5 180
rp plate_p inp 200
rn plate_n inn 200
* each side's own array with every plate grounded, so the load follows the unit,
* the cap corner (its dw acts on each unit) and later the drawn array
xarray_p inp 0 0 0 0 0 0 0 0 0 0 0 cdac
xarray_n inn 0 0 0 0 0 0 0 0 0 0 0 cdac

xbias bias vdd_pre 0 preamp_bias
xpre inp inn outp outn bias vdd_pre 0 preamp
* trim at its middle code, 128
xtrim outp outn bias vdd_pre 0 0 0 0 0 0 0 vdd_pre 0 offset_trim
* wire estimate
cwb bias 0 5f

* Next stage
* wire estimates
cwp outp 0 10f
cwn outn 0 10f
xlatch outp outn strobe comp vdd 0 strongarm
cwcomp comp 0 5f
xload comp 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2

.ic v(comp)=0

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let tail_headroom_v = v(vdd_pre) - v(xpre.tail)
let current_ua = -i(vpre) * 1e6
echo "out_cm_v = $&out_cm_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "current_ua = $&current_ua"

ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
echo "gain = $&gain"
.endc
.end
