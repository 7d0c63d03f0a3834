# Input match at the calibrated code of each corner, both modes

load plots . "/style.gp"
set title "S11 against 100 ohm at the calibrated code"
set xlabel "Frequency (GHz)"
set ylabel "S11 (dB)"
set xrange [2.2:2.7]
@band_edges
set yrange [*:0]

plot for [k = 1:words(corners)] runs . "/curves/" . word(corners, k) . "/wide.dat" skip 1 \
        using 1:4 with lines ls k title sprintf("%s high", word(corners, k)), \
    for [k = 1:words(corners)] runs . "/curves/" . word(corners, k) . "/wide.dat" skip 1 \
        using 1:5 with lines ls k dt 4 title sprintf("%s low", word(corners, k)), \
    -8 with lines ls 9 title "-8 dB limit"
