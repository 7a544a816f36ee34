* ulutherm_afe: the five analog blocks wired, with estimated loads on the routes between them

.subckt ulutherm_afe vdd vss clk pd rst bs vo vm

* BLOCKS
xpwr vdd vss pd vdda_fe vdda_int ut_pwrsw
xfe vdda_fe vss vbe1 vbe8 ut_frontend
xsmp vdd vss clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk ut_sampler
xint vdda_int vdd vss vg vo vm az azb oe oeb ut_integrator
xcmp vdd vss vo vm cclk pd bs bsb ut_comparator
xrt vss vbe1 vbe8 vg vo vm az azb oe oeb cclk bs bsb pd vdda_fe vdda_int ut_routes

.ends ulutherm_afe

* ut_routes: estimated loads of the routes between the blocks, until they are drawn and extracted
* The drawn integrator's extraction holds only its own wiring; these are the runs from its ports to
* the sampler, the comparator and the power switch. Every deck that wires the blocks by hand takes
* them from here. Metal3 of 0.3 um, from Magic's extraction of two parallel 20 um wires on the kit:
* about 0.05 fF/um to the substrate, and to a neighbour 0.106 fF/um at 0.3 um, 0.053 fF/um at 1 um
* and 0.031 fF/um at 2 um spacing.

.subckt ut_routes vss vbe1 vbe8 vg vo vm az azb oe oeb cclk bs bsb pd vdda_fe vdda_int

* SUMMING NODE
* 30 um from the sampling capacitors' top plates to the integrator's vg port, between two vss
* tracks at 1 um: 0.05 + 2 x 0.053 fF/um
cw_vg vg vss 5f
* Where az and azb leave their bundle for S_az they pass the vg track, about 2 um each at 1 um
* spacing: 0.1 fF each. The share of their swing after S_az has opened stays on vg.
cc_az az vg 0.1f
cc_azb azb vg 0.1f

* ANALOG NODES
* vo: 60 um to S_o's far side and the comparator input; vm: 40 um to the comparator
cw_vo vo vss 8f
cw_vm vm vss 5f
* vbe1 and vbe8: 150 um from the front end to the bottom-plate switches
cw_vbe1 vbe1 vss 20f
cw_vbe8 vbe8 vss 20f

* SWITCH DRIVES
* about 80 um each from the sampler's drivers to the integrator's gate channel
cw_az az vss 10f
cw_azb azb vss 10f
cw_oe oe vss 10f
cw_oeb oeb vss 10f
cw_cclk cclk vss 10f
cw_bs bs vss 10f
cw_bsb bsb vss 10f
cw_pd pd vss 15f

* RAILS
* 2 um wide rails from the power switch: 50 um to the front end, 100 um to the integrator
cw_fe vdda_fe vss 10f
cw_int vdda_int vss 20f

.ends ut_routes
