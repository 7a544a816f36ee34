currents of the switched analog rails, converting at 1 MHz with the logic as kit cells
.option noopiter
.include ip/ulutherm.sp

* SUPPLIES AND CONTROLS, as in benches/power.sp
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
rclk clk0 clkin 1k
xclk clkin 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
ven en0 0 pwl(0 0 2.505u 0 2.5052u {vdd})
ren en0 en 1k
vrstn rstn 0 {vdd}

xdut vdd 0 clk rstn en 0 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 f0 f1 valid busy ulutherm

* SAVED VECTORS
* The header's drain current is read inside the kit's subcircuit, so the deck needs --schematic.
.save v(xdut.xafe.vdda_int) v(xdut.xafe.vdda_fe)
.save @m.xdut.xafe.xpwr.xmpint.msky130_fd_pr__pfet_01v8_hvt[id]
.save @m.xdut.xafe.xpwr.xmpfe.msky130_fd_pr__pfet_01v8_hvt[id]

.control
tran 5n 14.5u
let iint = @m.xdut.xafe.xpwr.xmpint.msky130_fd_pr__pfet_01v8_hvt[id] * 1e6
let ife = @m.xdut.xafe.xpwr.xmpfe.msky130_fd_pr__pfet_01v8_hvt[id] * 1e6

* CONVERSION AVERAGE AND PEAKS
let avg_int = -1
let avg_fe = -1
let peak_int = -1
let peak_fe = -1
meas tran avg_int avg iint from=10.5u to=14.5u
meas tran avg_fe avg ife from=10.5u to=14.5u
meas tran peak_int max iint from=3.5u to=14.5u
meas tran peak_fe max ife from=3.5u to=14.5u
if (avg_int lt 0) or (avg_fe lt 0) or (peak_int lt 0) or (peak_fe lt 0)
  echo "error: a rail current was not measured"
  quit 1
end
echo "int_avg_ua = $&avg_int"
echo "fe_avg_ua = $&avg_fe"
echo "int_peak_ua = $&peak_int"
echo "fe_peak_ua = $&peak_fe"

* LARGEST 100 NS AVERAGE
* From 1 us after en rises, past the charging of the rails, through the reset cycles and four
* conversion cycles. The charges are integrated before they are put on the 5 ns grid, so the
* spikes at the edges, under 2 ns a cycle, count with their true charge.
let qint = integ(iint)
let qfe = integ(ife)
linearize qint qfe
let int_ua = -1
let fe_ua = -1
let k = 0
while k lt 110
  let lo = floor((3.5e-6 + k * 1e-7) / 5e-9 + 0.5)
  let hi = lo + 20
  let wint = (qint[hi] - qint[lo]) / 1e-7
  let wfe = (qfe[hi] - qfe[lo]) / 1e-7
  if wint gt int_ua
    let int_ua = wint
  end
  if wfe gt fe_ua
    let fe_ua = wfe
  end
  let k = k + 1
end

echo "int_ua = $&int_ua"
echo "fe_ua = $&fe_ua"
.endc
.end
