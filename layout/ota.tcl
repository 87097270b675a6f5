# the OTA: device rows beside a trunk channel, resistors, the Miller array

proc ota {} {
    set nets {inp inn out la lb n5 cc_on cc_onb vbtail vbcas vdd vss
              t tail p7 vhb vcas vr s3 s4 s5 sr ra ca cb}
    set i 0
    foreach n $nets { set ::trunk($n) [expr {1.0 + $i}]; incr i }
    set x0 30

    # nmos rows over the substrate
    set y 2
    tie p vss $x0 $y 120
    set n1 {
        3 {sg13_hv_nmos 10 0.45 la la s3}
        4 {sg13_hv_nmos 10 0.45 lb la s4}
        5 {sg13_hv_nmos 10 0.45 n5 lb s5}
        R {sg13_hv_nmos 10 0.45 vr vr sr}
        X {sg13_hv_nmos 10 0.45 vss vss vss}
    }
    set half {3 4 5 5 R 4 3 5 5 R}
    lassign [mosrow $x0 [expr {$y+1}] [concat X $half [lreverse $half] X] $n1] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie p vss $x0 $y 120
    set n2 {
        6 {sg13_hv_nmos 10 0.45 out vcas n5}
        A {sg13_hv_nmos 10 0.45 vcas vcas vr}
        X {sg13_hv_nmos 10 0.45 vss vss vss}
    }
    set half {6 6 A 6 6 A}
    lassign [mosrow $x0 [expr {$y+1}] [concat X $half [lreverse $half] X] $n2] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie p vss $x0 $y 120
    set n3 {
        L {sg13_hv_nmos 1 20 vhb vhb vcas}
        a {sg13_hv_nmos 1 0.5 lb cc_on ra}
        b {sg13_hv_nmos 1 0.5 out cc_on cb}
        h {sg13_hv_nmos 1 0.5 vcas cc_onb ca}
        k {sg13_hv_nmos 1 0.5 vhb cc_onb cb}
    }
    lassign [mosrow $x0 [expr {$y+1}] {L a b h k} $n3] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie p vss $x0 $y 120

    # pmos rows in the supply's well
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
    lassign [mosrow $x0 [expr {$y+1}] [concat X $half [lreverse $half] X] $p1] ylo yhi
    set y [expr {$yhi + 1.0}]
    set p2 {
        C {sg13_hv_pmos 10 2 tail vbcas t}
        K {sg13_hv_pmos 10 2 out vbcas p7}
        X {sg13_hv_pmos 10 2 vdd vdd vdd}
    }
    set half {C K C K C K C K}
    lassign [mosrow $x0 [expr {$y+1}] [concat X $half [lreverse $half] X] $p2] ylo yhi
    set y [expr {$yhi + 1.0}]
    set p3 {
        s {sg13_hv_pmos 2 0.5 out cc_onb cb}
        k {sg13_hv_pmos 2 0.5 vhb cc_on cb}
    }
    lassign [mosrow $x0 [expr {$y+1}] {s k} $p3] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie n vdd $x0 $y 120
    r nwell [expr {$x0-1.5}] [expr {$yw}] 121.5 [expr {$y+1.5}]

    # input pair: a cross-coupled quad in its own well, on the tail
    set yw [expr {$y + 6}]
    set y [expr {$yw + 1.5}]
    tie n tail $x0 $y 60
    set q {
        A {sg13_hv_pmos 10 2 lb inp tail}
        B {sg13_hv_pmos 10 2 la inn tail}
        X {sg13_hv_pmos 10 2 tail tail tail}
    }
    lassign [mosrow $x0 [expr {$y+1}] {X A A B B X} $q] ylo yhi
    set y [expr {$yhi + 1.0}]
    lassign [mosrow $x0 [expr {$y+1}] {X B B A A X} $q] ylo yhi
    set y [expr {$yhi + 1.5}]
    tie n tail $x0 $y 60
    r nwell [expr {$x0-1.5}] [expr {$yw}] 61.5 [expr {$y+1.5}]
    set ytop [expr {$y + 3}]

    # resistors beside the rows: loads and replicas interleaved, then Rz
    set xr $x0
    set y [expr {$ytop + 2}]
    tie p vss $xr $y 115
    set pat {}
    foreach k [split [string repeat "34H34H34H5" 8] ""] {
        lappend pat $k
    }
    # 8 x (3 4 H x3 + 5) = 24 of 3, 4, H and 8 of 5: trim to 22 22 22 11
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
