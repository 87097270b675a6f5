* core: the OTA with its trim array, the block that is drawn and extracted.
* la/lb are internal: the trim DAC steers its currents into the OTA's load.
.subckt core inp inn out cc_on cc_onb t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbtail vbcas vbt vdd vss
XOTA inp inn out la lb n5 cc_on cc_onb vbtail vbcas vdd vss ota
* estimated wire loads of the schematic (dropped once the core is drawn):
* la and lb each run through the trim array's nine cells, about 150 um of Metal2
Cwla la vss 30f
Cwlb lb vss 30f
XDAC la lb n5 t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbt vdd vss trimdac
.ends core
