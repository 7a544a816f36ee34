* loop blocks for the model fit: front end over temperature and charge packets, bs from a source
.option klu
* trtol 1, as XSPICE sets it in the whole-circuit benches. At the default of 7 the phase chain's
* edges were taken in steps long enough to leave up to 24 mV on Cint (design notes).
.option trtol=1

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* CONTROLS
* rst and bs are PWL sources that model/fit.py sets for each run. bs moves 20 ns after a rising
* clk edge, as the comparator output does.
vpd pd 0 0
vrst rst0 0 pwl(0 {vdd} 1 {vdd})
rrst rst0 rst 1k
vbs bs0 0 pwl(0 0 1 0)
rbs bs0 bs 1k
xbsb bs 0 0 vdd vdd bsb sky130_fd_sc_hd__inv_1

* BLOCKS
* The comparator is the integrator's load, and its decision q is read but drives nothing.
xpwr vdd 0 pd vdda_fe vdda_int ut_pwrsw
xfe vdda_fe 0 vbe1 vbe8 ut_frontend
xsmp vdd 0 clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk ut_sampler
xint vdda_int vdd 0 vg vo vm az azb oe oeb ut_integrator
xcmp vdd 0 vo vm cclk pd q qb ut_comparator

* WIRE LOADS
cw_vbe1 vbe1 0 20f
cw_vbe8 vbe8 0 20f
cw_cclk cclk 0 10f
cw_q q 0 10f
cw_qb qb 0 10f
