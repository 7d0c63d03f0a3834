rein-tank hold and comparator offset at three det_out levels, bisected in one input order
.include ip/hold_cmp.sp

* The held levels are driven through 3.9 kohm, the detector's output
* resistance at ss_cold. The three levels are the lowest and highest det_out
* of the nulled detector under mismatch at ss_cold (0.68 V tone off and
* 1.43 V tone on at the calibrated code, calib with 6 samples) and 0.9 V,
* where the transmission gates settle slowest (the sweep below).
.param dmv=0
.param vcm=0.68
.param rsrc=3.9k
.param mode=0
.param level=0.6

* supplies
vsup vdd 0 {vdd}

* detector stand-in: V1 = vcm - d/2 in clock 1, V2 = vcm + d/2 from the clock 2 edge
vtrial trial 0 pwl(0 {vcm-dmv*0.5e-3} 50n {vcm-dmv*0.5e-3} 50.2n {vcm+dmv*0.5e-3})
vstep stepped 0 pwl(0 {level} 10n {level} 10.2n {level+0.01} 35n {level+0.01} 35.2n {level+0.02})
bdet detsrc 0 v = {mode} > 0.5 ? v(stepped) : v(trial)
rdet detsrc det_out {mode > 0.5 ? 50 : rsrc}
cdet det_out 0 60f

* controls, 40 MHz with 200 ps edges
* Search timing: clock 1 [25, 50) ns tracks hold 1, clock 2 [50, 75) ns tracks
* hold 2, clock 3 [75, 100) ns holds both and evaluates in its low half. Hold 2
* first tracks in clock 0, as it would have in the step before.
vs1a s1a 0 pwl(0 0 25n 0 25.2n {vdd} 50n {vdd} 50.2n 0)
vs2a s2a 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0)
vswa swa 0 0
vcka cka 0 pwl(0 0 87.5n 0 87.7n {vdd} 100n {vdd} 100.2n 0)

* settling check: each hold tracks a 10 mV step, then swap connects the
* comparator inputs across to the other hold, 10 mV away
vs1b s1b 0 pwl(0 0 2n 0 2.2n {vdd} 25n {vdd} 25.2n 0)
vs2b s2b 0 pwl(0 0 25n 0 25.2n {vdd} 50n {vdd} 50.2n 0)
vswb swb 0 pwl(0 0 70n 0 70.2n {vdd})

bs1 s1src 0 v = {mode} > 0.5 ? v(s1b) : v(s1a)
bs2 s2src 0 v = {mode} > 0.5 ? v(s2b) : v(s2a)
bsw swsrc 0 v = {mode} > 0.5 ? v(swb) : v(swa)
bck cksrc 0 v = {mode} > 0.5 ? 0 : v(cka)
rs1 s1src smp1 50
rs2 s2src smp2 50
rsw swsrc swap 50
rck cksrc cmp_clk 50

xdut det_out smp1 smp2 swap cmp_clk vdd 0 cmp_out hold_cmp
cout cmp_out 0 5f

* 1 in a mismatch sample
vmismatch mismatch_flag 0 {MC_MM_SWITCH}

.control
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vsup = "$&vddv"
let mismatch = v(mismatch_flag)

* bisection at each level, 9 trials from +-40 mV (0.16 mV steps)
* The decision is the latched output at the end of the run, read directly
* because a failed meas would keep the previous trial's value.
set index = 0
foreach common 0.68 0.9 1.43
  alterparam vcm = $common
  set lo = -40
  set hi = 40
  echo "level_mv decision" > offset_{$index}.dat
  repeat 9
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam dmv = $mid
    reset
    tran 20p 105n
    let vq = v(cmp_out)[length(v(cmp_out)) - 1]
    if vq > $vsup / 2
      set hi = $mid
      echo "$mid 1" >> offset_{$index}.dat
    else
      set lo = $mid
      echo "$mid 0" >> offset_{$index}.dat
    end
    destroy $curplot
  end
  let index = $index + 1
  set index = "$&index"
end

* the last level's final bracket again, after another reset
alterparam dmv = $lo
reset
tran 20p 105n
let vlo = v(cmp_out)[length(v(cmp_out)) - 1]
set declo = 0
if vlo > $vsup / 2
  set declo = 1
end
destroy $curplot
alterparam dmv = $hi
reset
tran 20p 105n
let vhi = v(cmp_out)[length(v(cmp_out)) - 1]
set dechi = 0
if vhi > $vsup / 2
  set dechi = 1
end
destroy $curplot
set bracket = 0
if $declo = 0
  if $dechi = 1
    set bracket = 1
  end
end

* switch settling at seven levels from 0.65 V to 0.15 V below vdd, driven
* through 50 ohm so that only the switch is timed. Steps of 10 mV at 10 and
* 35 ns reach hold 1 and hold 2. The inputs join the holds 10 mV apart once
* both hold, and cross over to the other hold after swap rises at 70 ns.
* The settling row holds the nominal circuit, so a mismatch sample leaves
* these runs out and says so in a file that the post script reads.
if mismatch > 0.5
  echo "settling runs left out in a mismatch sample" > settle_skipped.txt
else
  alterparam mode = 1
  let top = $vsup - 0.15
  set top = "$&top"
  set index = 0
  foreach lvl 0.65 0.78 0.9 1.05 1.2 1.35 $top
    alterparam level = $lvl
    reset
    tran 20p 100n
    linearize v(xdut.hold1) v(xdut.hold2) v(xdut.in_p) v(xdut.in_n) v(xdut.crossed)
    wrdata settle_{$index}.dat v(xdut.hold1) v(xdut.hold2) v(xdut.in_p) v(xdut.in_n) v(xdut.crossed)
    destroy $curplot
    let index = $index + 1
    set index = "$&index"
  end
end

echo "offset_bracket_ok = $bracket"
.endc
.end
