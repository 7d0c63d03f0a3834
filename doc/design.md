# rein-tank design

rein-tank is a common-gate LNA whose LC tank is tuned by a 5-bit capacitor bank, and a small
calibration loop that picks the bank code at every wake from the level of a -30 dBm tone. This
page explains how each block works as built, for a colleague who has read the specification
and the plan, and where the built circuit departs from the plan. All five blocks are drawn in
Magic, and every whole-circuit row is simulated on their merged extractions. The search logic is judged in d_cosim around the Verilog-A model of the front end
(see Logic bench below), and the model's own equations and parameters are described in the
model description.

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
detector's 14 fF couplings, the mixer transconductor pair and the wiring. Each bank bit k is
2^k units per side, a unit being a 28.7 fF MIM in series with a 12.8 um nfet_01v8 switch. There
is no fixed capacitor, because the core, coil, load, detector and wiring already give the tank
its fixed part. With the drawn core and bank extracted, C(27)/C(4) is 1.54 to 1.83 over the
locked and crossed corners and the best code lies between 7 and 23 (tune bench, both blocks
extracted, record of crossed corners). The switch nodes rest at vss through 46 kohm. A 1 um LVT
restore switch per unit and side pulls them to vss whenever the bit is on and for 0.6 to 2.5 ns
after it turns off, so a code change does not leave them drifting through the next track
(design notes, switch-node kicks).
The low-gain mode is a 16/0.15 um pfet_01v8 across the tank (about 210 ohm at tt), turned on by
lo_n low.

## Calibration

The search runs as in the plan. The rising edge of wake sets a capture flop asynchronously,
the capture passes through a two-flop synchronizer, and the start pulse clears it again. So one
search runs for each wake edge whatever the pulse length, even a pulse that falls between two
clock edges, and a long pulse starts at the same clock as before. There are nine settling
clocks at code 16: det_null is high for the first three and det_set for the other six, and
det_set is high again in the two compare clocks of every step, while both holds are isolated
from det_out. The longest search is 42 clocks from rst_n release and 44 from a wake edge,
against 48.

### Detector

The envelope detector is an LVT pair behind 14 fF couplings whose drains are summed, with a
replica that takes off the quiescent current. The difference current is mirrored into det_out
in three stages (gains of 6, 12 and 10) and a 0.95 kohm load, and a level source keeps the output
memory on. The pair squares the tank's swing, and the swing itself moves by 7.6 dB over the
crossed corners, so no fixed conversion keeps the held levels both above the comparator's offset
and below the rail. The detector therefore sets its own conversion from the tone before the
search uses it.

Nulling comes first. While det_null is high the tank-side PMOS switches cut the tone, the
gates are pinned to vgate, and three current memories track: a PMOS memory at the summing
node takes up the pair's offset, an NMOS memory in the fold takes three quarters of the fold's
standing current, and an NMOS memory at det_out sinks what the mirror, the level source and the
load leave over. They are released in that order by RC delays (about 9 and 20 ns after
det_null falls at tt, up to 32 ns at ss_cold on the schematic, and up to about 19 ns more on
the first drawing of the block), so each stores what the one before it left, and
the input opens last. det_out then sits near 0.77 to 0.85 V with the tone off (block bench,
env_det extracted).

The level set works on the pair's gates. Each gate has a 103 fF MIM to a knob node, and one
LVT device across the two knob nodes, whose gate is v_set, shunts the tone from one side to the
other. Off, the knob adds only its bottom plate and junctions to the gates. Fully on, it divides
the tone at the gates by up to 4, and the level by up to 16. The knob is AC-coupled, so a
setting cannot move the nulled level, and its nodes are reset to vss in every null, so v_set
needs only 0.55 to 1.2 V even at 1.62 V. A 103 fF sensing capacitor from det_out to a node that
is reset to sense_ref in the null, with a 21.6 fF capacitor stepped from vdd to 0 at the end of
the null, brings that node back to sense_ref when det_out stands T = 0.209 vdd above its null
(339, 376 and 414 mV at 1.62, 1.8 and 1.98 V). While det_set is high a small OTA with degenerated
inputs integrates the difference onto v_set's 0.51 pF. It starts about 2 ns after det_set
rises, because hold 2 opens on the same edge, and not before the input has opened. Between
settings v_set holds, and with det_en low it is pulled to vss, so every other bench sees the
knob off. v_set is preset in the null to a copy of the knob's turn-on, so the first setting
starts with no attenuation.

The first setting is made at code 16 in the six det_set clocks after the null. Each step of the
search then tracks c-2 and c+2 with the setting made at the previous step's c+2, and makes a new
setting at c+2 in its two compare clocks. So the held levels stay near T through the search at
every corner, and the held difference next to the peak is a fixed fraction of T. With the
setting frozen the pair is a square law, so the level at -33 dBm is about half that at -30 dBm
(det_ratio near 1.9). The reads after done (det_mv, det_ratio and the tone-off level) use the
search's own null and its last setting, in the same transient.

| figure (detector bench of signoff/rein_tank_core.toml on revision cc267d3, env_det extracted, v_set loop steps of 1 dB) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| nulled det_out | 0.806 V | 0.772 V | 0.766 V | 0.851 V |
| level at the tone after the first setting | 366 mV | 391 mV | 364 mV | 398 mV |
| level with the knob off, at the tone | 788 mV | 2355 mV | 427 mV | 1475 mV |
| det_ratio | 1.923 | 1.923 | 1.915 | 1.932 |
| tone-off level less the null | 45.6 mV | 18.0 mV | 8.3 mV | 62.2 mV |
| v_set step overshoot | 0.19 % | 0.15 % | 0.60 % | 3.4 % |

The knob-off level is the conversion that the knob can take down, and it is lowest at ss_hot.
The drawing costs about 45 % of it against the schematic, mostly in the wiring of the knob
nodes and the gates. The load is low so that det_out settles within a few ns of a hold's pull.
The pbias diode runs at 20 uA, because the drawing couples the sensing node and the null's
controls into pbias, which sets the pair's gate bias. The tone-off level after the null lies 8 to
62 mV from the nulled level on the drawn block, against under 10 mV on the schematic, because the
output memory opens while the drawn fold memory's release is still settling (design notes). It
costs headroom only, since the reads after done are taken against the tone-off level after the
search.

The hold takes det_out onto two 0.5 pF MIM holds through LVT transmission gates (8/0.35 um with
half-size dummies), because the nulled det_out spans about 0.6 to 1.5 V over the corners and
mismatch and neither device alone conducts over all of it at ss_cold. Each hold switch waits for
the other hold's control through two slow inverters, so smp1 opens before smp2 closes. When
swap toggles, the comparator inputs stay on their holds for about 3 ns, until the comparator's
reset after the evaluation has given the pair's charge back, then leave them, are shorted
together for about 1 ns and join the other holds about 7 ns after swap at ss_cold (drawn), 5 ns
before the next evaluation. The input switches are 16/0.35 um, twice the sampling switches,
because the pair draws its channel charge through them as it turns on, and at 0.9 V and ss_cold
their mismatch moved the comparator's trip by half of their Vth difference at 8 um.

The StrongARM has an LVT NMOS input pair of 48/0.5 um (24 um2), LVT latch NMOS of 12/0.5 um and
latch PMOS of 8/0.5 um. Its tail device is 2/0.5 um, so that at the low end of det_out, where the
tail sits near 0.1 V, it still draws enough current to decide 3 mV in about 5 ns of the 12.5 ns
evaluation at ss_cold. The latch NMOS are LVT because at 1.45 V the pair leaves saturation before
a regular device would conduct, and their mismatch then reached the output almost undivided.
While cmp_clk is low every internal node and the tail are reset to vdd, so no static current
flows and the pair returns to the holds the charge it drew. The offset bench measures the block
at both ends of det_out's range and where the switches are slowest, all taken from a run of the
detector at the corner and sample (design notes, hold_cmp).

## Layout

lna_core and tank_bank are drawn by one Magic Tcl script each (`layout/lna_core.tcl`,
`layout/tank_bank.tcl`) from the kit's device generators, and `make layout` writes the GDS into
build/layout. The core is three rows (sinks, CG pair, cascodes) in one tap frame, mirror-image
about the axis of symmetry, with dummies at the row ends. The bank repeats one unit capacitor and
one unit switch, the outp half being the mirror image of the outn half. Both pass DRC and LVS and
are extracted with wiring capacitance in `signoff run signoff/rein_tank_core.toml`. The pictures
are layout/lna_core.png and layout/tank_bank.png; the drawing details and every layout failure
are in the design notes.

### Netlists for simulation

Magic's extraction gives one device for every finger and every m copy, so the drawn core and bank
came to 90 and 189 devices against 16 and about 80 schematic lines, and every transient of the
whole circuit evaluated all of them at every step. `make pex` writes into build/pex a netlist of
each drawn cell (`LAYOUT_CELLS` in the Makefile) that simulates as Magic's does with 14 and 56
devices. `layout/pex.tcl` flattens the cell in Magic and extracts it with its wiring capacitance,
and `layout/merge.tcl` then

- leaves out shorted dummies (drain, gate and source on one net),
- merges the fingers and parallel copies of a device, those with the same model, length, gate,
  bulk and pair of drain and source nets,
- names every internal net as in the schematic, so probes such as v(xdut.xcore.csp) keep
  working, by refining classes of nets from the ports through the devices on both sides
  (resistors drawn in series are joined for this only where the nets cannot be named as drawn),
- keeps the wiring capacitance, summed for each pair of nets.

A merged MOS is written as m copies of one finger with mult equal to m, for example
`xm4 a4 b4 c4 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=16 mult=16`.
One instance of the whole width with nf fingers is a different device in the kit's models, which
give every instance one body resistor network whatever nf is, and it cost 0.15 dB of gain (design
notes, netlists of the drawn cells). m copies alone share one mismatch draw with the spread of a
single finger, while mult, which the kit's devices read for their spread, gives that draw the
spread of the whole width. MIM units and parallel resistors are written the same way.

rein_tank.toml simulates all four drawn cells from these netlists (`extracted`), after signoff
has matched each to its schematic and checked its capacitance against its own extraction.
rein_tank_core.toml judges its rows on signoff's own extraction. With each netlist the same
deck gives, at tt:

| figure | signoff's extraction | make pex |
|---|---|---|
| s11_high_db, s11_low_db | -14.55, -14.59 | -14.55, -14.59 |
| nf_db | 4.803 | 4.803 |
| tune: gain_2405_db, gain_2480_db at code 14 | 19.74, 20.14 | 19.74, 20.14 |
| tune: f0 at codes 0, 4, 27 and 31, GHz | 2.989, 2.812, 2.175, 2.104 | the same |
| calib: cal_code, gain_2405_db, det_mv, det_ratio | 13, 19.55, 281.6, 1.912 | 13, 19.55, 281.6, 1.912 |
| calib: cal_err_db, track_error_mv | 0.04758, 0.01779 | 0.04767, 0.01778 |
| first 400 ns of the calib search transient, 50840 time points | 291.6 s | 180.0 s |
| calib phases: search transient, detector tail, code sweep | 599, 158, 7 s | 342, 90, 4 s |

The figures come from `signoff sim` with `--samples 0` on rein_tank.toml and on a copy that names
these netlists (with the tune bench added). The 400 ns times are ngspice's own transient
analysis time of the calib search deck run by hand to 400 ns, both netlists side by side on 8
cores with a load average of about 4. The two calib runs also ran side by side, started
together on a busier machine (load average 5 to 18), and the merged one ended first, so the
other had a lighter machine for its last 250 s. The search transient takes about 40% less time
with the merged netlists. At ss_hot and ff_cold the s11, noise and tune figures agree to the printed digits as
well, but for gain_2480_db at ss_hot (17.43 against 17.42 dB).

hold_cmp and bias were checked the same way at tt with the redrawn hold_cmp, on a copy of
rein_tank.toml with the decide bench added, once with and once without their `extracted` keys
(hold_cmp 122 merged devices against 168 from Magic):

| figure | signoff's extraction | make pex |
|---|---|---|
| offset: offset_low_mv, offset_middle_mv, offset_high_mv | 0.9375, 0.9375, 0.9375 | the same |
| offset: level_low_v, level_slow_v, level_high_v | 0.8668, 1.147, 1.203 | the same |
| offset: settle_tau_ns | 0.8891 | 0.8891 |
| decide: wrong_decisions | 0 | 0 |
| offset run, nominal, beside the decide run | 119 s | 82 s |

The bench's bisection resolves 0.63 mV. Bisected by hand to 0.01 mV at the same three levels the
offsets are 0.747, 0.776 and 0.737 mV on signoff's extraction and 0.786, 0.796 and 0.757 mV on
the merged netlist.

## Logic bench

The `rtl` bench runs cal_fsm in d_cosim against the Verilog-A model of the front end, with a
behavioural dual hold and comparator (`model/hold_cmp.va`). Each hold is a 0.5 pF capacitor
charged through a 2 kohm switch whose conductance follows smp1 or smp2 smoothly, swap picks
the preamp's input order, and the comparator's offset enters as a voltage `vos` added to its
+ input. The decision itself is an XSPICE latch that is transparent while cmp_clk = !clk &
cmp_en is high and holds while it is low, so cmp_out changes only in the low phase of clk,
as in the StrongARM and its SR latch. The tone is a baseband level, so a search costs about
1600 time points, and 500 searches run in one transient in about 25 s.

`bench/lib/search_deck.tcl` writes one deck that runs many searches in one transient. The first
starts from the release of rst_n and each later one from a wake edge, and the per-run values
of cerr0 to cerr4, det_os and vos are piecewise-constant sources that step while the FSM sits in
done. Each run gets 50 clocks after its first search clock, so a search that overruns the
48 allowed is still read. The digital nodes are written as a VCD by `eprvcd`, and every check
reads them there. The same generator serves the model's mismatch sets.

A plant with a given best code is made by setting the coil inductance so that the gains at the
two neighbours of that code are equal. One DC sweep of 301 model instances over the code finds
those values. Searches land on the best code when it is odd. When it is even, the first
comparison at that centre is decided by the small asymmetry of the tank around its peak, so the
search may step once and end on the odd code beside it, and the bench allows one code there.

The comparator can stay metastable through one of the FSM's sampling edges. An adc_bridge with
one threshold never gives an unknown (a level at the threshold reads 0), and d_cosim passes an
unknown input to Icarus as x, which cal_fsm would keep in direct_high and which Icarus then
takes as false in every if. Neither is what a flop does, so the bench holds cmp_out 40 mV
below or above the threshold of the FSM's bridge from the low phase before the sampling edge
until 5 ns after it, and the FSM takes 0 or 1 as a real flop would. We run it at the first
step's direct and swapped edges with the best code at the start centre, where a comparator
can be metastable at all. Each of the four runs must end within 48 clocks with no unknown
output and a code inside the clamp, within one code of the best, because a wrong decision there
moves the centre once and the reversal rule brings it back to the odd code between.

The reset test (`tests/rtl/tb_cal_reset.sv`) runs in Icarus alone, because it drives unknown
inputs, which the bridges cannot. It samples every output each nanosecond from the first reset
on and counts the samples with any output unknown. The bench prints that count as
`unknown_outputs` and the number of failed cases, its own and the reset test's, as `failures`.
The case names and their reasons are in `rtl.log` in the run folder.

## Front-end model and mismatch sets

The Verilog-A front end (`model/rein_tank.va`) sums the tank's admittances at the tone (coil,
core output, bank at code 0 plus a step for each bit, low-mode triode, mixer pair and detector
input) and divides the core's transadmittance by them, and its detector is a square law with
soft compression. The model bench takes every parameter from block runs at the corner and holds
the model's gain at each of the 32 codes to the transistors' .ac (model description).

The model_mc bench first measures three spreads on the transistor blocks at its corner, with
every sample its own instance in one deck: the comparator's trip point from one ramp of 17
steps across +-12 mV per sample, both holds refreshed on every step as in the search (8
samples), the detector's tone-off level after the null (8 samples), and each bank bit's
capacitance step (16 samples). It then draws 500 dies from those spreads with a fixed seed and
runs 500 searches with the model, the behavioural holds and cal_fsm in d_cosim in one transient,
each from a wake edge. A die counts when its search ends within 48 clocks at a code within
0.25 dB of its own best code.

## Search logic through OpenROAD

cal_fsm is routed on sky130_fd_sc_hd by the stock OpenROAD flow from `flow/`, repaired at a
slow and a fast Liberty corner with a 5% derate, and timed on the routed layout with one
corner loaded at a time (flow record). The short-wake capture flop is clocked by wake, so wake is
a clock of its own, asynchronous to clk, in the constraints.

## Where the built circuit departs from the plan

| plan | built | reason |
|---|---|---|
| gain at the peak 17 dB at tt | about 20 dB at tt and 23 dB at the cold corners | The input is overmatched on purpose for noise, and the detector is sized for the higher swing. |
| NF 3.5 dB at tt | 4.8 dB at tt, 5.8 dB at ss_hot, core extracted (noise bench in CI) | The kit's short LVT device has a noise factor near 1.5. The terms are about 0.75 from the CG device, 0.43 from the coil loss and 0.5 from the sink. |
| a PMOS-input StrongARM below about 0.75 V of det_out | LVT NMOS input pair | The null keeps det_out above about 0.68 V at ss_cold in every sample, where the LVT pair's offset is still that of the middle of the range (offset bench). |
| det_set in settling clocks 4 to 7 | det_set in settling clocks 4 to 9, nine settling clocks | The null's RC delays are slowest at ss_cold, and on the drawn block the first setting had about 30 ns of four clocks and ended 0.16 V short (design notes). The longest search is 42 clocks from rst_n. |
| a knob device from each gate's knob node to vss | one device across the two knob nodes, which are reset to vss in every null | A device to vss on each side moved both gates together whenever v_set moved, through its gate capacitance and its rectification of the tone, and the loop oscillated in calib at tt (design notes). |
| gate_p and gate_n within 1 fF of the schematic's estimate | 1.98 and 2.05 fF of wiring to vss against 2 fF; 3.5 and 3.6 fF with the coupling to other nets counted (extracted) | The largest share is 0.8 fF to the neighbouring replica gate, and moving the replica's networks away saved only 0.1 fF in a trial drawing. The knob-off conversion still leaves the level set its range at ss_hot. |
| a tone-off level within 10 mV of the null after the search, and tracks settled to 1 mV | met on the schematic; 11 to 66 mV and 3.6 mV at ss_hot with env_det drawn (calib) | The drawing couples the null's controls and the sensing node into the memories and bias nodes. Both rows stand pending with three recorded attempts each. |
| held difference near the best code at least 3 times the comparator's 3 sigma offset | not recorded for the present detector: make det-sweep was not run on it | The peak is flat with Q near 6, so the held difference next to it is small. The search ends within 0.08 dB of its best code at ss_hot (calib, extracted, CI run of ecba03c). The item stays pending. |
| det_ratio of at least 1.8 at every corner | extracted: 1.878 to 1.916 at the locked corners (1.913 at ss_cold; calib, CI run of ecba03c); 1.711 at ff_hot_lv_highpass, 1.883 or more at every other crossing (record of crossed corners) | Cause not run down (design notes). The search ends at its best code there. The item stays pending. |

## Simulation notes that bear on every transient

Trapezoidal integration lowers the tank's resonance by about (wh)^2/12, which is a whole code
at a 20 ps step. Every calib transient runs with a 7.9 ps step limit. A limit of exactly 8 or
10 ps stops ngspice 45 with "timestep too small" on the sources' 0.1 ns grid.

## Benches of the drawn blocks

The drawn-block configuration (`signoff/rein_tank_core.toml`) judges core_nf and bank_gain_2405 on
two short benches that hold lna_core and tank_bank alone. signoff holds a row on the schematic
while its bench holds an undrawn block, so everything else the two blocks need is part of the
bench (`bench/core/dut.sp`): the coil, the 100 ohm source, the mixer transconductor pair, and the
kit buffers from the code and lo_n inputs to the bank, as in rein_tank. The bias voltages come
from `bias_lines` (`bench/load/bias_lines.sp`), a copy of the bias block's reference, PMOS master
and the branches of vb_cg, vb_sink and vb_cas, fed from the bench's own 20 uA. They follow
process, supply and temperature as the bias block's do. The own row bias_lines of rein_tank runs
both in one operating point and holds the copy within 2 mV of the block, so a change to the bias
block must be copied into bias_lines. The detector's 14 fF couplings are not on the tank in these
benches.

The bank bench runs a 32-code .ac from 2.405 to 2.480 GHz, takes the best code at 2.44 GHz and
gives the gain at both band edges at that code. The noise bench is the whole-circuit noise bench
on this circuit. The whole-circuit search runs in rein_tank only.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| core_nf (noise.nf_db), dB | 4.799 | 3.903 | 5.818 | 3.838 |
| bank_gain_2405 (bank.gain_2405_db), dB | 19.72 | 22.75 | 16.80 | 22.85 |
| best code of the bank bench | 14 | 9 | 7 | 23 |
| nf of the whole circuit, dB | 4.80 | 3.91 | 5.82 | 3.84 |
| gain_2405 of the whole circuit at its calibrated code, dB | 19.55 (code 13) | 22.78 (9) | 16.83 (7) | 22.88 (23) |
| bias_lines less the bias block, worst of vb_cg, vb_cas and vb_sink, mV | 0.000 | 0.000 | 0.000 | 0.000 |

The core rows come from `signoff run signoff/rein_tank_core.toml`, with lna_core and tank_bank
extracted by signoff, which ends in SIGNOFF PASS. The whole-circuit figures are those of the last release run
(README). The bias figures are from `signoff sim signoff/rein_tank.toml bias_lines`, whose
operating point prints 0.1 uV, with vb_cg from 1.189 V (ff_cold) to 1.353 V (ss_cold).
