# ut_frontend layout: the pnp pair of ip/ut_frontend.sp as a 3 x 3 array of unit pnp with Q1 in the
# middle, under one block of four res_xhigh_po strips (R1 and R8 in the middle, a dummy each side).
# Writes ut_frontend.gds (or $env(UT_GDS)).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ut_frontend.tcl

set out [expr {[info exists env(UT_GDS)] ? $env(UT_GDS) : "ut_frontend.gds"}]

drc off
snap internal
load ut_frontend
box 0 0 0 0

# ---------------------------------------------------------------------------------------------
# DRAWING HELPERS (microns, snapped to the 5 nm grid)

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc u {v} { return [format %.3fum [g $v]] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc cut {layer s x y lo lx ly hi hx hy} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $lo [expr {$x-$h-$lx}] [expr {$y-$h-$ly}] [expr {$x+$h+$lx}] [expr {$y+$h+$ly}]
    rect $hi [expr {$x-$h-$hx}] [expr {$y-$h-$hy}] [expr {$x+$h+$hx}] [expr {$y+$h+$hy}]
}
proc mcon {x y} { cut viali 0.17 $x $y li 0 0 metal1 0.06 0.03 }
proc via1 {x y} { cut via1 0.26 $x $y metal1 0.05 0 metal2 0.03 0 }
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# ---------------------------------------------------------------------------------------------
# PNP ARRAY
# The unit cell is 3.98 um square and steps at 3.72 um, the kit's own array pitch, so that
# neighbouring units share their collector ring. Its emitter pad (metal1) is at the centre, the
# base ring (n tap) sits inside the collector ring (p tap), and both rings are on li only.
set P 3.72
set half 1.99

# unit names by row (bottom first) and column: Q1 in the middle, the eight units of Q8 around it
set names {
    {xq8a xq8b xq8c}
    {xq8d xq1  xq8e}
    {xq8f xq8g xq8h}
}
set pnp [sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_defaults]
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$c * $P}]
        set y [expr {$r * $P}]
        box [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 [lindex $names $r $c] {*}$pnp
        # base to collector (both on vss), across the gap between the rings on the right
        rect li [expr {$x + 2.90}] [expr {$y + 1.79}] [expr {$x + 3.50}] [expr {$y + 2.19}]
    }
}
set xc [expr {$P + $half}]
set yc [expr {$P + $half}]
set top [expr {2 * $P + 3.98}]

# vbe8: a metal1 square through the eight outer emitters
set lo $half
set hi [expr {2 * $P + $half}]
hwire metal1 $lo [expr {$lo - 0.25}] [expr {$hi + 0.25}] 0.5
hwire metal1 $hi [expr {$lo - 0.25}] [expr {$hi + 0.25}] 0.5
vwire metal1 $lo $lo $hi 0.5
vwire metal1 $hi $lo $hi 0.5

# ---------------------------------------------------------------------------------------------
# RESISTORS
# One generated block of four strips at 1.17 um pitch in a shared guard ring: dummy, R1, R8,
# dummy. The block's centre is placed so that R1 sits straight above Q1's emitter.
# The generator puts the block's outline corner, 2.665 x 85.145 um from its centre, at the box,
# and its guard ring's li 85.23 um below the centre; that ring is kept 1 um above the top ring
# of the array.
set pitch 1.17
set rx [expr {$xc + $pitch / 2.0}]
set ry [expr {$top - 0.13 + 1.0 + 85.23}]
set res [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults] {w 0.69 l 165 nx 4}]
box [u [expr {$rx - 2.665}]] [u [expr {$ry - 85.145}]] [u [expr {$rx - 2.665}]] [u [expr {$ry - 85.145}]]
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xr {*}$res

# strip centres and the middle of their end contacts
foreach k {0 1 2 3} { set sx($k) [expr {$rx + ($k - 1.5) * $pitch}] }
set ytop [expr {$ry + 83.5}]
set ybot [expr {$ry - 83.5}]

# dummies: both ends on li to the guard ring, so that they are shorted on vss
foreach k {0 3} side {-1 1} {
    foreach y [list $ytop $ybot] {
        rect li [expr {$rx + $side * 2.75}] [expr {$y - 0.5}] $sx($k) [expr {$y + 0.5}]
    }
}

# vdda_fe: the top ends of R1 and R8
hwire metal1 $ytop [expr {$sx(1) - 0.295}] [expr {$sx(2) + 0.295}] 0.6

# vbe1 and vbe8: metal2 from the bottom ends of R1 and R8 down to the emitters
via1 $sx(1) $ybot
via1 $xc $yc
vwire metal2 $sx(1) $yc $ybot
via1 $sx(2) $ybot
via1 $sx(2) $hi
vwire metal2 $sx(2) $hi $ybot

# vss: the guard ring to the top collector ring at both sides of the resistor block
foreach side {-1 1} {
    set x [expr {$rx + $side * 2.665}]
    rect li [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] [expr {$ry - 84.9}]
}

# vss on metal1 along the bottom collector ring
set yv 0.33
hwire metal1 $yv 0.2 [expr {$top - 0.2}] 0.4
for {set x 0.6} {$x < $top - 0.5} {set x [expr {$x + 0.8}]} { mcon $x $yv }

# ---------------------------------------------------------------------------------------------
# PORTS, in the order of the .subckt
set ports [list \
    vdda_fe metal1 $xc $ytop \
    vss     metal1 $xc $yv \
    vbe1    metal2 $sx(1) [expr {$ybot - 2.0}] \
    vbe8    metal2 $sx(2) [expr {$ybot - 2.0}]]
set k 1
foreach {net layer x y} $ports {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make $k
    incr k
}

gds write $out
puts "ut_frontend: wrote $out"
quit -noprompt
