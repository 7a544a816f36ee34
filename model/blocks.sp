* loop blocks for the model fit: front end over temperature and charge packets, bs from a source
.option klu
* trtol 1, as XSPICE sets it in the whole-circuit benches. At the default of 7 the phase chain's
* edges were taken in steps long enough to leave up to 24 mV on Cint (design notes).
.option trtol=1

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
* clk is high from the start, so every operating point finds the sampler in phi1 with its latches
* open and driven by rst and bs: with clk low a latch could settle at mid-supply, and one point of
* a front-end sweep read vbe1 6 mV low (design notes)
vclk clk0 0 pulse({vdd} 0 1u 0.2n 0.2n 0.5u 1u)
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

* ROUTES
* those of ulutherm_afe (model/fit.py includes it), and the loads of the unused decision
xrt 0 vbe1 vbe8 vg vo vm az azb oe oeb cclk bs bsb pd vdda_fe vdda_int ut_routes
cw_q q 0 10f
cw_qb qb 0 10f
