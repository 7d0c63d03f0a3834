# Cases for bench/lib/curves.tcl and the compression post script, after the post cases whose folders they use

source [file join $root bench lib curves.tcl]
set curve_cases [file join $cases curves]

proc case_text {name} {
    global curve_cases
    set handle [open [file join $curve_cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Printed figures: names that end alike must not be taken for each other
test curves_figure_known {
    set text [case_text calib_good.log]
    equal [curves::printed_figure $text cal_code] 14
    equal [curves::printed_figure $text best_code] 13
    near [curves::printed_figure $text cal_err_db] 0.0412 1e-9
}
test curves_figure_missing {
    fails {curves::printed_figure [case_text calib_failed.log] cal_code} "*no line 'cal_code*"
}
test curves_figure_garbled {
    fails {curves::printed_figure [case_text calib_garbled.log] cal_code} "*not a number*"
}
test curves_figure_repeated {
    fails {curves::printed_figure [case_text calib_repeated.log] cal_code} "*printed 2 times*"
}

# Largest value, in both orders and inside a band
test curves_largest_first {
    equal [curves::largest {1 2 3 4} {9 5 3 1}] {9 1}
}
test curves_largest_last {
    equal [curves::largest {1 2 3 4} {1 3 5 9}] {9 4}
}
test curves_largest_in_band {
    equal [curves::largest {2.3 2.405 2.44 2.48 2.6} {-2 -12 -9 -10 -1} 2.405 2.48] {-9 2.44}
}
test curves_largest_empty_band {
    fails {curves::largest {2.3 2.6} {-2 -1} 2.405 2.48} "*no point*"
}
test curves_largest_unmatched {
    fails {curves::largest {1 2 3} {1 2}} "*abscissae*"
}

# Wide sweep: gains 10, 20 and 5 high and 1, 2 and 1 low; a 50 ohm port
# high and 300 ohm low; NF of 3.01 dB at 2.45 GHz, 0 dB elsewhere
proc wide_case {noise} {
    global curve_cases
    curves::wide_rows [measure::read_table [file join $curve_cases wide_high.dat]] \
        [measure::read_table [file join $curve_cases wide_low.dat]] \
        [measure::read_table [file join $curve_cases $noise]] 100.0 100.0
}
test curves_wide_known {
    set rows [wide_case noise_high.dat]
    equal [llength $rows] 3
    set expected {
        {2.2 20.0 0.0 -9.5424 -6.0206 0.0}
        {2.45 26.0206 6.0206 -9.5424 -6.0206 3.0103}
        {2.7 13.9794 0.0 -9.5424 -6.0206 0.0}
    }
    foreach row $rows want $expected {
        foreach value $row target $want {
            near $value $target 1e-3
        }
    }
}
test curves_wide_other_grid {
    fails {wide_case noise_shifted.dat} "*one frequency grid*"
}
test curves_wide_no_noise_column {
    fails {wide_case noise_renamed.dat} "*no column 'inoise_spectrum'*"
}

# Code from the bits, b0 first: 1, 16, 22, 9 and 31
test curves_code_trace {
    set bits {
        {1.8 0.0 0.0 1.8 1.8}
        {0.0 0.0 1.8 0.0 1.8}
        {0.0 0.0 1.8 0.0 1.8}
        {0.0 0.0 0.0 1.8 1.8}
        {0.0 1.8 1.8 0.0 1.8}
    }
    equal [curves::code_trace $bits 0.9] {1 16 22 9 31}
}
test curves_code_threshold {
    equal [curves::code_trace {{0.89 0.91} {0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}} 0.9] {0 1}
}
test curves_code_ragged {
    fails {curves::code_trace {{0 1} {0} {0 0} {0 0} {0 0}} 0.9} "*differ in length*"
}

# Steady codes: a 0.2 ns glitch to 30 on the way from 16 to 14 is taken
# out, a 2 ns stay at 9 is kept
test curves_steady_glitch {
    set times {0 1e-9 2e-9 2.1e-9 2.3e-9 3e-9 4e-9}
    equal [curves::steady_codes $times {16 16 16 30 14 14 14} 1e-9] {16 16 16 16 14 14 14}
}
test curves_steady_short_stay {
    set times {0 1e-9 2e-9 4e-9 8e-9}
    equal [curves::steady_codes $times {16 16 9 12 12} 1e-9] {16 16 9 12 12}
    equal [curves::steady_codes $times {16 16 9 12 12} 3e-9] {16 16 16 12 12}
}
test curves_steady_unmatched {
    fails {curves::steady_codes {0 1e-9} {3} 1e-9} "*matched*"
}

# End of the search: done high before the release is not the end
test curves_search_end {
    set times {0 100e-9 200e-9 300e-9 400e-9 500e-9 600e-9}
    set rst_n {0 0 0 1.8 1.8 1.8 1.8}
    set done {1.8 1.8 0 0 0 1.8 1.8}
    near [curves::search_end $times $rst_n $done 0.9 25e-9] 475e-9 1e-12
}
test curves_search_never_done {
    set times {0 100e-9 200e-9 300e-9}
    near [curves::search_end $times {0 0 1.8 1.8} {0 0 0 0} 0.9 25e-9] 300e-9 1e-12
}
test curves_search_no_release {
    fails {curves::search_end {0 1e-9} {0 0} {0 1.8} 0.9 25e-9} "*never released*"
}

# Compression sweep: 0.1 V peak at -30 dBm and 0.2 V at -20 dBm, given in
# either order
proc tone_table {name pins peak} {
    global post_folder
    set path [file join $post_folder $name.dat]
    set rows {}
    for {set k 0} {$k <= 4000} {incr k 4} {
        set t [expr {$k * 2e-12}]
        set pin [lindex $pins [expr {$k < 2000 ? 0 : [llength $pins] - 1}]]
        lappend rows "$t [expr {$peak * sin(2 * 3.141592653589793 * 2.44e9 * $t)}] $pin"
    }
    write_rows $path "time vout pin_dbm" $rows
    measure::read_table $path
}
test curves_sweep_rising {
    set points [curves::sweep_points [list [tone_table low -30 0.1] [tone_table high -20 0.2]] 2.44e9 2e-9 6.098e-9]
    equal [llength $points] 2
    equal [lindex $points 0 0] -30
    near [lindex $points 0 1] 0.1 1e-3
    near [lindex $points 1 1] 0.2 1e-3
}
test curves_sweep_falling {
    set points [curves::sweep_points [list [tone_table high -20 0.2] [tone_table low -30 0.1]] 2.44e9 2e-9 6.098e-9]
    equal [lindex $points 0 0] -30
    near [lindex $points 0 1] 0.1 1e-3
    equal [lindex $points 1 0] -20
}
test curves_sweep_two_powers {
    fails {curves::sweep_points [list [tone_table mixed {-30 -28} 0.1]] 2.44e9 2e-9 6.098e-9} "*2 input powers*"
}
test curves_sweep_repeated_power {
    fails {curves::sweep_points [list [tone_table first -30 0.1] [tone_table second -30 0.1]] 2.44e9 2e-9 6.098e-9} \
        "*two power steps*"
}

# Compression post on the low-mode case of the post tests: P1dB at -18 dBm,
# 10 dB from input to output until -20 dBm
proc compression_figures {folder} {
    global root
    set output [exec tclsh [file join $root bench plots compression.tcl] $folder 2>@1]
    set figures {}
    foreach name {best_code p1db_dbm out_p1db_dbv} {
        dict set figures $name [curves::printed_figure $output $name]
    }
    return $figures
}
test compression_known {
    set folder [lowmode_folder compression_known 12 12]
    set figures [compression_figures $folder]
    equal [dict get $figures best_code] 12
    near [dict get $figures p1db_dbm] -18.0 0.05
    near [dict get $figures out_p1db_dbv] -9.0 0.05
    set table [measure::read_table [file join $folder compression.dat]]
    foreach row {{-31 -21 -21} {-16 -8 -6}} index {0 end} {
        foreach name {pin_dbm vout_dbv linear_dbv} target $row {
            near [lindex [measure::column $table $name] $index] $target 0.02
        }
    }
}
test compression_wrong_code {
    fails {compression_figures [lowmode_folder compression_wrong 12 13]} "*run at code 13*"
}
test compression_no_sweep {
    set folder [lowmode_folder compression_empty 12 12]
    foreach file [glob -directory $folder p1db_*.dat] {
        file delete $file
    }
    fails {compression_figures $folder} "*left 0 files*"
}
