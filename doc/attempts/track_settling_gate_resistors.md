# track_settling at ss_hot, attempt 2: faster gate common mode

After attempt 1 the tracks that follow a step's first still moved by 1.3 mV: the swing's dip
pumps the pair's gates up by about 30 uV against the replica's, and the 19 kohm gate resistors
brought them back with 1.6 ns. The gate resistors were lowered to 6 kohm on the schematic, and
drawn at about 10 kohm as 0.69 um strips of the drawn length (commits "env_det: gate resistors at
6 kohm" and "env_det: gate resistors at about 10 kohm").

Runs: `signoff sim signoff/rein_tank.toml calib --corner ss_hot --samples 0`, first with env_det
on its schematic, then with every block extracted.

Result: track_settle_mv 0.47 with env_det on its schematic (met), 22.6 with env_det drawn and
extracted, against at most 1. On the drawn block det_out rang for about 30 ns after each hold
joined it.
