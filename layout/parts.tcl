namespace eval tank {
    # side is -1 for the left half (outp) and 1 for the right half (outn);
    # u is the distance from the axis, so the right half is an exact mirror
    variable side -1
}

proc tank::x {u} {
    variable side
    return [expr {$side * $u}]
}

proc tank::mrect {layer u0 y0 u1 y1} {
    set a [tank::x $u0]
    set b [tank::x $u1]
    if {$a > $b} {
        set t $a; set a $b; set b $t
    }
    ::rect $layer $a $y0 $b $y1
}

proc tank::mv1 {u y} { ::v1 [tank::x $u] $y }
proc tank::mv2 {u y} { ::v2 [tank::x $u] $y }

proc tank::mlabel {name layer u y} {
    set x [um [tank::x $u]]
    set y [um $y]
    box $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
}

# flipped means mirrored on the left half; the right half gets the opposite
proc tank::mplace {name gen u y flipped args} {
    variable side
    eval [list ::place $name $gen [tank::x $u] $y] $args
    if {($side > 0) != $flipped} {
        select clear
        select cell $name
        sideways
        select clear
    }
}

# net name of the half being drawn: p on the left, n on the right
proc tank::net {stem} {
    variable side
    return [expr {$side < 0 ? "${stem}p" : "${stem}n"}]
}

# substrate or well tie on a guard ring's li
proc tank::tie {u y} {
    set x [tank::x $u]
    sq mcon $x $y 0.085
    sq metal1 $x $y 0.145
}

proc tank::rails {width height} {
    set w [expr {$width / 2.0}]
    foreach y0 [list 0.3 [expr {$height - 1.5}]] {
        set y1 [expr {$y0 + 1.2}]
        rect metal1 -$w $y0 $w $y1
        rect metal2 -$w $y0 $w $y1
    }
}

# via1 rows along a rail, skipping the span [gap0, gap1]
proc tank::rail_vias {width y0 {gap0 0} {gap1 0}} {
    set w [expr {$width / 2.0 - 0.4}]
    for {set x [expr {-$w}]} {$x <= $w} {set x [expr {$x + 0.8}]} {
        if {$x > $gap0 - 0.4 && $x < $gap1 + 0.4} continue
        v1 $x [expr {$y0 + 0.35}]
        v1 $x [expr {$y0 + 0.85}]
    }
}

# bank geometry, distances from the axis
namespace eval tank {
    variable bank_sides {3.82 3.78 3.75 3.72 3.71}
    # switch of each bit: fingers and finger width (w * nf = 4.8 * 2^k)
    variable bank_switch {{3 1.6} {3 3.2} {5 3.84} {5 7.68} {15 5.12}}
    variable bus_u 14.5
    variable pull_u 6.155
    variable trunk_u 5.51
    variable vss_u 9.2
    variable vdda_u 10.2
    variable bank_width 52.0
}

# one switch on the axis: sbkp fingers rise to a bar on top, sbkn fingers
# drop to a bar below, so the two nets see the same shapes turned by 180 degrees
proc tank::bank_switch {k yc} {
    variable bank_switch
    variable trunk_u
    lassign [lindex $bank_switch $k] nf w
    place XMS$k sky130_fd_pr__nfet_01v8 0 $yc w $w l 0.15 nf $nf

    set h [expr {$w / 2.0}]
    set xo [expr {$nf * 0.24}]
    set vtop [expr {$h - 0.17}]
    set count [expr {int(floor(2 * $vtop / 0.5)) + 1}]
    set step [expr {$count > 1 ? 2 * $vtop / ($count - 1) : 0}]

    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * 0.48}]
        for {set i 0} {$i < $count} {incr i} {
            v1 $x [expr {$yc - $vtop + $i * $step}]
        }
        if {$j % 2 == 0} {
            rect metal2 [expr {$x - 0.165}] [expr {$yc - $vtop - 0.165}] [expr {$x + 0.165}] [expr {$yc + $h + 0.18}]
        } else {
            rect metal2 [expr {$x - 0.165}] [expr {$yc - $h - 0.18}] [expr {$x + 0.165}] [expr {$yc + $vtop + 0.165}]
        }
    }

    # sbkp bar to the left trunk, sbkn bar to the right trunk
    set tu [expr {$trunk_u + 0.165}]
    rect metal2 -$tu [expr {$yc + $h + 0.18}] [expr {$xo - 0.315}] [expr {$yc + $h + 0.58}]
    rect metal2 [expr {-$xo + 0.315}] [expr {$yc - $h - 0.58}] $tu [expr {$yc - $h - 0.18}]

    # gate bars, odd gates on top and even gates below
    rect metal1 [expr {-$xo + 0.1}] [expr {$yc + $h + 0.16}] [expr {$xo + 0.665}] [expr {$yc + $h + 0.39}]
    rect metal1 [expr {-$xo - 0.665}] [expr {$yc - $h - 0.39}] [expr {$xo - 0.1}] [expr {$yc - $h - 0.16}]
    v1 [expr {$xo + 0.5}] [expr {$yc + $h + 0.275}]
    v1 [expr {-$xo - 0.5}] [expr {$yc - $h - 0.275}]
    return [list $xo $h]
}

proc tank::bank_bit {k y0 height} {
    variable side
    variable bank_sides
    variable bank_switch
    variable bus_u
    variable pull_u
    variable trunk_u
    variable vss_u
    variable vdda_u

    set s [lindex $bank_sides $k]
    set n [expr {1 << $k}]
    set rows [expr {$n > 1 ? $n / 2 : 1}]
    set pitch [expr {$s + 1.6}]
    set yc [expr {$y0 + $height / 2.0}]
    lassign [lindex $bank_switch $k] nf w

    # lanes carrying bandbk above and below the cluster
    set span [expr {max($w + 2.0, 4.6)}]
    set ytop [expr {$yc + $span / 2.0}]
    set ybot [expr {$yc - $span / 2.0}]
    set ypd [expr {$ybot + 0.9}]
    set ypu [expr {$ytop - 0.95}]
    set yh [expr {$rows == 1 ? $yc : $yc + 1.0}]

    lassign [tank::bank_switch $k $yc] xo h
    set lane [expr {$pull_u + 0.2}]
    rect metal2 -$lane [expr {$ytop - 0.2}] $lane [expr {$ytop + 0.2}]
    rect metal2 -$lane [expr {$ybot - 0.2}] $lane [expr {$ybot + 0.2}]
    set riser [expr {$xo + 0.5}]
    rect metal2 [expr {$riser - 0.165}] [expr {$yc + $h + 0.11}] [expr {$riser + 0.165}] $ytop
    rect metal2 [expr {-$riser - 0.165}] $ybot [expr {-$riser + 0.165}] [expr {$yc - $h - 0.11}]
    v2 [expr {$k - 2.0}] $ytop
    v2 [expr {$k - 2.0}] $ybot
    tank::mlabel bandb$k metal2 [expr {$pull_u - 0.4}] $ytop

    set trunk_top [expr {max($ypu + 0.165, $yc + $h + 0.58)}]
    set trunk_bot [expr {min($ypd - 0.165, $yc - $h - 0.58)}]
    set ring [expr {$xo + 0.57}]

    foreach side {-1 1} {
        set net [tank::net sb$k]

        # capacitor columns: the inner one under the bus, the outer one mirrored
        set ci [expr {$bus_u - 0.73}]
        set co [expr {$ci + $s + 2.4}]
        set half [expr {$rows * $pitch / 2.0}]
        set plate_in [expr {$ci - $s / 2.0 - 0.93}]
        set plate_out [expr {$ci + $s / 2.0 + 0.93}]
        set top_in [expr {$ci - $s / 2.0 + 0.925}]
        set top_out [expr {$ci + $s / 2.0 + 0.535}]
        tank::mplace XCB${k}[string index $net end]_in sky130_fd_pr__cap_mim_m3_1 $ci $yc 0 w $s l $s ny $rows
        if {$n > 1} {
            tank::mplace XCB${k}[string index $net end]_out sky130_fd_pr__cap_mim_m3_1 $co $yc 1 w $s l $s ny $rows
            set top_out [expr {$co + $s / 2.0 - 0.925}]

            # bottom plates joined along their facing edges, because capm.11
            # wants any metal3 that is not the plate itself 1.34 um away
            tank::mrect metal3 [expr {$plate_out - 0.1}] [expr {$yc - $half + 0.6}] [expr {$co - $s / 2.0 - 0.83}] [expr {$yc + $half - 0.6}]
        }
        # one metal4 slab over the top plates and the bus
        tank::mrect metal4 $top_in [expr {$yc - $half}] $top_out [expr {$yc + $half}]

        # pull-down below, pull-up above, drains on the trunk
        tank::mplace XML$k[string index $net end] sky130_fd_pr__nfet_01v8 $pull_u $ypd 0 w 0.42 l 1 nf 1 viagl 100 viagr 100
        tank::mplace XMH$k[string index $net end] sky130_fd_pr__pfet_01v8 $pull_u $ypu 0 w 0.42 l 1 nf 1 viagl 100
        tank::mv1 $trunk_u $ypd
        tank::mv1 $trunk_u $ypu
        tank::mrect metal2 [expr {$trunk_u - 0.165}] $trunk_bot [expr {$trunk_u + 0.165}] $trunk_top
        tank::mlabel $net metal2 $trunk_u $yh

        # trunk to the inner plate
        tank::mrect metal2 [expr {$trunk_u - 0.165}] [expr {$yh - 0.25}] [expr {$plate_in + 0.57}] [expr {$yh + 0.25}]
        tank::mv2 [expr {$plate_in + 0.37}] $yh

        # gates to the lanes
        foreach {y dir} [list $ypd -1 $ypu 1] {
            set lane_y [expr {$dir > 0 ? $ytop : $ybot}]
            set pad [expr {$y + $dir * ($dir > 0 ? 0.545 : 0.47)}]
            tank::mrect metal1 [expr {$pull_u - 0.48}] [expr {min($pad, $lane_y - $dir * 0.165)}] [expr {$pull_u + 0.48}] [expr {max($pad, $lane_y - $dir * 0.165)}]
            tank::mv1 $pull_u $lane_y
        }

        # sources and rings to the power lines
        foreach {y line} [list $ypd $vss_u $ypu $vdda_u] {
            tank::mrect metal1 [expr {$pull_u + 0.53}] [expr {$y - 0.21}] [expr {$pull_u + 1.33}] [expr {$y + 0.21}]
            tank::mrect metal1 [expr {$pull_u + 1.1}] [expr {$y - 0.2}] [expr {$line + 0.2}] [expr {$y + 0.2}]
            tank::mv1 $line $y
            tank::mv2 $line $y
        }

        # switch ring to the pull-down ring
        set inner [expr {$pull_u - 1.215}]
        tank::tie $ring $yc
        tank::mrect metal1 [expr {$ring - 0.145}] [expr {$yc - 0.115}] [expr {$inner + 0.115}] [expr {$yc + 0.115}]
        tank::mrect metal1 [expr {$inner - 0.115}] $ypd [expr {$inner + 0.115}] [expr {$yc + 0.115}]
    }
    return $ytop
}

# input inverters in a row above the vss rail, pads on the bottom edge
proc tank::bank_inverters {} {
    variable vdda_u
    set yn 2.45
    set yp 5.35
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {($k - 2) * 2.1}]
        place XMNIB$k sky130_fd_pr__nfet_01v8 $x $yn w 0.5 l 0.15 nf 1 viagl 100
        place XMPIB$k sky130_fd_pr__pfet_01v8 $x $yp w 1 l 0.15 nf 1 viagt 100

        rect metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.995
        box [um [expr {$x - 0.3}]] 0 [um [expr {$x + 0.3}]] [um 0.6]
        label band$k FreeSans 0.2 0 0 0 c metal2
        port make
        v1 $x [expr {$yn - 0.62}]
        rect metal1 [expr {$x - 0.165}] [expr {$yn - 0.785}] [expr {$x + 0.165}] [expr {$yn - 0.41}]

        rect metal1 [expr {$x - 0.145}] [expr {$yn + 0.41}] [expr {$x + 0.145}] [expr {$yp - 0.705}]
        rect metal1 [expr {$x - 0.145}] [expr {$yp + 0.705}] [expr {$x + 0.145}] [expr {$yp + 1.0}]
        rect metal1 [expr {$x - 0.905}] [expr {$yn - 0.2}] [expr {$x - 0.105}] [expr {$yn + 0.2}]
        rect metal1 [expr {$x - 0.75}] [expr {$yp - 0.3}] [expr {$x - 0.105}] [expr {$yp + 0.3}]
        rect metal1 [expr {$x - 0.75}] [expr {$yp - 0.3}] [expr {$x - 0.52}] [expr {$yp + 1.3}]

        # output rises on metal2, then steps over to its track on metal3
        set xd [expr {$x + 0.22}]
        set track [expr {$k - 2.0}]
        set yj [expr {($k == 0 || $k == 4) ? 8.3 : 7.4}]
        v1 $xd $yn
        v1 $xd $yp
        rect metal2 [expr {$xd - 0.165}] [expr {$yn - 0.165}] [expr {$xd + 0.165}] [expr {$yj + 0.2}]
        v2 $xd $yj
        if {$xd < $track} {
            rect metal3 [expr {$xd - 0.2}] [expr {$yj - 0.2}] [expr {$track + 0.25}] [expr {$yj + 0.2}]
        } else {
            rect metal3 [expr {$track - 0.25}] [expr {$yj - 0.2}] [expr {$xd + 0.2}] [expr {$yj + 0.2}]
        }
    }
    rect metal1 -[expr {$vdda_u + 0.2}] [expr {$yp + 1.215}] [expr {$vdda_u + 0.2}] [expr {$yp + 1.445}]
    foreach x [list -$vdda_u $vdda_u] {
        rect metal1 [expr {$x - 0.2}] [expr {$yp + 1.165}] [expr {$x + 0.2}] [expr {$yp + 1.495}]
        v1 $x [expr {$yp + 1.33}]
        v2 $x [expr {$yp + 1.33}]
    }
    return [expr {$yp + 1.33}]
}

proc draw_vco_core_bank {} {
    cellname create vco_core_bank
    load vco_core_bank
    edit
    set width $tank::bank_width
    set half [expr {$width / 2.0}]

    set yvdd [tank::bank_inverters]

    # bit groups, bit 0 at the bottom
    set y 8.9
    set lanes {}
    for {set k 0} {$k < 5} {incr k} {
        set s [lindex $tank::bank_sides $k]
        set n [expr {1 << $k}]
        set rows [expr {$n > 1 ? $n / 2 : 1}]
        lassign [lindex $tank::bank_switch $k] nf w
        set caps [expr {$rows * ($s + 1.6)}]
        set cluster [expr {max($w + 2.0, 4.6) + 1.0}]
        set g [expr {max($caps, $cluster) + 0.4}]
        lappend lanes [tank::bank_bit $k $y $g]
        set y [expr {$y + $g}]
    }
    set height [expr {ceil(($y + 1.8) * 10) / 10.0}]

    # rails, with a gap in the vss metal2 for the inputs
    tank::rails $width $height
    box [um -4.9] [um 0.3] [um 4.9] [um 1.5]
    erase metal2
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {($k - 2) * 2.1}]
        rect metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.995
    }
    tank::rail_vias $width 0.3 -4.9 4.9
    tank::rail_vias $width [expr {$height - 1.5}]

    # power lines
    foreach x [list -$tank::vss_u $tank::vss_u] {
        rect metal3 [expr {$x - 0.25}] 0.5 [expr {$x + 0.25}] [expr {$height - 2.1}]
        v2 $x 0.9
    }
    foreach x [list -$tank::vdda_u $tank::vdda_u] {
        rect metal3 [expr {$x - 0.25}] [expr {$yvdd - 0.2}] [expr {$x + 0.25}] [expr {$height - 0.5}]
        v2 $x [expr {$height - 0.9}]
    }

    # bandb tracks from the inverters up to their own lanes
    for {set k 0} {$k < 5} {incr k} {
        set yj [expr {($k == 0 || $k == 4) ? 8.3 : 7.4}]
        set x [expr {$k - 2.0}]
        rect metal3 [expr {$x - 0.25}] [expr {$yj - 0.2}] [expr {$x + 0.25}] [expr {[lindex $lanes $k] + 0.2}]
    }

    # tank buses, widened along the top plate slabs
    rect metal4 -16 0 -13 $height
    rect metal4 13 0 16 $height
    set s0 [lindex $tank::bank_sides 0]
    set inner [expr {$tank::bus_u - 0.73 - $s0 / 2.0 + 0.925}]
    rect metal4 -16 8.9 -$inner [expr {$y - 0.4}]
    rect metal4 $inner 8.9 16 [expr {$y - 0.4}]

    pin outp metal4 -16 [expr {$height / 2.0}] -13 [expr {$height / 2.0 + 3}]
    pin outn metal4 13 [expr {$height / 2.0}] 16 [expr {$height / 2.0 + 3}]
    pin vss metal1 -$half 0.3 [expr {-$half + 2}] 1.5
    pin vdda metal1 -$half [expr {$height - 1.5}] [expr {-$half + 2}] [expr {$height - 0.3}]
    return [list $width $height]
}

# varactor geometry, distances from the axis
namespace eval tank {
    variable var_width 84.0
    variable var_pitch 23.29
    variable var_row0 19.8
    variable coupling_u 13.77
    variable varactor_u 31.225
    variable ladder_u 16.8
    variable ladder_y 95.55
    variable ground_u 38.15
    variable track_top 78.9
}

# 25-unit varactor of row k: gate bars on metal1 at the pad rows, well
# straps on metal3 to keep them away from the bars
proc tank::var_row {k yk} {
    variable varactor_u
    set uv $varactor_u
    set net [tank::net vg$k]
    tank::mplace XCV$k[string index $net end] sky130_fd_pr__cap_var_lvt $uv $yk 0 w 2.28 l 0.25 nf 5 m 5 viagl 100 dev_sub_dist 0.29

    for {set r -2} {$r <= 2} {incr r} {
        set yr [expr {$yk + $r * 4.46}]
        foreach y [list [expr {$yr - 1.415}] [expr {$yr + 1.415}]] {
            tank::mrect metal1 23.935 [expr {$y - 0.115}] [expr {$uv + 5.845}] [expr {$y + 0.115}]
            tank::mv1 24.1 $y
        }
        for {set c -2} {$c <= 2} {incr c} {
            tank::mv1 [expr {$uv + $c * 2.85}] $yr
            tank::mv2 [expr {$uv + $c * 2.85}] $yr
        }
    }
    tank::mrect metal2 23.935 [expr {$yk - 10.5}] 24.265 [expr {$yk + 10.5}]
    tank::mlabel $net metal2 24.1 $yk

    # well straps join above the array, then metal2 to the trunk beside the axis
    for {set c -2} {$c <= 2} {incr c} {
        set u [expr {$uv + $c * 2.85}]
        tank::mrect metal3 [expr {$u - 0.2}] [expr {$yk - 9.12}] [expr {$u + 0.2}] [expr {$yk + 11.05}]
    }
    tank::mrect metal3 16.8 [expr {$yk + 10.65}] [expr {$uv + 5.9}] [expr {$yk + 11.05}]
    tank::mv2 17.0 [expr {$yk + 10.85}]
    tank::mrect metal2 -0.8 [expr {$yk + 10.65}] 17.2 [expr {$yk + 11.05}]

    # gate straps into the coupling capacitor plate
    tank::mrect metal3 23.6 [expr {$yk - 9.2}] 24.5 [expr {$yk + 9.2}]
    for {set y [expr {$yk - 8.4}]} {$y <= $yk + 8.5} {set y [expr {$y + 1.2}]} {
        tank::mv2 24.1 $y
    }

    # substrate ring to the ground line
    foreach dy {-9 -3 3 9} {
        tank::mv1 [expr {$uv + 6.925}] [expr {$yk + $dy}]
        tank::mv2 [expr {$uv + 6.925}] [expr {$yk + $dy}]
    }
}

# the generator's wells stop 15 nm past the gate heads, and varac.5 wants
# 150 nm; each column gets one well over its five units inside the generated
# cell, because well paint in the parent clashes with the cell's substrate type
proc tank::varactor_wells {} {
    set parent [cellname list self]
    foreach def [cellname list children $parent] {
        if {![string match sky130_fd_pr__cap_var_lvt* $def]} continue
        load $def
        for {set c -2} {$c <= 2} {incr c} {
            rect nwell [expr {$c * 2.85 - 0.79}] -10.65 [expr {$c * 2.85 + 0.79}] 10.65
        }
    }
    load $parent
    edit
}

proc tank::var_bottom {} {
    set xi -2.5
    set xm -5.0
    set yn 2.45
    set yp 5.35

    # pd inverter, drains on the left stripe
    place XMNIPD sky130_fd_pr__nfet_01v8 $xi $yn w 0.5 l 0.15 nf 1 viagr 100
    place XMPIPD sky130_fd_pr__pfet_01v8 $xi $yp w 1 l 0.15 nf 1 viagt 100
    v1 $xi [expr {$yn - 0.62}]
    rect metal1 [expr {$xi - 0.165}] [expr {$yn - 0.785}] [expr {$xi + 0.165}] [expr {$yn - 0.41}]
    rect metal2 [expr {$xi - 0.165}] [expr {$yn - 0.785}] 1.2 [expr {$yn - 0.455}]
    v2 1.0 [expr {$yn - 0.62}]
    rect metal1 [expr {$xi - 0.145}] [expr {$yn + 0.41}] [expr {$xi + 0.145}] [expr {$yp - 0.705}]
    rect metal1 [expr {$xi - 0.145}] [expr {$yp + 0.705}] [expr {$xi + 0.145}] [expr {$yp + 1.0}]
    rect metal1 [expr {$xi + 0.105}] [expr {$yn - 0.2}] [expr {$xi + 0.905}] [expr {$yn + 0.2}]
    rect metal1 [expr {$xi + 0.105}] [expr {$yp - 0.3}] [expr {$xi + 0.75}] [expr {$yp + 0.3}]
    rect metal1 [expr {$xi + 0.52}] [expr {$yp - 0.3}] [expr {$xi + 0.75}] [expr {$yp + 1.3}]
    set xd [expr {$xi - 0.22}]
    v1 $xd $yn
    v1 $xd $yp
    rect metal2 [expr {$xd - 0.165}] [expr {$yn - 0.165}] [expr {$xd + 0.165}] 7.1
    v2 $xd 6.9
    rect metal3 [expr {$xm - 0.2}] 6.7 [expr {$xd + 0.2}] 7.1
    box [um -4.0] [um 6.9] [um -4.0] [um 6.9]
    label pdb FreeSans 0.2 0 0 0 c metal3

    # vdda down the axis to the inverter well ring
    set yt [expr {$yp + 1.33}]
    rect metal3 [expr {$xi + 0.4}] [expr {$yt - 0.2}] 0.25 [expr {$yt + 0.2}]
    v1 [expr {$xi + 0.6}] $yt
    v2 [expr {$xi + 0.6}] $yt

    # ladder switch: pdb from above onto the top gate pad
    set yn 2.6
    place XMDS sky130_fd_pr__nfet_01v8 $xm $yn w 1 l 0.15 nf 1 viagr 100
    rect metal1 [expr {$xm - 0.3}] [expr {$yn - 0.89}] [expr {$xm + 0.3}] [expr {$yn - 0.66}]
    v2 $xm 6.9
    rect metal2 [expr {$xm - 0.165}] [expr {$yn + 1.05}] [expr {$xm + 0.165}] 7.1
    v1 $xm [expr {$yn + 1.05}]
    rect metal1 [expr {$xm - 0.165}] [expr {$yn + 0.66}] [expr {$xm + 0.165}] [expr {$yn + 1.215}]
    rect metal1 [expr {$xm + 0.105}] [expr {$yn - 0.2}] [expr {$xm + 0.905}] [expr {$yn + 0.2}]
    rect metal1 [expr {$xm - 0.865}] [expr {$yn - 0.2}] [expr {$xm - 0.105}] [expr {$yn + 0.2}]
    rect metal1 [expr {$xm - 0.865}] [expr {$yn - 0.2}] [expr {$xm - 0.635}] 9.64
    rect metal1 [expr {$xm - 0.865}] 9.4 0.125 9.64
    box [um [expr {$xm - 0.75}]] [um 8.0] [um [expr {$xm - 0.75}]] [um 8.0]
    label vbs FreeSans 0.2 0 0 0 c metal1
}

proc draw_vco_core_var {} {
    cellname create vco_core_var
    load vco_core_var
    edit
    set width $tank::var_width
    set half [expr {$width / 2.0}]
    set pitch $tank::var_pitch
    set y0 $tank::var_row0
    set height [expr {$tank::ladder_y + 15.2 + 1.95}]

    tank::var_bottom

    # divider on the axis, one resistor per row, their rings shared
    for {set k 0} {$k < 3} {incr k} {
        set yk [expr {$y0 + $k * $pitch}]
        set ynode [expr {$yk + 11.645}]
        place XRD$k sky130_fd_pr__res_high_po_0p35 0 $yk l 18
        rect metal1 -0.125 [expr {$yk + 11.05}] 0.125 [expr {$ynode + ($k < 2 ? 0.6 : 0.125)}]
        rect metal1 -2.075 [expr {$ynode - 0.125}] 2.075 [expr {$ynode + 0.125}]
        switch $k {
            0 {
                rect metal1 -3.165 [expr {$ynode - 0.165}] -2.0 [expr {$ynode + 0.165}]
                v1 -3.0 $ynode
                v2 -3.0 $ynode
                rect metal3 -3.25 $ynode -2.75 $tank::track_top
            }
            1 {
                rect metal1 2.0 [expr {$ynode - 0.165}] 3.165 [expr {$ynode + 0.165}]
                v1 3.0 $ynode
                v2 3.0 $ynode
                rect metal3 2.75 [expr {$ynode - $pitch}] 3.25 $tank::track_top
            }
            2 {
                v1 0 $ynode
                v2 0 $ynode
            }
        }

        foreach tank::side {-1 1} {
            set net [tank::net vg$k]
            set end [string index $net end]
            tank::mplace XCC$k$end sky130_fd_pr__cap_mim_m3_1 $tank::coupling_u $yk 0 w 18 l 18
            tank::mplace XRG$k$end sky130_fd_pr__res_high_po_0p35 1.95 [expr {$ynode - 4.0}] 0 l 4.5
            set ybot [expr {$ynode - 7.25}]
            tank::mv1 1.95 $ybot
            tank::mrect metal2 1.785 [expr {$ybot - 0.2}] 4.5 [expr {$ybot + 0.2}]

            # gate resistor ring tied to the divider ring
            tank::tie 1.21 [expr {$ynode - 4.0}]
            tank::tie 0.74 [expr {$ynode - 4.0}]
            tank::mrect metal1 0.595 [expr {$ynode - 4.145}] 1.355 [expr {$ynode - 3.855}]
            tank::mv2 4.3 $ybot
            tank::var_row $k $yk
        }
    }
    box [um -3.0] [um 40] [um -3.0] [um 40]
    label vbl FreeSans 0.2 0 0 0 c metal3
    box [um 3.0] [um 60] [um 3.0] [um 60]
    label vbm FreeSans 0.2 0 0 0 c metal3

    # divider tracks step up to the ladder capacitors on metal4
    set tt $tank::track_top
    foreach x {-3.0 3.0} {
        v3 $x [expr {$tt - 0.21}]
        rect metal4 [expr {$x - 0.21}] [expr {$tt - 0.42}] [expr {$x + 0.21}] [expr {$tank::ladder_y - 14.0}]
    }
    foreach tank::side {-1 1} name {XCBL XCBM} {
        tank::mplace $name sky130_fd_pr__cap_mim_m3_1 $tank::ladder_u $tank::ladder_y 0 w 30 l 30
        tank::mrect metal3 32.6 [expr {$tank::ladder_y - 0.5}] [expr {$tank::ground_u + 0.4}] [expr {$tank::ladder_y + 0.5}]
        tank::mrect metal3 [expr {$tank::ground_u - 0.4}] 0.5 [expr {$tank::ground_u + 0.4}] [expr {$tank::ladder_y + 0.5}]
        tank::mv2 $tank::ground_u 0.9
    }
    set tank::side -1
    tank::varactor_wells

    # rails, pads and control lines
    tank::rails $width $height
    box [um -6.0] [um 0.3] [um 2.0] [um 1.5]
    erase metal2
    set ytop [expr {$height - 1.5}]
    box [um -2.6] [um $ytop] [um -1.4] [um [expr {$height - 0.3}]]
    erase metal2
    box [um 0.4] [um $ytop] [um 1.6] [um [expr {$height - 0.3}]]
    erase metal2
    tank::rail_vias $width 0.3 -6.0 2.0
    for {set x [expr {-$half + 0.4}]} {$x <= $half - 0.4} {set x [expr {$x + 0.8}]} {
        if {$x > -3.0 && $x < 2.0} continue
        v1 $x [expr {$ytop + 0.35}]
        v1 $x [expr {$ytop + 0.85}]
    }
    v1 -0.6 [expr {$ytop + 0.35}]
    v1 -0.6 [expr {$ytop + 0.85}]
    rect metal3 -0.25 6.48 0.25 [expr {$height - 0.5}]
    v2 0 [expr {$height - 0.9}]

    rect metal2 -2.3 [expr {$tt + 0.2}] -1.7 $height
    rect metal2 -2.3 [expr {$tt + 0.2}] -0.4 [expr {$tt + 0.6}]
    rect metal2 -0.8 [expr {$y0 + 10.65}] -0.4 [expr {$tt + 0.6}]
    pin vctrl metal2 -2.3 [expr {$height - 0.6}] -1.7 $height
    rect metal2 0.7 [expr {$tt - 0.2}] 1.3 $height
    v2 1.0 $tt
    rect metal3 0.75 1.63 1.25 $tt
    pin pd metal2 0.7 [expr {$height - 0.6}] 1.3 $height

    # substrate ring of the divider
    sq mcon 0 8.155 0.085
    rect metal1 -0.145 8.01 0.145 8.3
    rect metal1 -0.115 1.4 0.115 8.3

    # tank buses up to the last coupling capacitor
    set ybus [expr {$y0 + 2 * $pitch + 8.805}]
    rect metal4 -16 0 -13 $ybus
    rect metal4 13 0 16 $ybus
    pin outp metal4 -16 [expr {$y0 - 3}] -13 $y0
    pin outn metal4 13 [expr {$y0 - 3}] 16 $y0
    pin vss metal1 -$half 0.3 [expr {-$half + 2}] 1.5
    pin vdda metal1 -$half $ytop [expr {-$half + 2}] [expr {$height - 0.3}]
    return [list $width $height]
}
