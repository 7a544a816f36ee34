ut_comparator decisions on small input differences within the clk pulse of the corner

.option num_threads=1
.param dv=1m
.param dvpre=-20m

* SUPPLIES AND CONTROLS
* pd clears the latch before the first pulse, so the operating point holds no metastable latch
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* CLOCK
* Two pulses of the corner's pulse at half swing (a quarter shorter than the sampler's cclk there),
* with 0.2 ns edges and cclk's estimated wire load. The first makes a large decision of the
* opposite sign, so the second must turn the latch over.
vclk clk 0 pwl(0 0 9.9n 0 10.1n {vdd} {9.9n+pulse} {vdd} {10.1n+pulse} 0
+ 44.9n 0 45.1n {vdd} {44.9n+pulse} {vdd} {45.1n+pulse} 0)
cclk clk 0 10f
.csparam pulse_width = {pulse}

* INPUTS
* around vcm, the integrator's self-bias point at the corner; dv replaces dvpre between the pulses
vinp inp 0 pwl(0 {vcm+dvpre/2} 37.9n {vcm+dvpre/2} 38n {vcm+dv/2})
vinn inn 0 pwl(0 {vcm-dvpre/2} 37.9n {vcm-dvpre/2} 38n {vcm-dv/2})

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

* DECISION LADDER
* Each magnitude is decided once for each sign, after a 20 mV decision the other way. A decision
* is good when q and qb are both valid (within 10 % of their rails) at the falling clk edge and
* still at the end. The figure for a sign is the least magnitude at and above which every
* decision was good.
set width = "$&pulse_width"
set ladder = ( 20m 10m 5m 2m 1m 0.5m 0.2m 0.1m 0.05m 0.02m 0.01m )
set least_pos = 0
set least_neg = 0
foreach sign 1 -1
  set whole = 1
  foreach m $ladder
    let dvtest = $sign * $m
    let dvfirst = -1 * $sign * 20m
    alterparam dv = $&dvtest
    alterparam dvpre = $&dvfirst
    reset
    tran 20p 90n 0 50p
    let good = 0
    let first_end = 9.9e-9 + $width
    let second_end = 44.9e-9 + $width
    let held = second_end + 10e-9
    meas tran vsup find v(vdd) at=1n
    meas tran qpre find v(q) at=$&first_end
    meas tran qdec find v(q) at=$&second_end
    meas tran qbdec find v(qb) at=$&second_end
    meas tran qend find v(q) at=$&held
    meas tran qbend find v(qb) at=$&held
    let hi = 0.9 * vsup
    let lo = 0.1 * vsup
    if $sign gt 0
      let good = (qpre lt lo) and (qdec gt hi) and (qbdec lt lo) and (qend gt hi) and (qbend lt lo)
    else
      let good = (qpre gt hi) and (qdec lt lo) and (qbdec gt hi) and (qend lt lo) and (qbend gt hi)
    end
    if good eq 0
      set whole = 0
    end
    if $whole gt 0
      if $sign gt 0
        set least_pos = $m
      else
        set least_neg = $m
      end
    end
    echo "decision: sign $sign, $m V, q $&qdec V, qb $&qbdec V, good $&good"
    destroy all
  end
end

if $least_pos eq 0
  echo "error: a positive difference of 20 mV was not decided"
  quit 1
end
if $least_neg eq 0
  echo "error: a negative difference of 20 mV was not decided"
  quit 1
end
let pos_uv = $least_pos * 1e6
let neg_uv = $least_neg * 1e6
let resolution_uv = pos_uv
if neg_uv gt pos_uv
  let resolution_uv = neg_uv
end
echo "resolution_pos_uv = $&pos_uv"
echo "resolution_neg_uv = $&neg_uv"
echo "resolution_uv = $&resolution_uv"
.endc

.end
