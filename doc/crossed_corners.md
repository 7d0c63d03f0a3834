# Crossed corners

The locked corners cross process, supply, temperature and passives in one way only: slow with
high passives at 1.62 V, and fast with low passives at 1.98 V. The specification's ranges allow
the other combinations too, and the tank's centre moves mostly with the passives while the gain,
match and noise move mostly with the process and temperature. The corners below cross them the
other way. They are defined in `bench/sweep/crossed.toml` and run outside CI by `make crossed`.

| corner | process | vdd (V) | temp (C) | res and cap | lcoil_scale |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -40 | high | 1.05 |
| ss_cold_lowpass | ss | 1.62 | -40 | low | 0.95 |
| ss_hot_lowpass | ss | 1.62 | 85 | low | 0.95 |
| ff_hot_lv_lowpass | ff | 1.62 | 85 | low | 0.95 |
| ff_hot_lv_highpass | ff | 1.62 | 85 | high | 1.05 |
| ff_cold_highpass | ff | 1.98 | -40 | high | 1.05 |
| ff_hot_highpass | ff | 1.98 | 85 | high | 1.05 |
| sf_hot | sf | 1.62 | 85 | high | 1.05 |
| fs_cold | fs | 1.98 | -40 | low | 0.95 |

## What was run

Every figure below comes from `signoff sim bench/sweep/crossed.toml BENCH --corner X` with
tank_bank extracted from its layout (wiring capacitance only) and lna_core, env_det, hold_cmp
and bias on their schematics, unless a section says otherwise. The crossed corners were run by
`make crossed`, the locked four by the same command with `--corner tt,ss_cold,ss_hot,ff_cold`.
Each bench ran once at each corner, without mismatch.

The calib and offset benches were not run at the crossed corners, because the detector, hold and
search are being reworked. `make crossed CROSSED_BENCHES="calib offset"` runs them once that
work lands. The noise figure's stretch row and the power row belong to tt alone, so their values
at other corners are only for information.

## Tank

The best code is the 32-code maximum of the gain at 2.44 GHz (tune bench). C(27)/C(4) is taken
from the tank's resonance as (f0(4)/f0(27))^2, so it includes every capacitance on the tank.
The gain is at the best code, input pins to tank. Bank Q is the least Q of a step that adds
loss (bank_q bench, the bank alone).

| corner | best code | C(27)/C(4) | gain 2.405 GHz (dB) | gain 2.480 GHz (dB) | bank Q |
|---|---|---|---|---|---|
| ss_cold_hv | 9 | 1.75 | 23.5 | 23.8 | 58.4 |
| ss_cold_lowpass | 22 | 1.56 | 21.9 | 22.4 | 63.0 |
| ss_hot_lowpass | 20 | 1.54 | 16.2 | 16.6 | 40.2 |
| ff_hot_lv_lowpass | 21 | 1.60 | 16.8 | 17.2 | 48.9 |
| ff_hot_lv_highpass | 9 | 1.80 | 17.7 | 18.0 | 38.0 |
| ff_cold_highpass | 10 | 1.83 | 23.8 | 24.2 | 95.2 |
| ff_hot_highpass | 9 | 1.80 | 18.3 | 18.6 | 42.7 |
| sf_hot | 9 | 1.82 | 17.4 | 17.8 | 39.0 |
| fs_cold | 22 | 1.54 | 22.7 | 23.1 | 81.4 |
| tt (locked) | 14 | 1.67 | 19.7 | 20.1 | 53.6 |
| ss_cold (locked) | 9 | 1.75 | 22.8 | 23.0 | 48.1 |
| ss_hot (locked) | 7 | 1.73 | 16.8 | 17.4 | 31.8 |
| ff_cold (locked) | 23 | 1.61 | 22.9 | 23.3 | 136 |

The tune and bank_q rows above were run again once the bank had its restore devices (see the
design notes), with lna_core extracted from its layout as well. They span C(27)/C(4) of 1.54 to
1.83 and best codes of 7 to 23. The bank's own B/G is at least 48.3 (ss_hot).

At the locked corners the whole calibration was also run on the drawn bank, by
`signoff sim signoff/rein_tank_core.toml calib --corner X` (tank_bank extracted, the other
blocks on their schematics, the current detector).

| corner | calibrated code | best code | cal_err (dB) | clocks | gain 2.405 GHz (dB) | gain 2.480 GHz (dB) | det_mv |
|---|---|---|---|---|---|---|---|
| tt | 13 | 15 | 0.42 | 17 | 19.04 | 20.23 | 400 |
| ss_cold | 9 | 10 | 0.29 | 25 | 22.09 | 23.37 | 449 |
| ss_hot | 7 | 9 | 0.29 | 29 | 16.42 | 17.42 | 215 |
| ff_cold | 23 | 25 | 0.12 | 25 | 22.44 | 23.51 | 668 |

The search still stops up to two codes below the gain's peak, because the detector's peak lies
below it. With steps of about 1.2% of f0 near the middle of the range, two codes cost 0.42 dB at
tt, against 0.5 dB allowed.

## Other blocks

| corner | S11 high (dB) | S11 low (dB) | NF (dB) | low step (dB) | low P1dB (dBm) | power (mW) | mu |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | -13.95 | -13.85 | 3.76 | 16.43 | -5.60 | 7.18 | 1.014 |
| ss_cold_lowpass | -14.71 | -14.51 | 3.91 | 13.58 | -5.88 | 5.73 | 1.016 |
| ss_hot_lowpass | -15.90 | -16.04 | 5.84 | 10.76 | -5.74 | 5.65 | 1.019 |
| ff_hot_lv_lowpass | -15.90 | -16.02 | 5.61 | 12.08 | -5.67 | 5.48 | 1.018 |
| ff_hot_lv_highpass | -16.01 | -16.18 | 5.42 | 12.68 | -5.98 | 5.42 | 1.016 |
| ff_cold_highpass | -13.77 | -13.12 | 3.67 | 17.54 | -5.79 | 6.95 | 1.013 |
| ff_hot_highpass | -15.87 | -15.85 | 5.32 | 14.05 | -5.68 | 6.86 | 1.016 |
| sf_hot | -16.12 | -16.39 | 5.52 | 11.50 | -6.33 | 5.33 | 1.016 |
| fs_cold | -13.82 | -13.42 | 3.81 | 16.85 | -5.33 | 7.43 | 1.016 |
| tt (locked) | -15.45 | -15.32 | 4.67 | 13.85 | -5.77 | 6.29 | 1.016 |
| ss_cold (locked) | -14.84 | -14.67 | 3.81 | 14.22 | -6.31 | 5.64 | 1.014 |
| ss_hot (locked) | -15.77 | -16.05 | 5.64 | 11.35 | -6.23 | 5.56 | 1.017 |
| ff_cold (locked) | -13.61 | -13.29 | 3.76 | 16.86 | -5.54 | 7.09 | 1.015 |

Every block works at every crossed corner and every row that the benches above judge is met
there. The low-mode step comes nearest its limits. It is 10.76 dB at ss_hot_lowpass, where the PMOS
is slow and the hot, smaller coil gives the tank its lowest resistance, and 17.54 dB at
ff_cold_highpass, the other way round. The worst NF is 5.84 dB, also at ss_hot_lowpass.

## Centring with the core's extracted capacitance

lna_core is not drawn in this branch, so the runs above have the core's schematic. For the
centring, the tune bench was also run by hand with a copy of the lna_core schematic whose tank
wire estimates were replaced by the extracted values of the drawn core (outp 2.50 fF and outn
2.99 fF to vss, 4.94 fF between them, and 10.1 and 9.1 fF to the core's inner nets) and whose
cascode drain junctions were those of its layout. That copy is not kept in the project. With
it, the best code and C(27)/C(4) were:

| corner | best code | C(27)/C(4) | corner | best code | C(27)/C(4) |
|---|---|---|---|---|---|
| tt | 15 | 1.73 | ss_hot_lowpass | 21 | 1.59 |
| ss_cold | 10 | 1.81 | ff_hot_lv_lowpass | 22 | 1.65 |
| ss_hot | 9 | 1.79 | ff_hot_lv_highpass | 10 | 1.88 |
| ff_cold | 23 | 1.67 | ff_cold_highpass | 11 | 1.89 |
| ss_cold_hv | 10 | 1.82 | ff_hot_highpass | 10 | 1.88 |
| ss_cold_lowpass | 23 | 1.61 | sf_hot | 10 | 1.90 |
| fs_cold | 23 | 1.59 | | | |

The best code stays within 9 to 23 at all thirteen corners, so there are five codes of margin
below and four above for the detector's switches and the difference between this estimate and
the drawn core. Once lna_core is drawn in the project, its layout key goes into
`bench/sweep/crossed.toml` and these runs are repeated with it.
