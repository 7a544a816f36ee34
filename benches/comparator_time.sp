ut_comparator decision time for 1 mV of input difference

.option num_threads=1
.param dv=1m
.param dvpre=-20m

* SUPPLIES AND CONTROLS
* pd clears the latch before the first pulse, so the operating point holds no metastable latch
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* CLOCK
* As in the decision bench, but the second pulse lasts 40 ns, so that the decision is timed to its
* end. The first pulse makes a 20 mV decision of the opposite sign.
vclk clk 0 pwl(0 0 9.9n 0 10.1n {vdd} 18.9n {vdd} 19.1n 0 29.9n 0 30.1n {vdd} 69.9n {vdd} 70.1n 0)
cclk clk 0 10f

* INPUTS
* around vcm, the integrator's self-bias point at the corner; dv replaces dvpre between the pulses
vinp inp 0 pwl(0 {vcm+dvpre/2} 24.9n {vcm+dvpre/2} 25n {vcm+dv/2})
vinn inn 0 pwl(0 {vcm-dvpre/2} 24.9n {vcm-dvpre/2} 25n {vcm-dv/2})

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk pd q qb ut_comparator

* LOADS
* the sampler's inverters on bs and bsb, and their estimated wire loads
xlqp ql q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlqn ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlqbp qbl qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlqbn qbl qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
cq q 0 10f
cqb qb 0 10f

.save v(vdd) v(q) v(qb)

.control
set num_threads=1

* DECISION TIME
* From the rising clk edge until q or qb reaches its valid level, for each sign; decide_ns is the
* longer of the two
foreach sign 1 -1
  let dvtest = $sign * 1m
  let dvfirst = -1 * $sign * 20m
  alterparam dv = $&dvtest
  alterparam dvpre = $&dvfirst
  reset
  tran 20p 80n 0 50p
  meas tran vsup find v(vdd) at=1n
  let hi = 0.9 * vsup
  let tdone = 0
  if $sign gt 0
    meas tran tdone when v(q)=$&hi rise=1 td=30n
  else
    meas tran tdone when v(qb)=$&hi rise=1 td=30n
  end
  if tdone lt 30n
    echo "error: the 1 mV decision of sign $sign did not finish in 40 ns"
    quit 1
  end
  let tns = (tdone - 30n) * 1e9
  if $sign gt 0
    set decide_pos = "$&tns"
  else
    set decide_neg = "$&tns"
  end
  destroy all
end

let pos_ns = $decide_pos
let neg_ns = $decide_neg
let decide_ns = pos_ns
if neg_ns gt pos_ns
  let decide_ns = neg_ns
end
echo "decide_pos_ns = $&pos_ns"
echo "decide_neg_ns = $&neg_ns"
echo "decide_ns = $&decide_ns"

.endc

.end
