# det_off_shift on the drawn detector, attempt 2: held gates shielded in the drawing

The extraction of the first drawing coupled det_out to the output memory's gate by 4.0 fF and to
the fold memory's gate by 2.75 fF, and the fold memory's gate to the output memory's by 2.15 fF.
A redrawing moved the memory gates away from det_out, return and the null controls and shielded
the remaining crossings with supply metal, with the pair's and replica's gate networks kept
symmetric. It was not kept, because the figure did not come within the limit.

Runs: the detector bench of the drawn-block configuration on three successive redrawings of the
same design, extracted (det_off_shift_mv, mV).

| redrawing | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| first | -0.5 | -20.1 | -9.5 | 3.2 |
| second | 23.1 | -4.3 | | |
| third | 23.8 | -3.6 | | 29.0 |
| last, timing nets between vss shields, design before the 10 kohm gate resistors and 20 uA pbias | 0.5 | -21.6 | -7.0 | 3.4 |
| schematic, same design | 3.8 | -3.2 | 0.1 | 8.3 |

The last redrawing cut the held nodes' coupling to other nets to 0.6 to 1.7 fF (from 2.5 to
6.6 fF) and found the largest cause on the first drawing: the fold memory's control ran beside
the bias source's node (10.5 fF), so its release kicked pbias and vcas. It grew the cell from
15765 to 19686 um2. The tone-off level still moves by about 40 mV per fF between sum_gate and its
switch controls, so a drawing would have to hold that coupling to about 0.07 fF. A larger
sum_gate capacitor (0.2 pF against 0.5 pF for the other memories) would cut it about in
proportion.

Result: the figure moved by tens of mV between redrawings and corners, and no redrawing met
at most 10 mV at every corner (ss_cold -21.6 mV on the last).
