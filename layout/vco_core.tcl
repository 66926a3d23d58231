# vco_core drawn on the kit's own device generators; run by make layout
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl

snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# drawing helpers, in um
proc um {v} { return [expr {round($v * 200.0)}] }

# a generated device with its own origin (its bounding box centre) at x y
proc place {name gen x y args} {
    edit; select clear; box 0um 0um 0um 0um
    eval [list magic::gencell sky130::$gen $name] $args
    set ab [box values]
    set cx [expr {([lindex $ab 0] + [lindex $ab 2]) / 2}]
    set cy [expr {([lindex $ab 1] + [lindex $ab 3]) / 2}]
    set dx [expr {[um $x] - $cx}]
    set dy [expr {[um $y] - $cy}]
    select clear; select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}
proc rect {layer x0 y0 x1 y1} { box [um $x0] [um $y0] [um $x1] [um $y1]; paint $layer }
proc pin {net layer x0 y0 x1 y1} { box [um $x0] [um $y0] [um $x1] [um $y1]; label $net FreeSans 0.2 0 0 0 c $layer; port make }
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq metal1 $x $y 0.165; sq metal2 $x $y 0.165; sq via1 $x $y 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.2; sq metal3 $x $y 0.2; sq via2 $x $y 0.14 }
proc v3 {x y} { sq metal3 $x $y 0.21; sq metal4 $x $y 0.21; sq via3 $x $y 0.16 }
proc v4 {x y} { sq metal4 $x $y 0.8; sq metal5 $x $y 0.8; sq via4 $x $y 0.59 }

# a rectangle and its mirror about the axis
proc both {layer x0 y0 x1 y1} { rect $layer $x0 $y0 $x1 $y1; rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1 }

# contacts along a guard ring's li run at y, both halves of a row
proc ring_contacts {y} { both mcon 0.7 [expr {$y - 0.085}] 10.7 [expr {$y + 0.085}] }

# cross-coupled pairs

proc pad_offset {kind} { expr {$kind eq "nfet" ? 0.275 : 0.32} }

# one segment of six fingers: drains on stripes 1 3 5, sources on 0 2 4 6;
# side -1 joins the gate bars on its left edge, +1 on its right edge
proc pair_segment {name gen w l cx cy side drain_to gate_to} {
    place $name sky130_fd_pr__$gen $cx $cy w $w l $l nf 6
    set kind [string range $gen 0 3]
    set p [expr {$l + 0.33}]
    set ytop [expr {$cy + $w/2.0 + [pad_offset $kind]}]
    set ybot [expr {$cy - $w/2.0 - [pad_offset $kind]}]
    set dmid [expr {$cy + $w/4.0 + 0.025}]

    # drain bar and its stub to a tank track
    foreach k {1 3 5} { v1 [expr {$cx + ($k-3)*$p}] $dmid }
    rect metal2 [expr {$cx - 2*$p - 0.205}] [expr {$dmid - 0.4}] [expr {$cx + 2*$p + 0.205}] [expr {$dmid + 0.4}]
    v2 $cx $dmid
    set yd [expr {$drain_to eq "top" ? $ytop : $ybot}]
    rect metal3 [expr {$cx - 0.21}] [expr {min($dmid,$yd) - 0.21}] [expr {$cx + 0.21}] [expr {max($dmid,$yd) + 0.21}]
    v3 $cx $yd

    # sources onto the row's bar
    foreach k {0 2 4 6} { v1 [expr {$cx + ($k-3)*$p}] [expr {2*$cy - $dmid}] }

    # gate bars joined on the segment edge
    set near [expr {2*$p - 0.095}]
    set far [expr {3*$p - 0.095}]
    set xe [expr {$cx + $side*(3*$p + 0.5)}]
    rect metal1 [expr {min($xe, $cx - $near)}] [expr {$ytop - 0.115}] [expr {max($xe, $cx + $far)}] [expr {$ytop + 0.115}]
    rect metal1 [expr {min($xe, $cx - $far)}] [expr {$ybot - 0.115}] [expr {max($xe, $cx + $near)}] [expr {$ybot + 0.115}]
    foreach y [list $ytop $ybot] { v1 $xe $y; v2 $xe $y }
    rect metal3 [expr {$xe - 0.21}] [expr {$ybot - 0.21}] [expr {$xe + 0.21}] [expr {$ytop + 0.21}]
    v3 $xe [expr {$gate_to eq "top" ? $ytop : $ybot}]
}

# shorted dummy at a row end, every terminal on the source bar
proc pair_dummy {name kind w cx cy} {
    place $name sky130_fd_pr__${kind}_01v8 $cx $cy w $w l 0.15 nf 2
    set e [expr {$w/2.0 + [pad_offset $kind] + 0.115}]
    rect metal1 [expr {$cx - 0.595}] [expr {$cy - $e}] [expr {$cx + 0.595}] [expr {$cy + $e}]
    v1 $cx [expr {$cy - $w/4.0 - 0.025}]
}

# A has its drain on outp (top track) and its gate on outn (bottom track), B the reverse;
# the rows alternate A B A B and B A B A, so either device's centroid sits on the axis
# In the NMOS rows the outer segments are low-threshold at l = 0.18, so each device is half
# low-threshold with one such segment in each row
proc pair_row {prefix kind w cy pattern} {
    set index 0
    foreach x {-6.63 -2.61 2.61 6.63} role $pattern {
        set side [expr {$x < 0 ? -1 : 1}]
        set gen ${kind}_01v8
        set l 0.15
        if {$kind eq "nfet" && abs($x) > 5} {
            set gen nfet_01v8_lvt
            set l 0.18
        }
        if {$role eq "A"} {
            pair_segment ${prefix}$index $gen $w $l $x $cy $side top bottom
        } else {
            pair_segment ${prefix}$index $gen $w $l $x $cy $side bottom top
        }
        incr index
    }
    pair_dummy ${prefix}DL $kind $w -9.69 $cy
    pair_dummy ${prefix}DR $kind $w 9.69 $cy

    set smid [expr {$cy - $w/4.0 - 0.025}]
    rect metal2 -10.3 [expr {$smid - 0.4}] 10.3 [expr {$smid + 0.4}]

    # tank tracks over the gate bars, each reaching its own bus
    set ytop [expr {$cy + $w/2.0 + [pad_offset $kind]}]
    set ybot [expr {$cy - $w/2.0 - [pad_offset $kind]}]
    rect metal4 -16 [expr {$ytop - 0.3}] 10.74 [expr {$ytop + 0.3}]
    rect metal4 -10.74 [expr {$ybot - 0.3}] 16 [expr {$ybot + 0.3}]
}

# bounding box of an instance or a cell, in um
proc inst_box {name} {
    select clear; select cell $name
    set b [box values]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}
proc cell_box {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# pairs and their rails, built upward from ybase, the lower NMOS row's ring edge; finger
# widths wn and wp, with each row's ring hn or hp from its centre and 0.3 more at a shared rail
set pair_wn 2.8
set pair_wp 5
proc draw_pairs {ybase} {
    set hn [expr {$::pair_wn/2.0 + 0.785}]
    set hp [expr {$::pair_wp/2.0 + 0.83}]
    set yn2 [expr {$ybase + $hn}]
    set yn1 [expr {$yn2 + 2*($hn + 0.3)}]
    set yp2 [expr {$yn1 + $hn + $hp + 1.2}]
    set yp1 [expr {$yp2 + 2*($hp + 0.3)}]
    pair_row MP1_ pfet $::pair_wp $yp1 {A B A B}
    pair_row MP2_ pfet $::pair_wp $yp2 {B A B A}
    pair_row MN1_ nfet $::pair_wn $yn1 {A B A B}
    pair_row MN2_ nfet $::pair_wn $yn2 {B A B A}

    # n-well rings to vdda, substrate rings to vss; between rows one rail serves both rings
    set vdda_rails [list [expr {$yp1 + $hp}] [expr {$yp1 - $hp - 0.3}] [expr {$yp2 - $hp}]]
    set vss_rails [list [expr {$yn1 + $hn}] [expr {$yn1 - $hn - 0.3}] [expr {$yn2 - $hn}]]
    foreach y [concat $vdda_rails $vss_rails] width {0.17 0.47 0.17 0.17 0.47 0.17} {
        rect metal1 -10.9 [expr {$y - $width}] 10.9 [expr {$y + $width}]
    }
    foreach y [list [expr {$yp1 + $hp}] [expr {$yp1 - $hp}] [expr {$yp2 + $hp}] [expr {$yp2 - $hp}] \
                   [expr {$yn1 + $hn}] [expr {$yn1 - $hn}] [expr {$yn2 + $hn}] [expr {$yn2 - $hn}]] {
        ring_contacts $y
    }

    # one n-well under both PMOS rows, so the gaps meet the well spacing rule
    rect nwell -11.005 [expr {$yp2 - $hp - 0.265}] 11.005 [expr {$yp1 + $hp + 0.265}]

    # vdda spine from the PMOS source bars to the rails
    rect metal2 -0.3 [expr {$yp2 - $hp - 0.17}] 0.3 [expr {$yp1 + $hp + 0.17}]
    foreach y $vdda_rails { v1 0 $y }

    # tail spine down from the NMOS source bars
    rect metal2 -0.3 [expr {$yn2 - $hn - 0.965}] 0.3 $yn1
    label tail FreeSans 0.2 0 0 0 c metal2

    return [list $vdda_rails $vss_rails $yn1 $yp1]
}

# fixed tank MIMs and the tail filter MIMs beside the buses; the left ones are mirrored
# so that every top plate faces its bus; ys0 is the filter column's bottom edge
proc draw_side {ys0} {
    foreach side {-1 1} suffix {P N} {
        set tail_filter XCT$suffix
        place $tail_filter sky130_fd_pr__cap_mim_m3_1 [expr {$side*32.53}] [expr {$ys0 + 39.9}] w 30 l 25 ny 3
        place XCF$suffix sky130_fd_pr__cap_mim_m3_1 0 0 w 20 l 23.04
        set b [inst_box XCF$suffix]
        set half [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
        set height [expr {[lindex $b 3] - [lindex $b 1]}]
        select cell XCF$suffix
        move e [um [expr {16.6 + $half}]]
        move n [um [expr {$ys0 + 81.8 + $height/2.0}]]
        select clear
        if {$side < 0} {
            foreach cap [list $tail_filter XCF$suffix] { select cell $cap; sideways; select clear }
            select cell XCF$suffix; move w [um [expr {2*(16.6 + $half)}]]; select clear
        }
    }
    set b [inst_box XCFN]
    set yf0 [lindex $b 1]
    set yf1 [lindex $b 3]

    # top plates onto the buses, bottom plates joined to the filter's
    both metal4 15.9 [expr {$yf0 + 1}] 17.6 [expr {$yf1 - 1}]
    both metal3 17.0 [expr {$ys0 + 79.0}] 38.0 [expr {$yf0 + 0.5}]
    return [list $yf0 $yf1]
}

# a metal2 run from x0 to x1 at y, 0.4 tall
proc m2run {y x0 x1} { rect metal2 [expr {min($x0,$x1)}] [expr {$y - 0.2}] [expr {max($x0,$x1)}] [expr {$y + 0.2}] }

# the whole core: bank at the bottom, tail and bias above it, the pairs, then the varactors;
# the fixed and filter MIMs stand beside the tail and pairs, outside the tank buses
proc draw_core {} {
    lassign [draw_vco_core_bank] wb hb
    lassign [draw_vco_core_var] wv hv
    cellname create vco_core_tail
    load vco_core_tail
    draw_tail
    set bank [list [expr {-$wb/2.0}] 0 [expr {$wb/2.0}] $hb]
    set var [list [expr {-$wv/2.0}] 0 [expr {$wv/2.0}] $hv]

    cellname create vco_core
    load vco_core
    set ys0 [expr {$hb + 1.0}]
    box 0 0 0 0
    getcell vco_core_bank child 0 0 parent 0 0
    getcell vco_core_tail child 0 0 parent 0 [um $ys0]
    set rails [draw_pairs [expr {$ys0 + 85.975}]]
    lassign $rails vdda_rails vss_rails yn1 yp1
    set filter [draw_side $ys0]
    set yv0 [expr {max($yp1 + $::pair_wp/2.0 + 1.1, [lindex $filter 1]) + 1.0}]
    getcell vco_core_var child 0 0 parent 0 [um $yv0]
    set ytop [expr {$yv0 + $hv}]
    set ::ytop_core $ytop

    # tank buses through the middle, joining the bank's and the varactors', which stop
    # below the ladder MIMs
    both metal4 13 0 16 [expr {$yv0 + 75.185}]

    # supply straps outside everything: vss on metal3 touching the filter MIMs' bottom plates,
    # vdda outermost
    set xs [expr {max(48.46, -[lindex $bank 0], [lindex $bank 2], -[lindex $var 0], [lindex $var 2]) + 0.5}]
    set xd [expr {$xs + 3.1}]
    both metal3 $xs 0.3 [expr {$xs + 2.5}] [expr {$ytop - 0.3}]
    both metal3 $xd 0.3 [expr {$xd + 2.5}] [expr {$ytop - 0.3}]
    both metal3 48.3 [expr {$ys0 + 0.6}] [expr {$xs + 0.1}] [expr {$ys0 + 79.2}]
    set vss_x [expr {$xs + 1.25}]
    set vdda_x [expr {$xd + 1.25}]

    # sub-cell rails out to the straps
    foreach {y0 y1 half} [list 0.3 1.5 [lindex $bank 2] [expr {$yv0 + 0.3}] [expr {$yv0 + 1.5}] [lindex $var 2]] {
        both metal2 [expr {$half - 0.5}] $y0 [expr {$vss_x + 0.2}] $y1
        foreach side {-1 1} { v2 [expr {$side*$vss_x}] [expr {($y0 + $y1)/2}] }
    }
    foreach {y0 y1 half} [list [expr {$hb - 1.5}] [expr {$hb - 0.3}] [lindex $bank 2] \
                              [expr {$ytop - 1.5}] [expr {$ytop - 0.3}] [lindex $var 2]] {
        both metal2 [expr {$half - 0.5}] $y0 [expr {$vdda_x + 0.2}] $y1
        foreach side {-1 1} { v2 [expr {$side*$vdda_x}] [expr {($y0 + $y1)/2}] }
    }

    # tail cell and pair rails out to the straps; via2 may not sit under the MIMs
    foreach y [list [expr {$ys0 + 0.9}] [expr {$ys0 + 51.19}]] {
        both metal2 12.7 [expr {$y - 0.4}] [expr {$vss_x + 0.2}] [expr {$y + 0.4}]
        foreach side {-1 1} { v2 [expr {$side*$vss_x}] $y }
    }
    both metal2 12.7 [expr {$ys0 + 40.0}] [expr {$vdda_x + 0.2}] [expr {$ys0 + 40.8}]
    foreach side {-1 1} { v2 [expr {$side*$vdda_x}] [expr {$ys0 + 40.4}] }
    foreach y $vss_rails {
        foreach side {-1 1} { v1 [expr {$side*10.75}] $y; v2 [expr {$side*$vss_x}] $y }
        both metal2 10.6 [expr {$y - 0.2}] [expr {$vss_x + 0.2}] [expr {$y + 0.2}]
    }
    foreach y $vdda_rails {
        foreach side {-1 1} { v1 [expr {$side*10.75}] $y; v2 [expr {$side*$vdda_x}] $y }
        both metal2 10.6 [expr {$y - 0.2}] [expr {$vdda_x + 0.2}] [expr {$y + 0.2}]
    }

    # filter gate line over the buses on metal5, onto the filter MIMs' top-plate stubs
    # below their bottom edge, clear of the plates' own via3 arrays
    set yng [expr {$ys0 + 36.615}]
    set ylow [expr {$ys0 - 0.9}]
    foreach side {-1 1} {
        v3 [expr {$side*7.0}] $yng
        v4 [expr {$side*7.0}] $yng
        both metal4 31.54 $ylow 32.06 [expr {$ys0 + 0.5}]
        v4 [expr {$side*31.8}] $ylow
    }
    both metal5 6.2 [expr {$ylow - 0.8}] 7.8 [expr {$yng + 0.8}]
    both metal5 6.2 [expr {$ylow - 0.8}] 32.6 [expr {$ylow + 0.8}]

    # inputs of the tail cell out to the cell's edge; pd also climbs to the varactors' inverter
    set xe [expr {$xd + 6.0}]
    foreach net {amp0 amp1 amp2 amp3 settle} y {44.0 44.7 45.4 46.1 47.5} {
        m2run [expr {$ys0 + $y}] 12.7 $xe
        pin $net metal2 [expr {$xe - 0.5}] [expr {$ys0 + $y - 0.2}] $xe [expr {$ys0 + $y + 0.2}]
    }
    m2run [expr {$ys0 + 47.4}] -12.7 [expr {-$xe}]
    pin ib metal2 [expr {-$xe}] [expr {$ys0 + 47.2}] [expr {0.5 - $xe}] [expr {$ys0 + 47.6}]
    set xpd [expr {$xe + 1.0}]
    set ypd [expr {$ys0 + 46.8}]
    m2run $ypd 12.7 $xpd
    v2 $xpd $ypd; v3 $xpd $ypd; sq metal3 $xpd $ypd 0.25
    pin pd metal2 [expr {$xe - 0.5}] [expr {$ypd - 0.2}] $xe [expr {$ypd + 0.2}]
    var_pd_route $xpd $ypd $yv0

    # tank ports on top metal, where the coil's leads land
    set yport $yn1
    v4 -14.5 $yport; v4 14.5 $yport
    both metal5 13.4 [expr {$yport - 1.1}] 15.6 [expr {$yport + 1.1}]
    pin outp metal5 -15.6 [expr {$yport - 1.1}] -13.4 [expr {$yport + 1.1}]
    pin outn metal5 13.4 [expr {$yport - 1.1}] 15.6 [expr {$yport + 1.1}]
    pin vss metal3 [expr {-$xs - 2.5}] 0.3 [expr {-$xs}] 2.3
    pin vdda metal3 [expr {-$xd - 2.5}] 0.3 [expr {-$xd}] 2.3

    # inputs of the bank and the varactors, on their own pads
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {2.1*($k - 2)}]
        pin band$k metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
    }
    pin vctrl metal2 -2.3 [expr {$ytop - 0.6}] -1.7 $ytop
}

# pd climbs the right edge on metal4 and comes down onto the varactors' pd pad from above
proc var_pd_route {xpd ypd yv0} {
    set yr [expr {$::ytop_core + 1.0}]
    rect metal4 [expr {$xpd - 0.3}] [expr {$ypd - 0.21}] [expr {$xpd + 0.3}] [expr {$yr + 0.21}]
    v3 $xpd $yr; v2 $xpd $yr; sq metal3 $xpd $yr 0.25
    m2run $yr 0.7 $xpd
    rect metal2 0.7 [expr {$::ytop_core - 0.6}] 1.3 [expr {$yr + 0.2}]
}

# bank and varactor sub-cells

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

# tail mirror, trim and bias sub-cell

proc tail_box {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc tail_stack {x y} { v1 $x $y; v2 $x $y }

proc tail_m2v {x y0 y1 {half 0.165}} { tail_box metal2 [expr {$x-$half}] $y0 [expr {$x+$half}] $y1 }
proc tail_m2h {y x0 x1 {half 0.2}} { tail_box metal2 $x0 [expr {$y-$half}] $x1 [expr {$y+$half}] }
proc tail_m3v {x y0 y1} { tail_box metal3 [expr {$x-0.2}] $y0 [expr {$x+0.2}] $y1 }

proc tail_note {net layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net FreeSans 0.2 0 0 0 c $layer
}

proc tail_rail {net y0 y1} {
    rect metal2 -12.8 $y0 12.8 $y1
    tail_note $net metal2 -12.6 $y0 -12.2 $y1
}

# mcon row along a horizontal ring side, with via1 down to metal2 at the given x
proc tail_tie_h {x0 x1 y vias} {
    rect mcon $x0 [expr {$y-0.085}] $x1 [expr {$y+0.085}]
    rect metal1 [expr {$x0-0.06}] [expr {$y-0.115}] [expr {$x1+0.06}] [expr {$y+0.115}]
    foreach x $vias { v1 $x $y }
}

# single-finger gate pads are grown outward, since an unused one is under the metal1 area rule
proc tail_pads {cx cy w inner} {
    foreach side {1 -1} {
        tail_box metal1 [expr {$cx - 0.145}] [expr {$cy + $side * ($w / 2.0 + $inner)}] \
            [expr {$cx + 0.145}] [expr {$cy + $side * ($w / 2.0 + $inner + 0.31)}]
    }
}

proc tail_nmos {name cx cy w l nf} {
    place $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l $l nf $nf
    if {$nf == 1 && $l < 0.5} { tail_pads $cx $cy $w 0.16 }
}

proc tail_pmos {name cx cy w l nf} {
    place $name sky130_fd_pr__pfet_01v8 $cx $cy w $w l $l nf $nf
    if {$nf == 1 && $l < 0.5} { tail_pads $cx $cy $w 0.205 }
}

# tail rows for one half, side 1 is right and -1 left
proc tail_rows {side yrow ytrack} {
    set rows {
        A {{XMT 15 1.7} {XMT0 2 11.215}}
        B {{XMT3 16 5.5}}
        C {{XMT2 8 3.0} {XMT1 4 8.0}}
    }
    set suffix [expr {$side > 0 ? "r" : "l"}]
    foreach {row devices} $rows {
        set cy [dict get $yrow $row]
        set left 0.865
        set drain_end 0
        foreach device $devices {
            lassign $device name nf xgate
            set half [expr {$nf * 0.27 + 0.57}]
            set c [expr {$left + $half}]
            tail_nmos ${name}_$suffix [expr {$side * $c}] $cy 5 0.25 $nf

            for {set i 0} {$i <= $nf} {incr i} {
                set x [expr {$side * ($c + ($i - $nf / 2.0) * 0.54)}]
                if {$i % 2} {
                    v1 $x [expr {$cy + 1.2}]
                    set drain_end [expr {abs($x) + 0.165}]
                } else {
                    v1 $x [expr {$cy - 1.2}]
                }
            }

            # gate bars above and below, strapped on metal3 down to the track
            set g0 [expr {$c - ($nf - 1) * 0.27 - 0.145}]
            set g1 [expr {$c + ($nf - 1) * 0.27 + 0.145}]
            tail_box metal1 [expr {$side * $g0}] [expr {$cy + 2.66}] [expr {$side * $g1}] [expr {$cy + 2.99}]
            tail_box metal1 [expr {$side * $g0}] [expr {$cy - 2.99}] [expr {$side * $g1}] [expr {$cy - 2.66}]
            set xg [expr {$side * $xgate}]
            tail_stack $xg [expr {$cy + 2.825}]
            tail_stack $xg [expr {$cy - 2.825}]
            set net [expr {$name eq "XMT" ? "ngate" : "tg[string index $name 3]"}]
            tail_m3v $xg [dict get $ytrack $net] [expr {$cy + 3.025}]

            set left [expr {$left + 2 * $half}]
        }

        # drain bar to the spine, source bar to the edge strip
        tail_box metal2 0 [expr {$cy + 1.0}] [expr {$side * $drain_end}] [expr {$cy + 1.4}]
        tail_box metal2 [expr {$side * 1.27}] [expr {$cy - 1.6}] [expr {$side * 12.75}] [expr {$cy - 0.8}]

        # outer ring tie
        tail_box mcon [expr {$side * ($left - 0.085)}] [expr {$cy - 2.5}] [expr {$side * ($left + 0.085)}] [expr {$cy + 2.5}]
        tail_box metal1 [expr {$side * ($left - 0.115)}] [expr {$cy - 2.56}] [expr {$side * ($left + 0.115)}] [expr {$cy + 2.56}]
        v1 [expr {$side * $left}] [expr {$cy - 1.2}]
    }
}

# one trim slice with pass gate, pull-down and inverter
proc tail_slice {k cx wg yz yg yn yp yamp ytg} {
    set yzc [expr {$yz + 1.285}]
    set ygc [expr {$yg + $wg / 2.0 + 0.785}]
    set xi [expr {$cx + 0.38}]
    tail_nmos XMZ$k $cx $yzc 1 0.15 1
    tail_nmos XMG$k $cx $ygc $wg 0.15 1
    tail_nmos XMNIA$k $xi $yn 0.5 0.15 1
    tail_pmos XMPIA$k $xi $yp 1 0.15 1

    # pull-down source to the vss rail below
    v1 [expr {$cx - 0.22}] [expr {$yzc - 0.3}]
    tail_m2v [expr {$cx - 0.22}] $yz [expr {$yzc - 0.3}]
    tail_tie_h [expr {$cx - 0.79}] [expr {$cx + 0.79}] $yz [list [expr {$cx - 0.22}]]

    # tg node up on metal3
    set ytop [expr {$ygc - $wg / 2.0 + 0.17}]
    v1 [expr {$cx + 0.22}] [expr {$yzc + 0.3}]
    v1 [expr {$cx + 0.22}] $ytop
    tail_m2v [expr {$cx + 0.22}] [expr {$yzc + 0.135}] [expr {$ytop + 0.165}] 0.2
    v2 [expr {$cx + 0.22}] $yg
    tail_m3v [expr {$cx + 0.22}] [expr {$yg - 0.2}] [expr {$ytg + 0.2}]
    v2 [expr {$cx + 0.22}] $ytg

    # pass-gate drain up to the ngate track
    set yng [expr {$ygc + $wg / 2.0 - 0.17}]
    v1 [expr {$cx - 0.22}] $yng
    tail_m2v [expr {$cx - 0.22}] $yng [dict get $::tail_y ngate]

    # pass-gate gate down to its amp track
    set ypad [expr {$ygc - $wg / 2.0}]
    rect metal1 [expr {$cx - 0.965}] [expr {$ypad - 0.39}] [expr {$cx + 0.145}] [expr {$ypad - 0.16}]
    tail_stack [expr {$cx - 0.8}] [expr {$ypad - 0.31}]
    tail_m3v [expr {$cx - 0.8}] [expr {$yamp - 0.2}] [expr {$ypad - 0.11}]
    v2 [expr {$cx - 0.8}] $yamp

    # pull-down gate down to both inverter drains
    rect metal1 [expr {$cx - 0.145}] [expr {$yzc - 0.89}] [expr {$cx + 0.765}] [expr {$yzc - 0.66}]
    tail_stack [expr {$cx + 0.6}] [expr {$yzc - 0.81}]
    tail_stack [expr {$cx + 0.6}] $yn
    tail_stack [expr {$cx + 0.6}] [expr {$yp + 0.3}]
    tail_m3v [expr {$cx + 0.6}] [expr {$yp + 0.1}] [expr {$yzc - 0.61}]
    tail_note ampb$k metal3 [expr {$cx + 0.4}] [expr {$yn + 0.5}] [expr {$cx + 0.8}] [expr {$yn + 0.9}]

    # inverter nfet source jogs left, then up to the vss rail
    rect metal1 [expr {$cx - 0.585}] [expr {$yn - 0.165}] [expr {$cx + 0.1}] [expr {$yn + 0.165}]
    v1 [expr {$cx - 0.42}] $yn
    set yntop [expr {$yn + 1.035}]
    tail_m2v [expr {$cx - 0.42}] $yn $yntop
    tail_tie_h [expr {$xi - 0.79}] [expr {$xi + 0.79}] $yntop [list [expr {$cx - 0.42}]]

    # inverter pfet source to the vdda rail
    set ypbot [expr {$yp - 1.33}]
    v1 [expr {$cx + 0.16}] [expr {$yp - 0.3}]
    tail_m2v [expr {$cx + 0.16}] $ypbot [expr {$yp - 0.3}]
    tail_tie_h [expr {$xi - 0.79}] [expr {$xi + 0.79}] $ypbot [list [expr {$cx + 0.16}]]

    # inverter gates tapped by the amp track
    rect metal1 [expr {$xi - 0.165}] [expr {$yp + 0.705}] [expr {$xi + 0.165}] [expr {$yn - 0.41}]
    v1 $xi $yamp
    rect metal2 [expr {$cx - 1.0}] [expr {$yamp - 0.2}] 12.8 [expr {$yamp + 0.2}]
}

proc draw_tail {} {
    # rows and tracks
    set r0 50.68
    set ::tail_y [dict create ngate 60.2 tg3 60.9 tg2 61.6 tg1 62.3 tg0 63.0]
    set yrow [dict create C 66.885 B 74.355 A 81.825]
    set height 85.51

    # rails
    rect metal1 -12.8 0.3 12.8 1.5
    tail_rail vss 0.3 1.5
    for {set x -12.4} {$x < 12.5} {set x [expr {$x + 0.8}]} { v1 $x 0.9 }
    tail_rail vdda 40.0 40.8
    tail_rail vss [expr {$r0 - 0.1}] [expr {$r0 + 1.12}]

    # filter resistor, terminals at the top
    set length 35.74
    set top [expr {1.2 + $length + 1.55}]
    set yterm [expr {$top - 0.775}]
    place XRT sky130_fd_pr__res_high_po_0p35 0 [expr {($top + 1.2) / 2}] l $length nx 28 snake 1
    select clear; select cell XRT; upsidedown; select clear
    rect mcon -12.03 1.325 12.03 1.495
    rect metal1 -12.09 1.21 12.09 1.61
    rect mcon 11.86 1.75 12.03 [expr {$top - 0.4}]
    rect metal1 11.8 1.21 12.75 [expr {$top - 0.34}]
    rect metal1 12.35 0.3 12.75 [expr {$r0 + 1.12}]
    v1 12.55 [expr {$r0 + 0.5}]
    foreach x {-11.205 11.205} { rect mcon [expr {$x - 0.175}] [expr {$yterm - 2.1}] [expr {$x + 0.175}] [expr {$yterm - 0.05}] }
    set yng [expr {$yterm - 1.1}]
    tail_stack 11.205 $yng
    rect metal3 -12.8 [expr {$yng - 0.2}] 12.8 [expr {$yng + 0.2}]
    pin ngate metal3 12.4 [expr {$yng - 0.2}] 12.8 [expr {$yng + 0.2}]
    set ynb [expr {$yterm - 0.35}]
    tail_stack -11.205 $ynb
    rect metal3 -11.405 [expr {$ynb - 0.2}] -4.19 [expr {$ynb + 0.2}]

    # tail mirror halves, drain spine and source strips
    tail_rows 1 $yrow $::tail_y
    tail_rows -1 $yrow $::tail_y
    rect metal2 -0.3 [expr {[dict get $yrow C] + 1.0}] 0.3 $height
    tail_note tail metal2 -0.3 [expr {$height - 0.5}] 0.3 $height
    foreach side {1 -1} {
        tail_box metal2 [expr {$side * 12.2}] [expr {$r0 + 0.5}] [expr {$side * 12.75}] [expr {[dict get $yrow A] - 0.8}]
    }

    # tracks under the tail
    tail_m2h [dict get $::tail_y ngate] -1.9 10.845
    tail_m2h [dict get $::tail_y tg3] -5.7 11.32
    tail_m2h [dict get $::tail_y tg2] -3.2 9.12
    tail_m2h [dict get $::tail_y tg1] -8.2 8.2
    tail_m2h [dict get $::tail_y tg0] -11.415 11.415
    foreach net {ngate tg0 tg1 tg2 tg3} {
        set y [dict get $::tail_y $net]
        tail_note $net metal2 -0.8 [expr {$y - 0.2}] -0.4 [expr {$y + 0.2}]
    }
    foreach x {-1.7 1.7} { v2 $x [dict get $::tail_y ngate] }
    foreach {net x} {tg0 11.215 tg1 8.0 tg2 3.0 tg3 5.5} {
        v2 $x [dict get $::tail_y $net]
        v2 -$x [dict get $::tail_y $net]
    }
    tail_m3v 2.6 $yng [expr {[dict get $::tail_y ngate] + 0.2}]
    v2 2.6 [dict get $::tail_y ngate]

    # trim slices
    set yamp {44.0 44.7 45.4 46.1}
    foreach k {0 1 2 3} cx {4.3 6.5 8.7 10.9} wg {1 1 2 4} {
        tail_slice $k $cx $wg [expr {$r0 + 1.0}] [expr {$r0 + 3.57}] [expr {$r0 - 0.935}] 41.73 \
            [lindex $yamp $k] [dict get $::tail_y tg$k]
        pin amp$k metal2 12.4 [expr {[lindex $yamp $k] - 0.2}] 12.8 [expr {[lindex $yamp $k] + 0.2}]
    }

    # pfet mirror, pbias diode and nbias source, nwell joined over the row
    set yp 43.23
    tail_pmos XMPX -8.57 $yp 4 0.5 8
    tail_pmos XMPY -1.11 $yp 4 0.5 8
    rect nwell 2.5 40.135 12.0 43.325
    foreach c {-8.57 -1.11} {
        for {set i 0} {$i <= 8} {incr i} {
            set x [expr {$c + ($i - 4) * 0.79}]
            if {$i % 2} { v1 $x [expr {$yp + 1.0}] } else { v1 $x [expr {$yp - 1.0}] }
        }
    }
    tail_m2h [expr {$yp - 1.0}] -11.895 2.215
    foreach x {-11.73 -6.99 -4.27 2.05} { tail_m2v $x 40.4 [expr {$yp - 1.0}] 0.2 }
    tail_m2h [expr {$yp + 1.0}] -11.105 -6.035
    tail_m2h [expr {$yp + 1.0}] -4.59 1.425
    tail_note pbias metal2 -10.0 [expr {$yp + 0.8}] -9.6 [expr {$yp + 1.2}]
    rect metal1 -11.565 [expr {$yp - 2.435}] 1.885 [expr {$yp - 2.205}]
    rect metal1 -11.565 [expr {$yp + 2.205}] -5.575 [expr {$yp + 2.535}]
    tail_tie_h -12.3 2.62 40.4 {-11.0 -8.0 -5.0 -1.0 1.5}
    v2 -8.01 [expr {$yp + 1.0}]
    tail_stack -8.01 [expr {$yp + 2.37}]
    v2 -4.39 [expr {$yp + 1.0}]

    # nbias diode, four pieces
    set ydt [expr {$r0 + 0.1 - 2.035}]
    foreach c {-3.16 -1.48 0.2 1.88} {
        tail_nmos XMDT_[expr {round(($c + 3.16) / 1.68)}] $c $ydt 2.5 0.25 1
        set xs [expr {$c - 0.27}]
        set xd [expr {$c + 0.27}]
        rect metal1 [expr {$c - 0.145}] [expr {$ydt + 1.41}] [expr {$xd + 0.115}] [expr {$ydt + 1.64}]
        rect metal1 [expr {$xd - 0.115}] [expr {$ydt + 1.25}] [expr {$xd + 0.115}] [expr {$ydt + 1.64}]
        v1 $xd [expr {$ydt - 0.5}]
        v1 $xs [expr {$ydt + 0.5}]
        tail_m2v $xs [expr {$ydt + 0.5}] [expr {$r0 + 0.1}]
    }
    tail_m2h [expr {$ydt - 0.5}] -4.59 2.315
    tail_note nbias metal2 0.7 [expr {$ydt - 0.7}] 1.1 [expr {$ydt - 0.3}]
    tail_tie_h -4.0 2.72 [expr {$r0 + 0.1}] {-3.43 -1.75 -0.07 1.61}
    v2 -4.39 [expr {$ydt - 0.5}]

    # current input and bias devices above the vss rail
    set yb [expr {$r0 + 1.0}]
    set yl [expr {$yb + 2.785}]
    tail_nmos XMD -11.085 $yl 4 1 1
    tail_nmos XMX -8.655 $yl 4 1 1
    set ys [expr {$yb + 1.285}]
    tail_nmos XMPD -5.75 $ys 1 0.15 1
    tail_nmos XMBD -4.17 $ys 1 0.15 1
    set yt $yl
    tail_nmos XMTB_0 -1.69 $yt 4 0.15 1
    tail_nmos XMTB_1 -0.11 $yt 4 0.15 1
    tail_tie_h -12.3 0.68 $yb {-11.73 -9.3 -5.53 -3.95 -0.9}

    # ib diode and mirror gate
    foreach x {-11.73 -9.3} {
        v1 $x [expr {$yl - 1.5}]
        tail_m2v $x $yb [expr {$yl - 1.5}]
    }
    rect metal1 -11.565 [expr {$yl + 2.16}] -7.035 [expr {$yl + 2.49}]
    rect metal1 -10.555 [expr {$yl + 1.9}] -10.325 [expr {$yl + 2.39}]
    tail_stack -8.01 $yl
    tail_m3v -8.01 [expr {$yp + 0.8}] [expr {$yl + 0.2}]
    set yib [expr {$yl + 2.325}]
    tail_stack -7.2 $yib
    tail_m2h $yib -7.4 -5.805
    v1 -5.97 [expr {$ys + 0.3}]
    tail_m2v -5.97 [expr {$ys + 0.3}] $yib
    tail_m3v -7.2 47.2 [expr {$yib + 0.2}]
    v2 -7.2 47.4
    rect metal2 -12.8 47.2 -7.0 47.6
    pin ib metal2 -12.8 47.2 -12.4 47.6

    # pd gates
    foreach x {-5.53 -3.95} {
        v1 $x [expr {$ys - 0.3}]
        tail_m2v $x $yb [expr {$ys - 0.3}]
    }
    rect metal1 -5.895 [expr {$ys + 0.66}] -4.025 [expr {$ys + 0.99}]
    tail_stack -5.43 [expr {$ys + 0.825}]
    tail_m3v -5.43 46.6 [expr {$ys + 1.025}]
    v2 -5.43 46.8
    rect metal2 -5.63 46.6 12.8 47.0
    pin pd metal2 12.4 46.6 12.8 47.0

    # nbias up to the settle switch and the diode breaker
    tail_stack -4.39 [expr {$ys + 0.3}]
    tail_m3v -4.39 [expr {$ynb - 0.2}] [expr {$ys + 0.5}]
    tail_m2h [expr {$ys + 0.3}] -4.59 -0.165
    foreach x {-1.91 -0.33} { v1 $x [expr {$ys + 0.3}] }

    # settle switch
    foreach x {-1.47 0.11} {
        v1 $x [expr {$yt + 1.5}]
        tail_m2v $x [expr {$yt + 1.5}] [dict get $::tail_y ngate]
    }
    rect metal1 -1.835 [expr {$yt + 2.16}] 0.035 [expr {$yt + 2.49}]
    tail_stack -0.9 [expr {$yt + 2.325}]
    tail_m3v -0.9 47.3 [expr {$yt + 2.525}]
    v2 -0.9 47.5
    rect metal2 -1.1 47.3 12.8 47.7
    pin settle metal2 12.4 47.3 12.8 47.7
}

# run
draw_core
load vco_core
gds write $out/vco_core.gds
quit -noprompt
