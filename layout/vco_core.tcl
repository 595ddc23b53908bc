# SIZES
# as in build/xschem, by instance, in um

set xpair1_w 4
set xpair1_count 16
set xpair2_w 4
set xpair2_count 16
set xtail1_count 30
set xtail1_dummies 9
set xtail2_count 40
set xtail2_dummies 12
set xtail2b_count 5
set xtail2b_dummies 2
set xvar1_count 58
set xvar1_cw 22.5
set xvar1_cf 2
set xvar2_count 26
set xvar2_cw 15.1
set xvar2_cf 7.45
set xcouplep_cx 30
set xcouplep_cy 30
set xcouplen_cx 30
set xcouplen_cy 30
set xccp_cx 17
set xccp_cy 17
set xccn_cx 17
set xccn_cy 17
set xbandsw_cw 18
set Xrg2p 25
set Xrg2n 25
set Xcvt {25 25 25 25 25 25 25 25 25 25 25 25 25 25 25 25}
set Xcvbf 16
set Xcmos_w 20
set Xcmos_l 4
set Xcmos_nf 30
set Xcmos_rows 3
set Xrt 1004

# cell contents
set vco_pair_l 0.15
set vco_tail_w 8
set vco_tail_l 0.5
set vco_tail_switch_l 0.15
set vco_tail_switch_w 2
set vco_tail_r 3
set vco_tail_ct 20
set vco_varactor_w 5
set vco_varactor_l 0.5
set vco_varactor_r 1004
set vco_coupler_switch_l 0.15
set vco_coupler_sw 20
set vco_coupler_r 50
set vco_coupler_rg 50
set vco_band_switch_l 0.15
set vco_band_switch_sw 80
set vco_band_switch_r 50
set vco_bias_ref_w 8
set vco_bias_ref_l 0.5
set vco_bias_rf 0.85
set vco_bias_caps {{cf vbn 20} {cbh vbh 20} {cbl vbl 20} {csw vsw 20}}
set vco_bias_ladder {{r1 vdd vbh 22.1} {r3 vbh vbl 27.4} {r4 vbl vsw 24.3} {r5 vsw vss 39.7}}

# HELPERS

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# wires by centre line and width
proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# via stack between two metals, li as 0
proc via {x y from to} {
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        if {$level >= 2} { box_at $x $y 0.5 0.5; paint m$level }
    }
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            0 { box_at $x $y 0.17 0.17; sky130::mcon_draw }
            1 { box_at $x $y 0.26 0.26; sky130::via1_draw }
            2 { box_at $x $y 0.28 0.28; sky130::via2_draw }
            3 { box_at $x $y 0.32 0.32; sky130::via3_draw }
            4 { box_at $x $y 1.18 1.18; sky130::via4_draw }
        }
    }
}

proc box_at {x y width height} {
    box [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um \
        [grid [expr {$x + $width / 2.0}]]um [grid [expr {$y + $height / 2.0}]]um
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# kit device with its cell origin at x y
proc device {name generator x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$orient ne "0"} { $orient }
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 400.0}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 400.0}]
    move to [grid [expr {$x - $half_width}]]um [grid [expr {$y - $half_height}]]um
    select clear
}

# finger pitch of the kit's nfet generator
proc pitch {l} {
    set half [expr {ceil(max($l, 0.185) * 100.0 - 1e-6) / 200.0}]
    return [expr {2 * $half + 0.29}]
}

# guard ring centre lines
proc ring_dx {l nf} { return [expr {($nf * [pitch $l] + 0.29) / 2.0 + 0.425}] }
proc ring_dy {w} { return [expr {$w / 2.0 + 0.785}] }

# Segment length of a folded resistor. Magic extracts 4.29 - 0.13 nx um less than the
# drawn segments of an nx-segment snake (fitted for 2 to 24 segments).
proc segment {total nx} {
    if {$nx == 1} { return $total }
    return [expr {round(($total + 4.29 - 0.13 * $nx) / $nx * 100.0) / 100.0}]
}

# MIM plate sizes
proc mim_half_width {w} { return [expr {($w + 1.86) / 2.0}] }
proc mim_column_height {w ny} { return [expr {$ny * ($w + 0.4) + ($ny - 1) * 1.2}] }

# MIM unit, contact strip on side 1 (right) or -1
proc mim {name x y w l side} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$side > 0 ? "0" : "sideways"}] w $w l $l
    set hw [expr {($w + 1.86) / 2.0}]
    set hl [expr {($l + 0.4) / 2.0}]
    # top plate edges, strip centre
    set near [expr {$x - $side * ($hw - 0.395)}]
    set far [expr {$x - $side * ($hw - 0.2 - $w + 0.195)}]
    return [dict create x $x y $y hw $hw hl $hl \
        top_x1 [expr {min($near, $far)}] top_x2 [expr {max($near, $far)}] \
        top_y1 [expr {$y - $l / 2.0 + 0.195}] top_y2 [expr {$y + $l / 2.0 - 0.195}] \
        strip [expr {$x + $side * ($hw - 0.26)}] contact [expr {$x + $side * ($hw - 0.6)}] \
        left [expr {$x - $hw}] right [expr {$x + $hw}] bottom [expr {$y - $hl}] top [expr {$y + $hl}]]
}

# MIM column joined by the generator
proc mim_column {name x ytop w ny side} {
    set height [mim_column_height $w $ny]
    device $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$ytop - $height / 2.0}] \
        [expr {$side > 0 ? "0" : "sideways"}] w $w l $w nx 1 ny $ny
    set hw [expr {($w + 1.86) / 2.0}]
    for {set k 1} {$k < $ny} {incr k} {
        set gap [expr {$ytop - $k * ($w + 1.6) + 1.2}]
        rect m3 [expr {$x - $hw}] [expr {$gap - 1.2}] [expr {$x + $hw}] $gap
    }
    return [dict create x $x left [expr {$x - $hw}] right [expr {$x + $hw}] top $ytop \
        bottom [expr {$ytop - $height}] strip [expr {$x + $side * ($hw - 0.26)}] \
        tops [expr {$x - $side * 0.73}] hw $hw]
}

# folded resistor, ends below for dir 1
proc resistor {name x y total nx dir} {
    set seg [segment $total $nx]
    set reach [expr {($nx - 1) / 2.0 * 0.83}]
    device $name sky130_fd_pr__res_high_po_0p35 $x $y [expr {$dir > 0 ? "0" : "upsidedown"}] l $seg nx $nx snake 1
    set yt [expr {$y - $dir * ($seg / 2.0 - 1.08)}]
    set ends {}
    foreach xe [list [expr {$x - $reach}] [expr {$x + $reach}]] {
        via $xe $yt 0 1
        rect m1 [expr {$xe - 0.2}] [expr {$yt - 0.3}] [expr {$xe + 0.2}] [expr {$yt + 0.3}]
        lappend ends $xe
    }
    return [dict create x1 [lindex $ends 0] x2 [lindex $ends 1] y $yt \
        half_width [expr {$reach + 0.825}] half_height [expr {$seg / 2.0 + 0.65}]]
}

# DEVICE ROW
# Each column net gets an m2 track across the diffusion, top first in the order given.
# The gate pads are strapped in m1 above and below, the straps joined by an m1 spine.
proc mos {name x y w l nf nets order spine {extra {}}} {
    set p [pitch $l]
    device $name sky130_fd_pr__nfet_01v8 $x $y 0 w $w l $l nf $nf guard 1 {*}$extra
    set col0 [expr {$x - $nf / 2.0 * $p}]
    set count [llength $order]
    set track [expr {double($w) / $count}]
    set strap [expr {max(min($track - 0.34, 1.0), 0.36)}]
    set result [dict create x $x y $y col0 $col0 pitch $p strap $strap nf $nf \
        ring_dx [ring_dx $l $nf] ring_dy [ring_dy $w]]
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $order $k]
        set yk [expr {$y + $w / 2.0 - ($k + 0.5) * $track}]
        dict set result $net $yk
        set xs {}
        for {set c 0} {$c <= $nf} {incr c} {
            if {[lindex $nets $c] eq $net} {
                via [expr {$col0 + $c * $p}] $yk 1 2
                lappend xs [expr {$col0 + $c * $p}]
            }
        }
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $yk $strap
        dict set result ${net}_left [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        dict set result ${net}_right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    }

    # gate pads alternate ends on a short gate with several fingers
    set pad [expr {(max(0.17, $l - 0.16) + 0.12) / 2.0}]
    set alternate [expr {$l < 0.26 && $nf > 1}]
    set xs_top {}
    set xs_bottom {}
    for {set i 1} {$i <= $nf} {incr i} {
        set xf [expr {$col0 + ($i - 0.5) * $p}]
        if {!$alternate || $i % 2 == 0} { lappend xs_top $xf }
        if {!$alternate || $i % 2 == 1} { lappend xs_bottom $xf }
    }
    set xspine [expr {$spine eq "left" ? $col0 - 0.5 : $col0 + $nf * $p + 0.5}]
    set ytop [expr {$y + $w / 2.0 + 0.275}]
    set ybottom [expr {$y - $w / 2.0 - 0.275}]
    foreach yg [list $ytop $ybottom] xs [list $xs_top $xs_bottom] {
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $pad, $xspine - 0.15)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $pad, $xspine + 0.15)}]
        rect m1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
    }
    vwire m1 $xspine [expr {$ybottom - 0.115}] [expr {$ytop + 0.115}] 0.3
    dict set result spine $xspine
    dict set result gate_top $ytop
    dict set result gate_bottom $ybottom
    return $result
}

# alternating column nets
proc alternate {nf first second} {
    set nets {}
    for {set c 0} {$c <= $nf} {incr c} { lappend nets [expr {$c % 2 ? $second : $first}] }
    return $nets
}

# PAIR
# Devices A and B share one diffusion, a dummy at each end. Two fingers around each drain
# column make a unit, and the units run A B B A so that both centroids sit at the centre.
# Drain tracks da and db and the source s cross the row in m2. A's gate straps are m2
# and B's m3, both left open at the ends for the caller's joins.
proc pair {name x y w count} {
    if {$count % 2} { error "pair $name: count $count is odd, units are two fingers" }
    set l $::vco_pair_l
    set p [pitch $l]
    set units [expr {$count / 2}]
    set n [expr {2 * $count + 2}]
    device $name sky130_fd_pr__nfet_01v8 $x $y 0 w $w l $l nf $n guard 1
    set col0 [expr {$x - $n / 2.0 * $p}]

    set order {}
    for {set j 0} {$j < 2 * $units} {incr j} {
        lappend order [expr {($j % 4 == 0 || $j % 4 == 3) ? "a" : "b"}]
    }

    set track [expr {$w / 3.0}]
    set strap [expr {min($track - 0.3, 1.0)}]
    set ys(da) [expr {$y + $track}]
    set ys(s) $y
    set ys(db) [expr {$y - $track}]
    set top [expr {$y + $w / 2.0 + 0.275}]
    set bottom [expr {$y - $w / 2.0 - 0.275}]
    set xleft $col0
    set xright [expr {$col0 + $n * $p}]

    # sources, dummies' outer columns joined on m1
    for {set c 1} {$c < $n} {incr c 2} {
        via [expr {$col0 + $c * $p}] $ys(s) 1 2
    }
    hwire m1 $xleft [expr {$xleft + $p}] $ys(s) 0.26
    hwire m1 [expr {$xright - $p}] $xright $ys(s) 0.26

    # drains and gates of each unit
    for {set j 0} {$j < 2 * $units} {incr j} {
        set side [lindex $order $j]
        set drain [expr {$col0 + (2 + 2 * $j) * $p}]
        via $drain $ys(d$side) 1 2
        set left [expr {$drain - $p / 2.0}]
        set right [expr {$drain + $p / 2.0}]
        if {$side eq "a"} {
            via $left $top 1 2
            via $right $bottom 1 2
            vwire m2 $left $top [expr {$top + 0.85}] 0.26
            vwire m2 $right [expr {$bottom - 0.85}] $bottom 0.26
        } else {
            via $left $top 1 3
            via $right $bottom 1 3
        }
    }
    foreach net {s da db} {
        hwire m2 [expr {$xleft - 0.13}] [expr {$xright + 0.13}] $ys($net) $strap
    }

    # gate straps run past both ends for the joins
    set reach 2.0
    hwire m2 [expr {$xleft - $reach}] [expr {$xright + $reach}] [expr {$top + 0.7}] 0.3
    hwire m2 [expr {$xleft - $reach}] [expr {$xright + $reach}] [expr {$bottom - 0.7}] 0.3
    hwire m3 [expr {$xleft - $reach}] [expr {$xright + $reach}] $top 0.33
    hwire m3 [expr {$xleft - $reach}] [expr {$xright + $reach}] $bottom 0.33

    # dummies shorted to the source, gate included
    rect m1 [expr {$xleft + $p / 2.0 - 0.16}] [expr {$bottom - 0.185}] [expr {$xleft + $p / 2.0 + 0.16}] [expr {$bottom + 0.115}]
    rect m1 [expr {$xright - $p / 2.0 - 0.16}] [expr {$top - 0.115}] [expr {$xright - $p / 2.0 + 0.16}] [expr {$top + 0.185}]
    rect m1 [expr {$xleft - 0.115}] [expr {$bottom - 0.185}] [expr {$xleft + $p / 2.0}] [expr {$bottom + 0.115}]
    rect m1 [expr {$xleft - 0.115}] [expr {$bottom - 0.185}] [expr {$xleft + 0.115}] [expr {$y - $w / 2.0 + 0.3}]
    rect m1 [expr {$xright - $p / 2.0}] [expr {$top - 0.115}] [expr {$xright + 0.115}] [expr {$top + 0.185}]
    rect m1 [expr {$xright - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$xright + 0.115}] [expr {$top + 0.185}]

    return [dict create left $xleft right $xright s $ys(s) da $ys(da) db $ys(db) \
        ga_top [expr {$top + 0.7}] ga_bottom [expr {$bottom - 0.7}] gb_top $top gb_bottom $bottom \
        strap $strap]
}

# VARACTOR TILE
# A column of four MIM units over its varactor rows and folded bias resistor, lines at its
# lower edge. The gates and the resistor's far end meet on an m1 spine under the plate's
# contact strip, the one place where a via2 may reach the bottom plate (capm.8).
proc var_tile {name xc edge cw count flip lines bias} {
    set w $::vco_varactor_w
    set l $::vco_varactor_l
    set p [pitch $l]
    set half [mim_half_width $cw]
    set height [mim_column_height $cw 4]
    device ${name}_c sky130_fd_pr__cap_mim_m3_1 $xc [expr {$edge + $height / 2.0}] \
        [expr {$flip ? "sideways" : "0"}] w $cw l $cw nx 1 ny 4
    set side [expr {$flip ? -1 : 1}]
    set spine [expr {$xc + $side * ($half - 0.6)}]

    # varactor rows
    set rows [dict get $lines rows]
    set per_row [expr {int(ceil(double($count) / $rows))}]
    set left $count
    set strap_ends {}
    for {set r 0} {$r < $rows} {incr r} {
        set nf [expr {min($per_row, $left)}]
        incr left -$nf
        set yr [expr {$edge + [lindex [dict get $lines vtune] $r]}]
        set ring [ring_dx $l $nf]
        set xr [expr {$spine - $side * (0.6 + $ring + 0.085)}]
        device ${name}_v$r sky130_fd_pr__nfet_01v8 $xr $yr 0 w $w l $l nf $nf guard 1
        set col0 [expr {$xr - $nf / 2.0 * $p}]
        for {set c 0} {$c <= $nf} {incr c} {
            via [expr {$col0 + $c * $p}] $yr 1 2
        }
        set last [expr {$xr - $side * ($nf / 2.0 * $p - 0.5 * $p + 0.23)}]
        foreach end {1 -1} {
            set yg [expr {$yr + $end * ($w / 2.0 + 0.275)}]
            rect m1 [expr {$spine + $side * 0.15}] [expr {$yg - 0.115}] $last [expr {$yg + 0.115}]
            lappend strap_ends $yg
        }
    }

    # folded resistor, both ends toward the lines
    set nx [dict get $lines nx]
    set seg [dict get $lines segment]
    set reach [expr {($nx - 1) / 2.0 * 0.83}]
    set xres [expr {$spine - $side * (0.6 + $reach + 0.825)}]
    set dres [dict get $lines resistor]
    device ${name}_r sky130_fd_pr__res_high_po_0p35 $xres [expr {$edge + $dres + $seg / 2.0 + 0.65}] 0 \
        l $seg nx $nx snake 1
    set yt [expr {$edge + $dres + 1.73}]
    foreach x [list [expr {$xres - $reach}] [expr {$xres + $reach}]] {
        via $x $yt 0 1
        rect m1 [expr {$x - 0.2}] [expr {$yt - 0.3}] [expr {$x + 0.2}] [expr {$yt + 0.3}]
    }
    hwire m1 [expr {$spine + $side * 0.15}] [expr {$xres + $side * $reach}] $yt 0.3
    set ybias [expr {$edge + [dict get $lines $bias]}]
    vwire m1 [expr {$xres - $side * $reach}] $ybias $yt 0.3
    via [expr {$xres - $side * $reach}] $ybias 1 2
    lappend strap_ends $yt

    # spine and its rise to the bottom plate
    vwire m1 $spine [tcl::mathfunc::min {*}$strap_ends] [tcl::mathfunc::max {*}$strap_ends] 0.3
    set yplate [expr {$edge + [lindex [dict get $lines vtune] 0] + $w / 2.0 + 0.275}]
    via $spine $yplate 1 3
}

# VARACTOR BLOCK
# Tiles p-h p-l | n-l n-h about the axis, mirrored for pside 1. Each tank's m4 trunk runs
# in the gap between its two columns over both top plates.
proc var_rows {cw count} {
    set fit [expr {int((($cw + 1.86) - 1.2 - 0.6 - 0.29 - 1.02) / [pitch $::vco_varactor_l])}]
    return [expr {int(ceil(double($count) / $fit))}]
}

proc var_block {prefix axis edge cw count pside rows {trunk_min 0}} {
    set half [mim_half_width $cw]
    set height [mim_column_height $cw 4]
    set trunk_gap 1.2
    set axis_gap [expr {max(2.0, 2.0 * ($trunk_min - 2 * $half - $trunk_gap / 2.0))}]
    set w $::vco_varactor_w
    set p [pitch $::vco_varactor_l]

    # resistor segments that fit the column
    set nx [expr {2 * int((2 * $half - 1.8 - 1.65) / 0.83 / 2 + 0.5)}]
    while {($nx - 1) * 0.83 + 1.65 + 1.2 > 2 * $half} { incr nx -2 }
    set seg [segment $::vco_varactor_r $nx]
    set vtune {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend vtune [expr {0.8 + 0.87 + $w / 2.0 + $r * ($w + 2.14)}]
    }
    set beyond [expr {0.8 + $rows * ($w + 2.14)}]
    set lines [dict create rows $rows vtune $vtune vbh [expr {$beyond + 0.5}] vbl [expr {$beyond + 1.5}] \
        resistor [expr {$beyond + 2.5}] nx $nx segment $seg]

    # inner columns have their contact strips toward the axis, outer ones away from it
    set low [expr {$axis_gap / 2.0 + $half}]
    set high [expr {$low + 2 * $half + $trunk_gap}]
    set s $pside
    var_tile ${prefix}_ph [expr {$axis + $s * $high}] $edge $cw $count [expr {$s < 0}] $lines vbh
    var_tile ${prefix}_pl [expr {$axis + $s * $low}] $edge $cw $count [expr {$s > 0}] $lines vbl
    var_tile ${prefix}_nl [expr {$axis - $s * $low}] $edge $cw $count [expr {$s < 0}] $lines vbl
    var_tile ${prefix}_nh [expr {$axis - $s * $high}] $edge $cw $count [expr {$s > 0}] $lines vbh

    # lines across the block
    set reach [expr {$high + $half + 1.0}]
    foreach d [concat $vtune [dict get $lines vbh] [dict get $lines vbl]] {
        hwire m2 [expr {$axis - $reach}] [expr {$axis + $reach}] [expr {$edge + $d}] 0.5
    }

    # trunks
    set far [expr {$edge + $height - 0.6}]
    set trunk_width [expr {$trunk_gap + 2 * 0.395 + 0.2}]
    set trunk [expr {($low + $high) / 2.0}]
    foreach x [list [expr {$axis + $s * $trunk}] [expr {$axis - $s * $trunk}]] {
        vwire m4 $x $edge $far $trunk_width
    }
    return [dict create trunk_p [expr {$axis + $s * $trunk}] trunk_n [expr {$axis - $s * $trunk}] \
        trunk_width $trunk_width left [expr {$axis - $reach}] right [expr {$axis + $reach}] \
        lines $lines height $height plates [expr {$high + $half}]]
}

# TAIL
# The tail row sits on src and s, its 2 kohm units below it (src to x), then the source
# switch (x to vss). The balance device is beside the row on side -1 (left) or 1, its
# channel on en, and the gate spines of both are vb. Taps leave on the outer side.
proc tail {name x y count dummies side} {
    set spine [expr {$side < 0 ? "left" : "right"}]
    set t [mos ${name}_t $x $y $::vco_tail_w $::vco_tail_l $count [alternate $count src s] {s src} $spine]
    set p [dict get $t pitch]
    set col0 [dict get $t col0]

    # degeneration units, tops on src and bottoms on x
    set half_r [expr {$::vco_tail_r / 2.0 + 2.91}]
    set yr [expr {$y - [dict get $t ring_dy] - 0.8 - $half_r}]
    device ${name}_r sky130_fd_pr__res_high_po_0p35 $x $yr 0 l $::vco_tail_r nx $count
    set reach [expr {($count - 1) / 2.0 * 0.83}]
    set r_top [expr {$yr + $::vco_tail_r / 2.0 + 1.0}]
    set r_bottom [expr {$yr - $::vco_tail_r / 2.0 - 1.0}]
    foreach ye [list $r_top $r_bottom] {
        hwire m1 [expr {$x - $reach - 0.2}] [expr {$x + $reach + 0.2}] $ye 0.6
    }
    for {set c 0} {$c <= $count} {incr c 4} {
        set xc [expr {$col0 + $c * $p}]
        set xc [expr {max(min($xc, $x + $reach), $x - $reach)}]
        vwire m2 $xc $r_top [dict get $t src] 0.4
        via $xc $r_top 1 2
    }

    # source switch
    set ysw [expr {$yr - $half_r - 0.8 - [ring_dy $::vco_tail_switch_w]}]
    set sw [mos ${name}_sw $x $ysw $::vco_tail_switch_w $::vco_tail_switch_l $count [alternate $count vss x] {x vss} $spine {viagb 100}]
    set sp [dict get $sw pitch]
    set scol0 [dict get $sw col0]
    for {set c 1} {$c <= $count} {incr c 4} {
        set xc [expr {$scol0 + $c * $sp}]
        vwire m2 $xc [dict get $sw x] $r_bottom 0.4
        via $xc $r_bottom 1 2
    }
    set ring_bottom [expr {$ysw - [ring_dy $::vco_tail_switch_w]}]
    foreach c [list 0 [expr {2 * ($count / 2)}]] {
        set xc [expr {$scol0 + $c * $sp}]
        vwire m2 $xc $ring_bottom [dict get $sw vss] 0.4
        via $xc $ring_bottom 1 2
    }

    # balance device beside the row
    set xb [expr {$x + $side * ([dict get $t ring_dx] + 0.5 + [ring_dx $::vco_tail_l $dummies])}]
    set nets {}
    for {set c 0} {$c <= $dummies} {incr c} { lappend nets en }
    set b [mos ${name}_b $xb $y $::vco_tail_w $::vco_tail_l $dummies $nets {en} \
        [expr {$side < 0 ? "left" : "right"}]]

    # gate spines joined on m3 above the rows
    set yj [expr {$y + $::vco_tail_w / 2.0 - 1.0}]
    foreach spine_x [list [dict get $t spine] [dict get $b spine]] {
        via $spine_x $yj 1 3
    }
    hwire m3 [dict get $t spine] [dict get $b spine] $yj 0.5

    # taps on the outer side: en from the balance channel and the switch gate, vb beside it
    set outer [expr {$xb + $side * ([ring_dx $::vco_tail_l $dummies] + 1.0)}]
    set outer_vb [expr {$outer + $side * 0.8}]
    set en_from [expr {$side < 0 ? [dict get $b en_left] : [dict get $b en_right]}]
    hwire m2 $en_from $outer [dict get $b en] [dict get $b strap]
    via [dict get $b spine] [dict get $b gate_bottom] 1 2
    hwire m2 [dict get $b spine] $outer_vb [dict get $b gate_bottom] 0.3
    via [dict get $sw spine] [dict get $sw gate_bottom] 1 2
    hwire m2 [dict get $sw spine] $outer [dict get $sw gate_bottom] 0.3
    via $outer [dict get $sw gate_bottom] 2 3
    vwire m3 $outer [dict get $sw gate_bottom] [dict get $b en] 0.4
    via $outer [dict get $b en] 2 3

    set vss_xs [list $scol0 [expr {$scol0 + 2 * ($count / 2) * $sp}] [expr {$scol0 + 2 * ($count / 4) * $sp}]]
    return [dict merge $t [dict create switch $sw switch_pitch $sp en [list $outer [dict get $sw gate_bottom]] \
        vb [list $outer_vb [dict get $b gate_bottom]] vss_xs $vss_xs ring_bottom $ring_bottom \
        bottom [expr {$ring_bottom - 0.35}]]]
}

# half width of a tail's widest row
proc tail_half {count} {
    return [expr {max([ring_dx $::vco_tail_l $count], ($count - 1) / 2.0 * 0.83 + 1.0)}]
}

# distance from a tail's centre to its outer vb tap
proc tail_reach {count dummies} {
    return [expr {[ring_dx $::vco_tail_l $count] + 0.5 + 2 * [ring_dx $::vco_tail_l $dummies] + 1.8}]
}

# COUPLER
# Cx above Cy, switch and resistors underneath. Cy's top plate comes down through the
# 3 um gap, the narrowest that keeps the via3 landing 1.34 um from both capm edges
# (capm.11). The gate and the switch control are reached on the strip side ss.
proc coupler {name xc ytop cx cy ss} {
    set x [mim ${name}_cx $xc [expr {$ytop - ($cx + 0.4) / 2.0}] $cx $cx $ss]
    set y [mim ${name}_cy $xc [expr {[dict get $x bottom] - 3.0 - ($cy + 0.4) / 2.0}] $cy $cy $ss]
    set gap [expr {[dict get $x bottom] - 1.5}]
    set contact_x [dict get $x contact]
    set spine [expr {$ss > 0 ? "right" : "left"}]

    # switch
    set xsw [expr {$contact_x - $ss * 2.4}]
    set ysw [expr {[dict get $x bottom] + 4.2}]
    set nf [expr {int(round($::vco_coupler_sw / 5.0))}]
    set sw [mos ${name}_sw $xsw $ysw 5 $::vco_coupler_switch_l $nf [alternate $nf sx sy] {sx sy} $spine]
    set near [expr {$ss > 0 ? [dict get $sw sx_right] : [dict get $sw sx_left]}]
    hwire m2 $near [expr {$contact_x + $ss * 0.2}] [dict get $sw sx] [dict get $sw strap]
    via $contact_x [dict get $sw sx] 2 3
    set xsy [expr {$xsw - $ss * 2.6}]
    set xsy [expr {min(max($xsy, [dict get $y top_x1] + 0.5), [dict get $y top_x2] - 0.5)}]
    set far [expr {$ss > 0 ? [dict get $sw sy_left] : [dict get $sw sy_right]}]
    hwire m2 [expr {$xsy - $ss * 0.13}] $far [dict get $sw sy] [dict get $sw strap]
    via $xsy $gap 2 4
    vwire m4 $xsy [expr {[dict get $y top_y2] - 0.5}] $gap 0.5

    # gate out on the contact side, taps clear of the wider cap
    set right [expr {max([dict get $x right], [dict get $y right])}]
    set left [expr {min([dict get $x left], [dict get $y left])}]
    set edge_ss [expr {$ss > 0 ? $right : $left}]
    set edge_far [expr {$ss > 0 ? $left : $right}]
    # gate feed resistor outside the caps, ends at the gate strap's height
    set yg_end [dict get $sw gate_top]
    set xrg [expr {$edge_ss + $ss * (1.0 + 1.245 + 0.825)}]
    set seg_rg [segment $::vco_coupler_rg 4]
    set rg [resistor ${name}_rg $xrg [expr {$yg_end + $seg_rg / 2.0 - 1.08}] $::vco_coupler_rg 4 1]
    set near_rg [expr {$ss > 0 ? [dict get $rg x1] : [dict get $rg x2]}]
    set on [expr {$ss > 0 ? [dict get $rg x2] : [dict get $rg x1]}]
    via [dict get $sw spine] $yg_end 1 2
    hwire m2 [dict get $sw spine] $near_rg $yg_end 0.3
    via $near_rg $yg_end 1 2
    via $on $yg_end 1 2

    # resistors to vsw on the far side
    set vsw [expr {$edge_far - $ss * 1.6}]
    set reach [expr {3.5 * 0.83}]
    set rx [resistor ${name}_rx [expr {$contact_x - $ss * (1.0 + $reach)}] [expr {$ysw + 3.86 + 3.98}] $::vco_coupler_r 8 1]
    set near_end [expr {$ss > 0 ? [dict get $rx x2] : [dict get $rx x1]}]
    set far_end [expr {$ss > 0 ? [dict get $rx x1] : [dict get $rx x2]}]
    via $near_end [dict get $rx y] 1 2
    hwire m2 $near_end [expr {$contact_x + $ss * 0.2}] [dict get $rx y] 0.3
    via $contact_x [dict get $rx y] 2 3
    via $far_end [dict get $rx y] 1 2
    hwire m2 $far_end $vsw [dict get $rx y] 0.3

    set ytop_ry [expr {[dict get $y top] - 1.2}]
    set ry [resistor ${name}_ry [expr {$xsy - $ss * $reach}] [expr {$ytop_ry - 3.33 + 1.08}] $::vco_coupler_r 8 -1]
    set far_end [expr {$ss > 0 ? [dict get $ry x1] : [dict get $ry x2]}]
    via $xsy [dict get $ry y] 1 2
    vwire m2 $xsy [dict get $ry y] [dict get $sw sy] 0.3
    via $far_end [dict get $ry y] 1 2
    hwire m2 $far_end $vsw [dict get $ry y] 0.3
    vwire m2 $vsw [dict get $ry y] [dict get $rx y] 0.3

    return [dict create cx $x cy $y on [list $on [dict get $sw gate_top]] \
        vsw [list $vsw [dict get $ry y]] g [list [dict get $y contact] [dict get $y y]]]
}

# BAND SWITCH
# contact strips facing, switch between, lb_on and vsw out to the right
proc band_switch {name x ytop cw width exit_on exit_vsw} {
    set hw [expr {($cw + 1.86) / 2.0}]
    set yc [expr {$ytop - ($cw + 0.4) / 2.0}]
    set cp [mim ${name}_cp [expr {$x - $hw - 1.57}] $yc $cw $cw 1]
    set cn [mim ${name}_cn [expr {$x + $hw + 1.57}] $yc $cw $cw -1]

    set nf [expr {int(round($width / 5.0))}]
    set ysw [expr {$ytop - 0.6 - 3.56}]
    set sw [mos ${name}_sw $x $ysw 5 $::vco_band_switch_l $nf [alternate $nf sp sn] {sp sn} right]
    via [dict get $cp contact] [dict get $sw sp] 2 3
    via [dict get $cn contact] [dict get $sw sn] 2 3
    via [dict get $sw spine] [dict get $sw gate_bottom] 1 2
    hwire m2 [dict get $sw spine] $exit_on [dict get $sw gate_bottom] 0.3

    # resistors, plate ends toward the middle
    set reach [expr {3.5 * 0.83}]
    set yr [expr {$ysw - 3.56 - 0.3 - 3.98}]
    set low [expr {$yr - 3.98 - 0.6}]
    foreach cap [list $cp $cn] side {1 -1} tag {rp rn} {
        set contact_x [dict get $cap contact]
        set r [resistor ${name}_$tag [expr {$contact_x - $side * (1.0 + $reach)}] $yr $::vco_band_switch_r 8 -1]
        set near_end [expr {$side > 0 ? [dict get $r x2] : [dict get $r x1]}]
        set far_end [expr {$side > 0 ? [dict get $r x1] : [dict get $r x2]}]
        via $near_end [dict get $r y] 1 2
        hwire m2 $near_end [expr {$contact_x + $side * 0.2}] [dict get $r y] 0.3
        via $contact_x [dict get $r y] 2 3
        via $far_end [dict get $r y] 1 2
        vwire m2 $far_end $low [dict get $r y] 0.3
        if {$side > 0} { set from $far_end }
    }
    hwire m2 [expr {$from - 0.15}] $exit_vsw $low 0.3
    return [dict create cp $cp cn $cn lb_on [list $exit_on [dict get $sw gate_bottom]] vsw [list $exit_vsw $low] \
        bottom [expr {[dict get $cp bottom]}]]
}

# BIAS
# MIMs stacked on one vss plate, tops out left to the risers. Under them the reference,
# its filter and the ladder, whose nodes leave left on rows stepping down to the right
# so that no node's wire crosses another's.
proc bias {left right ytop caps ladder filter risers} {
    set xc [expr {($left + $right) / 2.0}]
    set y $ytop
    set previous {}
    foreach cap $caps {
        lassign $cap name net w
        set m [mim xbias_$name $xc [expr {$y - ($w + 0.4) / 2.0}] $w $w 1]
        hwire m4 [dict get $risers $net] [expr {[dict get $m top_x1] + 0.5}] [dict get $m y] 2.0
        via [dict get $risers $net] [dict get $m y] 3 4
        if {$previous ne ""} {
            rect m3 $left [dict get $m top] [expr {[dict get $m right] - 0.52}] [dict get $previous bottom]
        }
        set previous $m
        set y [expr {[dict get $m bottom] - 1.2}]
    }
    set contact_x [dict get $previous contact]
    rect m3 [dict get $risers vss] [expr {$ytop - 3.0}] $left [expr {$ytop - 1.0}]

    # reference, source on sr
    set yt [expr {$ytop - 30.0}]
    set x [expr {$left + 1.5 + 1.24}]
    set ref [mos xbias_ref $x [expr {$yt + 7.5}] $::vco_bias_ref_w $::vco_bias_ref_l 1 {iref sr} {sr iref} right]
    hwire m2 [dict get $ref iref_left] [expr {[dict get $ref spine] + 0.13}] [dict get $ref iref] [dict get $ref strap]
    via [dict get $ref spine] [dict get $ref iref] 1 2
    hwire m2 [dict get $risers iref] [dict get $ref iref_right] [dict get $ref iref] [dict get $ref strap]
    via [dict get $risers iref] [dict get $ref iref] 2 3

    # its 2 kohm unit and always-on switch above it, as in every tail
    set yr [expr {$yt + 7.5 + [ring_dy $::vco_bias_ref_w] + 0.8 + $::vco_tail_r / 2.0 + 2.91}]
    device xbias_rr sky130_fd_pr__res_high_po_0p35 $x $yr 0 l $::vco_tail_r nx 1
    set r_bottom [expr {$yr - $::vco_tail_r / 2.0 - 1.0}]
    set r_top [expr {$yr + $::vco_tail_r / 2.0 + 1.0}]
    foreach ye [list $r_bottom $r_top] {
        rect m1 [expr {$x - 0.2}] [expr {$ye - 0.3}] [expr {$x + 0.2}] [expr {$ye + 0.3}]
        via $x $ye 1 2
    }
    set x_sr [expr {[dict get $ref col0] + [dict get $ref pitch]}]
    vwire m2 $x_sr [dict get $ref sr] $r_bottom 0.4
    hwire m2 $x_sr $x $r_bottom 0.4
    set ysw [expr {$yr + $::vco_tail_r / 2.0 + 2.91 + 0.8 + [ring_dy $::vco_tail_switch_w]}]
    set swr [mos xbias_swr $x $ysw $::vco_tail_switch_w $::vco_tail_switch_l 1 {vss xr} {xr vss} right]
    set x_xr [expr {[dict get $swr col0] + [dict get $swr pitch] + 0.1}]
    vwire m2 $x_xr $r_top [dict get $swr xr] 0.4
    hwire m2 $x_xr $x $r_top 0.4
    hwire m2 [dict get $risers vss] [dict get $swr vss_right] [dict get $swr vss] [dict get $swr strap]
    via [dict get $risers vss] [dict get $swr vss] 2 3
    via [dict get $swr spine] [dict get $swr gate_top] 1 2
    hwire m2 [dict get $risers vdd] [dict get $swr spine] [dict get $swr gate_top] 0.3
    via [dict get $risers vdd] [dict get $swr gate_top] 2 3

    set x [expr {$x + 1.24 + 0.6 + 0.95}]
    set reach [expr {$filter / 2.0 + 1.0}]
    device xbias_rf sky130_fd_pr__res_high_po_0p35 $x [expr {$yt + 6.0}] 0 l $filter nx 1
    foreach end {-1 1} {
        set ye [expr {$yt + 6.0 + $end * $reach}]
        rect m1 [expr {$x - 0.2}] [expr {$ye - 0.3}] [expr {$x + 0.2}] [expr {$ye + 0.3}]
    }
    hwire m1 [dict get $ref spine] $x [expr {$yt + 6.0 - $reach}] 0.3
    via $x [expr {$yt + 6.0 + $reach}] 1 2
    hwire m2 [dict get $risers vbn] $x [expr {$yt + 6.0 + $reach}] 0.3
    via [dict get $risers vbn] [expr {$yt + 6.0 + $reach}] 2 3
    set x [expr {$x + 0.95 + 0.6 + 1.24}]

    # ladder
    set k 0
    set last {}
    foreach step $ladder {
        lassign $step name from to total
        set seg [segment $total 2]
        set r [resistor xbias_$name $x [expr {$yt + $seg / 2.0 - 1.08}] $total 2 1]
        if {$last ne ""} { hwire m1 $last [dict get $r x1] $yt 0.3 }
        set row [expr {$yt - 1.0 - $k * 0.8}]
        via [dict get $r x1] $yt 1 2
        vwire m2 [dict get $r x1] $row $yt 0.3
        hwire m2 [dict get $risers $from] [dict get $r x1] $row 0.3
        via [dict get $risers $from] $row 2 3
        set last [dict get $r x2]
        set x [expr {$x + 2.48 + 0.6}]
        incr k
    }
    via $last $yt 1 2
    hwire m2 $last [expr {$contact_x + 0.2}] $yt 0.3
    via $contact_x $yt 2 3
    return [dict create bottom [dict get $previous bottom]]
}

# FLOORPLAN
# Core 1 on the left and core 2 on the right, each with its p side toward the other. Both
# varactor blocks sit on top with their lines aligned. Below them are the cores, the
# couplers between and beside core 2 and the bias on the far left, then the control
# channel and the rows of MIMs whose bottom plates are vss.

drc off
load vco_core

# Core 1's trunks run down past its tail and tail caps, so the varactor columns are spread
# apart until the trunks clear the tail's m4 spine, the pair's joins and both tail caps.
set trunk_half [expr {(1.2 + 2 * 0.395 + 0.2) / 2.0}]
set tail1_half [expr {$xtail1_count / 2.0 * [pitch $vco_tail_l]}]
set pair1_half [expr {($xpair1_count + 1) * [pitch $vco_pair_l] + 2.0}]
set ct1_right [expr {$vco_tail_ct + 1.86 - 2.3}]
set tail1_reach [expr {[tail_reach $xtail1_count $xtail1_dummies] + 0.2}]
set core1_m4 [tcl::mathfunc::max [expr {$tail1_half + 0.75}] [expr {$pair1_half + 0.4}] $ct1_right]
set core1_right [tcl::mathfunc::max [expr {[tail_half $xtail1_count] + 0.2}] $pair1_half $ct1_right]
set core1_left [tcl::mathfunc::max $tail1_reach $pair1_half]

set rows [expr {max([var_rows $xvar1_cw $xvar1_count], [var_rows $xvar2_cw $xvar2_count])}]
set x1 0.0
set v1 [var_block xvar1 $x1 0 $xvar1_cw $xvar1_count 1 $rows [expr {$core1_m4 + 0.6 + $trunk_half}]]
set trunk1p [dict get $v1 trunk_p]
set trunk1n [dict get $v1 trunk_n]
set trunk_width [dict get $v1 trunk_width]
set lines [dict get $v1 lines]
set line_ys [concat [dict get $lines vtune] [dict get $lines vbh] [dict get $lines vbl]]

set ccp_half [expr {(max($xccp_cx, $xccp_cy) + 1.86) / 2.0}]
set couplep_half [expr {(max($xcouplep_cx, $xcouplep_cy) + 1.86) / 2.0}]
set ccp_x [expr {max($trunk1p + $trunk_half + 0.6, $x1 + $core1_right + 2.4) + $ccp_half}]
set couplep_x [expr {$ccp_x + $ccp_half + 8.4 + $couplep_half}]

# core 2 clears couplep with its trunk, band switch, pair joins and tail controls, and
# its varactor block clears core 1's
set couplep_right [expr {$couplep_x + $couplep_half}]
set tail2_reach [expr {[tail_reach $xtail2_count $xtail2_dummies] + 0.2}]
set pair2_half [expr {($xpair2_count + 1) * [pitch $vco_pair_l] + 2.0}]
set x2 [tcl::mathfunc::max \
    [expr {$couplep_right + 1.5 + $trunk_half + $xvar2_cw + 3.46}] \
    [expr {$couplep_right + 7.2 + $tail2_reach}] \
    [expr {$couplep_right + 3.0 + $xbandsw_cw + 3.43}] \
    [expr {$couplep_right + 2.2 + $pair2_half}] \
    [expr {[dict get $v1 right] + 1.0 + 2.2 + 4 * [mim_half_width $xvar2_cw] + 1.0}]]
set v2 [var_block xvar2 $x2 0 $xvar2_cw $xvar2_count -1 $rows]
set trunk2p [dict get $v2 trunk_p]
set trunk2n [dict get $v2 trunk_n]
foreach y $line_ys {
    hwire m2 [dict get $v1 right] [dict get $v2 left] $y 0.5
}

# CORE 1

set cf1 [mim xvar1_cf $x1 [expr {-1.5 - ($xvar1_cf + 0.4) / 2.0}] $xvar1_cf $xvar1_cf -1]
set bridge [expr {$xvar1_cf - 1.0}]
hwire m4 [expr {[dict get $cf1 top_x2] - 0.5}] $trunk1p [dict get $cf1 y] $bridge
hwire m4 $trunk1n [expr {[dict get $cf1 strip] + 0.26}] [dict get $cf1 y] $bridge

# pair, A is mp (t1p)
# A's gate straps join B's drain on the left in m2, and B's join A's drain on the right in m3.
set yp1 [expr {[dict get $cf1 bottom] - 1.5 - 3.3}]
set p1 [pair xpair1 $x1 $yp1 $xpair1_w $xpair1_count]
set left [expr {[dict get $p1 left] - 1.6}]
set right [expr {[dict get $p1 right] + 1.6}]
vwire m2 $left [dict get $p1 ga_bottom] [dict get $p1 ga_top] 0.4
hwire m2 $left [dict get $p1 left] [dict get $p1 db] [dict get $p1 strap]
vwire m3 $right [dict get $p1 gb_bottom] [dict get $p1 gb_top] 0.4
hwire m2 [dict get $p1 right] [expr {$right + 0.2}] [dict get $p1 da] [dict get $p1 strap]
via $right [dict get $p1 da] 2 4
hwire m4 $right $trunk1p [dict get $p1 da] 0.8
via $left [dict get $p1 db] 2 4
hwire m4 $trunk1n $left [dict get $p1 db] 0.8
via $x1 [dict get $p1 s] 2 4

# tail, its controls on the left, and its MIM below
set yt1 [expr {$yp1 - 3.2 - 1.5 - [ring_dy $vco_tail_w] - 0.35}]
set t1 [tail xtail1 $x1 $yt1 $xtail1_count $xtail1_dummies -1]
via $x1 [dict get $t1 s] 2 4
vwire m4 $x1 [dict get $t1 s] [dict get $p1 s] 0.8
set ycap [expr {[dict get $t1 bottom] - 1.5}]
set junction [expr {$x1 - 2.3}]
set ct_x [expr {$junction + ($vco_tail_ct + 1.86) / 2.0}]
set ct1 [mim xtail1_ct $ct_x [expr {$ycap - ($vco_tail_ct + 0.4) / 2.0}] $vco_tail_ct $vco_tail_ct -1]
vwire m4 $x1 [expr {[dict get $ct1 top_y2] - 0.5}] [dict get $t1 s] 0.8

# switch sources down to the cap's vss plate
set vss1 [lindex [dict get $t1 vss_xs] 1]
via $vss1 [dict get $t1 ring_bottom] 2 3
vwire m3 $vss1 [expr {[dict get $ct1 top] - 1.0}] [dict get $t1 ring_bottom] 0.6

# CORE 2

# right of core 2 the switches' controls drop in a gutter after tail2b's
set x2b [expr {$x2 + [tail_half $xtail2_count] + 0.7 + [tail_half $xtail2b_count]}]
set outer2b [expr {$x2b + [tail_reach $xtail2b_count $xtail2b_dummies]}]
set east2 [tcl::mathfunc::max $outer2b [expr {$x2 + $xbandsw_cw + 3.43 + 0.3}] [expr {$trunk2n + $trunk_half - 3.0}]]
set bs [band_switch xbandsw $x2 -1.5 $xbandsw_cw $vco_band_switch_sw [expr {$east2 + 2.4}] [expr {$east2 + 3.2}]]

# A trunk lands on its band switch plate only while the columns are narrow, so both are bridged.
set bridge [expr {$xbandsw_cw - 1.0}]
hwire m4 $trunk2p [expr {[dict get $bs cp top_x1] + 0.5}] [dict get $bs cp y] $bridge
hwire m4 [expr {[dict get $bs cn top_x2] - 0.5}] $trunk2n [dict get $bs cn y] $bridge

set cf2 [mim xvar2_cf $x2 [expr {[dict get $bs bottom] - 1.5 - ($xvar2_cf + 0.4) / 2.0}] $xvar2_cf $xvar2_cf 1]
set bridge [expr {$xvar2_cf - 1.0}]
hwire m4 $trunk2p [expr {[dict get $cf2 top_x1] + 0.5}] [dict get $cf2 y] $bridge
hwire m4 [expr {[dict get $cf2 strip] - 0.26}] $trunk2n [dict get $cf2 y] $bridge

# pair, A is mn (t2n, gate g2n joined right in m2) and B is mp (t2p, gate g2p joined left in m3)
set yp2 [expr {[dict get $cf2 bottom] - 1.5 - 3.3}]
set p2 [pair xpair2 $x2 $yp2 $xpair2_w $xpair2_count]
set left2 [expr {[dict get $p2 left] - 1.6}]
set right2 [expr {[dict get $p2 right] + 1.6}]
vwire m3 $left2 [dict get $p2 gb_bottom] [dict get $p2 gb_top] 0.4
vwire m2 $right2 [dict get $p2 ga_bottom] [dict get $p2 ga_top] 0.4
hwire m2 [expr {[dict get $p2 left] - 0.85}] [dict get $p2 left] [dict get $p2 db] [dict get $p2 strap]
via [expr {[dict get $p2 left] - 0.6}] [dict get $p2 db] 2 4
hwire m4 $trunk2p [expr {[dict get $p2 left] - 0.6}] [dict get $p2 db] 0.8
hwire m2 [dict get $p2 right] [expr {[dict get $p2 right] + 0.85}] [dict get $p2 da] [dict get $p2 strap]
via [expr {[dict get $p2 right] + 0.6}] [dict get $p2 da] 2 4
hwire m4 [expr {[dict get $p2 right] + 0.6}] $trunk2n [dict get $p2 da] 0.8
via $x2 [dict get $p2 s] 2 4

# tails side by side, drains and sources strapped together
set yt2 [expr {$yp2 - 3.2 - 1.5 - [ring_dy $vco_tail_w] - 0.35}]
set t2 [tail xtail2 $x2 $yt2 $xtail2_count $xtail2_dummies -1]
set t2b [tail xtail2b $x2b $yt2 $xtail2b_count $xtail2b_dummies 1]
via $x2 [dict get $t2 s] 2 4
hwire m2 [dict get $t2 s_right] [dict get $t2b s_left] [dict get $t2 s] [dict get $t2 strap]
vwire m4 $x2 [dict get $t2 s] [dict get $p2 s] 0.8

# gate nodes leave below the tails
set yg [expr {[dict get $t2 bottom] - 1.0}]
vwire m3 $left2 $yg [dict get $p2 gb_bottom] 0.4
via $left2 $yg 2 3
via $right2 [dict get $p2 ga_bottom] 2 3
vwire m3 $right2 $yg [dict get $p2 ga_bottom] 0.4
via $right2 $yg 2 3
set reach [expr {3.5 * 0.83}]
set seg [segment $Xrg2p 8]
set rg2p [resistor xrg2p [expr {$left2 + $reach}] [expr {$yg - 1.5 - $seg / 2.0 + 1.08}] $Xrg2p 8 -1]
set rg2n [resistor xrg2n [expr {$right2 - $reach}] [expr {$yg - 1.5 - $seg / 2.0 + 1.08}] $Xrg2n 8 -1]
foreach r [list $rg2p $rg2n] near [list x1 x2] {
    via [dict get $r $near] [dict get $r y] 1 2
    vwire m2 [dict get $r $near] [dict get $r y] $yg 0.3
}

# switch sources down to the channel, from the ring under each switch
set vss2 [expr {[lindex [dict get $t2 vss_xs] 2] - 2 * [dict get $t2 switch_pitch]}]
set sw2 [dict get $t2 switch]
set sw2b [dict get $t2b switch]
hwire m2 [dict get $sw2 vss_right] [dict get $sw2b vss_left] [dict get $sw2 vss] [dict get $sw2 strap]

# couplers, two between the cores and two right of core 2
# ccp and ccn are centred on the gate line
proc coupler_top {cx cy} { return [expr {min(-1.5, $::yg + $cx + 3.4 + ($cy + 0.4) / 2.0)}] }
set couplep [coupler xcouplep $couplep_x -1.5 $xcouplep_cx $xcouplep_cy 1]
set ccp [coupler xccp $ccp_x [coupler_top $xccp_cx $xccp_cy] $xccp_cx $xccp_cy 1]
set couplen_half [expr {(max($xcouplen_cx, $xcouplen_cy) + 1.86) / 2.0}]
set ccn_half [expr {(max($xccn_cx, $xccn_cy) + 1.86) / 2.0}]
set couplen_x [expr {$east2 + 10.0 + $couplen_half}]
set ccn_x [expr {$couplen_x + $couplen_half + 8.4 + $ccn_half}]
set couplen [coupler xcouplen $couplen_x -1.5 $xcouplen_cx $xcouplen_cy -1]
set ccn [coupler xccn $ccn_x [coupler_top $xccn_cx $xccn_cy] $xccn_cx $xccn_cy -1]

hwire m2 [expr {[lindex [dict get $ccp g] 0] - 0.2}] $left2 $yg 0.4
hwire m2 $right2 [expr {[lindex [dict get $ccn g] 0] + 0.2}] $yg 0.4
# Small couplers end above the gate line, so each Cy contact strip is carried down to it in m3.
foreach c [list $ccp $couplep $couplen $ccn] {
    lassign [dict get $c g] xg yc
    via $xg $yg 2 3
    vwire m3 $xg $yg $yc 0.4
}

# tank drives, ccp's from the p trunk beside it and the others across on m5
set cx [dict get $ccp cx]
hwire m4 $trunk1p [expr {[dict get $cx top_x1] + 0.5}] [dict get $cx y] [expr {$xccp_cx - 1.0}]
proc crossing {trunk cap y} {
    set x [dict get $cap x]
    via $trunk $y 4 5
    via $x $y 4 5
    set step [expr {$x > $trunk ? 0.8 : -0.8}]
    hwire m5 [expr {$trunk - $step}] [expr {$x + $step}] $y 1.6
}
crossing $trunk2n [dict get $couplep cx] -5.5
crossing $trunk2p [dict get $couplen cx] -10.0
set ccn_cross [expr {min([dict get $ccn cx y], -13.5)}]
crossing $trunk1n [dict get $ccn cx] $ccn_cross
# Core 1's halves are balanced by a twin of t1n's crossing on t1p, 8 um below it over the
# same span and open short of ccn's plate, so that both tank 1 nodes carry the same run over
# the same ground and plates. The 8 um gap holds the twin's share of the capacitance between
# t1p and t1n to about 6 fF (20.9 fF in all), because capacitance between the two nodes loads
# tank 1 twice as hard as the same capacitance from each node to ground.
set ccn_twin [expr {$ccn_cross - 8.0}]
via $trunk1p $ccn_twin 4 5
hwire m5 [expr {$trunk1n - 0.8}] [expr {[dict get $ccn cx left] - 1.0}] $ccn_twin 1.6

# trunks down to the lowest tank connection, both to the twin's depth
vwire m4 $trunk1p [expr {$ccn_twin - 1.5}] 0 $trunk_width
vwire m4 $trunk1n [expr {$ccn_twin - 1.5}] 0 $trunk_width
vwire m4 $trunk2p [expr {[dict get $p2 db] - 0.5}] 0 $trunk_width
vwire m4 $trunk2n [expr {[dict get $p2 da] - 0.5}] 0 $trunk_width


# BIAS, left of core 1

set bank_caps [lrange $vco_bias_caps 0 2]
set band_caps [lrange $vco_bias_caps 3 end]
set bank_w [lindex [lindex $bank_caps 0] 2]
# the bank keeps 3 um from t1n's trunk, so that its vss plate adds under 2 fF more to t1n than t1p's
# side gives t1p (21.0 against 19.3 fF to vss in the merged extraction)
set bank_right [expr {min($trunk1n - $trunk_half - 3.0, $x1 - $core1_left - 1.0)}]
set bank_left [expr {$bank_right - $bank_w - 1.86}]
set riser_nets {vbh vbl vtune vbn vsw vdd iref}
# risers clear both the bank and the varactor plates above it
set riser_x [expr {min($bank_left - 2.0, [dict get $v1 left] - 0.8)}]
set risers [dict create vss $riser_x]
set k 0
foreach net $riser_nets {
    dict set risers $net [expr {$riser_x - 1.2 - $k * 1.0}]
    incr k
}
set b [bias $bank_left $bank_right -1.5 $bank_caps $vco_bias_ladder $vco_bias_rf $risers]

# var lines to their risers
set x0 [dict get $v1 left]
foreach y [dict get $lines vtune] {
    hwire m2 [dict get $risers vtune] $x0 $y 0.5
    via [dict get $risers vtune] $y 2 3
}
foreach net {vbh vbl} {
    set y [dict get $lines $net]
    hwire m2 [dict get $risers $net] $x0 $y 0.5
    via [dict get $risers $net] $y 2 3
}

# CHANNEL
# one m2 line a net, vss widest and lowest, taps on m3

set bottoms [list [dict get $b bottom] [dict get $couplep cy bottom] [dict get $couplen cy bottom] \
    [dict get $ccp cy bottom] [dict get $ccn cy bottom] [dict get $ct1 bottom] \
    [expr {[dict get $rg2p y] - 2 * [dict get $rg2p half_height]}]]
set ych [expr {[tcl::mathfunc::min {*}$bottoms] - 2.0}]
set channel_nets {hb_off run_n run hb_on lb_off lb_on vdd vsw vbn vbf iref vtune}
set channel [dict create]
set k 0
foreach net $channel_nets {
    dict set channel $net [expr {$ych - $k * 1.0}]
    incr k
}
dict set channel vss [expr {$ych - $k * 1.0 - 0.5}]
set xleft [expr {[dict get $risers iref] - 1.0}]
set xright [expr {[dict get $ccn cx right] + 2.5}]
foreach net $channel_nets {
    hwire m2 $xleft $xright [dict get $channel $net] 0.5
}
hwire m2 $xleft $xright [dict get $channel vss] 1.5

proc tap {x y net {from 2}} {
    set line [dict get $::channel $net]
    via $x $y $from 3
    vwire m3 $x $line $y 0.4
    via $x $line 2 3
}
foreach net {vss vtune vbn vsw vdd iref} {
    vwire m3 [dict get $risers $net] [dict get $channel $net] [lindex $line_ys end] [expr {$net eq "vss" ? 1.0 : 0.5}]
    via [dict get $risers $net] [dict get $channel $net] 2 3
}
foreach net {vbh vbl} {
    vwire m3 [dict get $risers $net] [expr {[dict get $b bottom] + 1.0}] [lindex $line_ys end] 0.5
}
foreach {t en} [list $t1 lb_on $t2 run $t2b lb_on] {
    tap {*}[dict get $t en] $en
    tap {*}[dict get $t vb] vbf
}
foreach {c on} [list $ccp lb_on $couplep hb_on $couplen hb_on $ccn lb_on] {
    tap {*}[dict get $c on] $on
    tap {*}[dict get $c vsw] vsw
}
tap {*}[dict get $bs lb_on] lb_on
tap {*}[dict get $bs vsw] vsw
tap [dict get $rg2p x2] [dict get $rg2p y] vdd 1
tap [dict get $rg2n x1] [dict get $rg2n y] vdd 1
tap $vss2 [dict get $t2 ring_bottom] vss 1

# MIMS WITH VSS BOTTOM PLATES
# Plates abut in rows, each contact strip facing the next cap's plain side so that the
# capm edges stay 0.84 um apart. Core 2's two tail caps are the exception, their top
# plates facing 0.5 um apart and bridged to the tail node. The decoupling units fill the
# first row around the others and then rows below, their tops joined on m5.

set ybb [expr {[dict get $channel vss] - 0.75 - 1.5}]
proc row_cap {name w x side {ytop {}}} {
    if {$ytop eq ""} { set ytop $::ybb }
    return [mim $name [expr {$x + ($w + 1.86) / 2.0}] [expr {$ytop - ($w + 0.4) / 2.0}] $w $w $side]
}
set x [expr {$x2 - $vco_tail_ct - 1.86 - 0.25}]
set ct2 [row_cap xtail2_ct $vco_tail_ct $x -1]
set ct2b [row_cap xtail2b_ct $vco_tail_ct [expr {$x2 + 0.25}] 1]
rect m3 [dict get $ct2 right] [dict get $ct2 bottom] [dict get $ct2b left] [dict get $ct2 top]
rect m4 [expr {[dict get $ct2 top_x2] - 0.5}] [dict get $ct2 top_y1] [expr {[dict get $ct2b top_x1] + 0.5}] [dict get $ct2 top_y2]
set x [dict get $ct2b right]
set extras {}
foreach cap $band_caps {
    lassign $cap name net w
    lappend extras [list [row_cap xbias_$name $w $x 1] $net]
    set x [expr {$x + $w + 1.86}]
}
set x_end $x

# decoupling units, the first row around the others, then the tail bias filter's units
set units {}
for {set k 1} {$k <= [llength $Xcvt]} {incr k} { lappend units [list xcvt$k vtune] }
for {set k 1} {$k <= $Xcvbf} {incr k} { lappend units [list xbias_cvbf$k vbf] }
set cvt_w [tcl::mathfunc::max {*}$Xcvt]
set cvt_pitch [expr {$cvt_w + 1.86}]
set bound_left [expr {$xleft + 1.0}]
set bound_right [expr {$xright - 1.0}]
set first_row {}
set rows {}
set k 0
for {set x [expr {[dict get $ct2 left] - $cvt_pitch}]} {$x >= $bound_left && $k < [llength $units]} {set x [expr {$x - $cvt_pitch}]} {
    lassign [lindex $units $k] name net
    lappend first_row [list [row_cap $name $cvt_w $x -1] $net]
    incr k
}
for {set x $x_end} {$x + $cvt_pitch <= $bound_right && $k < [llength $units]} {set x [expr {$x + $cvt_pitch}]} {
    lassign [lindex $units $k] name net
    lappend first_row [list [row_cap $name $cvt_w $x 1] $net]
    incr k
}
lappend rows $first_row
set ytop [expr {$ybb - $cvt_w - 0.4 - 1.2}]
while {$k < [llength $units]} {
    set row {}
    for {set x $bound_left} {$x + $cvt_pitch <= $bound_right && $k < [llength $units]} {set x [expr {$x + $cvt_pitch}]} {
        lassign [lindex $units $k] name net
        lappend row [list [row_cap $name $cvt_w $x -1 $ytop] $net]
        incr k
    }
    rect m3 [dict get [lindex $row 0 0] left] [expr {$ytop - 0.01}] [dict get [lindex $row end 0] right] [expr {$ytop + 1.2}]
    lappend rows $row
    set ytop [expr {$ytop - $cvt_w - 0.4 - 1.2}]
}
set rows_bottom [expr {$ytop + 1.2}]

# tail nodes down on m4, the rest up to the channel
vwire m4 $x2 [dict get $ct2 top_y2] [dict get $t2 s] 0.8
foreach item $extras {
    lassign $item cap net
    set xc [expr {([dict get $cap top_x1] + [dict get $cap top_x2]) / 2.0}]
    set line [dict get $channel $net]
    via $xc $line 2 4
    vwire m4 $xc [expr {[dict get $cap top_y2] - 0.5}] $line 0.5
}

# decoupling tops on m5, vtune down from its riser on the left, vbf from the channel's right end
set xv [dict get $risers vtune]
set line [dict get $channel vtune]
box_at $xv $line 1.8 1.8
paint m4
via $xv $line 3 5
set xf [expr {$xright - 0.3}]
via $xf [dict get $channel vbf] 2 5
set ylow [dict create vtune $line vbf [dict get $channel vbf]]
foreach row $rows {
    set y [dict get [lindex $row 0 0] y]
    foreach net {vtune vbf} {
        set xs {}
        foreach item $row {
            lassign $item cap on
            if {$on eq $net} { lappend xs [expr {([dict get $cap top_x1] + [dict get $cap top_x2]) / 2.0}] }
        }
        if {![llength $xs]} { continue }
        foreach xc $xs { via $xc $y 4 5 }
        if {$net eq "vtune"} {
            hwire m5 [expr {$xv - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] $y 1.6
        } else {
            hwire m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$xf + 0.8}] $y 1.6
        }
        dict set ylow $net $y
    }
}
vwire m5 $xv [expr {[dict get $ylow vtune] - 0.8}] [expr {$line + 0.8}] 1.6
vwire m5 $xf [expr {[dict get $ylow vbf] - 0.8}] [expr {[dict get $channel vbf] + 0.8}] 1.6

# tail bias filter resistor right of the last row if it fits there, else below the rows,
# its ends up to the channel in m1 above the last row's gate capacitor strap
set seg [segment $Xrt 40]
set rt_half [expr {19.5 * 0.83 + 1.0}]
set last [lindex $rows end end 0]
set xr [expr {$bound_right - $rt_half}]
if {$xr - $rt_half >= [dict get $last right] + 1.5} {
    set yr_end [expr {[dict get $last y] + $Xcmos_w / 2.0 - 0.5}]
} else {
    set xr [expr {$xright - 30.0}]
    set yr_end [expr {$rows_bottom - 1.5}]
}
set rt [resistor xbias_rt $xr [expr {$yr_end - $seg / 2.0 + 1.08}] $Xrt 40 -1]
foreach end {x1 x2} net {iref vbf} {
    set xe [dict get $rt $end]
    vwire m1 $xe [dict get $rt y] [dict get $channel $net] 0.3
    via $xe [dict get $channel $net] 1 2
}

# gate capacitor rows under the lower MIM rows, sources and drains out left to the vss plates,
# gates across in m2 to the filter resistor's vbf end
set xcap [expr {$bound_left + 2.0 + $Xcmos_nf * [pitch $Xcmos_l] / 2.0}]
set xg_vbf [dict get $rt x2]
set nets {}
for {set c 0} {$c <= $Xcmos_nf} {incr c} { lappend nets vss }
set k 0
foreach row [lrange $rows 1 $Xcmos_rows] {
    set yrow [dict get [lindex $row 0 0] y]
    set m [mos xbias_cmos[incr k] $xcap $yrow $Xcmos_w $Xcmos_l $Xcmos_nf $nets {vss} right]
    set xv2 [expr {$bound_left - 0.5}]
    hwire m2 [expr {$xv2 - 0.25}] [dict get $m vss_left] [dict get $m vss] [dict get $m strap]
    via $xv2 [dict get $m vss] 2 3
    rect m3 [expr {$xv2 - 0.25}] [expr {[dict get $m vss] - 0.3}] [expr {$bound_left + 0.5}] [expr {[dict get $m vss] + 0.3}]
    via [dict get $m spine] [dict get $m gate_top] 1 2
    hwire m2 [dict get $m spine] $xg_vbf [dict get $m gate_top] 0.4
    via $xg_vbf [dict get $m gate_top] 1 2
}

# bottom plates of the first row up to the vss line beside each strip
set strips {}
foreach cap [concat [lmap item [lindex $rows 0] {lindex $item 0}] [list $ct2 $ct2b] [lmap item $extras {lindex $item 0}]] {
    set xt [expr {[dict get $cap strip] + ([dict get $cap strip] < [dict get $cap x] ? 1.2 : -1.2)}]
    vwire m3 $xt [dict get $channel vss] [dict get $cap top] 0.6
    via $xt [dict get $channel vss] 2 3
    lappend strips $xt
}

# core 1's tail cap down to the vss line, clear of the strips below
foreach offset {3.0 6.0 -3.0 9.0 12.0} {
    set tab [expr {[dict get $ct1 x] + $offset}]
    if {[tcl::mathfunc::min {*}[lmap xt $strips {expr {abs($xt - $tab)}}]] >= 2.0} { break }
}
vwire m3 $tab [dict get $channel vss] [dict get $ct1 bottom] 1.0
via $tab [dict get $channel vss] 2 3

# PORTS

foreach net {vdd vss vtune vbn} {
    pin $net m3 [dict get $risers $net] [dict get $channel $net]
}
pin iref m3 [dict get $risers iref] [expr {[dict get $b bottom] + 1.0}]
foreach net {run run_n lb_on lb_off hb_on hb_off} {
    pin $net m2 [expr {$xleft + 0.5}] [dict get $channel $net]
}
set top [expr {[dict get $v1 height] - 1.0}]
pin t1p m4 $trunk1p $top
pin t1n m4 $trunk1n $top
set top [expr {[dict get $v2 height] - 1.0}]
pin t2p m4 $trunk2p $top
pin t2n m4 $trunk2n $top

# OUTPUT

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
select top cell
gds write [file join $out vco_core.gds]
quit -noprompt
