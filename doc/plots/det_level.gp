# Detector level against code, held 100 ns a code after the search's null

load plots . "/style.gp"
set title "Detector level above null against code, -30 dBm at 2.44 GHz"
set xlabel "Code"
set ylabel "det_out above null (mV)"
set xrange [-1:32]
set xtics 4

plot for [k = 1:words(corners)] runs . "/detsweep/" . word(corners, k) . "/det_sweep.dat" \
        skip 1 using 1:3 with linespoints ls k pt 7 ps 0.6 title word(corners, k), \
    150 with lines ls 9 title "150 mV limit"
