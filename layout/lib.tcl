# drawing helpers for the core: lengths in um, Manhattan only

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a device cell from the kit's generator, made once per parameter set
proc dev {type args} {
    set key [list $type {*}$args]
    if {[info exists ::devcell($key)]} { return $::devcell($key) }
    box 0 0 0 0
    magic::gencell sg13g2::$type _g {*}$args
    set cell [instance list celldef _g]
    select cell _g
    delete
    select clear
    set ::devcell($key) $cell
    return $cell
}

proc put {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# port label on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# contact cut layers between metals: via1 M1-M2 ... via4 M4-M5
proc via {layer x y {w 0.2} {h 0.2}} {
    r $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
}

# fet geometry from the generator's parameters (gate contacts on one side)
# returns dict: sd {x ...} (k = 0..nf, even = drain) gate {x ...} ytop ybot ygate
proc fet_geom {x0 y0 w l nf side} {
    set p [expr {$l + 0.38}]
    set sd {}; set g {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sd [expr {$x0 + ($k - $nf/2.0)*$p}] }
    for {set k 0} {$k < $nf} {incr k} { lappend g [expr {$x0 + ($k + 0.5 - $nf/2.0)*$p}] }
    if {$side eq "bot"} {
        set yg [expr {$y0 - $w/2.0 - 0.125}]
        set yt [expr {$y0 + $w/2.0 + 0.065}]; set yb [expr {$y0 - $w/2.0 + 0.125}]
    } else {
        set yg [expr {$y0 + $w/2.0 + 0.125}]
        set yt [expr {$y0 + $w/2.0 - 0.125}]; set yb [expr {$y0 - $w/2.0 - 0.065}]
    }
    return [dict create sd $sd g $g ygate $yg ytop $yt ybot $yb pitch $p l $l]
}

# well or substrate tie: contact strip with its diffusion and metal1 around it
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set d hvnsubdiff} else {set d hvpsubdiff}
    r $d [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    r ${d}cont $x1 $y1 $x2 $y2
    r metal1 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}

# lanes and trunks
# A lane is a Metal3 line at a given y for one net within a row; every
# lane runs left to the net's trunk, a Metal4 line in the channel at the
# left edge of the OTA. ::trunk(net) is its x, ::span(net) the y extent.
proc lane {net y x2} {
    set xt $::trunk($net)
    r metal3 [expr {$xt-0.2}] [expr {$y-0.1}] $x2 [expr {$y+0.1}]
    via via3 $xt $y 0.2 0.2
    if {[info exists ::span($net)]} {
        lassign $::span($net) lo hi
        set ::span($net) [list [expr {min($lo,$y)}] [expr {max($hi,$y)}]]
    } else {
        set ::span($net) [list $y $y]
    }
}

proc trunks {} {
    foreach net [array names ::span] {
        lassign $::span($net) lo hi
        set x $::trunk($net)
        r metal4 [expr {$x-0.2}] [expr {$lo-0.25}] [expr {$x+0.2}] [expr {$hi+0.25}]
    }
}

# Metal2 riser from (x, y1) to a lane at y2 with its via2
proc riser {x y1 y2} {
    r metal2 [expr {$x-0.1}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.15}]
    via via2 $x $y2 0.2 0.2
}

# Lane offsets from a row's first lane: 0.8 um apart, and ::clear(net) more
# on each side of a net that must carry little wiring capacitance. Such
# nets take the lanes nearest the devices, or the farthest where the row
# names them in last (to share that lane with the next row's).
proc lanes {nets last} {
    set first {}; set rest {}; set outer {}
    foreach n $nets {
        if {$n in $last} {lappend outer $n} elseif {[info exists ::clear($n)]} {lappend first $n} else {lappend rest $n}
    }
    set order [concat $first $rest $outer]
    set offsets {}
    set y 0.0
    set prev {}
    foreach n $order {
        if {$prev ne {}} {
            set y [expr {$y + 0.8}]
            if {[info exists ::clear($prev)]} {set y [expr {$y + $::clear($prev)}]}
            if {[info exists ::clear($n)]} {set y [expr {$y + $::clear($n)}]}
        }
        lappend offsets $n $y
        set prev $n
    }
    return $offsets
}

# A row of single-finger MOS, gate contacts below. devs maps a key of
# the pattern to {type w l drain gate source}, the drain strip on the left;
# a key with drain and source swapped mirrors the finger. Drain and source
# nets get lanes above the row, gate nets lanes below. Returns {ylow yhigh
# xend}.
proc mosrow {x0 ybase pattern devs {last {}} {pitch 1.3}} {
    set nets_up {}; set nets_dn {}; set wmax 0
    foreach k $pattern {
        lassign [dict get $devs $k] type w l d g s
        foreach n [list $d $s] { if {$n ni $nets_up} {lappend nets_up $n} }
        if {$g ni $nets_dn} {lappend nets_dn $g}
        set wmax [expr {max($wmax,$w)}]
    }
    set up [lanes $nets_up $last]
    set dn [lanes $nets_dn $last]
    set dnspan [tcl::mathfunc::max {*}[dict values $dn]]
    set upspan [tcl::mathfunc::max {*}[dict values $up]]
    set y0 [expr {$ybase + 0.3 + $dnspan + 1.0 + $wmax/2.0}]
    set x $x0
    set terms {}
    foreach k $pattern {
        lassign [dict get $devs $k] type w l d g s
        # source and drain strips on Metal1 alone, the risers start from a
        # via at their top: Metal2 on both strips would double their coupling
        set cell [dev $type w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0]
        set xc [expr {$x + $l/2.0 + 0.65}]
        put $cell $xc $y0
        lappend ::placed([list {*}[lsort [list $d $s]] $g]) [list $xc $y0]
        set geo [fet_geom $xc $y0 $w $l 1 bot]
        lassign [dict get $geo sd] xd xs
        set yv [expr {$y0 + $w/2.0 - 0.12}]
        via via1 $xd $yv
        via via1 $xs $yv
        lappend terms [list up $d $xd $yv] [list up $s $xs $yv]
        lappend terms [list dn $g [dict get $geo g] [dict get $geo ygate]]
        set x [expr {$x + $l + $pitch}]
    }
    set xend $x
    set yup0 [expr {$y0 + $wmax/2.0 + 0.8}]
    set ydn0 [expr {$y0 - $wmax/2.0 - 1.0}]
    # each lane ends at its net's last terminal
    foreach t $terms {
        lassign $t side net xt yt
        if {$side eq "up"} {
            set y [expr {$yup0 + [dict get $up $net]}]
        } else {
            set y [expr {$ydn0 - [dict get $dn $net]}]
        }
        riser $xt $yt $y
        set key $side,$net
        if {![info exists xlast($key)] || $xt > $xlast($key)} {set xlast($key) $xt}
    }
    dict for {n off} $up { lane $n [expr {$yup0 + $off}] [expr {$xlast(up,$n) + 0.3}] }
    dict for {n off} $dn { lane $n [expr {$ydn0 - $off}] [expr {$xlast(dn,$n) + 0.3}] }
    return [list [expr {$ydn0 - $dnspan - 0.3}] [expr {$yup0 + $upspan + 0.3}] $xend]
}

# tie strip (n-tap in a well or p-tap in the substrate) joined to a net's lane
proc tie {kind net x1 y x2} {
    tap $kind $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    r metal2 [expr {$x1-0.05}] [expr {$y-0.2}] [expr {$x1+0.4}] [expr {$y+0.2}]
    via via1 [expr {$x1+0.175}] $y 0.25 0.2
    via via2 [expr {$x1+0.175}] $y 0.25 0.2
    lane $net $y [expr {$x1+0.4}]
}

# a row above y and the tie strip above it; returns the tie's y
proc rowtie {x0 y pattern devs kind net x2} {
    lassign [mosrow $x0 [expr {$y+1}] $pattern $devs] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie $kind $net $x0 $y $x2
    return $y
}

# A row of rppd segments (w 0.5, vertical, length l), chained in series
# per resistor with Metal3 bridges on lanes of their own above and below.
# res maps a key of the pattern to {first_net last_net}; key X is a dummy
# with both ends on net dummy. Returns {ylow yhigh xend}.
proc resrow {x0 ybase l pattern res dummy {pitch 1.0}} {
    set cell [dev rppd w 0.5 l $l nx 1 snake 0 bar 0 guard 0]
    set keys {}
    foreach k $pattern { if {$k ne "X" && $k ni $keys} {lappend keys $k} }
    set nk [llength $keys]
    set nends [llength [lsort -unique [concat {*}[dict values $res] $dummy]]]
    set y0 [expr {$ybase + 0.3 + 0.8*($nends-1) + 0.8*$nk + 0.9 + $l/2.0 + 0.28}]
    set ypad [expr {$l/2.0 + 0.28}]
    set yt0 [expr {$y0 + $ypad + 0.9}]
    set yb0 [expr {$y0 - $ypad - 0.9}]
    set ends {}
    foreach k $keys {
        lassign [dict get $res $k] a b
        foreach n [list $a $b] { if {$n ni $ends} {lappend ends $n} }
    }
    if {$dummy ni $ends} {lappend ends $dummy}
    # end-net lanes sit beyond the bridge lanes, on both sides
    set yend_t [expr {$yt0 + 0.8*$nk}]
    set yend_b [expr {$yb0 - 0.8*$nk}]
    set x $x0
    array set segs {}
    foreach k $pattern {
        set xc [expr {$x + 0.25}]
        put $cell $xc $y0
        lappend segs($k) $xc
        set x [expr {$x + $pitch}]
    }
    set xend $x
    foreach k [array names segs] {
        set xs $segs($k)
        set n [llength $xs]
        if {$k eq "X"} {
            set j [lsearch $ends $dummy]
            foreach xc $xs {
                riser $xc [expr {$y0+$ypad}] [expr {$yend_t + 0.8*$j}]
                riser $xc [expr {$y0-$ypad}] [expr {$yend_b - 0.8*$j}]
            }
            continue
        }
        set i [lsearch $keys $k]
        lassign [dict get $res $k] a b
        # bridges: segment j to j+1, on top for even j
        for {set j 0} {$j < $n-1} {incr j} {
            set xa [lindex $xs $j]; set xb [lindex $xs [expr {$j+1}]]
            if {$j % 2 == 0} {
                set y [expr {$yt0 + 0.8*$i}]; set yp [expr {$y0+$ypad}]
            } else {
                set y [expr {$yb0 - 0.8*$i}]; set yp [expr {$y0-$ypad}]
            }
            riser $xa $yp $y
            riser $xb $yp $y
            r metal3 [expr {$xa-0.1}] [expr {$y-0.15}] [expr {$xb+0.1}] [expr {$y+0.15}]
        }
        # first end below the first segment, last end on the free side
        riser [lindex $xs 0] [expr {$y0-$ypad}] [expr {$yend_b - 0.8*[lsearch $ends $a]}]
        if {$n % 2 == 0} {
            riser [lindex $xs end] [expr {$y0-$ypad}] [expr {$yend_b - 0.8*[lsearch $ends $b]}]
        } else {
            riser [lindex $xs end] [expr {$y0+$ypad}] [expr {$yend_t + 0.8*[lsearch $ends $b]}]
        }
    }
    set j 0
    foreach n $ends {
        lane $n [expr {$yend_t + 0.8*$j}] $xend
        lane $n [expr {$yend_b - 0.8*$j}] $xend
        incr j
    }
    return [list [expr {$yend_b - 0.8*([llength $ends]-1) - 0.3}] \
                 [expr {$yend_t + 0.8*([llength $ends]-1) + 0.3}] $xend]
}

# nx by ny MIM units of size a, plates joined on Metal5 (bottom) and
# TopMetal1 (top); each plate leaves at the left edge by its own tab,
# down to a lane of its net (top, bot)
proc mimarray {x0 y0 nx ny a top bot} {
    set cell [dev cap_cmim w $a l $a]
    set p [expr {$a + 1.2}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            put $cell [expr {$x0 + $p/2.0 + $i*$p}] [expr {$y0 + $p/2.0 + $j*$p}]
        }
    }
    set x1 [expr {$x0 + $nx*$p}]; set y1 [expr {$y0 + $ny*$p}]
    r metal5 $x0 $y0 $x1 $y1
    r metal6 [expr {$x0+0.6}] [expr {$y0+0.6}] [expr {$x1-0.6}] [expr {$y1-0.6}]
    # top plate tab: TopMetal1 to a Metal5 island, down to Metal3
    set yt [expr {$y0 + $p*$ny/2.0 + $p/4.0}]
    r metal6 [expr {$x0-8}] [expr {$yt-1.5}] [expr {$x0+0.6}] [expr {$yt+1.5}]
    r metal5 [expr {$x0-8}] [expr {$yt-1.5}] [expr {$x0-4}] [expr {$yt+1.5}]
    r via5 [expr {$x0-7.6}] [expr {$yt-1.1}] [expr {$x0-4.4}] [expr {$yt+1.1}]
    r metal4 [expr {$x0-8}] [expr {$yt-1}] [expr {$x0-6}] [expr {$yt+1}]
    r via4 [expr {$x0-7.8}] [expr {$yt-0.8}] [expr {$x0-6.2}] [expr {$yt+0.8}]
    via via3 [expr {$x0-7}] $yt 0.2 0.2
    lane $top $yt [expr {$x0-6.8}]
    # bottom plate tab
    set yb [expr {$y0 + $p*$ny/2.0 - $p/4.0}]
    r metal5 [expr {$x0-3}] [expr {$yb-1.5}] $x0 [expr {$yb+1.5}]
    r metal4 [expr {$x0-3}] [expr {$yb-1}] [expr {$x0-1}] [expr {$yb+1}]
    r via4 [expr {$x0-2.8}] [expr {$yb-0.8}] [expr {$x0-1.2}] [expr {$yb+0.8}]
    via via3 [expr {$x0-2}] $yb 0.2 0.2
    lane $bot $yb [expr {$x0-1.8}]
    return [list $x1 $y1]
}

# centroid of a device's fingers as placed, by its drain, gate and source
# (either way round)
proc centroid {d g s} {
    set sx 0.0; set sy 0.0
    set at $::placed([list {*}[lsort [list $d $s]] $g])
    foreach p $at { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
    return [list [expr {$sx/[llength $at]}] [expr {$sy/[llength $at]}]]
}
