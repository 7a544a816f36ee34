supply-mode ones-density over 128 cycles, whole circuit with the logic in d_cosim
.option noopiter
* KLU gives the same waveforms as Sparse here, about 15% sooner
.option klu
.include ip/ulutherm_afe.sp
.include benches/ut_ctrl_cosim.sp

* SUPPLIES
vdd vdd 0 {vdd}

* CONTROLS
* The clock comes straight from a source with 0.2 ns edges, as from a clock tree's last buffer. Two
* kit inverters here cost 5 % more time points and moved no state by more than 3 uV (design notes).
vclk clk 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
ven en0 0 pwl(0 0 2.505u 0 2.5052u {vdd})
ren en0 en 1k
vrstn rstn 0 {vdd}
* mode is high from sleep, so the first wake converts the supply
vmode mode 0 {vdd}

xctrl vdd 0 clk rstn en 0 0 0 mode bs pd rst mode_held c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy
+ ut_ctrl_cosim
xafe vdd 0 clk pd rst bs mode_held vo vm ulutherm_afe
cw_rst rst 0 15f
cw_mode mode_held 0 15f

* SAVED VECTORS
* vo against vg, the amplifier's input, gives the integrator state at each comparator decision.
* The front end's own nodes at the end of each phi1 give VBE and dVBE, and vdd the supply, for mu.
.save v(clk) v(rst) v(bs) v(vo) v(xafe.vg) v(xafe.vbe1) v(xafe.vbe8) v(vdd)

.control
* The same 128 cycles at a 500 ns largest step gave the same decisions and states (design notes)
tran 100n 140u
write density.raw v(clk) v(rst) v(bs) v(vo) v(xafe.vg) v(xafe.vbe1) v(xafe.vbe8) v(vdd)
rusage
.endc
.end
