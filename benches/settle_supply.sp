integrator settling, every packet of the supply mode, bs from a source
.param mode_on=1
.include benches/settle_body.sp

.control
tran 1n 21u 0 1n
write settle_supply.raw v(clk) v(vo) v(cclk) v(oe) v(az) v(vbe1) v(vbe8) v(vdd)
.endc
.end
