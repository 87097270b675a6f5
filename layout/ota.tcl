# the OTA: device rows beside a trunk channel, resistors, the Miller array

proc ota {} {
    # trunk channel: lb, the high-impedance node, nearest the rows and
    # spaced from its neighbours, la beside it; out at the far side, beside
    # the supplies. Lanes of lb and out, and of the nodes that out's swing
    # with Cc open could reach (n5, t, vcas), keep clear of their neighbours.
    set nets {out vss vdd cc_on cc_onb vbtail vbcas inp inn t p7 vhb vcas vr
              s3 s4 s5 sr ra ca cb tail n5}
    set i 0
    foreach n $nets { set ::trunk($n) [expr {1.0 + $i}]; incr i }
    set ::trunk(out) 0.0
    set ::trunk(la) [expr {1.6 + $i}]
    set ::trunk(lb) [expr {3.6 + $i}]
    array set ::clear {lb 1.2 la 0.4 out 1.0 n5 0.6 t 0.6 vcas 0.4}
    set x0 [expr {$::trunk(lb) + 4}]

    # input pair: a cross-coupled quad in its own well, on the tail
    set yw 2
    set y [expr {$yw + 1.5}]
    tie n tail $x0 $y 60
    # fingers of a device mirrored in pairs, so that each drain strip lies
    # beside the other's and not beside a tail strip
    set q {
        A {sg13_hv_pmos 10 2 lb inp tail}
        a {sg13_hv_pmos 10 2 tail inp lb}
        B {sg13_hv_pmos 10 2 la inn tail}
        b {sg13_hv_pmos 10 2 tail inn la}
        X {sg13_hv_pmos 10 2 tail tail tail}
    }
    lassign [mosrow $x0 [expr {$y+1}] {X a A b B X} $q] ylo yhi
    set y [expr {$yhi + 1.0}]
    lassign [mosrow $x0 [expr {$y+1}] {X b B a A X} $q] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie n tail $x0 $y 60
    r nwell [expr {$x0-1.5}] [expr {$yw}] 61.5 [expr {$y+1.5}]

    # nmos rows over the substrate: the loads with the switch of Rz, then
    # stage 2 with its replica; the two rows share one lane of lb
    set y [expr {$y + 6}]
    tie p vss $x0 $y 120
    set n1 {
        3 {sg13_hv_nmos 10 0.45 la la s3}
        m {sg13_hv_nmos 10 0.45 s3 la la}
        4 {sg13_hv_nmos 10 0.45 lb la s4}
        n {sg13_hv_nmos 10 0.45 s4 la lb}
        a {sg13_hv_nmos 1 0.5 lb cc_on ra}
        X {sg13_hv_nmos 10 0.45 vss vss vss}
    }
    lassign [mosrow $x0 [expr {$y+1}] {a X 3 n 4 m 3 n 4 m X} $n1 lb] ylo yhi
    set n1b {
        5 {sg13_hv_nmos 10 0.45 n5 lb s5}
        R {sg13_hv_nmos 10 0.45 vr vr sr}
        X {sg13_hv_nmos 10 0.45 vss vss vss}
    }
    # half a pitch over, so that its gate risers on the shared lane fall
    # between the drain risers of the row below
    lassign [mosrow [expr {$x0 + 0.5}] [expr {$yhi - 0.6}] {X 5 5 R 5 5 R 5 5 R 5 5 R X} $n1b lb] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie p vss $x0 $y 120
    set n2 {
        6 {sg13_hv_nmos 10 0.45 out vcas n5}
        A {sg13_hv_nmos 10 0.45 vcas vcas vr}
        X {sg13_hv_nmos 10 0.45 vss vss vss}
    }
    set y [rowtie $x0 $y {X 6 A 6 X} $n2 p vss 120]
    set n3 {
        L {sg13_hv_nmos 1 20 vhb vhb vcas}
        b {sg13_hv_nmos 1 0.5 out cc_on cb}
        h {sg13_hv_nmos 1 0.5 vcas cc_onb ca}
        k {sg13_hv_nmos 1 0.5 vhb cc_onb cb}
    }
    set y [rowtie $x0 $y {L b h k} $n3 p vss 120]

    # pmos rows in the supply's well, a tie between rows (LU.a)
    set yw [expr {$y + 4}]
    set y [expr {$yw + 1.5}]
    tie n vdd $x0 $y 120
    set p1 {
        T {sg13_hv_pmos 10 2 t vbtail vdd}
        M {sg13_hv_pmos 10 2 p7 vbtail vdd}
        H {sg13_hv_pmos 10 2 vhb vbtail vdd}
        X {sg13_hv_pmos 10 2 vdd vdd vdd}
    }
    set half {T M T M H M T M T H}
    set y [rowtie $x0 $y [concat X $half [lreverse $half] X] $p1 n vdd 120]
    set p2 {
        C {sg13_hv_pmos 10 2 tail vbcas t}
        K {sg13_hv_pmos 10 2 out vbcas p7}
        X {sg13_hv_pmos 10 2 vdd vdd vdd}
    }
    # cascodes grouped, not interleaved, so that out's strips lie beside
    # none of t's: a swing of out would reach the pair's tail
    set y [rowtie $x0 $y [concat X [lrepeat 8 C] X [lrepeat 8 K] X] $p2 n vdd 120]
    set p3 {
        s {sg13_hv_pmos 2 0.5 out cc_onb cb}
        k {sg13_hv_pmos 2 0.5 vhb cc_on cb}
    }
    set y [rowtie $x0 $y {s k} $p3 n vdd 120]
    r nwell [expr {$x0-1.5}] [expr {$yw}] 121.5 [expr {$y+1.5}]
    set ytop [expr {$y + 3}]

    # resistors above the rows: loads and replicas interleaved, each
    # resistor's segments spread evenly along the row; then Rz
    set xr $x0
    set y [expr {$ytop + 2}]
    tie p vss $xr $y 115
    set want {3 22 4 22 H 22 5 11}
    set cnt {3 0 4 0 H 0 5 0}
    set seq {}
    set total 77
    for {set s 0} {$s < $total} {incr s} {
        set best {}; set bestlag -1
        foreach {k n} $want {
            set c [dict get $cnt $k]
            if {$c >= $n} continue
            set lag [expr {double($s+1)*$n/$total - $c}]
            if {$lag > $bestlag} {set bestlag $lag; set best $k}
        }
        lappend seq $best
        dict incr cnt $best
    }
    set res {3 {s3 vss} 4 {s4 vss} 5 {s5 vss} H {sr vss}}
    lassign [resrow $xr [expr {$y+1}] 50 [concat X $seq X] $res vss] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie p vss $xr $y 115
    lassign [resrow $xr [expr {$y+1}] 50.7 [concat X [lrepeat 32 z] X] {z {ra ca}} vss] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie p vss $xr $y 115

    # Miller capacitor: 64 units of 30 um
    lassign [mimarray [expr {$x0 + 10}] [expr {$y + 6}] 8 8 30 ca cb] xm ym
    trunks
    return [list [expr {max($ytop,$ym)}] $xm]
}
