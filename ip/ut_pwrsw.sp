* ut_pwrsw: power-down headers and clamps for the switched analog rails

.subckt ut_pwrsw vdd vss pd vdda_fe vdda_int

* HEADERS
* hvt for low leakage in sleep; 0.4 to 0.6 kohm on the integrator rail, 11 mV at its 26 uA (ff_hot)
xmpint vdda_int pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* front end draws 2.8 to 5.9 uA, 11 mV at ff_hot
xmpfe vdda_fe pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLAMPS
* hold the rails at vss in sleep so no node of the core floats
xmnint vdda_int pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnfe vdda_fe pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ut_pwrsw
