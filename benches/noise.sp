comparator input-referred noise
.include $ROOT/spice/comparator.spice

* Supply and strobe
* strobe low: the latch is in reset and loads the preamplifier with its input pair
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 71.45n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
vp plate_p 0 dc {vcm} ac 1
vn plate_n 0 dc {vcm}
rp plate_p inp 200
rn plate_n inn 200
* each side's own array with every plate grounded, so the load follows the unit,
* the cap corner (its dw acts on each unit) and later the drawn array
xarray_p inp 0 0 0 0 0 0 0 0 0 0 0 cdac
xarray_n inn 0 0 0 0 0 0 0 0 0 0 0 cdac

* trim at its middle code, 128
xcomp inp inn strobe comp vdd 0 0 0 0 0 0 0 vdd 0 comparator

* Next stage
cwcomp comp 0 5f
xload comp 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2

* Devices are silent in transient, so this is an estimate from .noise: the
* preamplifier's differential output noise from 1 kHz to well past its pole,
* referred to the input by its low-frequency gain. The latch's own noise, divided
* by that gain, is left out. KLU breaks .noise, hence the sparse solver.
.control
option sparse
noise v(xcomp.outp, xcomp.outn) vp dec 20 1k 10G
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let noise_mv = onoise_total / noise1.gain * 1000
echo "noise_mv = $&noise_mv"
.endc
.end
