conversion power at 1 MHz over 32 cycles and over the power bench's 16, logic as kit cells
* Outside CI (benches/power32.toml): the power bench's deck, run on to 32 cycles, so that one run
* shows whether its 16-cycle average stands for the plan's 32.
.option noopiter
.option klu
.include ip/ulutherm.sp

* SUPPLIES
* the clock driver has a supply of its own, so vdd carries the IP alone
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

xdut vdd 0 clk rstn en 0 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ulutherm

* SAVED VECTORS
.save v(vdd) vdd#branch

.control
tran 5n 42.5u
meas tran idd avg i(vdd) from=10.5u to=42.5u
meas tran vsup avg v(vdd) from=10.5u to=42.5u
meas tran idd16 avg i(vdd) from=10.5u to=26.5u
meas tran vsup16 avg v(vdd) from=10.5u to=26.5u
let conv_power_uw = -idd * vsup * 1e6
let conv_power16_uw = -idd16 * vsup16 * 1e6
let diff_pct = 100 * (conv_power16_uw - conv_power_uw) / conv_power_uw
echo "conv_power_uw = $&conv_power_uw"
echo "conv_power16_uw = $&conv_power16_uw"
echo "diff_pct = $&diff_pct"
.endc
.end
