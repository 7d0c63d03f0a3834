# track_settling at ss_hot, attempt 1: a lower load with a higher output gain

After a code change the tank's swing dips to about half for about 7 ns at ss_hot before it
settles on its new tuning, and det_out must then settle within the rest of the 25 ns track. With
a 1.9 kohm load and an output gain of 5, det_out's own node settled with about 1.6 ns. The load
was halved to 0.95 kohm and the output gain doubled to 10, which keeps the conversion (commit
"env_det: load halved with the output at a gain of 10").

Runs: `signoff sim signoff/rein_tank.toml calib --corner ss_hot --samples 0` with env_det on its
schematic and the other blocks extracted.

Result: track_settle_mv 3.26 before, 1.31 after, against at most 1.
