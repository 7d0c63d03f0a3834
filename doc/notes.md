# Design notes

Each failure met while the first cut was built, with its cause and fix. Figures are schematic
unless a note says otherwise.

## Circuits

**Core starved at ss_cold.** The bias block first used a pfet_01v8 PMOS master, which needed
about 1.3 V of gate drive. The NMOS output feeding it was pushed into triode (0.09 V across it)
and the core lost about 10% of its current. The master and its copies are now
pfet_01v8_lvt, which leaves 0.5 V on that NMOS at ss_cold.

**Noise figure over budget.** With a 28 um common-gate device and a sink at 0.3 V of overdrive,
hand runs of the noise bench on the core blocks read 5.15 dB at tt and 6.23 dB at ss_hot. The kit's short LVT device has a
noise factor near 1.5, and the sink's 8.3 mS added its own noise at the source. The CG device is
now 40 um, so 2 gm is above 1/(50 ohm) and the input is a little overmatched, and the sink runs
at about 0.37 V of overdrive with L = 0.5 um. NF is now 4.7 dB at tt and 5.6 dB at ss_hot (noise
bench in CI).

**Uneven bank steps.** Switches drawn as one device with shared fingers gave steps of 0.48 to
0.86% of f0. Each bit's switch is now m copies of the unit switch, so the off capacitance scales
with the bit weight, and the largest step is 0.72% (hand runs of the bank at tt).

**Hold switches disturbing each other.** Clock 2 opens hold 1 and closes hold 2 at the same
edge. The charge kick of hold 2's switch on det_out landed on hold 1 before it was open. Each
switch gate now waits for the other control through two slow inverters.

## Benches and measurement

**Source arms at the wrong noise temperature.** In ngspice-45, an instance `temp=16.85` on a
resistor is taken relative to TNOM, so the arms made noise at 317 K at every corner and NF read
high. The noise bench now sets each arm's `dtemp` to 16.85 C less the circuit temperature, and
the arms' referred noise equals that of 100 ohm at 290 K.

**Stray figures.** ngspice `meas` prints `name = value from=...` lines, which signoff reads as
figures. The benches write data with `wrdata` and our Tcl scripts compute the figures.

**Calibration transient stalled.** With a 10 ps step limit, the whole-circuit transient stopped
at 62.5 ns, the first clock edge during the supply ramp, with "timestep too small" on the rst_n
source. Without the limit it runs through (about 55k points over 1.5 us, set by the tone), so
the calib bench gives no step limit. Why the limit stalls the solver there was not found, so
this is a workaround, not a fix at the cause.

**Gain of -60 dB in the code sweep.** The first .ac deck of the calib bench shared the ramped
supply and reference of the transient, whose value at time zero is 0 V, so the operating point
had no supply. The .ac deck now has steady sources.

**Corner spread of the coil hidden.** The coil file first set `.param lcoil_scale=1`. In a deck
that includes it after the corner's header, the last `.param` wins, so every corner would have
seen the nominal coil. The file now sets no default, and the calib bench repeats the corner's
parameters at the end of each deck, as signoff does.

**Offset decisions read by meas.** The offset bench first read each decision with `meas ...
find ... at=104n`. A failed meas keeps its old value, so a failure would have repeated the
previous trial's decision silently. The decision is now the last point of the latched output.

## Logic and co-simulation

**Search landed at code 14 in 7 clocks.** The adc_bridge on the clock had two thresholds, and
between them it gives an unknown, which Icarus takes as two rising edges for every real one.
Both thresholds are now vdd/2.

**Unknown outputs reported after reset.** Icarus 13 returns true for `$isunknown` of a
concatenation even when every bit is known. The testbench checks each output by an XOR
reduction. A rst_n declared with an initial 0 also gave no negedge, so the testbench drives it
from X to 0 at 1 ns.

**Constant selects in always blocks.** Icarus reported "sorry: constant selects in always_*".
The midpoint of two centres is now a continuous assignment.

## Checks made by hand

**One mismatch draw a run.** The offset bench bisects by alterparam and reset. Two runs of
`signoff sim` with the same three samples at ss_cold gave the same offsets sample by sample
(-0.049, 0.010 and 0.244 mV with the hold block of that time). The bench also repeats its final
bracket after a reset on every sample, which the project's own row `offset_one_draw` holds to 1.

## Detector, hold and search

Figures in this section are from the schematic. "Block bench" means a hand-run deck of env_det
with bias, an ideal differential tone on the tank nodes and a 0.5 pF hold, which is not kept in
the project. "calib" is `signoff sim signoff/rein_tank.toml calib` at the corner named.

**The first cut's detector under mismatch.** Operating points of the first cut's env_det over 20
seeds at each locked corner put the current of the summing diode (the first mirror's input)
between 0 and 16 uA, against a 2 uA keeper, so a quarter of the dies had a dead zone that the
tone had to fill before det_out moved, and the rest carried up to 580 uA into det_out. A null at
det_out alone cannot absorb that range, because the mirror's gain of 36 acts on it first. The
pair's offset is now nulled at the summing node itself: during det_null a PMOS memory (XPM) and
the mirror's input diode share the keeper's 20 uA and the pair's offset by their widths, and a
second memory (XMM) nulls det_out. Over 6 samples at ss_hot det_mv spread from 191.7 to
202.1 mV (calib).

**Bias drift amplified into det_out.** A version without the replica, where XPM carried the
pair's whole quiescent current, moved det_out by 5 to 14 mV after each change of tone amplitude
(block bench, tt). From the pair's gates to det_out the gain is about 120, so a 0.1 mV step of
vgate or a 1 mV step of vcas shows at det_out. The replica is kept, so that both share vgate
and vcas, and XPM only holds the difference.

**A slow mirror.** One PMOS mirror of 36 on a 3 to 5 uA diode has its pole near 6 ns, from the
output device's gate and Miller capacitance. Hold moves in the last 5 ns of a track reached
2.8 mV (block bench, tt). The gain is now taken in three stages (6, then 1 through an NMOS fold,
then 10), each pole under about 1.5 ns.

**det_out coupling into the bias.** The output source's gates were on pbias, which also feeds
vcas. The first track after power-up starts from holds near 0.2 V, and the 0.8 V step on det_out
coupled through the source's gate-drain capacitance into pbias and vcas, leaving a 5 ns tail
and 1.6 mV of move at the end of the track (calib, tt). The source now has its own bias diode
(XMB7, XMB8), and the first track moves 0.6 mV.

**Null not settled at ss_cold.** With 0.42 um memory switches and 0.5 pF on the sum memory,
det_out still moved by 7 to 21 mV in the last 15 ns of the null at ss_cold (block bench), and
calib's null reading failed its settling check. The switches are now 1 um and the sum memory
holds 0.2 pF plus XPM's gate. It moves by less than 0.1 mV now.

**The output memory sampled too early.** The output memory opened 0.5 ns after the sum memory,
on a slow ramp, while the sum memory's own charge error was still on its way to det_out. The
tone-off level then sat 45 to 50 mV above the null level at tt (block bench). The output memory
now opens about 7 ns later (10 ns at ss_cold, 4 ns at ff_cold) on a sharp edge made by a weak
inverter into 70 fF and a second inverter, and the shift is 8.6 mV at tt (calib).

**Gate short too weak at ss_cold.** An nfet_01v8 short across the pair's gates had 0.1 V of
overdrive at ss_cold and left a third of the tone on the gates during the null. The short is
now nfet_01v8_lvt, 6 um. Whatever tone still leaks through is stored with the null, so the
tone-off level lies below the null level by 72 to 89 mV at ss_cold (calib, 6 samples). That
is an offset of det_out, not of the comparison. Half-size dummies that removed the short's
release step were tried and taken out again, because their junctions cut det_mv by 30 %.

**Dummy switch timing in the hold.** The NMOS dummies of the transmission gates first took the
gate signal that rises before the switch is off, so they drew their charge through the closing
switch. They now take the inverter after gate1_n and gate2_n.

**Comparator offset at low common mode.** At 0.62 V and ss_cold the StrongARM's sigma was
6.1 mV over 8 samples, against 1.7 to 1.8 mV from 0.66 to 1.35 V and 3.3 mV at 1.47 V. The
output memory's device was narrowed so that the nulled det_out stays above about 0.68 V at
ss_cold.

**det_ratio at ss_cold.** At ss_cold the LNA gives about 6 dB more gain at the calibrated code
than at ss_hot (22.9 against 17.3 dB), and the detector itself converts about 1.6 times more at
-40 C, so the level there is about 5.6 times that at ss_hot. With det_mv of at least 150 mV at
ss_hot in every sample, a linear level at ss_cold would need about 0.85 V above a null near
0.8 V on a 1.62 V supply. The output mirror leaves saturation near the top (10 mV of margin
at -30 dBm) and det_ratio is 1.53 to 1.58 there (calib, 6 samples), against 1.8. The search
still ends within 0.05 dB of its best code at ss_cold in every sample. The row stays pending.

**Tail read inside the short's release.** At ss_hot the gate short opens 12 ns after det_null
falls, and its charge step takes det_out down to 0.36 V for about 15 ns (block bench). calib's
first -30 dBm window, from 305 ns, then failed its settling check. The windows now start at
320, 365 and 410 ns, and the tail ends at 440 ns.

**calib run time.** The search transient now stops 30 ns after done rises, and the tail is
440 ns long. A whole calib run took 71 s at tt and 93 to 95 s at the other corners in the last
`signoff run` (one thread each, schematic), against about 6 minutes before.
