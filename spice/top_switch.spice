* Top-plate switch to VCM
.subckt top_switch top vcm track_top vss
* W/L 53, about 260 ohm when slow and cold: W/L 27 gives 520 ohm there, over the 0.45 kohm tracking allows
* off-state leakage tens of pA when fast and hot, far under the 29 nA budget
xn top track_top vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends
