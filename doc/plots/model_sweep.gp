# the model's residual offset after calibration against the OTA's offset
# data: per corner a block inside the trim span, then one outside
# (offset_mv residual_uv)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
n = words(titles)

set yrange [-300:300]
set xlabel "OTA offset (mV)"
set ylabel "residual after calibration (uV)"
set grid
set key top left
set arrow from graph 0, first 150 to graph 1, first 150 nohead dashtype 2 linecolor "red"
set arrow from graph 0, first -150 to graph 1, first -150 nohead dashtype 2 linecolor "red"
set label "limit 150 uV" at graph 0.02, first 150 offset 0, 0.7 textcolor "red"
plot for [i=1:n] data index 2*i-2 using 1:2 with points pointtype 7 pointsize 0.3 title word(titles, i), \
     for [i=1:n] data index 2*i-1 using 1:2 with points pointtype 7 pointsize 0.3 linecolor "gray" notitle
