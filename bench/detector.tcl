# env_det alone on a tank-like source: null, level set, reads and level-set steps

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib level_set.tcl]

# Gain from the pins to the tank at 2.44 GHz at the best code, in dB, typed
# from calib's code sweep at each corner with the core extracted, before
# hold_cmp, bias and env_det were drawn. The drawn design's best gains lie
# within about 0.2 dB of these. The tank then carries 14.14 mV times this
# gain at -30 dBm.
set tank_gain_db {
    tt 20.04
    ss_cold 23.09
    ss_hot 17.18
    ff_cold 23.25
    ss_cold_hv 23.8
    ss_cold_lowpass 22.3
    ss_hot_lowpass 16.6
    ff_hot_lv_lowpass 17.2
    ff_hot_lv_highpass 18.0
    ff_cold_highpass 24.2
    ff_hot_highpass 18.6
    sf_hot 17.8
    fs_cold 23.1
}
set pin_peak 14.142e-3
set tone_frequency 2.44e9

# A tank side is 460 ohm at resonance with 850 fF, half the differential
# 425 fF, against a 5 nH half coil.
set side_resistance 460
set side_inductance 5e-9

# Timing on the search's 40 MHz grid: null for three clocks, the first
# setting for six, then the reads at -30 dBm, -33 dBm and no tone, two
# clocks each with the hold tracking. det_set then returns for the steps,
# 1 dB up and back, four clocks each, at a swing that puts the knob where
# it is steepest.
set clock_period 25e-9
set edge 200e-12
set null_start 12.5e-9
set null_end 87.5e-9
set set_end 237.5e-9
set read_end {on 287.5e-9 on33 337.5e-9 off 387.5e-9}
set step_times {487.5e-9 587.5e-9}
set stop_time 687.5e-9
set read_span 15e-9
set block 1.6393e-9
set settle_tolerance 1e-3
set edge_margin 0.15

# The conversion is read 12 dB below the tone, where the knob is off at
# every corner, and the steps are made where the knob must take the level
# down by about 3 from there, which is where it is steepest and the loop
# gain is highest. target_fraction is the sensing capacitors' ratio, the
# level the loop sets as a fraction of vdd.
set conversion_db -12.0
set target_fraction 0.209
set knob_division 3.0

# Step judging: v_set settles within 5% of its move, and a move under 2 mV
# means the knob is against a stop and the loop did not answer.
set step_span 10e-9
set step_tolerance 0.05
set least_move 2e-3

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is unset; run this bench through signoff"
    }
    return $env($name)
}

# Tone envelope: on, 3 dB down, off, then the step swing, 1 dB up and back.
# step_scale is the step swing against the tone's.
proc envelope {step_scale} {
    global read_end step_times
    set down [expr {pow(10.0, -3.0 / 20.0)}]
    set up [expr {$step_scale * pow(10.0, 1.0 / 20.0)}]
    lassign $step_times s1 s2
    set t33 [dict get $read_end on]
    set toff [dict get $read_end on33]
    set tback [dict get $read_end off]
    return "(time < $t33 ? 1 : (time < $toff ? $down : (time < $tback ? 0 : (time < $s1 ? $step_scale : (time < $s2 ? $up : $step_scale)))))"
}

proc pulse {name from to} {
    global edge
    return "v$name ${name}_source 0 pwl(0 0 $from 0 [expr {$from + $edge}] {vdd} $to {vdd} [expr {$to + $edge}] 0)\nr$name ${name}_source $name 50\n"
}

proc deck {peak step_scale stop} {
    global tone_frequency side_resistance side_inductance null_start null_end set_end read_end
    global step_times stop_time
    set capacitance [expr {1.0 / (pow(2.0 * 3.141592653589793 * $tone_frequency, 2) * $side_inductance)}]
    set text "* env_det level-set bench\n"
    append text ".include [need SIGNOFF_HEADER]\n.include [need SIGNOFF_NETLIST]\n"
    append text "
* supply and the detector's 10 uA bias unit, as the bias block gives it
vsup vdd 0 {vdd}
ibias vdd vb_det 10u
xbiasdiode vb_det vb_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiascap vb_det 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tank-like source: differential EMF through each side's resistance, with
* the side's coil and capacitance to vdd
btp emf_p 0 v = {vdd} + $peak * sin(6.283185307 * $tone_frequency * time) * [envelope $step_scale]
btn emf_n 0 v = {vdd} - $peak * sin(6.283185307 * $tone_frequency * time) * [envelope $step_scale]
rsp emf_p outp $side_resistance
rsn emf_n outn $side_resistance
lsp outp vdd $side_inductance
lsn outn vdd $side_inductance
csp outp vdd $capacitance
csn outn vdd $capacitance

* controls through 50 ohm with 200 ps edges
"
    append text [pulse det_en $null_start $stop_time]
    append text [pulse det_null $null_start $null_end]
    append text "vdet_set det_set_source 0 pwl(0 0 $null_end 0 [expr {$null_end + 200e-12}] {vdd} $set_end {vdd} [expr {$set_end + 200e-12}] 0 [dict get $read_end off] 0 [expr {[dict get $read_end off] + 200e-12}] {vdd} $stop_time {vdd})\nrdet_set det_set_source det_set 50\n"
    append text [pulse smp $set_end [dict get $read_end off]]
    append text "vsmp_n smp_n_source 0 pwl(0 {vdd} $set_end {vdd} [expr {$set_end + 200e-12}] 0 [dict get $read_end off] 0 [expr {[dict get $read_end off] + 200e-12}] {vdd})\nrsmp_n smp_n_source smp_n 50\n"
    append text "
xdut outp outn det_en det_null det_set vb_det vdd 0 det_out env_det

* hold: a 0.5 pF MIM through a transmission gate, empty at the start
xholdn det_out smp hold 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdp det_out smp_n hold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdc hold 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
rholdleak hold 0 1G
"
    set nodes "v(det_out) v(hold) v(xdut.v_set)"
    append text "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save $nodes
tran 20p $stop 0 20p
linearize $nodes
wrdata detector.dat $nodes
.endc
.end
"
    return $text
}

# Level of det_out over the last read_span before time end, where it has
# settled, with the rail check
proc read_level {times det_out name end vdd} {
    global read_span block settle_tolerance edge_margin
    set value [measure::settled_level $times $det_out [expr {$end - $read_span}] $end $block $settle_tolerance]
    if {$value < $edge_margin || $value > $vdd - $edge_margin} {
        error "detector: the $name level of det_out, [format %.3f $value] V, lies within $edge_margin V of a rail"
    }
    return $value
}

proc run {folder name peak step_scale stop} {
    netlist::write_file $name.sp [deck $peak $step_scale $stop]
    netlist::run $folder $name.sp detector.dat
    file rename -force detector.dat $name.dat
    measure::read_table $name.dat
}

proc main {} {
    global tank_gain_db pin_peak read_end set_end null_end read_span
    global step_times stop_time step_span step_tolerance least_move clock_period
    global conversion_db target_fraction knob_division
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set corner [need SIGNOFF_CORNER]
    if {![dict exists $tank_gain_db $corner]} {
        error "detector: no tank gain for corner $corner"
    }
    set gain [dict get $tank_gain_db $corner]
    set side_peak [expr {0.5 * $pin_peak * pow(10.0, $gain / 20.0)}]
    cd $folder

    # conversion with the knob off, 12 dB below the tone
    set low_peak [expr {$side_peak * pow(10.0, $conversion_db / 20.0)}]
    set table [run $folder conversion $low_peak 1.0 [dict get $read_end off]]
    set times [measure::column $table time]
    set det_out [measure::column $table v(det_out)]
    set v_set [measure::column $table v(xdut.v_set)]
    set low_level [expr {[read_level $times $det_out on [dict get $read_end on] $vdd] - [read_level $times $det_out off [dict get $read_end off] $vdd]}]
    set preset [measure::mean_between $times $v_set [expr {$null_end - $read_span}] $null_end]
    set knob [measure::mean_between $times $v_set [expr {$set_end - $read_span}] $set_end]
    if {$knob > $preset} {
        error "detector: the knob was on 12 dB below the tone (v_set [format %.3f $knob] V over a preset of [format %.3f $preset] V)"
    }
    if {$low_level <= 0.0} {
        error "detector: no level 12 dB below the tone ([format %.1f [expr {1000.0 * $low_level}]] mV)"
    }
    set step_scale [expr {pow(10.0, $conversion_db / 20.0) * sqrt($knob_division * $target_fraction * $vdd / $low_level)}]

    # null, setting at the tone, reads, then the steps
    set table [run $folder detector $side_peak $step_scale $stop_time]
    set times [measure::column $table time]
    set det_out [measure::column $table v(det_out)]
    set hold [measure::column $table v(hold)]
    set v_set [measure::column $table v(xdut.v_set)]

    set null [read_level $times $det_out null $null_end $vdd]
    set setting [measure::mean_between $times $det_out [expr {$set_end - $read_span}] $set_end]
    set levels {}
    dict for {name end} $read_end {
        dict set levels $name [read_level $times $det_out $name $end $vdd]
    }
    set on [dict get $levels on]
    set off [dict get $levels off]
    set det_mv [expr {1000.0 * ($on - $off)}]
    set det_mv_33 [expr {1000.0 * ([dict get $levels on33] - $off)}]
    if {$det_mv_33 <= 0.0} {
        error "detector: no level at -33 dBm ([format %.1f $det_mv_33] mV)"
    }
    set on_end [dict get $read_end on]
    set hold_error [expr {abs([measure::mean_between $times $hold [expr {$on_end - $read_span}] $on_end] - $on)}]

    # the hold's move over the last 5 ns of its first clock, from empty
    set first_end [expr {$set_end + $clock_period}]
    set low ""
    set high ""
    foreach time $times value $hold {
        if {$time >= $first_end - 5e-9 && $time <= $first_end} {
            if {$low eq "" || $value < $low} { set low $value }
            if {$high eq "" || $value > $high} { set high $value }
        }
    }
    if {$low eq ""} {
        error "detector: no hold samples at the end of its first clock"
    }

    # level-set steps, up and back
    lassign $step_times s1 s2
    set responses [list \
        [level_set::step_response $times $v_set $s1 $s2 $step_span $step_tolerance $least_move] \
        [level_set::step_response $times $v_set $s2 $stop_time $step_span $step_tolerance $least_move]]
    lassign [level_set::worst $responses] overshoot settle active

    measure::figure tank_gain_db $gain
    measure::figure det_null_v $null
    measure::figure det_set_mv [expr {1000.0 * ($setting - $null)}]
    measure::figure det_mv $det_mv
    measure::figure det_mv_33 $det_mv_33
    measure::figure det_ratio [expr {$det_mv / $det_mv_33}]
    measure::figure det_off_shift_mv [expr {1000.0 * ($off - $null)}]
    measure::figure det_headroom_mv [expr {1000.0 * ($vdd - $on)}]
    measure::figure knob_off_mv [expr {1000.0 * $low_level * pow(10.0, -$conversion_db / 10.0)}]
    measure::figure hold_error_mv [expr {1000.0 * $hold_error}]
    measure::figure hold_settle_mv [expr {1000.0 * ($high - $low)}]
    measure::figure v_set_v [measure::mean_between $times $v_set [expr {$set_end - $read_span}] $set_end]
    measure::figure step_swing_db [expr {20.0 * log10($step_scale)}]
    measure::figure set_overshoot_pct $overshoot
    measure::figure set_settle_ns [expr {1e9 * $settle}]
    measure::figure set_steps_active $active %d
}

if {[catch main message]} {
    puts stderr "detector: $message"
    exit 1
}
