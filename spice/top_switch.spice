* Top-plate switch to VCM
.subckt top_switch top vcm track_top vss
* W/L 27 for under 0.45 kohm when slow and cold
xn top track_top vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
