# ut_integrator layout: every device of ip/ut_integrator.sp from the kit's device generators,
# wired by straight wires that this script draws. Writes ut_integrator.gds (or $env(UT_GDS)).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ut_integrator.tcl
#
# Floorplan, bottom to top:
#   channel C   metal3 tracks for the NMOS sources and drains and the substrate ties (vss)
#   NMOS row    switches, then the interdigitated input and replica fingers with dummies,
#               cascodes, cascode-bias pair
#   channel B   metal3 tracks for the gates: NMOS gates (lower half), PMOS gates (upper half),
#               with vg at the outer edges and az, oe, azb, oeb in the middle
#   PMOS row    switch PMOS in their own n-well on vdd, then the amplifier PMOS in one n-well
#               on vdda_int, in the same order as the NMOS row
#   channel A   metal3 tracks for the PMOS sources and drains and the well ties
#   capacitors  8 x 4 MIM units: Cint (11 units) in the middle two rows, the six vm units in the
#               bottom row, shorted dummy units on vss all round
# Every source, drain and gate reaches its track on a vertical metal2 stub; a net that has tracks
# in more than one channel is joined by a vertical metal2 column at the left edge, beside the
# switches, so that vg stays short. The capacitor nets come down to channel A on metal4.

set out [expr {[info exists env(UT_GDS)] ? $env(UT_GDS) : "ut_integrator.gds"}]

drc off
snap internal
load ut_integrator
box 0 0 0 0

# ---------------------------------------------------------------------------------------------
# DRAWING HELPERS (microns, snapped to the 5 nm grid)

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc u {v} { return [format %.3fum [g $v]] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# a square contact of side s centred on x y, its lower metal grown by lx,ly and its upper by hx,hy
proc cut {layer s x y lo lx ly hi hx hy} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $lo [expr {$x-$h-$lx}] [expr {$y-$h-$ly}] [expr {$x+$h+$lx}] [expr {$y+$h+$ly}]
    rect $hi [expr {$x-$h-$hx}] [expr {$y-$h-$hy}] [expr {$x+$h+$hx}] [expr {$y+$h+$hy}]
}
proc mcon {x y} { cut viali 0.17 $x $y li 0 0 metal1 0.06 0.03 }
# via1 on a device terminal: metal2 grown only towards its stub (dir 1 up, -1 down), so that it
# keeps clear of the terminal next to it
proc via1 {x y {dir 0}} {
    cut via1 0.26 $x $y metal1 0.05 0 metal2 0.03 0
    if {$dir != 0} { rect metal2 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$y + $dir*0.18}] }
}
proc via2 {x y} { cut via2 0.28 $x $y metal2 0 0.05 metal3 0.05 0.025 }
proc via3 {x y} { cut via3 0.32 $x $y metal3 0.05 0 metal4 0.005 0.005 }
# vertical wire of width w
proc vwire {layer x y1 y2 {w 0.28}} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# ---------------------------------------------------------------------------------------------
# DEVICES
# A generated MOS with nf fingers, gate contacts on one side only (NMOS on top, PMOS below, both
# towards channel B), a guard ring of its own, and every terminal on metal1. Its ring centre
# line is +-X by +-Y; strip i (0..nf) is at x = (i - nf/2)(l + 0.29), finger j at
# (j - (nf-1)/2)(l + 0.29).

set stubs {}   ;# {channel net x y_from layer-of-start}
proc stub {chan net x y} { lappend ::stubs [list $chan $net $x $y] }

proc mos {name kind w l nf cx gate sd tie} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set Y [expr {$w/2.0 + 0.63}]; set ydiff -0.155; set ygate [expr {$w/2.0 + 0.12}]
        set cy $::yN; set sddir -1; set sdch C; set gch Bl; set tch C; set ty [expr {-$Y}]
        set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf topc 1 botc 0]]
    } else {
        set type sky130_fd_pr__pfet_01v8_lvt
        set Y [expr {$w/2.0 + 0.655}]; set ydiff 0.18; set ygate [expr {-($w/2.0 + 0.14)}]
        set cy $::yP; set sddir 1; set sdch A; set gch Bu; set tch A; set ty $Y
        set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf topc 0 botc 1]]
    }
    set pitch [expr {$l + 0.29}]
    set X [expr {$nf * $pitch / 2.0 + 0.57}]
    box [u [expr {$cx - $X}]] [u [expr {$cy - $Y}]] [u [expr {$cx - $X}]] [u [expr {$cy - $Y}]]
    magic::gencell sky130::$type $name {*}$p
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf/2.0) * $pitch}]
        via1 $x [expr {$cy + $ydiff}] $sddir
        stub $sdch [lindex $sd $i] $x [expr {$cy + $ydiff}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + ($j - ($nf-1)/2.0) * $pitch}]
        via1 $x [expr {$cy + $ygate}] [expr {-$sddir}]
        stub $gch $gate $x [expr {$cy + $ygate}]
    }
    # guard ring to its net at the corner away from the gate contacts
    mcon [expr {$cx + $X}] [expr {$cy + $ty}]
    via1 [expr {$cx + $X}] [expr {$cy + $ty}] $sddir
    stub $tch $tie [expr {$cx + $X}] [expr {$cy + $ty}]
    return [expr {2 * $X}]
}

# Input pair and replica, both rows in the same order: dummy, R1, A, R2, R3, B, R4, dummy.
# The two main fingers (A, B) sit symmetrically about the centre, as do the four replica fingers.
set rowN {
    {xsazn 0.42 0.35 1 az {vg vo} vss}
    {xson  0.42 0.35 1 oe {vint vo} vss}
    -
    {xdn1   0.42 1.2 1 vss {vss vss} vss}
    {xmn1r1 0.42 1.2 1 vm {vss rn1} vss}
    {xmn1a  0.42 1.2 1 vg {vss n1} vss}
    {xmn1r2 0.42 1.2 1 vm {rn1 rn2} vss}
    {xmn1r3 0.42 1.2 1 vm {rn2 rn3} vss}
    {xmn1b  0.42 1.2 1 vg {n1 vss} vss}
    {xmn1r4 0.42 1.2 1 vm {rn3 nr} vss}
    {xdn2   0.42 1.2 1 vss {vss vss} vss}
    {xmn2r  1.25 0.5 1 vbn {nr vm} vss}
    {xmn2   10 0.5 1 vbn {n1 vo} vss}
    {xmbpn  0.42 4 1 vbp {vss vbp} vss}
    {xmbnn  0.42 19.2 1 vbn {vss vbn} vss}
}
set rowP {
    {xsazp 0.84 0.35 1 azb {vg vo} vdd}
    {xsop  0.84 0.35 1 oeb {vint vo} vdd}
    -
    {xdp1   1 1.2 1 vdda_int {vdda_int vdda_int} vdda_int}
    {xmp1r1 1 1.2 1 vm {vdda_int rp1} vdda_int}
    {xmp1a  1 1.2 1 vg {vdda_int p1} vdda_int}
    {xmp1r2 1 1.2 1 vm {rp1 rp2} vdda_int}
    {xmp1r3 1 1.2 1 vm {rp2 rp3} vdda_int}
    {xmp1b  1 1.2 1 vg {p1 vdda_int} vdda_int}
    {xmp1r4 1 1.2 1 vm {rp3 pr} vdda_int}
    {xdp2   1 1.2 1 vdda_int {vdda_int vdda_int} vdda_int}
    {xmp2r  2.5 0.5 1 vbp {pr vm} vdda_int}
    {xmp2   10 0.5 2 vbp {p1 vo p1} vdda_int}
    {xmbnp  0.5 1.6 1 vbn {vdda_int vbn} vdda_int}
    {xmbpp  0.5 9.6 1 vbp {vdda_int vbp} vdda_int}
}

# Mp2 and Mn2 keep fingers of at least 7 um, so that each finger takes the same model bin as
# the schematic's single 20 um and 10 um devices (the kit's models are binned by finger width).
proc ymax {entries off} {
    set m 0
    foreach e $entries { if {$e ne "-"} { set m [expr {max($m, [lindex $e 1]/2.0 + $off)}] } }
    return $m
}
set YN [ymax $rowN 0.63]
set YP [ymax $rowP 0.655]

# Row geometry. The rows are centred on yN and yP; the channels fill the space between.
set TP 0.8
set TW 0.4
# vg sits at the edge of each channel next to its row, with a supply track between it and vm,
# and az, oe, azb, oeb meet in the middle of channel B, as far from vg as the channel allows.
set tracks(C)  {vss vg vint vo n1 vbn vbp vm nr rn3 rn2 rn1}
set tracks(Bl) {vg vss vm vbn vbp az oe}
set tracks(Bu) {oeb azb vbn vbp vm vdda_int vg}
set tracks(A)  {rp1 rp2 rp3 pr p1 vo vbp vbn vm vdda_int vg vss vint vdd}

set y 0.6
foreach ch {C Bl Bu A} gap {0 1 0 1} {
    if {$ch eq "Bl"} { set yN [expr {$y - $TP + 1.1 + $YN}]; set y [expr {$yN + $YN + 1.1}] }
    if {$ch eq "A"}  { set yP [expr {$y - $TP + 1.1 + $YP}]; set y [expr {$yP + $YP + 1.1}] }
    foreach net $tracks($ch) { set ty($ch,$net) $y; set y [expr {$y + $TP}] }
}
set yAtop [expr {$y - $TP}]

# Cross columns at the left: vg nearest the switches, shielded by vss from the others.
set colnets {vg vss vo vint vm vbp vbn vdda_int}
set x0 1.0
set i 0
foreach net [lreverse $colnets] { set colx($net) [expr {$x0 + $i * $TP}]; incr i }
set xdev [expr {$x0 + ($i - 1) * $TP + 1.6}]

# Place a row: each entry {name w l nf gate {sd nets} tie}; returns nothing. Gap 1.0 um between
# rings, `-` for a gap of 3 um between well groups.
proc row {kind x entries} {
    foreach e $entries {
        if {$e eq "-"} { set x [expr {$x + 2.0}]; continue }
        lassign $e name w l nf gate sd tie
        set X [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
        set cx [expr {$x + $X}]
        lappend ::placed($kind) [list $name $cx $X $w]
        mos $name $kind $w $l $nf $cx $gate $sd $tie
        set x [expr {$cx + $X + 1.0}]
    }
    return $x
}

row n $xdev $rowN
row p $xdev $rowP

# N-wells: the two switch PMOS on vdd, the amplifier PMOS on vdda_int, 2 um apart at the rings.
proc well {first last} {
    set a [lindex $::placed(p) $first]; set b [lindex $::placed(p) $last]
    set x1 [expr {[lindex $a 1] - [lindex $a 2] - 0.4}]
    set x2 [expr {[lindex $b 1] + [lindex $b 2] + 0.4}]
    rect nwell $x1 [expr {$::yP - $::YP - 0.4}] $x2 [expr {$::yP + $::YP + 0.4}]
}
well 0 1
well 2 [expr {[llength $placed(p)] - 1}]

# ---------------------------------------------------------------------------------------------
# CAPACITORS
# Unit: 5 x 5 um cap_mim_m3_1. About its origin: bottom plate (metal3) +-3.43 x +-2.7, top plate
# metal4 -3.035..1.575 x +-2.305, bottom-plate metal4 strip 2.93..3.41 x +-2.64.
set PX 9.0
set PY 6.6
set ax0 [expr {$xdev + 1.5}]
set ay0 [expr {$yAtop + 5.6}]
proc ux {c} { return [expr {$::ax0 + $c * $::PX}] }
proc uy {r} { return [expr {$::ay0 + $r * $::PY}] }

# kind of each unit, row 0 at the bottom: i Cint, m vm, d dummy
set plan {
    {d m m m m m m d}
    {d i i i i i i d}
    {d i i i i i d d}
    {d d d d d d d d}
}
set n(i) 0; set n(m) 0; set n(d) 0
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set k [lindex $plan $r $c]
        incr n($k)
        set name [dict get {i xcint m xcm d xcd} $k]$n($k)
        set x [ux $c]; set y [uy $r]
        box [u [expr {$x - 3.43}]] [u [expr {$y - 2.7}]] [u [expr {$x - 3.43}]] [u [expr {$y - 2.7}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
            {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5 l 5}]
        if {$k eq "d"} {
            # dummy: top plate to its own bottom-plate strip
            rect metal4 [expr {$x + 1.4}] [expr {$y - 1.0}] [expr {$x + 3.1}] [expr {$y + 1.0}]
        }
    }
}
# bottom plates: vint joins the Cint units along rows 1 and 2, with two narrow bridges across the
# gap where the vg strap runs; vss joins the ring and the core dummy
rect metal3 [expr {[ux 1] - 3.43}] [expr {[uy 1] - 2.7}] [expr {[ux 6] + 3.43}] [expr {[uy 1] + 2.7}]
rect metal3 [expr {[ux 1] - 3.43}] [expr {[uy 2] - 2.7}] [expr {[ux 5] + 3.43}] [expr {[uy 2] + 2.7}]
foreach c {2 4} {
    rect metal3 [expr {[ux $c] + 2.4}] [expr {[uy 1] + 2.0}] [expr {[ux $c] + 3.2}] [expr {[uy 2] - 2.0}]
}
rect metal3 [expr {[ux 0] - 3.43}] [expr {[uy 0] - 2.7}] [expr {[ux 6] + 3.43}] [expr {[uy 0] + 2.7}]
rect metal3 [expr {[ux 0] - 3.43}] [expr {[uy 3] - 2.7}] [expr {[ux 7] + 3.43}] [expr {[uy 3] + 2.7}]
rect metal3 [expr {[ux 0] - 3.43}] [expr {[uy 0] - 2.7}] [expr {[ux 0] + 3.43}] [expr {[uy 3] + 2.7}]
rect metal3 [expr {[ux 7] - 3.43}] [expr {[uy 0] - 2.7}] [expr {[ux 7] + 3.43}] [expr {[uy 3] + 2.7}]
rect metal3 [ux 6] [expr {[uy 2] - 1.0}] [ux 7] [expr {[uy 2] + 1.0}]

# vg: a metal4 strap between rows 1 and 2, each Cint top plate bridged to it, brought down the
# gap left of column 1
set ys [expr {[uy 1] + 3.3}]
set xvg [expr {[ux 0] + 4.39}]
rect metal4 [expr {$xvg - 0.2}] [expr {$ys - 0.2}] [expr {[ux 6] - 0.23}] [expr {$ys + 0.2}]
for {set c 1} {$c <= 6} {incr c} {
    rect metal4 [expr {[ux $c] - 1.23}] [expr {[uy 1] + 2.0}] [expr {[ux $c] - 0.23}] $ys
    if {$c < 6} { rect metal4 [expr {[ux $c] - 1.23}] $ys [expr {[ux $c] - 0.23}] [expr {[uy 2] - 2.0}] }
}
set ydrop [expr {[uy 0] - 4.3}]
# vm: a metal4 strap under row 0, each vm top plate bridged to it
set ym [expr {[uy 0] - 3.3}]
rect metal4 [expr {[ux 1] - 2.5}] [expr {$ym - 0.2}] [expr {[ux 6] + 0.5}] [expr {$ym + 0.2}]
for {set c 1} {$c <= 6} {incr c} {
    rect metal4 [expr {[ux $c] - 1.23}] $ym [expr {[ux $c] - 0.23}] [expr {[uy 0] - 2.0}]
}
# vint: from the Cint plate right of column 6 down the gap, to metal4 under the array
set xvi [expr {[ux 6] + 4.08}]
rect metal3 [expr {[ux 6] + 3.0}] [expr {[uy 1] - 1.0}] [expr {$xvi + 0.2}] [expr {[uy 1] + 1.0}]
rect metal3 [expr {$xvi - 0.2}] [expr {[uy 1] + 1.0}] [expr {$xvi + 0.2}] $ydrop
via3 $xvi $ydrop
# vss: from the row-0 plates down, under the vm strap, to metal4
set xvs [expr {[ux 4] + 0.5}]
rect metal3 [expr {$xvs - 0.2}] [expr {[uy 0] - 2.0}] [expr {$xvs + 0.2}] $ydrop
via3 $xvs $ydrop

set drops [list [list vg $xvg $ys] [list vm [expr {[ux 2] - 0.73}] $ym] [list vint $xvi $ydrop] [list vss $xvs $ydrop]]
foreach d $drops {
    lassign $d net x ytop
    vwire metal4 $x $ty(A,$net) $ytop 0.4
    via3 $x $ty(A,$net)
    lappend xs(A,$net) $x
}

# ---------------------------------------------------------------------------------------------
# STUBS, TRACKS AND COLUMNS
foreach s $stubs {
    lassign $s ch net x y
    if {![info exists ty($ch,$net)]} { error "no track for $net in channel $ch" }
    vwire metal2 $x $y $ty($ch,$net)
    via2 $x $ty($ch,$net)
    lappend xs($ch,$net) $x
}
foreach ch {C Bl Bu A} {
    foreach net $tracks($ch) {
        if {![info exists xs($ch,$net)] && ![info exists colx($net)]} { error "track $net in $ch unused" }
        set l {}
        if {[info exists xs($ch,$net)]} { set l $xs($ch,$net) }
        if {[info exists colx($net)]} { lappend l $colx($net) }
        set xa [expr {[tcl::mathfunc::min {*}$l] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$l] + 0.3}]
        rect metal3 $xa [expr {$ty($ch,$net) - $TW/2}] $xb [expr {$ty($ch,$net) + $TW/2}]
        lappend yc($net) $ty($ch,$net)
        set trackx($ch,$net) $xa
    }
}
foreach net $colnets {
    set ys $yc($net)
    if {[llength $ys] < 2} { error "column $net joins one track" }
    vwire metal2 $colx($net) [expr {[tcl::mathfunc::min {*}$ys]}] [expr {[tcl::mathfunc::max {*}$ys]}] 0.3
    foreach y $ys { via2 $colx($net) $y }
}

# ---------------------------------------------------------------------------------------------
# PORTS, in the order of the .subckt, on their metal3 tracks
set portch {vdda_int A vdd A vss C vg A vo A vm A az Bl azb Bu oe Bl oeb Bu}
set k 1
foreach {net ch} $portch {
    set x [expr {$trackx($ch,$net) + 0.1}]
    set y $ty($ch,$net)
    box [u $x] [u [expr {$y - 0.1}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.1}]]
    label $net c metal3
    port make $k
    incr k
}

gds write $out
puts "ut_integrator: wrote $out"
quit -noprompt
