# Datasheet plots

The images in doc/img are drawn by `make plots`. It runs the benches curves, detsweep and
compression of `bench/sweep/plots.toml` at tt, ss_cold, ss_hot and ff_cold, two runs at a time,
into build/plots, and then draws them with the gnuplot scripts in this folder (`tclsh
doc/plots/plots.tcl build/plots doc/img`). lna_core and tank_bank are simulated from their
extraction with wiring capacitance, and env_det, hold_cmp and bias from their schematics, without
mismatch. The images were made from the revision that commits them, and each one names its bench
in a note under the plot. gnuplot is the Debian package gnuplot-nox. CI does not need it.

The curves bench first runs a calibration from power-up (`tclsh bench/calib.tcl main`) in its
own run folder. At the code that the search ends on, it then runs one .ac sweep per mode and a
.noise sweep in high mode from 2.2 to 2.7 GHz in 1 MHz steps. Note that S11 and NF are taken
here at the calibrated code, while the s11 and noise benches of the sign-off take the code of
best gain at 2.44 GHz. In this run the two codes differ only at tt (13 against 14).

| image | shows | bench and data |
|---|---|---|
| gain.png | Gain from the input pins to the tank at the calibrated code, high mode at every corner and low mode at tt, with the band edges and the 13 dB limit | curves, wide.dat |
| s11.png | S11 against 100 ohm at the calibrated code in both modes, with the -8 dB limit | curves, wide.dat |
| nf.png | NF in high mode at the calibrated code from .noise with the source at 290 K, with the 6.5 dB limit and the 5 dB stretch goal at tt | curves, wide.dat |
| det_level.png | det_out above its null level against code for the -30 dBm tone, each code held 100 ns as in `make det-sweep` | detsweep, det_sweep.dat |
| calib_trace.png | Bank code, det_out and both holds during the search at tt | curves, trace.dat (from the search transient) |
| compression.png | Low-mode output against available input power at 2.44 GHz at tt, at the code of best gain, with the 1 dB compression point | compression, compression.dat and p1db.dat |

## Figures of the run

These are the figures that the benches printed for the committed images, from the commands of
`make plots` run seven at a time on this revision (15 minutes on 8 cores). The compression
sweep now starts at -20 dBm after its small-signal point at -40 dBm, so its plot has fewer
points below -20 dBm than before, with the same P1dB.

| corner | calibrated code | best code | peak gain | peak at | gain at 2.405 / 2.480 GHz | S11 in band, high / low | NF at 2.44 GHz | detector peak |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 14 | 20.33 dB | 2.504 GHz | 19.55 / 20.28 dB | -14.65 / -14.59 dB | 4.80 dB | 292.3 mV (code 14) |
| ss_cold | 9 | 9 | 23.12 dB | 2.454 GHz | 22.78 / 23.03 dB | -14.04 / -14.09 dB | 3.91 dB | 609.9 mV (code 9) |
| ss_hot | 7 | 7 | 17.49 dB | 2.515 GHz | 16.83 / 17.43 dB | -14.54 / -14.77 dB | 5.82 dB | 195.3 mV (code 7) |
| ff_cold | 23 | 23 | 23.31 dB | 2.460 GHz | 22.88 / 23.26 dB | -13.24 / -12.97 dB | 3.84 dB | 459.3 mV (code 23) |

The band-edge gains equal those of the calibration's own 32-code sweep at every corner. In low
mode at tt and code 13 the gain is 6.10 dB at 2.44 GHz and peaks at 6.22 dB at 2.622 GHz. The
low-mode input P1dB at tt and code 14 is -5.82 dBm, with -8.68 dBV at the output. The search at
tt ends after 17 clocks.
