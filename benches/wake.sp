wake-up from en with the logic as kit cells, sampler and integrator held in reset
.option noopiter
.include ip/ulutherm.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* en steps 5 ns after a rising clk edge, the latest start for the reset synchroniser
ven en0 0 pwl(0 0 2.505u 0 2.5052u {vdd})
ren en0 en 1k
vrstn rstn 0 {vdd}
* reset is held from a source, so vo stays at its self-bias point for the whole record
vrst rst0 0 {vdd}
rrst rst0 rst 1k

xctrl vdd 0 clk rstn en 0 0 0 bs pd ctrl_rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ut_ctrl
xafe vdd 0 clk pd rst bs vo vm ulutherm_afe

* SAVED VECTORS
.save v(en) v(vo) v(pd) v(clk)

.control
tran 5n 22.505u
write wake.raw v(en) v(vo) v(pd) v(clk)
.endc
.end
