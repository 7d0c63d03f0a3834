# Code and detector during a calibration from power-up at tt

load plots . "/style.gp"
set multiplot title sprintf("Calibration from power-up at tt, -30 dBm at 2.44 GHz, ends at code %s", word(codes, 1))
trace = runs . "/curves/tt/trace.dat"
set xrange [150:*]
set lmargin 10
set rmargin 19

set origin 0, 0.58
set size 1, 0.36
set bmargin 0
set tmargin 1
set format x ""
set ylabel "Code"
set yrange [-1:32]
set ytics 8
plot trace skip 1 using 1:2 with steps ls 1 title "bank code"

set origin 0, 0.12
set size 1, 0.44
set bmargin 2
set tmargin 0
set format x "%g"
set xlabel "Time (ns)"
set ylabel "Level (V)"
set autoscale y
set ytics autofreq
plot trace skip 1 using 1:3 with lines lc rgb "#aaaaaa" lw 1 title "det_out", \
    trace skip 1 using 1:4 with lines ls 3 title "hold1", \
    trace skip 1 using 1:5 with lines ls 2 title "hold2"
unset multiplot
