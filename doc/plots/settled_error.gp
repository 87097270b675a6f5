# settled |Vsens - Vref| against sensor resistance, one curve per corner
# data: a block per corner (rsens_ohm error_mv), then the 100 MOhm point
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
n = words(titles)
stats data using 2 nooutput
top = STATS_max > 0.55 ? 1.1*STATS_max : 0.6

set logscale x
set xrange [500:2e8]
set yrange [0:top]
set format x "%.0s%c"
set xlabel "sensor resistance (Ohm)"
set ylabel "settled |Vsens - Vref| (mV)"
set grid
set key right center
set arrow from graph 0, first 0.5 to graph 1, first 0.5 nohead dashtype 2 linecolor "red"
set label "limit 0.5 mV" at graph 0.75, first 0.5 offset 0, 0.7 textcolor "red"
plot for [i=1:n] data index i-1 using 1:2 with linespoints pointtype 7 pointsize 0.7 title word(titles, i), \
     data index n using 1:2 with points pointtype 9 pointsize 1.4 linecolor "black" title "100 MOhm, tt"
