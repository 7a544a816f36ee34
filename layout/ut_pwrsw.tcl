set out [expr {[info exists env(UT_GDS)] ? $env(UT_GDS) : "ut_pwrsw.gds"}]

drc off
snap internal
load ut_pwrsw
box 0 0 0 0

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

# a column of via1 cuts at 0.6 um pitch between y1 and y2
proc via1col {x y1 y2} {
    set n [expr {max(1, int(($y2 - $y1 - 0.26) / 0.6) + 1)}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($n - 1) * 0.3}]
    for {set i 0} {$i < $n} {incr i} { via1 $x [expr {$y0 + $i * 0.6}] }
}
# a row of via1 cuts at 0.6 um pitch between x1 and x2
proc via1row {y x1 x2} {
    set n [expr {max(1, int(($x2 - $x1 - 0.36) / 0.6) + 1)}]
    set x0 [expr {($x1 + $x2) / 2.0 - ($n - 1) * 0.3}]
    for {set i 0} {$i < $n} {incr i} { via1 [expr {$x0 + $i * 0.6}] $y }
}

# DEVICES
# One finger each, so that the headers keep the model bins of the schematic's 8 um and 2 um
# devices. Gate contacts face the channel between the rows: PMOS below, NMOS above. The ring of
# every device is centred on (cx, cy) with half sizes X by Y.
set X 0.79
proc device {name type w cx ygate} {
    if {[string match *nfet* $type]} {
        set Y [expr {$w / 2.0 + 0.63}]
        set cy [expr {$ygate - ($w / 2.0 + 0.12)}]
        set p [dict merge [sky130::${type}_defaults] [list w $w l 0.15 nf 1 topc 1 botc 0]]
    } else {
        set Y [expr {$w / 2.0 + 0.655}]
        set cy [expr {$ygate + ($w / 2.0 + 0.14)}]
        set p [dict merge [sky130::${type}_defaults] [list w $w l 0.15 nf 1 topc 0 botc 1]]
    }
    box [u [expr {$cx - $::X}]] [u [expr {$cy - $Y}]] [u [expr {$cx - $::X}]] [u [expr {$cy - $Y}]]
    magic::gencell sky130::$type $name {*}$p
    return $cy
}

# Integrator column on the left, front-end column on the right. Each column is mirrored so that
# its drains face the rail at the outer edge and the sources meet on the supply spine between
# the columns.
set cxint 3.0
set cxfe [expr {$cxint + 2 * $X + 1.0}]
set xspine [expr {($cxint + $cxfe) / 2.0}]
set yngate 3.0
set ypgate [expr {$yngate + 3.0}]
set ypd [expr {($yngate + $ypgate) / 2.0}]

set wint 8   ;# header to vdda_int
set wfe 2    ;# header to vdda_fe
set cypint [device xmpint sky130_fd_pr__pfet_01v8_hvt $wint $cxint $ypgate]
set cypfe  [device xmpfe  sky130_fd_pr__pfet_01v8_hvt $wfe  $cxfe  $ypgate]
set cynint [device xmnint sky130_fd_pr__nfet_01v8 0.42 $cxint $yngate]
set cynfe  [device xmnfe  sky130_fd_pr__nfet_01v8 0.42 $cxfe  $yngate]

# source and drain strips: metal1 0.23 wide at cx -+ 0.22
set pbot [expr {$ypgate + 0.32}]
set ptopint [expr {$pbot + $wint}]
set ptopfe [expr {$pbot + $wfe}]
set ptop [expr {max($ptopint, $ptopfe)}]
set nbot [expr {$yngate - 0.695}]
set ntop [expr {$yngate - 0.275}]

# N-well for both headers, on vdd
set wbot [expr {$ypgate - 0.78}]
rect nwell [expr {$cxint - 1.055}] $wbot [expr {$xspine + 0.3}] [expr {$ptopint + 0.74}]
rect nwell [expr {$xspine - 0.3}] $wbot [expr {$cxfe + 1.055}] [expr {$ptopfe + 0.74}]

# RAILS
# Metal2 1 um wide beside each column. At 125 mohm/sq the integrator rail, 12 squares long, adds
# 1.5 ohm to a header of some 400 ohm.
set rw 1.0
set xrint [expr {$cxint - 1.9}]
set xrfe [expr {$cxfe + 1.9}]
set ybar [expr {$ptop + 1.05}]
set ybarvss [expr {$nbot - 1.3}]
rect metal2 [expr {$xrint - $rw/2}] $nbot [expr {$xrint + $rw/2}] $ptopint
rect metal2 [expr {$xrfe - $rw/2}] $nbot [expr {$xrfe + $rw/2}] $ptopfe

# drains to the rails: metal1 bridges across the guard rings
rect metal1 [expr {$xrint - 0.4}] $pbot [expr {$cxint - 0.105}] $ptopint
via1col $xrint [expr {$pbot + 0.1}] [expr {$ptopint - 0.1}]
rect metal1 [expr {$xrint - 0.4}] $nbot [expr {$cxint - 0.105}] $ntop
via1 $xrint [expr {($nbot + $ntop) / 2.0}]
rect metal1 [expr {$cxfe + 0.105}] $pbot [expr {$xrfe + 0.4}] $ptopfe
via1col $xrfe [expr {$pbot + 0.1}] [expr {$ptopfe - 0.1}]
rect metal1 [expr {$cxfe + 0.105}] $nbot [expr {$xrfe + 0.4}] $ntop
via1 $xrfe [expr {($nbot + $ntop) / 2.0}]

# SUPPLIES
# Sources join across the inner ring sides, which take their supply through mcon there, and a
# metal1 spine runs out to the metal2 bar at the top (vdd) or the bottom (vss).
set xl [expr {$xrint - $rw/2}]
set xr [expr {$xrfe + $rw/2}]
rect metal1 [expr {$cxint + 0.105}] $pbot [expr {$cxfe - 0.105}] [expr {$pbot + min($wint, $wfe)}]
foreach dy {0.5 1.0 1.5} {
    mcon [expr {$cxint + $X}] [expr {$pbot + $dy}]
    mcon [expr {$cxfe - $X}] [expr {$pbot + $dy}]
}
rect metal1 [expr {$xspine - 0.3}] $pbot [expr {$xspine + 0.3}] [expr {$ybar + 0.5}]
rect metal2 $xl [expr {$ybar - 0.4}] $xr [expr {$ybar + 0.4}]
via1row $ybar [expr {$xspine - 0.3}] [expr {$xspine + 0.3}]

rect metal1 [expr {$cxint + 0.105}] $nbot [expr {$cxfe - 0.105}] $ntop
mcon [expr {$cxint + $X}] [expr {($nbot + $ntop) / 2.0}]
mcon [expr {$cxfe - $X}] [expr {($nbot + $ntop) / 2.0}]
rect metal1 [expr {$xspine - 0.3}] [expr {$ybarvss - 0.5}] [expr {$xspine + 0.3}] $ntop
rect metal2 $xl [expr {$ybarvss - 0.4}] $xr [expr {$ybarvss + 0.4}]
via1row $ybarvss [expr {$xspine - 0.3}] [expr {$xspine + 0.3}]

# GATES
# pd runs on metal1 from each PMOS gate contact down to the NMOS one below it, and across the
# channel between the columns.
foreach cx [list $cxint $cxfe] {
    rect metal1 [expr {$cx - 0.145}] $yngate [expr {$cx + 0.145}] $ypgate
}
rect metal1 [expr {$cxint - 0.145}] [expr {$ypd - 0.2}] [expr {$cxfe + 0.145}] [expr {$ypd + 0.2}]

# PORTS, in the order of the .subckt
set ports [list \
    vdd metal2 [expr {$xspine + 1.0}] $ybar \
    vss metal2 [expr {$xspine + 1.0}] $ybarvss \
    pd metal1 $xspine $ypd \
    vdda_fe metal2 $xrfe [expr {$pbot + 0.7}] \
    vdda_int metal2 $xrint [expr {$pbot + 0.7}]]
set k 1
foreach {net layer x y} $ports {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make $k
    incr k
}

gds write $out
puts "ut_pwrsw: wrote $out"
quit -noprompt
