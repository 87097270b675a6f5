# the core: the trim DAC with the OTA above it, joined in the gap between
# them. Writes build/layout/{trimdac,ota,core}.gds, each with its ports
# labelled on metal in its top cell. Run by make core.
source layout/lib.tcl
source layout/ota.tcl
source layout/trimdac.tcl
drc off

# trim DAC, ports on its top edge
load trimdac
set dacports [trimdac]
dict for {name rect} $dacports {pin $name {*}$rect}

# OTA, ports at the top of its trunks
load ota
ota
set otaports {inp inn out la lb n5 cc_on cc_onb vbtail vbcas vdd vss}

# matching as placed: each device's centroid against its partner's
foreach {name a b} {
    pair {lb inp tail} {la inn tail}
    load {la la s3} {lb la s4}
    stage2 {n5 lb s5} {la la s3}
    tail {t vbtail vdd} {p7 vbtail vdd}
} {
    lassign [centroid {*}$a] xa ya
    lassign [centroid {*}$b] xb yb
    puts [format "centroid %s: %.3f %.3f um" $name [expr {$xa-$xb}] [expr {$ya-$yb}]]
}
proc trunkpin {name x0 y0} {
    set x [expr {$::trunk($name) + $x0}]
    set y [expr {[lindex $::span($name) 1] + $y0}]
    pin $name metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
foreach name $otaports {trunkpin $name 0 0}

# core: DAC at the origin, OTA above it, placed so that its lb trunk lands
# 2 um from the DAC's lb port and its channel clears the DAC's vdd and vbt
load core
set xo 169.2
set yo 300.4
put trimdac 0 0
put ota $xo $yo
# one level only: Magic's GDS writer leaves the rppd's pSD out when the
# resistor lies two cells down
identify xota
flatten -nolabels -doinplace xota

# DAC nodes up to the OTA's trunks, one Metal3 lane each in the gap:
# Metal4 from the DAC's port up to the lane, the trunk down to it
set ygap [lindex [dict get $dacports vdd] 4]
set i 0
foreach {name dacname} {la la lb lb n5 s2 vdd vdd vss vss} {
    set y [expr {$ygap + 1.5 + 1.0*$i}]
    lassign [dict get $dacports $dacname] layer x1 y1 x2 y2
    set xp [expr {($x1 + $x2)/2.0}]
    set xt [expr {$::trunk($name) + $xo}]
    set ytrunk [expr {[lindex $::span($name) 0] + $yo}]
    r metal4 [expr {$xp-0.25}] [expr {$y1}] [expr {$xp+0.25}] [expr {$y+0.25}]
    via via3 $xp [expr {$y2 - 0.25}] 0.3 0.3
    via via3 $xp $y 0.3 0.2
    r metal3 [expr {min($xp,$xt)-0.3}] [expr {$y-0.15}] [expr {max($xp,$xt)+0.3}] [expr {$y+0.15}]
    r metal4 [expr {$xt-0.2}] [expr {$y-0.25}] [expr {$xt+0.2}] [expr {$ytrunk}]
    via via3 $xt $y 0.2 0.2
    incr i
}

# the core's ports: the OTA's outer ones on its trunks, the DAC's controls
# on its port rectangles
foreach name {inp inn out cc_on cc_onb vbtail vbcas vdd vss} {trunkpin $name $xo $yo}
foreach name {t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbt} {
    pin $name {*}[dict get $dacports $name]
}

if {[info exists env(CORE_DRC)]} {
    drc on
    foreach cell {trimdac ota core} {
        load $cell
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            puts "magic drc $cell: $why: [llength $boxes], e.g. [lrange $boxes 0 2]"
        }
    }
}

file mkdir build/layout
foreach cell {trimdac ota core} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.1f x %.1f um" $cell [expr {$x2-$x1}] [expr {$y2-$y1}]]
    gds write build/layout/$cell.gds
}
quit -noprompt
