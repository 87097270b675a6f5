# trim DAC: two columns of W=1u L=144u units on either side of a channel of
# bit tracks, with the steering pairs and the stage-2 copy above them. Uses
# lib.tcl. Metal2 runs horizontal in the array, Metal3 vertical and Metal4
# horizontal. Vias are painted last so that no later metal paints over them.

namespace eval dac {
    variable pitch 1.8
    variable xl 78.0
    variable xr 229.68
    variable width 307.68
    variable rows 129
    # n-tap rows between unit rows, point-symmetric about the centre row, so
    # that no P+ lies farther than 20 um from an nwell tie (LU.a)
    variable tapgaps {4 21 38 55 72 89 106 123}
    variable tapgap 2.0
    variable vias {}
}

proc dac::via {layer x y} {
    variable vias
    lappend vias [list $layer $x $y]
}

proc dac::row_y {r} {
    variable pitch
    variable tapgaps
    variable tapgap
    set y [expr {5.4 + ($r + 1) * $pitch}]
    foreach g $tapgaps {if {$g < $r} {set y [expr {$y + $tapgap}]}}
    return $y
}

# channel track of bit node k (8 = nh)
proc dac::track_x {k} {
    variable xl
    return [expr {$xl + 73.04 + 0.7 * $k}]
}

# common centroid: place (col, row) and its point image (1-col, 128-row)
# form a pair; pair slot s takes bit 7 - (trailing ones of s), so bit 7 takes
# every other slot, bit 6 every fourth and so on; slot 127 is shared by bit 0
# and the one spare unit (a dummy) beside the centre row, which holds the
# half cell
proc dac::placement {} {
    variable rows
    set mid [expr {($rows - 1) / 2}]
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
        set image [list [expr {1 - $sub}] [expr {$rows - 1 - $r}]]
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

# one unit: col 0 (left, outer end at -x) or 1 (right)
proc dac::unit {cell col r what} {
    variable xl
    variable xr
    set yc [row_y $r]
    if {$col == 0} {set xc $xl; set sgn -1} else {set xc $xr; set sgn 1}
    put $cell $xc $yc
    set outer [expr {$xc + $sgn * 72.19}]
    set inner [expr {$xc - $sgn * 72.19}]

    # source to the vdd rail
    if {$what ne "h2"} {
        set rail [expr {$col == 0 ? $xc - 75.0 : $xc + 75.0}]
        r metal2 [expr {min($rail, $outer - 0.1 * $sgn)}] [expr {$yc - 0.565}] \
            [expr {max($rail, $outer - 0.1 * $sgn)}] [expr {$yc + 0.375}]
    }

    # dummy: gate pad joined to both strips
    if {$what eq "dummy"} {
        foreach end [list $outer $inner] {
            set s [expr {$end > $xc ? 1 : -1}]
            set a [expr {$xc + $s * 71.85}]
            set b [expr {$xc + $s * 72.29}]
            r metal2 [expr {min($a, $b)}] [expr {$yc + 0.2}] [expr {max($a, $b)}] [expr {$yc + 0.77}]
        }
        return
    }

    # gate to the vbt line
    via via2 [expr {$xc + $sgn * 71.2}] [expr {$yc + 0.625}]

    # drain to its bit track; left drains low, right drains high in the strip
    if {[string is integer $what]} {
        set tx [track_x $what]
        if {$col == 0} {
            r metal2 [expr {$inner - 0.1}] [expr {$yc - 0.545}] [expr {$tx + 0.15}] [expr {$yc - 0.305}]
            via via2 $tx [expr {$yc - 0.425}]
        } else {
            r metal2 [expr {$tx - 0.15}] [expr {$yc + 0.115}] [expr {$inner + 0.1}] [expr {$yc + 0.355}]
            via via2 $tx [expr {$yc + 0.235}]
        }
    }

    # half cell: the far end of the second unit goes to the nh track on Metal4
    if {$what eq "h2"} {
        set tx [track_x 8]
        via via2 $outer [expr {$yc - 0.1}]
        r metal3 [expr {$outer - 0.19}] [expr {$yc - 0.25}] [expr {$outer + 0.76}] [expr {$yc + 0.05}]
        via via3 [expr {$outer + 0.56}] [expr {$yc - 0.1}]
        r metal4 [expr {$tx - 0.2}] [expr {$yc - 0.25}] [expr {$outer + 0.76}] [expr {$yc + 0.05}]
        via via3 $tx [expr {$yc - 0.1}]
    }
}

proc trimdac {} {
    set xl $dac::xl
    set xr $dac::xr
    set width $dac::width
    set rows $dac::rows
    set dac::vias {}
    set centre [expr {($xl + $xr) / 2.0}]

    set unit [dev sg13_hv_pmos w 1 l 144 topc 1 botc 0]
    set switch [dev sg13_hv_pmos w 0.5 l 0.5 topc 1 botc 0]
    set copy [dev sg13_hv_pmos w 1 l 9 nf 8 topc 1 botc 0]

    # unit array with a dummy row below and above
    set role [dac::placement]
    set mid [expr {($rows - 1) / 2}]
    set ymid [dac::row_y $mid]
    dict for {place what} $role {
        lassign $place col r
        dac::unit $unit $col $r $what
        if {$what eq "dummy"} continue
        if {$what in {h1 h2}} {set what h}
        set x [expr {$col == 0 ? $xl : $xr}]
        dict lappend sums $what [list [expr {$x - $centre}] [expr {[dac::row_y $r] - $ymid}]]
    }
    foreach col {0 1} {
        dac::unit $unit $col -1 dummy
        dac::unit $unit $col $rows dummy
    }
    foreach what {0 1 2 3 4 5 6 7 h} {
        set n 0; set sx 0.0; set sy 0.0
        foreach p [dict get $sums $what] {
            incr n
            set sx [expr {$sx + [lindex $p 0]}]
            set sy [expr {$sy + [lindex $p 1]}]
        }
        puts [format "centroid bit %s %.3f %.3f (%d units)" $what [expr {$sx / $n}] [expr {$sy / $n}] $n]
    }

    # half cell: the two units' inner ends joined across the channel
    r metal2 [expr {$xl + 72.09}] [expr {$ymid - 0.3}] [expr {$xr - 72.09}] [expr {$ymid + 0.1}]

    # top region levels
    set ytop [dac::row_y $rows]
    set yfan [expr {$ytop + 2.1}]
    # la and lb buses 2 um apart: their coupling adds to lb's capacitance,
    # and tau1 grows with it
    set yla [expr {$yfan + 7.4}]
    set ylb [expr {$yla + 2.0}]
    set ysw [expr {$ytop + 12.1}]
    set ys2 [expr {$ysw + 1.6}]
    set yvbt [expr {$ysw + 2.4}]
    set yvdd [expr {$ysw + 3.2}]
    set yntap [expr {$ysw + 4.5}]
    set ywell [expr {$ysw + 5.5}]
    set height [expr {$ysw + 6.87}]
    set ybot [expr {[dac::row_y 0] - 0.6}]

    # bit tracks up the channel
    for {set k 0} {$k <= 8} {incr k} {
        set tx [dac::track_x $k]
        set y0 [expr {$k == 8 ? $ymid - 0.4 : $ybot}]
        r metal3 [expr {$tx - 0.15}] $y0 [expr {$tx + 0.15}] [expr {$yfan + 0.8 * $k + 0.2}]
    }

    # steering pairs: A (gate tk, to la) left of B (gate tkb, to lb), sharing nk
    set ports [dict create]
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

    # stage-2 copy: two 8-finger devices, one each side of the pairs
    set g [fet_geom 0 0 1 9 8 top]
    foreach x0 [list 45.3 [expr {$width - 45.3}]] side {-1 1} {
        put $copy $x0 $ysw
        set sd [lmap v [dict get $g sd] {expr {$x0 + $v}}]
        set gates [lmap v [dict get $g g] {expr {$x0 + $v}}]
        set first [lindex $sd 0]
        set last [lindex $sd end]

        # gates to the vbt line
        foreach gx $gates {dac::via via2 $gx [expr {$ysw + 0.625}]}
        set vbt [expr {$side < 0 ? 6.8 : $width - 6.8}]
        r metal3 [expr {min($vbt, $first) - 0.15}] [expr {$ysw + 0.525}] [expr {max($vbt, $last) + 0.15}] [expr {$ysw + 0.725}]

        # drains on a Metal3 strap, sources down to a Metal2 bar at vdd
        r metal3 [expr {$first - 0.2}] [expr {$ysw - 0.3}] [expr {$last + 0.2}] [expr {$ysw - 0.1}]
        set rail [expr {$side < 0 ? 3.0 : $width - 3.0}]
        set ends {}
        foreach sx $sd k [lsearch -all $sd *] {
            if {$k % 2 == 0} {
                dac::via via2 $sx [expr {$ysw - 0.2}]
            } else {
                r metal2 [expr {$sx - 0.1}] [expr {$ysw - 1.7}] [expr {$sx + 0.1}] [expr {$ysw - 0.5}]
                lappend ends $sx
            }
        }
        set near [expr {$side < 0 ? [lindex $ends end] + 0.1 : [lindex $ends 0] - 0.1}]
        r metal2 [expr {min($rail, $near)}] [expr {$ysw - 1.7}] [expr {max($rail, $near)}] [expr {$ysw - 1.4}]

        # drain strap up to the s2 bus
        set xs [expr {$x0 + 1.0}]
        dac::via via3 $xs [expr {$ysw - 0.2}]
        r metal4 [expr {$xs - 0.15}] [expr {$ysw - 0.35}] [expr {$xs + 0.15}] [expr {$ys2 + 0.15}]
        lappend s2ends $xs
    }

    # s2 bus and riser
    r metal4 [expr {[lindex $s2ends 0] - 0.15}] [expr {$ys2 - 0.15}] [expr {[lindex $s2ends 1] + 0.15}] [expr {$ys2 + 0.15}]
    set xs2 [expr {$centre - 30.0}]
    r metal3 [expr {$xs2 - 0.25}] [expr {$ys2 - 0.2}] [expr {$xs2 + 0.25}] $height
    dac::via via3 $xs2 $ys2
    dict set ports s2 [list metal3 [expr {$xs2 - 0.25}] [expr {$height - 1.0}] [expr {$xs2 + 0.25}] $height]

    # vbt lines over the units' outer ends, joined by a bus
    set xv0 6.8
    set xv1 [expr {$width - 6.8}]
    set yv0 [expr {[dac::row_y -1] - 0.5}]
    r metal3 [expr {$xv0 - 0.15}] $yv0 [expr {$xv0 + 0.15}] $height
    r metal3 [expr {$xv0 - 0.25}] [expr {$height - 1.0}] [expr {$xv0 + 0.25}] $height
    r metal3 [expr {$xv1 - 0.15}] $yv0 [expr {$xv1 + 0.15}] [expr {$yvbt + 0.2}]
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
    foreach g $dac::tapgaps {
        set y [expr {([dac::row_y $g] + [dac::row_y [expr {$g + 1}]]) / 2.0}]
        tap n $t0 [expr {$y - 0.15}] $w1 [expr {$y + 0.15}]
    }
    foreach xx [list 3.5 [expr {$width - 3.5}]] {
        if 1 {
            r metal2 [expr {$xx - 0.5}] 3.0 [expr {$xx + 0.5}] [expr {$yntap + 0.3}]
            r metal3 [expr {$xx - 0.5}] 3.0 [expr {$xx + 0.5}] $height
            for {set r -1} {$r <= $rows} {incr r} {
                set y [dac::row_y $r]
                dac::via via1 $xx $y
                dac::via via2 $xx [expr {$y + 0.9}]
            }
            dac::via via1 $xx [expr {$yntap + 0.15}]
            dac::via via3 $xx $yvdd
        }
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
