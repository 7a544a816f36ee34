integrator start-up from supply ramps of 10 us and 1 us with pd low and rst high
.option noopiter
.option klu

* SUPPLY RAMPS
* Two copies of the front end, each on its own supply. One ramps over 10 us; the other ramps over
* 1 us, as a power switch would, and so that vo cannot simply follow the ramp. Both ramps end at
* 10 us, where the timing starts.
vdd10 vdd10 0 pwl(0 0 10u {vdd})
vdd1 vdd1 0 pwl(0 0 9u 0 10u {vdd})

* CONTROLS
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
* clk, pd and rst come from kit inverters on each ramping supply, as the logic would drive them
rclk10 clk0 clkin10 1k
xclk10 clkin10 0 0 vdd10 vdd10 clkb10 sky130_fd_sc_hd__inv_1
xclk210 clkb10 0 0 vdd10 vdd10 clk10 sky130_fd_sc_hd__inv_1
xpd10 vdd10 0 0 vdd10 vdd10 pd10 sky130_fd_sc_hd__inv_1
xrst10 0 0 0 vdd10 vdd10 rst10 sky130_fd_sc_hd__inv_1
rclk1 clk0 clkin1 1k
xclk1 clkin1 0 0 vdd1 vdd1 clkb1 sky130_fd_sc_hd__inv_1
xclk21 clkb1 0 0 vdd1 vdd1 clk1 sky130_fd_sc_hd__inv_1
xpd1 vdd1 0 0 vdd1 vdd1 pd1 sky130_fd_sc_hd__inv_1
xrst1 0 0 0 vdd1 vdd1 rst1 sky130_fd_sc_hd__inv_1

.include ip/ulutherm_afe.sp
xafe10 vdd10 0 clk10 pd10 rst10 bs10 vo10 vm10 ulutherm_afe
xafe1 vdd1 0 clk1 pd1 rst1 bs1 vo1 vm1 ulutherm_afe

* SAVED VECTORS
* cclk's edges start the blanking of the comparator's kicks
.save v(xafe10.cclk) v(xafe1.cclk) v(vo10) v(vm10) v(vo1) v(vm1)

.control
tran 5n 30u
write startup.raw v(xafe10.cclk) v(xafe1.cclk) v(vo10) v(vm10) v(vo1) v(vm1)
.endc
.end
