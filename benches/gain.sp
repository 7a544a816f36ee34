* ut_integrator open-loop gain over the residue range, comparator load

.option num_threads=1

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vazs azs 0 0
vazbs azbs 0 {vdd}
voes oes 0 0
voebs oebs 0 {vdd}
vclks clks 0 0
raz azs az 1k
razb azbs azb 1k
roe oes oe 1k
roeb oebs oeb 1k
rclk clks clk 1k

* DEVICE UNDER TEST
* az and oe open, so vg is driven straight from the source
vg vg 0 0.9
xint vdd vdd 0 vg vo vm az azb oe oeb ut_integrator
xcmp vdd 0 vo vm clk 0 q qb ut_comparator

.control
set num_threads=1

* SELF-BIAS POINT
* the open-loop transfer crosses vo = vg exactly where S_az would hold it
dc vg 0.3 1.5 1m
meas dc vg_coarse when v(vo)=v(vg)
let lo = vg_coarse - 2m
let hi = vg_coarse + 2m
dc vg $&lo $&hi 2u
meas dc vg_bias when v(vo)=v(vg)
let lo = vg_bias - 4m
let hi = vg_bias + 4m
set vo_bias = $&vg_bias

* GAIN OVER THE RESIDUE RANGE
* The largest packets of the settle bench (+59 mV at ff_hot, -72 mV at ss_cold) plus 30 mV for the
* comparator's threshold offset, which moves the whole residue window (about +27 mV at ff_hot).
dc vg $&lo $&hi 1u
let vo_top = $vo_bias + 0.090
let vo_bottom = $vo_bias - 0.105
if vecmax(v(vo)) < vo_top
  echo "error: sweep does not reach the top of the residue range"
  quit 1
end
if vecmin(v(vo)) > vo_bottom
  echo "error: sweep does not reach the bottom of the residue range"
  quit 1
end
let inside = (v(vo) ge vo_bottom) and (v(vo) le vo_top)
let slope = abs(deriv(v(vo)))
let gain = slope * inside + 1e9 * (1 - inside)
let gain_db = 20 * log10(vecmin(gain))
echo "vo_bias = $vo_bias"
echo "gain_db = $&gain_db"
.endc

.end
