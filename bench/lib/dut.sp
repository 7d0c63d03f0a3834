* rein_tank with its supplies, reference, load and static controls

.include ip/rein_tank.sp
.include bench/load/mixer_gm.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vmix vdd_mix 0 dc {vdd}
iref 0 iref dc 20u

* whole circuit and the mixer load
xdut inp inn outp outn iref vdd 0 code0 code1 code2 code3 code4
+ det_en det_null det_set smp1 smp2 swap cmp_en lo_n clk cmp_out det_out rein_tank
xmix outp outn vdd_mix 0 mixer_gm

* code and mode inputs, set from the control block; detector, hold and
* comparator idle
vb0 code0 0 dc 0
vb1 code1 0 dc 0
vb2 code2 0 dc 0
vb3 code3 0 dc 0
vb4 code4 0 dc 0
vlo lo_n 0 dc {vdd}
vdet det_en 0 dc 0
vnull det_null 0 dc 0
vset det_set 0 dc 0
vsmp1 smp1 0 dc 0
vsmp2 smp2 0 dc 0
vswap swap 0 dc 0
vcmpen cmp_en 0 dc 0
vclk clk 0 dc 0
