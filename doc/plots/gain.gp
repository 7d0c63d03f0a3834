# Gain against frequency at the calibrated code of each corner

load plots . "/style.gp"
set title "Gain at the calibrated code, input pins to tank"
set xlabel "Frequency (GHz)"
set ylabel "Gain (dB)"
set xrange [2.2:2.7]
@band_edges
set offsets 0, 0, 1, 1

plot for [k = 1:words(corners)] runs . "/curves/" . word(corners, k) . "/wide.dat" skip 1 \
        using 1:2 with lines ls k title sprintf("%s high, code %s", word(corners, k), word(codes, k)), \
    runs . "/curves/tt/wide.dat" skip 1 using 1:3 with lines ls 1 dt 4 title sprintf("tt low, code %s", word(codes, 1)), \
    13 with lines ls 9 title "13 dB limit"
