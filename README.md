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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make calib` | the main job: calibration from power-up at tt, whole circuit on transistors with the search in d_cosim; prints cal_code, cal_clocks, cal_err_db, gain_2405_db and gain_2480_db |
| `make test` | builds the search logic, runs the project's own tests (measurement code, post scripts, logic bench, Yosys check), then `signoff run` on every configuration in `signoff/`, and fails on SIGNOFF FAIL |
| `make det-sweep` | detector level against code at each corner (a design record, not part of CI) |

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
