capacitance that the integrator and the front end put on their switched rails, at 1 MHz

* SUPPLY AND CONTROLS
* S_az closed, S_o open: the integrator at its self-bias point
vdd vdd 0 {vdd}
vint vdda_int 0 dc {vdd} ac 1
vfe vdda_fe 0 dc {vdd} ac 1
vaz az 0 {vdd}
vazb azb 0 0
voe oe 0 0
voeb oeb 0 {vdd}

* LOADS
xint vdda_int vdd 0 vg vo vm az azb oe oeb ut_integrator
xfe vdda_fe 0 vbe1 vbe8 ut_frontend

.control
set num_threads=1
ac lin 1 1meg 1meg
let int_ff = -imag(i(vint)) / (2 * pi * 1e6) * 1e15
let fe_ff = -imag(i(vfe)) / (2 * pi * 1e6) * 1e15
echo "int_ff = $&int_ff"
echo "fe_ff = $&fe_ff"
.endc
.end
