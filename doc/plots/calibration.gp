# power-up calibration: OTA output and sensor voltage, code, en and done
# data: time_us sensor_v ota_out_v code done_v en_v
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out

set multiplot
set lmargin 9
set rmargin 2
set xrange [150:1100]
set grid
set key top left horizontal

set size 1, 0.48
set origin 0, 0.52
set bmargin 0.5
set format x ""
set ylabel "V"
set yrange [-0.2:3.6]
set ytics 1
set key at graph 0.7, graph 0.55
plot data using 1:3 with lines linewidth 1.2 title "OTA output", \
     data using 1:2 with lines linewidth 1.2 title "sensor (top)"

set size 1, 0.27
set origin 0, 0.27
set tmargin 0.5
set ylabel "code"
set yrange [0:280]
set ytics 0, 64, 256
set key top right
plot data using 1:4 with steps linewidth 1.2 linecolor "dark-green" title "trim code"

set size 1, 0.27
set origin 0, 0
set bmargin 3
set format x "%g"
set xlabel "time (us)"
set ylabel "V"
set yrange [-0.2:1.6]
set ytics 0.5
set key at graph 0.7, graph 0.6
plot data using 1:6 with lines linewidth 1.2 title "en", \
     data using 1:5 with lines linewidth 1.2 title "done"
unset multiplot
