# det_ratio at ss_cold, attempt 2: half the load, twice the output current

The detector's load was halved to 1.9 kohm and its last mirror stage, level source and output
memory were doubled with copies of the same devices, for a mirror gain of 120 (commit
98de485, "Detector output: halve the load to 1.9 kohm and double the output current"). The
null level and det_mv stay where they were, while the top of det_out sits on a load of half
the resistance.

Run: `make test` on a clean clone of 09b0165 (lna_core and tank_bank extracted), the calib
bench at ss_cold nominal and with 6 mismatch samples.

Result: det_ratio 1.605 nominal and 1.586 to 1.648 over the 6 samples against at least 1.8.
This is the design as built. Every sample calibrated to its best code.
