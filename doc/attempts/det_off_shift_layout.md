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

Result: the figure moved by tens of mV between redrawings and corners, and no redrawing met
at most 10 mV at every corner.
