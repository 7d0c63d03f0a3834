# Low-mode compression at 2.44 GHz, tt, at the code of best gain

load plots . "/style.gp"
set key inside left top
set title sprintf("Low mode at code %s, output against input power at 2.44 GHz, tt", low_code)
set xlabel "Available input power (dBm)"
set ylabel "Output, differential peak (dBV)"
sweep = runs . "/compression/tt/compression.dat"
point = runs . "/compression/tt/p1db.dat"

stats point skip 1 using 1 name "input" nooutput
stats point skip 1 using 2 name "output" nooutput
set label 1 sprintf("P1dB %.1f dBm", input_min) at input_min, output_min offset 1, -1 left

plot sweep skip 1 using 1:3 with lines ls 9 title "small-signal gain", \
    sweep skip 1 using 1:2 with linespoints ls 1 pt 7 ps 0.6 title "output", \
    point skip 1 using 1:2 with points ls 3 pt 6 ps 2 title "1 dB compression"
