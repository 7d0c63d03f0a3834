# Search logic bench: cal_fsm in d_cosim around the front-end model, and the reset test

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach library {measure netlist logic search_deck} {
    source [file join $here lib $library.tcl]
}

set clock_period $search_deck::period
set clocks_allowed 48
set wake_clocks_max 44
set reset_clocks_max 42
set tone_peak 28.28e-3

# The front end's coil inductance moves its best code.
set coil_parameter l_coil

# At its defaults the model's detector level at the best code is 0.26 to
# 0.47 V over these plants, so an offset of 0.6 V exceeds every held
# difference and keeps every comparison inside the dead band. 12 mV is the
# offset row's 3 sigma limit.
set large_offset 0.6
set moderate_offset 12e-3

# Outputs in the waveform
set code_bits {code0_d code1_d code2_d code3_d code4_d}
set roles {
    smp1 smp1_d smp2 smp2_d swap swap_d cmp_en cmp_en_d det_en det_en_d
    det_null det_null_d det_set det_set_d done done_d lo_n lo_n_d rst_n rst_n_d
}
set fsm_outputs [concat $code_bits {det_en_d det_null_d det_set_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d}]

# code, det_en, det_null, det_set, smp1, smp2, swap, cmp_en, done after each
# of the first 16 edges from a release, best code 17: null, level set, step
# at 16, step at 18, reversal
set schedule_names [concat [lreverse $code_bits] {det_en_d det_null_d det_set_d smp1_d smp2_d swap_d cmp_en_d done_d}]
set schedule {
    {16 11000000} {16 11000000} {16 11000000} {16 10100000} {16 10100000} {16 10100000}
    {16 10100000} {16 10100000} {16 10100000} {14 10010000} {18 10001000} {18 10100010} {18 10100110} {16 10010000}
    {20 10001000} {20 10100010} {20 10100110} {17 00000001}
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is unset; run this bench through signoff"
    }
    return $env($name)
}

# Default of a parameter in the model's source
proc model_default {path name} {
    set text [netlist::read_file $path]
    if {![regexp "parameter\\s+real\\s+$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        error "no real parameter $name in $path"
    }
    return $value
}

# Checks

proc judge {result best tolerance limit} {
    if {![dict get $result ended]} {
        return "done never rose ([dict get $result clocks] clocks)"
    }
    set clocks [dict get $result clocks]
    if {$clocks > $limit} {
        return "$clocks clocks to done, at most $limit"
    }
    set code [dict get $result code]
    if {$code eq "x"} {
        return "unknown code"
    }
    if {abs($code - $best) > $tolerance} {
        return "landed at $code, best $best"
    }
    return ""
}

# Null and level-set windows from the edge samples of det_en, det_null,
# det_set and smp1: det_null rises with det_en and stays three clocks, det_set
# follows for six, and smp1 rises at the next edge.
proc null_window {samples en_expected} {
    set en_edge 0
    set smp1_edge 0
    set null_edges {}
    set set_edges {}
    set index 0
    foreach row $samples {
        incr index
        lassign $row det_en det_null det_set smp1
        if {$det_en eq "1" && $en_edge == 0} {
            set en_edge $index
        }
        if {$smp1 eq "1" && $smp1_edge == 0} {
            set smp1_edge $index
        }
        if {$smp1_edge == 0 && $det_null eq "1"} {
            lappend null_edges $index
        }
        if {$smp1_edge == 0 && $det_set eq "1"} {
            lappend set_edges $index
        }
    }
    if {$en_edge != $en_expected} {
        return "det_en rose at edge $en_edge, $en_expected expected"
    }
    set expected_null [list $en_edge [expr {$en_edge + 1}] [expr {$en_edge + 2}]]
    if {$null_edges ne $expected_null} {
        return "det_null high on edges [join $null_edges {, }], $expected_null expected"
    }
    set expected_set {}
    for {set edge [expr {$en_edge + 3}]} {$edge <= $en_edge + 8} {incr edge} {
        lappend expected_set $edge
    }
    if {$set_edges ne $expected_set} {
        return "det_set high on edges [join $set_edges {, }] before smp1, $expected_set expected"
    }
    if {$smp1_edge != $en_edge + 9} {
        return "smp1 rose at edge $smp1_edge, [expr {$en_edge + 9}] expected"
    }
    return ""
}

proc null_samples {wave run count} {
    logic::edge_samples $wave clk_d [dict get $run start_time] $count {det_en_d det_null_d det_set_d smp1_d} 1e-9
}

proc levels_at {wave names t} {
    set levels {}
    foreach name $names {
        lappend levels [logic::value_at $wave $name $t]
    }
    return $levels
}

proc reset_values {wave t} {
    set code [logic::bus_at $wave $::code_bits $t]
    set levels [levels_at $wave {det_en_d det_null_d det_set_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d} $t]
    if {$code ne "16" || $levels ne {0 0 0 0 0 0 0 1 0}} {
        return "code $code, det_en det_null det_set smp1 smp2 swap cmp_en lo_n done [join $levels {}] in reset"
    }
    return ""
}

# Message when a signal is not at its level at a time
proc level_check {wave name t level message} {
    expr {[logic::value_at $wave $name $t] eq $level ? "" : $message}
}

# First reason that a list of checks gives, each a script, or none
proc first_reason {args} {
    foreach script $args {
        set why [uplevel 1 $script]
        if {$why ne ""} {
            return $why
        }
    }
    return ""
}

# Time at which rst_n was pulled low in the middle of a run, and the
# window of mode_lo
proc event_times {run which} {
    foreach event [dict get $run events] {
        if {[lindex $event 0] eq $which} {
            set times [lrange $event 1 2]
        }
    }
    if {![info exists times]} {
        error "run [dict get $run index] has no $which event"
    }
    return $times
}

proc step_schedule {wave run} {
    global schedule schedule_names
    set samples [logic::edge_samples $wave clk_d [dict get $run start_time] 18 $schedule_names 1e-9]
    set index 0
    foreach row $samples expected $schedule {
        incr index
        set code 0
        foreach bit [lrange $row 0 4] {
            if {$bit ni {0 1}} {
                set code x
                break
            }
            set code [expr {2 * $code + $bit}]
        }
        set levels [join [lrange $row 5 end] ""]
        if {[list $code $levels] ne $expected} {
            return "edge $index: code $code, det_en det_null det_set smp1 smp2 swap cmp_en done $levels, expected $expected"
        }
    }
    return ""
}

proc check {name plant run result wave} {
    global clocks_allowed wake_clocks_max reset_clocks_max clock_period
    set best [dict get $plant best]
    set clocks [dict get $result clocks]
    set code [dict get $result code]
    switch -- $name {
        reset_state {
            return [reset_values $wave [expr {[dict get $run start_time] - 1e-9}]]
        }
        step_schedule {
            return [step_schedule $wave $run]
        }
        null_from_reset {
            return [null_window [null_samples $wave $run 13] 1]
        }
        null_after_wake {
            return [first_reason \
                {null_window [null_samples $wave $run 17] 3} \
                {judge $result $best 0 $wake_clocks_max}]
        }
        null_reset_mid_window {
            set at [expr {[lindex [event_times $run rst_n] 0] + 1e-9}]
            return [first_reason \
                {expr {[levels_at $wave {det_en_d det_null_d} $at] eq {0 0} ? "" :
                    "det_null or det_en still high 1 ns into the reset"}} \
                {null_window [null_samples $wave $run 13] 1} \
                {judge $result $best 0 $reset_clocks_max}]
        }
        reset_mid_search {
            return [first_reason \
                {reset_values $wave [expr {[lindex [event_times $run rst_n] 0] + 1e-9}]} \
                {judge $result $best 1 $reset_clocks_max}]
        }
        exact {
            return [judge $result $best 0 $clocks_allowed]
        }
        near {
            return [judge $result $best 1 $clocks_allowed]
        }
        near_offset {
            return [judge $result $best 2 $clocks_allowed]
        }
        longest_search {
            return [first_reason \
                {judge $result $best 0 $reset_clocks_max} \
                {expr {$clocks == 42 ? "" : "$clocks clocks, 42 expected"}}]
        }
        dead_band {
            return [first_reason \
                {judge $result 16 31 $clocks_allowed} \
                {expr {$code == 16 ? "" : "left the dead band for code $code"}}]
        }
        short_wake {
            set enables [lmap row [null_samples $wave $run 3] {lindex $row 0}]
            return [first_reason \
                {expr {$enables eq {0 0 1} ? "" :
                    "det_en at the first three edges after the wake edge [join $enables {}], 001 expected"}} \
                {judge $result $best 0 $wake_clocks_max}]
        }
        metastable {
            return [first_reason \
                {judge $result $best 1 $clocks_allowed} \
                {expr {$code >= 2 && $code <= 29 ? "" : "code $code outside the clamp"}}]
        }
        wake_held_past_done {
            set rises [logic::rising $wave done_d [dict get $run start_time] [dict get $run end]]
            set end [expr {[dict get $run end] - 1e-9}]
            return [first_reason \
                {judge $result $best 0 $wake_clocks_max} \
                {expr {$clocks == 24 ? "" : "$clocks clocks, 24 expected"}} \
                {expr {[llength $rises] == 1 ? "" : "done rose [llength $rises] times while wake was high and after it fell"}} \
                {level_check $wave done_d $end 1 "done fell after the search"} \
                {expr {[logic::bus_at $wave $::code_bits $end] == $best ? "" : "the code moved after the search"}}]
        }
        low_mode_after_done {
            lassign [event_times $run mode_lo] rise fall
            set during [expr {[dict get $run start_time] + 6 * $clock_period}]
            return [first_reason \
                {judge $result $best 1 $clocks_allowed} \
                {level_check $wave lo_n_d [expr {$rise + 2e-9}] 0 "lo_n did not follow mode_lo after the previous search"} \
                {level_check $wave lo_n_d $during 1 "low mode kept during a search"} \
                {level_check $wave lo_n_d [expr {[dict get $result done_time] + 1e-9}] 0 "lo_n did not follow mode_lo after the search"} \
                {level_check $wave lo_n_d [expr {$fall + 2e-9}] 1 "lo_n did not return high"}]
        }
        default {
            error "no check named $name"
        }
    }
}

# Plants and their runs. A plant is the front end with its coil set so that
# its best code is best, and every deck begins with a search from a release.
# Each run is its options and the cases judged on it, as case and check.
proc plants {} {
    global large_offset moderate_offset
    set plants {}
    for {set best 2} {$best <= 29} {incr best} {
        dict set plants $best [list [list {} {every_best_code near}]]
    }
    set first {every_best_code near}
    dict set plants 17 [list \
        [list {} [concat $first {best_odd_17 exact step_schedule step_schedule reset_state reset_state
            null_from_reset null_from_reset}]] \
        {{start wake} {null_after_wake null_after_wake}} \
        {{start reset reset_at {2 3}} {null_reset_mid_window null_reset_mid_window}} \
        {{wake_width 1e-9 wake_phase 1e-9} {short_wake_1ns_at_1ns short_wake}} \
        {{wake_width 1e-9 wake_phase 7e-9} {short_wake_1ns_at_7ns short_wake}} \
        {{wake_width 1e-9 wake_phase 13e-9} {short_wake_1ns_at_13ns short_wake}} \
        {{wake_width 1e-9 wake_phase 19e-9} {short_wake_1ns_at_19ns short_wake}} \
        {{wake_width 1e-9 wake_phase 23e-9} {short_wake_1ns_at_23ns short_wake}} \
        {{wake_width 0.3e-9 wake_phase 10e-9} {short_wake_300ps_at_10ns short_wake}} \
        {{wake_width 24e-9 wake_phase 20e-9} {short_wake_24ns_at_20ns short_wake}}]
    dict set plants 16 [list \
        [list {} [concat $first {best_even_16 near}]] \
        [list [list vos $large_offset] {offset_large_positive dead_band}] \
        {{meta {11 0}} {metastable_direct_takes_0 metastable}} \
        {{meta {11 1}} {metastable_direct_takes_1 metastable}} \
        {{meta {12 0}} {metastable_swapped_takes_0 metastable}} \
        {{meta {12 1}} {metastable_swapped_takes_1 metastable}}]
    dict set plants 3 [list \
        [list {} [concat $first {best_near_low_clamp_3 near}]] \
        {{start reset} {longest_search longest_search}}]
    dict set plants 28 [list [list {} [concat $first {best_near_high_clamp_28 near}]]]
    dict set plants 10 [list [list {} [concat $first {best_10_from_far near}]]]
    dict set plants 24 [list [list {} $first] \
        [list [list vos $large_offset] {offset_large_far_best dead_band}]]
    dict set plants 6 [list [list {} $first] \
        [list [list vos [expr {-$large_offset}]] {offset_large_negative dead_band}]]
    dict set plants 22 [list [list {} $first] \
        [list [list vos $moderate_offset] {offset_moderate near_offset}] \
        {{wake_phase 19.5e-9 wake_width 25e-9} {wake_one_clock_pulse near}}]
    dict set plants 13 [list [list {} $first] \
        {{wake_hold 60} {wake_held_past_done wake_held_past_done}}]
    dict set plants 9 [list [list {} $first] \
        {{wake_phase 14.5e-9 wake_hold 27} {wake_high_then_low near}}]
    dict set plants 5 [list [list {} $first] \
        {{start reset reset_at {15 3}} {reset_mid_search reset_mid_search}}]
    dict set plants 20 [list [list {} $first] \
        {{mode_lo 1} {low_mode_after_done low_mode_after_done}}]
    return $plants
}

# Reason from a list of {time what} events, the first of them named
proc first_event {events prefix} {
    if {[llength $events] == 0} {
        return ""
    }
    lassign [lindex $events 0] at what
    format "%s %s at %.2f ns" $prefix $what [expr {$at * 1e9}]
}

# Outcome of a case, which fails when any of its checks gave a reason
proc outcome {name case best why} {
    upvar 1 $name outcomes
    if {$why ne ""} {
        dict lappend outcomes $case "best $best: $why"
    } elseif {![dict exists $outcomes $case]} {
        dict set outcomes $case {}
    }
}

proc main {} {
    global root coil_parameter tone_peak fsm_outputs roles clocks_allowed
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set links {
        cal_fsm.vvp build/rtl/cal_fsm.vvp
        front.osdi build/model/rein_tank.osdi
        hold.osdi build/model/hold_cmp.osdi
    }
    set reset_test [netlist::built $root build/rtl/tb_cal_reset.vvp]
    set source [netlist::built $root model/rein_tank.va]
    cd $folder
    foreach {link path} $links {
        set target [netlist::built $root $path]
        file delete $link
        file link -symbolic $link $target
    }
    set log [open rtl.log w]
    set started [clock milliseconds]

    # coil for each best code, from one scan of gain against code
    set nominal [model_default $source $coil_parameter]
    set values {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend values [format %.6g [expr {$nominal * pow(4.0, $k / 300.0 - 0.5)}]]
    }
    set options [dict create vdd $vdd ain $tone_peak front "" front_osdi front.osdi \
        hold_osdi hold.osdi vvp ./cal_fsm.vvp step 5n]
    netlist::write_file scan.sp [search_deck::scan_deck $options $coil_parameter $values scan.dat]
    netlist::run $folder scan.sp scan.dat
    set table [measure::read_table scan.dat]
    set gains [lrepeat [llength $values] {}]
    for {set index 0} {$index < [llength $values]} {incr index} {
        lset gains $index [measure::column $table v(gain$index)]
    }

    # one deck a plant
    set failures {}
    set outcomes [dict create]
    set searches 0
    set simulated 0
    dict for {best runs} [plants] {
        set coil [logic::balanced_value $values $gains $best]
        set plant [dict create best $best coil $coil]
        set requested {}
        foreach run $runs {
            lappend requested [lindex $run 0]
        }
        set plan [search_deck::plan $requested]
        set name [format plant_%02d $best]
        dict set options front "$coil_parameter=$coil"
        dict set options vcd $name.vcd
        netlist::write_file $name.sp [search_deck::deck $plan $options]
        set begin [clock milliseconds]
        set text [netlist::run $folder $name.sp $name.vcd]
        incr simulated [expr {[clock milliseconds] - $begin}]
        lassign [search_deck::results $plan $name.vcd $text] wave results
        incr searches [llength $plan]

        foreach run $runs entry $plan result $results {
            puts $log [format "best %2d run %2d: code %s, %s clocks, ended %s, gain %s dB, best %s dB" \
                $best [dict get $entry index] [dict get $result code] [dict get $result clocks] \
                [dict get $result ended] [dict get $result gain_db] [dict get $result best_db]]
            foreach {case kind} [lindex $run 1] {
                outcome outcomes $case $best [check $kind $plant $entry $result $wave]
            }
        }

        # protocol and unknown outputs over the whole deck, from the first clock edge
        set from [lindex [logic::rising $wave clk_d] 0]
        set to [dict get [lindex $plan end] end]
        set violations [logic::protocol $wave $roles $from $to]
        outcome outcomes protocol $best [first_event $violations "[llength $violations] violations, first"]
        set unknown [logic::unknown_times $wave $fsm_outputs $from $to]
        outcome outcomes no_unknown_output $best [first_event $unknown "first unknown output"]
    }

    # reset test in Icarus
    if {[catch {exec vvp -n $reset_test} text]} {
        error "the reset test failed to run: [lindex [split $text \n] end]"
    }
    set reset [logic::icarus_cases $text]
    if {[dict get $reset unknown] eq ""} {
        error "the reset test printed no count of unknown outputs"
    }
    foreach entry [dict get $reset cases] {
        lassign $entry case ok why
        dict set outcomes reset_$case [expr {$ok ? {} : [list $why]}]
    }

    set failed 0
    dict for {case reasons} $outcomes {
        if {[llength $reasons] > 0} {
            incr failed
            puts $log "FAIL $case: [join $reasons {; }]"
            puts stderr "rtl: FAIL $case: [lindex $reasons 0]"
        } else {
            puts $log "PASS $case"
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set message [format "%d searches in %d decks, %.1f s in ngspice, %.1f s in all" \
        $searches [dict size [plants]] [expr {$simulated / 1000.0}] $seconds]
    puts $log $message
    puts stderr "rtl: $message"
    close $log

    measure::figure failures $failed %d
    measure::figure unknown_outputs [dict get $reset unknown] %d
    measure::figure searches $searches %d
}

if {[catch main message]} {
    puts stderr "rtl: $message"
    exit 1
}
