# ut_comparator layout: every device of ip/ut_comparator.sp from the kit's device generators,
# wired by straight wires that this script draws. Writes ut_comparator.gds (or $env(UT_GDS)).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ut_comparator.tcl
#
# Floorplan, bottom to top:
#   channel C   metal3 tracks for the sources and drains of the lower row
#   lower row   the StrongARM: the input quad around the tail, the cross-coupled NMOS, then an
#               n-well island on each side with the precharge and cross-coupled PMOS
#   channel B   metal3 tracks for the gates of both rows
#   upper row   the isolating inverters and the set-reset latch: PMOS in one n-well across the
#               axis, NMOS outside it
#   channel A   metal3 tracks for the sources and drains of the upper row
# Both rows are mirrored about x = 0: the left half carries x1, outn, seta and qb, the right half
# x2, outp, setb and q. x1, x2 and the tail stay in channel C, and outn and outp need only a short
# metal2 column through the lower row, so the StrongARM's own nodes carry little wiring. The pd
# devices of the latch have no mirror and stand at the right end, and the latch capacitors stand
# at both ends of the upper row, beside q and qb.

set out [expr {[info exists env(UT_GDS)] ? $env(UT_GDS) : "ut_comparator.gds"}]

drc off
snap internal
load ut_comparator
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
# via1 with its metal2 grown towards the stub (dir 1 up, -1 down). On a source or drain strip
# both metals grow along the strip: the strips of a 0.15 um device are only 0.44 um apart.
proc via1 {x y dir {strip 0}} {
    if {$strip} {
        cut via1 0.26 $x $y metal1 0 0.03 metal2 0 0.03
    } else {
        cut via1 0.26 $x $y metal1 0.05 0 metal2 0.03 0
    }
    if {$dir != 0} { rect metal2 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$y + $dir*0.18}] }
}
proc via2 {x y} { cut via2 0.28 $x $y metal2 0 0.05 metal3 0.05 0.025 }
proc via3 {x y} { cut via3 0.32 $x $y metal3 0.05 0 metal4 0.005 0.005 }
proc vwire {layer x y1 y2 {w 0.28}} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# ---------------------------------------------------------------------------------------------
# DEVICES
# A generated MOS with one finger, a guard ring of its own, and every terminal on metal1. In the
# lower row the gate contact faces up (channel B) and the strips and ring go down (channel C); in
# the upper row the gate faces down (channel B) and the strips and ring go up (channel A). The
# ring centre line is +-X by +-Y, the strips at -+pitch/2; sd lists the strip nets left to
# right, and the ring is tied at its corner on the given side to vss (NMOS) or vdd (PMOS).

set stubs {}
set bstubs {}
proc stub {chan net x y} { lappend ::stubs [list $chan $net $x $y] }
proc halfwidth {l} { return [expr {($l + 0.29) / 2.0 + 0.57}] }
proc halfheight {kind w} { return [expr {$w / 2.0 + ($kind eq "n" ? 0.63 : 0.655)}] }

proc mos {name kind w l cx row gate sd side} {
    set Y [halfheight $kind $w]
    set dd [expr {$kind eq "n" ? 0.155 : 0.18}]
    set gg [expr {$w / 2.0 + ($kind eq "n" ? 0.12 : 0.14)}]
    if {$row eq "lower"} {
        set cy $::yL; set sddir -1; set sdch C; set ydiff [expr {-$dd}]; set ygate $gg; set tc 1
    } else {
        set cy $::yU; set sddir 1; set sdch A; set ydiff $dd; set ygate [expr {-$gg}]; set tc 0
    }
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set tie [expr {$kind eq "n" ? "vss" : "vdd"}]
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 topc $tc botc [expr {1 - $tc}]]]
    set pitch [expr {$l + 0.29}]
    set X [halfwidth $l]
    box [u [expr {$cx - $X}]] [u [expr {$cy - $Y}]] [u [expr {$cx - $X}]] [u [expr {$cy - $Y}]]
    magic::gencell sky130::$type $name {*}$p
    foreach i {0 1} {
        set x [expr {$cx + ($i - 0.5) * $pitch}]
        via1 $x [expr {$cy + $ydiff}] $sddir 1
        stub $sdch [lindex $sd $i] $x [expr {$cy + $ydiff}]
    }
    via1 $cx [expr {$cy + $ygate}] [expr {-$sddir}]
    stub B $gate $cx [expr {$cy + $ygate}]
    set xt [expr {$cx + $side * $X}]
    set yt [expr {$cy + $sddir * $Y}]
    mcon $xt $yt
    via1 $xt $yt $sddir
    stub $sdch $tie $xt $yt
    set ::placed($name) [list $kind $cx $X $row $w]
}

# ---------------------------------------------------------------------------------------------
# ROWS
# Each side from the axis outwards. {n|p name w l gate {outer inner}} is a device, {col NET} a
# metal2 column with 1 um to the rings either side, {gap D} a gap between wells. The input
# devices are drawn as halves in the order A B tail B A, so both have their centroid on the axis.
set lower(L) {
    {n xmin2a 1 0.3 inn {x2 tail}}
    {n xmin1a 1 0.3 inp {x1 tail}}
    {n xmn3 1 0.15 outp {outn x1}}
    {col outn}
    {p xmp5 1 0.15 outp {outn vdd}}
    {p xmp9 0.5 0.15 clk {vdd x1}}
    {p xmp7 0.5 0.15 clk {vdd outn}}
}
set lower(R) {
    {n xmin2b 1 0.3 inn {x2 tail}}
    {n xmin1b 1 0.3 inp {x1 tail}}
    {n xmn4 1 0.15 outn {outp x2}}
    {col outp}
    {p xmp6 1 0.15 outn {outp vdd}}
    {p xmp10 0.5 0.15 clk {vdd x2}}
    {p xmp8 0.5 0.15 clk {vdd outp}}
}
set upper(L) {
    {p xmp11 0.84 0.15 outn {seta vdd}}
    {p xmp17 1.26 0.15 seta {n17 vdd}}
    {p xmp18 1.26 0.15 q {qb n17}}
    {col seta}
    {n xmn11 0.42 0.15 outn {seta vss}}
    {n xmn19 0.42 0.15 seta {qb vss}}
    {n xmn20 0.42 0.15 q {qb vss}}
    {col qb}
}
# the pd devices of the latch have no mirror and stand at the right end
set upper(R) {
    {p xmp12 0.84 0.15 outp {setb vdd}}
    {p xmp13 1.68 0.15 setb {n13 vdd}}
    {p xmp14 1.68 0.15 qb {q n13b}}
    {col setb}
    {n xmn12 0.42 0.15 outp {setb vss}}
    {n xmn15 0.42 0.15 setb {q vss}}
    {n xmn16 0.42 0.15 qb {q vss}}
    {col q}
    {n xmn15b 0.42 0.15 pd {vss q}}
    {gap 2.0}
    {p xmp13b 1.68 0.15 pd {n13 n13b}}
}
set wells {
    {lower xmp5 xmp9 xmp7}
    {lower xmp6 xmp10 xmp8}
    {upper xmp11 xmp17 xmp18 xmp12 xmp13 xmp14}
    {upper xmp13b}
}

proc rowheight {entries} {
    set m 0
    foreach e $entries {
        if {[lindex $e 0] in {n p}} { set m [expr {max($m, [halfheight [lindex $e 0] [lindex $e 2]])}] }
    }
    return $m
}
set YL [rowheight [concat $lower(L) $lower(R) {{n xmtail 1 0.15 clk {vss tail}}}]]
set YU [rowheight [concat $upper(L) $upper(R)]]

# ---------------------------------------------------------------------------------------------
# CHANNELS
# Tracks bottom to top. Mirror nets that stay on their own half share a level. A pair that
# crosses the axis is drawn to the same span on both sides and sits between neighbours that are
# mirror images too: x1 and x2 between vdd and vdd2, and in channel B outn and outp between the
# vss shields vssa and vssb. In channel B the lower row's nets lie low and the upper row's high,
# so that gate stubs from the two rows do not meet.
set TP 0.8
set TW 0.34
set tracks(C) {vss vdd x1 x2 vdd2 {outn outp} tail}
set tracks(B) {inp inn vssa outn outp vssb clk {seta setb} q qb pd}
set tracks(A) {{seta setb} {qb q} {n17 n13} n13b vdd vss}
set netof(vdd2) vdd
set netof(vssa) vss
set netof(vssb) vss
set pairs {{x1 x2} {outn outp} {seta setb} {q qb} {inp inn}}

set y 0.6
foreach ch {C B A} {
    if {$ch eq "B"} { set yL [expr {$y - $TP + 1.1 + $YL}]; set y [expr {$yL + $YL + 1.1}] }
    if {$ch eq "A"} { set yU [expr {$y - $TP + 1.1 + $YU}]; set y [expr {$yU + $YU + 1.1}] }
    set keys($ch) {}
    foreach level $tracks($ch) {
        foreach key $level {
            set ty($ch,$key) $y
            lappend keys($ch) $key
            if {![info exists netof($key)]} { set netof($key) $key }
        }
        set y [expr {$y + $TP}]
    }
}

# ---------------------------------------------------------------------------------------------
# PLACEMENT
# Rings 0.5 um apart. The tail sits on the axis of the lower row; the upper row has a gap there.
set RG 0.5
set CL 1.0
proc side {row entries x0 dir} {
    set x $x0
    foreach e $entries {
        switch [lindex $e 0] {
            col {
                set x [expr {$x + $dir * ($::CL - $::RG)}]
                lappend ::colx([lindex $e 1]) $x
                set x [expr {$x + $dir * $::CL}]
            }
            gap {
                set x [expr {$x + $dir * ([lindex $e 1] - $::RG)}]
            }
            default {
                lassign $e kind name w l gate sd
                set X [halfwidth $l]
                set cx [expr {$x + $dir * $X}]
                if {$dir > 0} { set sd [lreverse $sd] }
                mos $name $kind $w $l $cx $row $gate $sd $dir
                set x [expr {$cx + $dir * ($X + $::RG)}]
            }
        }
    }
    return [expr {$x - $dir * $::RG}]
}

set Xt [halfwidth 0.15]
mos xmtail n 1 0.15 0 lower clk {vss tail} 1
set edge(lowerL) [side lower $lower(L) [expr {-$Xt - $RG}] -1]
set edge(lowerR) [side lower $lower(R) [expr {$Xt + $RG}] 1]
set edge(upperL) [side upper $upper(L) [expr {-$RG / 2.0}] -1]
set edge(upperR) [side upper $upper(R) [expr {$RG / 2.0}] 1]

# supply columns beyond both rows
set xl [expr {min($edge(lowerL), $edge(upperL)) - $CL}]
set xr [expr {max($edge(lowerR), $edge(upperR)) + $CL}]
lappend colx(vdd) $xl $xr
lappend colx(vss) [expr {$xl - 1.2}] [expr {$xr + 1.2}]

foreach well $wells {
    set row [lindex $well 0]
    set x1 1e9; set x2 -1e9; set Ym 0
    foreach name [lrange $well 1 end] {
        lassign $placed($name) kind cx X r w
        set x1 [expr {min($x1, $cx - $X)}]
        set x2 [expr {max($x2, $cx + $X)}]
        set Ym [expr {max($Ym, [halfheight p $w])}]
    }
    set cy [expr {$row eq "lower" ? $yL : $yU}]
    rect nwell [expr {$x1 - 0.4}] [expr {$cy - $Ym - 0.4}] [expr {$x2 + 0.4}] [expr {$cy + $Ym + 0.4}]
}

# ---------------------------------------------------------------------------------------------
# LATCH CAPACITORS
# 4.5 x 4.5 um cap_mim_m3_1 at each end of the upper row, bottom plates on the vss track of
# channel A, top plates on metal4 from a via3 on the q or qb track. The generator puts the
# bottom-plate metal4 strip at the cell's right side, so the left capacitor is flipped to keep it
# away from the qb wire.
set CW 6.36
set ycap [expr {$ty(A,vss) - 4.4}]
set xvl [expr {$xl - 1.2}]
set xvr [expr {$xr + 1.2}]
set xcapL [expr {$xvl - 3.0 - $CW}]
set xcapR [expr {$xvr + 3.0}]
foreach {name x} [list xcqb $xcapL xcq $xcapR] {
    box [u $x] [u $ycap] [u $x] [u $ycap]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.5 l 4.5}]
}
select cell xcqb
sideways
select clear

set xs(A,qb) [list [expr {$xvl - 0.8}]]
set xs(A,q) [list [expr {$xvr + 0.8}]]
set xs(A,vss) [list [expr {$xcapL + 1.0}] [expr {$xcapR + 1.0}]]
foreach {net xv xp} [list qb [expr {$xvl - 0.8}] [expr {$xcapL + $CW - 1.0}] q [expr {$xvr + 0.8}] [expr {$xcapR + 1.0}]] {
    via3 $xv $ty(A,$net)
    hwire metal4 $ty(A,$net) $xv $xp
}

# ---------------------------------------------------------------------------------------------
# STUBS, TRACKS AND COLUMNS
# A vdd stub in channel C also lands on vdd2, which it crosses. The stub of a pair's net on the
# nearer level runs on, without a via, to its partner's level, so that both nets of the pair have
# stubs of the same length over the same tracks.
foreach pair $pairs {
    lassign $pair a b
    set partner($a) $b
    set partner($b) $a
}
foreach s $stubs {
    lassign $s ch net x y
    if {![info exists ty($ch,$net)]} { error "no track for $net in channel $ch" }
    set yend $ty($ch,$net)
    if {[info exists partner($net)] && [info exists ty($ch,$partner($net))]} {
        set yp $ty($ch,$partner($net))
        if {abs($yp - $y) > abs($yend - $y)} { set yend $yp }
    }
    vwire metal2 $x $y $yend
    if {$ch eq "B"} { lappend bstubs [list $net $x [expr {min($y,$yend)}] [expr {max($y,$yend)}]] }
    via2 $x $ty($ch,$net)
    lappend xs($ch,$net) $x
    if {$ch eq "C" && $net eq "vdd"} {
        via2 $x $ty(C,vdd2)
        lappend xs(C,vdd2) $x
    }
}
foreach s1 $bstubs {
    foreach s2 $bstubs {
        lassign $s1 n1 x1 a1 b1
        lassign $s2 n2 x2 a2 b2
        if {$n1 ne $n2 && abs($x1 - $x2) < 0.42 && $a1 < $b2 && $a2 < $b1} { error "gate stubs of $n1 and $n2 cross at x $x1" }
    }
}
foreach ch {C B A} {
    foreach key $keys($ch) {
        set net $netof($key)
        set l {}
        if {[info exists xs($ch,$key)]} { set l $xs($ch,$key) }
        if {[info exists colx($net)]} { set l [concat $l $colx($net)] }
        if {[llength $l] < 1} { error "track $key in $ch unused" }
        set lo($ch,$key) [expr {[tcl::mathfunc::min {*}$l] - 0.3}]
        set hi($ch,$key) [expr {[tcl::mathfunc::max {*}$l] + 0.3}]
    }
    # a pair on two levels gets the union of its span and its partner's mirror image
    foreach pair $pairs {
        lassign $pair a b
        if {![info exists ty($ch,$a)] || ![info exists ty($ch,$b)] || $ty($ch,$a) == $ty($ch,$b)} { continue }
        set la [expr {min($lo($ch,$a), -$hi($ch,$b))}]
        set ha [expr {max($hi($ch,$a), -$lo($ch,$b))}]
        set lo($ch,$a) $la; set hi($ch,$a) $ha
        set lo($ch,$b) [expr {-$ha}]; set hi($ch,$b) [expr {-$la}]
    }
    # the tail track reaches past the outer halves as far as past the inner ones
    if {$ch eq "C"} {
        set lo(C,tail) [expr {$lo(C,tail) - 0.6}]
        set hi(C,tail) [expr {$hi(C,tail) + 0.6}]
    }
    foreach key $keys($ch) {
        set xa $lo($ch,$key); set xb $hi($ch,$key)
        if {$xb - $xa < 1.0} { set xa [expr {($xa + $xb - 1.0) / 2.0}]; set xb [expr {$xa + 1.0}] }
        set yt $ty($ch,$key)
        foreach other [array names span $ch,*] {
            lassign $span($other) oa ob oy
            if {$oy == $yt && $xa < $ob + 0.3 && $oa < $xb + 0.3} { error "tracks $other and $key overlap in $ch" }
        }
        set span($ch,$key) [list $xa $xb $yt]
        rect metal3 $xa [expr {$yt - $TW/2}] $xb [expr {$yt + $TW/2}]
        lappend yc($netof($key)) $yt
        set trackx($ch,$key) $xa
    }
}
# a pair's columns both span the levels of the two nets
foreach net [array names colx] {
    set ys [lsort -real -unique $yc($net)]
    if {[llength $ys] < 2} { error "column $net joins one track" }
    set all $ys
    if {[info exists partner($net)] && [info exists colx($partner($net))]} { set all [concat $ys $yc($partner($net))] }
    foreach x $colx($net) {
        vwire metal2 $x [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] 0.3
        foreach y $ys { via2 $x $y }
    }
}

# ---------------------------------------------------------------------------------------------
# PORTS, in the order of the .subckt, on their metal3 tracks
set portch {vdd A vss C inp B inn B clk B pd B q A qb A}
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
puts "ut_comparator: wrote $out"
quit -noprompt
