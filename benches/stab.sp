* ut_integrator loop gain in phi2, broken at vg, loaded by the sampler, front end and comparator
.option num_threads=1

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
rlow low lo 1k
rhigh high hi 1k
* The sampler is held in phi2 as in conversion: pd low, rst low, bs from a source, and clk low
* after one pulse, which opens the sampler's latches in phi1 and then moves the plates.
vclks clks 0 pwl(0 0 0.1u 0 0.1002u {vdd} 0.45u {vdd} 0.4502u 0)
rclk clks clk 1k
vpds pds 0 0
rpd pds pd 1k
vrsts rsts 0 0
rrst rsts rst 1k
vbs bs0 0 0
rbs bs0 bs 1k
xbsb bs 0 0 vdd vdd bsb sky130_fd_sc_hd__inv_1

* FORWARD PATH
* xamp has S_o and S_az open, so its own Cint is out of the loop. It runs from the power switch's
* rail as in conversion. The big inductor holds vg at the self-bias point for the operating point
* and opens at every frequency of interest.
xpwr vdd 0 pd vdda_fe vdda_int ut_pwrsw
xamp vdda_int vdd 0 vg vo vm lo hi lo hi ut_integrator
xcmp vdd 0 vo vm cclk pd q qb ut_comparator
lbias vo vg 1g
cinj drive vg 1
vtest drive 0 dc 0 ac 1

* FEEDBACK PATH
* xfb carries the real S_o, Cint and amplifier gate load, its switches driven by the sampler. Its
* vo follows the forward vo and its vg is the return node, loaded by the sampler's capacitors
* through their bottom-plate switches, on the front end's vbe nodes.
efb fbdrive 0 vo 0 1
vfb fbdrive vofb 0
xfb vdd vdd 0 ret vofb vmfb az azb oe oeb ut_integrator
lret vg ret 1g
xfe vdda_fe 0 vbe1 vbe8 ut_frontend
xsmp vdd 0 clk pd rst bs bsb vbe1 vbe8 ret az azb oe oeb cclk ut_sampler

* FEEDBACK LOAD ON THE FORWARD OUTPUT
* xref is xfb with S_o open and the same gate signal. The difference of their vo currents is the
* current into S_o and Cint alone, and it is drawn from the forward vo.
eref refdrive 0 vo 0 1
vref refdrive voref 0
egate gateref 0 ret 0 1
xref vdd vdd 0 gateref voref vmref lo hi lo hi ut_integrator
fload vo 0 vfb 1
fback vo 0 vref -1

* ROUTES
* the estimated route loads of ulutherm_afe, with vg's on the return node
.include ip/ulutherm_afe.sp
xrt 0 vbe1 vbe8 ret vo vm az azb oe oeb cclk bs bsb pd vdda_fe vdda_int ut_routes

* The reset latch is bistable with its gate shut, and left to itself the operating point put it at
* mid-supply at tt, where the transient stopped at the first clk edge. It starts released, as rst.
.ic v(xsmp.rstin)=0

* ANALYSIS
* An operating point of its own would leave the sampler's latches in either state (it put the
* sampler in reset), so a short transient phases it into phi2 for each bs, and the AC analysis
* runs on a copy of this deck whose operating point starts from every node's voltage at the end
* of that transient (tools/hold_state.py). The sampler's state is then checked from outside: S_az
* open and S_o closed, and the return node coupled to vbe8 (bs = 0) or vbe1 (bs = 1).
.control
set num_threads=1
option noopiter
* KLU for the two transients, as in the settle deck: on the extracted front end and power switch,
* Sparse stopped the tt run with a timestep too small where clk falls (design notes, "The whole
* circuit on the drawn blocks"). The held circuits below are sourced afresh and solve on Sparse,
* since KLU cannot add the matrix entries that their .nodeset lines need.
option klu
* The load that the forward output draws is left out of the transient, where it only slows the
* solver (to a crawl at ss_cold); the copies for the AC analysis have it. The 1 F injection
* capacitor is 1 pF here, because at the clock edge's small time steps its conductance reached
* 1e13 S and at ss_cold Newton took 40 iterations a point for 17000 points.
alter fload gain = 0
alter fback gain = 0
alter cinj capacitance = 1e-12
tran 1n 0.7u 0.65u
write stab_bs0.raw
let vhi = vecmax(v(vdd))
set vhi = "$&vhi"
alter vbs dc = $vhi
tran 1n 0.7u 0.65u
write stab_bs1.raw
* signoff runs this deck as run.sp in the run's folder; a failed copy leaves no stab_bs*.sp, and
* the source below then voids the run
shell python3 $ROOT/tools/hold_state.py run.sp stab_bs0.raw stab_bs0.sp
shell python3 $ROOT/tools/hold_state.py run.sp stab_bs1.raw stab_bs1.sp

* bs = 0
source stab_bs0.sp
op
set az0 = "$&v(az)"
set oe0 = "$&v(oe)"
ac dec 40 1k 10g
let loop = -v(ret) / v(vg)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let r1 = mag(v(vbe1) / v(ret))
let r8 = mag(v(vbe8) / v(ret))
meas ac r1_bs0 find r1 at=1meg
meas ac r8_bs0 find r8 at=1meg
meas ac dc_loop_db_bs0 find loop_db at=1k
meas ac ugf_hz_bs0 when loop_db=0
meas ac phase_deg_bs0 find loop_deg at=ugf_hz_bs0
set r1_0 = "$&r1_bs0"
set r8_0 = "$&r8_bs0"
set db0 = "$&dc_loop_db_bs0"
set ugf0 = "$&ugf_hz_bs0"
set ph0 = "$&phase_deg_bs0"

* bs = 1
source stab_bs1.sp
alter vbs dc = $vhi
op
set az1 = "$&v(az)"
set oe1 = "$&v(oe)"
ac dec 40 1k 10g
let loop = -v(ret) / v(vg)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let r1 = mag(v(vbe1) / v(ret))
let r8 = mag(v(vbe8) / v(ret))
meas ac r1_bs1 find r1 at=1meg
meas ac r8_bs1 find r8 at=1meg
meas ac dc_loop_db_bs1 find loop_db at=1k
meas ac ugf_hz_bs1 when loop_db=0
meas ac phase_deg_bs1 find loop_deg at=ugf_hz_bs1

* CHECKS AND FIGURES
* phi2: S_az open and S_o closed; Cdv on vbe8 for bs = 0, Cv on vbe1 for bs = 1
let half = $vhi / 2
let bad = ($az0 gt half) + ($oe0 lt half) + ($az1 gt half) + ($oe1 lt half)
let bad = bad + ($r8_0 lt 10 * $r1_0) + (r1_bs1 lt 10 * r8_bs1)
echo "phi2 check: az $az0 and $az1 V, oe $oe0 and $oe1 V"
echo "phi2 check: |vbe1/vret| $r1_0 and $&r1_bs1, |vbe8/vret| $r8_0 and $&r8_bs1 at 1 MHz"
if bad gt 0
  echo "error: the sampler is not held in phi2 with the bs asked for"
  quit 1
end
let pm_bs0_deg = 180 + $ph0
let pm_bs1_deg = 180 + phase_deg_bs1
let ugf_bs0_mhz = $ugf0 / 1e6
let ugf_bs1_mhz = ugf_hz_bs1 / 1e6
echo "pm_bs0_deg = $&pm_bs0_deg"
echo "pm_bs1_deg = $&pm_bs1_deg"
echo "ugf_bs0_mhz = $&ugf_bs0_mhz"
echo "ugf_bs1_mhz = $&ugf_bs1_mhz"
* the worse bs gives pm_deg, with its loop gain and unity-gain frequency
if pm_bs1_deg lt pm_bs0_deg
  let pm_deg = pm_bs1_deg
  let loop_db = dc_loop_db_bs1
  let ugf_mhz = ugf_bs1_mhz
else
  let pm_deg = pm_bs0_deg
  let loop_db = $db0
  let ugf_mhz = ugf_bs0_mhz
end
echo "loop_db = $&loop_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
