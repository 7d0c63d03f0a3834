# Post scripts of the hold_cmp and bias block benches

# decide: every trial right unless listed in wrong as {level sign order},
# order 1 for the swap-low decision and 2 for the swap-high one
proc decide_folder {name {wrong {}} {levels {0.68 0.9 1.05 1.25 1.43}} {vdd 1.8}} {
    set folder [case_folder $name]
    set rows {}
    foreach level $levels {
        foreach difference {3 -3} sign {+ -} {
            set first [expr {$difference > 0 ? $vdd : 0.0}]
            set second [expr {$difference > 0 ? 0.0 : $vdd}]
            if {[list $level $sign 1] in $wrong} {
                set first [expr {$vdd - $first}]
            }
            if {[list $level $sign 2] in $wrong} {
                set second [expr {$vdd - $second}]
            }
            lappend rows "$level $difference $first $second $vdd"
        }
    }
    write_rows [file join $folder decide.dat] "level_v diff_mv first second vdd" $rows
    return $folder
}

test post_decide_all_right {
    equal [dict get [run_post_script decide.tcl [decide_folder decide_right]] wrong_decisions] 0
}
test post_decide_two_wrong {
    set folder [decide_folder decide_two {{0.9 + 1} {1.43 - 2}}]
    equal [dict get [run_post_script decide.tcl $folder] wrong_decisions] 2
}
test post_decide_orders_swapped {
    # both decisions of every trial reversed, as a swapped input order reads
    set wrong {}
    foreach level {0.68 0.9 1.05 1.25 1.43} {
        foreach sign {+ -} {
            lappend wrong [list $level $sign 1] [list $level $sign 2]
        }
    }
    equal [dict get [run_post_script decide.tcl [decide_folder decide_swapped $wrong]] wrong_decisions] 20
}
test post_decide_undecided {
    # an output left at half the supply is no decision either way
    set folder [decide_folder decide_undecided]
    write_rows [file join $folder decide.dat] "level_v diff_mv first second vdd" \
        {"0.68 3 0.9 0 1.8" "0.68 -3 0 1.8 1.8" "0.9 3 1.8 0 1.8" "0.9 -3 0 1.8 1.8"
         "1.05 3 1.8 0 1.8" "1.05 -3 0 1.8 1.8" "1.25 3 1.8 0 1.8" "1.25 -3 0 1.8 1.8"
         "1.43 3 1.8 0 1.8" "1.43 -3 0 1.8 1.8"}
    equal [dict get [run_post_script decide.tcl $folder] wrong_decisions] 1
}
test post_decide_missing_sign {
    set folder [decide_folder decide_missing_sign]
    set handle [open [file join $folder decide.dat] r]
    set lines [lrange [split [string trim [read $handle]] "\n"] 0 end-1]
    close $handle
    write_rows [file join $folder decide.dat] [lindex $lines 0] [lrange $lines 1 end]
    fails {run_post_script decide.tcl $folder} "*lacks level 1.43, sign -*"
}
test post_decide_too_few_levels {
    fails {run_post_script decide.tcl [decide_folder decide_four {} {0.68 0.9 1.05 1.25}]} "*4 levels*"
}
test post_decide_garbled {
    set folder [decide_folder decide_garbled]
    write_rows [file join $folder decide.dat] "level_v diff_mv first second vdd" {"0.68 3 high 0 1.8"}
    fails {run_post_script decide.tcl $folder} "*not a number*"
}
test post_decide_no_file {
    fails {run_post_script decide.tcl [case_folder decide_none]} "*no file*"
}

# mirror: linear replicas, each output placed where its replica reads at the
# given current ratio; the cascode replica falls with scale
proc mirror_folder {name ratios} {
    set folder [case_folder $name]
    lassign $ratios cg sink det cas
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set scale [expr {0.5 + $k * 0.005}]
        lappend rows [format "%.4f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f" $scale \
            [expr {0.6 + 0.4 * $scale}] [expr {0.6 + 0.4 * $cg}] \
            [expr {0.5 + 0.2 * $scale}] [expr {0.5 + 0.2 * $sink}] \
            [expr {0.4 + 0.3 * $scale}] [expr {0.4 + 0.3 * $det}] \
            [expr {1.8 - 0.02 * $scale}] [expr {1.8 - 0.02 * $cas}]]
    }
    write_rows [file join $folder mirror.dat] \
        "v-sweep v(ref_cg) v(vb_cg) v(ref_sink) v(vb_sink) v(ref_det) v(vb_det) v(ref_cas) v(vb_cas)" $rows
    return $folder
}

test post_mirror_known {
    set figures [run_post_script mirror.tcl [mirror_folder mirror_known {1.2 0.9 1.0 1.05}]]
    near [dict get $figures cg_current] 1.2 1e-3
    near [dict get $figures sink_current] 0.9 1e-3
    near [dict get $figures det_current] 1.0 1e-3
    near [dict get $figures cas_current] 1.05 1e-3
    near [dict get $figures current_error_pct] 20.0 0.1
}
test post_mirror_worst_last {
    set figures [run_post_script mirror.tcl [mirror_folder mirror_last {1.02 0.97 1.01 0.75}]]
    near [dict get $figures cas_current] 0.75 1e-3
    near [dict get $figures current_error_pct] 25.0 0.1
}
test post_mirror_worst_first {
    near [dict get [run_post_script mirror.tcl [mirror_folder mirror_first {0.6 0.97 1.01 1.1}]] current_error_pct] 40.0 0.1
}
test post_mirror_outside {
    fails {run_post_script mirror.tcl [mirror_folder mirror_outside {1.0 1.0 1.7 1.0}]} "*outside the sampled range*"
}
test post_mirror_output_moves {
    set folder [mirror_folder mirror_moves {1.0 1.0 1.0 1.0}]
    set handle [open [file join $folder mirror.dat] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set last [lindex $lines end]
    lset last 2 0.7
    write_rows [file join $folder mirror.dat] [lindex $lines 0] [concat [lrange $lines 1 end-1] [list [join $last " "]]]
    fails {run_post_script mirror.tcl $folder} "*vb_cg moves*"
}
test post_mirror_no_file {
    fails {run_post_script mirror.tcl [case_folder mirror_none]} "*no file*"
}
