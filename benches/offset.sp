comparator input-referred offset by bisection
.include $ROOT/spice/comparator.spice

.csparam middle={vcm}

* Supply and strobe
* the inputs are settled from the operating point, so the first strobe rises 5 ns in
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 5n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
vp plate_p 0 {vcm}
vn plate_n 0 {vcm}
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

.option reltol=1e-4
.ic v(comp)=0
.save v(comp) v(vdd)

* One strobe a trial, comp read 14 ns after it rises: within 10 uV of the trip point
* the drawn latch decides in 4 ns at ss_cold. The bracket's two ends are checked
* first, so a trip point outside it prints no figure. At the default tolerance the trip
* point follows the time step (0.5 mV at 0.1 ns, 30 to 70 uV at 0.019 ns against 0.005 ns).
* A relative tolerance of 1e-4 with steps of up to 1 ns lands within the bisection's 6 uV of
* the 0.005 ns runs, at a fifth of the time of 0.019 ns steps. The inputs move by alter,
* because alterparam's reset re-reads the kit's models, about 0.65 s a trial.
.control
set low = -50m
set high = 50m

let plus = middle + $low / 2
let minus = middle - $low / 2
alter vp dc = $&plus
alter vn dc = $&minus
tran 1n 20n 0 1n
let last = length(time) - 1
let low_decided = v(comp)[last] lt v(vdd)[0] / 2
set low_decided = "$&low_decided"

let plus = middle + $high / 2
let minus = middle - $high / 2
alter vp dc = $&plus
alter vn dc = $&minus
tran 1n 20n 0 1n
let last = length(time) - 1
let high_decided = v(comp)[last] gt v(vdd)[0] / 2
set high_decided = "$&high_decided"

if $low_decided and $high_decided
  repeat 14
    let input = ($low + $high) / 2
    set input = "$&input"
    let plus = middle + $input / 2
    let minus = middle - $input / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 1n 20n 0 1n
    let last = length(time) - 1
    if v(comp)[last] gt v(vdd)[0] / 2
      set high = "$input"
    else
      set low = "$input"
    end
  end
  let offset_mv = ($low + $high) / 2 * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "trip point outside -50 to 50 mV"
end
.endc
.end
