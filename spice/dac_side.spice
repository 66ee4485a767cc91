* One side of the capacitor DAC
.subckt dac_side top in d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dt track track_b vref vdd vss

xarray top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt cdac

* sample gates
xs9 in p9 track track_b vdd vss sample_gate units=512
xs8 in p8 track track_b vdd vss sample_gate units=256
xs7 in p7 track track_b vdd vss sample_gate units=128
xs6 in p6 track track_b vdd vss sample_gate units=64
xs5 in p5 track track_b vdd vss sample_gate units=32
xs4 in p4 track track_b vdd vss sample_gate units=16
xs3 in p3 track track_b vdd vss sample_gate units=8
xs2 in p2 track track_b vdd vss sample_gate units=4
xs1 in p1 track track_b vdd vss sample_gate units=2
xs0 in p0 track track_b vdd vss sample_gate units=1
xst in pt track track_b vdd vss sample_gate units=1

* plate drivers
xd9 p9 d9 track vref vdd vss plate_driver units=512
xd8 p8 d8 track vref vdd vss plate_driver units=256
xd7 p7 d7 track vref vdd vss plate_driver units=128
xd6 p6 d6 track vref vdd vss plate_driver units=64
xd5 p5 d5 track vref vdd vss plate_driver units=32
xd4 p4 d4 track vref vdd vss plate_driver units=16
xd3 p3 d3 track vref vdd vss plate_driver units=8
xd2 p2 d2 track vref vdd vss plate_driver units=4
xd1 p1 d1 track vref vdd vss plate_driver units=2
xd0 p0 d0 track vref vdd vss plate_driver units=1
xdt pt dt track vref vdd vss plate_driver units=1
.ends
