# standalone trim DAC with its ports labelled, for DRC and LVS of the block
# alone: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trimdac_top.tcl
source layout/lib.tcl
source layout/trimdac.tcl

drc off
load trimdac
set ports [trimdac]
dict for {name rect} $ports {pin $name {*}$rect}

if {[info exists env(DAC_DRC)]} {
    drc on
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    puts "magic drc: [expr {[llength $errors] / 2}] rule(s)"
    foreach {why boxes} $errors {puts "  $why: [llength $boxes]"; foreach b $boxes {puts "    $b"}}
}

file mkdir build/layout
gds write build/layout/trimdac.gds
quit -noprompt
