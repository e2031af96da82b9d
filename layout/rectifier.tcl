# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rectifier.tcl
# x = 0 is the differential axis: a nodes and rfp on the left, b nodes and rfn on the right.
# rf enters at the top edge, vstore, v1 and gnd leave at the bottom edge.

set clamp_width 50.0
set clamp_fingers 10

snap internal
load rectifier -quiet

# the cell is built 1 mm below the origin, where the generators draw, and moved up at the end
set shift -1000.0

# geometry helpers, all in um

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    global shift
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2) + $shift}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2) + $shift}]]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc centred {x y w h} {
    global shift
    set y [expr {$y + $shift}]
    box values [g [expr {$x - $w / 2.0}]]um [g [expr {$y - $h / 2.0}]]um \
        [g [expr {$x + $w / 2.0}]]um [g [expr {$y + $h / 2.0}]]um
}

# via stack from metal $from up to metal $to (li counts as 0)
proc stack {x y from to {w 0} {h 0}} {
    set minimum {0.17 0.26 0.28 0.32}
    for {set level $from} {$level < $to} {incr level} {
        set size [lindex $minimum $level]
        centred $x $y [expr {max($w, $size)}] [expr {max($h, $size)}]
        switch $level {
            0 { sky130::mcon_draw }
            1 { sky130::via1_draw }
            2 { sky130::via2_draw }
            3 { sky130::via3_draw }
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the kit's generators draw at the origin, so draw there and move into place
proc place {x y script} {
    global shift
    box values 0 0 0 0
    uplevel 1 $script
    box values -40um -40um 40um 40um
    select area
    move e [g $x]um
    move n [g [expr {$y + $shift}]]um
    select clear
}

proc extent {layer} {
    box values -40um -40um 40um 40um
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

proc mos {device parameters} {
    set all [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw $all
}

# mim unit placed by the centre of its capm; the bottom-plate tab that the
# generator adds on the right is removed, so the unit mirrors, and every plate is wired here
proc mim {x y w l} {
    place [expr {$x + 0.73}] $y {
        set all [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $all
    }
    set right [expr {$x + $w / 2.0}]
    rect m4 [expr {$right + 0.2}] [expr {$y - $l / 2.0 - 0.5}] [expr {$right + 1.8}] [expr {$y + $l / 2.0 + 0.5}]
    erase m4
    erase via3
    erase m3
}

# column of mim units joined on both plates
proc mim_column {x ytop w l count} {
    set pitch [expr {$l + 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        mim $x [expr {$ytop - $l / 2.0 - $k * $pitch}] $w $l
    }
    set ybottom [expr {$ytop - $count * $pitch + 2.0}]
    rect m3 [expr {$x - $w / 2.0 - 0.2}] [expr {$ytop + 0.2}] [expr {$x + $w / 2.0 + 0.2}] [expr {$ybottom - 0.2}]
    vwire m4 $x [expr {$ytop - 1.0}] [expr {$ybottom + 1.0}] 4.0
    return $ybottom
}

# column strap ends, join lines and vertical buses
set strap_end 3.9
set join_x 3.5
set bus(gnd) 4.7
set bus(v1) 6.2
set bus(vstore) 7.7
set bus(sig1) 9.2
set bus(sig2) 10.7
set bus(sig0) 12.2

# interdigitated pair with a dummy at each end, in its own tap ring; finger order
# d A A B B A A B B d, so the pair mirrors onto itself with a and b exchanged.
# lanes on m2 across the fingers: drain of a on top, source in the middle, drain of b below.
# gate straps: a on m1 above and m2 below, b on m2 above and m1 below, so each
# gate net sees one strap of each layer. below l = 0.26 the generator alternates
# gate contacts between top and bottom, so they sit half a pitch off the mirror.
proc pair {device w l per_device y0 body_is_source} {
    global strap_end
    set nf [expr {2 * $per_device + 2}]
    set pmos [string match *pfet* $device]
    place 0 $y0 {
        mos $device [list w $w l $l nf $nf guard 1]
        set dc [extent [expr {$pmos ? "pdiffc" : "ndiffc"}]]
        set ring [extent [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]]
    }
    set p [expr {([lindex $dc 2] - [lindex $dc 0] - 0.17) / $nf}]
    set ring_x [expr {[lindex $ring 2] - 0.085}]
    set hw [expr {$w / 2.0}]
    set pad [expr {$hw + ($pmos ? 0.32 : 0.275)}]
    set yg [expr {$pad + 0.5}]
    set lp [expr {round($hw * 2.0 / 3.0 * 100.0) / 100.0}]
    set sw [expr {min($lp - 0.3, 1.0)}]
    set alternate [expr {$l < 0.26}]

    # source and drain strips onto their lanes
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $p}]
        if {$j == 0 || $j == $nf || $j % 2 == 1} {
            set lane 0.0
        } elseif {(($j - 2) / 2) % 2 == 0} {
            set lane $lp
        } else {
            set lane [expr {-$lp}]
        }
        centred $x [expr {$y0 + $lane}] 0.26 [expr {$sw - 0.1}]
        sky130::via1_draw
    }
    foreach lane [list $lp 0.0 [expr {-$lp}]] {
        hwire m2 [expr {$y0 + $lane}] [expr {-$strap_end}] $strap_end $sw
    }

    # gates
    set a_top {}; set b_top {}; set a_bottom {}; set b_bottom {}
    for {set i 2} {$i < $nf} {incr i} {
        set x [expr {($i - ($nf + 1) / 2.0) * $p}]
        set side [expr {((($i - 2) / 2) % 2 == 0) ? "a" : "b"}]
        if {!$alternate || $i % 2 == 0} { lappend ${side}_top $x }
        if {!$alternate || $i % 2 == 1} { lappend ${side}_bottom $x }
    }
    foreach x $a_top {
        rect m1 [expr {$x - 0.13}] [expr {$y0 + $pad}] [expr {$x + 0.13}] [expr {$y0 + $yg}]
    }
    foreach x $b_top {
        stack $x [expr {$y0 + $pad}] 1 2
        rect m2 [expr {$x - 0.13}] [expr {$y0 + $pad}] [expr {$x + 0.13}] [expr {$y0 + $yg}]
    }
    foreach x $b_bottom {
        rect m1 [expr {$x - 0.13}] [expr {$y0 - $pad}] [expr {$x + 0.13}] [expr {$y0 - $yg}]
    }
    foreach x $a_bottom {
        stack $x [expr {$y0 - $pad}] 1 2
        rect m2 [expr {$x - 0.13}] [expr {$y0 - $pad}] [expr {$x + 0.13}] [expr {$y0 - $yg}]
    }
    hwire m1 [expr {$y0 + $yg}] [expr {-$strap_end}] [expr {[lindex $a_top end] + 0.15}] 0.3
    hwire m2 [expr {$y0 + $yg}] [expr {[lindex $b_top 0] - 0.15}] $strap_end 0.3
    hwire m1 [expr {$y0 - $yg}] [expr {[lindex $b_bottom 0] - 0.15}] $strap_end 0.3
    hwire m2 [expr {$y0 - $yg}] [expr {-$strap_end}] [expr {[lindex $a_bottom end] + 0.15}] 0.3

    # dummies: gate and outer strip joined, outer strip tied to the source strip beside it
    set first [expr {(1 - ($nf + 1) / 2.0) * $p}]
    set outer [expr {$first - $p / 2.0}]
    foreach side {-1 1} {
        foreach row [expr {$alternate ? -$side : {-1 1}}] {
            set edge [expr {$side * $outer}]
            set y [expr {$y0 + $row * $pad}]
            rect m1 [expr {$edge - 0.115}] [expr {$y0 + $row * ($hw - 0.1)}] [expr {$edge + 0.115}] $y
            rect m1 $edge [expr {$y - 0.115}] [expr {$side * ($first + 0.145)}] [expr {$y + 0.115}]
        }
    }
    foreach x [list $outer [expr {-$outer - $p}]] {
        centred [expr {$x + $p / 2.0}] $y0 [expr {$p + 0.36}] [expr {$sw - 0.1}]
        paint m1
    }

    # tap ring contacts; a ring on its own net is reached away from the source lane
    foreach side {-1 1} {
        set x [expr {$side * $ring_x}]
        if {$body_is_source} {
            centred $x $y0 0.17 0.6
            sky130::mcon_draw
            centred $x $y0 0.26 [expr {$sw - 0.1}]
            sky130::via1_draw
        } else {
            centred $x [expr {$y0 + $side * $lp}] 0.17 0.6
            sky130::mcon_draw
        }
    }
    return [dict create y $y0 lane $lp gate $yg ring $ring_x width $sw]
}

# gate strap joins on m3 at each side of a pair; cross adds the drain lane of the
# other device, which makes the pair cross-coupled
proc joins {info cross} {
    global join_x
    set y0 [dict get $info y]
    set yg [dict get $info gate]
    set lp [dict get $info lane]
    foreach side {-1 1} {
        set x [expr {$side * $join_x}]
        vwire m3 $x [expr {$y0 - $yg - 0.25}] [expr {$y0 + $yg + 0.25}] 0.5
        if {$side < 0} {
            stack $x [expr {$y0 + $yg}] 1 3
            stack $x [expr {$y0 - $yg}] 2 3
        } else {
            stack $x [expr {$y0 + $yg}] 2 3
            stack $x [expr {$y0 - $yg}] 1 3
        }
        if {$cross} {
            stack $x [expr {$y0 + $side * $lp}] 2 3 0.4 [expr {[dict get $info width] - 0.1}]
        }
    }
}

# m2 lane from the strap end out to a bus, dropped onto it
proc to_bus {info lane net side} {
    global strap_end bus
    set y [expr {[dict get $info y] + $lane}]
    set x [expr {$side * $bus($net)}]
    set sw [dict get $info width]
    hwire m2 $y [expr {$side * ($strap_end - 0.2)}] [expr {$x + $side * 0.4}] $sw
    stack $x $y 2 3 0.5 [expr {$sw - 0.1}]
}

# m1 from a tap ring contact out to a bus
proc ring_to_bus {info net side {offset 0}} {
    global bus
    set y [expr {[dict get $info y] + $offset}]
    set x [expr {$side * $bus($net)}]
    hwire m1 $y [expr {$side * [dict get $info ring]}] [expr {$x + $side * 0.2}] 0.3
    stack $x $y 1 3
}

# couplers: four units of 16 x 16 each, inner column stage 1, outer column stage 2
set unit 16.0
set c1_x [expr {2.73 + $unit / 2.0}]
set c2_x [expr {$c1_x + $unit + 2.5}]
foreach side {-1 1} {
    set bottom [mim_column [expr {$side * $c1_x}] 0.0 $unit $unit 4]
    mim_column [expr {$side * $c2_x}] 0.0 $unit $unit 4
    rect m3 [expr {$side * 1.07}] 0.2 [expr {$side * ($unit * 2.0 + 5.73 + 0.2)}] [expr {$bottom - 0.2}]
}
set cap_bottom $bottom

# stage-0 couplers, 10 x 10, bottom plates joined to the rf planes
set c0_x 25.2
set c0_y -82.0
foreach side {-1 1} {
    mim [expr {$side * $c0_x}] $c0_y 10.0 10.0
    set x [expr {$side * $c0_x}]
    rect m3 [expr {$x - 3.0}] $c0_y [expr {$x + 3.0}] [expr {$cap_bottom - 0.2}]
}

# rf clamp: two mirrored halves of clamp_fingers / 2 fingers, drains a1 and b1 alternating
proc clamp_row {y0 width fingers} {
    set half [expr {$fingers / 2}]
    set w [expr {$width / $fingers}]
    set hw [expr {$w / 2.0}]
    # generator finger pitch at l = 0.15
    set p 0.48
    set centre [expr {2 * $p + 0.53}]
    foreach side {-1 1} {
        place [expr {$side * $centre}] $y0 {
            mos sky130_fd_pr__nfet_01v8_lvt [list w $w l 0.15 nf $half guard 0]
        }
    }
    set lane [expr {$hw / 2.0}]
    set sw [expr {min($hw - 0.3, 1.5)}]
    set pad [expr {$hw + 0.275}]
    set yg [expr {$pad + 0.5}]
    foreach side {-1 1} {
        set xc [expr {$side * $centre}]
        for {set j 0} {$j <= $half} {incr j} {
            set x [expr {$xc + ($j - $half / 2.0) * $p}]
            centred $x [expr {$y0 + ($j % 2 ? -$lane : $lane)}] 0.26 [expr {$sw - 0.1}]
            sky130::via1_draw
        }
        for {set i 1} {$i <= $half} {incr i} {
            set x [expr {$xc + ($i - ($half + 1) / 2.0) * $p}]
            set dir [expr {$i % 2 ? -1 : 1}]
            rect m1 [expr {$x - 0.13}] [expr {$y0 + $dir * $pad}] [expr {$x + 0.13}] [expr {$y0 + $dir * $yg}]
        }
    }
    set reach [expr {$centre + ($half - 1) / 2.0 * $p + 0.15}]
    foreach dir {-1 1} {
        hwire m1 [expr {$y0 + $dir * $yg}] [expr {-$reach}] $reach 0.3
        stack 0 [expr {$y0 + $dir * $yg}] 1 4 0.3 0.6
    }
    foreach dir {-1 1} {
        hwire m2 [expr {$y0 + $dir * $lane}] -3.9 3.9 $sw
    }
    set ring_x [expr {$centre + ($half - 1) / 2.0 * $p + ($p + 0.29) / 2.0 + 0.425}]
    set ring_y [expr {$pad + 0.51}]
    global shift
    box values [g [expr {-$ring_x}]]um [g [expr {$y0 - $ring_y + $shift}]]um \
        [g $ring_x]um [g [expr {$y0 + $ring_y + $shift}]]um
    sky130::subconn_guard_draw
    foreach side {-1 1} {
        centred [expr {$side * $ring_x}] $y0 0.17 0.6
        sky130::mcon_draw
    }
    return [dict create y $y0 lane $lane gate $yg ring $ring_x width $sw]
}

# device column down the axis, rf nodes first. the pair dummies sit on their source
# (n1 and p0 on gnd, p1 and n2 on v1, p2 on vstore), so LVS drops them
set clamp [clamp_row -79.0 $clamp_width $clamp_fingers]
set n1 [pair sky130_fd_pr__nfet_01v8_lvt 4.0 0.15 4 -86.9 1]
set p1 [pair sky130_fd_pr__pfet_01v8 10.0 0.2 4 -97.5 1]
set p0 [pair sky130_fd_pr__pfet_01v8 2.5 0.35 2 -107.0 0]
set n2 [pair sky130_fd_pr__nfet_01v8_lvt 5.0 0.15 4 -117.7 0]
set p2 [pair sky130_fd_pr__pfet_01v8 7.5 0.2 4 -127.6 1]

# stage-0 pull-ups, drains on v1 next to the axis; the generator puts the drain on
# the left, and source and drain are exchanged on the left one
set pullup_y -110.9
set pullup_x 2.945
foreach side {-1 1} {
    place [expr {$side * $pullup_x}] $pullup_y {
        mos sky130_fd_pr__pfet_01v8 {w 0.42 l 4 nf 1 guard 0}
    }
}

# stage-1 and stage-0 pfets share the well on v1
rect nwell -5.6 [expr {[dict get $p1 y] - 5.0}] 5.6 [expr {$pullup_y - 0.9}]

# the clamp gate comes down the axis from the top edge
vwire m4 0 0.0 [expr {[dict get $clamp y] - [dict get $clamp gate] - 0.2}] 1.0
pin clamp m4 -0.5 -1.0 0.5 0.0

# stage 1
foreach side {-1 1} { ring_to_bus $clamp gnd $side }
to_bus $clamp [dict get $clamp lane] sig1 -1
to_bus $clamp [expr {-[dict get $clamp lane]}] sig1 1
joins $n1 1
to_bus $n1 [dict get $n1 lane] sig1 -1
to_bus $n1 [expr {-[dict get $n1 lane]}] sig1 1
foreach side {-1 1} { to_bus $n1 0 gnd $side }
joins $p1 0
to_bus $p1 [dict get $p1 lane] sig1 -1
to_bus $p1 [expr {-[dict get $p1 lane]}] sig1 1
foreach side {-1 1} { to_bus $p1 0 v1 $side }

# stage 0: joins shared with the stage-1 pfet gates, down to the pull-up sources
joins $p0 1
foreach side {-1 1} {
    vwire m3 [expr {$side * $join_x}] [dict get $p1 y] $pullup_y 0.5
    to_bus $p0 0 gnd $side
    ring_to_bus $p0 v1 $side [expr {$side * [dict get $p0 lane]}]
}
to_bus $p0 [dict get $p0 lane] sig0 -1
to_bus $p0 [expr {-[dict get $p0 lane]}] sig0 1

# pull-ups: gates on gnd, drains on v1, sources on the stage-0 joins
set outer [expr {$pullup_x + 2.145}]
set inner [expr {$pullup_x - 2.145}]
set gate_y [expr {$pullup_y + 0.53}]
set rail_y [expr {$pullup_y - 1.3}]
hwire m2 $gate_y [expr {-$bus(gnd) - 0.4}] [expr {$bus(gnd) + 0.4}] 0.3
hwire m2 $rail_y [expr {-$bus(v1) - 0.4}] [expr {$bus(v1) + 0.4}] 0.4
foreach side {-1 1} {
    stack [expr {$side * $pullup_x}] $gate_y 1 2
    stack [expr {$side * $bus(gnd)}] $gate_y 2 3
    stack [expr {$side * $inner}] $pullup_y 1 3
    vwire m3 [expr {$side * $inner}] $pullup_y $rail_y 0.4
    stack [expr {$side * $inner}] $rail_y 2 3
    stack [expr {$side * $bus(v1)}] $rail_y 2 3
    stack [expr {$side * $outer}] $pullup_y 1 2
    hwire m2 $pullup_y [expr {$side * $join_x}] [expr {$side * $outer}] 0.3
    stack [expr {$side * $join_x}] $pullup_y 2 3
}

# stage 2
joins $n2 1
to_bus $n2 [dict get $n2 lane] sig2 -1
to_bus $n2 [expr {-[dict get $n2 lane]}] sig2 1
foreach side {-1 1} {
    to_bus $n2 0 v1 $side
    ring_to_bus $n2 gnd $side [expr {$side * [dict get $n2 lane]}]
}
joins $p2 0
to_bus $p2 [dict get $p2 lane] sig2 -1
to_bus $p2 [expr {-[dict get $p2 lane]}] sig2 1
foreach side {-1 1} { to_bus $p2 0 vstore $side }

# stage-2 pfet gates cross to the far stage-1 bus on m4
set b1_cross [expr {[dict get $p2 y] - 1.0}]
set a1_cross [expr {[dict get $p2 y] - 3.5}]
hwire m4 $b1_cross [expr {-$join_x}] $bus(sig1) 0.6
stack [expr {-$join_x}] $b1_cross 3 4
stack $bus(sig1) $b1_cross 3 4 0.6 0.6
hwire m4 $a1_cross $join_x [expr {-$bus(sig1)}] 0.6
stack $join_x $a1_cross 3 4
stack [expr {-$bus(sig1)}] $a1_cross 3 4 0.6 0.6

# coupler top plates onto the signal buses
set c1_drop -72.0
set c2_drop -74.5
foreach side {-1 1} {
    vwire m4 [expr {$side * $bus(sig1)}] [expr {$cap_bottom + 0.5}] [expr {$c1_drop - 0.3}] 1.0
    stack [expr {$side * $bus(sig1)}] $c1_drop 3 4 0.6 0.6
    vwire m4 [expr {$side * $c2_x}] [expr {$cap_bottom + 0.5}] [expr {$c2_drop - 0.5}] 1.0
    hwire m4 $c2_drop [expr {$side * $c2_x}] [expr {$side * $bus(sig2)}] 1.0
    stack [expr {$side * $bus(sig2)}] $c2_drop 3 4 0.6 0.6
    hwire m4 $c0_y [expr {$side * $c0_x}] [expr {$side * $bus(sig0)}] 1.0
    stack [expr {$side * $bus(sig0)}] $c0_y 3 4 0.6 0.6
}

# decoupling: v1 in two units of 14 x 7, vstore in four of 22.5 x 22.5, bottom plates on gnd
set decap_x 26.0
set v1_y -94.0
set vstore_top -101.0
set vstore_unit 22.5
set vstore_y1 [expr {$vstore_top - $vstore_unit / 2.0}]
set vstore_y2 [expr {$vstore_y1 - $vstore_unit - 3.5}]
set bottom [expr {$vstore_y2 - $vstore_unit / 2.0 - 2.5}]
foreach side {-1 1} {
    set x [expr {$side * $decap_x}]
    mim $x $v1_y 14.0 7.0
    hwire m4 $v1_y $x [expr {$side * $bus(v1)}] 1.0
    stack [expr {$side * $bus(v1)}] $v1_y 3 4 0.6 0.6
    foreach y [list $vstore_y1 $vstore_y2] {
        mim $x $y $vstore_unit $vstore_unit
    }
    vwire m4 [expr {$x - $side * 4.0}] $vstore_y1 $vstore_y2 4.0
    hwire m4 [expr {$vstore_y1 + 3.0}] $x [expr {$side * $bus(vstore)}] 1.0
    stack [expr {$side * $bus(vstore)}] [expr {$vstore_y1 + 3.0}] 3 4 0.6 0.6

    # bottom plates reached through m3 tongues below each unit
    foreach {y w l} [list $v1_y 14.0 7.0 $vstore_y1 $vstore_unit $vstore_unit $vstore_y2 $vstore_unit $vstore_unit] {
        set edge [expr {$x - $side * ($w / 2.0 - 2.0)}]
        set tongue [expr {$y - $l / 2.0 - 1.1}]
        rect m3 [expr {$edge - 1.0}] [expr {$y - $l / 2.0}] [expr {$edge + 1.0}] [expr {$tongue - 0.4}]
        stack $edge $tongue 3 4 0.6 0.6
        hwire m4 $tongue $edge [expr {$side * $bus(gnd)}] 0.8
        stack [expr {$side * $bus(gnd)}] $tongue 3 4 0.6 0.6
    }
}

# single device from the generator at (x, y); returns its strip positions, gate pad
# height and tap ring column, as pair does
proc single {device w l nf x y} {
    set pmos [string match *pfet* $device]
    place $x $y {
        mos $device [list w $w l $l nf $nf guard 1]
        set dc [extent [expr {$pmos ? "pdiffc" : "ndiffc"}]]
        set ring [extent [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]]
    }
    set p [expr {([lindex $dc 2] - [lindex $dc 0] - 0.17) / $nf}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$x + ($j - $nf / 2.0) * $p}]
    }
    set pad [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    return [dict create x $x y $y strips $strips pitch $p pad $pad gate [expr {$pad + 0.5}] \
        ring [expr {[lindex $ring 2] - 0.085}] ring_top [expr {[lindex $ring 3] - 0.085}]]
}

# strip onto an m2 lane at height offset dy
proc strip_via {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

# tap ring contact with a via1 on it, at column x
proc ring_via {x y} {
    centred $x $y 0.17 0.17
    sky130::mcon_draw
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

# 0.42/20 pfet on the axis at y, its left strip and its ring on the vstore bus
proc vstore_pfet {y} {
    global bus
    set info [single sky130_fd_pr__pfet_01v8 0.42 20.0 1 0.0 $y]
    set strips [dict get $info strips]
    strip_via [lindex $strips 0] $y
    hwire m2 $y [expr {[lindex $strips 0] - 1.3}] [expr {-$bus(vstore) + 0.4}] 0.3
    stack [expr {-$bus(vstore)}] $y 2 3
    ring_via [expr {-[dict get $info ring]}] $y
    return $info
}

# top gate pads joined by an m1 bar at the strap height, from x1 to x2
proc gate_bar {info x1 x2} {
    set x [dict get $info x]
    set y [dict get $info y]
    set pad [dict get $info pad]
    set yg [dict get $info gate]
    set strips [dict get $info strips]
    for {set j 1} {$j < [llength $strips]} {incr j} {
        set xg [expr {([lindex $strips $j] + [lindex $strips [expr {$j - 1}]]) / 2.0}]
        rect m1 [expr {$xg - 0.13}] [expr {$y + $pad}] [expr {$xg + 0.13}] [expr {$y + $yg}]
    }
    hwire m1 [expr {$y + $yg}] $x1 $x2 0.3
}

# stage-0 park, below stage 2 on the axis: the detector pair across a1 and b1, the park
# switches onto the stage-0 buses, their restore, the inverter, the rfon pull-up and the kick cap
set det [pair sky130_fd_pr__nfet_01v8_lvt 4.0 0.15 2 -137.5 0]
joins $det 1
to_bus $det [dict get $det lane] sig1 -1
to_bus $det [expr {-[dict get $det lane]}] sig1 1
foreach side {-1 1} { ring_to_bus $det gnd $side [expr {$side * [dict get $det lane]}] }
vwire m3 [expr {-$bus(sig1)}] [expr {$a1_cross + 0.3}] [expr {[dict get $det y] + [dict get $det lane] - 0.5}] 1.0
vwire m3 $bus(sig1) [expr {$b1_cross + 0.3}] [expr {[dict get $det y] - [dict get $det lane] - 0.5}] 1.0

# rfon runs down left of the axis, rfoff on it, park on m4 to its right
set rfon_x -2.0
set park_x 2.0
set lift_y -163.0
set kick_y -170.0
stack $rfon_x [dict get $det y] 2 3 0.4 [expr {[dict get $det width] - 0.1}]
vwire m3 $rfon_x [dict get $det y] $lift_y 0.5

# park switches: one two-finger device, g0a and g0b on the outer strips, v1 in the middle
set park [single sky130_fd_pr__pfet_01v8 2.0 0.3 2 0.0 -146.0]
set y [dict get $park y]
set strips [dict get $park strips]
strip_via [lindex $strips 1] [expr {$y + 0.5}]
hwire m2 [expr {$y + 0.5}] [expr {-$bus(v1) - 0.4}] [expr {$bus(v1) + 0.4}] 0.3
foreach side {-1 1} {
    stack [expr {$side * $bus(v1)}] [expr {$y + 0.5}] 2 3
    ring_via [expr {$side * [dict get $park ring]}] [expr {$y + 0.5}]
    set x [lindex $strips [expr {1 + $side}]]
    strip_via $x [expr {$y - 0.5}]
    hwire m2 [expr {$y - 0.5}] $x [expr {$side * ($bus(sig0) + 0.3)}] 0.3
    stack [expr {$side * $bus(sig0)}] [expr {$y - 0.5}] 2 3
    vwire m3 [expr {$side * $bus(sig0)}] [expr {[dict get $p0 y] + 1.5}] [expr {$y - 0.8}] 0.6
}
gate_bar $park [expr {[lindex $strips 0] - 0.2}] [expr {$park_x + 0.2}]
foreach xg [list [expr {-[dict get $park pitch] / 2.0}] [expr {[dict get $park pitch] / 2.0}]] {
    rect m1 [expr {$xg - 0.13}] [expr {$y - [dict get $park pad]}] [expr {$xg + 0.13}] [expr {$y - [dict get $park gate]}]
}
stack $park_x [expr {$y + [dict get $park gate]}] 1 4 0.6 0.6

# restore: v1 on the left strip, park on the right, gate on gnd
set rest [single sky130_fd_pr__pfet_01v8 0.42 4.0 1 0.0 -151.5]
set y [dict get $rest y]
set strips [dict get $rest strips]
strip_via [lindex $strips 0] $y
hwire m2 $y [expr {-$bus(v1) - 0.4}] [lindex $strips 0] 0.3
stack [expr {-$bus(v1)}] $y 2 3
ring_via [expr {-[dict get $rest ring]}] $y
strip_via [lindex $strips 1] $y
hwire m2 $y [lindex $strips 1] $park_x 0.3
stack $park_x $y 2 4 0.6 0.6
gate_bar $rest -0.2 0.2
stack 0 [expr {$y + [dict get $rest gate]}] 1 2
hwire m2 [expr {$y + [dict get $rest gate]}] -0.2 [expr {$bus(gnd) + 0.4}] 0.3
stack $bus(gnd) [expr {$y + [dict get $rest gate]}] 2 3
rect nwell -3.6 [expr {$y + 1.0}] 3.6 [expr {[dict get $park y] - 1.5}]

# inverter: pfet on vstore left of the axis, nfet on gnd right of it, rfoff between
set invp [single sky130_fd_pr__pfet_01v8 0.42 1.0 1 -2.6 -157.5]
set invn [single sky130_fd_pr__nfet_01v8_lvt 0.42 1.0 1 2.6 -157.5]
set y -157.5
set left [lindex [dict get $invp strips] 0]
set right [lindex [dict get $invn strips] 1]
strip_via $left $y
hwire m2 $y [expr {-$bus(vstore) - 0.4}] $left 0.3
stack [expr {-$bus(vstore)}] $y 2 3
ring_via [expr {-2.6 - [dict get $invp ring]}] $y
strip_via $right $y
hwire m2 $y $right [expr {$bus(gnd) + 0.4}] 0.3
stack $bus(gnd) $y 2 3
strip_via [lindex [dict get $invp strips] 1] $y
strip_via [lindex [dict get $invn strips] 0] $y
hwire m2 $y [lindex [dict get $invp strips] 1] [lindex [dict get $invn strips] 0] 0.3
stack 0 $y 2 3
vwire m3 0 $y [expr {$kick_y + 2.0}] 0.5
gate_bar $invp [expr {-2.6 - 0.2}] [expr {$rfon_x + 0.2}]
gate_bar $invn [expr {$rfon_x - 0.2}] [expr {2.6 + 0.2}]
stack $rfon_x [expr {$y + [dict get $invp gate]}] 1 3

# rfon pull-up: long pfet on vstore, gate on gnd
set lift [vstore_pfet $lift_y]
set y $lift_y
set strips [dict get $lift strips]
strip_via [lindex $strips 1] $y
hwire m2 $y $rfon_x [lindex $strips 1] 0.3
stack $rfon_x $y 2 3
gate_bar $lift -0.2 0.2
stack 0 [expr {$y + [dict get $lift gate]}] 1 2
hwire m2 [expr {$y + [dict get $lift gate]}] -0.2 [expr {$bus(gnd) + 0.4}] 0.3
stack $bus(gnd) [expr {$y + [dict get $lift gate]}] 2 3
rect nwell -4.0 [expr {$y + 1.0}] -1.2 [expr {-157.5 - 1.0}]

# kick cap: rfoff on the bottom plate, park on the top plate
mim 0.0 $kick_y 5.0 5.0
rect m3 -2.7 [expr {$kick_y + 2.7}] 2.7 [expr {$kick_y - 2.7}]
vwire m4 $park_x [expr {$kick_y + 1.0}] [expr {[dict get $park y] + [dict get $park gate]}] 0.6
set bottom [expr {min($bottom, $kick_y - 4.5)}]

# stage-0 start kick: 25 x 25 plates at the sides below the vstore decoupling and the plate
# recharge pair beside the park kick cap, then down the axis the recharge feed, the window's
# recharge, the window pair, the kick detector, the plate switches and the window cap
set plate_x 25.2
set plate_size 25.0
set plate_top -154.0
set plate_y [expr {$plate_top - $plate_size / 2.0}]
set spine_x 12.0
set recharge_y -169.0
set feed_y -174.0
set window_recharge_y -176.7
set window_y -179.5
set detector_y -182.8
set switch_y -186.8
set switch_x 4.6
set window_size 14.0
set kickg_x 1.2

# plates: top plates on the stage-0 buses through m4 from above, bottom plates on m3 spines
# down the inner edges
set g0_drop [expr {$plate_top + 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $plate_x}]
    set edge [expr {$x - $side * $plate_size / 2.0}]
    mim $x $plate_y $plate_size $plate_size
    vwire m3 [expr {$side * $bus(sig0)}] [expr {$c0_y + 0.3}] [expr {$g0_drop - 0.3}] 0.6
    stack [expr {$side * $bus(sig0)}] $g0_drop 3 4 0.6 0.6
    hwire m4 $g0_drop [expr {$side * $bus(sig0)}] [expr {$edge + $side * 1.5}] 1.0
    vwire m4 [expr {$edge + $side * 1.0}] $g0_drop [expr {$plate_top - 1.0}] 1.0
    rect m3 [expr {$side * ($spine_x - 0.6)}] [expr {$recharge_y + 1.0}] \
        [expr {$edge + $side * 1.0}] [expr {$switch_y - 0.5}]
}

# device of a mirrored plate pair at (x, y): outer strip out to its side's spine on m2, a via
# on the inner strip; returns the device and the inner strip's position
proc plate_device {device w l x y side} {
    global spine_x
    set info [single $device $w $l 1 $x $y]
    set strips [dict get $info strips]
    set outer [lindex $strips [expr {(1 + $side) / 2}]]
    set inner [lindex $strips [expr {(1 - $side) / 2}]]
    strip_via $outer $y
    hwire m2 $y $outer [expr {$side * ($spine_x + 0.4)}] 0.3
    stack [expr {$side * $spine_x}] $y 2 3 0.5 0.3
    strip_via $inner $y
    return [list $info $inner]
}

# gates of a two-finger device on the axis out to the stage-1 buses, the left one strapped
# below and the right one above. crossed, each gate leaves on the far side and takes the far
# strip with it on m2, which makes the two fingers a cross-coupled pair
proc stage1_gates {info crossed} {
    global bus
    set y [dict get $info y]
    set strips [dict get $info strips]
    set reach [expr {[dict get $info ring] + 0.6}]
    foreach side {-1 1} {
        set xg [expr {$side * [dict get $info pitch] / 2.0}]
        set yb [expr {$y + $side * [dict get $info gate]}]
        set out [expr {$crossed ? -$side : $side}]
        set turn [expr {$out * $reach}]
        if {$crossed} {
            set turn [lindex $strips [expr {1 - $side}]]
            strip_via $turn $y
            vwire m2 $turn $y $yb 0.3
        }
        rect m1 [expr {$xg - 0.13}] [expr {$y + $side * [dict get $info pad]}] [expr {$xg + 0.13}] $yb
        hwire m1 $yb [expr {$xg - $out * 0.13}] $turn 0.3
        stack $turn $yb 1 2
        hwire m2 $yb $turn [expr {$out * ($bus(sig1) + 0.4)}] 0.3
        stack [expr {$out * $bus(sig1)}] $yb 2 3
    }
}

# plate recharge: pfets under the vstore buses, kickx on the inner strips, gates on gnd
foreach side {-1 1} {
    set x [expr {$side * $bus(vstore)}]
    set y $recharge_y
    lassign [plate_device sky130_fd_pr__pfet_01v8 0.42 4.0 $x $y $side] recharge inner
    set yg [expr {$y + [dict get $recharge gate]}]
    gate_bar $recharge [expr {$x - 0.2}] [expr {$x + 0.2}]
    stack $x $yg 1 2
    hwire m2 $yg $x [expr {$side * ($bus(gnd) - 0.4)}] 0.3
    stack [expr {$side * $bus(gnd)}] $yg 2 3
    set tap_y [expr {$y - [dict get $recharge ring_top]}]
    ring_via $x $tap_y
    stack $x $tap_y 2 3
}
set kickx_reach [expr {abs($inner)}]
hwire m2 $recharge_y [expr {-$kickx_reach}] $kickx_reach 0.3

# recharge feed: long pfet, vstore on the left strip, kickx on the right, gate on rfoff
set feed [vstore_pfet $feed_y]
set strips [dict get $feed strips]
strip_via [lindex $strips 1] $feed_y
set feed_kickx [lindex $strips 1]
gate_bar $feed -0.2 0.2
stack 0 [expr {$feed_y + [dict get $feed gate]}] 1 3
# rfoff from where the inverter's wire ends, so that it does not rely on the kick cap's plate
vwire m3 0 [expr {$kick_y + 2.0}] [expr {$feed_y + [dict get $feed gate]}] 0.5

# window recharge: kickg on the left strip, gate on gnd, kickx on the right up to the recharge
# pair, taking the feed's on the way
set window_recharge [single sky130_fd_pr__pfet_01v8 0.42 4.0 1 0.0 $window_recharge_y]
set y $window_recharge_y
set strips [dict get $window_recharge strips]
set kickx_x [lindex $strips 1]
strip_via $kickx_x $y
vwire m2 $kickx_x $y $recharge_y 0.3
hwire m2 $feed_y $kickx_x $feed_kickx 0.3
strip_via [lindex $strips 0] $y
hwire m2 $y [lindex $strips 0] 0.0 0.3
vwire m2 0 $y $window_y 0.3
ring_via [expr {-[dict get $window_recharge ring]}] $y
hwire m2 $y [expr {-[dict get $window_recharge ring]}] [expr {-$bus(vstore) - 0.4}] 0.3
stack [expr {-$bus(vstore)}] $y 2 3
gate_bar $window_recharge -0.2 0.2
stack 0 [expr {$y + [dict get $window_recharge gate]}] 1 2
hwire m2 [expr {$y + [dict get $window_recharge gate]}] 0.2 [expr {-$bus(gnd) - 0.4}] 0.3
stack [expr {-$bus(gnd)}] [expr {$y + [dict get $window_recharge gate]}] 2 3

# one vstore well for the feed and the window recharge
rect nwell -3.0 [expr {$feed_y - 1.0}] 3.0 [expr {$window_recharge_y + 1.0}]

# window pair: one two-finger device, a1 on the left strip, kickg in the middle, b1 on the right.
# kickg leaves on an m4 trunk past the detector to the switches' gates and the window cap
set window [single sky130_fd_pr__nfet_01v8_lvt 0.42 2.0 2 0.0 $window_y]
stage1_gates $window 1
strip_via 0 $window_y
hwire m2 $window_y 0.0 $kickg_x 0.3
stack $kickg_x $window_y 2 4 0.6 0.6

# kick detector: one two-finger device, kickon in the middle, gnd on the outer strips, gates on
# a1 at the left and b1 at the right. at this pitch vias on neighbouring strips would be too
# close, so the outer ones sit higher than the middle one
set detector [single sky130_fd_pr__nfet_01v8_lvt 2.0 0.15 2 0.0 $detector_y]
set y $detector_y
set strips [dict get $detector strips]
stage1_gates $detector 0
foreach side {-1 1} {
    set x [lindex $strips [expr {1 + $side}]]
    strip_via $x [expr {$y + 0.3}]
    hwire m2 [expr {$y + 0.3}] $x [expr {$side * ($bus(gnd) + 0.4)}] 0.3
    stack [expr {$side * $bus(gnd)}] [expr {$y + 0.3}] 2 3
}
strip_via [lindex $strips 1] [expr {$y - 0.3}]
vwire m2 0 [expr {$y - 0.3}] $switch_y 0.3

# stage-1 buses down from the park detector past the window pair to the kick detector
foreach side {-1 1} {
    set x [expr {$side * $bus(sig1)}]
    set end [expr {$detector_y + $side * [dict get $detector gate] - 0.3}]
    vwire m3 $x [expr {[dict get $det y] - $side * [dict get $det lane]}] $end 0.5
}

# plate switches: kickon on the inner strips, kicka and kickb out to the spines, gates on kickg
foreach side {-1 1} {
    set x [expr {$side * $switch_x}]
    set y $switch_y
    lassign [plate_device sky130_fd_pr__nfet_01v8_lvt 2.0 0.5 $x $y $side] switch inner
    gate_bar $switch [expr {-$switch_x - 0.2}] [expr {$switch_x + 0.2}]
}
set kickg_y [expr {$switch_y + [dict get $switch gate]}]
hwire m2 $switch_y [expr {-abs($inner)}] [expr {abs($inner)}] 0.3
stack $kickg_x $kickg_y 1 4 0.6 0.6

# window cap: kickg on the top plate, gnd on the bottom plate, which the gnd buses run into.
# v1 and vstore step out round it below the a1 bus, which ends lowest, and keep the 1.34 um
# that capm.11 asks of unrelated m3
set step(vstore) [expr {$detector_y - [dict get $detector gate] - 1.1}]
set step(v1) [expr {$step(vstore) - 1.2}]
set foot(v1) 8.8
set foot(vstore) 9.95
set window_top [expr {$step(v1) - 1.8}]
set window_cap_y [expr {$window_top - $window_size / 2.0}]
mim 0.0 $window_cap_y $window_size $window_size
vwire m4 $kickg_x $window_y [expr {$window_top - 1.0}] 0.6
set bottom [expr {min($bottom, $window_top - $window_size - 0.2)}]

# vertical buses; a supply given a step turns out to its foot column there
set b1_end $b1_cross
set a1_end $a1_cross
foreach side {-1 1} {
    foreach net {gnd v1 vstore} top [list [expr {[dict get $clamp y] + 0.5}] [expr {$v1_y + 0.5}] [expr {$vstore_y1 + 3.5}]] {
        set x [expr {$side * $bus($net)}]
        if {[info exists step($net)]} {
            set foot_x [expr {$side * $foot($net)}]
            vwire m3 $x $top [expr {$step($net) - 0.4}] 0.8
            hwire m3 $step($net) $x $foot_x 0.8
            set x $foot_x
            set top [expr {$step($net) + 0.4}]
        }
        vwire m3 $x $top $bottom 0.8
        pin $net m3 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] [expr {$bottom + 0.8}]
    }
    vwire m3 [expr {$side * $bus(sig0)}] [expr {$c0_y + 0.3}] [expr {[dict get $p0 y] - $side * [dict get $p0 lane] - 0.4}] 0.6
}
vwire m3 [expr {-$bus(sig1)}] [expr {$c1_drop + 0.3}] [expr {$a1_end - 0.3}] 1.0
vwire m3 $bus(sig1) [expr {$c1_drop + 0.3}] [expr {$b1_end - 0.3}] 1.0
vwire m3 [expr {-$bus(sig2)}] [expr {$c2_drop + 0.3}] [expr {[dict get $p2 y] + [dict get $p2 lane] - 0.5}] 1.0
vwire m3 $bus(sig2) [expr {$c2_drop + 0.3}] [expr {[dict get $p2 y] - [dict get $p2 lane] - 0.5}] 1.0

# rf pins on the bottom-plate planes
pin rfp m3 -25.0 -0.8 -15.0 0.2
pin rfn m3 15.0 -0.8 25.0 0.2

box values -100um -1300um 100um -800um
select area
move n 1000um
select clear

# the mim generator leaves its own fixed bounding box on the cell being edited
property FIXED_BBOX ""

cd build/layout
save rectifier
gds write rectifier.gds
quit -noprompt
