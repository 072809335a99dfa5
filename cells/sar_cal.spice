.subckt sar_cal clk en comp code0 code1 code2 code3 half done clkcomp vdd vss

* INPUT BUFFERS
* clkbuf_2 as the clock root takes the 200 ps pin edge and fans out to the logic and the comparator
xclkroot clk vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_2
* clkbuf_4 drives the StrongARM clock and precharge gates
xclkcomp clk_int vss vss vdd vdd clkcomp sky130_fd_sc_hd__clkbuf_4
* buf_1 for en and comp, each read by one bridge
xenbuf en vss vss vdd vdd en_int sky130_fd_sc_hd__buf_1
xcompbuf comp vss vss vdd vdd comp_int sky130_fd_sc_hd__buf_1

* WIRE ESTIMATES
cwclk clk_int vss 5f
cwen en_int vss 3f
cwcomp comp_int vss 3f
cwcode0 code0_int vss 3f
cwcode1 code1_int vss 3f
cwcode2 code2_int vss 3f
cwcode3 code3_int vss 3f
cwdone done_int vss 3f
cwhalf half_int vss 3f

* LOGIC
* The input vector is {comp, en, clk} and the output vector {half, done, code[3:0]},
* both most significant bit first, which is how vlnggen numbers the ports.
abridgein [comp_int en_int clk_int] [comp_d en_d clk_d] sar_cal_in
adut [comp_d en_d clk_d] [half_d done_d code3_d code2_d code1_d code0_d] sar_cal_rtl
abridgeout [half_d done_d code3_d code2_d code1_d code0_d] [half_int done_int code3_int code2_int code1_int code0_int] sar_cal_out

* Bridges switch at mid-supply with 1 ps of delay, since the kit buffers carry
* the real input delay. The 350 ps on the RTL outputs is a kit flop's clock to output.
.model sar_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sar_cal_rtl d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=350p
.model sar_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
* buf_2 for a DAC switch driver gate and the 20 fF pin load
xcode0buf code0_int vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1buf code1_int vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2buf code2_int vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode3buf code3_int vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xdonebuf done_int vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xhalfbuf half_int vss vss vdd vdd half sky130_fd_sc_hd__buf_1
.ends
