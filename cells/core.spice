* core: the OTA with its trim array, the block that is drawn and extracted.
.include ota.spice
.include trimdac.spice
* la/lb are internal: the trim DAC steers its currents into the OTA's load.
.subckt core inp inn out cc_on cc_onb t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbtail vbcas vbt vdd vss
XOTA inp inn out la lb n5 cc_on cc_onb vbtail vbcas vdd vss ota
XDAC la lb n5 t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b th thb vbt vdd vss trimdac
.ends core
