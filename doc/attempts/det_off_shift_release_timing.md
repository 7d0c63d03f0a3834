# det_off_shift on the drawn detector, attempt 3: a later or stiffer output memory

On the drawn block the output memory opens while det_out is still moving after the fold memory's
release, so it stores a transient. Three changes were tried on copies of the extracted netlist:
the output memory's delay capacitor (null_slow) enlarged from 12 to 15 and to 18 um, and the
output memory's holding capacitor doubled.

Runs: hand decks of the detector bench, extracted, read as the bench reads det_off_shift (tone-off
level after the setting less the level in the null), with the tone held at 0 where noted.

| change | corner | before | after |
|---|---|---|---|
| delay capacitor 15 um, no tone | ss_hot | -26.6 | 26.6 |
| delay capacitor 18 um, no tone | ss_hot | -26.6 | 11.6 |
| delay capacitor 15 um | tt | 35.1 | 19.6 |
| holding capacitor doubled | tt | 35.1 | 49.2 |
| holding capacitor doubled, delay capacitor 15 um | tt | 35.1 | 15.5 |

Result: the figure follows the release timing by tens of mV, with either sign, and no change met
at most 10 mV. The later release also cuts into the first level setting, which needs about 60 ns
of the six set clocks at ss_cold on the drawn block.
