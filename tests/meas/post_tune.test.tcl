# Tune post script: a tank of 10 nH with 300 fF plus 7.6 fF a code and Q of 6

proc tank_f0 {code} {
    expr {1.0 / (2 * 3.141592653589793 * sqrt(10e-9 * (300e-15 + $code * 7.6e-15)))}
}

proc tune_folder {name} {
    set folder [case_folder $name]
    for {set code 0} {$code < 32} {incr code} {
        set f0 [tank_f0 $code]
        set rows {}
        for {set k 0} {$k <= 180} {incr k} {
            set f [expr {1.6e9 + $k * 10e6}]
            set detune [expr {6.0 * ($f / $f0 - $f0 / $f)}]
            lappend rows "$f [expr {10.0 / sqrt(1.0 + $detune ** 2)}] 0.0"
        }
        write_rows [file join $folder tune_$code.dat] "frequency gain gain" $rows
    }
    return $folder
}

test post_tune_known {
    set figures [run_post_script tune.tcl [tune_folder tune_known]]

    # f0 is 2.44 GHz at 16.5 codes, and code 17 is a little nearer in gain
    equal [dict get $figures best_code] 17
    near [dict get $figures gain_2405_db] [expr {20.0 - 10 * log10(1 + (6.0 * (2.405e9 / [tank_f0 17] - [tank_f0 17] / 2.405e9)) ** 2)}] 0.01
    near [dict get $figures gain_2480_db] [expr {20.0 - 10 * log10(1 + (6.0 * (2.480e9 / [tank_f0 17] - [tank_f0 17] / 2.480e9)) ** 2)}] 0.01
    near [dict get $figures f0_00_ghz] [expr {[tank_f0 0] / 1e9}] 2e-3
    near [dict get $figures f0_04_ghz] [expr {[tank_f0 4] / 1e9}] 2e-3
    near [dict get $figures f0_27_ghz] [expr {[tank_f0 27] / 1e9}] 2e-3
    near [dict get $figures f0_31_ghz] [expr {[tank_f0 31] / 1e9}] 2e-3
    near [dict get $figures c_ratio] [expr {(300 + 27 * 7.6) / (300 + 4 * 7.6)}] 3e-3
}
test post_tune_peak_at_edge {
    set folder [tune_folder tune_edge]
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend rows "[expr {1.6e9 + $k * 10e6}] [expr {1.0 + $k}] 0.0"
    }
    write_rows [file join $folder tune_27.dat] "frequency gain gain" $rows
    fails {run_post_script tune.tcl $folder} "*edge of the sweep*"
}
test post_tune_missing_code {
    set folder [tune_folder tune_missing]
    file delete [file join $folder tune_4.dat]
    fails {run_post_script tune.tcl $folder} "*no file*"
}
