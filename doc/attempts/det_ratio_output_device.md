# det_ratio at ss_cold, attempt 1: a wider output device

The detector's output mirror left saturation near the top of det_out at ss_cold, so the level
at -30 dBm was compressed against the level at -33 dBm. The output device XPO was widened from
90 to 120 um (l = 0.35 um) for a lower Vdsat at the top, with the mirror gain of 60 into
3.6 kohm of that revision (commit b08f869, "Detector: slower output-memory release, wider gate
short, 40 uA pair, gain 60 into 3.6 kohm; later tail reads").

Run: the calib bench at ss_cold with 6 mismatch samples, as recorded in the design notes of
commit cd28a6f.

Result: det_ratio 1.53 to 1.58 over the 6 samples against at least 1.8, with 10 mV of Vsd
margin left on the output mirror at -30 dBm. The search ended within 0.05 dB of its best code
in every sample.
