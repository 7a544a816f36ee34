* ulutherm_afe: the five analog blocks wired, with estimated wire loads on the undrawn blocks

.subckt ulutherm_afe vdd vss clk pd rst bs vo vm

* BLOCKS
xpwr vdd vss pd vdda_fe vdda_int ut_pwrsw
xfe vdda_fe vss vbe1 vbe8 ut_frontend
xsmp vdd vss clk pd rst bs bsb vbe1 vbe8 vg az azb oe oeb cclk ut_sampler
xint vdda_int vdd vss vg vo vm az azb oe oeb ut_integrator
xcmp vdd vss vo vm cclk pd bs bsb ut_comparator

* WIRE LOADS
* estimates for routes between blocks, about 0.1 fF/um on metal 2 and 3
cw_vbe1 vbe1 vss 20f
cw_vbe8 vbe8 vss 20f
cw_cclk cclk vss 10f
cw_bs bs vss 10f
cw_bsb bsb vss 10f
cw_pd pd vss 15f
cw_fe vdda_fe vss 10f

.ends ulutherm_afe
