comparator decision on 1.2 mV after a full-scale opposite input
.include $ROOT/spice/comparator.spice

* Supply and strobe
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 71.45n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
* -1.2 V differential until the first strobe falls, then +1.2 mV for the second strobe
vp plate_p 0 pwl(0 {vcm-0.6} 142.9n {vcm-0.6} 143.9n {vcm+0.6m})
vn plate_n 0 pwl(0 {vcm+0.6} 142.9n {vcm+0.6} 143.9n {vcm-0.6m})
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

.ic v(comp)=0
.save v(strobe) v(comp) v(vdd)

* The rise of comp is looked for only after the first strobe falls, so a wrong
* first decision, or none on the second strobe, leaves the measure failed and
* the run void. The latch regenerates within 0.3 ns, hence the fine step. A step
* that divides the clock's edge times (0.02 ns) lands a hair short of an edge and
* stops the run with a timestep too small, so it is 0.019 ns.
.control
tran 0.01n 286n 0 0.019n
let half = v(vdd)[0] / 2
meas tran strobe_rise when v(strobe)=half rise=2
meas tran comp_rise when v(comp)=half rise=1 td=150n
let decision_ns = (comp_rise - strobe_rise) * 1e9
echo "decision_ns = $&decision_ns"

let last = length(time) - 1
let comp_high_v = v(comp)[last]
echo "comp_high_v = $&comp_high_v"
.endc
.end
