* Bottom-plate sampling gate
.subckt sample_gate in plate track track_b vdd vss units=1
.param wn={max(1, 0.3*units)} wp={max(4, 1.2*units)}

* lvt pair: a standard-VT gate has a 54 kohm dead band near 0.95 V when slow and cold
* widths in proportion to the plate keep every bit under 0.85 ns when slow and cold
xn in track plate vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
* four times the NMOS width: the PMOS alone carries the top of the range
xp in track_b plate vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends
