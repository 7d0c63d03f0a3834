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
