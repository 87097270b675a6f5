* cells.inc: the kit's models (typical; signoff puts each corner's in their
* place) and every block of the analog top, leaves first.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/tailgen.spice
.include ../cells/ota.spice
.include ../cells/trimdac.spice
.include ../cells/core.spice
.include ../cells/follower.spice
.include ../cells/comparator.spice
.include ../cells/tgate.spice
.include ../cells/levelshift.spice
.include ../cells/vddgood.spice
.include ../cells/vdddet.spice
.include ../cells/arostat.spice
