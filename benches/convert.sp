one 1024-cycle conversion read from the decimation counter, logic in d_cosim
.option noopiter
* KLU gives the same waveforms as Sparse here, about 15% sooner
.option klu
.include ip/ulutherm_afe.sp
.include benches/ut_ctrl_cosim.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CONTROLS
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
ven en0 0 pwl(0 0 2.505u 0 2.5052u {vdd})
ren en0 en 1k
vrstn rstn 0 {vdd}

* osr = 3 selects 1024 cycles
vosr osr1 0 {vdd}
xctrl vdd 0 clk rstn en osr1 osr1 0 bs pd rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ut_ctrl_cosim
xafe vdd 0 clk pd rst bs vo vm ulutherm_afe
cw_rst rst 0 15f

* SAVED VECTORS
* The front end's own nodes at the end of each phi1 give VBE and dVBE for mu. The rail shows a
* wrong solution of the front end if one is ever accepted.
.save v(clk) v(rst) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(xafe.vbe1) v(xafe.vbe8) v(xafe.vdda_fe)

.control
tran 100n 1036u
write convert.raw v(clk) v(rst) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(xafe.vbe1) v(xafe.vbe8)
meas tran fe_min min v(xafe.vdda_fe) from=10u to=1036u
rusage
.endc
.end
