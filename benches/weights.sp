bit weights of one side, each plate driven in turn through its driver
vdd vdd 0 {vdd}
vtrack track 0 0
vdac dac 0 {vdd}

* one reference source a plate, so that each can carry the AC drive alone
vr9 vref9 0 {vref} ac 0
vr8 vref8 0 {vref} ac 0
vr7 vref7 0 {vref} ac 0
vr6 vref6 0 {vref} ac 0
vr5 vref5 0 {vref} ac 0
vr4 vref4 0 {vref} ac 0
vr3 vref3 0 {vref} ac 0
vr2 vref2 0 {vref} ac 0
vr1 vref1 0 {vref} ac 0
vr0 vref0 0 {vref} ac 0
vrt vreft 0 {vref} ac 0

xd9 p9 dac track vref9 vdd 0 plate_driver units=512
xd8 p8 dac track vref8 vdd 0 plate_driver units=256
xd7 p7 dac track vref7 vdd 0 plate_driver units=128
xd6 p6 dac track vref6 vdd 0 plate_driver units=64
xd5 p5 dac track vref5 vdd 0 plate_driver units=32
xd4 p4 dac track vref4 vdd 0 plate_driver units=16
xd3 p3 dac track vref3 vdd 0 plate_driver units=8
xd2 p2 dac track vref2 vdd 0 plate_driver units=4
xd1 p1 dac track vref1 vdd 0 plate_driver units=2
xd0 p0 dac track vref0 vdd 0 plate_driver units=1
xdt pt dac track vreft vdd 0 plate_driver units=1
xarray top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt cdac

* the top plate floats in the converter; this only gives it a DC level
rtop top 0 1e12

.control
let weights = vector(11)
let index = 0
set store = $curplot
foreach plate 9 8 7 6 5 4 3 2 1 0 t
  alter vr$plate acmag = 1
  ac lin 1 1k 1k
  let {$store}.weights[{$store}.index] = mag(v(top))
  let {$store}.index = {$store}.index + 1
  alter vr$plate acmag = 0
end
setplot $store

* weights[0] is bit 9, weights[10] the terminating unit
let total = mean(weights) * length(weights)
let max_error_lsb = 0
let bit = 9
while bit >= 0
  let error = weights[9 - bit] / total * 1024 - 2^bit
  echo "bit $&bit error $&error"
  if abs(error) > max_error_lsb
    let max_error_lsb = abs(error)
  end
  let bit = bit - 1
end
echo "max_error_lsb = $&max_error_lsb"
.endc
.end
