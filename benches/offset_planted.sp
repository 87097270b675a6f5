* offset_planted: the offset bench on a copy of the analog top (made by make
* planted) with vos_plant volts in series with the OTA's non-inverting input,
* so that the first calibration after power-up corrects a large offset; the
* copy stands first, so that the top's own definition is not used
.param vos_plant=0
.include $ROOT/build/planted/arostat.spice
.include offset.sp
