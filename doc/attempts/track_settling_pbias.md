# track_settling at ss_hot, attempt 3: a stiffer pbias on the drawn block

Removing the extracted coupling capacitors group by group from a copy of the drawn block's
netlist found pbias, which feeds the pair's gate bias and cascode and picks up 7 fF from
null_last and 4.5 fF from the sensing node. The pbias diode and its source were doubled to
20 uA at the same density (commit "env_det: pbias diode at 20 uA").

Runs: `signoff sim signoff/rein_tank.toml calib --corner tt,ss_cold,ss_hot,ff_cold --samples 0`
with every block extracted.

Result: track_settle_mv 0.52, 0.70, 3.60 and 0.39 mV at tt, ss_cold, ss_hot and ff_cold, against
at most 1. The ring after a hold's pull is gone in the block bench at constant swing, and the
move left at ss_hot follows the tank's transient after a code change.
