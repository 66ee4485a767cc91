comparator trip point at one trim code, and the trim's weights
.include $ROOT/spice/comparator.spice

.param code=128
.csparam code={code}
.csparam high={vdd}
.csparam middle={vcm}

* Supply and strobe
* the inputs are settled from the operating point, so the first strobe rises 5 ns in
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 5n 1n 1n 70.45n 142.9n)
rclk clock_source clock 50
xstrobe clock 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Top plates
* Both sit on VCM during a calibration, so the array's capacitance only takes the latch's
* kickback; one kit MIM of the array's area stands in for it, a third of the arrays' run time.
vp plate_p 0 {vcm}
vn plate_n 0 {vcm}
rp plate_p inp 200
rn plate_n inn 200
xplate_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=68.65 l=68.65
xplate_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=68.65 l=68.65

* Trim code
* The calibration deck holds these devices in the same order, so one seed draws the same chip.
xcomp inp inn strobe comp trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 comparator
vtrim7 trim7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
vtrim6 trim6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vtrim5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* Next stage
cwcomp comp 0 5f
xload comp 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2

* tolerance as in the offset search
.option reltol=1e-4
.ic v(comp)=0
.save v(comp) v(vdd) v(xcomp.outp) v(xcomp.outn)

.control
* Sources are changed with alter, because alterparam's reset re-reads the kit's models
* (about 0.65 s a time). Vectors are lost with each new analysis, so every result is kept
* in a set variable.

* Gain
alter vtrim7 dc = $&high
alter vtrim6 dc = 0
alter vtrim5 dc = 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let plus = middle + 0.5m
let minus = middle - 0.5m
alter vp dc = $&plus
alter vn dc = $&minus
op
let above = v(xcomp.outp) - v(xcomp.outn)
set above = "$&above"
alter vp dc = $&minus
alter vn dc = $&plus
op
let gain = (($above) - (v(xcomp.outp) - v(xcomp.outn))) / 2e-3
set gain = "$&gain"
alter vp dc = $&middle
alter vn dc = $&middle

* Trip points
* The trip point of each code is taken where the preamplifier's outputs are equal with the latch
* in reset, found by two Newton steps on the input with the gain above. An output read at a far
* code over the gain at the middle took the preamplifier's compression for DNL: at ff_hot 54 mV
* apart, it put the middle carry's step at 0.16 mV where the trip points moved by 0.08 mV.
* Bits 4 to 0 are measured from code 0, and every code at which a bit above them changes with
* the code just under it, so that any decoding of bits 7 to 5 is seen.
foreach trial 0 1 2 4 8 16 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255
  let trial = $trial
  let level = high * (floor(trial / 128) - 2 * floor(trial / 256))
  alter vtrim7 dc = $&level
  let level = high * (floor(trial / 64) - 2 * floor(trial / 128))
  alter vtrim6 dc = $&level
  let level = high * (floor(trial / 32) - 2 * floor(trial / 64))
  alter vtrim5 dc = $&level
  let level = high * (floor(trial / 16) - 2 * floor(trial / 32))
  alter vtrim4 dc = $&level
  let level = high * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vtrim3 dc = $&level
  let level = high * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vtrim2 dc = $&level
  let level = high * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vtrim1 dc = $&level
  let level = high * (trial - 2 * floor(trial / 2))
  alter vtrim0 dc = $&level
  set input = 0
  repeat 2
    let plus = middle + $input / 2
    let minus = middle - $input / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    op
    let input = $input - (v(xcomp.outp) - v(xcomp.outn)) / ($gain)
    set input = "$&input"
  end
  set trip_$trial = "$input"
end
let range_up_mv = ($trip_0 - $trip_128) * 1000
let range_down_mv = ($trip_128 - $trip_255) * 1000
echo "gain = $gain"
echo "range_up_mv = $&range_up_mv"
echo "range_down_mv = $&range_down_mv"

* Weights and steps
* A set bit lowers the trip point by its weight, taken from code 0. Each step of bits 4 to 0 is
* its weight less those under it; each step at a change of bits 7 to 5 is measured whole.
let weight = ($trip_0 - $trip_1) * 1000
echo "weight0_mv = $&weight"
let weight = ($trip_0 - $trip_2) * 1000
echo "weight1_mv = $&weight"
let weight = ($trip_0 - $trip_4) * 1000
echo "weight2_mv = $&weight"
let weight = ($trip_0 - $trip_8) * 1000
echo "weight3_mv = $&weight"
let weight = ($trip_0 - $trip_16) * 1000
echo "weight4_mv = $&weight"
let weight = ($trip_0 - $trip_32) * 1000
echo "weight5_mv = $&weight"
let weight = ($trip_0 - $trip_64) * 1000
echo "weight6_mv = $&weight"
let weight = ($trip_0 - $trip_128) * 1000
echo "weight7_mv = $&weight"
let steps = vector(12)
let steps[0] = $trip_0 - $trip_1
let steps[1] = ($trip_0 - $trip_2) - ($trip_0 - $trip_1)
let steps[2] = ($trip_0 - $trip_4) - ($trip_0 - $trip_2) - ($trip_0 - $trip_1)
let steps[3] = ($trip_0 - $trip_8) - ($trip_0 - $trip_4) - ($trip_0 - $trip_2) - ($trip_0 - $trip_1)
let steps[4] = ($trip_0 - $trip_16) - ($trip_0 - $trip_8) - ($trip_0 - $trip_4) - ($trip_0 - $trip_2) - ($trip_0 - $trip_1)
let steps[5] = $trip_31 - $trip_32
let steps[6] = $trip_63 - $trip_64
let steps[7] = $trip_95 - $trip_96
let steps[8] = $trip_127 - $trip_128
let steps[9] = $trip_159 - $trip_160
let steps[10] = $trip_191 - $trip_192
let steps[11] = $trip_223 - $trip_224
let step_mv = vecmax(abs(steps)) * 1000
let step_min_mv = vecmin(steps) * 1000
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"

* Trip point at the held code
* One strobe a trial, comp read 14 ns after it rises, as in the offset search.
let level = high * (floor(code / 128) - 2 * floor(code / 256))
alter vtrim7 dc = $&level
let level = high * (floor(code / 64) - 2 * floor(code / 128))
alter vtrim6 dc = $&level
let level = high * (floor(code / 32) - 2 * floor(code / 64))
alter vtrim5 dc = $&level
let level = high * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim4 dc = $&level
let level = high * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim3 dc = $&level
let level = high * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim2 dc = $&level
let level = high * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim1 dc = $&level
let level = high * (floor(code / 1) - 2 * floor(code / 2))
alter vtrim0 dc = $&level
set low = -50m
set high_input = 50m

let plus = middle + $low / 2
let minus = middle - $low / 2
alter vp dc = $&plus
alter vn dc = $&minus
tran 1n 20n 0 1n
let last = length(time) - 1
let low_decided = v(comp)[last] lt v(vdd)[0] / 2
set low_decided = "$&low_decided"

let plus = middle + $high_input / 2
let minus = middle - $high_input / 2
alter vp dc = $&plus
alter vn dc = $&minus
tran 1n 20n 0 1n
let last = length(time) - 1
let high_decided = v(comp)[last] gt v(vdd)[0] / 2
set high_decided = "$&high_decided"

if $low_decided and $high_decided
  repeat 14
    let input = ($low + $high_input) / 2
    set input = "$&input"
    let plus = middle + $input / 2
    let minus = middle - $input / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 1n 20n 0 1n
    let last = length(time) - 1
    if v(comp)[last] gt v(vdd)[0] / 2
      set high_input = "$input"
    else
      set low = "$input"
    end
  end
  let offset_mv = ($low + $high_input) / 2 * 1000
  echo "code = $&code"
  echo "offset_mv = $&offset_mv"
else
  echo "trip point outside -50 to 50 mV at code $&code"
end
.endc
.end
