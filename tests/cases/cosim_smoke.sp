ut_ctrl d_cosim wrapper, one 128-cycle conversion at 1 MHz
.include $ROOT/benches/ut_ctrl_cosim.sp

* SUPPLY AND CONTROLS

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst_n rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
ven en 0 pwl(0 0 3.2u 0 3.201u {vdd})

* Three ones in every eight cycles, changing 100 ns after the rising edge.
* The 128 counted packets then hold exactly 48 ones, so code = 384.
vbs bs 0 pulse(0 {vdd} 0.6u 1n 1n 3u 8u)

* DUT

xctrl vdd 0 clk rst_n en 0 0 0 bs pd rst
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 frac0 frac1 valid busy ut_ctrl_cosim

* LOADS

cpd pd 0 10f
crst rst 0 10f
cvalid valid 0 5f
cbusy busy 0 5f

.control
set num_threads=1
save v(vdd) v(valid) v(pd) v(rst) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(frac0) v(frac1)
tran 5n 140u
let half = v(vdd)[0] / 2

* Reset state, rst_n low
meas tran pd_reset find v(pd) at=1e-6
meas tran rst_reset find v(rst) at=1e-6
meas tran busy_reset find v(busy) at=1e-6
meas tran code0_reset find v(code0) at=1e-6

* Conversion end
meas tran valid_rise when v(valid)=$&half rise=1
meas tran valid_fall when v(valid)=$&half fall=1
let valid_us = valid_rise * 1e6
let valid_width_ns = (valid_fall - valid_rise) * 1e9

* Code 1 us after valid
let sample = valid_rise + 1e-6
meas tran c0 find v(code0) at=$&sample
meas tran c1 find v(code1) at=$&sample
meas tran c2 find v(code2) at=$&sample
meas tran c3 find v(code3) at=$&sample
meas tran c4 find v(code4) at=$&sample
meas tran c5 find v(code5) at=$&sample
meas tran c6 find v(code6) at=$&sample
meas tran c7 find v(code7) at=$&sample
meas tran c8 find v(code8) at=$&sample
meas tran c9 find v(code9) at=$&sample
meas tran f0 find v(frac0) at=$&sample
meas tran f1 find v(frac1) at=$&sample
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half)
let code = code + 32 * (c5 gt half) + 64 * (c6 gt half) + 128 * (c7 gt half) + 256 * (c8 gt half) + 512 * (c9 gt half)
let frac = (f0 gt half) + 2 * (f1 gt half)
let code_error = abs(code - 384)
meas tran pd_awake find v(pd) at=100e-6

echo "pd_reset_v = $&pd_reset"
echo "rst_reset_v = $&rst_reset"
echo "busy_reset_v = $&busy_reset"
echo "code0_reset_v = $&code0_reset"
echo "valid_us = $&valid_us"
echo "valid_width_ns = $&valid_width_ns"
echo "code = $&code"
echo "frac = $&frac"
echo "code_error = $&code_error"
echo "pd_awake_v = $&pd_awake"
.endc
.end
