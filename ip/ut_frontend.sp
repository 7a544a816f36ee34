* ut_frontend: pnp pair of one and eight units with equal poly bias resistors

.subckt ut_frontend vdda_fe vss vbe1 vbe8

* BIAS RESISTORS
* res_xhigh_po near 2 kohm/sq, three 0.69 x 55 um segments for about 520 kohm, so 1.6 to 2.5 uA a
* branch over 1.62 to 1.98 V and 0 to 70 C. The current sets how fast vbe8 recovers from the Cdv
* packet (about 54 mV deep), which binds settling at ss_cold.
xr1a vdda_fe r1a vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xr1b r1a r1b vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xr1c r1b vbe1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xr8a vdda_fe r8a vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xr8b r8a r8b vss sky130_fd_pr__res_xhigh_po w=0.69 l=55
xr8c r8b vbe8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=55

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
