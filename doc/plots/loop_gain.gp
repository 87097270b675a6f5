# loop gain and phase against frequency, one curve per sensor resistance
# data: a block per resistance (frequency_hz gain_db phase_deg)
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output out
n = words(titles)

set multiplot layout 2,1
set logscale x
set xrange [1:1e7]
set format x "%.0s%c"
set grid
set lmargin 9
set key top right
set ylabel "gain (dB)"
set format x ""
set bmargin 0.5
plot for [i=1:n] data index i-1 using 1:2 with lines linewidth 1.5 title word(titles, i), \
     0 with lines dashtype 2 linecolor "gray" notitle

set format x "%.0s%c"
set bmargin 3
set tmargin 0.5
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set yrange [-180:0]
set ytics 45
plot for [i=1:n] data index i-1 using 1:3 with lines linewidth 1.5 notitle
unset multiplot
