ut_pwrsw header drop at the corner's rail currents, and the rails' fall after pd rises

.option num_threads=1

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 4u 0 4.001u {vdd})
vhalf half 0 {vdd/2}

* DEVICE UNDER TEST
xpwr vdd 0 pd vdda_fe vdda_int ut_pwrsw

* LOADS
* Each rail draws the whole circuit's largest current at this corner (iint, ife, in the corner's
* params) until pd rises. The sources stop with pd, so only the clamps discharge the rails.
iint vdda_int 0 pwl(0 0 0.5u {iint} 4u {iint} 4.001u 0)
ife vdda_fe 0 pwl(0 0 0.5u {ife} 4u {ife} 4.001u 0)
* Rail capacitance at full rail, at 1 MHz: the extracted integrator 231 fF and the front end 13 fF
* at most over the three corners, with the route estimates of ut_routes (20 and 10 fF).
cint vdda_int 0 260f
cfe vdda_fe 0 25f

.control
set num_threads=1
tran 1n 5u

* HEADER DROP
* A failed measure keeps its old value, so each one starts out of range and is checked.
let drop_int = -1
let drop_fe = -1
let t_pd = -1
let t_int = -1
let t_fe = -1
let vdrop_int = v(vdd) - v(vdda_int)
let vdrop_fe = v(vdd) - v(vdda_fe)
meas tran drop_int avg vdrop_int from=3u to=4u
meas tran drop_fe avg vdrop_fe from=3u to=4u
if (drop_int lt 0) or (drop_fe lt 0)
  echo "error: no drop measured"
  quit 1
end
let drop_int_mv = drop_int * 1e3
let drop_fe_mv = drop_fe * 1e3
echo "drop_int_mv = $&drop_int_mv"
echo "drop_fe_mv = $&drop_fe_mv"

* FALL AFTER PD RISES
meas tran t_pd when v(pd)=v(half) rise=1
meas tran t_int when v(vdda_int)=0.1 fall=1 from=4u
meas tran t_fe when v(vdda_fe)=0.1 fall=1 from=4u
if (t_pd lt 0) or (t_int lt 0) or (t_fe lt 0)
  echo "error: a rail did not fall under 0.1 V"
  quit 1
end
let fall_int_ns = (t_int - t_pd) * 1e9
let fall_fe_ns = (t_fe - t_pd) * 1e9
echo "fall_int_ns = $&fall_int_ns"
echo "fall_fe_ns = $&fall_fe_ns"
.endc

.end
