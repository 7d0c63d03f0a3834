# Terminal, corner colours and the run notes, shared by every plot

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output image
set grid lc rgb "#d8d8d8"
set key outside right top box opaque
set bmargin 6

set style line 1 lc rgb "#1f4e9c" lw 2
set style line 2 lc rgb "#2a9d3a" lw 2
set style line 3 lc rgb "#c0392b" lw 2
set style line 4 lc rgb "#e08a00" lw 2
set style line 9 lc rgb "black" lw 1 dt 2

set label 90 run_note at screen 0.01, 0.05 left font "Sans,7" textcolor rgb "#555555"
set label 91 cells_note at screen 0.01, 0.02 left font "Sans,7" textcolor rgb "#555555"

# band edges, 2.405 and 2.480 GHz
band_edges = "set arrow 91 from 2.405, graph 0 to 2.405, graph 1 nohead lc rgb '#888888' dt 3; set arrow 92 from 2.48, graph 0 to 2.48, graph 1 nohead lc rgb '#888888' dt 3"
