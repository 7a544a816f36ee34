ones-density over 128 cycles, whole circuit with the logic in d_cosim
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

xctrl vdd 0 clk rstn en 0 0 0 bs pd rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ut_ctrl_cosim
xafe vdd 0 clk pd rst bs vo vm ulutherm_afe
cw_rst rst 0 15f

* SAVED VECTORS
* vo against vg, the amplifier's input, gives the integrator state at each comparator decision.
* The front end's own nodes at the end of each phi1 give VBE and dVBE for mu.
.save v(clk) v(rst) v(bs) v(vo) v(xafe.vg) v(xafe.vbe1) v(xafe.vbe8)

.control
* The same 128 cycles at a 500 ns largest step gave the same decisions and states (design notes)
tran 100n 140u
write density.raw v(clk) v(rst) v(bs) v(vo) v(xafe.vg) v(xafe.vbe1) v(xafe.vbe8)
rusage
.endc
.end
