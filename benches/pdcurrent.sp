power-down supply current with the clock running
.option noopiter
.option klu
.include ip/ulutherm.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CONTROLS
* The clock's last kit inverter runs from the IP's own supply, so the charge that the clk pin takes
* at each edge is in the figure, with the inverter's own switching charge on top of it.
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
ven en 0 0
vrstn rstn 0 {vdd}

xdut vdd 0 clk rstn en 0 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ulutherm

* SAVED VECTORS
.save vdd#branch

.control
tran 5n 30u
meas tran idd avg i(vdd) from=10u to=30u
let pd_na = -idd * 1e9
echo "pd_na = $&pd_na"
.endc
.end
