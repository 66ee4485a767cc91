[[spec]]
name = "codes"
figure = "convert.max_error_lsb"
max = 4
unit = "LSB"
about = "Worst code error"

[[spec]]
name = "noise"
figure = "noise.noise_mv"
max = 0.4
stretch = true
unit = "mV"
about = "Comparator noise"
