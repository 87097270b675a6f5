# offset before calibration (signed, mV) and after (magnitude, uV) per seed
# data: a block per corner (sample before_mv after_uv)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
n = words(titles)
stats data using 1 nooutput
first = STATS_min - 0.5
last = STATS_max + 0.5
stats data using 3 nooutput
top = STATS_max > 150 ? 1.2*STATS_max : 200

set multiplot
set lmargin 10
set rmargin 3
set xrange [first:last]
set xtics 1
set grid
set key top right horizontal

set size 1, 0.5
set origin 0, 0.5
set bmargin 0.5
set format x ""
set ylabel "at code 128 (mV)"
set offsets 0, 0, graph 0.3, graph 0.05
plot for [i=1:n] data index i-1 using 1:2 with points pointtype 7 pointsize 1.1 title word(titles, i), \
     0 with lines dashtype 2 linecolor "gray" notitle

set size 1, 0.5
set origin 0, 0
set tmargin 0.5
set bmargin 3
set format x "%g"
set xlabel "mismatch seed"
set ylabel "after calibration (uV)"
set offsets 0, 0, 0, 0
set yrange [0:top]
set arrow from graph 0, first 150 to graph 1, first 150 nohead dashtype 2 linecolor "red"
set label "limit 150 uV" at graph 0.02, first 150 offset 0, 0.7 textcolor "red"
plot for [i=1:n] data index i-1 using 1:3 with points pointtype 5 pointsize 1.1 title word(titles, i)
unset multiplot
