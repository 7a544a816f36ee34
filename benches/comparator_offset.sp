ut_comparator input offset, found by bisection on single decisions

.option num_threads=1
.param dv=0

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* CLOCK
* one 9 ns pulse at half swing, as in the decision bench
vclk clk 0 pwl(0 0 9.9n 0 10.1n {vdd} 18.9n {vdd} 19.1n 0)
cclk clk 0 10f

* INPUTS
vinp inp 0 {vcm+dv/2}
vinn inn 0 {vcm-dv/2}

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk pd q qb ut_comparator

* LOADS
xlqp ql q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlqn ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlqbp qbl qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlqbn qbl qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
cq q 0 10f
cqb qb 0 10f

.save v(q) v(qb)

.control
set num_threads=1

* BISECTION
* q high at the falling clk edge means inp was taken as above inn. The range ends are tried
* first, and must give opposite decisions. Seventeen halvings of 100 mV leave under 1 uV.
set lo = -50m
set hi = 50m
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  if $step eq 0
    set try = $lo
  else
    if $step eq 1
      set try = $hi
    else
      let mid = ($lo + $hi) / 2
      set try = "$&mid"
    end
  end
  alterparam dv = $try
  reset
  tran 20p 25n 0 50p
  let up = -1
  meas tran qdec find v(q) at=19n
  meas tran qbdec find v(qb) at=19n
  let up = qdec gt qbdec
  if up eq -1
    echo "error: no decision read at dv = $try"
    quit 1
  end
  if $step eq 0
    if up eq 1
      echo "error: the offset is below -50 mV"
      quit 1
    end
  else
    if $step eq 1
      if up eq 0
        echo "error: the offset is above +50 mV"
        quit 1
      end
    else
      if up eq 1
        set hi = $try
      else
        set lo = $try
      end
    end
  end
  destroy all
end

let offset_mv = ($lo + $hi) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
