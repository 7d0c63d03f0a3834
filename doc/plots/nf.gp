# Noise figure at the calibrated code of each corner, high mode

load plots . "/style.gp"
set title "Noise figure at the calibrated code, high mode, from .noise"
set xlabel "Frequency (GHz)"
set ylabel "NF (dB)"
set xrange [2.2:2.7]
@band_edges
set offsets 0, 0, 0.5, 0.5

plot for [k = 1:words(corners)] runs . "/curves/" . word(corners, k) . "/wide.dat" skip 1 \
        using 1:6 with lines ls k title sprintf("%s, code %s", word(corners, k), word(codes, k)), \
    6.5 with lines ls 9 title "6.5 dB limit", \
    5 with lines ls 9 dt 3 title "5 dB at tt (stretch)"
