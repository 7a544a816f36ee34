rail jump: front end, power switch, plate switches and integrator, 40 us at a 5 ns largest step
* Reproduces the wrong solution of the design note "The front-end rail jumped to -1.8 V in one
* time step at ss_cold and 70 C" without the logic and the comparator. The plate switches of
* ut_sampler kick vbe1 and vbe8 as in conversion, and bs comes from a source. The kit cells stay:
* the jump comes at a crossing of ut_sampler's comparator-window detector (x.616 us) inside a 5 ns
* step, and plain switches with a kick source did not reproduce it. With the three-segment front
* end of commit 236fa7c every run at ss_cold and 69 to 71 C jumps, between 16.6 and 37.6 us:
* vdda_fe to -1.0 V, vbe1 to 3.5 V, the nodes between the resistor segments to -136 and -406 V,
* and fe_min reads about -2.11 V. A correct run keeps fe_min at the rail (1.61 V at ss_cold) and
* vbe1_max under 0.70 V. About 3 minutes of CPU a run.
* The deck needs the kit-cell ut_sampler and benches/kit_cells.sp of commit 236fa7c, so it runs in
* a checkout of that commit, from its root, with a scratch configuration:
*   include = "signoff/ulutherm.toml"
*   [[bench]]
*   name = "rail_jump"
*   deck = "tests/cases/rail_jump.sp"
* and `signoff sim signoff/dev_rail.toml rail_jump --corner ss_cold --at temp=69,70,71`. For
* another largest step, copy the deck with only the tran line changed.
.include benches/kit_cells.sp
vkit vkit 0 {vdd}
xkit vkit 0 ut_kit_cells
.option noopiter
* The co-simulated logic holds trtol at 1 in the whole-circuit benches; so does this deck.
.option trtol=1

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
* pd and rst as ut_ctrl gives them in the density bench: awake at 2.505 us, reset until 7.501 us
vpd apd 0 pwl(0 {vdd} 2.505u {vdd} 2.5052u 0)
vrst arst 0 pwl(0 {vdd} 7.501u {vdd} 7.5012u 0)
xbuf_pd apd 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_rst arst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
* bs in place of the comparator: ones-density 0.4, changing after the decision
vbs abs 0 pulse(0 {vdd} 0.62u 0.2n 0.2n 2.8u 7u)
xbuf_bs abs 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2
xinvbs bs 0 0 vdd vdd bsb sky130_fd_sc_hd__inv_1

* BLOCKS, WIRED AS IN ulutherm_afe
xpwr vdd 0 pd vdda_fe vdda_int ut_pwrsw
xfe vdda_fe 0 vbe1 vbe8 ut_frontend
xsmp vdd 0 clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk ut_sampler
xint vdda_int vdd 0 vg vo vm az azb oe oeb ut_integrator
cw_vbe1 vbe1 0 20f
cw_vbe8 vbe8 0 20f
cw_vg vg 0 3f
cw_vo vo 0 8f
cw_vm vm 0 5f
cw_az az 0 10f
cw_azb azb 0 10f
cw_oe oe 0 10f
cw_oeb oeb 0 10f
cw_cclk cclk 0 10f
cw_bs bs 0 10f
cw_bsb bsb 0 10f
cw_pd pd 0 15f
cw_fe vdda_fe 0 10f
cw_int vdda_int 0 20f
cw_rst rst 0 15f

.save v(vdda_fe) v(vbe1) v(vbe8) v(vg) v(vo) v(clk) v(xsmp.ramp)
.control
tran 5n 40u
write rail_jump.raw
meas tran fe_min min v(vdda_fe) from=3u to=40u
meas tran vbe1_max max v(vbe1) from=3u to=40u
meas tran vbe8_max max v(vbe8) from=3u to=40u
meas tran vbe1_min min v(vbe1) from=8u to=40u
.endc
.end
