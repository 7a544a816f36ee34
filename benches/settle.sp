integrator settling, every packet of the temperature mode, bs from a source
.param mode_on=0
.include benches/settle_body.sp

.control
tran 1n 21u 0 1n
write settle.raw v(clk) v(vo) v(cclk) v(oe) v(az)
.endc
.end
