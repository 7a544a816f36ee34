.subckt ut_ctrl_cosim vdd vss clk rst_n en osr0 osr1 osr2 bs pd rst
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 frac0 frac1 valid busy

* INPUT BRIDGES

* One threshold at half supply, with no band between in_low and in_high. A
* band passes an unknown state to Icarus, where 0-x-1 is two rising edges,
* so a clock edge would be counted twice.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(osr0 vss) %vd(osr1 vss) %vd(osr2 vss) %vd(bs vss)]
+ [d_clk d_rst_n d_en d_osr0 d_osr1 d_osr2 d_bs] ut_ctrl_cosim_in
.model ut_ctrl_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* RTL IN ICARUS

* signoff replaces $ROOT with the project root and links the compiled model
* into the run folder, because ngspice lowers the case of sim_args.
adut [d_clk d_rst_n d_en d_osr0 d_osr1 d_osr2 d_bs]
+ [d_pd d_rst d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_frac0 d_frac1 d_valid d_busy] ut_ctrl_cosim_rtl
.model ut_ctrl_cosim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ut_ctrl_cosim.vvp"] delay=1p

* OUTPUT BRIDGES AND KIT BUFFERS

aout [d_pd d_rst d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_frac0 d_frac1 d_valid d_busy]
+ [a_pd a_rst a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_code6 a_code7 a_code8 a_code9
+ a_frac0 a_frac1 a_valid a_busy] ut_ctrl_cosim_out
.model ut_ctrl_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuf_pd a_pd vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_rst a_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_code0 a_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 a_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 a_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 a_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code4 a_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code5 a_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf_code6 a_code6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf_code7 a_code7 vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
xbuf_code8 a_code8 vss vss vdd vdd code8 sky130_fd_sc_hd__buf_2
xbuf_code9 a_code9 vss vss vdd vdd code9 sky130_fd_sc_hd__buf_2
xbuf_frac0 a_frac0 vss vss vdd vdd frac0 sky130_fd_sc_hd__buf_2
xbuf_frac1 a_frac1 vss vss vdd vdd frac1 sky130_fd_sc_hd__buf_2
xbuf_valid a_valid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xbuf_busy a_busy vss vss vdd vdd busy sky130_fd_sc_hd__buf_2

.ends ut_ctrl_cosim
