one 1024-cycle conversion read from the decimation counter, logic in d_cosim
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

* osr = 3 selects 1024 cycles
vosr osr1 0 {vdd}
xctrl vdd 0 clk rstn en osr1 osr1 0 bs pd rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ut_ctrl_cosim
xafe vdd 0 clk pd rst bs vo vm ulutherm_afe
cw_rst rst 0 15f

* MU REFERENCE
* The conversion's own vbe nodes carry the packets' kicks, so the DC VBE and dVBE are read from an
* identical awake front end and power switch in the same deck.
xpwr_ref vdd 0 0 ref_fe ref_int ut_pwrsw
xfe_ref ref_fe 0 vbe1 vbe8 ut_frontend

* SAVED VECTORS
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(valid) v(vbe1) v(vbe8) v(vdd)
+ v(xafe.vdda_fe)

.control
* A 2 ns largest step, as in the density bench (design notes)
tran 2n 1040u
meas tran vbe avg v(vbe1) from=1u to=1039u
meas tran vbe8 avg v(vbe8) from=1u to=1039u
let dvbe = vbe - vbe8
let mu = 10 * dvbe / (vbe + 10 * dvbe)
meas tran tvalid when v(valid)=0.9 rise=1
meas tran b0 find v(c0) at=1039u
meas tran b1 find v(c1) at=1039u
meas tran b2 find v(c2) at=1039u
meas tran b3 find v(c3) at=1039u
meas tran b4 find v(c4) at=1039u
meas tran b5 find v(c5) at=1039u
meas tran b6 find v(c6) at=1039u
meas tran b7 find v(c7) at=1039u
meas tran b8 find v(c8) at=1039u
meas tran b9 find v(c9) at=1039u
meas tran vsup avg v(vdd) from=1030u to=1039u
* The front-end rail while converting: a solver jump of the kind seen once at 5 ns steps shows here
meas tran fe_min min v(xafe.vdda_fe) from=10u to=1039u
let half = vsup / 2
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half) + 256*(b8 gt half) + 512*(b9 gt half)
let density_err = abs(code / 1024 - mu)
echo "code = $&code"
echo "mu = $&mu"
echo "density_err = $&density_err"
.endc
.end
