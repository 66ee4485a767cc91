* sar_ctrl through d_cosim, with analog bridges on every port

.subckt controller clk rst_n comp cal track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2
+ dac1 dac0 strobe data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sampled
+ calibrated trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* Inputs at half the supply
ainputs [clk rst_n comp cal] [logic_clk logic_rst_n logic_comp logic_cal] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Verilated controller
* Its 240 ps delay, the input bridge and half an output edge make about 300 ps from clock to
* output. The library is built by `make cosim`.
alogic [logic_clk logic_rst_n logic_comp logic_cal]
+ [logic_track_top logic_track logic_dac9 logic_dac8 logic_dac7 logic_dac6 logic_dac5 logic_dac4
+ logic_dac3 logic_dac2 logic_dac1 logic_dac0 logic_strobe logic_data9 logic_data8 logic_data7
+ logic_data6 logic_data5 logic_data4 logic_data3 logic_data2 logic_data1 logic_data0 logic_valid
+ logic_sampled logic_calibrated logic_trim7 logic_trim6 logic_trim5 logic_trim4 logic_trim3
+ logic_trim2 logic_trim1 logic_trim0] controller_logic
.model controller_logic d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=240p

* Outputs from 0 to VDD
* These bridges stand in for the controller's output flip-flops, so they swing rail to rail with
* 100 ps edges, as an output cell of sky130_fd_sc_hd does into a few gate loads.
aoutputs
+ [logic_track_top logic_track logic_dac9 logic_dac8 logic_dac7 logic_dac6 logic_dac5 logic_dac4
+ logic_dac3 logic_dac2 logic_dac1 logic_dac0 logic_strobe logic_data9 logic_data8 logic_data7
+ logic_data6 logic_data5 logic_data4 logic_data3 logic_data2 logic_data1 logic_data0 logic_valid
+ logic_sampled logic_calibrated logic_trim7 logic_trim6 logic_trim5 logic_trim4 logic_trim3
+ logic_trim2 logic_trim1 logic_trim0]
+ [track_top track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe data9 data8 data7
+ data6 data5 data4 data3 data2 data1 data0 valid sampled calibrated trim7 trim6 trim5 trim4
+ trim3 trim2 trim1 trim0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends
