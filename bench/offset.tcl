# Hold and comparator offset at the det_out levels that the detector gives at this corner and sample

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib circuit.tcl]
source [file join $here lib levels.tcl]

namespace import circuit::need

# -30 dBm available from 100 ohm is 14.14 mV peak across matched pins
set pin_peak 14.142e-3
set tone_frequency 2.44e9

# A tank side is 460 ohm at resonance (Rp of 920 ohm differential), here a
# 5 nH half coil to vdd with the capacitance that tunes it to the tone.
set side_resistance 460
set side_inductance 5e-9

# Detector run on the search's 40 MHz grid: null for three clocks with the
# tone on, level set for six, then the level at the tone, then no tone.
# Each level is read over the last 15 ns of its window in blocks of four
# tone periods.
set null_start 12.5e-9
set null_end 87.5e-9
set set_end 237.5e-9
set tone_end 262.5e-9
set detector_stop 312.5e-9
set windows {
    null {72.5e-9 87.5e-9}
    on {247.5e-9 262.5e-9}
    off {297.5e-9 312.5e-9}
}
set block 1.6393e-9
set settle_tolerance 1e-3
set least_rise 20e-3

# Hold switch response at 50 MHz, near 1 / (2 pi tau) for the 2 ns switch,
# at 13 levels across the range
set switch_frequency 50e6
set switch_levels 13

# Bisection from +-40 mV in 7 trials leaves a 0.63 mV bracket, whose middle
# is within 0.31 mV of the trip point (0.18 mV rms), against an offset
# sigma near 2 mV. The trials run with a 50 ps step, which gave the same
# trip points as 20 ps at ss_cold (design notes).
set trials 7
set trial_range 40
set trial_step 50p

# settling runs at seven levels across the range
set settle_levels 7

proc pulse {name from to} {
    return "v$name ${name}_source 0 pwl(0 0 $from 0 [expr {$from + 200e-12}] {vdd} $to {vdd} [expr {$to + 200e-12}] 0)\nr$name ${name}_source $name 50\n"
}

proc header {} {
    return ".include [need SIGNOFF_HEADER]\n.include [need SIGNOFF_NETLIST]\n"
}

# env_det alone on a tank-like source, driven only through its ports, with
# its bias from the bias block
proc detector_deck {peak} {
    global tone_frequency side_resistance side_inductance null_start null_end set_end
    global tone_end detector_stop
    set capacitance [expr {1.0 / (pow(2.0 * 3.141592653589793 * $tone_frequency, 2) * $side_inductance)}]
    set envelope "(time < $tone_end ? 1 : 0)"
    set text "* env_det on a tank-like source, null, level set and reads\n[header]"
    append text "
vsup vdd 0 {vdd}
iref 0 iref 20u
xbias iref vdd 0 vb_cg vb_cas vb_sink vb_det bias

* each tank side: the tone's EMF through the side's resistance, with the
* half coil and its tuning capacitance to vdd
btp emf_p 0 v = {vdd} + $peak * sin(6.283185307 * $tone_frequency * time) * $envelope
btn emf_n 0 v = {vdd} - $peak * sin(6.283185307 * $tone_frequency * time) * $envelope
rsp emf_p outp $side_resistance
rsn emf_n outn $side_resistance
lsp outp vdd $side_inductance
lsn outn vdd $side_inductance
csp outp vdd $capacitance
csn outn vdd $capacitance

* controls through 50 ohm with 200 ps edges
"
    append text [pulse det_en $null_start $detector_stop]
    append text [pulse det_null $null_start $null_end]
    append text [pulse det_set $null_end $set_end]
    append text "
xdut outp outn det_en det_null det_set vb_det vdd 0 det_out env_det

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(det_out)
tran 20p $detector_stop 0 20p
wrdata detector.dat v(det_out)
.endc
.end
"
    return $text
}

# hold_cmp with hold 1 tracking a steady det_out, its response read at
# each level
proc switch_deck {levels} {
    global switch_frequency
    set text "* hold switch response across the det_out range\n[header]"
    append text "
vsup vdd 0 {vdd}
vdet det_out 0 dc [lindex $levels 0] ac 1
vs1 smp1 0 {vdd}
vs2 smp2 0 0
vsw swap 0 0
vck cmp_clk 0 0
xdut det_out smp1 smp2 swap cmp_clk vdd 0 cmp_out hold_cmp
cout cmp_out 0 5f

.control
set num_threads=1
echo \"level real imaginary\" > switch.dat
foreach level $levels
  alter vdet dc = \$level
  ac lin 1 $switch_frequency $switch_frequency
  let response = v(xdut.hold1)
  let real_part = real(response)
  let imaginary_part = imag(response)
  echo \"\$level \$&real_part \$&imaginary_part\" >> switch.dat
  destroy all
end
.endc
.end
"
    return $text
}

# Bisection at each level in one input order, the last bracket again, and
# on the nominal circuit the settling runs
proc offset_deck {offset_levels settle_list} {
    global trials trial_range trial_step
    set text "* hold and comparator offset at the detector's levels, one input order\n[header]"
    append text {
.param dmv=0
.param vcm=0.9
.param rsrc=3.9k
.param mode=0
.param level=0.9

vsup vdd 0 {vdd}

* detector stand-in through 3.9 kohm: V1 = vcm - d/2 in clock 1, V2 = vcm + d/2
* from the clock 2 edge; in the settling runs 10 mV steps through 50 ohm
vtrial trial 0 pwl(0 {vcm-dmv*0.5e-3} 50n {vcm-dmv*0.5e-3} 50.2n {vcm+dmv*0.5e-3})
vstep stepped 0 pwl(0 {level} 10n {level} 10.2n {level+0.01} 35n {level+0.01} 35.2n {level+0.02})
bdet detsrc 0 v = {mode} > 0.5 ? v(stepped) : v(trial)
rdet detsrc det_out {mode > 0.5 ? 50 : rsrc}
cdet det_out 0 60f

* Search timing: clock 1 [25, 50) ns tracks hold 1, clock 2 [50, 75) ns tracks
* hold 2, clock 3 [75, 100) ns holds both and evaluates in its low half. Both
* holds first track in clock 0, as they would have in the step before: hold 2
* from the operating point and hold 1 from 5 to 20 ns. Hold 1 otherwise
* starts 0.6 V away, where the operating point leaves it, and at 1.45 V it was
* still 2 mV short at the end of clock 1.
vs1a s1a 0 pwl(0 0 5n 0 5.2n {vdd} 20n {vdd} 20.2n 0 25n 0 25.2n {vdd} 50n {vdd} 50.2n 0)
vs2a s2a 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0)
vswa swa 0 0
vcka cka 0 pwl(0 0 87.5n 0 87.7n {vdd} 100n {vdd} 100.2n 0)

* settling: each hold tracks a 10 mV step, then swap connects the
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
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vsup = "$&vddv"
let mismatch = v(mismatch_flag)
save v(cmp_out)
}
    append text "
* The decision is the latched output at the end of the run, read directly,
* because a failed meas would keep the previous trial's value.
set index = 0
foreach common $offset_levels
  alterparam vcm = \$common
  set lo = -$trial_range
  set hi = $trial_range
  echo \"level_mv decision\" > offset_{\$index}.dat
  repeat $trials
    let mid = (\$lo + \$hi) / 2
    set mid = \"\$&mid\"
    alterparam dmv = \$mid
    reset
    tran $trial_step 105n
    let vq = v(cmp_out)\[length(v(cmp_out)) - 1\]
    if vq > \$vsup / 2
      set hi = \$mid
      echo \"\$mid 1\" >> offset_{\$index}.dat
    else
      set lo = \$mid
      echo \"\$mid 0\" >> offset_{\$index}.dat
    end
    destroy \$curplot
  end
  let index = \$index + 1
  set index = \"\$&index\"
end
"
    append text "
* the last level's final bracket again, after another reset
echo \"level_mv decision\" > bracket.dat
foreach bound \$lo \$hi
  alterparam dmv = \$bound
  reset
  tran $trial_step 105n
"
    append text {  let vq = v(cmp_out)[length(v(cmp_out)) - 1]
  if vq > $vsup / 2
    echo "$bound 1" >> bracket.dat
  else
    echo "$bound 0" >> bracket.dat
  end
  destroy $curplot
end

* The settling row holds the nominal circuit, so a mismatch sample leaves
* these runs out and says so in a file that the post script reads.
if mismatch > 0.5
  echo "settling runs left out in a mismatch sample" > settle_skipped.txt
else
  alterparam mode = 1
  set index = 0
  save v(xdut.hold1) v(xdut.hold2) v(xdut.in_p) v(xdut.in_n) v(xdut.crossed)
}
    append text "  foreach lvl $settle_list\n"
    append text {    alterparam level = $lvl
    reset
    tran 20p 100n
    linearize v(xdut.hold1) v(xdut.hold2) v(xdut.in_p) v(xdut.in_n) v(xdut.crossed)
    wrdata settle_{$index}.dat v(xdut.hold1) v(xdut.hold2) v(xdut.in_p) v(xdut.in_n) v(xdut.crossed)
    destroy $curplot
    let index = $index + 1
    set index = "$&index"
  end
end
.endc
.end
}
    return $text
}

proc main {} {
    global root pin_peak windows block settle_tolerance least_rise switch_levels switch_frequency
    global settle_levels
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    cd $folder

    # tank swing at the best code from the whole circuit's code sweep
    lassign [circuit::code_gains $root $folder $vdd 0] centre band best gain
    set side_peak [expr {0.5 * $pin_peak * pow(10.0, $gain / 20.0)}]

    # detector levels at this corner and sample
    netlist::write_file detector.sp [detector_deck $side_peak]
    netlist::run $folder detector.sp detector.dat
    set table [measure::read_table detector.dat]
    set reads [levels::detector [measure::column $table time] [measure::column $table v(det_out)] \
        $windows $block $settle_tolerance]
    lassign [levels::range $reads $least_rise] low high

    # the level where the hold switch is slowest
    netlist::write_file switch.sp [switch_deck [levels::across $low $high $switch_levels]]
    netlist::run $folder switch.sp switch.dat
    lassign [levels::slowest [measure::read_table switch.dat] $switch_frequency] slow

    # offset at both ends and at the slowest level, settling across the range
    set settle_list [levels::across $low $high $settle_levels]
    netlist::write_file offset.sp [offset_deck [list $low $slow $high] $settle_list]
    netlist::run $folder offset.sp {offset_0.dat offset_1.dat offset_2.dat bracket.dat}

    measure::figure best_code $best %d
    measure::figure tank_gain_db $gain
    measure::figure det_null_v [dict get $reads null]
    measure::figure det_on_v [dict get $reads on]
    measure::figure det_off_v [dict get $reads off]
    measure::figure level_low_v $low
    measure::figure level_slow_v $slow
    measure::figure level_high_v $high
    puts -nonewline [exec tclsh [file join $root bench post offset.tcl] $folder]
}

if {[catch main message]} {
    puts stderr "offset: $message"
    exit 1
}
