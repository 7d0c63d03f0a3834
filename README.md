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
`signoff/`, signoff 1.6c) on a clean clone of revision ecba03c, which ended SIGNOFF FAIL for rein_tank (errors in the rows listed below as pending since) and SIGNOFF PASS for rein_tank_core. Every block (lna_core,
tank_bank, env_det, hold_cmp and bias) is simulated from its merged extraction with wiring
capacitance. Where a row has a figure with env_det on its schematic and the other blocks
extracted, it comes from `signoff sim signoff/rein_tank.toml calib` with env_det's layout key
left out, on the schematic before the drawing's last three changes (6 kohm gate resistors,
pbias at 10 uA and 0.51 pF on v_set, revision e22ad36), and stands beside it as "sch". Corners: tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C), with capacitor, resistor and coil
spread as locked. The [datasheet](doc/datasheet.md) has every row.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| gain at 2.405 GHz, calibrated code | >= 13 dB | 19.63 | 22.21 | 16.53 | 22.67 | calib |
| gain at 2.480 GHz, calibrated code | >= 13 dB | 19.88 | 23.09 | 17.27 | 23.12 | calib |
| S11, high mode, band | <= -8 dB | -14.52 | -14.23 | -14.53 | -13.28 | s11 |
| S11, low mode, band | <= -8 dB | -14.59 | -14.10 | -14.77 | -12.97 | s11 |
| NF at 2.44 GHz | <= 6.5 dB (5 stretch at tt) | 4.81 | 3.91 | 5.84 | 3.85 | noise |
| low-mode step | 10 to 18 dB | 13.80 | 14.08 | 11.31 | 16.82 | lowmode |
| low-mode input P1dB | >= -20 dBm | -5.85 | -6.46 | -6.39 | -5.63 | lowmode |
| power, high mode | <= 15 mW | 6.34 | | | | power |
| least mu, 0.1 to 10 GHz | >= 1 | 1.029 | 1.028 | 1.030 | 1.020 | stab |
| cal_err, gain below the best code | <= 0.5 dB | 0 | 0 | 0.07 | 0 | calib |
| calibrated code / best code | | 13 / 13 | 7 / 7 | 5 / 6 | 21 / 21 | calib |
| cal_clocks | <= 48 | 22 | 34 | 38 | 26 | calib |
| detector level, tone on less off | >= 150 mV | 334.9 (sch 385.2) | 357.5 (sch 387.5) | 394.6 (sch 383.4) | 386.3 (sch 452.3) | calib |
| model gain against the transistors, 32 codes (model) | <= 0.5 dB | 0.0251 | 0.0117 | 0.0212 | 0.0130 | model |
| model runs within 0.25 dB of the best code, 500 dies (model, stretch) | >= 95 % | | 100 | 100 | | model_mc |
| logic bench failures and unknown outputs after reset (RTL) | 0 | 0 and 0 | | | | rtl |
| routed logic, setup / hold slack, slow corner | >= 0 ns | 2.84 / 0.55 | | | | flow |
| routed logic, setup / hold slack, fast corner | >= 0 ns | 5.99 / 0.16 | | | | flow |
| routed logic, detailed-route DRC violations | 0 | 0 | | | | flow |

Rows of our own, same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| clock periods with det_null / det_set high | exactly 3 / 6 | 3 / 6 | 3 / 6 | 3 / 6 | 3 / 6 | calib |
| hold move in the last 5 ns of a track | <= 1 mV | 0.52 (sch 0.11) | 0.70 (sch 0.19) | **3.60** (sch 0.47) | 0.39 (sch 0.29) | calib |
| hold against det_out at the end of a track | <= 1 mV | 0.10 | 0.13 | 0.33 | 0.04 | calib |
| det_ratio, level at -30 over -33 dBm | >= 1.8 | 1.916 | 1.913 | 1.878 | 1.909 | calib |
| tone-off level after the search less the null | -10 to 10 mV | **48.7** (sch 4.1) | **28.4** (sch -2.4) | **11.3** (sch 1.7) | **66.3** (sch 8.2) | calib |
| vdd less the highest held level | >= 150 mV | 461.4 | 167.7 | 401.9 | 656.2 | calib |
| env_det alone: level at the tone after its null and setting (extracted) | >= 150 mV | 322.1 | 350.4 | 345.8 | 337.6 | detector |
| env_det alone: level-set step overshoot (extracted) | <= 10 % | 0.19 | 0.15 | 0.60 | 3.35 | detector |
| hold_cmp alone: wrong decisions at 3 mV (extracted) | 0 | 0 | 0 | 0 | 0 | decide |
| bias alone: largest output current error (extracted) | <= 25 % | 11.27 | 2.12 | 3.20 | 20.03 | mirror |
| common-mode / differential mu, 0.01 to 20 GHz | >= 1 | 1.031 / 1.018 | 1.029 / 1.016 | 1.029 / 1.016 | 1.034 / 1.017 | stab |

Calibration with mismatch, 6 fixed-seed samples at each corner (same run):

| corner | calibrated / best code, every sample | cal_err | det_mv | det_ratio |
|---|---|---|---|---|
| ss_hot | 5 / 6 | 0.073 to 0.074 dB | 323.3 to 418.8 mV | 1.814 to 1.919 |
| ss_cold | 7 / 7 in samples 2 to 6; sample 1 stops in the null read | 0 dB | 312.3 to 440.0 mV | 1.868 to 1.927 |
| ff_cold | 21 / 21 | 0 dB | 307.6 to 475.9 mV | 1.878 to 1.924 |

In ss_cold sample 1 the detector's null level still moves in the null's last clock (settled over
7 of 15 blocks), so the bench stops before the search's reads, and the three mismatch rows have no
value there. They stand pending.

The drawn blocks pass DRC, LVS and PEX in `signoff run signoff/rein_tank_core.toml`, which ends
SIGNOFF PASS (lna_core 5439, tank_bank 10035, env_det 15510, hold_cmp 6916 and bias 5272 um2),
also with `--release` (run separately on the same revision); its planted layout faults are caught
by LVS. signoff/rein_tank.toml ended SIGNOFF FAIL in that run, because rows without a value (the
ss_cold mismatch sample and half of the offset samples) were not yet in the pending list; with
them in it, the CI run of adf2559 ends SIGNOFF OPEN (29 of 37 spec items met). What stands open is in `signoff/pending`: the
tracks at ss_hot (3.60 mV against 1 mV) and the tone-off level (11 to 66 mV against 10 mV), which
are met on the schematic and missed with env_det drawn, each with three recorded attempts; the
three mismatch rows at ss_cold for the sample above; the offset rows at ss_cold, where 15 of 30
samples stop because the drawn detector's level still moves in the bench's read (the other 15
give -3.44 to 3.44 mV); det_ratio at ff_hot_lv_highpass among the
crossed corners; the held difference, whose record was not run for this detector; the gate
nodes' coupling to other nets (0.5 fF over the plan's window).

`.ci/run` on a clean clone of adf2559 (which differs from ecba03c in documents and the pending
list only, and reproduced every figure of the results table) took 3336 s of wall time (55.6
minutes) and 22458 CPU-seconds (22304 s user and 154 s system) on 8 cores, with nothing else
running on the machine.

## Crossed corners

`make crossed CROSSED_BENCHES=calib` on the same design (every block extracted), once at each
corner without mismatch (record of crossed corners):

| corner | calibrated / best code | cal_err (dB) | det_mv | det_ratio |
|---|---|---|---|---|
| ss_cold_hv | 7 / 7 | 0.00 | 398.3 | 1.936 |
| ss_cold_lowpass | 21 / 21 | 0.00 | 366.2 | 1.909 |
| ss_hot_lowpass | 18 / 18 | 0.00 | 205.5 | 1.977 |
| ff_hot_lv_lowpass | 19 / 19 | 0.00 | 201.5 | 1.962 |
| ff_hot_lv_highpass | 7 / 7 | 0.00 | 352.5 | **1.711** |
| ff_cold_highpass | 9 / 9 | 0.00 | 428.8 | 1.912 |
| ff_hot_highpass | 7 / 7 | 0.00 | 394.0 | 1.894 |
| sf_hot | 7 / 8 | 0.00 | 365.1 | 1.883 |
| fs_cold | 19 / 20 | 0.07 | 427.5 | 1.912 |

det_mv holds at least 150 mV at every crossing (the first detector gave 80 mV), and det_ratio
holds 1.8 at all but ff_hot_lv_highpass, which stays a pending item of our own.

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
