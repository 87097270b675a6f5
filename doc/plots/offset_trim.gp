# offset before calibration (signed, mV) and after (magnitude, uV) per seed
# data: a block per corner (sample before_mv after_uv)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
n = words(titles)
stats data using 3 nooutput
top = STATS_max > 150 ? 1.2*STATS_max : 200

set xlabel "mismatch seed"
set ylabel "offset at code 128 (mV)"
set y2label "offset after calibration (uV)"
set ytics nomirror
set y2tics
set y2range [0:top]
set grid
set key outside bottom center horizontal
set offsets 0.5, 0.5, 0, 0
set xtics 1
set arrow from graph 0, second 150 to graph 1, second 150 nohead dashtype 2 linecolor "red"
set label "limit 150 uV" at graph 0.02, second 150 offset 0, 0.7 textcolor "red"
plot for [i=1:n] data index i-1 using 1:2 axes x1y1 with points pointtype 7 pointsize 1.1 title word(titles, i)." before", \
     for [i=1:n] data index i-1 using 1:3 axes x1y2 with points pointtype 4 pointsize 1.3 title word(titles, i)." after"
