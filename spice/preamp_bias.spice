* Preamplifier bias
.subckt preamp_bias bias vdd vss

* Chain
* five load units: the tail's 1:5 mirror then puts the output common mode at (vdd - vsg) / 2
xrb1 bias rb1 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb5 rb4 vss vss sky130_fd_pr__res_high_po w=1.41 l=100

* Diode
* lvt and W/L 4 keep vsg small, and the output common mode is half of vdd - vsg
xmb bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends
