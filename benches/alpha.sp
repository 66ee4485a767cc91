array attenuation with the comparator on the top plates
.include $ROOT/spice/comparator.spice

* Supply and strobe
* strobe low: the latch is in reset and loads the preamplifier, as while the plates settle
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 71.45n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* MSB plates
* driven in complement as the converter drives them; every other plate grounded
vmsb_p msb_p_source 0 dc 0 ac 0.5
vmsb_n msb_n_source 0 dc 0 ac 0.5 180
rmsb_p msb_p_source msb_p 10
rmsb_n msb_n_source msb_n 10

* Top plates
* 10 Gohm to VCM stands in for the held charge: it sets the operating point and
* loads the plates by about 2e-5 at 100 kHz
vcm vcm 0 {vcm}

* arrays with the comparator
xarray_p top_p msb_p 0 0 0 0 0 0 0 0 0 0 cdac
xarray_n top_n msb_n 0 0 0 0 0 0 0 0 0 0 cdac
rhold_p top_p vcm 10G
rhold_n top_n vcm 10G
* trim at its middle code, 128
xcomp top_n top_p strobe comp vdd 0 0 0 0 0 0 0 vdd 0 comparator
cwcomp comp 0 5f
xload comp 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2

* arrays alone
xalone_p alone_p msb_p 0 0 0 0 0 0 0 0 0 0 cdac
xalone_n alone_n msb_n 0 0 0 0 0 0 0 0 0 0 cdac
rhold_alone_p alone_p vcm 10G
rhold_alone_n alone_n vcm 10G

.ic v(comp)=0

* 100 kHz is far under the preamplifier's pole, so the Miller part of its input
* capacitance carries its full low-frequency gain, as at a decision
.control
ac lin 1 100k 100k
let loaded = mag(v(top_p) - v(top_n))
let alone = mag(v(alone_p) - v(alone_n))
let alpha = loaded / alone
echo "alpha = $&alpha"
* the MSB's share of the array, 0.5 by its units
echo "msb_share = $&alone"
.endc
.end
