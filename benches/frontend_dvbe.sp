ut_frontend dVBE against the ratio of its own branch currents, the block alone

.option num_threads=1

.param fe_level = {vdd}
.param hold1 = 0
.param hold8 = 0
.param link1 = 1e15
.param link8 = 1e15

* SUPPLY
* ramped from zero, so that the transient finds the bias and not the operating point
vfe vdda_fe 0 pwl(0 0 200n {fe_level})

* DEVICE UNDER TEST
xfe vdda_fe 0 vbe1 vbe8 ut_frontend

* EMITTER HOLDS
* Open in the first run. In a later run one emitter is held at its first-run voltage while the
* supply port sits at the same voltage, so that its resistor carries nothing and the ammeter
* carries exactly that pnp's emitter current.
rlink1 vbe1 hold1 {link1}
vhold1 hold1 0 pwl(0 0 200n {hold1})
rlink8 vbe8 hold8 {link8}
vhold8 hold8 0 pwl(0 0 200n {hold8})

* TEMPERATURE
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1

* BIAS
tran 1n 3u
meas tran bias1 avg v(vbe1) from=2.5u to=3u
meas tran bias8 avg v(vbe8) from=2.5u to=3u
meas tran early1 avg v(vbe1) from=2u to=2.5u
meas tran absolute avg v(kelvin) from=2.5u to=3u
if abs(bias1 - early1) > 2u
  echo "error: vbe1 still moves at the end of the bias run"
  quit 1
end
if bias1 < 0.3 or bias1 > 1.2 or bias8 < 0.3 or bias8 > bias1
  echo "error: bias run gives vbe1 = $&bias1 and vbe8 = $&bias8"
  quit 1
end
let dvbe = 1000 * (bias1 - bias8)
let temp_c = absolute - 273.15
set level1 = "$&bias1"
set level8 = "$&bias8"
set dvbe_mv = "$&dvbe"
set absolute = "$&absolute"
set temp_c = "$&temp_c"

* Q1 BRANCH
alterparam fe_level = $level1
alterparam hold1 = $level1
alterparam link1 = 1m
reset
tran 1n 3u
meas tran emitter1 avg i(vhold1) from=2.5u to=3u
let current1 = -1e6 * emitter1
set current1_ua = "$&current1"

* Q8 BRANCH
alterparam fe_level = $level8
alterparam hold1 = 0
alterparam link1 = 1e15
alterparam hold8 = $level8
alterparam link8 = 1m
reset
tran 1n 3u
meas tran emitter8 avg i(vhold8) from=2.5u to=3u
let current8 = -1e6 * emitter8

let current1 = $current1_ua
if current1 < 0.2 or current8 < 0.2
  echo "error: branch currents $&current1 and $&current8 uA"
  quit 1
end

* FIGURES
let rho = current1 / current8
let dvbe = $dvbe_mv
let dvbe_ideal = 8.617333e-2 * $absolute * ln(8 * rho)
let dvbe_error = 100 * (dvbe - dvbe_ideal) / dvbe_ideal
echo "temp_c = $temp_c"
echo "vbe1 = $level1"
echo "vbe8 = $level8"
echo "current1_ua = $&current1"
echo "current8_ua = $&current8"
echo "rho = $&rho"
echo "dvbe_mv = $&dvbe"
echo "dvbe_ideal_mv = $&dvbe_ideal"
echo "dvbe_error = $&dvbe_error"
.endc

.end
