capacitance of each bit and of each whole top plate, arrays with the comparator and top switches
.include $ROOT/spice/comparator.spice

* Supply, strobe and track_top
* strobe low: the latch is in reset and loads the preamplifier, as while the plates settle;
* track_top low: the top switches are open, as through the search
vdd vdd 0 {vdd}
vss vss 0 0
xbuf_strobe vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4
cw_strobe strobe vss 10f
xbuf_track_top vss vss vss vdd vdd track_top sky130_fd_sc_hd__buf_4
cw_track_top track_top vss 10f
vcm vcm 0 {vcm}

* Top plates
* driven in antiphase, as the complementary plates move them in a search, so that the
* preamplifier's Miller capacitance carries its differential gain
vtop_p top_p 0 dc {vcm} ac 0.5
vtop_n top_n 0 dc {vcm} ac 0.5 180

* Bit lines
* one source a line: its current is that line's capacitance to the top plate alone
vp9 p9 0 0
vp8 p8 0 0
vp7 p7 0 0
vp6 p6 0 0
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vpt pt 0 0
vn9 n9 0 0
vn8 n8 0 0
vn7 n7 0 0
vn6 n6 0 0
vn5 n5 0 0
vn4 n4 0 0
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vnt nt 0 0

* arrays, top switches and the comparator, wired as in the converter
xarray_p top_p p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt cdac
xarray_n top_n n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 nt cdac
xtop_p top_p vcm track_top vss top_switch
xtop_n top_n vcm track_top vss top_switch
* trim at its middle code, 128
xcomp top_n top_p strobe comp vdd vss vss vss vss vss vss vss vdd vss comparator
cwcomp comp vss 5f
xload comp vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2

* One array alone
* all its lines on one source, for the top plate's own parasitic inside the array
vtop_alone top_alone 0 dc {vcm} ac 0.5
valone alone_lines 0 0
xalone top_alone alone_lines alone_lines alone_lines alone_lines alone_lines alone_lines alone_lines
+ alone_lines alone_lines alone_lines alone_lines cdac

.ic v(comp)=0

* 100 kHz is far under the preamplifier's pole, as in alpha.sp
.control
ac lin 1 100k 100k
let omega = 2 * pi * 100k

* a source's current flows into its + node, so a line draws +jwC and a top source -jwC
foreach line p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
  let c = imag(i(v$line) / v(top_p)) / omega
  echo "cap_$line = $&c"
end
foreach line n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 nt
  let c = imag(i(v$line) / v(top_n)) / omega
  echo "cap_$line = $&c"
end
let top_p_total = -imag(i(vtop_p) / v(top_p)) / omega
let top_n_total = -imag(i(vtop_n) / v(top_n)) / omega
let alone_total = -imag(i(vtop_alone) / v(top_alone)) / omega
let alone_lines = imag(i(valone) / v(top_alone)) / omega
echo "top_p_total = $&top_p_total"
echo "top_n_total = $&top_n_total"
echo "alone_total = $&alone_total"
echo "alone_lines = $&alone_lines"
.endc
.end
