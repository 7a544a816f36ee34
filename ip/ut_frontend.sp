* ut_frontend: pnp pair of one and eight units with equal poly bias resistors

.subckt ut_frontend vdda_fe vss vbe1 vbe8

* BIAS RESISTORS
* res_xhigh_po near 2 kohm/sq, one 0.69 x 165 um strip a branch for about 520 kohm: 1.90 to 2.24 uA
* a branch at tt over 0 to 70 C, 1.36 uA at ss_cold and 0 C, 3.03 uA at ff_hot and 70 C. The current
* sets how fast vbe8 recovers from the Cdv packet (about 54 mV deep), which binds settling at ss_cold.
* One strip, not three in series: a node between strips has only their 4.6 fF and no junction, and
* the kit's voltage coefficient makes a 55 um strip's resistance negative past 367 V across it, so
* the solver could hold such a node hundreds of volts off and take it as a solution (design notes,
* "The front-end rail jumped to -1.8 V in one time step at ss_cold and 70 C").
xr1 vdda_fe vbe1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=165
xr8 vdda_fe vbe8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=165

* PNP PAIR
* separate instances so each unit draws its own mismatch
xq1 vss vss vbe1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8a vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8b vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8c vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8d vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8e vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8f vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8g vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8h vss vss vbe8 sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends ut_frontend
