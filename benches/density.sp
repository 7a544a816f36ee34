ones-density over 128 cycles, whole circuit with the logic in d_cosim
* Extracted netlists for the kit cells inside ut_sampler; see benches/kit_cells.sp
.include benches/kit_cells.sp
vkit vkit 0 {vdd}
xkit vkit 0 ut_kit_cells
.option noopiter
* KLU gives the same waveforms as Sparse here, about 15% sooner
.option klu
.include ip/ulutherm_afe.sp
.include benches/ut_ctrl_cosim.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CONTROLS
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
ven en0 0 pwl(0 0 2.505u 0 2.5052u {vdd})
ren en0 en 1k
vrstn rstn 0 {vdd}

xctrl vdd 0 clk rstn en 0 0 0 bs pd rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ut_ctrl_cosim
xafe vdd 0 clk pd rst bs vo vm ulutherm_afe
cw_rst rst 0 15f

* MU REFERENCE
* The conversion's own vbe nodes carry the packets' kicks, so the DC VBE and dVBE are read from an
* identical awake front end and power switch in the same deck. Only one analysis is run, because
* the co-simulated logic cannot be started twice in one ngspice process.
xpwr_ref vdd 0 0 ref_fe ref_int ut_pwrsw
xfe_ref ref_fe 0 vbe1 vbe8 ut_frontend

* SAVED VECTORS
* vo against vg, the amplifier's input, gives the integrator state at each comparator decision.
.save v(clk) v(rst) v(bs) v(vo) v(xafe.vg) v(vbe1) v(vbe8)

.control
* A 2 ns largest step: at 5 ns the solver once accepted the front-end rail at -1.8 V (design notes)
tran 2n 140u
write density.raw v(clk) v(rst) v(bs) v(vo) v(xafe.vg)
meas tran vbe1_dc avg v(vbe1) from=1u to=139u
meas tran vbe8_dc avg v(vbe8) from=1u to=139u
let vbe1_s = vbe1_dc
let vbe8_s = vbe8_dc
setplot new
let vbe1 = tran1.vbe1_s
let vbe8 = tran1.vbe8_s
write density_op.raw vbe1 vbe8
.endc
.end
