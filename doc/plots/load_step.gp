# sensor voltage after a sensor step from 100 kOhm to 1 MOhm
# data: time_from_step_us vsens_minus_1v_mv rsens_ohm
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out

set xrange [-50:1000]
set xlabel "time from the step (us)"
set ylabel "Vsens - 1 V (mV)"
set grid
set key top right
plot data using 1:2 with lines linewidth 1.5 title "100 kOhm to 1 MOhm, tt"
