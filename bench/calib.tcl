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
# release, drops det_null three clocks later and holds det_set for six more.
set null_start 212.6e-9
set null_end 287.6e-9
set set_end 437.6e-9

# Detector reads after done, in the same transient: -30 dBm, then -33 dBm
# two clocks after done, then no tone two clocks later. Each level is read
# over the last 15 ns of its step, in blocks of four tone periods, and the
# null level over the last clock of the null.
set read_windows {
    on {34e-9 49e-9}
    on33 {84e-9 99e-9}
    off {134e-9 149e-9}
}
set read_span 150e-9
set null_window {262.5e-9 287.5e-9}
set block 1.6393e-9
set settle_tolerance 1e-3
set edge_margin 0.15

# Search logic in d_cosim, loaded from a link in the run folder because
# ngspice lowercases the path. The bridges drive kit cells only. One threshold
# for both levels of the clock bridge, because an unknown between two
# thresholds gives Icarus two rising edges for every real one.
#
# The bench keeps det_en high from the first fall of det_set on, through a
# kit OR cell, so that the detector stays on with its null and setting for
# the reads after done. A latch set at that fall, long before done, avoids a
# glitch where the FSM's det_en falls on the edge that raises done. Two flops
# a step then lower the tone by 3 dB and turn it off.
proc fsm_part {} {
    return {
xclkbuf clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xrstbuf rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdonebuf done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
cdone done 0 5f
atologic [clk rst_n wake cmp_out mode_lo] [clk_d rst_n_d wake_d cmp_out_d mode_lo_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [clk_d rst_n_d wake_d cmp_out_d mode_lo_d]
+ [code4_d code3_d code2_d code1_d code0_d det_en_d det_null_d det_set_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["./cal_fsm.vvp"] delay=100p
atoanalog [code4_d code3_d code2_d code1_d code0_d det_en_d det_null_d det_set_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d]
+ [code4 code3 code2 code1 code0 det_en_fsm det_null det_set smp1 smp2 swap cmp_en lo_n done_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* reads after done
aone one_d logic_high
.model logic_high d_pullup
aresetn rst_n_d reset_d read_inverter
aseten det_set_d det_set_n_d read_inverter
.model read_inverter d_inverter rise_delay=30p fall_delay=30p
akeep one_d det_set_n_d null reset_d keep_d keep_n_d read_flop
aread1 done_d clk_d null reset_d read1_d read1_n_d read_flop
aread2 read1_d clk_d null reset_d tone33_d tone33_n_d read_flop
aread3 tone33_d clk_d null reset_d read3_d read3_n_d read_flop
aread4 read3_d clk_d null reset_d off_d off_n_d read_flop
.model read_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p ic=0
akeepa [keep_d] [keep] to_analog
areada [tone33_d off_d] [tone33 tone_off] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
xkeep det_en_fsm keep 0 0 vdd vdd det_en sky130_fd_sc_hd__or2_2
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

# Transient from power-up with the search running, and the detector reads
# after done. It stops read_span after done rises; a search that never ends
# runs the full 48 clocks plus 100 ns.
proc transient_deck {root folder vdd} {
    global clock_period release_time clocks_allowed tone_peak tone_frequency control_head step_limit
    global read_span
    set stop [expr {$release_time + $clocks_allowed * $clock_period + 100e-9}]
    set factor [expr {pow(10.0, -3.0 / 20.0)}]
    set text [circuit::common_part $root 1]
    append text "
* tone on from the start, lowered by 3 dB and then turned off after done
btp ep 0 v = $tone_peak * sin(6.283185307 * $tone_frequency * time) * (1 - [expr {1.0 - $factor}] * v(tone33)) * (1 - v(tone_off))
btn en 0 v = -$tone_peak * sin(6.283185307 * $tone_frequency * time) * (1 - [expr {1.0 - $factor}] * v(tone33)) * (1 - v(tone_off))
[clock_part]
vwake wake 0 0
vmode mode_lo 0 0
"
    append text [fsm_part]
    set nodes "v(clk) v(rst_n) v(done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(det_out) v(det_null) v(det_set) v(det_en) v(smp1) v(smp2) v(xdut.xhold.hold1) v(xdut.xhold.hold2)"
    set threshold [expr {$vdd / 2.0}]
    set control "$control_head
save $nodes
stop when v(done) > $threshold
tran 100p $stop 0 $step_limit
let last = length(time) - 1
let done_now = v(done)\[last\]
if done_now > $threshold
  let extra = time\[last\] + $read_span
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

# Settled level of det_out in a window, with the edge check
proc read_level {times level name t1 t2 vdd} {
    global block settle_tolerance edge_margin
    set value [measure::settled_level $times $level $t1 $t2 $block $settle_tolerance]
    if {$value < $edge_margin || $value > $vdd - $edge_margin} {
        error "calib: the $name level of det_out, [format %.3f $value] V, lies within $edge_margin V of a rail"
    }
    return $value
}

# Held difference around the best code, with the level set as the search
# applies it: the null and the first setting at code 16, then for each centre
# c a block of six clocks (the setting made at c, then c-2 and c+2, two clocks
# each and read over their last 15 ns). After a code change the bank's off
# nodes take some ns to return to their holds, so each level gets two clocks.
set stair_first 437.5e-9
set stair_clocks 2
set stair_read 15e-9

proc stair_deck {root folder centres} {
    global tone_peak tone_frequency control_head null_start null_end set_end stair_first
    global stair_clocks clock_period step_limit
    set text [circuit::common_part $root 1]
    set step [expr {$stair_clocks * $clock_period}]
    set edge 100e-12
    append text "
vtp ep 0 sin(0 $tone_peak $tone_frequency)
vtn en 0 sin(0 -$tone_peak $tone_frequency)
vclk clk 0 0
vdet det_en 0 pwl(0 0 $null_start 0 [expr {$null_start + $edge}] {vdd})
vnull det_null 0 pwl(0 0 $null_start 0 [expr {$null_start + $edge}] {vdd} $null_end {vdd} [expr {$null_end + $edge}] 0)
"
    set codes {}
    set set_points "0 0 $null_end 0 [expr {$null_end + $edge}] {vdd} $set_end {vdd} [expr {$set_end + $edge}] 0"
    set time $stair_first
    foreach centre $centres {
        lappend codes $centre [expr {$centre - 2}] [expr {$centre + 2}]
        append set_points " [expr {$time}] 0 [expr {$time + $edge}] {vdd} [expr {$time + $step}] {vdd} [expr {$time + $step + $edge}] 0"
        set time [expr {$time + 3 * $step}]
    }
    append text "vset det_set 0 pwl($set_points)\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set previous [expr {(16 >> $bit) & 1 ? "{vdd}" : "0"}]
        set points "0 $previous"
        set time $stair_first
        foreach code $codes {
            set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
            append points " $time $previous [expr {$time + $edge}] $level"
            set previous $level
            set time [expr {$time + $step}]
        }
        append text "vcode$bit code$bit 0 pwl($points)\n"
    }
    foreach {node value} {smp1 0 smp2 0 swap 0 cmp_en 0 lo_n 1} {
        append text [digital_level $node $value]
    }
    set stop [expr {$stair_first + [llength $codes] * $step}]
    set control "$control_head
save v(det_out)
tran 50p $stop 0 $step_limit
linearize v(det_out)
wrdata stair.dat v(det_out)
.endc"
    finish $text $control
}

proc sweep {} {
    global root stair_first stair_clocks stair_read clock_period block settle_tolerance null_window
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    cd $folder

    lassign [circuit::code_gains $root $folder $vdd] centre edges best best_gain
    set centres {}
    for {set each [expr {$best - 3}]} {$each <= $best + 3} {incr each} {
        set clamped [expr {min(29, max(2, $each))}]
        if {$clamped ni $centres} {
            lappend centres $clamped
        }
    }
    netlist::write_file stair.sp [stair_deck $root $folder $centres]
    netlist::run $folder stair.sp stair.dat
    set stair [measure::read_table stair.dat]
    set times [measure::column $stair time]
    set values [measure::column $stair v(det_out)]
    lassign $null_window t1 t2
    set null_level [measure::settled_level $times $values $t1 $t2 $block $settle_tolerance]

    set step [expr {$stair_clocks * $clock_period}]
    set handle [open det_sweep.dat w]
    puts $handle "centre low_mv high_mv held_mv gain_low_db gain_high_db"
    set held [dict create]
    set time $stair_first
    foreach middle $centres {
        set readings {}
        foreach offset {2 3} {
            set end [expr {$time + $offset * $step}]
            lappend readings [measure::settled_level $times $values [expr {$end - $stair_read}] $end $block $settle_tolerance]
        }
        lassign $readings low high
        set low_mv [expr {1000.0 * ($low - $null_level)}]
        set high_mv [expr {1000.0 * ($high - $null_level)}]
        set difference [expr {abs($high_mv - $low_mv)}]
        dict set held $middle $difference
        puts $handle [format "%d %.2f %.2f %.2f %.3f %.3f" $middle $low_mv $high_mv $difference \
            [lindex $centre [expr {$middle - 2}]] [lindex $centre [expr {$middle + 2}]]]
        measure::figure [format held_mv_%02d $middle] $difference
        set time [expr {$time + 3 * $step}]
    }
    close $handle

    # held difference one code either side of the best gain code
    foreach side {-1 1} name {held_below held_above} {
        set middle [expr {min(29, max(2, $best + $side))}]
        measure::figure ${name}_code $middle %d
        measure::figure ${name}_mv [dict get $held $middle]
    }
    measure::figure best_code $best %d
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
    global root release_time clock_period clocks_allowed block read_windows null_window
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

    # search from power-up, then the detector reads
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
    set done_line [measure::column $table v(done)]
    set result [measure::search_result $times \
        [measure::column $table v(clk)] [measure::column $table v(rst_n)] \
        $done_line $bits $threshold]
    set code [dict get $result code]
    set null_clocks [measure::high_clocks $times [measure::column $table v(det_null)] \
        $threshold $release_time $clock_period]
    set set_clocks [measure::high_clocks $times [measure::column $table v(det_set)] \
        $threshold $release_time $clock_period]

    # every track settled, from det_out's own source, and the holds on det_out
    set worst 0.0
    set worst_error 0.0
    set held_top ""
    set det_out [measure::column $table v(det_out)]
    foreach held {hold1 hold2} sample {smp1 smp2} {
        set held_values [measure::column $table v(xdut.xhold.$held)]
        set sample_values [measure::column $table v($sample)]
        lassign [measure::track_settling $times $held_values $sample_values $threshold 5e-9] move edge
        set worst [expr {max($worst, $move)}]
        lassign [measure::track_error $times $held_values $det_out \
            $sample_values $threshold $block] difference edge
        set worst_error [expr {max($worst_error, $difference)}]
        foreach {edge level} [measure::held_levels $times $held_values $sample_values $threshold $block] {
            if {$held_top eq "" || $level > $held_top} {
                set held_top $level
            }
        }
    }
    set null_falls [measure::falling_edges $times [measure::column $table v(det_null)] $threshold]
    if {[llength $null_falls] == 0} {
        error "calib: det_null never fell"
    }
    set search_null [measure::interpolate $times $det_out [lindex $null_falls 0]]
    lassign $null_window t1 t2
    set null_level [read_level $times $det_out null $t1 $t2 $vdd]

    # detector reads after done, at the calibrated code
    if {![dict get $result ended]} {
        measure::figure cal_code $code %d
        measure::figure cal_clocks [dict get $result clocks] %d
        measure::figure cal_ended 0 %d
        error "calib: the search never ended, so the detector was not read"
    }
    set done_time ""
    foreach edge [measure::rising_edges $times $done_line $threshold] {
        if {$edge > $release_time} {
            set done_time $edge
            break
        }
    }
    set levels [dict create]
    dict for {name window} $read_windows {
        lassign $window t1 t2
        dict set levels $name [read_level $times $det_out $name \
            [expr {$done_time + $t1}] [expr {$done_time + $t2}] $vdd]
    }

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
    measure::figure set_clocks $set_clocks %d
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
    measure::figure det_null_v $null_level
    measure::figure det_search_null_v $search_null
    measure::figure det_off_shift_mv [expr {1000.0 * ($off - $null_level)}]
    measure::figure held_top_mv [expr {1000.0 * ($held_top - $null_level)}]
    measure::figure held_headroom_mv [expr {1000.0 * ($vdd - $held_top)}]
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
