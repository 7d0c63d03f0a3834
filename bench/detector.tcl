# env_det alone on a tank-like source: null, level set, reads and level-set steps

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib level_set.tcl]

# Gain from the pins to the tank at 2.44 GHz at the best code, in dB, from
# the whole circuit's code sweep at each corner (design description,
# detector). The tank then carries 14.14 mV times this gain at -30 dBm.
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
# setting for four, then the reads at -30 dBm, -33 dBm and no tone, two
# clocks each with the hold tracking. det_set then returns for the steps:
# 1 dB up and back at the tone, and again 6 dB higher, four clocks each.
set clock_period 25e-9
set edge 200e-12
set null_start 12.5e-9
set null_end 87.5e-9
set set_end 187.5e-9
set read_end {on 237.5e-9 on33 287.5e-9 off 337.5e-9}
set step_times {437.5e-9 537.5e-9 737.5e-9 837.5e-9}
set stop_time 937.5e-9
set read_span 15e-9
set block 1.6393e-9
set settle_tolerance 1e-3
set edge_margin 0.15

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

# Tone envelope: on, 3 dB down, off, then on for the steps
proc envelope {} {
    global read_end step_times
    set down [expr {pow(10.0, -3.0 / 20.0)}]
    set up1 [expr {pow(10.0, 1.0 / 20.0)}]
    set up6 [expr {pow(10.0, 6.0 / 20.0)}]
    set up7 [expr {pow(10.0, 7.0 / 20.0)}]
    lassign $step_times s1 s2 s3 s4
    set t33 [dict get $read_end on]
    set toff [dict get $read_end on33]
    set tback [dict get $read_end off]
    set high [expr {($s2 + $s3) / 2.0}]
    return "(time < $t33 ? 1 : (time < $toff ? $down : (time < $tback ? 0 : (time < $s1 ? 1 : (time < $s2 ? $up1 : (time < $high ? 1 : (time < $s3 ? $up6 : (time < $s4 ? $up7 : $up6))))))))"
}

proc pulse {name from to} {
    global edge
    return "v$name ${name}_source 0 pwl(0 0 $from 0 [expr {$from + $edge}] {vdd} $to {vdd} [expr {$to + $edge}] 0)\nr$name ${name}_source $name 50\n"
}

proc deck {peak} {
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
btp emf_p 0 v = {vdd} + $peak * sin(6.283185307 * $tone_frequency * time) * [envelope]
btn emf_n 0 v = {vdd} - $peak * sin(6.283185307 * $tone_frequency * time) * [envelope]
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
    lassign $step_times s1 s2 s3 s4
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
tran 20p $stop_time 0 20p
linearize $nodes
wrdata detector.dat $nodes
.endc
.end
"
    return $text
}

proc main {} {
    global tank_gain_db pin_peak read_end set_end null_end read_span block settle_tolerance
    global edge_margin step_times stop_time step_span step_tolerance least_move
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set corner [need SIGNOFF_CORNER]
    if {![dict exists $tank_gain_db $corner]} {
        error "detector: no tank gain for corner $corner"
    }
    set gain [dict get $tank_gain_db $corner]
    set side_peak [expr {0.5 * $pin_peak * pow(10.0, $gain / 20.0)}]
    cd $folder

    netlist::write_file detector.sp [deck $side_peak]
    netlist::run $folder detector.sp detector.dat
    set table [measure::read_table detector.dat]
    set times [measure::column $table time]
    set det_out [measure::column $table v(det_out)]
    set hold [measure::column $table v(hold)]
    set v_set [measure::column $table v(xdut.v_set)]

    # levels, each over the last span of its window
    set null [measure::settled_level $times $det_out [expr {$null_end - $read_span}] $null_end $block $settle_tolerance]
    set setting [measure::settled_level $times $det_out [expr {$set_end - $read_span}] $set_end $block $settle_tolerance]
    set levels {}
    dict for {name end} $read_end {
        set value [measure::settled_level $times $det_out [expr {$end - $read_span}] $end $block $settle_tolerance]
        if {$value < $edge_margin || $value > $vdd - $edge_margin} {
            error "detector: the $name level of det_out, [format %.3f $value] V, lies within $edge_margin V of a rail"
        }
        dict set levels $name $value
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

    # level-set steps, both ways at the tone and 6 dB above it
    lassign $step_times s1 s2 s3 s4
    set responses {}
    foreach {from to} [list $s1 $s2 $s2 [expr {($s2 + $s3) / 2.0}] $s3 $s4 $s4 $stop_time] {
        lappend responses [level_set::step_response $times $v_set $from $to $step_span $step_tolerance $least_move]
    }
    lassign [level_set::worst $responses] overshoot settle active

    measure::figure tank_gain_db $gain
    measure::figure det_null_v $null
    measure::figure det_set_mv [expr {1000.0 * ($setting - $null)}]
    measure::figure det_mv $det_mv
    measure::figure det_mv_33 $det_mv_33
    measure::figure det_ratio [expr {$det_mv / $det_mv_33}]
    measure::figure det_off_shift_mv [expr {1000.0 * ($off - $null)}]
    measure::figure det_headroom_mv [expr {1000.0 * ($vdd - $on)}]
    measure::figure hold_error_mv [expr {1000.0 * $hold_error}]
    measure::figure v_set_v [measure::mean_between $times $v_set [expr {$set_end - $read_span}] $set_end]
    measure::figure set_overshoot_pct $overshoot
    measure::figure set_settle_ns [expr {1e9 * $settle}]
    measure::figure set_steps_active $active %d
}

if {[catch main message]} {
    puts stderr "detector: $message"
    exit 1
}
