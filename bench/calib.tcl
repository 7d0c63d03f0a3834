# Calibration from power-up, whole circuit on transistors, search in d_cosim

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib circuit.tcl]

namespace import circuit::need circuit::digital_level circuit::finish

# Bench timing
set clock_period 25e-9
set release_time 200e-9
set clocks_allowed 48
set tone_peak 14.142e-3
set tone_frequency 2.44e9

# Trapezoidal integration lowers an LC resonance by about (w h)^2 / 12, so
# without a limit the tank sat about one code low in the transients. At
# 7.9 ps the shift is 0.12% of f0, under a fifth of a code. A limit that
# divides the 0.1 ns grid of the sources' corners, 8 ps or 10 ps, stops
# ngspice-45 with "timestep too small" where a step lattice lands on a corner.
set step_limit 7.9e-12

# The search raises det_en and det_null at the first clock edge after the
# release and drops det_null three clocks later.
set null_start 212.6e-9
set null_end 287.6e-9

# Detector reads: -30 dBm, then -33 dBm, then no tone. Each level is taken
# over a window where det_out has settled, in blocks of four tone periods.
# The times are those of a search from power-up. The tail starts from the
# operating point with steady supplies and the tone on, so it runs the same
# null 200 ns earlier, once the tank has rung up for 12 ns.
set tail_advance 200e-9
set step_33 350e-9
set step_off 395e-9
set windows {
    null {262.5e-9 287.5e-9}
    on {320e-9 350e-9}
    on33 {365e-9 395e-9}
    off {410e-9 440e-9}
}
set tail_stop 440e-9
set block 1.6393e-9
set settle_tolerance 1e-3
set edge_margin 0.15

# Search logic in d_cosim, loaded from a link in the run folder because
# ngspice lowercases the path. The bridges drive kit cells only. One threshold
# for both levels of the clock bridge, because an unknown between two
# thresholds gives Icarus two rising edges for every real one.
proc fsm_part {} {
    return {
xclkbuf clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xrstbuf rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdonebuf done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
cdone done 0 5f
atologic [clk rst_n wake cmp_out mode_lo] [clk_d rst_n_d wake_d cmp_out_d mode_lo_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [clk_d rst_n_d wake_d cmp_out_d mode_lo_d]
+ [code4_d code3_d code2_d code1_d code0_d det_en_d det_null_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["./cal_fsm.vvp"] delay=100p
atoanalog [code4_d code3_d code2_d code1_d code0_d det_en_d det_null_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d]
+ [code4 code3 code2 code1 code0 det_en det_null smp1 smp2 swap cmp_en lo_n done_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
}
}

set control_head [circuit::control_head]

# 40 MHz clock and rst_n through 50 ohm
proc clock_part {} {
    global clock_period release_time
    set high [expr {$clock_period / 2 - 200e-12}]
    return "
vclk clk_source 0 pulse(0 {vdd} [expr {$clock_period / 2}] 200p 200p $high $clock_period)
rclk clk_source clk_pin 50
vrst rst_source 0 pwl(0 0 $release_time 0 [expr {$release_time + 200e-12}] {vdd})
rrst rst_source rst_pin 50
"
}

# Transient from power-up with the search running. It stops 30 ns after
# done rises; a search that never ends runs the full 48 clocks plus 100 ns.
proc transient_deck {root folder vdd} {
    global clock_period release_time clocks_allowed tone_peak tone_frequency control_head step_limit
    set stop [expr {$release_time + $clocks_allowed * $clock_period + 100e-9}]
    set text [circuit::common_part $root 1]
    append text "
* tone on from the start
vtp ep 0 sin(0 $tone_peak $tone_frequency)
vtn en 0 sin(0 -$tone_peak $tone_frequency)
[clock_part]
vwake wake 0 0
vmode mode_lo 0 0
"
    append text [fsm_part]
    set nodes "v(clk) v(rst_n) v(done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(det_out) v(det_null) v(smp1) v(smp2) v(xdut.xhold.hold1) v(xdut.xhold.hold2)"
    set threshold [expr {$vdd / 2.0}]
    set control "$control_head
save $nodes
stop when v(done) > $threshold
tran 100p $stop 0 $step_limit
let last = length(time) - 1
let done_now = v(done)\[last\]
if done_now > $threshold
  let extra = time\[last\] + 30n
  set extra = \"\$&extra\"
  delete all
  stop when time > \$extra
  resume
end
let end_time = time\[length(time) - 1\]
echo \"\$&end_time\" > search_end.txt
linearize $nodes
wrdata search.dat $nodes
.endc"
    finish $text $control
}

# Detector with the code held and the search's own det_en and det_null
# sequence: -30 dBm, -33 dBm, then no tone
proc tail_deck {root folder code} {
    global tone_peak tone_frequency control_head null_start null_end step_33 step_off tail_stop
    global step_limit tail_advance
    set text [circuit::common_part $root 0]
    set factor [expr {pow(10.0, -3.0 / 20.0)}]
    set start [expr {$null_start - $tail_advance}]
    set end [expr {$null_end - $tail_advance}]
    set rise [expr {$start + 100e-12}]
    set fall [expr {$end + 100e-12}]
    set lower [expr {$step_33 - $tail_advance}]
    set off [expr {$step_off - $tail_advance}]
    append text "
* -30 dBm, 3 dB less at [expr {$lower * 1e9}] ns, off at [expr {$off * 1e9}] ns
btp ep 0 v = $tone_peak * sin(6.283185307 * $tone_frequency * time) * (time < $lower ? 1 : (time < $off ? $factor : 0))
btn en 0 v = -$tone_peak * sin(6.283185307 * $tone_frequency * time) * (time < $lower ? 1 : (time < $off ? $factor : 0))

* code held, detector on and nulled as in the search, hold and comparator idle
vclk clk 0 0
vdet det_en 0 pwl(0 0 $start 0 $rise {vdd})
vnull det_null 0 pwl(0 0 $start 0 $rise {vdd} $end {vdd} $fall 0)
"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [digital_level code$bit [expr {($code >> $bit) & 1}]]
    }
    foreach {node value} {smp1 0 smp2 0 swap 0 cmp_en 0 lo_n 1} {
        append text [digital_level $node $value]
    }
    set output "@m.xdut.xdet.xpo.msky130_fd_pr__pfet_01v8_lvt"
    set source "@m.xdut.xdet.xl0.msky130_fd_pr__pfet_01v8_lvt"
    set nodes "v(det_out) $output\[vds\] $output\[vdsat\] $source\[vds\] $source\[vdsat\]"
    set control "$control_head
save $nodes
tran 50p [expr {$tail_stop - $tail_advance}] 0 $step_limit
linearize $nodes
wrdata tail.dat $nodes
.endc"
    finish $text $control
}

# Settled detector levels of the tail, with the edge check
proc tail_levels {file vdd} {
    global windows block settle_tolerance edge_margin tail_advance
    set tail [measure::read_table $file]
    set times [measure::column $tail time]
    set level [measure::column $tail v(det_out)]
    set levels {}
    dict for {name window} $windows {
        lassign $window t1 t2
        set t1 [expr {$t1 - $tail_advance}]
        set t2 [expr {$t2 - $tail_advance}]
        set value [measure::settled_level $times $level $t1 $t2 $block $settle_tolerance]
        if {$value < $edge_margin || $value > $vdd - $edge_margin} {
            error "calib: the $name level of det_out, [format %.3f $value] V, lies within $edge_margin V of a rail"
        }
        dict set levels $name $value
    }
    return $levels
}

# Least Vsd - Vdsat of the output mirror and the output source over the
# -30 dBm window
proc output_margin {file} {
    global windows tail_advance
    set tail [measure::read_table $file]
    set times [measure::column $tail time]
    lassign [dict get $windows on] t1 t2
    set t1 [expr {$t1 - $tail_advance}]
    set t2 [expr {$t2 - $tail_advance}]
    set least ""
    foreach device {xpo xl0} {
        set name "@m.xdut.xdet.$device.msky130_fd_pr__pfet_01v8_lvt"
        foreach t $times vds [measure::column $tail "$name\[vds\]"] vdsat [measure::column $tail "$name\[vdsat\]"] {
            if {$t >= $t1 && $t <= $t2} {
                set margin [expr {abs($vds) - abs($vdsat)}]
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
    }
    if {$least eq ""} {
        error "calib: no tail samples in the -30 dBm window"
    }
    return $least
}

# Detector level against code: the null at code 16 as in the search, then a
# staircase of codes around the best gain, each held for 100 ns and read over
# its last 15 ns. After a code change the bank's off nodes take tens of ns to
# return to their holds, and the level moves with them, so a 40 ns step was
# still moving at tt and ss_cold.
set stair_first 312.5e-9
set stair_step 100e-9
set stair_read 15e-9

proc stair_deck {root folder codes} {
    global tone_peak tone_frequency control_head null_start null_end stair_first stair_step step_limit
    set text [circuit::common_part $root 1]
    set rise [expr {$null_start + 100e-12}]
    set fall [expr {$null_end + 100e-12}]
    append text "
vtp ep 0 sin(0 $tone_peak $tone_frequency)
vtn en 0 sin(0 -$tone_peak $tone_frequency)
vclk clk 0 0
vdet det_en 0 pwl(0 0 $null_start 0 $rise {vdd})
vnull det_null 0 pwl(0 0 $null_start 0 $rise {vdd} $null_end {vdd} $fall 0)
"
    for {set bit 0} {$bit < 5} {incr bit} {
        set previous [expr {(16 >> $bit) & 1 ? "{vdd}" : "0"}]
        set points "0 $previous"
        set time $stair_first
        foreach code $codes {
            set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
            append points " $time $previous [expr {$time + 100e-12}] $level"
            set previous $level
            set time [expr {$time + $stair_step}]
        }
        append text "vcode$bit code$bit 0 pwl($points)\n"
    }
    foreach {node value} {smp1 0 smp2 0 swap 0 cmp_en 0 lo_n 1} {
        append text [digital_level $node $value]
    }
    set stop [expr {$stair_first + [llength $codes] * $stair_step}]
    set control "$control_head
save v(det_out)
tran 50p $stop 0 $step_limit
linearize v(det_out)
wrdata stair.dat v(det_out)
.endc"
    finish $text $control
}

proc sweep {} {
    global root stair_first stair_step stair_read block settle_tolerance windows
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    cd $folder

    lassign [circuit::code_gains $root $folder $vdd] centre edges best best_gain
    set codes {}
    for {set code [expr {max(0, $best - 6)}]} {$code <= min(31, $best + 6)} {incr code} {
        lappend codes $code
    }
    netlist::write_file stair.sp [stair_deck $root $folder $codes]
    netlist::run $folder stair.sp stair.dat
    set stair [measure::read_table stair.dat]
    set times [measure::column $stair time]
    set values [measure::column $stair v(det_out)]
    lassign [dict get $windows null] t1 t2
    set null_level [measure::settled_level $times $values $t1 $t2 $block $settle_tolerance]

    set handle [open det_sweep.dat w]
    puts $handle "code level_v det_mv gain_db"
    set levels {}
    set time $stair_first
    foreach code $codes {
        set end [expr {$time + $stair_step}]
        set level [measure::settled_level $times $values [expr {$end - $stair_read}] $end $block $settle_tolerance]
        dict set levels $code $level
        puts $handle [format "%d %.5f %.2f %.3f" $code $level [expr {1000.0 * ($level - $null_level)}] [lindex $centre $code]]
        measure::figure [format det_mv_%02d $code] [expr {1000.0 * ($level - $null_level)}]
        set time $end
    }
    close $handle

    # detector peak, held difference one code either side (inside the
    # search's clamp), distance to the gain peak
    lassign [measure::best_code [dict keys $levels] [dict values $levels]] peak peak_level
    foreach side {-1 1} name {held_below held_above} {
        set centre_code [expr {min(29, max(2, $peak + $side))}]
        set low [expr {$centre_code - 2}]
        set high [expr {$centre_code + 2}]
        if {![dict exists $levels $low] || ![dict exists $levels $high]} {
            error "the detector peak at code $peak is too near the edge of the swept codes"
        }
        measure::figure ${name}_code $centre_code %d
        measure::figure ${name}_mv [expr {1000.0 * abs([dict get $levels $high] - [dict get $levels $low])}]
    }
    measure::figure best_code $best %d
    measure::figure det_peak_code $peak %d
    measure::figure peak_distance [expr {abs($peak - $best)}] %d
    measure::figure det_null_v $null_level
}

# Progress on stderr: each phase as it starts, and the time it took
set phase_name ""
set phase_start 0
proc phase {name} {
    global phase_name phase_start
    set now [clock milliseconds]
    if {$phase_name ne ""} {
        puts stderr [format "calib: %s took %.0f s" $phase_name [expr {($now - $phase_start) / 1000.0}]]
    }
    set phase_name $name
    set phase_start $now
    if {$name ne ""} {
        puts stderr "calib: $name"
    }
}

proc main {} {
    global root release_time clock_period clocks_allowed block
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set vvp [file join $root build rtl cal_fsm.vvp]
    if {![file exists $vvp]} {
        error "calib: no $vvp (run make build)"
    }
    cd $folder
    file delete cal_fsm.vvp
    file link -symbolic cal_fsm.vvp $vvp
    set threshold [expr {$vdd / 2.0}]

    # search from power-up
    phase "search transient"
    netlist::write_file search.sp [transient_deck $root $folder $vdd]
    netlist::run $folder search.sp search.dat
    # linearize fills the stopped run's last stretch up to its planned end
    # with zeros, so the table ends where the run did
    set table [measure::until [measure::read_table search.dat] [measure::read_number search_end.txt]]
    set times [measure::column $table time]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [measure::column $table v(xdut.b$bit)]
    }
    set result [measure::search_result $times \
        [measure::column $table v(clk)] [measure::column $table v(rst_n)] \
        [measure::column $table v(done)] $bits $threshold]
    set code [dict get $result code]
    set null_clocks [measure::high_clocks $times [measure::column $table v(det_null)] \
        $threshold $release_time $clock_period]

    # every track settled, from det_out's own source, and the holds on det_out
    set worst 0.0
    set worst_error 0.0
    foreach held {hold1 hold2} sample {smp1 smp2} {
        set held_values [measure::column $table v(xdut.xhold.$held)]
        set sample_values [measure::column $table v($sample)]
        lassign [measure::track_settling $times $held_values $sample_values $threshold 5e-9] move edge
        set worst [expr {max($worst, $move)}]
        lassign [measure::track_error $times $held_values [measure::column $table v(det_out)] \
            $sample_values $threshold $block] difference edge
        set worst_error [expr {max($worst_error, $difference)}]
    }
    set null_falls [measure::falling_edges $times [measure::column $table v(det_null)] $threshold]
    if {[llength $null_falls] == 0} {
        set search_null [measure::interpolate $times [measure::column $table v(det_out)] [lindex $times end]]
    } else {
        set search_null [measure::interpolate $times [measure::column $table v(det_out)] [lindex $null_falls 0]]
    }

    # detector level at the calibrated code
    phase "detector tail"
    netlist::write_file tail.sp [tail_deck $root $folder $code]
    netlist::run $folder tail.sp tail.dat
    set levels [tail_levels tail.dat $vdd]
    set margin [output_margin tail.dat]

    # gain against code
    phase "code sweep"
    lassign [circuit::code_gains $root $folder $vdd] centre edges best best_gain
    phase ""
    lassign [lindex $edges $code] low_edge high_edge

    set on [dict get $levels on]
    set off [dict get $levels off]
    set det_mv [expr {1000.0 * ($on - $off)}]
    set det_mv_33 [expr {1000.0 * ([dict get $levels on33] - $off)}]
    if {$det_mv_33 <= 0.0} {
        error "calib: no detector level at -33 dBm ([format %.1f $det_mv_33] mV)"
    }

    measure::figure cal_code $code %d
    measure::figure cal_clocks [dict get $result clocks] %d
    measure::figure cal_ended [dict get $result ended] %d
    measure::figure null_clocks $null_clocks %d
    measure::figure track_settle_mv [expr {1000.0 * $worst}]
    measure::figure track_error_mv [expr {1000.0 * $worst_error}]
    measure::figure best_code $best %d
    measure::figure cal_err_db [expr {$best_gain - [lindex $centre $code]}]
    measure::figure gain_2405_db $low_edge
    measure::figure gain_2480_db $high_edge
    measure::figure det_mv $det_mv
    measure::figure det_mv_33 $det_mv_33
    measure::figure det_ratio [expr {$det_mv / $det_mv_33}]
    measure::figure det_headroom_mv [expr {1000.0 * ($vdd - $on)}]
    measure::figure det_out_margin_mv [expr {1000.0 * $margin}]
    measure::figure det_null_v [dict get $levels null]
    measure::figure det_search_null_v $search_null
    measure::figure det_off_shift_mv [expr {1000.0 * ($off - [dict get $levels null])}]
}

set action [expr {[llength $argv] > 0 ? [lindex $argv 0] : "main"}]
if {$action ni {main sweep}} {
    puts stderr "calib: unknown action $action"
    exit 1
}
if {[catch $action message]} {
    puts stderr "calib: $message"
    exit 1
}
