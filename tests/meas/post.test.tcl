# Cases for the post scripts, on run folders written here with known answers

set post_folder [file join $root build tests post]
file delete -force $post_folder
file mkdir $post_folder

proc case_folder {name} {
    global post_folder
    set folder [file join $post_folder $name]
    file mkdir $folder
    return $folder
}

proc write_rows {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# Runs a post script on a folder and returns its figures as a dict
proc run_post_script {script folder} {
    global root
    set output [exec tclsh [file join $root bench post $script] $folder 2>@1]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Gain peaking at one code, 20 dB there and 1 dB less per code away
proc peak_gain {code best} {
    expr {pow(10, (20.0 - abs($code - $best)) / 20.0)}
}

# S11: the best code's port is 50 ohm (-9.54 dB), every other code's is
# matched, so a wrong pick of the code reads far lower
proc s11_folder {name best} {
    set folder [case_folder $name]
    foreach mode {high low} {
        for {set code 0} {$code < 32} {incr code} {
            set current [expr {$code == $best ? 0.02 : 0.0101}]
            set gain [peak_gain $code $best]
            set rows {}
            foreach f {2.405e9 2.44e9 2.48e9} {
                lappend rows "$f 1.0 0.0 $current 0.0 $gain 0.0"
            }
            write_rows [file join $folder s11_${mode}_$code.dat] \
                "frequency vport vport iport iport gain gain" $rows
        }
    }
    return $folder
}
test post_s11_best_code_low {
    set figures [run_post_script s11.tcl [s11_folder s11_low_code 3]]
    equal [dict get $figures best_code] 3
    near [dict get $figures s11_high_db] -9.542 0.01
    near [dict get $figures s11_low_db] -9.542 0.01
}
test post_s11_best_code_high {
    set figures [run_post_script s11.tcl [s11_folder s11_high_code 28]]
    equal [dict get $figures best_code] 28
    near [dict get $figures s11_high_db] -9.542 0.01
}
test post_s11_missing_code {
    set folder [s11_folder s11_missing 10]
    file delete [file join $folder s11_high_17.dat]
    fails {run_post_script s11.tcl $folder} "*no file*"
}

# Noise: the best code has twice the source's noise (3.01 dB), the others
# the source's alone
proc noise_folder {name best} {
    set folder [case_folder $name]
    set source [expr {sqrt(4 * 1.380649e-23 * 290 * 100.0)}]
    for {set code 0} {$code < 32} {incr code} {
        set inoise [expr {$code == $best ? sqrt(2.0) * $source : $source}]
        set gain [peak_gain $code $best]
        set rows {}
        foreach f {2.43e9 2.44e9 2.45e9} {
            lappend rows "$f $inoise 1e-9 $gain 0.0"
        }
        write_rows [file join $folder noise_$code.dat] \
            "frequency inoise_spectrum onoise_spectrum gain gain" $rows
    }
    return $folder
}
test post_noise_known {
    set figures [run_post_script noise.tcl [noise_folder noise_known 9]]
    equal [dict get $figures best_code] 9
    near [dict get $figures nf_db] 3.0103 1e-3
}
test post_noise_garbled {
    set folder [noise_folder noise_garbled 9]
    write_rows [file join $folder noise_9.dat] "frequency inoise_spectrum onoise_spectrum gain gain" \
        {"2.43e9 1e-9 1e-9 10 0" "2.44e9 nan 1e-9 10 0" "2.45e9 1e-9 1e-9 10 0"}
    fails {run_post_script noise.tcl $folder} "*not a number*"
}

# Stability: the worst mu lies in one of the four files of a kind, at 1 GHz
# or at 15 GHz, outside the locked row's band
proc stab_folder {name unstable {where 1e9}} {
    set folder [case_folder $name]
    foreach prefix {stab cm} {
        foreach mode {high low} {
            foreach code {0 31} {
                set rows {}
                foreach f {0.01e9 0.1e9 1e9 10e9 15e9 20e9} {
                    if {"${prefix}_${mode}_$code" eq $unstable && $f == $where} {
                        lappend rows "$f 100 0 100 0 0 0 -300 0"
                    } else {
                        lappend rows "$f 50 0 50 0 50 0 50 0"
                    }
                }
                write_rows [file join $folder ${prefix}_${mode}_$code.dat] \
                    "frequency v1a v1a v2a v2a v1b v1b v2b v2b" $rows
            }
        }
    }
    return $folder
}
test post_stab_worst_in_low_31 {
    set figures [run_post_script stab.tcl [stab_folder stab_low_31 stab_low_31]]
    near [dict get $figures mu_min] 0.5 1e-3
    near [dict get $figures mu_cm_min] 1.0 1e-3
}
test post_stab_worst_in_high_0 {
    near [dict get [run_post_script stab.tcl [stab_folder stab_high_0 stab_high_0]] mu_min] 0.5 1e-3
}
test post_stab_all_passive {
    set figures [run_post_script stab.tcl [stab_folder stab_passive none]]
    near [dict get $figures mu_min] 1.0 1e-3
    near [dict get $figures mu_wide_min] 1.0 1e-3
    near [dict get $figures mu_cm_min] 1.0 1e-3
}
test post_stab_outside_row_band {
    set figures [run_post_script stab.tcl [stab_folder stab_wide stab_high_31 15e9]]
    near [dict get $figures mu_min] 1.0 1e-3
    near [dict get $figures mu_wide_min] 0.5 1e-3
}
test post_stab_common_mode {
    # unilateral, so mu is 1/|S22|; against 25 ohm S22 is -325/-275
    set figures [run_post_script stab.tcl [stab_folder stab_cm cm_low_0]]
    near [dict get $figures mu_min] 1.0 1e-3
    near [dict get $figures mu_cm_min] [expr {275.0 / 325.0}] 1e-3
}
test post_stab_short_span {
    set folder [stab_folder stab_short none]
    write_rows [file join $folder stab_high_0.dat] "frequency v1a v1a v2a v2a v1b v1b v2b v2b" \
        {"0.1e9 50 0 50 0 50 0 50 0" "5e9 50 0 50 0 50 0 50 0"}
    fails {run_post_script stab.tcl $folder} "*does not span*"
}
test post_stab_missing_common_mode {
    set folder [stab_folder stab_no_cm none]
    file delete [file join $folder cm_low_31.dat]
    fails {run_post_script stab.tcl $folder} "*no file*"
}

# Power: 3.5 mA from 1.8 V is 6.3 mW; a settling spike before 40 ns is ignored
test post_power_known {
    set folder [case_folder power_known]
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend rows "$t [expr {$k < 20 ? 0.05 : 3.5e-3}]"
    }
    write_rows [file join $folder power.dat] "time supply" $rows
    set env(SIGNOFF_VDD) 1.8
    set figures [run_post_script power.tcl $folder]
    unset env(SIGNOFF_VDD)
    near [dict get $figures power_mw] 6.3 1e-6
}
test post_power_no_supply {
    set folder [case_folder power_no_vdd]
    write_rows [file join $folder power.dat] "time supply" {"0 1e-3" "1e-7 1e-3"}
    fails {run_post_script power.tcl $folder} "*SIGNOFF_VDD*"
}

# Low mode: 14 dB step at the best code; compression sweep of the case in
# measure.test.tcl, so P1dB is -18 dBm
proc lowmode_folder {name best sweep_code} {
    set folder [case_folder $name]
    for {set code 0} {$code < 32} {incr code} {
        set high [peak_gain $code $best]
        set low [expr {$code == $best ? $high / pow(10, 14 / 20.0) : $high / 2.0}]
        set rows {}
        foreach f {2.43e9 2.44e9 2.45e9} {
            lappend rows "$f $high 0.0 $low 0.0"
        }
        write_rows [file join $folder gains_$code.dat] "frequency gain gain gain_low gain_low" $rows
    }
    set step 0
    foreach pin {-31 -28 -25 -22 -19 -16} {
        set gain [expr {$pin <= -20 ? 10.0 : 10.0 - 0.5 * ($pin + 20)}]
        set peak [expr {pow(10, ($pin + $gain) / 20.0)}]
        set rows {}
        for {set k 0} {$k <= 5500} {incr k 5} {
            set t [expr {$k * 2e-12}]
            lappend rows "$t [expr {$peak * sin(2 * 3.141592653589793 * 2.44e9 * $t)}] $pin $sweep_code"
        }
        write_rows [file join $folder p1db_$step.dat] "time vout pin_dbm code" $rows
        incr step
    }
    return $folder
}
test post_lowmode_known {
    set figures [run_post_script lowmode.tcl [lowmode_folder lowmode_known 12 12]]
    equal [dict get $figures best_code] 12
    near [dict get $figures step_db] 14.0 1e-6
    near [dict get $figures p1db_dbm] -18.0 0.05
}
test post_lowmode_sweep_at_wrong_code {
    fails {run_post_script lowmode.tcl [lowmode_folder lowmode_wrong 12 13]} "*run at code 13*"
}

# Offset: a comparator that decides 1 above the trip level, bisected from
# +-40 mV at three levels, and its last bracket run again; settling runs at
# seven levels with every switch
# at 0.5 ns but one at 1.2 ns. The holds step at 10 and 35 ns, and the
# inputs leave their shorted level when the crossed switches close at 74 ns.
proc settle_file {path slow_node {crossed_at 74e-9}} {
    set nodes {v(xdut.hold1) v(xdut.hold2) v(xdut.in_p) v(xdut.in_n) v(xdut.crossed)}
    set starts [list 10e-9 35e-9 $crossed_at $crossed_at]
    set moves {0.01 0.01 -0.005 0.005}
    set rows {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 20e-12}]
        set row $t
        foreach node [lrange $nodes 0 3] start $starts move $moves {
            set tau [expr {$node eq $slow_node ? 1.2e-9 : 0.5e-9}]
            set value 1.05
            if {$start ne "" && $t > $start} {
                set value [expr {$value + $move * (1 - exp(-($t - $start) / $tau))}]
            }
            lappend row $value
        }
        lappend row [expr {$crossed_at ne "" && $t >= $crossed_at ? 1.62 : 0.0}]
        lappend rows $row
    }
    write_rows $path "time [join $nodes { }]" $rows
}
proc bisection_file {path trip trials} {
    set low -40.0
    set high 40.0
    set rows {}
    for {set k 0} {$k < $trials} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set decision [expr {$middle > $trip ? 1 : 0}]
        lappend rows "$middle $decision"
        if {$decision} {
            set high $middle
        } else {
            set low $middle
        }
    }
    write_rows $path "level_mv decision" $rows
}
proc offset_folder {name trips trials {slow_index 0} {bracket {0 1}}} {
    set folder [case_folder $name]
    foreach index {0 1 2} trip $trips {
        bisection_file [file join $folder offset_$index.dat] $trip $trials
    }
    set trip [lindex $trips end]
    set rows [list "[expr {$trip - 0.3}] [lindex $bracket 0]" "[expr {$trip + 0.3}] [lindex $bracket 1]"]
    write_rows [file join $folder bracket.dat] "level_mv decision" $rows
    for {set index 0} {$index < 7} {incr index} {
        settle_file [file join $folder settle_$index.dat] [expr {$index == $slow_index ? "v(xdut.in_n)" : "none"}]
    }
    return $folder
}
test post_offset_worst_in_middle {
    set figures [run_post_script offset.tcl [offset_folder offset_middle {3.0 -7.3 1.0} 7]]
    near [dict get $figures offset_mv] -7.3 0.32
    near [dict get $figures offset_low_mv] 3.0 0.32
    near [dict get $figures offset_high_mv] 1.0 0.32
}
test post_offset_worst_high_positive {
    near [dict get [run_post_script offset.tcl [offset_folder offset_high {-2.0 1.0 6.5} 7]] offset_mv] 6.5 0.32
}
test post_offset_worst_low_negative {
    near [dict get [run_post_script offset.tcl [offset_folder offset_low {-6.5 2.0 1.0} 7]] offset_mv] -6.5 0.32
}
test post_offset_short_bisection {
    fails {run_post_script offset.tcl [offset_folder offset_short {3.0 3.0 3.0} 5]} "*7 expected*"
}
test post_offset_missing {
    fails {run_post_script offset.tcl [case_folder offset_missing]} "*no file*"
}
test post_offset_missing_level {
    set folder [offset_folder offset_missing_level {1.0 2.0 3.0} 7]
    file delete [file join $folder offset_2.dat]
    fails {run_post_script offset.tcl $folder} "*no file*"
}
test post_offset_bracket_apart {
    equal [dict get [run_post_script offset.tcl [offset_folder bracket_apart {1.0 2.0 -3.0} 7]] offset_bracket_ok] 1
}
test post_offset_bracket_both_high {
    set figures [run_post_script offset.tcl [offset_folder bracket_high {1.0 2.0 -3.0} 7 0 {1 1}]]
    equal [dict get $figures offset_bracket_ok] 0
}
test post_offset_bracket_turned_round {
    set figures [run_post_script offset.tcl [offset_folder bracket_round {1.0 2.0 -3.0} 7 0 {1 0}]]
    equal [dict get $figures offset_bracket_ok] 0
}
test post_offset_bracket_missing {
    set folder [offset_folder bracket_missing {1.0 2.0 3.0} 7]
    file delete [file join $folder bracket.dat]
    fails {run_post_script offset.tcl $folder} "*no file*"
}
test post_offset_bracket_one_trial {
    set folder [offset_folder bracket_one {1.0 2.0 3.0} 7]
    write_rows [file join $folder bracket.dat] "level_mv decision" {"2.7 0"}
    fails {run_post_script offset.tcl $folder} "*2 expected*"
}
test post_offset_bracket_garbled {
    set folder [offset_folder bracket_garbled {1.0 2.0 3.0} 7]
    write_rows [file join $folder bracket.dat] "level_mv decision" {"2.7 0" "3.3 yes"}
    fails {run_post_script offset.tcl $folder} "*not a number*"
}
test post_settle_slowest_low_end {
    near [dict get [run_post_script offset.tcl [offset_folder settle_low {0.0 0.0 0.0} 7 0]] settle_tau_ns] 1.2 0.03
}
test post_settle_slowest_high_end {
    near [dict get [run_post_script offset.tcl [offset_folder settle_high {0.0 0.0 0.0} 7 6]] settle_tau_ns] 1.2 0.03
}
test post_settle_slowest_hold {
    set folder [offset_folder settle_hold {0.0 0.0 0.0} 7]
    settle_file [file join $folder settle_3.dat] v(xdut.hold2)
    near [dict get [run_post_script offset.tcl $folder] settle_tau_ns] 1.2 0.03
}
test post_settle_crossed_never_closes {
    set folder [offset_folder settle_never_crossed {0.0 0.0 0.0} 7]
    settle_file [file join $folder settle_2.dat] none ""
    fails {run_post_script offset.tcl $folder} "*never close*"
}
test post_settle_left_out_in_a_sample {
    set folder [offset_folder settle_sample {2.0 -3.0 1.0} 7]
    foreach file [glob -directory $folder settle_*.dat] {
        file delete $file
    }
    write_rows [file join $folder settle_skipped.txt] "settling runs left out in a mismatch sample" {}
    set figures [run_post_script offset.tcl $folder]
    near [dict get $figures offset_mv] -3.0 0.32
    if {[dict exists $figures settle_tau_ns]} {
        error "a sample printed settle_tau_ns"
    }
}
test post_settle_left_out_and_present {
    set folder [offset_folder settle_both {0.0 0.0 0.0} 7]
    write_rows [file join $folder settle_skipped.txt] "settling runs left out in a mismatch sample" {}
    fails {run_post_script offset.tcl $folder} "*both left out and present*"
}
test post_settle_missing_run {
    set folder [offset_folder settle_missing {0.0 0.0 0.0} 7]
    file delete [file join $folder settle_6.dat]
    fails {run_post_script offset.tcl $folder} "*no file*"
}
