integrator start-up from a supply ramp with pd low and rst high
.option noopiter

* SUPPLY RAMP AND CONTROLS
vdd vdd 0 pwl(0 0 10u {vdd})
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* pd and rst come from kit inverters on the ramping supply, as the logic would drive them
xpd vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xrst 0 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

.include ip/ulutherm_afe.sp
xafe vdd 0 clk pd rst bs vo vm ulutherm_afe

* SAVED VECTORS
.save v(clk) v(vo) v(vm)

.control
tran 5n 30u
write startup.raw v(clk) v(vo) v(vm)
.endc
.end
