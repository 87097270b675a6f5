# change of the sensor voltage with the 27 C code held at -40 and 85 C
# data: a block per seed (temperature_c drift_mv)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
n = words(titles)
stats data using 2 nooutput
top = STATS_max > 0.27 ? 1.1*STATS_max : 0.3

set xrange [-50:95]
set yrange [0:top]
set xtics (-40, 0, 27, 85)
set xlabel "temperature (C), code found at 27 C"
set ylabel "|change of Vsens| (mV)"
set grid
set key top center horizontal
set arrow from graph 0, first 0.25 to graph 1, first 0.25 nohead dashtype 2 linecolor "red"
set label "budget 0.25 mV" at graph 0.02, first 0.25 offset 0, 0.7 textcolor "red"
plot for [i=1:n] data index i-1 using 1:2 with linespoints pointtype 7 pointsize 0.8 title word(titles, i)
