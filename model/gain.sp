* integrator alone for the model fit's gain sweep, S_az and S_o open, comparator load

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vgain vg 0 0.9
vopen open 0 0
vclosed closed 0 {vdd}

* DEVICE UNDER TEST
xint vdd vdd 0 vg vo vm open closed open closed ut_integrator
xcmp vdd 0 vo vm open 0 q qb ut_comparator
