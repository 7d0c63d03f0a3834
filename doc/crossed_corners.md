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

The calibration figures below come from `signoff sim bench/sweep/crossed.toml calib --corner
ss_cold_hv,ss_cold_lowpass,ss_hot_lowpass,ff_hot_lv_lowpass,ff_hot_lv_highpass,ff_cold_highpass,ff_hot_highpass,sf_hot,fs_cold
-j 5` (what `make crossed CROSSED_BENCHES=calib` runs, five at a time) on the design as it
stands, with every block simulated from its merged extraction (lna_core, tank_bank, env_det,
hold_cmp and bias). The tank, signal-path, stability and offset tables are older: they were run
with env_det, hold_cmp and bias on their schematics, before the detector got its level set, and
were not run again. Their benches hold the detector off, and its input path is unchanged but for
the gate resistors (about 10 kohm now, 19 kohm then), which load the tank through the 14 fF
couplings. Each bench ran once at each corner, without mismatch. The locked four are in CI and
in the README; they appear here only where a table compares them. The noise figure's stretch row
and the power row belong to tt alone, so their values at other corners are only for
information.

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

## Signal path and stability

| corner | S11 high (dB) | S11 low (dB) | NF (dB) | low step (dB) | low P1dB (dBm) | power (mW) | mu | mu, 0.01 to 20 GHz | mu, common mode |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | -13.55 | -13.48 | 3.846 | 16.55 | -5.709 | 7.169 | 1.013 | 1.008 | 1.018 |
| ss_cold_lowpass | -14.02 | -13.98 | 4.004 | 13.71 | -5.966 | 5.722 | 1.014 | 1.008 | 1.017 |
| ss_hot_lowpass | -14.75 | -14.88 | 6.028 | 10.81 | -5.812 | 5.651 | 1.017 | 1.008 | 1.017 |
| ff_hot_lv_lowpass | -14.86 | -15.02 | 5.768 | 12.12 | -5.717 | 5.649 | 1.018 | 1.009 | 1.018 |
| ff_hot_lv_highpass | -14.78 | -15.08 | 5.571 | 12.73 | -5.976 | 5.577 | 1.016 | 1.008 | 1.017 |
| ff_cold_highpass | -13.08 | -12.81 | 3.75 | 17.64 | -5.8 | 7.052 | 1.013 | 1.008 | 1.02 |
| ff_hot_highpass | -14.8 | -14.94 | 5.465 | 14.1 | -5.712 | 7.108 | 1.016 | 1.008 | 1.018 |
| sf_hot | -14.98 | -15.21 | 5.677 | 11.57 | -6.281 | 5.427 | 1.015 | 1.007 | 1.016 |
| fs_cold | -13.29 | -13.14 | 3.89 | 16.97 | -5.518 | 7.385 | 1.015 | 1.009 | 1.019 |

Every block works at every crossed corner, and every row that these benches judge is met
there. The low-mode step comes nearest its limits: 10.81 dB at ss_hot_lowpass, where the PMOS
is slow and the hot, smaller coil gives the tank its lowest resistance, and 17.64 dB at
ff_cold_highpass, the other way round. The worst S11 is -12.81 dB (ff_cold_highpass, low mode)
and the worst NF 6.03 dB (ss_hot_lowpass).

## Calibration and comparator

The calib bench runs the whole search from power-up, then reads the detector at the calibrated
code after done, in the same transient.

| corner | calibrated / best code | cal_err (dB) | clocks | gain 2.405 GHz (dB) | gain 2.480 GHz (dB) | det_mv | det_ratio | track settling (mV) | tone-off less null (mV) | held headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 7 / 7 | 0.00 | 34 | 22.94 | 23.86 | 398.3 | 1.936 | 1.06 | 50.6 | 247.9 |
| ss_cold_lowpass | 21 / 21 | 0.00 | 26 | 21.79 | 21.93 | 366.2 | 1.909 | 0.43 | 32.8 | 536.1 |
| ss_hot_lowpass | 18 / 18 | 0.00 | 18 | 16.01 | 16.49 | 205.5 | 1.977 | 0.94 | -41.4 | 759.2 |
| ff_hot_lv_lowpass | 19 / 19 | 0.00 | 22 | 16.64 | 17.11 | 201.5 | 1.962 | 0.61 | -30.9 | 651.3 |
| ff_hot_lv_highpass | 7 / 7 | 0.00 | 34 | 17.46 | 18.05 | 352.5 | **1.711** | 0.49 | 28.3 | 357.0 |
| ff_cold_highpass | 9 / 9 | 0.00 | 30 | 23.69 | 23.92 | 428.8 | 1.912 | 0.70 | 35.8 | 233.9 |
| ff_hot_highpass | 7 / 7 | 0.00 | 34 | 18.07 | 18.68 | 394.0 | 1.894 | 1.05 | 51.2 | 474.7 |
| sf_hot | 7 / 8 | 0.00 | 34 | 17.10 | 17.78 | 365.1 | 1.883 | 2.10 | 37.4 | 395.7 |
| fs_cold | 19 / 20 | 0.07 | 22 | 22.24 | 23.13 | 427.5 | 1.912 | 0.52 | 19.9 | 634.6 |

The search ends within 0.07 dB of its best code at every crossed corner. det_mv is at least
201.5 mV everywhere (ff_hot_lv_lowpass, against at least 150 mV), where the first detector gave
80 mV, because the level set takes the conversion down by up to about 6 at the strong corners and
leaves it whole at the weak ones. det_ratio is at least 1.883 everywhere but at ff_hot_lv_highpass,
where it is 1.711 against at least 1.8 and stays a pending item of our own. Its cause was not
run down; the level there is near the others, so the compression lies in the pair or the output
stage at 1.62 V and 85 C rather than at the top of det_out's range. The tracks and the
tone-off level miss as at the locked corners with the detector drawn (pending, with the records
of the attempts).

The offset bench ran once at each corner without mismatch in the earlier design, so it shows
that the comparator decides and the holds settle there. Its 3 sigma figure needs samples and is
taken at the locked corners (record of the detector sweep).

| corner | offset, worst of three levels (mV) | hold time constant (ns) |
|---|---|---|
| ss_cold_hv | -0.55 | 0.76 |
| ss_cold_lowpass | -1.02 | 1.46 |
| ss_hot_lowpass | -0.39 | 0.97 |
| ff_hot_lv_lowpass | -0.23 | 0.73 |
| ff_hot_lv_highpass | -0.86 | 0.86 |
| ff_cold_highpass | -0.39 | 0.55 |
| ff_hot_highpass | -1.17 | 0.63 |
| sf_hot | -0.86 | 1.12 |
| fs_cold | 0.08 | 0.51 |
