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
