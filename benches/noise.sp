noise estimate: integrator in phi1 on its sampling capacitors, and the front end

* SUPPLY
* vdd is the nominal input of each analysis; only the integrated output noise is read.
vdd vdd 0 {vdd} ac 1
vpd pd 0 0

* BLOCKS
xpwr vdd 0 pd vdda_fe vdda_int ut_pwrsw
xfe vdda_fe 0 vbe1 vbe8 ut_frontend

* integrator at the end of phi1: S_az closed, S_o open, comparator in reset
vaz az 0 {vdd}
vazb azb 0 0
voe oe 0 0
voeb oeb 0 {vdd}
xint vdda_int vdd 0 vg vo vm az azb oe oeb ut_integrator
xcmp vdd 0 vo vm 0 0 q qb ut_comparator

* sampling capacitors on their phi1 plates: Cdv on vbe1, Cv on vss
xcdv0 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv1 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv2 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv3 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv4 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv5 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv6 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv7 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv8 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdv9 vg vbe1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcv vg 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* WIRE LOADS
cw_vbe1 vbe1 0 20f
cw_vbe8 vbe8 0 20f

.control
* Integrated from 10 Hz to 10 GHz, past every pole of the sampled nodes
noise v(vg) vdd dec 20 10 10g
setplot noise2
let vg_noise_uv = 1e6 * onoise_total
setplot noise1
noise v(vbe8) vdd dec 20 10 10g
setplot noise4
let vbe8_noise_uv = 1e6 * onoise_total
noise v(vbe1) vdd dec 20 10 10g
setplot noise6
let vbe1_noise_uv = 1e6 * onoise_total
echo "vg_noise_uv = $&noise2.vg_noise_uv"
echo "vbe8_noise_uv = $&noise4.vbe8_noise_uv"
echo "vbe1_noise_uv = $&noise6.vbe1_noise_uv"
.endc
.end
