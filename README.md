# rein-tank

rein-tank is a 2.4 GHz variable-gain low-noise amplifier for the IEEE 802.15.4 receiver of a
wireless microcontroller on SKY130 (sky130_fd_pr, 1.62 to 1.98 V, -40 to 85 C). A
common-gate input matches the 100 ohm differential balun port without off-chip parts. Its gain
comes from an LC tank, and at every wake the circuit re-centres that tank on the band by
itself: a 5-bit MIM bank moves the tank, an envelope detector, a dual hold and a StrongARM
comparator judge a -30 dBm tone, and a search in SystemVerilog at 40 MHz picks the code.

```
 100 ohm differential port (2 x 50 ohm, DC-blocked, 0.2 pF pad and ESD per pin)
      | inp, inn
 [lna_core]   capacitor-cross-coupled CG pair, LVT cascode per side, NMOS sinks   (drawn)
      | outp, outn (tank)
      +-- coil (lumped 10 nH, Q 6, centre tap to vdd, outside the core)
      +-- [tank_bank]  5-bit MIM bank with restore switches, low-mode PMOS triode  (drawn)
      +-- mixer transconductor pair (bench load, own supply)
      +-- [env_det] --det_out--> [hold_cmp] --cmp_out--> cal_fsm (40 MHz)
           nulled by det_null    two 0.5 pF holds, StrongARM, SR latch
 [bias]  cascoded mirrors from iref (20 uA) for lna_core and env_det
 cal_fsm --> code[4:0], det_en, det_null, det_set, smp1, smp2, swap, cmp_en, lo_n, done
             (through sky130_fd_sc_hd buffers and a NOR for cmp_clk)
```

## Results

Figures from one run of `.ci/run` (`make test`: `signoff run` of both configurations in
`signoff/`, signoff 1.6c) on a clean clone of revision 2a600c6, green in 3001 s on 8 cores
(2334 s for the same benches on 16d14a2). The revision after it changes documents only. lna_core and tank_bank are simulated from their extracted layouts (wiring capacitance)
and env_det, hold_cmp and bias from their schematics. Where a core row also has a schematic
figure, it comes from `signoff sim signoff/rein_tank.toml BENCH --schematic` on the design of
the previous release, which this revision does not change, and stands beside it as "sch".
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-40 C), with capacitor, resistor and coil spread as locked. The [datasheet](doc/datasheet.md) has every row.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| gain at 2.405 GHz, calibrated code | >= 13 dB | 19.55 (sch 19.78) | 22.78 (sch 22.77) | 16.83 (sch 16.81) | 22.88 (sch 22.41) | calib |
| gain at 2.480 GHz, calibrated code | >= 13 dB | 20.28 (sch 20.19) | 23.03 (sch 23.18) | 17.43 (sch 17.43) | 23.26 (sch 23.55) | calib |
| S11, high mode, band | <= -8 dB | -14.55 (sch -15.43) | -14.04 (sch -14.82) | -14.54 (sch -15.90) | -13.24 (sch -13.71) | s11 |
| S11, low mode, band | <= -8 dB | -14.59 (sch -15.37) | -14.09 (sch -14.71) | -14.77 (sch -16.21) | -12.97 (sch -13.29) | s11 |
| NF at 2.44 GHz | <= 6.5 dB (5 stretch at tt) | 4.80 (sch 4.66) | 3.91 (sch 3.80) | 5.82 (sch 5.63) | 3.84 (sch 3.75) | noise |
| low-mode step | 10 to 18 dB | 13.94 (sch 13.84) | 14.35 (sch 14.26) | 11.43 (sch 11.30) | 16.98 (sch 16.94) | lowmode |
| low-mode input P1dB | >= -20 dBm | -5.82 (sch -5.72) | -6.37 (sch -6.18) | -6.34 (sch -6.14) | -5.62 (sch -5.59) | lowmode |
| cal_err, gain below the best code | <= 0.5 dB | 0.05 | 0 | 0 | 0 | calib |
| calibrated code / best code | | 13 / 14 (sch 21 / 21) | 9 / 9 (sch 15 / 15) | 7 / 7 (sch 13 / 14) | 23 / 23 (sch 29 / 31) | calib |
| cal_clocks | <= 48 | 17 | 25 | 29 | 25 | calib |
| detector level, tone on less off | >= 150 mV | 281.6 | 666.2 | 189.6 | 442.7 | calib |
| hold and comparator offset, 3 sigma of 30 samples | <= 12 mV | | -7.54 to 6.27 | | | offset |
| power, high mode | <= 15 mW | 6.34 | | | | power |
| least mu, 0.1 to 10 GHz | >= 1 | 1.015 | 1.013 | 1.015 | 1.014 | stab |
| model gain against the transistors, 32 codes (model) | <= 0.5 dB | 0.0074 | 0.0046 | 0.0131 | 0.0094 | model |
| model runs within 0.25 dB of the best code, 500 dies (model, stretch) | >= 95 % | | 100 | 100 | | model_mc |
| logic bench failures and unknown outputs after reset (RTL) | 0 | 0 and 0 | | | | rtl |
| routed logic, setup / hold slack, slow corner | >= 0 ns | 3.66 / 0.51 | | | | flow |
| routed logic, setup / hold slack, fast corner | >= 0 ns | 6.21 / 0.16 | | | | flow |
| routed logic, detailed-route DRC violations | 0 | 0 | | | | flow |

The schematic core has no wiring capacitance, so its best codes lie 6 to 8 codes higher, and
at ff_cold its search stops at the clamp (29 against 31, 0.27 dB). The bank is centred for the
drawn core, whose extracted figures are the ones judged.

Rows of our own, same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| common-mode mu, 0.01 to 20 GHz | >= 1 | 1.018 | 1.017 | 1.017 | 1.019 | stab |
| differential mu, 0.01 to 20 GHz | >= 1 | 1.008 | 1.008 | 1.008 | 1.008 | stab |
| clock periods with det_null high | exactly 3 | 3 | 3 | 3 | 3 | calib |
| hold move in the last 5 ns of a track | <= 1 mV | 0.17 | 0.48 | 0.49 | 0.10 | calib |
| hold against det_out at the end of a track | <= 1 mV | 0.02 | 0.06 | 0.07 | 0.00 | calib |
| det_ratio, level at -30 over -33 dBm | >= 1.8 | 1.912 | **1.605** | 1.943 | 1.847 | calib |
| hold switch time constant | <= 5 ns | | 1.74 | | | offset |

Calibration with mismatch, 6 fixed-seed samples at each corner (same run):

| corner | calibrated code, every sample | cal_err | det_mv | det_ratio |
|---|---|---|---|---|
| ss_hot | 7, the best code | 0 dB | 181.3 to 193.1 mV | 1.937 to 1.949 |
| ss_cold | 9, the best code | 0 dB | 623.6 to 686.9 mV | **1.586 to 1.648** |
| ff_cold | 23, the best code | 0 dB | 402.6 to 455.5 mV | 1.842 to 1.863 |

The drawn core passes DRC and LVS and is extracted in `signoff run
signoff/rein_tank_core.toml` (lna_core 5439 um2, tank_bank 10035 um2), and its planted layout
fault is caught by LVS. The three planted faults of the whole circuit (a bias slip caught by
S11, the two top bank bits crossed at the level above, caught by the model's agreement, and
the reversal compare turned round in the search, caught by the logic bench) are caught too.
Both configurations end SIGNOFF OPEN, and only what stands in `signoff/pending` is open:
det_ratio at ss_cold (bold above), which three recorded attempts show out of reach with the
detector's present architecture and which is marked so; the core's two rows, core_nf and
bank_gain_2405, which the sign-off command itself holds on the schematic while the bench also
holds blocks that the specification does not draw (the same figures with the core extracted
are the rows nf and gain_2405 above); and three findings outside CI, the detector level and
det_ratio at some crossed corners (record of crossed corners) and the held difference at
ss_hot (record of the detector sweep). The [datasheet](doc/datasheet.md) has every row at
every corner with its view, the curves and the model's figures.

## Layout

Every block is drawn by its own Magic script in `layout/` from the kit's device generators:
lna_core, tank_bank, env_det (squaring pair and replica in one common-centroid row with
dummies, memories and output mirror interdigitated), hold_cmp (common-centroid StrongARM pair
and latch pairs, the two holds and their switches mirror images) and bias (mirrors
interdigitated with their masters). All five pass DRC and LVS in `signoff run
signoff/rein_tank_core.toml`, and every row of the whole circuit is simulated on their merged
extractions with wiring capacitance (`make pex`).

| lna_core | tank_bank | env_det |
|---|---|---|
| ![lna_core](layout/lna_core.png) | ![tank_bank](layout/tank_bank.png) | ![env_det](layout/env_det.png) |

| hold_cmp | bias |
|---|---|
| ![hold_cmp](layout/hold_cmp.png) | ![bias](layout/bias.png) |

## Ports

`rein_tank` (`ip/rein_tank.sp`) holds the five blocks, the coil and the kit cells that drive
the analog nodes. Digital inputs are 0/vdd levels from the search logic.

| port | direction | meaning |
|---|---|---|
| inp, inn | in | RF input pins, about 0.44 V DC, fed through DC blocks |
| outp, outn | out | tank, at vdd DC, drives the mixer transconductor pair |
| iref | in | 20 uA reference current into the bias block |
| vdd, vss | supply | 1.62 to 1.98 V |
| code0 to code4 | in | bank code, code4 the MSB; a set bit adds capacitance |
| lo_n | in | low-gain mode when low |
| det_en | in | detector on |
| det_null | in | detector null while high: the pair's gates are shorted and both current memories track |
| det_set | in | detector level set while high: the detector moves its attenuation so that det_out stands a set step above its null, and holds it while low |
| smp1, smp2 | in | hold 1 and hold 2 track while high |
| swap | in | low: hold 2 on the comparator's positive input; high: hold 1 |
| cmp_en, clk | in | the comparator evaluates while clk is low and cmp_en is high |
| cmp_out | out | high when the positive input was the larger at the last evaluation |
| det_out | out | detector level, rises with the tone |

`cal_fsm` (`rtl/cal_fsm.sv`) runs the search.

| port | direction | meaning |
|---|---|---|
| clk | in | 40 MHz |
| rst_n | in | asynchronous reset; its release starts a search |
| wake | in | a rising edge starts one search, however short the pulse |
| cmp_out | in | comparator decision |
| mode_lo | in | low-gain mode after done |
| code[4:0], det_en, det_null, det_set, smp1, smp2, swap, cmp_en, lo_n | out | to the analog inputs of the same names; det_null is high for the first three of the nine settling clocks and det_set for the other six, and det_set again in the two compare clocks of every step |
| done | out | the search has ended and the code is held |

## Commands

| command | what it does |
|---|---|
| `make calib` | the main job: calibration from power-up at tt, whole circuit on transistors with the drawn core extracted and the search in d_cosim; prints cal_code, cal_clocks, cal_err_db, gain_2405_db, gain_2480_db, det_mv and the track figures |
| `make test` | the tests: builds the search logic, the Verilog-A models, the layout and its merged netlists, runs the project's own tests (measurement code, post scripts, reset test of the search, Yosys check), then `signoff run` on both configurations in `signoff/` side by side, and fails unless each ends in SIGNOFF PASS or SIGNOFF OPEN |
| `make layout` | draws the five blocks in Magic into build/layout; `make layout-png` redraws the pictures |
| `make pex` | extracts each drawn cell with its wiring capacitance and writes the netlist that rein_tank simulates into build/pex, with the fingers and copies of each device merged (design description, netlists for simulation) |
| `make flow` | the search logic through the stock OpenROAD flow into build/flow, with its slacks at the slow and fast Liberty corners and the route's DRC count (also a bench of `make test`) |
| `make plots` | the datasheet's curves at the four locked corners into doc/img (outside CI, about 20 to 30 minutes); needs gnuplot |
| `make datasheet-table` | writes the datasheet's table of results from the values that the last `make test` left in build/signoff |
| `make det-sweep` | detector level against code at the four locked corners (a design record, not part of CI) |
| `make crossed` | the short benches at nine crossed corners (a design record, not part of CI); `CROSSED_BENCHES="calib offset"` runs the long ones |

## Tools

ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, OpenVAF, Yosys with read_slang,
Magic with the kit's tech files, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`,
tclsh 8.6, GNU make, gnuplot for `make plots` only, the SKY130 kit under `$PDK_ROOT`
(sky130A, with sky130_fd_sc_hd), and `signoff`, the project's sign-off command, which the project needs and does not
contain. `signoff run CONFIG` ends in one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints, and
SIGNOFF FAIL fails CI. `.ci/run` installs make and Tcl and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (lna_core, tank_bank, env_det, hold_cmp, bias), the coil model and `rein_tank.sp`, the level above with the kit logic cells |
| `rtl/` | `cal_fsm.sv`, the search |
| `flow/` | the OpenROAD configuration, constraints and timing scripts of the search, and `run.tcl`, which runs them |
| `model/` | Verilog-A models: the front end against code, mode and amplitude (`rein_tank.va`), and the dual hold and comparator preamp of the logic bench (`hold_cmp.va`) |
| `layout/` | the Magic scripts of the five blocks, the picture script and the pictures, and the extraction and merging scripts of `make pex` |
| `bench/` | ngspice decks, the calibration command (`calib.tcl`), the logic bench (`rtl.tcl`) and its deck generator (`lib/search_deck.tcl`), the source network and mixer load, the measurement code in Tcl (`lib/`, `post/`) and the design-record sweeps (`sweep/`) |
| `signoff/` | both configurations, the locked limits (equal copies) and the pending list |
| `tests/` | own tests of the measurement code and post scripts, the reset test of the search, test inputs and the planted faults |
| `doc/` | datasheet, design description, model description, design notes, design review table, flow record, detector record and crossed-corner record; `img/` holds the datasheet's curves and `plots/` their gnuplot scripts |
