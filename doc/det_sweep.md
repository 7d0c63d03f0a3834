# Detector level against code

This is the record of `make det-sweep`, which runs the command bench `detsweep` of
`bench/sweep/det_sweep.toml` (`tclsh bench/calib.tcl sweep`) at the four locked corners, side
by side. Every figure here is from the schematic with estimated wire loads, without mismatch.

## How the sweep runs

The bench first takes the gain at 2.44 GHz of all 32 codes from the same .ac deck as calib. It
then runs one transient from power-up with the -30 dBm tone on. det_en and det_null follow the
search's own timing, so the detector is nulled at code 16 exactly as in a calibration. From
312.5 ns the code steps through the best gain code and six codes either side (clamped to 0 and
31), 40 ns each. Each level is read over the last 15 ns of its step where it has settled (the
reading fails if it still moves by more than 1 mV). The level is quoted above det_out at the
end of the null window, which is how the holds see it in a search.

The held difference is what the comparator sees one code either side of the detector's peak,
|L(c+2) - L(c-2)| for c one below and one above the peak, with c clamped to the search's 2..29.
It is set against three times the 3 sigma offset of the hold and comparator at the same corner,
from the offset bench with 30 samples (the worst of its three levels, 0.68, 0.9 and 1.43 V, in
each sample). The distance between the detector's peak and the gain's peak has a limit of
2 codes.

## Results

| corner | best gain code | detector peak | distance | held diff. below (centre) | held diff. above (centre) | offset 3 sigma | 3 x offset | held diff. met |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 11 | 2 | 16.8 mV (10) | 2.9 mV (12) | 7.90 mV | 23.7 mV | no |
| ss_cold | 3 | 1 | 2 | 16.9 mV (2) | 16.9 mV (2) | 9.68 mV | 29.0 mV | no |
| ss_hot | 1 | 0 | 1 | 22.0 mV (2) | 22.0 mV (2) | 10.52 mV | 31.6 mV | no |
| ff_cold | 31 | 31 | 0 | 9.5 mV (29) | 9.5 mV (29) | 7.61 mV | 22.8 mV | no |

The peak distance is within its 2 codes at every corner. The held difference next to the peak is
below three times the offset's 3 sigma at every corner, so the plan's margin for the dead band
is not met. The calibration error stays small all the same (0.04 to 0.29 dB in calib, with and
without mismatch), because the gain is just as flat as the level where the held difference is
small: at tt the gain of codes 10 to 15 lies within 0.19 dB, and at ss_cold, ss_hot and
ff_cold the peak sits at the end of the bank, where the search's clamp decides.

## Level against code

Level is det_out in V, above null is the level less det_out at the end of the null window in mV,
and gain is the .ac gain at 2.44 GHz in dB.

### tt (1.8 V, 27 C), null 0.867 V

| code | level | above null | gain |
|---|---|---|---|
| 7 | 1.154 | 287.5 | 19.61 |
| 8 | 1.159 | 292.8 | 19.74 |
| 9 | 1.169 | 302.1 | 19.93 |
| 10 | 1.174 | 307.3 | 20.05 |
| 11 | 1.179 | 312.3 | 20.17 |
| 12 | 1.176 | 309.6 | 20.19 |
| 13 | 1.176 | 309.6 | 20.24 |
| 14 | 1.171 | 304.4 | 20.21 |
| 15 | 1.166 | 299.6 | 20.19 |
| 16 | 1.147 | 280.7 | 19.95 |
| 17 | 1.139 | 272.7 | 19.85 |
| 18 | 1.127 | 260.7 | 19.68 |
| 19 | 1.117 | 250.3 | 19.53 |

### ss_cold (1.62 V, -40 C), null 0.806 V

| code | level | above null | gain |
|---|---|---|---|
| 0 | 1.435 | 628.8 | 23.07 |
| 1 | 1.441 | 635.7 | 23.30 |
| 2 | 1.440 | 634.4 | 23.40 |
| 3 | 1.436 | 630.1 | 23.44 |
| 4 | 1.418 | 611.9 | 23.26 |
| 5 | 1.400 | 594.3 | 23.10 |
| 6 | 1.370 | 564.6 | 22.78 |
| 7 | 1.339 | 533.0 | 22.47 |
| 8 | 1.285 | 479.8 | 21.90 |
| 9 | 1.247 | 441.7 | 21.50 |

The top compresses here, because the output mirror leaves saturation above about 1.4 V (Design
notes, Detector, hold and search).

### ss_hot (1.62 V, 85 C), null 0.823 V

| code | level | above null | gain |
|---|---|---|---|
| 0 | 1.036 | 212.6 | 17.50 |
| 1 | 1.035 | 211.3 | 17.51 |
| 2 | 1.029 | 206.1 | 17.43 |
| 3 | 1.024 | 200.8 | 17.36 |
| 4 | 1.014 | 190.6 | 17.16 |
| 5 | 1.006 | 182.8 | 17.01 |
| 6 | 0.996 | 172.8 | 16.79 |
| 7 | 0.987 | 164.0 | 16.58 |

### ff_cold (1.98 V, -40 C), null 0.912 V

| code | level | above null | gain |
|---|---|---|---|
| 25 | 1.350 | 438.5 | 22.57 |
| 26 | 1.363 | 451.3 | 22.76 |
| 27 | 1.377 | 465.4 | 22.96 |
| 28 | 1.379 | 467.2 | 23.04 |
| 29 | 1.387 | 474.9 | 23.19 |
| 30 | 1.386 | 474.2 | 23.25 |
| 31 | 1.387 | 474.9 | 23.33 |

## Runs

The sweep is `make det-sweep` (four corners, schematic). The offsets are `signoff sim
signoff/rein_tank.toml offset --corner CORNER -j 4` at each corner with the row's 30 samples
(schematic). The levels of the offset bench are those of ss_cold at every corner, so at the
other corners it covers more than the detector's own range there.
