wake-up from en with the logic as kit cells, timed inside the reset that ut_ctrl holds after en
.option noopiter
.option klu
.include ip/ulutherm.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* en steps 5 ns after a falling clk edge. The comparator clock is stopped in sleep and first rises
* at the next rising clk edge, so nearly 500 ns after en are seen before the first kick.
ven en0 0 pwl(0 0 1.005u 0 1.0052u {vdd})
ren en0 en 1k
vrstn rstn 0 {vdd}

* ut_ctrl drives rst itself: high from en until its fifth rising clk edge, at 5.5 us
xdut vdd 0 clk rstn en 0 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ulutherm

* SAVED VECTORS
* vo and vm are timed; cclk's edges start the blanking of the comparator's kicks, and rst's fall
* ends the part of the record that is timed.
.save v(en) v(clk) v(xdut.rst) v(xdut.xafe.cclk) v(xdut.vo) v(xdut.vm)

.control
tran 5n 5.8u
write wake.raw v(en) v(clk) v(xdut.rst) v(xdut.xafe.cclk) v(xdut.vo) v(xdut.vm)
.endc
.end
