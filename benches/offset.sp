comparator input-referred offset by bisection
.include $ROOT/spice/comparator.spice

.param dv=0

* Supply and strobe
* the inputs are settled from the operating point, so the first strobe rises 5 ns in
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 5n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
vp plate_p 0 {vcm + dv/2}
vn plate_n 0 {vcm - dv/2}
rp plate_p inp 200
rn plate_n inn 200
* each side's own array with every plate grounded, so the load follows the unit,
* the cap corner (its dw acts on each unit) and later the drawn array
xarray_p inp 0 0 0 0 0 0 0 0 0 0 0 cdac
xarray_n inn 0 0 0 0 0 0 0 0 0 0 0 cdac

xcomp inp inn strobe comp vdd 0 comparator

* Next stage
cwcomp comp 0 5f
xload comp 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2

.ic v(comp)=0
.save v(comp) v(vdd)

* One strobe a trial, comp read 14 ns after it rises: within 10 uV of the trip point
* the drawn latch decides in 4 ns at ss_cold. The bracket's two ends are checked
* first, so a trip point outside it prints no figure. Steps over 0.02 ns moved the
* trip point by up to 0.5 mV, and a step that divides the edge times stops the run
* with a timestep too small, so it is 0.019 ns.
.control
set low = -50m
set high = 50m

alterparam dv = $low
reset
tran 0.01n 20n 0 0.019n
let last = length(time) - 1
let low_decided = v(comp)[last] lt v(vdd)[0] / 2
set low_decided = "$&low_decided"

alterparam dv = $high
reset
tran 0.01n 20n 0 0.019n
let last = length(time) - 1
let high_decided = v(comp)[last] gt v(vdd)[0] / 2
set high_decided = "$&high_decided"

if $low_decided and $high_decided
  repeat 14
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam dv = $middle
    reset
    tran 0.01n 20n 0 0.019n
    let last = length(time) - 1
    if v(comp)[last] gt v(vdd)[0] / 2
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset_mv = ($low + $high) / 2 * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "trip point outside -50 to 50 mV"
end
.endc
.end
