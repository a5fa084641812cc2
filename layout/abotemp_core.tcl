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
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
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
    # Sm, S and D
    hwire metal1 20.745 22.115 $y 0.4
    hwire metal1 32.175 34.03 $y 0.4
    hwire metal1 38.09 [expr {$xs - 0.205}] $y 0.4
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
vwire metal2 0.3 -0.3 $ytop 0.6
vwire metal2 $cx1 [expr {$pitch - 2.6}] $ytop 0.4
vwire metal2 $cx2 [expr {$pitch - 1.6}] $ytop 0.4
pin VDD metal2 0.0 [expr {$ytop - 0.6}] 0.6 $ytop
pin VBP metal2 [expr {$cx1 - 0.2}] [expr {$ytop - 0.6}] [expr {$cx1 + 0.2}] $ytop
pin VBC metal2 [expr {$cx2 - 0.2}] [expr {$ytop - 0.6}] [expr {$cx2 + 0.2}] $ytop

# ---------------------------------------------------------------- crossbar
# XLA and XLB share the L well and XHA and XHB the H well, with the bus node between each pair.
set yx -10.0
set xa 36.6
set crossbar [list xla $xa GLA 4.4  xlb [expr {$xa + 1.78}] GLB 4.9 \
                   xha [expr {$xa + 6.0}] GHA 5.4  xhb [expr {$xa + 7.78}] GHB 5.9]
foreach {name x gate dy} $crossbar {
    dev $name $plvt $x $yx w 6 l 0.35 topc 1 botc 0
    vwire metal1 $x [expr {$yx + 3.025}] [expr {$yx + $dy + 0.16}] 0.31
    via1 $x [expr {$yx + $dy}]
    hwire metal2 $xl $x [expr {$yx + $dy}] 0.3
    pin $gate metal2 $xl [expr {$yx + $dy - 0.15}] [expr {$xl + 0.3}] [expr {$yx + $dy + 0.15}]
}
foreach {x0 bus xbus yj} [list $xa L $xL 7.2 [expr {$xa + 6.0}] H $xH 6.5] {
    set xn [expr {$x0 + 0.89}]
    hwire metal1 [expr {$x0 + 0.205}] [expr {$x0 + 1.575}] $yx 0.4
    mcon $xn $yx
    vwire metal1 $xn $yx [expr {$yx + $yj}] 0.3
    via1 $xn [expr {$yx + $yj}]
    hwire metal2 $xn $xbus [expr {$yx + $yj}] 0.4
    vwire metal2 $xbus [expr {$yx + $yj - 0.2}] [expr {$pitch * 16 + 1.2}] 0.4
}
# emitter sides, EA left of XLA and XHA and EB right of XLB and XHB
set xea [expr {$xa - 0.32}]
set xeb [expr {$xa + 7.78 + 0.32}]
via1 $xea [expr {$yx + 1.5}]
via1 [expr {$xa + 6.0 - 0.32}] [expr {$yx + 1.5}]
hwire metal2 $xea [expr {$xa + 6.0 - 0.32}] [expr {$yx + 1.5}] 0.4
via1 [expr {$xa + 1.78 + 0.32}] [expr {$yx - 1.5}]
via1 $xeb [expr {$yx - 1.5}]
hwire metal2 [expr {$xa + 1.78 + 0.32}] $xeb [expr {$yx - 1.5}] 0.4

# ---------------------------------------------------------------- PNP quad
# 4 x 4 kit cells at their own tiling pitch, which shares the collector rings. The inner four
# are Q1 Q3 over Q4 Q2 (A B over B A), and the outer twelve are dummies with E, B and C on VSS.
set px 10.0
set py -46.5
set pp 6.44
set col1 [expr {$px + $pp + 3.35}]
set col2 [expr {$px + 2 * $pp + 3.35}]
set active [dict create 1,2 {xq1 A} 2,1 {xq2 A} 2,2 {xq3 B} 1,1 {xq4 B}]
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
            # emitter to base
            r locali [expr {$x + 1.2}] [expr {$y + 3.0}] [expr {$x + 1.7}] [expr {$y + 3.7}]
        }
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        load abotemp_core
        # base to collector
        r locali [expr {$x + 0.5}] [expr {$y + 3.0}] [expr {$x + 1.1}] [expr {$y + 3.7}]
    }
}

# emitter lines, two a column with EA outside and EB inside, each from above the quad down to
# its lowest device
set yeb -17.0
set yea -18.0
set line [dict create A,1 [expr {$col1 - 0.8}] B,1 [expr {$col1 + 0.8}] B,2 [expr {$col2 - 0.8}] A,2 [expr {$col2 + 0.8}]]
set lowest [dict create]
dict for {place info} $active {
    lassign [split $place ,] i j
    set x [dict get $line [lindex $info 1],$i]
    set y [expr {$py + $j * $pp + 3.35}]
    via1 $x [expr {$y - 0.6}]
    via1 $x [expr {$y + 0.6}]
    if {![dict exists $lowest $x] || $y < [dict get $lowest $x]} { dict set lowest $x $y }
}
dict for {x y} $lowest {
    vwire metal2 $x [expr {$y - 0.8}] [expr {$x == [dict get $line B,1] || $x == [dict get $line B,2] ? $yeb : $yea}] 0.4
}
set ea1 [dict get $line A,1]
set ea2 [dict get $line A,2]
set eb1 [dict get $line B,1]
# EB from the crossbar to both columns and the right edge
vwire metal2 $xeb [expr {$yx - 1.5}] $yeb 0.4
hwire metal2 [expr {$eb1 - 0.2}] $xR $yeb 0.4
pin EB metal2 [expr {$xR - 0.3}] [expr {$yeb - 0.2}] $xR [expr {$yeb + 0.2}]
# EA on metal3 where it crosses EB
vwire metal2 $xea [expr {$yx + 1.5}] -16.3 0.4
via2 $xea -16.3
vwire metal3 $xea -16.3 $yea 0.4
hwire metal3 [expr {$ea1 - 0.2}] $xR $yea 0.4
via2 $ea1 $yea
via2 $ea2 $yea
pin EA metal3 [expr {$xR - 0.4}] [expr {$yea - 0.2}] $xR [expr {$yea + 0.2}]

# ---------------------------------------------------------------- substrate rings and VSS
# MOS ring in li, which the gate lines cross on metal1, with metal1 on its bottom side only
ptap_ring -2.4 -15.8 47.4 140.8 0.6 0.3 0
hwire metal1 -2.4 47.4 -15.5 0.6
hwire viali -2.0 47.0 -15.5 0.17
# PNP ring over the quad's outer collector rings, with its contacts outside the kit cells
set qx2 [expr {$px + 3 * $pp + 6.7}]
set qy2 [expr {$py + 3 * $pp + 6.7}]
ptap_ring [expr {$px - 1.2}] [expr {$py - 1.2}] [expr {$qx2 + 1.2}] [expr {$qy2 + 1.2}] 1.5 0.4 0.8
# rings joined and VSS at the bottom edge
vwire metal1 12.0 -15.2 [expr {$qy2 + 0.4}] 1.0
vwire metal1 [expr {$px + 13.0}] [expr {$py - 3.0}] [expr {$py - 0.4}] 1.0
pin VSS metal1 [expr {$px + 12.5}] [expr {$py - 3.0}] [expr {$px + 13.5}] [expr {$py - 2.4}]

save abotemp_core
writeall force
gds write abotemp_core.gds
quit -noprompt
