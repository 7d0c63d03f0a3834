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

**Zeros at the end of the search table.** The calib search transient stops 30 ns after done
rises, but `linearize` fills the rest of the planned 1.5 us with zeros and one last row of the
final values, so a reader of the end of search.dat saw the bits at zero. The deck now writes the
run's last time to search_end.txt, and the table is cut there before any figure is read.

**Shorter runs.** The calib tail started from the operating point but still waited 87.6 ns
before the null, as the search does after its supply ramp. It now runs the null 12.6 ns after
time zero, once the tank has rung up, and takes about a quarter less time with the same levels
(ss_hot: det_mv 189.6 mV and det_ratio 1.943 before and after). The low-mode compression sweep
now takes -40 dBm for the small-signal gain and then 2 dB steps from -20 to +2 dBm, 13 runs in
place of 24. The gain is flat within 0.1 dB up to -16 dBm and 1 dB down by -4 dBm at every
corner, so P1dB is read between the same two points as before (tt: -5.817 dBm both ways). The
offset bench's settling runs check the nominal circuit, so a mismatch sample leaves them out
and writes settle_skipped.txt, which the post script requires in place of the settling data.

**Model parameters.** The coil's series L was first read from its admittance at 10 MHz alone.
Its shunt capacitance still shows there and made L 0.3 % low, which the model's own test with a
known coil caught. The fit now takes the shunt off and repeats. The model's gain then lies
within 0.06 dB of the transistors' at every code and corner (model bench).

**Comparator spread from a ramp.** The first ramp tracked hold 1 once and then compared it with
hold 2 on every step. Hold 1 was never refreshed, so the comparator's kickback built up on it
and every one of 16 samples at ss_cold tripped 1.5 to 11.5 mV low (mean -7.1 mV). Each step now
refreshes both holds, as the search does, and the mean is -1.7 mV with a sigma of 1.6 mV over 8
samples (model_mc at ss_cold).

**Offset levels typed in.** The offset bench judged three typed levels (0.68, 0.9 and 1.43 V)
taken from calib runs of an older detector, so a change of the detector could leave them behind.
It now takes them at each corner and sample from a run of env_det alone. A 32-code .ac of the
whole circuit gives the tank gain at the best code, env_det runs on a tank-like source at that
swing (each side the tone's EMF through 460 ohm, with a 5 nH half coil tuned to 2.44 GHz, so that
the tank nodes sit at vdd) through a null of three clocks and det_set for four with the tone on,
and det_out is read at the end of the null, with the tone and without it. The low end is the
lower of the null and the tone-off level, the high end the level at the tone, and the hold
switch's response at 50 MHz at 13 levels between them gives the level where it is slowest. The
settling runs take seven levels across the same range. Over 30 samples at ss_cold the low end
spans 0.621 to 0.807 V, so 0.68 V was not the lowest level the hold sees.

**Offset bench time.** With hold_cmp drawn, the bench took 147 to 149 s a sample and 204 s for the
nominal run, two runs side by side (`signoff sim signoff/rein_tank.toml offset --samples 2`,
signoff's extraction, 9 trials a level at a 20 ps step). It now takes 48 to 59 s a sample (mean
53 s) and 80 s for the nominal run, of which the code sweep and the detector run are about 13 s,
in the same conditions over 30 samples. hold_cmp comes from the merged netlist (122 devices
against 168), each level is bisected in 7 trials from ±40 mV (a 0.63 mV bracket whose middle is
within 0.31 mV of the trip, 0.18 mV rms against a sigma near 2 mV), and the trials run at a
50 ps step. On the merged netlist at ss_cold, bisected by hand to 0.04 mV at 0.72, 0.91 and
1.45 V, the 50 ps step gave the same trip points as 20 ps, nominal and in one mismatch sample, in
55 s against 125 s; a 100 ps step moved the 0.68 V trip of an earlier sizing by 0.35 mV.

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

## Layout of lna_core

`make layout` draws the core from the kit's generators in one Magic script, and `make layout-png`
renders the committed picture. The sinks, the common-gate pair and the cascodes are three rows in
one substrate tap frame, centred on the axis of symmetry. The common-gate and cascode devices are
nf=2 islands of 4/0.15 um fingers, p and n islands alternating, with the right half drawn as the
mirror image of the left and a dummy island at each end. The sinks are one 26-finger device whose
drains alternate between inp and inn, with a dummy finger at each end. Each net has its own band
of m2 and m3 over its row. The p bands leave to the left and the n bands to the right, each into
one 2 um m3 trunk. The boost capacitors sit outside the trunks, with their bottom plate on the
trunk of the opposite pin, and the gate filters of the sinks and cascodes sit below and above the
rows. Device sizes are those of the schematic, and only its wire estimates were removed.

A band carries a whole side's current at its exit, 1.65 mA at ff_cold and 1.61 mA at tt (operating
point of the schematic, hand runs). SkyWater gives no electromigration rule, so the bands are sized to the
usual estimate for its aluminium, 0.65 mA/um in m1 and m2 and 1.5 mA/um in m3 and m4. A band is
about 1 um of m2 and m3 (2.2 mA), and m2 runs alone only at the far end, where at most 2/7 of the
current is left.

The kit's MIM generator always draws an m4 contact to the bottom plate beside the capacitor. A
wire that crosses the capacitor towards the top plate from that side shorts the plates, so Ccn is
mirrored and the gate feeds reach the top plates from above.

DRC (KLayout's deck and Magic's full rules), LVS and extraction pass for lna_core (`signoff run
signoff/rein_tank_core.toml --only drc,lvs,pex`, with tank_bank not yet drawn). LVS matches 14
devices and 9 ports. The extracted wiring is 329 fF and the cell is 5439 um2.

| net | to vss (fF) | to its partner (fF) | all wiring (fF) |
|---|---|---|---|
| outp | 2.59 | 5.17 | 19.45 |
| outn | 3.97 | 5.17 | 19.60 |
| inp | 18.60 | 9.97 | 55.05 |
| inn | 18.32 | 9.97 | 54.21 |

Most of the rest of outp and outn is to csp and csn and to gcas. Most of the rest of inp and inn is
the boost capacitor's own fringe to the gate it drives (15 to 17 fF).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| noise.nf_db, lna_core extracted | 4.80 | 3.90 | 5.81 | 3.85 |
| noise.nf_db, schematic | 4.65 | 3.79 | 5.60 | 3.76 |
| s11_high_db, lna_core extracted | -14.57 | -14.09 | -14.45 | -13.24 |
| s11_high_db, schematic | -15.36 | -14.83 | -15.90 | -13.86 |
| mu_min, lna_core extracted | 1.009 | 1.006 | 1.007 | 1.009 |
| mu_min, schematic | 1.009 | 1.007 | 1.008 | 1.009 |
| best code of the noise bench, extracted and schematic | 11 and 15 | 1 and 3 | 0 and 1 | 29 and 31 |

The extracted noise figures are from `signoff sim signoff/rein_tank_core.toml noise`, and the
schematic ones from `signoff sim signoff/rein_tank.toml` with the noise, s11 and stab benches, where
the schematic has no wire estimates. The extracted S11 and mu come from a local configuration equal
to the drawn-core one with the s11 and stab benches added, and with the s11 deck's vdsat lines
left out, because they read device instances by their schematic names. Only lna_core is extracted
in these runs, and no mismatch was simulated. Extraction costs 0.1 to 0.2 dB of noise figure and
0.6 to 1.5 dB of S11, and moves the best code down by up to 4 codes. At ss_hot the bank is at its
lowest code. The capacitances in the notes below are from `signoff extract` of each drawing.

**Bottom plate spacing.** The via stacks feeding the filter capacitors' top plates first sat
0.6 um from the bottom plate. The kit needs 1.2 um from a bottom plate to other m3 (capm.2b_a) and
Magic 1.34 um from the MIM (capm.11). Both capacitors moved 0.8 um away.

**m3 at the axis.** When the m3 of a band covered only the half next to its exit, the p and n
halves met at the axis 0.2 um apart, under the m3 spacing of 0.3 um. The gaps between bands are
now at least 0.3 um.

**Via1 on the generator's strips.** A via1 on a 0.23 um m1 strip lacked the 0.03 um end enclosure
at its corners (Magic via.5a). Each via now sits on a 0.26 um m1 patch 0.05 um longer than the
via.

**Strip coupling.** With full-height m1 on every contact, outp coupled 11.4 fF to csp and the two
sides were uneven (outp to csn 5.0 fF, outn to csp 1.6 fF). We asked the generator for half-height
m1, low on the outer strips and high on the middle one, which took outp to csp to 6.2 fF. Wider
gaps between the bands then took outp to csn to 2.4 fF.

**Input to ground uneven.** inp had 17.7 fF to vss and inn 14.0 fF, because only the inp band lay
next to the sinks' vss band. A second vss band above the inn band evens them.

**Bands too narrow for the current.** The bands were first 0.6 to 0.8 um of m2, with m3 on the half
next to the exit, which by the estimate above carries about 1.3 mA at the exit and 0.4 mA at the
axis. They now reach over the gate rails to about 1 um, and the gate taps moved to rail ends that
no band crosses. The cross-side coupling rose with them (outp to outn from 4.0 to 5.2 fF), which
cost 0.02 to 0.03 dB of noise figure.

**A via too small to draw.** Clipped to the sink's strips, the vias of the upper vss band were
0.24 um tall, under the 0.26 um of a via1, so no cut was written and the band floated. DRC and LVS
passed, because the loose metal joined no device, and only a stray net in the extracted netlist
showed it. The vias now reach the strips' full length, and the script stops on any strip via under
0.26 um.

**Still open.** The band order cannot be mirrored, so csn couples 3.8 fF to outp while csp couples
0.3 fF to outn, and outn sits closer to the gcas rail. The totals on outp and outn agree within
0.2 fF. Wire resistance is not extracted and the kit's models have no gate resistance, while the
generator contacts each short finger at one end only, so the common-gate gate resistance is in no
run. Nothing in the core uses vdd, which is a labelled m1 tab.

## Tank range and bank layout

Figures in this section come from `signoff sim bench/sweep/crossed.toml BENCH --corner X` with
the bank as named in each note. "Extracted" means tank_bank from its Magic layout with wiring
capacitance only, and every other block on its schematic.

**Tuning range too narrow.** The first-cut bank (13 fF units, 3.5 um switches, 0.22 pF fixed)
gave a C(27)/C(4) of 1.33 at tt and best codes from 1 at ss_hot to 31 at ff_cold (tune bench,
schematic). The off capacitance of each unit is about a third of its on capacitance, so the
fixed part left too little room for the steps. The units are now 28.7 fF with 12.8 um switches
and there is no fixed capacitor, because the core, coil, load, detector and wiring give the tank
more than enough fixed capacitance. Over the locked and crossed corners C(27)/C(4) is now 1.54 to
1.83 and the best code 7 to 23 (tune bench, tank_bank and lna_core extracted, with the restore
devices of the last note).

**Switch Q below 30 at ss_hot.** Each bit's Q, taken as the capacitance it adds over the loss it
adds, was 23.5 at ss_hot with the first-cut switch (bank_q bench, schematic) and 29.0 with
25 fF units and 10 um switches (bank_q, extracted). Ron is highest at 1.62 V and 85 C. The
switch is now 0.45 um of width per fF of unit, which gives 31.8 at ss_hot (bank_q, extracted,
with the restore devices).

**Small bits lose less when they turn on.** Bits 0 and 1 lower the bank's loss when switched on
at the cold and low-passive corners (g_step0_us of -1.9 uS at ff_cold, bank_q, extracted). An off node sits on its
46 kohm hold with a few fF of junction, so the hold dissipates most near the middle of its RC
corner, and turning the switch on puts that node at the differential virtual ground. The bank_q
bench therefore takes a Q only for steps that add loss, and also prints the whole bank's B/G in
every state, which is at least 48 (ss_hot, extracted).

**Drain-source coupling in the drawn switches.** With metal1 over the full length of both strips,
the extraction put 46.6 fF between a4 and c4, about 2.9 fF across every switch, which adds to the
off capacitance. The generator now puts the left strip's vias and metal1 in its upper half and the
right strip's in its lower half (viadrn -45, viasrc +45), and the source and drain bars sit in
those halves. The coupling fell to 1.05 fF a switch (first layout, 10 um switches).

**Best code moved by the extraction.** The first drawn bank moved the best code at tt from 14 to 7
(tune, schematic against extracted). Each unit's bottom plate and its wiring add about 1.9 fF to
vss, the top-plate strips couple about 2 fF to the bottom plates, and outp and outn carry 20 fF
each to vss. The fixed capacitors were cut from 107 fF to 50 fF and then removed.

**Hold resistor length.** The kit's snake generator with five 10 um segments extracts as 46.36 um
against the schematic's 50 um, which fails LVS at 1%. The segments are now 10.73 um (50.01 um
extracted).

**Unused gate contacts.** The second gate contact of each switch, left unconnected, is under the
metal1 minimum area (met1.6). Its metal1 is widened to 0.5 um.

**Switch-node kicks during the search.** Every time a bank bit changes, the switch's gate
capacitance kicks that bit's nodes (a0 to a4, c0 to c4) by 0.2 to 0.3 V, up when the bit turns on
and down when it turns off. With only the 46 kohm holds, the nodes then crept back to vss with
time constants of about 5 ns for bit 1 up to 46 ns for bit 4. While they crept, the on-bits' Ron
and the off-bits' junction capacitance drifted, so det_out kept moving through each 25 ns track
and track_settling was missed (calib, tank_bank extracted, before the fix). We now pull every
unit's nodes to vss with an LVT restore device per side, 1 um wide and on while its bit is on. It
sits at the differential virtual ground, so it costs no Q. Its gate is b delayed by two inverters
with 1 um channels, 0.6 to 2.5 ns at the falling edge over tt, ss_cold, ss_hot and ff_cold (a
transient of the bank alone, schematic). The restore device therefore holds the nodes while the
switch turns off and takes up the charge the switch throws there. It then leaves a kick of its
own of only about 10 mV. In a hand-run copy of the search transient with the schematic bank (not
kept in the project), the worst hold move in the last 5 ns of a track was:

| bank | tt (mV) | ss_cold (mV) |
|---|---|---|
| holds only | 1.68 | 2.41 |
| LVT restore devices, gate on b | 0.58 | 1.69 |
| LVT restore devices, gate on b delayed by two inverters | 0.10 | 0.34 |

With the drawn bank, `signoff sim signoff/rein_tank.toml calib --corner tt,ss_cold` (tank_bank
extracted, no mismatch) gives:

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| track_settle_mv | 1.11 | 0.29 | 2.98 | 1.09 |
| track_error_mv | 0.13 | 0.02 | 0.40 | 0.16 |
| cal_code / best_code | 13 / 15 | 13 / 14 | 9 / 9 | 9 / 9 |
| cal_err_db | 0.17 | 0.05 | 0 | 0 |
| det_mv | 276 | 283 | 666 | 668 |
| det_ratio | 1.91 | 1.91 | 1.61 | 1.60 |

Over the six mismatch samples of the same run, track_settle_mv is 0.25 to 0.34 at tt and 0.77 to
1.30 at ss_cold, against 2.7 to 3.2 at ss_cold before the fix. The worst track at ss_cold is now
the first one after the null, where det_out climbs by about
420 mV. There the bank's nodes are back at vss within 6 ns and what is left is det_out's own
slow tail. A restore gate that rises fast and falls slowly changed the worst move by less than
0.1 mV (hand-run copy of the calib search deck, extracted bank), so the inverters were kept
symmetric.

In the layout the restore units stand in columns between the holds and the plates, one column
per side and bit and two for bit 4, and the inverters sit left of the vss spine. The holds moved
out by 4.5 um to make room, and the bank grew from 8527 to 10035 um^2 (LVS figure).

**MIM copies on one mismatch draw.** The bank's copied MIMs carried mf=2^k so that each bit
would have the mismatch of 2^k separate units. The kit's MIM subcircuit takes its spread from a
parameter named mult and ignores mf without a warning, so the units of a bit shared one draw,
as with m alone. Over six seeds a copy of 16 units spread by about 0.5 fF in 450 fF with mf and
with m alone, and by about 0.1 fF with mult (hand runs of the kit's MIM alone, mismatch on). The
schematic now gives mult=2^k. Magic's extraction draws every unit as its own device, so the
runs with the drawn bank were not affected, only schematic runs with mismatch.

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
than at ss_hot, and the detector itself converts more at -40 C, so the level there is about 3.5
times that at ss_hot (666 against 190 mV, calib). With det_mv of at least 150 mV at ss_hot in
every sample, a square-law level at ss_cold needs about 0.7 V above a null near 0.8 V on a
1.62 V supply, and the output mirror compresses near the top. Three attempts were made on the
detector's output, each run with `signoff sim signoff/rein_tank.toml calib` and 6 mismatch
samples at ss_cold:

| attempt | det_ratio at ss_cold |
|---|---|
| output device XPO widened to 120 um for a lower Vdsat at the top, gain 60 into 3.6 kohm | 1.53 to 1.58 |
| load halved to 1.9 kohm, output stage doubled with copies, gain 120 (the design now) | 1.605 nominal, 1.586 to 1.648 |
| five sizings of the doubled output stage | 1.546 to 1.616 nominal |

The best of the five sizings lowered the null level and was not kept. A ratio of 1.8 at ss_cold
needs a detector whose conversion falls as the LNA's gain and the pair's transconductance rise
in the cold, so that the level at ss_cold sits lower on its load. That is a change of the
detector's architecture, not of its sizes. The search still ends at its best code at ss_cold in
every sample (calib) and in all 500 model runs (model_mc), so the compression costs no
calibration accuracy. The rows det_ratio and det_ratio_mismatch are marked out of reach with
these three records and stay printed as unmet.

**Tail read inside the short's release.** At ss_hot the gate short opens 12 ns after det_null
falls, and its charge step takes det_out down to 0.36 V for about 15 ns (block bench). calib's
first -30 dBm window, from 305 ns, then failed its settling check. The windows now start at
320, 365 and 410 ns, and the tail ends at 440 ns.

**calib run time.** The search transient now stops 30 ns after done rises, and the tail is
440 ns long. A whole calib run took 71 s at tt and 93 to 95 s at the other corners in the last
`signoff run` (one thread each, schematic), against about 6 minutes before.

**Resonance pulled low by the integration step.** Trapezoidal integration lowers an LC's
resonance by about (wh)^2/12 for a step h, 0.77 % at 20 ps and 2.44 GHz, which is about one
bank code. The search transient had no step limit, so in the transients the tank sat about a
code below its .ac tuning. At tt the tail levels at codes 11, 13, 15 and 17 were 1.139, 1.168,
1.167 and 1.128 V with a 20 ps limit and 1.121, 1.155, 1.164 and 1.135 V with 3 ps (hand runs
of the calib decks), so the detector's peak moved about one code toward the .ac gain peak at
15. det_en does not move the .ac resonance. Every calib transient now runs with a 7.9 ps limit,
where the shift is about 0.12 %, under a fifth of a code. Limits of 8 or 10 ps divide the
0.1 ns grid of the sources' corners, and ngspice 45 then stops with "timestep too small" where
a step lands on a clock edge, so the limit is 7.9 ps. A calib run takes 3.5 to 5 minutes of
one thread (`signoff sim signoff/rein_tank.toml calib`, build/hand), about three times as long
as without the limit.

**Tail from the operating point.** The tail deck ramped the supplies from zero as the search
does and spent 125 ns before the null. It now starts from the operating point with steady
supplies, runs the same null and reads 125 ns earlier.

**Held difference lost between the two comparisons.** At tt in the first step of a search hold
1 held 1.1697 V and hold 2 1.1124 V. After the first evaluation hold 1 sat at 1.1471 V and
hold 2 at 1.1210 V, so 57 mV of held difference had fallen to 26 mV before the swapped
comparison (calib search deck at tt, hand run). The input switches were made before broken
when swap toggled, so each comparator input carried one hold's level onto the other, and the
StrongARM's tail floated between decisions and returned a residue to the holds. The inputs now
leave the holds, are shorted together for about 0.5 ns and only then join the other holds, and
the tail is reset to vdd with the other internal nodes while cmp_clk is low. The floating tail
alone had moved the held difference by 1.4 mV in 50. The input pair is now 48/0.5 um and the
latch NMOS 12/0.5 um, and the offset's 3 sigma at ss_cold fell from 9.68 to 7.54 mV (offset
bench, 30 samples, schematic).

**Track settling.** The own row track_settling takes the largest move of either hold in the
last 5 ns of any track of the search, at most 1 mV. It took four attempts, each recorded with
the calib bench at the corner named (core and bank extracted unless said otherwise).

| attempt | change | tt | ss_cold |
|---|---|---|---|
| 1 | detector mirror in three fast stages, own bias for the output source | 0.6 mV on the first track (schematic) | |
| 2 | hold and comparator changes above, 7.9 ps step limit | 1.11 mV | 2.98 mV (2.7 to 3.2 over 6 samples) |
| 3 | restore switches on the bank's switch nodes | 0.29 mV | 1.09 mV (0.77 to 1.30 over 6 samples) |
| 4 | detector load halved to 1.9 kohm, output current doubled | 0.17 mV | 0.48 mV |

After the second attempt the cause turned out to lie in the bank, not in the detector: every
bit change kicks the switch nodes by 0.2 to 0.3 V, and they crept back through the 46 kohm
holds in up to 46 ns (see "Switch-node kicks" under the bank). After the third, every track
was within 0.5 mV except the first track of each hold. A hold powers up near 0.16 V, about
1 V below det_out at ss_cold, and when its switch closes det_out is dragged down to about
0.77 V and recovers with the load times the hold and det_out's own capacitance. At 3.6 kohm
that was about 2.4 ns, which left about 1 mV of move at the end of the 25 ns track. A hold can
start anywhere between 0 and vdd at a wake, so the first track must settle from a full-scale
error. The last mirror stage, the level source and the output memory are now doubled with
copies of the same devices and the load is halved, so the null level, det_mv and the output
margin stay where they were while the recovery is about twice as fast. A separate own row,
track_error, takes the difference between each hold and det_out at the end of its track,
which shows the switches and holds alone.

## Netlists of the drawn cells

Figures in this section are at tt. "Magic" is signoff's own extraction, "merged" the netlist of
`make pex`, each run with `signoff sim` on a copy of signoff/rein_tank.toml that names it.

**Junctions charged to one finger.** Magic's extraction of the hierarchical GDS charged all the
diffusion of a net to one device, so one cascode finger of the core came out with 23.96 um2 on
csn, the drains of all ten CG fingers included, and every other finger with none. The net's
total was right, but a merged CG device would have had no drain junction. `layout/pex.tcl`
flattens the cell before it extracts, and its junction areas now equal signoff's finger by
finger (1.24 um2 on csn for each cascode finger, 0.66 um2 for each CG finger).

**One wide device loses more than its fingers.** The first merged netlist wrote each device as
one instance of the whole width with nf fingers (w=204.8 nf=16 for the switch of bit 4). At the
same resonance the gain then fell by 0.15 dB against Magic's extraction (tune bench, 19.59
against 19.74 dB at 2.405 GHz), almost all of it from the bank. The kit's MOS models use a body
resistor network (rbodymod 1) whose resistors are fixed per instance, so a single wide instance
has one 50 ohm network where the drawn fingers have one each in parallel. An off switch of 16
fingers took 85 uS at 2.44 GHz as one instance and 7 uS as 16 (hand run of the kit's device
alone). The merged netlist now writes m copies of one finger with mult set to m, which gives
the drawn fingers' admittance and one mismatch draw with the spread of the whole width, and
its figures agree with Magic's extraction (design description, netlists for simulation). Note
that a schematic device with nf fingers (the core's CG device, w=40 nf=10) carries the single
network too, so the schematic loses a little more than the drawn core.

## Detector with a level set

Figures in this section are from the schematic. "Block bench" is the detector bench of the
drawn-block configuration or a hand-run copy of it with one element changed, "calib" is
`signoff sim signoff/rein_tank.toml calib --samples 0` at the corner named, with lna_core and
tank_bank from their merged extractions.

**Gate short leaked the tone at ss_cold.** The first detector nulled with its gates shorted
across by an LVT switch whose source sits at the gate bias, about 0.75 V. With body effect it
had about 0.07 V of overdrive at 1.62 V and -40 C, so a fifth of the tone stayed on the gates
through the null (block bench). With the conversion raised, the tone-off level would have sat
about 300 mV below the null at ss_cold. The tone is now cut at the tank side, where PMOS switches
at vdd have full drive, and the gates are only held at vgate during the null.

**Doubled load, same level.** Doubling the load to 3.8 kohm first raised the level by only a
few per cent at tt. The output mirror's 240 um at L = 0.35 um carried 770 uA of standing current,
and its output resistance of about 2 kohm set det_out's resistance (operating point). A fold memory
now holds three quarters of the fold's standing current, so the output device carries about
200 uA, and it runs at L = 0.5 um. The transimpedance from the sum node is now about 0.4 Mohm
against 0.14 Mohm before (block bench, a current step at the sum node).

**Sum node too weak.** Lowering the sum node's standing current to 0.5 uA, to keep the output
mirror's standing current down, left the pair's cascodes at 0.2 uA each. The pair's drain then
settled in tens of ns, and the sum memory's release error (about 1 uA) was larger than the
standing current itself, so the mirror cut off. The sum node keeps its 3.6 uA, and the fold
memory takes the standing current down after the first gain of 6.

**Sense reset on vgate fed back into the pair.** The sensing node was first reset to vgate. As
det_out moved during the null, the 103 fF sensing capacitor carried its swing into vgate, which
moved the pair against the replica and det_out further (block bench, 10 mV on vgate). The node
is now reset to its own reference, sense_ref.

**Reset switch open at ss.** With sense_ref at 0.79 V, an nfet_01v8 reset switch was 0.1 V above
threshold with body effect at 1.62 V and left the sensing node 0.5 V away from its reference
(block bench, ss_hot). sense_ref is now an LVT diode near 0.45 V and the switch is LVT.

**A regulated output null was too slow.** An amplifier that held det_out at 0.45 vdd during the
null settled in 50 to 70 ns at ss_cold. Its input pair had no room for degeneration at 1.62 V, so
a slow loop meant little slew current. The output memory stays a diode, and its errors are kept
small by the order of the releases instead.

**Weak-inverter delays spread over the corners.** The output memory's delay, made by a weak
pull-down into a capacitor, was 7 ns at tt and 40 ns at ss_hot, which left 45 ns for the first
setting. The delays are now RC delays of a 100 kohm poly resistor, and they act on the release
only: with the RC on both edges the output memory started tracking 30 ns late, and calib's null
reading at ss_cold failed its settling check.

**Release order.** Releasing the gate holds with the sum memory, before the output memory, made
the shift between the tone-off level and the null larger, not smaller (48 against 14 mV at
ss_cold, block bench without a tone). The gate holds open last. The fold memory first opened 4 ns
after the sum memory, while the sum node was still moving after its own release, and the output
memory took up only part of the rest; at ss_cold the tone-off level lay 30 mV below the null
(calib). The fold memory now opens about 9 ns after det_null falls.

**The knob kicked the pair.** With each knob a device from its knob node to vss, the loop
oscillated in calib at tt, with det_out slamming between 0.2 and 1.6 V every 12 to 20 ns in the
first setting, while the block bench settled. Two paths moved both gates together whenever v_set
moved: the device's gate capacitance, and its rectification of the tone on the knob node, whose
DC shifted with v_set. A 1 mV move of both gates against the replica moves det_out by several
hundred mV. A v_set ramp of 25 mV/ns moved det_out by 188 mV in the block bench. The knob is now one
device across the two knob nodes, which carries the tone from one side to the other and pumps
no charge, and the replica's gates copy the pair gates' surroundings (coupling capacitor, tank
side switch, gate hold and knob), so what reaches both gates reaches the replica too.

**Knob nodes lifted at power-up.** With only leakers on the knob nodes, the gates' rise at power-up
lifted them by about 0.6 V through the 103 fF capacitors, and the knob then needed v_set near its
top before it conducted (calib, tt). The knob nodes are reset to vss in every null.

**Step capacitor not held.** The step capacitor's driver ramps down through a weak device to spare
det_out. Left on that device, the step node followed the sensing node's swings. A strong device now
holds it at 0 once input_open rises.

**OTA tail kicked pbias.** The OTA's tail mirror took pbias, and the tail switch kicked it at every
edge of det_set. pbias settles in about 5 ns, and with it vcas and the pair, so det_out moved by 17
to 20 mV in the last 5 ns of every track that followed a setting (calib, tt). The tail has its own
bias diode now, and those tracks move by about 1 mV.

**Tone-off level below the null at ss_cold.** After the search the tone-off level sat 12 mV below
the nulled level at ss_cold (calib) and 11.6 mV below it in the block bench, with or without a
tone. The sum memory's switch left sum_gate 1.3 mV low at its release. The fold memory passes a
quarter of that on, and the output memory is a diode until it opens, so it holds det_out where the
error put it rather than taking it up. A larger sum_gate capacitor did not help, because the
memory then did not settle within the null. A small LVT dummy on sum_gate, driven by null_n,
takes back most of XTSN's charge. The block bench with wire estimates then gave 2.2, -3.9, -0.3
and 6.1 mV at tt, ss_cold, ss_hot and ff_cold (schematic).

**Level set overshoot at ff_cold.** Widening the OTA's input pair for room at ss_cold raised its gm,
and the level-set step overshot by 11.1 % at ff_cold (block bench, schematic). v_set's capacitor
went from 0.37 to 0.45 pF, and the overshoot fell to 2.4 %.

**First setting short at ss_cold.** The null's release chain runs on RC delays that are slowest at
ss_cold, where the output memory opened 32 ns after det_null fell and the tone came back about
15 ns later still (block bench, schematic). Of the four set clocks the loop then had about 50 ns on
the schematic, and about 30 ns on the drawn block, whose control wiring adds about 19 ns. There
v_set ended 0.16 V short of its level and det_out's on level came within 0.15 V of the rail. The
search now holds det_set for six clocks after the null (nine settling clocks in all), and the
schematic's first setting ends at the target at every corner.

**Tracks still moving at ss_hot.** With hold_cmp drawn, the last 5 ns of the first tracks of a
step moved by up to 3.3 mV at ss_hot (calib, env_det schematic, the rest extracted), against
1 mV. After a code change the tank's swing takes about 7 ns to settle (it dips to about half),
and det_out then approached its level with a time constant of about 2.5 ns. Two causes were
found. det_out's own node settled with about 1.6 ns (a 1.9 kohm load with a hold and the output
devices on it), so the load is now 0.95 kohm with the output mirror's gain doubled to 10, which
keeps the conversion. Then the tracks after the first of each step still moved by 1.3 mV: the
swing's dip pumps the pair's gates up by about 30 uV against the replica's, and the 19 kohm gate
resistors brought them back with 1.6 ns, which det_out follows by several mV. The gate resistors
are now 6 kohm (0.5 ns), which costs about 12 % of the conversion with the knob off. The worst
track then moved 0.47 mV at ss_hot (calib, env_det schematic). A faster restore in the bank,
tried first on the same transient, left the swing's dip as it was, because the dip is the tank
settling to its new tuning and not the bank's switch nodes.

**Drawn detector: the tracks moved again.** With env_det simulated from its extraction, the last
5 ns of the tracks moved by 4.3, 4.5 and 22.6 mV at tt, ss_cold and ss_hot (calib, every block
extracted), and det_out rang for about 30 ns after each hold joined it (block bench, ss_hot).
Removing the extracted coupling capacitors group by group from a copy of the netlist found
pbias: 7 fF from null_last, 4.5 fF from the sensing node and a few fF from the OTA reach it,
and pbias feeds vcas and vgate, so every swing of det_out moved the pair's and replica's gate
bias, and the replica's slow mirror turned that into a tail at det_out. A capacitor on pbias only
traded the kick for a slower tail. The pbias diode and its source now carry 20 uA, twice the
current at the same density, so pbias comes back within a few ns.

**Drawn detector: tone-off level off the null.** On the drawn block the tone-off level after the
null sits tens of mV from the nulled level, against under 10 mV on the schematic (block bench).
The null's releases kick det_out through the drawing's coupling, and the output memory, which is
a diode until it opens, stores det_out while the fold memory's release is still settling. Three
attempts are recorded with their figures (records of the attempts on det_off_shift), and the row
stays open.

**Drawn detector: reads that do not settle with mismatch.** In the clean-clone CI run of the
design with every block extracted, the detector's level still moved where the benches read it in
some ss_cold mismatch samples: in calib sample 1 during the null's last clock (settled over 7 of
15 blocks), and in 15 of the 30 offset samples in the read one clock after the setting. Those
runs stop by design rather than report an unsettled level, so the offset rows and the ss_cold
mismatch rows have no value there and stand pending. A hand run of the offset bench that read two
clocks after the setting left 1 of 17 samples stopping, in the null read instead; it was not
kept. The slow null and the slow recovery after a setting are the same coupling of the drawing
into the memories and bias nodes that moves the tone-off level.

**det_ratio at ff_hot_lv_highpass.** With every block extracted, det_ratio is 1.711 at this crossed
corner against at least 1.8, and 1.883 or more at every other crossing and locked corner
(record of crossed corners). Its cause was not run down, and no fix was tried.

## Layout of hold_cmp

`make layout` draws the hold and comparator from the kit's generators in `layout/hold_cmp.tcl`,
which reads the logic devices' sizes and nets from the schematic (so the GDS is redrawn whenever
the schematic changes). The cell is the mirror image of itself about a vertical axis from the
holds down to the comparator's reset row, with hold 1 on the left. From the top it holds the two
0.5 pF MIM holds, a row of PMOS and a row of NMOS switches, the StrongARM, and three rows of
control logic. vss and vdd run in m3 trunks at both sides, and the control lines come up m3
columns outside the trunks to the switches' gate rails. Outside each hold's three gate lines
stands a vss column, so that gate1_late and gate2_late have the same neighbours.

In each switch row a side holds, from the axis out, the crossed input switch, the direct input
switch, the sampling switch and its dummy, and the input short sits on the axis. The input
switches are two 8 um fingers with the input on the shared middle strip and the hold on both
ends. m2 bands over the strips carry one role each, with the two sides' nets as mirror pieces of
one band: hold 1 and hold 2 share one, the direct band carries in_n on the left and in_p on the
right, and the crossed band the other way round. m3 risers at ±1.0 and ±2.9 um take the inputs
down to the comparator, so the wiring of in_p is the mirror image of that of in_n. The hold lines
leave the top plates in m4 beyond the rows' outer ends, det_out comes down the axis between the
holds, and the swap switches' gate rails reach both edges, so that both hold lines cross the same
rails.

The input pair is one 16-finger device of 6 um fingers in two-finger groups ABBAABBA, which is
its own mirror image, with a dummy device of its own on vss at each end. The input rails lie
between two vss lines and run the same length, and every gate contact reaches the farther rail.
The latch NMOS (LVT) are single fingers in the order dummy A B B A dummy, with the strips running
out_p x1 x2 out_n from each end to the axis, so that x1 faces x2. Each of their gates sits on the
same x as a latch PMOS finger of its net. The latch PMOS is one 10-finger device of 2 um fingers,
two-finger groups ABBA with a dummy at each end, so the schematic gives LP1 and LP2 nf=4 and the
junctions as drawn. x1, x2, out_p and out_n each leave on one inner and one outer m3 riser, the
mirror image of the other net's. The reset devices, the output buffers, the two NORs of the SR
latch and the tail device stand mirrored about the tail's reset device.

The control logic stands in columns, a PMOS above an NMOS on the same gate. PMOS strips rise to
a channel above the row and NMOS strips drop to one below, a drain they share crosses the gap in
m2, and a net left in both channels gets an m3 jumper. The tracks are listed by hand in the
script. The sampling control is two mirror halves, one for each hold, and the swap control is
two rows in which each delay stage stands beside the gates that it drives. A driver wider than
the rows allow (the buffers to the switch lines and the short's NOR) is two columns, written as
two devices in the schematic.

DRC (KLayout's deck and Magic's full rules), LVS and extraction pass, and the planted fault is
caught (`signoff run signoff/rein_tank_core.toml --only drc,lvs,pex,faults`). The cell is
6916 um2 (LVS figure) and extracts as 168 devices against 132 schematic lines, since the pair's,
the latches' and the input switches' fingers and eight dummies come out one by one. Its wiring
capacitance from `signoff extract`:

| net | to vss (fF) | all wiring (fF) |
|---|---|---|
| hold1 | 26.19 | 48.58 |
| hold2 | 26.19 | 48.58 |
| in_p | 4.56 | 31.57 |
| in_n | 4.37 | 31.41 |
| x1 | 1.02 | 18.90 |
| x2 | 0.94 | 18.74 |
| out_p | 4.94 | 21.98 |
| out_n | 3.36 | 21.08 |
| tail | 4.49 | 27.50 |

Between the partners it is 5.76 fF (in_p to in_n), 3.54 fF (x1 to x2), 7.08 fF (out_p to out_n)
and 0.46 fF (hold1 to hold2). About 4.5 fF of x1 to tail, and as much for x2, is the pair's own
strips, which any drawing of these fingers has.

The drawn block's own row, decisions_3mv, counts wrong decisions with the holds 3 mV apart
either way at five det_out levels from 0.68 to 1.43 V, both input orders, twenty decisions in
all. On the extracted block (`signoff sim signoff/rein_tank_core.toml decide` at the four
corners, no mismatch):

| drawing | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| first | 0 | 2 | 0 | 0 |
| now | 0 | 0 | 0 | 0 |

The first drawing's two misses were both at 0.68 V (see "Comparator too slow at the low end").

**Comparator too slow at the low end.** At ss_cold and 0.68 V the first drawing's StrongARM left
3 mV undecided at the end of its 12.5 ns evaluation, and the latch kept its previous state. Its
1/1 tail device sat near 0.1 V there and carried about 25 uA, and the drawn 19 to 27 fF on tail,
x1, x2, out_p and out_n took the schematic's 11.3 ns past the window. The tail is now 2/0.5, and
at 0.72 V the drawn comparator decides 3 mV in 5.2 ns (hand run of the decide deck, signoff's
extraction). At 0.62 V, the lowest low end among the 30 samples (the tone-off level of sample 6),
it still does not decide 3 mV in the window. A 4/0.5 tail decided it in 11 ns but raised the
offset at 0.9 V (above). That sample's low-end offset is read through this delay until the
detector's own range is settled (its reworked null is expected at 0.7 to 0.85 V).

**Offset with the block drawn.** With the first drawing the specification's offset row missed:
3 sigma band −19.56 to 21.37 mV over 30 samples at ss_cold, against −7.54 to 6.27 mV on the
schematic, with sigmas of 5.77, 2.31 and 3.99 mV at 0.68, 0.9 and 1.43 V. The causes were the
slow comparator at 0.68 V, the latch NMOS reaching the output undivided at 1.43 V, the channel
charge drawn through the input switches once the tail is stronger, and hold 1's start in the
bench (all above). With the changes above, `signoff sim signoff/rein_tank.toml offset --corner
ss_cold --samples 30 -j 2` (hold_cmp and bias from the merged netlists, levels from the detector)
gives a band of −8.66 to 9.75 mV, 2.25 mV inside the limit at its nearer end, with
offset_one_draw 1 in every sample and a settling time constant of 1.845 ns on the nominal
circuit. Over the 30 samples:

| level | det_out over the samples (V) | mean (mV) | sigma (mV) |
|---|---|---|---|
| low end | 0.621 to 0.807 | 0.19 | 1.49 |
| slowest switch | 0.886 to 0.953 | 0.17 | 2.07 |
| high end | 1.425 to 1.457 | 0.35 | 2.76 |
| worst of the three (the row) | | 0.54 | 3.07 |

The nominal circuit reads 0.31 mV at all three of its levels (0.724, 0.905 and 1.449 V). The high
end's spread is mostly the latch NMOS (12/0.5 um, 6.4 mV of trip for 10 mV) and the pair. By the
same hand runs, latch NMOS of twice the width would take about a tenth off it and decide later at
the low end.

**Swap control too slow.** The first drawing put a row's PMOS in one section and its NMOS in
another, so every gate's nets ran 20 to 40 um and the order delay's nets carried 10 to 30 fF.
At ss_cold the crossed switches then closed 12.1 ns after swap rose, after the clock 4
evaluation had begun, and the swapped decision kept the first one's result in every trial, ten
of twenty decisions wrong (decide bench, extracted; the schematic closes them after 6.7 ns). With
the logic in columns the crossed switches still closed 11.3 ns after swap, 1.3 ns before the
evaluation, because each of the 2 + 4 order stages and 2 request stages of l=1 took 0.6 to 2.4 ns
with the drawn loads, and the 1 um buffers drove about 80 fF of switch gates and lines. The order
delay is now two stages of l=0.5 to order1 and two more with a fast inverter to order2, the
request delay two stages of l=0.5, and the buffers to the switch lines four times as wide. At
ss_cold (hand runs of the decide deck on signoff's extraction, 0.72 V) the direct switches open
3.1 ns after swap, the short closes from 3.5 to 4.4 ns and the crossed switches close at 7.4 ns,
5.5 ns before the evaluation. At ff_cold the same gaps are 0.1 ns (direct open to short) and
1.2 ns (short open to crossed).

**Inputs released before the comparator's reset.** A first faster sequence (order1 after two fast
inverters) opened the direct switches 1.7 ns after swap, while the tail and x nodes were still
rising back to vdd after the decision. The pair's charge on its way back to the holds was left on
the floating inputs, and of 2.3 mV held before the reset 1.5 mV remained (hand run, 0.68 V,
ss_cold). The order1 delay of about 1.3 ns now keeps the inputs on the holds until the reset has
ended, and the held difference returns to within 0.03 mV.

**Short too weak.** With the short's NOR and buffer at their old sizes, the short gate reached
only 1.3 V in its 0.7 ns pulse at ss_cold, drawn, and its LVT NMOS had little overdrive at the
inputs' 0.6 V, so the inputs stayed 3 mV apart and carried their old holds' levels across: of
2.6 mV held, 1.9 mV were left for the swapped decision. The NOR and its buffer are now two
columns each, and 2.2 mV are left (85 %).

**Short window of one stage.** Cutting the order2 delay to two stages made order2_n, which the
stable gate takes, come out of the first of them, so the inputs were released for one stage only
and request_delay never fell inside it: the short never closed (hand run, ss_cold). A fast
inverter after the two stages now gives order2_n, so both edges of swap wait two stages.

**Channel charge drawn through the input switches.** A tail of 4/0.5 made the comparator fast at
0.68 V, but at 0.9 V the pair then turned on hard and drew its channel charge from the holds
through the input switches within 0.5 ns. A 10 mV Vth difference between the two direct NMOS
switches moved the trip by 6.7 mV, against 1.3 mV with the old 1/1 tail (hand runs of the offset
deck, 0.9 V, ss_cold, signoff's extraction), and the offset's sigma at that level rose to about
4 mV over 10 samples. The tail is now 2/0.5 and the input switches 16/0.35 um, which brings that
sensitivity to 2.5 mV for 10 mV of a device with √2 less spread.

**Latch NMOS at 1.45 V.** At the top of det_out's range the tail settles near 0.8 V, the x nodes
fall below the pair's saturation limit before a regular latch NMOS conducts, and the pair then
works as a switch. A 10 mV Vth shift of one latch NMOS moved the trip by 12 to 14 mV there,
whatever the tail, so that device's mismatch reached the output undivided. LVT latch NMOS of the
same size conduct while the pair is still saturated, and the same shift now moves the trip by
6.4 mV. LVT latch PMOS as well were tried and dropped: their mismatch put single samples at
−7.7 mV at 1.43 V.

**Hold 1 not settled in the offset bench.** The operating point leaves hold 1 where its leakage
puts it, about 0.64 V from det_out at 1.45 V, and clock 1's 25 ns through the bench's 3.9 kohm
left it 2 mV short. Hold 2 tracked in clock 0 and started close. The offset read at 1.45 V then
carried about −2 mV of this start-up alone, which hand runs showed by sampling hold 1 a second
time (its injection then equalled hold 2's). In the search each hold starts near the level from
the step before, so the bench now lets hold 1 track in clock 0 as well.

**Gate lines beside different neighbours.** gate1_late's column ran beside direct's for its whole
length, 6.2 fF against 2.1 fF for gate2_late beside swap, so hold 1's dummy switched later than
hold 2's. The vss column outside each hold's gate lines brings both lines to 19.3 fF.

**Charge partition of an extracted switch.** The kit's models partition a channel's charge 40 to
60 between drain and source (xpart 0), and at zero drain-source voltage the netlist order decides
which is which. Magic's extraction writes S1 with hold 1 as drain and S2 with hold 2 as source,
so on signoff's extraction (the decide row) the two holds can take different shares. The merged
netlists of make pex (the offset row) keep the schematic's order, where both holds are sources.

**GDS not redrawn after a schematic change.** The hold_cmp script reads the logic sizes from the
schematic, but make only knew of the script, and LVS found the order delay at L = 1 in the layout
against 0.5 in the schematic. The GDS now also depends on ip/hold_cmp.sp.

**Smaller DRC failures.** Gate rails at 0.45 um pitch left 0.13 um of m2 between them; they are
now at 0.48 um. The well taps of a logic row first stood wider than its well; the well now
reaches 0.4 um past them. Where a latch NMOS gate stub ended beside a latch PMOS stub of the same
net, Magic flagged the 0.1 um between them as m1 spacing; each NMOS gate now sits on the x of a
PMOS finger of its net, so the two stubs meet end to end. The mirrored halves of the sampling
control left 0.5 um between their wells at the axis; a strip of well joins them.

**Tail junction counted twice.** The pair's end dummies first shared its diffusion, with all
their terminals on tail. Magic gives a device whose source is its drain the whole area of that
net once more, so the extraction put 19.4 um2 and 141 um of junction on tail beside the fingers'
own share. The dummies now stand on their own diffusion, on vss.

**set and reset unequal.** With the SR latch in the logic rows, set and reset ran to it by
different routes: set had 4.1 fF more to vdd, reset 3.1 fF more to cmp_clk and 2.3 fF more to
swap. At 1.43 V and ss_cold the comparator then took in_p as the larger with the holds 3 mV the
other way (decide bench, extracted, no mismatch). The SR latch now stands in the reset row, each
NOR beside the buffer that sets it, and set and reset are mirror pieces of one track.

**Inputs uneven.** The first drawing gave in_p 26.0 fF and in_n 25.6 fF, in_p 0.8 fF more to
tail, because the in_p rail lay nearer the pair. vss lines now stand on both sides of the two
rails, and both rails run to the last finger.

## Layout of bias

`layout/bias.tcl` draws the bias block from the kit's generators. Its four 22 um MIM capacitors
stand in a square at the top. The left pair is mirrored, so every bottom plate contact faces out
and the upper pair's top plates come down the gap between them in m4. Below them stand the PMOS
mirror and the PMOS cascodes in one well, the NMOS mirror, the NMOS cascodes, the small devices
with the CG replica's and the cascode gate's resistors, and the reference and PMOS gate
resistors, lying along x. Every net that joins two rows has one m3 column in the middle of the
block, and the ports leave at the bottom on their columns.

The PMOS mirror is one 20-finger LVT device of 8 um fingers, every source on vdd and every gate
on pbp. Its eight two-finger groups run Mp1 Mp2 Mp1 Mp0 Mp2 Mp1 Mp2 Mp1, so the master Mp0 sits
near the middle with its copies on both sides, and the single fingers of Mp3 and of Mp1's ninth
stand at the ends, each with a dummy outside tied to its drain. The NMOS mirror holds Mn0, Mn1
and Mn2 in four 4 um fingers each, two-finger groups Mn1 Mn2 Mn0 Mn0 Mn2 Mn1 with the master in
the middle and a dummy on vss at each end; the schematic now gives them nf=4 and the junctions as
drawn. The resistors of 1 um width come from the 0.69 um generator with its width limit raised,
and extract as res_high_po of the schematic's width and length.

DRC, LVS and extraction pass. The cell is 5272 um2 (LVS figure) and extracts as 59 devices
against 24 schematic lines. The outputs carry 59 to 82 fF of wiring, 48 to 52 fF of it to vss,
mostly the top plates' own fringe beside their 1 pF capacitors (`signoff extract`).

The block's own row, bias_currents, reads each output's current on a replica of its load built
from the kit's devices of the same size beside the block, and takes the largest error against
the design values (90, 60, 10 and 20 uA). On the extracted block (`signoff sim
signoff/rein_tank_core.toml mirror`):

| output | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| vb_cg replica, over 90 uA | 1.113 | 1.011 | 1.005 | 1.200 |
| vb_sink replica, over 60 uA | 1.053 | 1.018 | 1.026 | 1.086 |
| vb_det diode, over 10 uA | 1.057 | 1.021 | 1.032 | 1.089 |
| vb_cas resistor, over 20 uA | 1.001 | 1.000 | 1.001 | 1.001 |
| current_error_pct | 11.27 | 2.12 | 3.20 | 20.03 |

The schematic gives the same currents within 0.5 % (the same bench with `--schematic` at tt and
ff_cold), since extraction adds capacitance only. The CG copy Mp1 has
no cascode, so its current rises with the supply through its output conductance, and Mn1, which
feeds the PMOS master, has none either, which puts 5 to 9 % on every PMOS copy at tt and ff_cold.
The row's limit of 25 % holds that and no more.

**Capacitors left floating.** The vss columns first stopped at the lowest band they joined, 23
um short of the bottom plates, and LVS found the four plates on two nets of their own. The outer
columns now reach into the lower plates, and the upper plates join them at the outer edges.

**Mirror too far from a tap.** The middle of the 32 um NMOS mirror lay 16 um from the taps at its
ends, over Magic's 15 um (LU.2). A substrate tap now runs between the two NMOS rows.

## Layout of env_det

`layout/env_det.tcl` draws the detector from the kit's generators and reads every device's
model, size, finger count and nets from ip/env_det.sp, so a size change in the schematic only
needs `make layout` (the GDS depends on the schematic). Rows name devices, never sizes. The
cell is 55.0 by 286.7 um. The squaring pair, its replica and their gate networks sit in a
substrate tap frame at the bottom, and the rest of the block stands above it in fifteen layers
with m2 channels between them.

**Pair and replica.** The pair and the replica form one row of six nf=2 islands, a dummy on
vss at each end, then the replica, the pair, the pair and the replica again. Each island holds
one top and one bottom finger, because at L = 0.15 um the generator puts the gate contacts of
neighbouring fingers on opposite sides. The inner islands carry XM1 above and XM2 below, the
outer ones XMR1 and XMR2, and the right half is the mirror image of the left, so every device
has its centroid on the axis. Three m2 bands over the strips carry the replica's drains, the
tail and the pair's drains. The knob devices and the tail switch stand left of the row and the
cascodes right of it.

**Gate networks.** Each of the four gates has its coupling capacitor, knob capacitor, gate
resistor, gate hold and tank side switch in one quadrant, the pair's on the left and the
replica's on the right, the top gates above the row. The coupling capacitor's bottom plate is
the gate node itself and lies just above the row, over the riser from the fingers, with the
resistor under it and the knob capacitor above it. gate_p and gate_n are mirror images about
the row, and they share no parallel run (0.13 fF between them).

**Layers above the frame.** From the frame up the layers hold the quiescent removal, sum memory
and first mirror stage, then the sum memory's switch and dummy with the fold mirror, the fold
and output memories, the output mirror, the load and level source, the sensing capacitors with
the OTA's sink side, v_set's capacitor with the OTA inputs and the sense reference source, the
OTA's tail mirror with its switch and source resistors, the control logic, the bias stack and at
the top the delay capacitors and resistors. A net that joins channels takes an m3 column on a
0.35 um grid. The nets that leave the frame rise in columns at its right edge. Matched devices
are interdigitated within their rows, with dummies at the row ends where the group is not
symmetric by itself:

| group | finger order |
|---|---|
| quiescent removal | dummy, XPR1 ×2, XPR2 ×4, XPR1 ×2, dummy |
| fold mirror | dummy, XN2 ×6, XFM, XN1, XFM ×2, XN2 ×6, dummy |
| output memory | dummy, XMM ×2, XMMB ×2, dummy |
| output stage | dummy, XPO and XPOB alternating over ten fingers, XP3, XP3B ×2, XP3, XPOB and XPO alternating over ten fingers, dummy |

The sum memory's dummy XTSD stands just left of its switch XTSN, so that their sum_gate strips
face each other across the gap, and both gates rise to the same channel above. The two differ
in width (0.42 against 1 um), so they cannot share a diffusion or be mirror images. XTSD's drain
is its source, and Magic charges such a device with the net's whole diffusion once more. The
schematic's junctions as drawn (0.3277 um2 and 3.42 um each side, as for the fold memory's
dummy XDFN) therefore count about 0.41 um2 more on sum_gate than is drawn, beside the 0.2 pF
that holds it.

DRC (KLayout's deck and Magic's full rules), LVS and extraction pass on all five cells
(`signoff run signoff/rein_tank_core.toml --only drc,lvs,pex`, after `make layout pex
layout-png` from an empty build folder). The cell is 15765 um2 (LVS figure) and extracts as 256
devices against 164 schematic instances, because fingers and copies come out one by one. The
merged netlist of `make pex` has 151.

**Wiring capacitance.** From `signoff extract signoff/rein_tank_core.toml env_det` (Magic's
extraction of the drawn block). "Own capacitors" is the coupling to the other plate of the
net's own MIM capacitors, which lies across those capacitors and mostly repeats the plates'
fringe that the kit's model already holds. The estimates are the wire capacitors that the
schematic carried before the block was drawn.

| net | estimate (fF) | all wiring (fF) | to vss (fF) | own capacitors (fF) | the rest (fF) |
|---|---|---|---|---|---|
| gate_p | 2 | 9.74 | 1.98 | 6.25 | 3.49 |
| gate_n | 2 | 9.84 | 2.05 | 6.25 | 3.59 |
| outp | none | 3.39 | 0.71 | none | 3.39 |
| outn | none | 3.36 | 0.72 | none | 3.36 |
| det_out | 5 | 93.25 | 10.52 | 7.45 | 85.79 |
| v_set | 2 | 81.75 | 56.06 | within vss | 81.75 |
| sense | 2 | 36.83 | 14.33 | 8.92 | 27.91 |

gate_p and gate_n are within 1 fF of their estimates and 0.07 fF apart in their capacitance to
vss. Counting also their coupling to other nets, they carry 3.49 and 3.59 fF, which is 1.5 and
1.6 fF above the estimate and 0.10 fF apart. The largest share of that is 0.79 and 0.83 fF to
the replica gate next to each. Extractions of trial drawings put about 0.2 fF of it where the
replica's m2 rail passes under the edge of the coupling capacitor and about 0.1 fF between the
two networks' plates across the axis. About 0.75 fF of the capacitance to vss comes with the
gate resistor, whose body and heads the kit's resistor model counts as well. v_set's figure
holds the fringe of its own 0.45 pF capacitor, and det_out's is mostly its coupling to vdd,
return and level_source inside the interdigitated output stage.

The knob nodes matter as much as the gates. With the knob off, each knob capacitor loads its
gate in series with the knob node, which carries 9.70 fF of wiring (knob_p, 4.45 fF of it to
nets other than gate_p). The schematic no longer carries any wire estimate. At tt the level
read 12 dB down with the knob off is 48.7 mV on the extracted block and 86.1 mV on the
schematic. Taking the knob nodes' wiring out of the extracted netlist raises it to 61.6 mV,
and taking out the gates' wiring to other nets (the 3.49 and 3.59 fF above) raises it to
60.7 mV (hand runs of the bench's conversion deck on the drawing before the sum memory's
dummy, whose gate networks are the same). This is why knob_off_mv falls by 45 % at tt (below).

**Detector rows, extracted and schematic.** `signoff sim signoff/rein_tank_core.toml detector
--corner C --samples 0` at each corner, one corner a run, on the extracted block (ext) and with
`--schematic` (sch), with the first setting six clocks long:

| figure | tt sch | tt ext | ss_cold sch | ss_cold ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext |
|---|---|---|---|---|---|---|---|---|
| det_mv, row det_block_level (at least 150 mV) | 374.5 | 392.5 | 375.5 | 449.0 | 350.7 | 358.1 | 397.2 | 430.3 |
| set_overshoot_pct, row det_level_set_overshoot (at most 10 %) | 0.019 | 0.423 | 0.007 | 0.412 | 0.131 | 0.721 | 5.078 | 7.356 |
| det_null_v (V) | 0.7587 | 0.7590 | 0.7526 | 0.7351 | 0.7439 | 0.7279 | 0.7780 | 0.7942 |
| det_set_mv | 377.6 | 426.0 | 374.5 | 465.3 | 352.0 | 410.5 | 403.9 | 467.1 |
| det_off_shift_mv | 1.66 | 35.08 | −4.03 | 0.14 | −0.81 | 46.67 | 5.50 | 40.07 |
| knob_off_mv | 1372 | 756.4 | 3957 | 2209 | 737.9 | 406.6 | 2609 | 1428 |
| hold_settle_mv | 0.009 | 0.866 | 0.023 | 0.759 | 0.025 | 0.865 | 0.015 | 0.640 |
| set_settle_ns | 26.06 | 35.44 | 28.66 | 31.82 | 54.20 | 73.56 | 12.30 | 25.80 |
| v_set_v (V) | 0.7468 | 0.7091 | 0.9483 | 0.8830 | 0.7382 | 0.6089 | 0.7470 | 0.7205 |

Both rows are met on the extracted block at all four corners. No mismatch was simulated.

**First setting not settled at ss_cold.** On the extracted block at ss_cold the bench stops,
because the on level of det_out (1.470 V) lies within 0.15 V of the rail. v_set reaches only
0.776 V by the end of the first setting, against 0.935 V on the schematic. In hand runs of the
bench's deck the OTA is enabled at about 153 ns against 134 ns, and v_set starts to move about
19 ns after that against 7 ns. The delay adds up along the timing chain. null_last carries
72.3 fF of wiring (14.4 fF of it to the pbias column beside its exit column) and falls from 127
to 140 ns against 120 to 125 ns. null_slow, the node of the 0.3 pF delay ahead of it, carries
45.6 fF, and input_open (11.1 fF) takes 23 ns on its weak pull-up against 19 ns. Inside the
OTA, ota_a, ota_b, ota_c and ota_tail carry 12 to 17 fF each, several times the small devices'
own capacitance. With all of null_last's wiring taken out of the netlist, v_set still ends the
setting at 0.820 V, so no change to that net alone is enough. The drawing from before the OTA
was widened fails in the same way (1.509 V). One redraw placed the logic next to the frame. It
cut null_last to 43.5 fF but ran control lines beside the memory gates (3.18 fF from null_late
to out_gate, 2.87 fF from step to fold_gate). At tt the tone-off level then lay 149.6 mV from
the null, and ss_cold still did not settle, so that redraw was not kept. The first setting needed
more time on the drawn block than the schematic's timing gave it. The search and the detector
bench now hold det_set for six clocks in place of four. On this drawing the bench then runs
through at ss_cold, with v_set at 0.883 V at the end of the first setting against 0.948 V on the
schematic, and both rows are met there (table above).

**Tone-off level above the null on the drawn block.** On the schematic the tone-off level lies
within 5.5 mV of the null at every corner, with the sum memory's dummy XTSD taking back most of
its switch's charge. On the drawn block it lies 35.1 mV above the null at tt, 46.7 mV at ss_hot
and 40.1 mV at ff_cold, and 0.14 mV at ss_cold (table above). The drawing before XTSD gave
23.7 mV at tt with the same bench. To find where it comes from, we ran a deck at tt with no tone
and det_set low, and read det_out at 250 ns against its level at the end of the null (hand runs,
not kept):

| netlist | det_out after the null less at its end (mV) |
|---|---|
| schematic | 1.25 |
| extracted | 38.63 |
| extracted, XTSD taken out | 34.18 |
| extracted, every wiring capacitor taken out | 1.42 |
| extracted, wiring of the timing nets taken out | 2.37 |
| extracted, wiring of null_last and det_null taken out | 15.56 |
| extracted, wiring of null_n, null_late and null_late_n taken out | 86.68 |

The timing nets are null_n, null_late, null_late_n, null_last, det_null, fold_track,
fold_track_n, fold_slow, null_slow, step, step_n, input_open and sense_reset. The shift therefore
comes from the drawn timing chain, whose delays change when each memory holds against the
releases after it, and no single net explains it. XTSD itself adds about 4.4 mV to it. No row
of the specification reads this shift, and it is still open on this drawing.

**OTA row beyond the frame.** With XCV at 15 um the OTA row reached x = 27.2 um, 1.2 um past the
last place inside the frame. The OTA's tail XOT and its switch XOE moved one layer up, beside
the tail bias diode XOBP, and the two source resistors in that layer are now folded in three
segments each (7.995 um extracted against 8 um). The OTA row now ends at 21.4 um and the tail
row at 11.1 um. ota_tail's wiring fell from 17.4 to 7.5 fF. The cell grew 2.5 um taller, 1.5 um
of it from XCV.

**Notched well.** With XOT beside XOBP in a row no taller than the two, the run's n-well ended
0.4 um below the top of the generator's own wells, which left a 0.09 um notch between the two
devices' wells (nwell.2a in both decks, hvi.5 in Magic's). A run's well now reaches the top of
its devices' own wells.

**PMOS too far from a tap.** After the OTA was widened, XOBP (32 um) and XOT (24 um) came out as
single fingers, and Magic found their diffusion more than 15 um from the taps at the row's foot
(LU.3). They are now four and three 8 um fingers, and the sense reference diode XRFD two 6 um
fingers, with the schematic giving the finger counts and junctions as drawn. The OTA row then
reached 32.9 um past the axis, beyond the frame, so XOBP moved to the row of its capacitor XCOB
and the source resistors, one layer above XOT, and XOE and XOT to the end of the OTA row.

**GDS not redrawn after a schematic change.** make knew only of the script, so after the
schematic's OTA grew it took the old GDS as fresh. The GDS now also depends on ip/env_det.sp.

**GDS not redrawn after a change of a small device.** The bias script reads the sizes of the
small devices (XMcgr, XMskc, XMskr and XMdet) from the schematic, but its GDS depended on the
script alone, so a new size in ip/bias.sp left the old drawing in build/layout. The GDS now also
depends on ip/bias.sp, as hold_cmp's does.

**Planted bias fault no longer caught.** The planted fault that makes the sink replica XMskr ten
times too wide changed only the schematic. Once rein_tank took bias from the merged netlist of
make pex, signoff compared that netlist with the drawing, found W=20 um in the schematic against
2 um in the layout and refused it, so s11_high gave no value at any corner and the fault check
failed. The patch now widens XMskr in the schematic and in the drawing together, and its build
remakes the GDS and the merged netlist (`make build/pex/bias.spice`). A 20 um device does not
fit in the row of small devices, where it reaches up into the NMOS mirror and shorts vb_sink to
vss, so the patch draws it in the free space to the right of the NMOS rows. The patched cell
passes DRC and LVS (`signoff run signoff/rein_tank_core.toml --only drc,lvs` on a patched copy).

All figures below are with bias extracted. In the fault's own run within `signoff run
signoff/rein_tank.toml --only faults -j 2`, make rebuilt only the bias GDS and its merged
netlist, and s11_high failed at every corner. The clean figures come from `signoff sim
signoff/rein_tank.toml s11 --corner tt,ss_cold,ss_hot,ff_cold`, and the power from the power
bench at tt on a clean and a patched copy.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| s11_high, clean (dB) | -14.56 | -14.04 | -14.54 | -13.24 |
| s11_high, fault (dB) | -4.04 | -4.36 | -3.52 | -4.70 |
| sink gate, clean (V) | 1.010 | 1.021 | 1.041 | 0.984 |
| sink gate, fault (V) | 0.715 | 0.763 | 0.706 | 0.734 |
| power, high mode, clean / fault (mW) | 6.32 / 1.03 | | | |

The faults check as a whole did not finish in that run. Its clean run of the specification rows
went on one core past signoff's 60-minute time-out, so all three faults ended in an error.
