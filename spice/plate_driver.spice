* Bottom-plate driver with break-before-make against the sample gate
.subckt plate_driver plate dac track vref vdd vss units=1
.param wpo={max(0.5, 0.06*units)} wno={max(0.42, 0.016*units)}
.param wpn={max(1, 0.008*units)} wnn={max(0.65, 0.008*units)}
.param wpr={max(1, 0.004*units)} wnr={max(0.65, 0.002*units)}

* turn-on delay, 2.3 ns (2.8 ns slow and cold), outlasts the sample gates turning off
xd1p late_b track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd1n late_b track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd2p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xd2n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* enable: rises only once both track and its late copy are low, falls with track
xe1p en_m track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xe2p en late en_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xe1n en track vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xe2n en late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xeip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* PMOS gate: low when enabled with dac high, sized with the output device
xgp1 gp en vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l=0.15 as={wpn*0.29} ad={wpn*0.29} ps={2*(wpn+0.29)} pd={2*(wpn+0.29)}
xgp2 gp dac vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l=0.15 as={wpn*0.29} ad={wpn*0.29} ps={2*(wpn+0.29)} pd={2*(wpn+0.29)}
xgn1 gp en gp_m vss sky130_fd_pr__nfet_01v8 w={wnn} l=0.15 as={wnn*0.29} ad={wnn*0.29} ps={2*(wnn+0.29)} pd={2*(wnn+0.29)}
xgn2 gp_m dac vss vss sky130_fd_pr__nfet_01v8 w={wnn} l=0.15 as={wnn*0.29} ad={wnn*0.29} ps={2*(wnn+0.29)} pd={2*(wnn+0.29)}

* NMOS gate: high when enabled with dac low
xrp1 gn_m en_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l=0.15 as={wpr*0.29} ad={wpr*0.29} ps={2*(wpr+0.29)} pd={2*(wpr+0.29)}
xrp2 gn dac gn_m vdd sky130_fd_pr__pfet_01v8 w={wpr} l=0.15 as={wpr*0.29} ad={wpr*0.29} ps={2*(wpr+0.29)} pd={2*(wpr+0.29)}
xrn1 gn en_b vss vss sky130_fd_pr__nfet_01v8 w={wnr} l=0.15 as={wnr*0.29} ad={wnr*0.29} ps={2*(wnr+0.29)} pd={2*(wnr+0.29)}
xrn2 gn dac vss vss sky130_fd_pr__nfet_01v8 w={wnr} l=0.15 as={wnr*0.29} ad={wnr*0.29} ps={2*(wnr+0.29)} pd={2*(wnr+0.29)}

* output pair
* lvt: a standard PMOS has only 1.2 V of gate drive from VREF, under the 1.26 V it needs when slow and cold
* 0.06 um a unit puts the MSB near 230 ohm when slow and cold, under the 850 ohm that 0.25 LSB at T/2 allows
xpo plate gp vref vref sky130_fd_pr__pfet_01v8_lvt w={wpo} l=0.35 as={wpo*0.29} ad={wpo*0.29} ps={2*(wpo+0.29)} pd={2*(wpo+0.29)}
* MSB near 90 ohm when slow and cold
xno plate gn vss vss sky130_fd_pr__nfet_01v8 w={wno} l=0.15 as={wno*0.29} ad={wno*0.29} ps={2*(wno+0.29)} pd={2*(wno+0.29)}
.ends
