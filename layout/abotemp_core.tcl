# abotemp_core layout, a Magic batch script that `make layout` runs in build/layout
# Coordinates are in um, and a device's origin is the centre of its generated cell.

proc r {layer x1 y1 x2 y2} {
    box {*}[lmap v [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] {format %.3fum $v}]
    paint $layer
}

proc mcon {x y} {
    r metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# straight wires of width w
proc hwire {layer x1 x2 y w} { r $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { r $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}] }

# one generated cell per device size, placed by its origin
proc dev {name type x y args} {
    global cellof
    set key "$type $args"
    if {![info exists cellof($key)]} {
        set cellof($key) [magic::gencell_makecell sky130::$type nf 1 m 1 {*}$args]
        load abotemp_core
    }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cellof($key) child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    global rx
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    lappend rx [list label $name $layer [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f [expr {($y1 + $y2) / 2.0}]]]
}

# p-tap ring of width w with its contacts c from the outer edge, and metal1 m wide where m > 0
proc ptap_ring {x1 y1 x2 y2 w c m} {
    foreach {a b d e} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        r psubdiff $a $b $d $e
        r locali $a $b $d $e
    }
    foreach {a b d e} [list $x1 $y1 $x2 [expr {$y1 + $m}]  $x1 [expr {$y2 - $m}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $m}] $y2  [expr {$x2 - $m}] $y1 $x2 $y2] {
        if {$m > 0} { r metal1 $a $b $d $e }
    }
    foreach layer [expr {$m > 0 ? {psc viali} : {psc}}] {
        hwire $layer [expr {$x1 + $c - 0.085}] [expr {$x2 - $c + 0.085}] [expr {$y1 + $c}] 0.17
        hwire $layer [expr {$x1 + $c - 0.085}] [expr {$x2 - $c + 0.085}] [expr {$y2 - $c}] 0.17
        vwire $layer [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$y2 - $c}] 0.17
        vwire $layer [expr {$x2 - $c}] [expr {$y1 + $c}] [expr {$y2 - $c}] 0.17
    }
}

proc bitrev4 {k} { expr {(($k & 1) << 3) | (($k & 2) << 1) | (($k & 4) >> 1) | (($k & 8) >> 3)} }

# Routes whose resistance matters are drawn by the two procs below, which also note each piece
# in abotemp_core.routes: a wire between two named nodes with its layer, length and width, a via,
# or two names for one point.
# layout/abotemp_core_rc.tcl cuts the layout at the noted places, names the pieces and puts
# the noted resistors into Magic's capacitance netlist.
set rx {}

# a straight wire from node n1 at (x1, y1) to node n2 at (x2, y2), its ends w/2 beyond the nodes
proc seg {n1 n2 layer x1 y1 x2 y2 w} {
    global rx
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        r $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        r $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "seg $n1 $n2: not a straight wire"
    }
    set length [format %.3f [expr {abs($x2 - $x1) + abs($y2 - $y1)}]]
    lappend rx [expr {$length > 0 ? [list res $n1 $n2 $layer $length $w] : [list short $n1 $n2]}]
}

# a via1 between node n1 below and node n2 above; cut = 1 marks it as a place where the
# extraction separates the two pieces, which n1 then names
proc rvia {n1 n2 x y {cut 0}} {
    global rx
    via1 $x $y
    lappend rx [list via $n1 $n2 via1]
    set at [list [format %.3f $x] [format %.3f $y]]
    if {$cut} { lappend rx [list cut via1 {*}$at] [list label $n1 metal1 {*}$at] }
}

load abotemp_core

# ---------------------------------------------------------------- unit array
# Each 8 um row holds one unit (mirror M1 and M1B, cascode M2, then the two steering switches
# in their own n-well on D). Rows 0 and 17 hold dummies. The units sit in bit-reversed order,
# so a linear gradient across the array goes into high rotation harmonics instead of the
# 62.5 kHz fundamental.
set pitch 8.0
set cx1 10.715 ;# M1 centre (cell from x = 0)
set cx1b 27.145
set cx2 36.06
set xs 41.8    ;# switch column
set xL 43.6    ;# L bus
set xH 44.6    ;# H bus
set xR 48.5    ;# right edge
set xl -4.0    ;# left edge
set ytop 142.0

set pvdd {sky130_fd_pr__pfet_01v8}
set plvt {sky130_fd_pr__pfet_01v8_lvt}

for {set row 0} {$row < 18} {incr row} {
    set y [expr {$row * $pitch}]
    set dummy [expr {$row == 0 || $row == 17}]
    set tag [expr {$dummy ? "d$row" : [bitrev4 [expr {$row - 1}]]}]
    dev xm1_$tag $pvdd $cx1 $y w 4 l 20
    dev xm1b_$tag $pvdd $cx1b $y w 4 l 10
    dev xm2_$tag $plvt $cx2 $y w 2 l 4

    # well ring and M1 source to VDD
    mcon 0 $y
    hwire metal1 -0.145 0.685 $y 0.4
    via1 0.3 $y
    # M1 and M1B gates joined
    foreach s {1 -1} {
        hwire metal1 20.6 22.3 [expr {$y + $s * 2.32}] 0.23
    }
    if {$dummy} {
        # dummies with every terminal on VDD
        hwire metal1 -0.145 38.32 $y 0.4
        vwire metal1 5.0 [expr {$y - 2.435}] [expr {$y + 2.435}] 0.3
        vwire metal1 $cx2 [expr {$y - 1.435}] [expr {$y + 1.435}] 0.3
        continue
    }
    set k $tag
    # Sm, S and D, named as in the schematic for the extracted netlist
    hwire metal1 20.745 22.115 $y 0.4
    hwire metal1 32.175 34.03 $y 0.4
    hwire metal1 38.09 [expr {$xs - 0.205}] $y 0.4
    lappend rx [list label xu${k}_sm metal1 21.43 $y] [list label xu${k}_s metal1 33.1 $y] \
               [list label xu${k}_d metal1 39.5 $y]
    # bias gates
    foreach s {1 -1} {
        via1 $cx1 [expr {$y + $s * 2.32}]
        via1 $cx2 [expr {$y + $s * 1.32}]
    }

    # switches, ML above with its gate up and MH below with its gate down
    dev xml_$k $plvt $xs [expr {$y + 1.155}] w 1 l 0.35 topc 1 botc 0
    dev xmh_$k $plvt $xs [expr {$y - 1.155}] w 1 l 0.35 topc 0 botc 1
    mcon [expr {$xs - 0.89}] $y
    r metal1 [expr {$xs - 0.435}] [expr {$y - 1.475}] [expr {$xs - 0.205}] [expr {$y + 1.475}]
    # bus sides
    r metal1 [expr {$xs + 0.205}] [expr {$y + 0.825}] [expr {$xL + 0.16}] [expr {$y + 1.125}]
    via1 $xL [expr {$y + 0.975}]
    r metal1 [expr {$xs + 0.205}] [expr {$y - 1.125}] [expr {$xH + 0.16}] [expr {$y - 0.825}]
    via1 $xH [expr {$y - 0.975}]
    # gates to the right edge
    vwire metal1 $xs [expr {$y + 1.68}] [expr {$y + 3.7}] 0.31
    r metal1 [expr {$xs - 0.155}] [expr {$y + 3.4}] $xR [expr {$y + 3.7}]
    pin GL$k metal1 [expr {$xR - 0.3}] [expr {$y + 3.4}] $xR [expr {$y + 3.7}]
    vwire metal1 $xs [expr {$y - 3.7}] [expr {$y - 1.68}] 0.31
    r metal1 [expr {$xs - 0.155}] [expr {$y - 3.7}] $xR [expr {$y - 3.4}]
    pin GH$k metal1 [expr {$xR - 0.3}] [expr {$y - 3.7}] $xR [expr {$y - 3.4}]
}

# supply and bias columns
# VDD 2 um wide: at 0.6 um the units' source voltages spread by about 100 uV from top to bottom
vwire metal2 0.3 -0.3 $ytop 2.0
vwire metal2 $cx1 [expr {$pitch - 2.6}] $ytop 0.4
vwire metal2 $cx2 [expr {$pitch - 1.6}] $ytop 0.4
pin VDD metal2 -0.7 [expr {$ytop - 0.6}] 1.3 $ytop
pin VBP metal2 [expr {$cx1 - 0.2}] [expr {$ytop - 0.6}] [expr {$cx1 + 0.2}] $ytop
pin VBC metal2 [expr {$cx2 - 0.2}] [expr {$ytop - 0.6}] [expr {$cx2 + 0.2}] $ytop

# ---------------------------------------------------------------- PNP quad
# 4 x 4 kit cells at their own tiling pitch, which shares the collector rings. The inner four
# are Q1 Q3 over Q4 Q2 (A B over B A), and the outer twelve are dummies with E, B and C on VSS.
set px 10.0
set py -46.5
set pp 6.44
set active [dict create 1,2 {xq1 A} 2,1 {xq2 A} 2,2 {xq3 B} 1,1 {xq4 B}]
set qx2 [expr {$px + 3 * $pp + 6.7}]
set qy2 [expr {$py + 3 * $pp + 6.7}]
set yc [expr {$py + 1.5 * $pp + 3.35}]
set nd 0
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$px + $i * $pp}]
        set y [expr {$py + $j * $pp}]
        if {[dict exists $active $i,$j]} {
            set name [lindex [dict get $active $i,$j] 0]
        } else {
            set name xqd$nd
            incr nd
        }
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        load abotemp_core
    }
}

# Metal1 over the whole quad joins every collector and base ring to VSS, contacted all round,
# so the base straps are point-symmetric in each cell. It covers the dummies' emitters and
# leaves a hole around each active emitter.
ptap_ring [expr {$px - 1.2}] [expr {$py - 1.2}] [expr {$qx2 + 1.2}] [expr {$qy2 + 1.2}] 1.5 0.4 0.8
r metal1 [expr {$px - 1.2}] [expr {$py - 1.2}] [expr {$qx2 + 1.2}] [expr {$qy2 + 1.2}]
dict for {place info} $active {
    lassign [split $place ,] i j
    set x [expr {$px + $i * $pp}]
    set y [expr {$py + $j * $pp}]
    box [format %.3fum [expr {$x + 1.305}]] [format %.3fum [expr {$y + 1.305}]] \
        [format %.3fum [expr {$x + 5.395}]] [format %.3fum [expr {$y + 5.395}]]
    erase metal1
}
# collector rings, the shared ones 0.99 um wide
set rings [list [expr {$px + 0.3775}] [expr {$px + 3 * $pp + 6.3225}]]
for {set i 1} {$i < 4} {incr i} { lappend rings [expr {$px + $i * $pp + 0.13}] }
foreach v $rings {
    vwire viali $v [expr {$py + 0.3775}] [expr {$qy2 - 0.3775}] 0.17
    hwire viali [expr {$px + 0.3775}] [expr {$qx2 - 0.3775}] [expr {$v - $px + $py}] 0.17
}
# base rings
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$px + $i * $pp}]
        set y [expr {$py + $j * $pp}]
        foreach d {1.125 5.575} {
            vwire viali [expr {$x + $d}] [expr {$y + 1.125}] [expr {$y + 5.575}] 0.17
            hwire viali [expr {$x + 1.125}] [expr {$x + 5.575}] [expr {$y + $d}] 0.17
        }
    }
}

# ---------------------------------------------------------------- emitter routes
# Each active emitter has a force line, which carries its share of the branch current, and a
# sense line, which carries none, on separate via1 cuts of its metal1 plate. Branch A is forced
# from above and sensed from below, branch B the other way round, so B's routes are A's mirrored
# about the quad's horizontal axis (which maps the A devices onto the B devices) and shifted
# along x, and every route of A has its twin in B with the same lengths on the same layers.
# Tracks run on metal2 over the columns, one offset per role; the bars on metal1 join them.
# A top-row device's track is 6.44 um shorter than a bottom-row one's, and its way along the
# bar 6.44 um longer, so both force lines of a branch have the same resistance (metal1 and
# metal2 have the same sheet resistance) and the sense lines carry no current.
set w 0.4
set v 1.0                                     ;# via from the emitter's centre, along its line
set offF [dict create A -1.05 B 1.05]         ;# force track from the column's centre
set offS [dict create A -0.35 B 0.35]         ;# sense track
set dirF [dict create A 1 B -1]               ;# force side: A above the quad, B below
set netof [dict create A EA B EB]
set hF [expr {$qy2 + 1.2 + 0.68 - $yc}]       ;# force bar from the quad's centre
set hS [expr {$hF + 0.8}]                     ;# sense bar
set yx -10.0                                  ;# crossbar A; crossbar B mirrored below

foreach role {A B} {
    set net [dict get $netof $role]
    set d [dict get $dirF $role]
    set yF [expr {$yc + $d * $hF}]
    set yS [expr {$yc - $d * $hS}]
    set xfeed [expr {$px + 2 * $pp + 3.35 + [dict get $offF $role] + 2.1}]
    set fbar [list [list $xfeed ${net}_f]]
    set sbar [list [list [expr {$xl + $w / 2 + 0.35 + [dict get $offS $role]}] $net]]

    dict for {place info} $active {
        lassign $info name device_role
        if {$device_role ne $role} continue
        lassign [split $place ,] i j
        set x [expr {$px + $i * $pp + 3.35}]
        set y [expr {$py + $j * $pp + 3.35}]
        # force: plate, track, bar
        set xt [expr {$x + [dict get $offF $role]}]
        set yv [expr {$y + $d * $v}]
        rvia ${net}_$name ${net}_${name}_fv $xt $yv 1
        seg ${net}_${name}_fv ${net}_${name}_ft metal2 $xt $yv $xt $yF $w
        rvia ${net}_${name}_fb ${net}_${name}_ft $xt $yF
        lappend fbar [list $xt ${net}_${name}_fb]
        # sense: plate, track, bar
        set xt [expr {$x + [dict get $offS $role]}]
        set yv [expr {$y - $d * $v}]
        rvia ${net}_$name ${net}_${name}_sv $xt $yv 1
        seg ${net}_${name}_sv ${net}_${name}_st metal2 $xt $yv $xt $yS $w
        rvia ${net}_${name}_sb ${net}_${name}_st $xt $yS
        lappend sbar [list $xt ${net}_${name}_sb]
    }

    # bars, from the feed and from the pin outwards
    foreach {bar yb order} [list $fbar $yF -decreasing $sbar $yS -increasing] {
        set bar [lsort -real -index 0 $order $bar]
        for {set k 1} {$k < [llength $bar]} {incr k} {
            lassign [lindex $bar [expr {$k - 1}]] xa na
            lassign [lindex $bar $k] xb nb
            seg $na $nb metal1 $xa $yb $xb $yb $w
        }
    }
    set xp [lindex [lindex [lsort -real -index 0 $sbar] 0] 0]
    pin $net metal1 [expr {$xp - 0.2}] [expr {$yS - 0.2}] [expr {$xp + 0.2}] [expr {$yS + 0.2}]
    lappend rx [list label ${net}_f metal1 [format %.3f $xfeed] [format %.3f $yF]]

    # crossbar: XL and XH in wells of their own (on the L and H bus), the branch's terminals
    # facing each other, the feed from the middle between them, the gates away from the quad
    set y0 [expr {$d > 0 ? $yx : 2 * $yc - $yx}]
    set lower [string tolower $role]
    rvia ${net}_f ${net}_f_x $xfeed $yF
    seg ${net}_f_x ${net}_x metal2 $xfeed $yF $xfeed $y0 $w
    foreach {sw bus s gate dy xbus dyb} [list xl L -1 GL$role 4.4 $xL 6.6  xh H 1 GH$role 4.9 $xH 6.0] {
        set xd [expr {$xfeed + $s * 2.0}]
        dev $sw$lower $plvt $xd $y0 w 6 l 0.35 topc [expr {$d > 0}] botc [expr {$d < 0}]
        # branch side
        set xe [expr {$xd - $s * 0.32}]
        seg ${net}_x ${net}_${sw}_v metal2 $xfeed $y0 $xe $y0 $w
        rvia ${net}_$sw$lower ${net}_${sw}_v $xe $y0 1
        # bus side, body tied to it on the guard ring
        set xg [expr {$xd + $s * 0.89}]
        hwire metal1 [expr {$xd + $s * 0.205}] [expr {$xg + $s * 0.145}] $y0 0.4
        mcon $xg $y0
        vwire metal1 $xg $y0 [expr {$y0 + $d * ($dyb + 0.16)}] 0.3
        via1 $xg [expr {$y0 + $d * $dyb}]
        hwire metal2 $xg [expr {$xbus + 0.2}] [expr {$y0 + $d * $dyb}] 0.4
        via2 $xbus [expr {$y0 + $d * $dyb}]
        # gate
        vwire metal1 $xd [expr {$y0 + $d * 3.025}] [expr {$y0 + $d * ($dy + 0.16)}] 0.31
        via1 $xd [expr {$y0 + $d * $dy}]
        hwire metal2 $xl $xd [expr {$y0 + $d * $dy}] 0.3
        pin $gate metal2 $xl [expr {$y0 + $d * $dy - 0.15}] [expr {$xl + 0.3}] [expr {$y0 + $d * $dy + 0.15}]
    }
}

# buses: metal2 in the array, metal3 down to both crossbars
set yb [expr {2 * $yc - $yx}]
vwire metal2 $xL [expr {$yx + 6.6}] [expr {$pitch * 16 + 1.2}] 0.4
vwire metal2 $xH [expr {$yx + 6.0}] [expr {$pitch * 16 + 1.2}] 0.4
vwire metal3 $xL [expr {$yx + 6.6}] [expr {$yb - 6.6}] 0.4
vwire metal3 $xH [expr {$yx + 6.0}] [expr {$yb - 6.0}] 0.4
lappend rx [list label l metal2 $xL 64.0] [list label h metal2 $xH 64.0]

# ---------------------------------------------------------------- substrate rings and VSS
# MOS ring in li, which the gate lines cross on metal1, with metal1 on its bottom side only
ptap_ring -2.4 -15.8 47.4 140.8 0.6 0.3 0
hwire metal1 -2.4 47.4 -15.5 0.6
hwire viali -2.0 47.0 -15.5 0.17
# VSS on the quad's horizontal axis, the MOS ring joined to it on the right
hwire metal1 [expr {$qx2 + 0.4}] $xR $yc 1.0
vwire metal1 40.0 -15.2 $yc 1.0
pin VSS metal1 [expr {$xR - 0.6}] [expr {$yc - 0.5}] $xR [expr {$yc + 0.5}]

set fh [open abotemp_core.routes w]
puts $fh "# abotemp_core routes, written by layout/abotemp_core.tcl: label NET LAYER X Y, cut LAYER X Y,"
puts $fh "# res NODE NODE LAYER LENGTH WIDTH (um), via NODE NODE TYPE, short NODE NODE"
foreach item $rx { puts $fh $item }
close $fh

save abotemp_core
writeall force
gds write abotemp_core.gds
quit -noprompt
