# rein-tank design

This page describes the first cut of the whole circuit as it is built, for a colleague who has
read the specification and the plan. It covers how each block works, where the built circuit
departs from the plan, and what is still open. Figures name the run that made them. All are
schematic; nothing is drawn or extracted yet, and the Verilog-A model does not exist yet.

## Signal path

The input is a common-gate pair on nfet_01v8_lvt (40 um, 10 fingers, about 1.6 mA a side at
tt) with cross-coupled 0.3 pF MIM capacitors from each CG gate to the opposite pin. The boost
halves the current needed for a 100 ohm differential match, because Zin is 1/(2 gm) per side.
We run 2 gm a little above 1/(50 ohm), so the input is slightly overmatched at tt and still
matched at ss_hot, where gm falls to about 11 mS. An LVT cascode of 56 um per side isolates the
tank, and its gate sits 20 mV below vdd through a 10 kohm resistor bypassed by 1 pF. The sinks
are nfet_01v8 of 48/0.5 um at about 0.37 V of overdrive, which keeps their noise below that of
a short device.

The tank is the lumped coil (two 5 nH halves, Q of 6 at 2.44 GHz and 27 C), the bank, the
detector's 14 fF couplings, the mixer transconductor pair and the wiring. The bank has 5 bits
of 13 fF units per side in series with a 3.5 um nfet_01v8 switch, with weights 1 to 16, and a
fixed 0.22 pF that centres tt near code 13. The low-gain mode is a 16/0.15 um pfet_01v8 across
the tank (about 210 ohm at tt), turned on by lo_n low.

## Calibration

The search runs as in the plan, with two additions. A wake is taken on its rising edge after a
two-flop synchronizer, so one search runs for each wake whatever the pulse length, and wake
held high past done starts nothing more. The longest search from a wake edge is therefore 39
clocks instead of 37, still within 48. From rst_n release it is 37.

The envelope detector is an LVT pair behind 14 fF couplings with a replica that removes the
quiescent current. The difference current is mirrored by a gain of 20 into 5.2 kohm, with eight
10 uA units that lift det_out to about 1.07 V at ss_cold with the tone off. Near vdd the units
and the mirror run out of headroom together, so the level compresses and does not clip.
det_en gates the tail, the keeper and the level units but never the gate bias.

The hold uses PMOS LVT switches (8/0.35 um) with half-size dummies, because det_out stays
between 1.05 V and vdd less 0.1 V. Clock 2 opens hold 1 and closes hold 2 on the same edge,
so each switch gate waits for the other control through two slow inverters (break before
make). Without it the charge kick of hold 2's switch landed on hold 1 and gave a -31 mV
systematic offset. The StrongARM has nfet_01v8 inputs of 24/0.5 um (12 um2) and latch devices
of 2 to 3 um2, with a weak tail, and an SR latch of our own transistors follows it.

## Where the built circuit departs from the plan

| plan | built | reason |
|---|---|---|
| best code 5 to 26 at every corner | 1 at ss_hot, 3 at ss_cold, 13 at tt, 31 at ff_cold (calib bench in CI) | MIM capacitance moves about 11.5% and the coil 5%, so f0 at one code spans about 8.6% each way. A bank with 31 steps of at most 0.8% covers about 10% each way, so the corners reach both ends. The search clamp at 2 and 29 costs 0.05 to 0.3 dB of cal_err (calib bench in CI at ss_hot, ss_cold and ff_cold). |
| gain at the peak 17 dB at tt | 20 dB at tt, 23 dB at ss_cold | The input is overmatched on purpose for noise, and the detector is sized for the higher swing. |
| NF 3.5 dB at tt | 4.7 dB at tt, 5.6 dB at ss_hot (noise bench in CI) | The kit's short LVT device has a noise factor near 1.5. The terms are about 0.75 from the CG device, 0.43 from the coil loss and 0.5 from the sink. |
| LVT Vth about 0.55 V at ss_cold, CG gate near 1.2 V | Vth with body effect about 0.72 V, CG gate at 1.35 V | The margin over vdsat is tightest at ss_hot (0.10 V for the CG device and the sink), not at ss_cold (s11 bench op figures). |
| 0.3 V of switch overdrive over the det_out window | time constant of at most 5 ns | The time constant is what the 25 ns track needs. It is 1.2 ns at ss_cold (offset bench in CI), also where the overdrive falls below 0.3 V. |
| detector 180 mV at ss_hot | 221 mV at ss_hot, 453 mV at ss_cold, 664 mV at ff_cold (calib bench in CI) | The conversion follows mobility and the swing squared, so the cold corners see 2 to 3 times the hot level and run in the compressing part of the load. |

## Open design issues

The detector level against code at tt (``make det-sweep``, tt only) peaks at code 11 with
414 mV and stays within 4 mV of that from code 10 to 13, while the .ac gain peaks at code 13.
The flat top comes from the compressing load, and the search lands at 11 (calib at tt), which
costs 0.075 dB. The held difference near the peak is only a few mV a code, so a comparator
offset near the row's 12 mV could stop the search two or three codes away.

The detector's replica cancels the quiescent current only as well as the pair and replica
match. Across eight mismatch seeds at tt the tone-off level of det_out spread from 0.58 to 1.62 V
and det_mv from 39 to 368 mV (hand runs of a detector block bench that is not kept in the
project). Both holds see the same
offset, so the comparison itself is not disturbed, but a low det_out leaves the PMOS switches
with little overdrive and a high one compresses the slope near the best code. A trim or
auto-zero of the detector level before the search is needed and is not in the plan yet. The
calib rows run without mismatch, so they do not show this.

mu is only just above 1 (1.007 to 1.009 over the corners, stab bench in CI). Near 10 GHz the
output becomes nearly lossless and mu tends to 1/|S22|. Extraction may take the margin, and
common-mode stability is not checked yet.
