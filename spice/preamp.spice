* Comparator preamplifier
.subckt preamp inp inn outp outn vdd vss

* Bias
* five load units: the mirror's 1:5 then puts the output common mode at (vdd - vsg) / 2
xrb1 bias rb1 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=100
xrb5 rb4 vss vss sky130_fd_pr__res_high_po w=1.41 l=100
* lvt and W/L 4 keep vsg small, and the output common mode is half of vdd - vsg
xmb bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Tail
* five times the bias device; keeps saturation with 0.43 V across it when slow and cold
xmt tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Input pair
* 405 um2 a device for 0.54 mV of threshold mismatch; W/L 180 for gm/Id near 16
xmp outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=270 l=1.5 as=78.3 ad=78.3 ps=540.58 pd=540.58
xmn outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=270 l=1.5 as=78.3 ad=78.3 ps=540.58 pd=540.58

* Loads
* 23 kohm for a gain near 7.5; 141 um2 a resistor keeps their mismatch near 0.2 mV at the input
xrp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=100
xrn outn vss vss sky130_fd_pr__res_high_po w=1.41 l=100
.ends
