# det_off_shift on the drawn detector, attempt 1: a dummy on the sum memory's switch

On the schematic the tone-off level after the search sat 12 mV below the nulled level at
ss_cold, because the sum memory's switch left sum_gate low at its release and the output memory,
a diode until it opens, kept det_out where that error put it. A small LVT dummy on sum_gate,
driven by null_n (XTSD), takes back most of the switch's charge (commit "env_det: dummy on the
sum memory's switch, v_set held on 0.45 pF").

Runs: the detector bench of the drawn-block configuration (`signoff sim
signoff/rein_tank_core.toml detector`) on the schematic with wire estimates, and on the drawn
block after XTSD was drawn (extracted, det_off_shift_mv).

| view | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| schematic, before | -5.7 | -11.6 | -7.1 | about -1.5 |
| schematic, with XTSD | 2.2 | -3.9 | -0.3 | 6.1 |
| drawn block, with XTSD | 35.1 | 0.1 | 46.7 | 40.1 |

Result: met on the schematic, missed on the drawn block by up to 37 mV against at most 10 mV.
