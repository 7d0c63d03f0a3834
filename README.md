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
 [lna_core]   capacitor-cross-coupled CG pair, LVT cascode per side, NMOS sinks
      | outp, outn (tank)
      +-- coil (lumped 10 nH, Q 6, centre tap to vdd, outside the core)
      +-- [tank_bank]  5-bit MIM bank, low-mode PMOS triode
      +-- mixer transconductor pair (bench load, own supply)
      +-- [env_det] --det_out--> [hold_cmp] --cmp_out--> cal_fsm (40 MHz)
 [bias]  cascoded mirrors from iref (20 uA) for lna_core and env_det
 cal_fsm --> code[4:0], det_en, smp1, smp2, swap, cmp_en, lo_n, done
             (through sky130_fd_sc_hd buffers and a NOR for cmp_clk)
```

## Results

Figures from `signoff run signoff/rein_tank.toml` in CI on a clean clone (signoff 1.6c), all
from the schematic with estimated wire loads; nothing is drawn or extracted yet, and the model
does not exist yet. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_cold (1.98 V, -40 C), with capacitor, resistor and coil spread as locked.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| gain at 2.405 GHz, calibrated code | >= 13 dB | 19.66 | 22.86 | 17.24 | 22.35 | calib |
| gain at 2.480 GHz, calibrated code | >= 13 dB | 20.49 | 23.54 | 17.46 | 23.44 | calib |
| S11, high mode, band | <= -8 dB | -15.37 | -14.71 | -15.72 | -13.76 | s11 |
| S11, low mode, band | <= -8 dB | -15.32 | -14.67 | -16.05 | -13.29 | s11 |
| NF at 2.44 GHz | <= 6.5 dB (5 stretch at tt) | 4.67 | 3.80 | 5.62 | 3.77 | noise |
| low-mode step | 10 to 18 dB | 13.97 | 14.50 | 11.55 | 16.92 | lowmode |
| low-mode input P1dB | >= -20 dBm | -1.5 | -2.9 | -4.5 | 0.5 | lowmode |
| cal_err, gain below the best code | <= 0.5 dB | 0.075 | 0.054 | 0.065 | 0.296 | calib |
| cal_clocks | <= 48 | 21 | 37 | 37 | 37 | calib |
| cal_code / best code | | 11 / 13 | 2 / 3 | 2 / 1 | 28 / 31 | calib |
| detector level, tone on less off | >= 150 mV | 414 | 453 | 221 | 664 | calib |
| hold and comparator offset, 3 sigma of 30 samples | <= 12 mV | | 5.51 | | | offset |
| power, high mode | <= 15 mW | 6.29 | | | | power |
| least mu, 0.1 to 10 GHz | >= 1 | 1.009 | 1.007 | 1.008 | 1.009 | stab |
| hold switch time constant (own row) | <= 5 ns | | 1.20 | | | offset |

Not built yet, and listed in `signoff/pending`: the layout of lna_core and tank_bank, the
Verilog-A model and its mismatch runs, the logic bench, reset test and OpenROAD flow of the
search, the four planted faults and the datasheet. The detector level is not trimmed, and its
spread with mismatch is an open design issue (see the design description).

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
| wake | in | a rising edge starts one search; it must stay high for at least one clock period |
| cmp_out | in | comparator decision |
| mode_lo | in | low-gain mode after done |
| code[4:0], det_en, smp1, smp2, swap, cmp_en, lo_n | out | to the analog inputs of the same names |
| done | out | the search has ended and the code is held |

## Commands

| command | what it does |
|---|---|
| `make calib` | the main job: calibration from power-up at tt, whole circuit on transistors with the search in d_cosim; prints cal_code, cal_clocks, cal_err_db, gain_2405_db and gain_2480_db |
| `make test` | builds the search logic, runs the project's own tests (measurement code, post scripts, logic bench, Yosys check), then `signoff run` on every configuration in `signoff/`, and fails on SIGNOFF FAIL |
| `make det-sweep` | detector level against code at each corner, about 33 minutes a corner (a design record, not part of CI) |

## Tools

ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang,
tclsh 8.6, GNU make, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the
project's sign-off command. `signoff run signoff/rein_tank.toml` ends in one verdict line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints. `.ci/run` installs make and Tcl and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (lna_core, tank_bank, env_det, hold_cmp, bias), the coil model and `rein_tank.sp`, the level above with the kit logic cells |
| `rtl/` | `cal_fsm.sv`, the search |
| `bench/` | ngspice decks, the calibration command (`calib.tcl`), the source network and mixer load, and the measurement code in Tcl (`lib/`, `post/`) |
| `signoff/` | the configuration, the locked limits (an equal copy) and the pending list |
| `tests/` | own tests of the measurement code and post scripts, and the logic bench |
| `doc/` | design review table and design notes |
