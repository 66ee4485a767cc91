* alnus-sar analog core
.subckt sar_analog vdd vss vref vcm inp inn track_top track d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 strobe comp
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* track and track_top
xbuf_track_top track_top vss vss vdd vdd track_top_i sky130_fd_sc_hd__buf_4
xbuf_track track vss vss vdd vdd track_i sky130_fd_sc_hd__buf_16
* track_b straight from the input so that both gate edges arrive together
xinv_track track vss vss vdd vdd track_b_i sky130_fd_sc_hd__inv_16
cw_track_top track_top_i vss 10f
cw_track track_i vss 40f
cw_track_b track_b_i vss 40f

* bits, true to P and complement to N
xbufp9 d9 vss vss vdd vdd dp9 sky130_fd_sc_hd__buf_2
xbufp8 d8 vss vss vdd vdd dp8 sky130_fd_sc_hd__buf_2
xbufp7 d7 vss vss vdd vdd dp7 sky130_fd_sc_hd__buf_2
xbufp6 d6 vss vss vdd vdd dp6 sky130_fd_sc_hd__buf_2
xbufp5 d5 vss vss vdd vdd dp5 sky130_fd_sc_hd__buf_2
xbufp4 d4 vss vss vdd vdd dp4 sky130_fd_sc_hd__buf_2
xbufp3 d3 vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_2
xbufp2 d2 vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbufp1 d1 vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbufp0 d0 vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_2
xinvn9 d9 vss vss vdd vdd dn9 sky130_fd_sc_hd__inv_2
xinvn8 d8 vss vss vdd vdd dn8 sky130_fd_sc_hd__inv_2
xinvn7 d7 vss vss vdd vdd dn7 sky130_fd_sc_hd__inv_2
xinvn6 d6 vss vss vdd vdd dn6 sky130_fd_sc_hd__inv_2
xinvn5 d5 vss vss vdd vdd dn5 sky130_fd_sc_hd__inv_2
xinvn4 d4 vss vss vdd vdd dn4 sky130_fd_sc_hd__inv_2
xinvn3 d3 vss vss vdd vdd dn3 sky130_fd_sc_hd__inv_2
xinvn2 d2 vss vss vdd vdd dn2 sky130_fd_sc_hd__inv_2
xinvn1 d1 vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_2
xinvn0 d0 vss vss vdd vdd dn0 sky130_fd_sc_hd__inv_2

* terminating units: P plate low, N plate at VREF
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* arrays
xside_p top_p inp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 tie_lo track_i track_b_i vref vdd vss dac_side
xside_n top_n inn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tie_hi track_i track_b_i vref vdd vss dac_side
xtop_p top_p vcm track_top_i vss top_switch
xtop_n top_n vcm track_top_i vss top_switch

* trim code
xbuft7 trim7 vss vss vdd vdd trim7_i sky130_fd_sc_hd__buf_2
xbuft6 trim6 vss vss vdd vdd trim6_i sky130_fd_sc_hd__buf_2
xbuft5 trim5 vss vss vdd vdd trim5_i sky130_fd_sc_hd__buf_2
xbuft4 trim4 vss vss vdd vdd trim4_i sky130_fd_sc_hd__buf_2
xbuft3 trim3 vss vss vdd vdd trim3_i sky130_fd_sc_hd__buf_2
xbuft2 trim2 vss vss vdd vdd trim2_i sky130_fd_sc_hd__buf_2
xbuft1 trim1 vss vss vdd vdd trim1_i sky130_fd_sc_hd__buf_2
xbuft0 trim0 vss vss vdd vdd trim0_i sky130_fd_sc_hd__buf_2

* comparator, 1 when top_n is above top_p
xbuf_strobe strobe vss vss vdd vdd strobe_i sky130_fd_sc_hd__buf_4
cw_strobe strobe_i vss 10f
xcomparator top_n top_p strobe_i comp_i trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i vdd vss
+ comparator
xbuf_comp comp_i vss vss vdd vdd comp sky130_fd_sc_hd__buf_2
.ends
