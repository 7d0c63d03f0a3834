# Detector level against code

This is the record of `make det-sweep`, which runs the command bench `detsweep` of
`bench/sweep/det_sweep.toml` (`tclsh bench/calib.tcl sweep`) at the four locked corners, side
by side. The figures below come from that command run on the design as it stands (lna_core and
tank_bank extracted with wiring capacitance, env_det, hold_cmp and bias on their schematics,
without mismatch), with the offsets from `signoff sim signoff/rein_tank.toml offset --corner
tt,ss_cold,ss_hot,ff_cold --samples 30`.

This record is of the first detector (no level set) and was not run again for the detector
with its level set and every block drawn. With the level set, the held levels near the peak stand
near T = 0.209 vdd above the null at every corner, so the held difference next to the peak is a
fixed fraction of T that follows the tank's Q. Three times the offset's 3 sigma is now 17.4,
16.9 and 18.1 mV at tt, ss_hot and ff_cold (`signoff sim signoff/rein_tank.toml offset --corner
tt,ss_hot,ff_cold --samples 30` with hold_cmp extracted and env_det on its schematic, offset
3 sigma 5.81, 5.64 and 6.04 mV) and follows the offset row at ss_cold in CI.

## How the sweep runs

The bench first takes the gain at 2.44 GHz of all 32 codes from the same .ac deck as calib. It
then runs one transient from power-up with the -30 dBm tone on and a 7.9 ps step limit. det_en
and det_null follow the search's own timing, so the detector is nulled at code 16 exactly as in
a calibration. From 312.5 ns the code steps through the best gain code and six codes either side
(clamped to 0 and 31), 100 ns each. Each level is read over the last 15 ns of its step where it
has settled (the reading fails if it still moves by more than 1 mV) and is quoted above det_out
at the end of the null window, which is how the holds see it in a search.

The held difference is what the comparator sees one code either side of the detector's peak,
|L(c+2) - L(c-2)| for c one below and one above the peak, with c clamped to the search's 2..29.
It is set against three times the offset of the hold and comparator at the same corner, taken
as the larger of |mean - 3 sigma| and |mean + 3 sigma| over 30 samples (the worst of the three
levels 0.68, 0.9 and 1.43 V in each sample). The distance between the detector's peak and the
gain's peak has a limit of 2 codes.

## Results

| corner | best gain code | detector peak | distance | held diff. below (centre) | held diff. above (centre) | offset, 3 sigma | 3 x offset | held diff. met |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 14 | 0 | 22.3 mV (13) | 39.1 mV (15) | 5.93 mV | 17.8 mV | yes |
| ss_cold | 9 | 9 | 0 | 56.7 mV (8) | 128.1 mV (10) | 7.54 mV | 22.6 mV | yes |
| ss_hot | 7 | 7 | 0 | 23.5 mV (6) | 16.6 mV (8) | 7.91 mV | 23.7 mV | no |
| ff_cold | 23 | 23 | 0 | 19.2 mV (22) | 64.1 mV (24) | 5.56 mV | 16.7 mV | yes |

The detector's peak and the gain's peak fall on the same code at every corner. Before the
transients had a step limit, the peak lay one to two codes below the gain's, because the
integration pulled the tank's resonance low (design notes, resonance pulled low by the
integration step). The held difference next to the peak clears three times the offset at tt,
ss_cold and ff_cold. At ss_hot, where the level is lowest (195 mV at the peak), it is 23.5 and
16.6 mV against 23.7 mV, so the plan's margin is not met there and the item stays pending. A
comparator that decided wrongly there would stop the search one or two codes from the peak,
which costs at most 0.35 dB at ss_hot (gain column below). Every calibration run at ss_hot,
with and without mismatch, ended within 0.08 dB of its best code.

## Level against code

Above null is det_out less its level at the end of the null window, and gain is the .ac gain at
2.44 GHz.

### tt (1.8 V, 27 C), null 0.867 V

| code | above null (mV) | gain (dB) |
|---|---|---|
| 8 | 205.8 | 18.32 |
| 9 | 225.9 | 18.76 |
| 10 | 247.4 | 19.20 |
| 11 | 265.6 | 19.54 |
| 12 | 281.7 | 19.83 |
| 13 | 290.6 | 19.99 |
| 14 | 292.3 | 20.04 |
| 15 | 288 | 19.99 |
| 16 | 267.3 | 19.66 |
| 17 | 251.5 | 19.39 |
| 18 | 230.5 | 18.99 |
| 19 | 211.4 | 18.60 |
| 20 | 187.2 | 18.04 |

### ss_cold (1.62 V, -40 C), null 0.807 V

| code | above null (mV) | gain (dB) |
|---|---|---|
| 3 | 326.6 | 19.41 |
| 4 | 399.5 | 20.35 |
| 5 | 465.2 | 21.13 |
| 6 | 532.9 | 21.93 |
| 7 | 579.9 | 22.55 |
| 8 | 608.1 | 23.01 |
| 9 | 609.9 | 23.09 |
| 10 | 589.6 | 22.84 |
| 11 | 552.1 | 22.38 |
| 12 | 480 | 21.56 |
| 13 | 416.2 | 20.83 |
| 14 | 347.3 | 19.96 |
| 15 | 293.3 | 19.19 |

### ss_hot (1.62 V, 85 C), null 0.825 V

| code | above null (mV) | gain (dB) |
|---|---|---|
| 1 | 123 | 15.07 |
| 2 | 138.1 | 15.60 |
| 3 | 152.3 | 16.05 |
| 4 | 168.6 | 16.51 |
| 5 | 180.8 | 16.83 |
| 6 | 190.5 | 17.06 |
| 7 | 195.3 | 17.18 |
| 8 | 192.1 | 17.11 |
| 9 | 185.6 | 16.96 |
| 10 | 173.9 | 16.67 |
| 11 | 161.2 | 16.33 |
| 12 | 143.7 | 15.81 |
| 13 | 130.1 | 15.36 |

### ff_cold (1.98 V, -40 C), null 0.912 V

| code | above null (mV) | gain (dB) |
|---|---|---|
| 17 | 322.8 | 21.41 |
| 18 | 357.1 | 21.90 |
| 19 | 388.4 | 22.32 |
| 20 | 420 | 22.73 |
| 21 | 442.1 | 23.00 |
| 22 | 455.5 | 23.18 |
| 23 | 459.3 | 23.25 |
| 24 | 439.2 | 23.07 |
| 25 | 420.9 | 22.89 |
| 26 | 391.5 | 22.57 |
| 27 | 363.1 | 22.22 |
| 28 | 323.1 | 21.67 |
| 29 | 294.4 | 21.23 |
