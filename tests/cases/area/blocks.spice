* small hierarchy with a known device area
.subckt leaf a b vss units=1
.param w={max(1, 0.5*units)}
xn a b vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt top a b vdd vss
xone a b vss leaf units=4
xtwo a b vss leaf units=1
xload a vss vss sky130_fd_pr__res_high_po w=1.41 l=100
xbuf a vss vss vdd vdd b sky130_fd_sc_hd__buf_2
xarray a b cdac
.ends
