integrator settling, both packets, bs from a source
.option reltol=1e-5 vntol=1e-7 noopiter
.option klu

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 1u 0.2n 0.2n 0.5u 1u)
xclk clk0 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vpd pd 0 0
vrst rst0 0 pwl(0 {vdd} 2.2u {vdd} 2.2002u 0)
rrst rst0 rst 1k
* seven packets of +alpha*dVBE and five of -VBE, close to mu at 27 C, so vo stays in range
vbs bs0 0 pwl(0 0 3.02u 0 3.0202u {vdd} 4.02u {vdd} 4.0202u 0 5.02u 0 5.0202u {vdd} 6.02u {vdd} 6.0202u 0 8.02u 0
+ 8.0202u {vdd} 9.02u {vdd} 9.0202u 0 10.02u 0 10.0202u {vdd} 11.02u {vdd} 11.0202u 0 13.02u 0
+ 13.0202u {vdd} 14.02u {vdd} 14.0202u 0 15.02u 0 15.0202u {vdd} 16.02u {vdd} 16.0202u 0 17.02u 0
+ 17.0202u {vdd} 18.02u {vdd} 18.0202u 0 20.02u 0 20.0202u {vdd})
rbs bs0 bs 1k
xbsb bs 0 0 vdd vdd bsb sky130_fd_sc_hd__inv_1

* BLOCKS
xpwr vdd 0 pd vdda_fe vdda_int ut_pwrsw
xfe vdda_fe 0 vbe1 vbe8 ut_frontend
xsmp vdd 0 clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk ut_sampler
xint vdda_int vdd 0 vg vo vm az azb oe oeb ut_integrator
xcmp vdd 0 vo vm cclk pd q qb ut_comparator

* ROUTES
.include ip/ulutherm_afe.sp
xrt 0 vbe1 vbe8 vg vo vm az azb oe oeb cclk bs bsb pd vdda_fe vdda_int ut_routes

* SAVED VECTORS
.save v(clk) v(vo) v(cclk) v(oe) v(az)

.control
tran 1n 21u 0 1n
write settle.raw v(clk) v(vo) v(cclk) v(oe) v(az)
.endc
.end
