* Comparator preamplifier
.subckt preamp inp inn outp outn bias vdd vss

* Tail
* five times the bias cell's diode; keeps saturation with 0.43 V across it when slow and cold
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
