# trim DAC: two columns of units on either side of a channel of bit tracks,
# with the steering pairs above them. A unit is a row of four W=1u L=36u
# sub-units in series, joined on Metal1 across a channel of inner-node tracks;
# the stage-2 copy is rows of the same sub-units about the centre row. Uses
# lib.tcl. Metal2 runs horizontal in the array, Metal3 vertical and Metal4
# horizontal. Vias are painted last so that no later metal paints over them.

namespace eval dac {
    variable pitch 1.8
    variable tapgap 2.0
    # outer strip of a left unit; strip to strip across a sub-unit and
    # across a junction channel (5.6 um of gap for eight tracks)
    variable outer 5.81
    variable across 36.38
    variable gap 5.9
    variable vias {}
    variable rowy
    variable taps {}
}

proc dac::via {layer x y {w 0.2} {h 0.2}} {
    variable vias
    lappend vias [list $layer $x $y $w $h]
}

# left-column positions u, mirrored about the centre for the right column
proc dac::x {col u} {
    variable width
    return [expr {$col == 0 ? $u : $width - $u}]
}

proc dac::rect {layer col u1 y1 u2 y2} {
    set a [x $col $u1]
    set b [x $col $u2]
    r $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc dac::cut {layer col u y {w 0.2} {h 0.2}} {
    via $layer [x $col $u] $y $w $h
}

# sub-unit i centre, and the two strips of junction j (1 to 3)
proc dac::centre {i} {
    variable outer
    variable across
    variable gap
    return [expr {$outer + $across / 2.0 + $i * ($across + $gap)}]
}

proc dac::junction {j} {
    variable across
    variable gap
    set a [expr {[centre [expr {$j - 1}]] + $across / 2.0}]
    return [list $a [expr {$a + $gap}]]
}

# track slot s of junction j: bit k's inner node takes slot k - 1, the copy
# slot 7, which stands 1.2 um clear of slot 6 (0.4 um gave s2 5 fF to each
# neighbour)
proc dac::slot {j s} {
    set a [lindex [junction $j] 0]
    return [expr {$s == 7 ? $a + 5.85 : $a + 0.2 + 0.7 * $s}]
}

proc dac::inner {} {
    variable across
    return [expr {[centre 3] + $across / 2.0}]
}

# channel track k: bits 0 to 7, 8 the half cell, 9 the copy's vdd
proc dac::track_x {k} {
    return [expr {[inner] + 0.85 + 0.7 * $k}]
}

# Rows from the bottom: a dummy row, bit rows 0 to 62, four copy rows, bit
# row 63, the centre row 64 with the half cell, bit row 65, four copy rows,
# bit rows 66 to 128 and a dummy row. An n-tap row follows each row named in
# after, point-symmetric about the centre, so that no P+ lies farther than
# 20 um from an nwell tie (LU.a); two of them bound the copy rows, whose vdd
# tracks end on them.
proc dac::rows {} {
    variable pitch
    variable tapgap
    variable rowy
    variable taps
    set order [list b-1]
    for {set r 0} {$r < 63} {incr r} {lappend order b$r}
    lappend order c0 c1 c2 c3 b63 b64 b65 c4 c5 c6 c7
    for {set r 66} {$r <= 129} {incr r} {lappend order b$r}
    set after {b4 b21 b38 b55 b62 c7 b72 b89 b106 b123}
    set y 5.4
    set taps {}
    array unset rowy
    foreach key $order {
        set rowy($key) $y
        set y [expr {$y + $pitch}]
        if {$key in $after} {
            lappend taps [expr {$y - $pitch / 2.0 + $tapgap / 2.0}]
            set y [expr {$y + $tapgap}]
        }
    }
    return $order
}

proc dac::row_y {key} {
    variable rowy
    return $rowy($key)
}

# common centroid: place (col, row) and its point image (1-col, 128-row)
# form a pair; pair slot s takes bit 7 - (trailing ones of s), so bit 7 takes
# every other slot, bit 6 every fourth and so on; slot 127 is shared by bit 0
# and the one spare unit (a dummy) beside the centre row, which holds the
# half cell
proc dac::placement {} {
    set mid 64
    set role [dict create]
    dict set role [list 0 $mid] h1
    dict set role [list 1 $mid] h2
    for {set s 0} {$s < $mid * 2} {incr s} {
        set r [expr {$s / 2}]
        set sub [expr {($s + $r) % 2}]
        set t 0
        while {($s >> $t) & 1} {incr t}
        set bit [expr {7 - $t}]
        set here [list $sub $r]
        set image [list [expr {1 - $sub}] [expr {128 - $r}]]
        if {$bit == 0} {
            dict set role $here 0
            dict set role $image dummy
        } else {
            dict set role $here $bit
            dict set role $image $bit
        }
    }
    return $role
}

# a strip's Metal1 and Metal2 with its via1, as the generator draws them
proc dac::strip {col u y} {
    rect metal1 $col [expr {$u - 0.15}] [expr {$y - 0.525}] [expr {$u + 0.15}] [expr {$y + 0.335}]
    rect metal2 $col [expr {$u - 0.1}] [expr {$y - 0.565}] [expr {$u + 0.1}] [expr {$y + 0.375}]
    cut via1 $col $u [expr {$y - 0.095}] 0.2 0.85
}

# junction tap: a pad on the Metal1 joint up to a track
proc dac::pad {col u y} {
    rect metal2 $col [expr {$u - 0.15}] [expr {$y - 0.5}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    cut via1 $col $u [expr {$y - 0.3}]
    cut via2 $col $u [expr {$y + 0.05}]
}

# one unit: col 0 (left, outer end at -x) or 1 (right); what is a bit,
# h1, h2 (the half cell's two units), copy or dummy
proc dac::unit {cell col y what} {
    variable outer
    variable across
    set ui [inner]

    # sub-units, their joints and the gate line
    foreach i {0 1 2 3} {put $cell [x $col [centre $i]] $y}
    foreach j {1 2 3} {
        lassign [junction $j] a b
        rect metal1 $col [expr {$a - 0.15}] [expr {$y - 0.525}] [expr {$b + 0.15}] [expr {$y + 0.335}]
    }
    rect metal2 $col [expr {[centre 0] - 17.89}] [expr {$y + 0.48}] [expr {[centre 3] + 17.89}] [expr {$y + 0.77}]

    # source to the vdd rail
    if {$what ne "h2"} {
        rect metal1 $col 3.5 [expr {$y - 0.525}] [expr {$outer + 0.15}] [expr {$y + 0.335}]
    }

    # dummy: every strip joined to the gate line
    if {$what eq "dummy"} {
        foreach i {0 1 2 3} {
            set c [centre $i]
            foreach side {-1 1} {
                set u [expr {$c + $side * $across / 2.0}]
                strip $col $u $y
                rect metal2 $col [expr {$c + $side * 17.85}] [expr {$y + 0.2}] [expr {$u + $side * 0.1}] [expr {$y + 0.77}]
            }
        }
        return
    }

    # gate to the vbt line
    cut via2 $col 6.8 [expr {$y + 0.625}]

    # inner nodes: bit k's on its own tracks, the copy's alternately s2 and vdd
    if {[string is integer $what] && $what > 0} {
        foreach j {1 2 3} {pad $col [slot $j [expr {$what - 1}]] $y}
    }
    if {$what eq "copy"} {
        foreach j {1 2 3} {pad $col [slot $j 7] $y}
    }

    # inner end to its channel track; left ends low, right ends high in the strip
    if {[string is integer $what] || $what eq "copy"} {
        set tx [track_x [expr {$what eq "copy" ? 9 : $what}]]
        strip $col $ui $y
        if {$col == 0} {
            r metal2 [expr {$ui - 0.1}] [expr {$y - 0.545}] [expr {$tx + 0.15}] [expr {$y - 0.305}]
            via via2 $tx [expr {$y - 0.425}]
        } else {
            set xi [x 1 $ui]
            r metal2 [expr {$tx - 0.15}] [expr {$y + 0.115}] [expr {$xi + 0.1}] [expr {$y + 0.355}]
            via via2 $tx [expr {$y + 0.235}]
        }
    }

    # half cell: the inner ends are joined across the channel, the far end
    # of the second unit goes to the nh track on Metal4
    if {$what in {h1 h2}} {strip $col $ui $y}
    if {$what eq "h2"} {
        set tx [track_x 8]
        set xo [x 1 $outer]
        strip 1 $outer $y
        via via2 $xo [expr {$y - 0.1}]
        r metal3 [expr {$xo - 0.19}] [expr {$y - 0.25}] [expr {$xo + 0.76}] [expr {$y + 0.05}]
        via via3 [expr {$xo + 0.56}] [expr {$y - 0.1}]
        r metal4 [expr {$tx - 0.2}] [expr {$y - 0.25}] [expr {$xo + 0.76}] [expr {$y + 0.05}]
        via via3 $tx [expr {$y - 0.1}]
    }
}

# a copy track's ends on an n-tap row's Metal1
proc dac::tapdrop {x y} {
    r metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    via via1 $x $y
    via via2 $x [expr {$y + 0.3}]
}

proc trimdac {} {
    set dac::width [expr {2 * [dac::inner] + 8.0}]
    set width $dac::width
    set dac::vias {}
    set order [dac::rows]
    set centre [expr {$width / 2.0}]
    set xunit [expr {[dac::centre 0] / 2.0 + [dac::centre 3] / 2.0}]

    set unit [dev sg13_hv_pmos w 1 l 36 topc 1 botc 0 viasrc 0 viadrn 0]
    set switch [dev sg13_hv_pmos w 0.5 l 0.5 topc 1 botc 0]

    # unit array: bit rows, the copy rows about the centre row, a dummy row
    # below and above
    set role [dac::placement]
    set ymid [dac::row_y b64]
    foreach key $order {
        set y [dac::row_y $key]
        foreach col {0 1} {
            if {[string index $key 0] eq "c"} {
                set what copy
            } elseif {$key in {b-1 b129}} {
                set what dummy
            } else {
                set what [dict get $role [list $col [string range $key 1 end]]]
            }
            dac::unit $unit $col $y $what
            if {$what eq "dummy"} continue
            if {$what in {h1 h2}} {set what h}
            set xc [dac::x $col $xunit]
            dict lappend sums $what [list [expr {$xc - $centre}] [expr {$y - $ymid}]]
        }
    }
    foreach what {0 1 2 3 4 5 6 7 h copy} {
        set n 0; set sx 0.0; set sy 0.0
        foreach p [dict get $sums $what] {
            incr n
            set sx [expr {$sx + [lindex $p 0]}]
            set sy [expr {$sy + [lindex $p 1]}]
        }
        puts [format "centroid bit %s %.3f %.3f (%d units)" $what [expr {$sx / $n}] [expr {$sy / $n}] $n]
    }

    # half cell: the two units' inner ends joined across the channel
    set ui [dac::inner]
    r metal2 [expr {$ui - 0.1}] [expr {$ymid - 0.3}] [expr {$width - $ui + 0.1}] [expr {$ymid + 0.1}]

    # top region levels
    set ytop [dac::row_y b129]
    set yfan [expr {$ytop + 2.1}]
    # la and lb buses 2 um apart: their coupling adds to lb's capacitance,
    # and tau1 grows with it
    set yla [expr {$yfan + 7.4}]
    set ylb [expr {$yla + 2.0}]
    set ysw [expr {$ytop + 12.1}]
    set yvdd [expr {$ysw + 3.2}]
    set yntap [expr {$ysw + 4.5}]
    set ywell [expr {$ysw + 5.5}]
    set height [expr {$ysw + 6.87}]
    set ybot [expr {[dac::row_y b0] - 0.6}]
    set yend [expr {[dac::row_y b128] + 0.6}]

    # bit tracks up the channel
    for {set k 0} {$k <= 8} {incr k} {
        set tx [dac::track_x $k]
        set y0 [expr {$k == 8 ? $ymid - 0.4 : $ybot}]
        r metal3 [expr {$tx - 0.15}] $y0 [expr {$tx + 0.15}] [expr {$yfan + 0.8 * $k + 0.2}]
    }

    # inner-node tracks of bits 1 to 7, the two columns' joined on Metal4
    # below the copy rows
    set n 0
    for {set k 1} {$k <= 7} {incr k} {
        foreach j {1 2 3} {
            set u [dac::slot $j [expr {$k - 1}]]
            set yj [expr {[dac::row_y b[expr {$n + 1}]] + 0.9}]
            foreach col {0 1} {
                set xt [dac::x $col $u]
                r metal3 [expr {$xt - 0.15}] $ybot [expr {$xt + 0.15}] $yend
                dac::via via3 $xt $yj
            }
            r metal4 [expr {$u - 0.2}] [expr {$yj - 0.15}] [expr {$width - $u + 0.2}] [expr {$yj + 0.15}]
            incr n
        }
    }

    # copy rows: s2 tracks in the first and third junction channels, joined
    # on Metal4; the riser to the top edge runs over the inner sub-unit of
    # the left column, away from the inner-node tracks (beside one it took
    # 18 fF); vdd tracks in the second channel and the centre one, each
    # between the two n-tap rows that bound the copy rows
    set yc0 [expr {[dac::row_y c0] - 0.6}]
    set yc1 [expr {[dac::row_y c7] + 0.6}]
    set ys2 [expr {[dac::row_y c1] + 0.9}]
    foreach j {1 3} {
        foreach col {0 1} {
            set xt [dac::x $col [dac::slot $j 7]]
            r metal3 [expr {$xt - 0.15}] $yc0 [expr {$xt + 0.15}] $yc1
            dac::via via3 $xt $ys2
        }
    }
    set u [dac::slot 1 7]
    r metal4 [expr {$u - 0.2}] [expr {$ys2 - 0.15}] [expr {$width - $u + 0.2}] [expr {$ys2 + 0.15}]
    set xs2 [expr {[dac::centre 3] - 2.0}]
    r metal3 [expr {$xs2 - 0.15}] [expr {$ys2 - 0.2}] [expr {$xs2 + 0.15}] $height
    dac::via via3 $xs2 $ys2
    r metal3 [expr {$xs2 - 0.25}] [expr {$height - 1.0}] [expr {$xs2 + 0.25}] $height
    set ports [dict create]
    dict set ports s2 [list metal3 [expr {$xs2 - 0.25}] [expr {$height - 1.0}] [expr {$xs2 + 0.25}] $height]
    set tlo [lindex $dac::taps 4]
    set thi [lindex $dac::taps 5]
    foreach xt [list [dac::x 0 [dac::slot 2 7]] [dac::x 1 [dac::slot 2 7]] [dac::track_x 9]] {
        r metal3 [expr {$xt - 0.15}] [expr {$tlo + 0.1}] [expr {$xt + 0.15}] [expr {$thi + 0.5}]
        dac::tapdrop $xt $tlo
        dac::tapdrop $xt $thi
    }

    # steering pairs: A (gate tk, to la) left of B (gate tkb, to lb), sharing nk
    set names {0 1 2 3 4 5 6 7 h}
    for {set k 0} {$k <= 8} {incr k} {
        if {$k < 4} {
            set x [expr {$centre - 6 - 4 * (3 - $k)}]
        } else {
            set x [expr {$centre + 6 + 4 * ($k - 4)}]
        }
        set xa [expr {$x - 1.2}]
        set xb [expr {$x + 1.2}]
        put $switch $xa $ysw
        put $switch $xb $ysw

        # nk: bridge, stub down to its fan-out row, row to the track
        set yk [expr {$yfan + 0.8 * $k}]
        set tx [dac::track_x $k]
        r metal2 [expr {$x - 0.86}] [expr {$ysw - 0.315}] [expr {$x + 0.86}] [expr {$ysw - 0.075}]
        dac::via via2 $x [expr {$ysw - 0.195}]
        r metal3 [expr {$x - 0.1}] [expr {$yk - 0.15}] [expr {$x + 0.1}] [expr {$ysw - 0.045}]
        dac::via via3 $x $yk
        r metal4 [expr {min($x, $tx) - 0.2}] [expr {$yk - 0.15}] [expr {max($x, $tx) + 0.2}] [expr {$yk + 0.15}]
        dac::via via3 $tx $yk

        # outer strips down to the la and lb buses; strips and gate pads are
        # grown to Metal2's minimum area
        foreach {sx ybus} [list [expr {$x - 1.64}] $yla [expr {$x + 1.64}] $ylb] {
            r metal2 [expr {$sx - 0.1}] [expr {$ysw - 0.715}] [expr {$sx + 0.1}] [expr {$ysw + 0.125}]
            dac::via via2 $sx [expr {$ysw - 0.095}]
            r metal3 [expr {$sx - 0.1}] [expr {$ybus - 0.15}] [expr {$sx + 0.1}] [expr {$ysw + 0.06}]
            dac::via via3 $sx $ybus
        }

        # gates up to the top edge
        set name [lindex $names $k]
        foreach {gx port} [list $xa t$name $xb t${name}b] {
            r metal2 [expr {$gx - 0.14}] [expr {$ysw + 0.23}] [expr {$gx + 0.14}] [expr {$ysw + 0.75}]
            dac::via via2 $gx [expr {$ysw + 0.375}]
            r metal3 [expr {$gx - 0.1}] [expr {$ysw + 0.23}] [expr {$gx + 0.1}] $height
            dict set ports $port [list metal3 [expr {$gx - 0.25}] [expr {$height - 1.0}] [expr {$gx + 0.25}] $height]
        }
        if {$k == 0} {set xfirst $x}
        if {$k == 8} {set xlast $x}
    }

    # la and lb buses and their risers
    set xla [expr {$xfirst - 3.14}]
    set xlb [expr {$xlast + 3.14}]
    r metal4 [expr {$xla - 0.25}] [expr {$yla - 0.15}] [expr {$xlast - 1.44}] [expr {$yla + 0.15}]
    r metal4 [expr {$xfirst + 1.44}] [expr {$ylb - 0.15}] [expr {$xlb + 0.25}] [expr {$ylb + 0.15}]
    foreach {name xr0 yb} [list la $xla $yla lb $xlb $ylb] {
        r metal3 [expr {$xr0 - 0.25}] [expr {$yb - 0.2}] [expr {$xr0 + 0.25}] $height
        dac::via via3 $xr0 $yb
        dict set ports $name [list metal3 [expr {$xr0 - 0.25}] [expr {$height - 1.0}] [expr {$xr0 + 0.25}] $height]
    }

    # vbt lines over the units' outer ends, joined by a bus below the array
    # so that no vbt wiring crosses the la and lb risers
    set xv0 6.8
    set xv1 [expr {$width - 6.8}]
    set yv0 [expr {[dac::row_y b-1] - 0.5}]
    set yvbt [expr {$yv0 + 0.2}]
    r metal3 [expr {$xv0 - 0.15}] $yv0 [expr {$xv0 + 0.15}] $height
    r metal3 [expr {$xv0 - 0.25}] [expr {$height - 1.0}] [expr {$xv0 + 0.25}] $height
    r metal3 [expr {$xv1 - 0.15}] $yv0 [expr {$xv1 + 0.15}] [expr {$ytop + 0.5}]
    r metal4 [expr {$xv0 - 0.2}] [expr {$yvbt - 0.15}] [expr {$xv1 + 0.2}] [expr {$yvbt + 0.15}]
    dac::via via3 $xv0 $yvbt
    dac::via via3 $xv1 $yvbt
    dict set ports vbt [list metal3 [expr {$xv0 - 0.25}] [expr {$height - 1.0}] [expr {$xv0 + 0.25}] $height]

    # vdd: n-tap ring, rails on Metal2 and Metal3 over its sides, a bus on Metal4
    set t0 3.35
    set t1 3.65
    set w0 [expr {$width - 3.65}]
    set w1 [expr {$width - 3.35}]
    r nwell 2.0 2.0 [expr {$width - 2.0}] $ywell
    tap n $t0 $t0 $t1 [expr {$yntap + 0.3}]
    tap n $w0 $t0 $w1 [expr {$yntap + 0.3}]
    tap n $t0 $t0 $w1 $t1
    tap n $t0 $yntap $w1 [expr {$yntap + 0.3}]
    foreach y $dac::taps {
        tap n $t0 [expr {$y - 0.15}] $w1 [expr {$y + 0.15}]
    }
    foreach xx [list 3.5 [expr {$width - 3.5}]] {
        r metal2 [expr {$xx - 0.5}] 3.0 [expr {$xx + 0.5}] [expr {$yntap + 0.3}]
        r metal3 [expr {$xx - 0.5}] 3.0 [expr {$xx + 0.5}] $height
        foreach key $order {
            set y [dac::row_y $key]
            dac::via via1 $xx $y
            dac::via via2 $xx [expr {$y + 0.9}]
        }
        dac::via via1 $xx [expr {$yntap + 0.15}]
        dac::via via3 $xx $yvdd
    }
    r metal4 3.0 [expr {$yvdd - 0.15}] [expr {$width - 3.0}] [expr {$yvdd + 0.15}]
    dict set ports vdd [list metal3 3.0 [expr {$height - 1.0}] 4.0 $height]

    # vss: p-tap ring round the block
    set h0 [expr {$height - 0.37}]
    set h1 [expr {$height - 0.07}]
    tap p 0.07 0.07 0.37 $h1
    tap p [expr {$width - 0.37}] 0.07 [expr {$width - 0.07}] $h1
    tap p 0.07 0.07 [expr {$width - 0.07}] 0.37
    tap p 0.07 $h0 [expr {$width - 0.07}] $h1
    set xss [expr {$width - 10.0}]
    r metal2 [expr {$xss - 0.25}] [expr {$height - 0.95}] [expr {$xss + 0.25}] [expr {$height - 0.02}]
    dac::via via1 $xss [expr {$height - 0.22}]
    dac::via via2 $xss [expr {$height - 0.75}]
    r metal3 [expr {$xss - 0.25}] [expr {$height - 1.0}] [expr {$xss + 0.25}] $height
    dict set ports vss [list metal3 [expr {$xss - 0.25}] [expr {$height - 1.0}] [expr {$xss + 0.25}] $height]

    foreach v $dac::vias {via {*}$v}
    puts [format "trimdac: %.2f x %.2f um" $width $height]
    return $ports
}
