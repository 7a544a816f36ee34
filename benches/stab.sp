* ut_integrator loop gain in phi2, broken at vg, sampling caps and comparator load

.option num_threads=1

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
rlow low lo 1k
rhigh high hi 1k
vclks clks 0 0
rclk clks clk 1k

* FORWARD PATH
* xamp has S_o open, so its own Cint is out of the loop. The big inductor holds vg at the
* self-bias point for the operating point and opens at every frequency of interest.
xamp vdd vdd 0 vg vo vm lo hi lo hi ut_integrator
xcmp vdd 0 vo vm clk q qb ut_comparator
lbias vo vg 1g
cinj drive vg 1
vtest drive 0 dc 0 ac 1

* FEEDBACK PATH
* xfb carries the real S_o, Cint and amplifier gate load. Its vo follows the forward vo and its
* vg is the return node, loaded by Cdv and Cv.
efb fbdrive 0 vo 0 1
vfb fbdrive vofb 0
xfb vdd vdd 0 ret vofb vmfb lo hi hi lo ut_integrator
lret vg ret 1g
xcs0 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs3 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs4 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs5 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs6 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs7 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs8 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs9 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs10 ret 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FEEDBACK LOAD ON THE FORWARD OUTPUT
* xref is xfb with S_o open and the same gate signal. The difference of their vo currents is the
* current into S_o and Cint alone, and it is drawn from the forward vo.
eref refdrive 0 vo 0 1
vref refdrive voref 0
egate gateref 0 ret 0 1
xref vdd vdd 0 gateref voref vmref lo hi lo hi ut_integrator
fload vo 0 vfb 1
fback vo 0 vref -1

.control
set num_threads=1
ac dec 40 1k 10g
let loop = -v(ret) / v(vg)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_loop_db find loop_db at=1k
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
echo "loop_db = $&dc_loop_db"
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
