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

* Only pd and rst drive the IP, so only they get kit buffers. The bench reads code, frac, valid
* and busy at the bridge, which keeps 84 idle transistors out of every Newton iteration.
aout [d_pd d_rst d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_frac0 d_frac1 d_valid d_busy]
+ [a_pd a_rst code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ frac0 frac1 valid busy] ut_ctrl_cosim_out
.model ut_ctrl_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuf_pd a_pd vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_rst a_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2

.ends ut_ctrl_cosim
