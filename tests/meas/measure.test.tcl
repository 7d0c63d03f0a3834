# Cases for bench/lib/measure.tcl

# Table reading
test table_complex_and_real {
    set table [measure::read_table [file join $cases table good.dat]]
    equal [dict get $table names] {frequency v(b) code}
    equal [dict get $table complex v(b)] 1
    equal [dict get $table complex code] 0
    near [lindex [measure::column $table v(b)] 1 1] -0.45047724 1e-9
}
test table_missing_file {
    fails {measure::read_table [file join $cases table absent.dat]} "*no file*"
}
test table_garbled_field {
    fails {measure::read_table [file join $cases table garbled.dat]} "*not a number*"
}
test table_ragged_row {
    fails {measure::read_table [file join $cases table ragged.dat]} "*fields*"
}
test table_header_only {
    fails {measure::read_table [file join $cases table header_only.dat]} "*no data rows*"
}
test table_missing_column {
    set table [measure::read_table [file join $cases table good.dat]]
    fails {measure::column $table iport} "*no column*"
}
test table_real_taken_as_complex {
    set table [measure::read_table [file join $cases table good.dat]]
    fails {measure::complex_column $table code} "*is real*"
}

# Reflection: 50 ohm against 100 ohm is -1/3, 200 ohm is +1/3
test s11_sign_low_impedance {
    set gamma [measure::s11 {1.0 0.0} {0.02 0.0} 100.0]
    near [lindex $gamma 0] -0.333333 1e-5
    near [lindex $gamma 1] 0.0 1e-12
}
test s11_sign_high_impedance {
    set gamma [measure::s11 {1.0 0.0} {0.005 0.0} 100.0]
    near [lindex $gamma 0] 0.333333 1e-5
}
test s11_reference_impedance {
    # 50 ohm port against 50 ohm is matched; against 100 ohm it is not
    near [measure::cabs [measure::s11 {1.0 0.0} {0.02 0.0} 50.0]] 0.0 1e-12
}
test s11_reactive {
    # 100 + j100 against 100: |S11| = 1/sqrt(5)
    set current [measure::cdiv {1.0 0.0} {100.0 100.0}]
    near [measure::cabs [measure::s11 {1.0 0.0} $current 100.0]] [expr {1.0 / sqrt(5.0)}] 1e-9
}
test s11_worst_first {
    set table [measure::read_table [file join $cases s11_worst_first s11_high.dat]]
    lassign [measure::s11_worst_db $table vport iport 100.0] worst frequency
    near $worst -9.5424 1e-3
    near $frequency 2.405e9 1
}
test s11_worst_last {
    set table [measure::read_table [file join $cases s11_worst_last s11_high.dat]]
    lassign [measure::s11_worst_db $table vport iport 100.0] worst frequency
    near $worst -9.5424 1e-3
    near $frequency 2.480e9 1
}

# Interpolation and gain
test interpolate_inside {
    near [measure::interpolate {1 2 3} {10 20 40} 2.5] 30.0 1e-12
}
test interpolate_falling_axis {
    near [measure::interpolate {3 2 1} {40 20 10} 2.5] 30.0 1e-12
}
test interpolate_outside {
    fails {measure::interpolate {1 2 3} {10 20 40} 3.5} "*outside*"
}
test gain_db_at_interpolates_in_db {
    set table [measure::read_table [file join $cases table good.dat]]
    set expected [expr {20 * log10(hypot(0.91016984, -0.28593829))}]
    near [measure::gain_db_at $table v(b) 1.0e9] $expected 1e-6
}

# Best code: the largest gain, in either order, ties to the lower code
test best_code_rising {
    equal [lindex [measure::best_code {0 1 2} {10.0 12.0 11.0}] 0] 1
}
test best_code_order_swapped {
    equal [lindex [measure::best_code {2 1 0} {11.0 12.0 10.0}] 0] 1
}
test best_code_negative_gains {
    equal [lindex [measure::best_code {0 1} {-3.0 -1.0}] 0] 1
}
test best_code_tie {
    equal [lindex [measure::best_code {5 3} {12.0 12.0}] 0] 3
}
test best_code_empty {
    fails {measure::best_code {} {}} "*non-empty*"
}

# Noise figure: twice the source's noise is 3.01 dB, the source alone 0 dB
test nf_source_alone {
    set inoise [expr {sqrt(4 * 1.380649e-23 * 290 * 100.0)}]
    near [measure::nf_db $inoise 100.0] 0.0 1e-9
}
test nf_doubled_noise_power {
    set inoise [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 100.0)}]
    near [measure::nf_db $inoise 100.0] 3.0103 1e-4
}
test nf_resistance_scales {
    # the same density over a 50 ohm source reads 3 dB higher
    set inoise [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 100.0)}]
    near [measure::nf_db $inoise 50.0] 6.0206 1e-4
}
test nf_zero_density {
    fails {measure::nf_db 0.0 100.0} "*positive*"
}

# Two-ports: a shunt 50 ohm resistor against 50 ohm has S11 = -1/3, S21 = 2/3
test s_from_z_shunt {
    set s [measure::s_from_z {{50 0} {50 0} {50 0} {50 0}} 50.0]
    near [lindex $s 0 0] -0.333333 1e-5
    near [lindex $s 2 0] 0.666667 1e-5
    near [lindex $s 1 0] 0.666667 1e-5
}
test mu_unilateral_stable {
    # S12 = 0 gives mu = 1 / |S22|
    near [measure::mu {{0.2 0} {0 0} {3 0} {0.5 0}}] 2.0 1e-9
}
test mu_unilateral_unstable {
    near [measure::mu {{0.2 0} {0 0} {3 0} {2.0 0}}] 0.5 1e-9
}
test mu_passive_shunt {
    set s [measure::s_from_z {{50 0} {50 0} {50 0} {50 0}} 100.0]
    near [measure::mu $s] 1.0 1e-9
}
test mu_min_worst_last {
    set table [measure::read_table [file join $cases table stab_two_rows.dat]]
    lassign [measure::mu_min $table 100.0] value frequency
    near $value 0.5 1e-9
    near $frequency 2.0e9 1
}
test mu_min_worst_first {
    set table [measure::read_table [file join $cases table stab_two_rows_swapped.dat]]
    lassign [measure::mu_min $table 100.0] value frequency
    near $value 0.5 1e-9
    near $frequency 1.0e9 1
}
test mu_min_band_skips_worst {
    set table [measure::read_table [file join $cases table stab_two_rows.dat]]
    lassign [measure::mu_min $table 100.0 0.5e9 1.5e9] value frequency
    near $value 1.0 1e-9
    near $frequency 1.0e9 1
}
test mu_min_band_keeps_worst {
    set table [measure::read_table [file join $cases table stab_two_rows_swapped.dat]]
    lassign [measure::mu_min $table 100.0 0.5e9 1.5e9] value frequency
    near $value 0.5 1e-9
}
test mu_min_empty_band {
    set table [measure::read_table [file join $cases table stab_two_rows.dat]]
    fails {measure::mu_min $table 100.0 3e9 4e9} "*no stability row*"
}

# Compression: flat 10 dB, then 0.5 dB less per dB above -20 dBm, so the
# input P1dB is -18 dBm
proc compressed_sweep {pins} {
    set vouts {}
    foreach pin $pins {
        set gain [expr {$pin <= -20 ? 10.0 : 10.0 - 0.5 * ($pin + 20)}]
        lappend vouts [expr {pow(10, ($pin + $gain) / 20.0)}]
    }
    return $vouts
}
test p1db_interpolated {
    set pins {-31 -28 -25 -22 -19 -16}
    near [measure::p1db $pins [compressed_sweep $pins]] -18.0 1e-9
}
test p1db_on_a_point {
    set pins {-30 -26 -22 -18 -14}
    near [measure::p1db $pins [compressed_sweep $pins]] -18.0 1e-9
}
test p1db_no_compression {
    set pins {-40 -35 -30}
    fails {measure::p1db $pins [compressed_sweep $pins]} "*no 1 dB compression*"
}
test p1db_falling_sweep {
    set pins {-16 -19 -22}
    fails {measure::p1db $pins [compressed_sweep $pins]} "*rising*"
}
test p1db_expansion_is_no_compression {
    # a gain that rises with power never compresses
    set pins {-30 -25 -20 -15}
    fails {measure::p1db $pins {0.01 0.02 0.04 0.08}} "*no 1 dB compression*"
}

# Transient readings
proc square_wave {period high_start edges stop step} {
    # clock of 0/1.8 V with linear edges of the given width
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t - $high_start + 100 * $period, $period)}]
        if {$phase < $edges} {
            set v [expr {1.8 * $phase / $edges}]
        } elseif {$phase < 0.5 * $period} {
            set v 1.8
        } elseif {$phase < 0.5 * $period + $edges} {
            set v [expr {1.8 * (1 - ($phase - 0.5 * $period) / $edges)}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}
proc step_at {times t0 before after} {
    set values {}
    foreach t $times {
        lappend values [expr {$t < $t0 ? $before : $after}]
    }
    return $values
}
proc search_case {done_time code} {
    lassign [square_wave 25e-9 0.0 0.2e-9 1.5e-6 0.1e-9] times clk
    set rst_n [step_at $times 210e-9 0.0 1.8]
    set done [expr {$done_time eq "" ? [step_at $times 1 0.0 0.0] : [step_at $times $done_time 0.0 1.8]}]
    set bits {}
    for {set k 0} {$k < 5} {incr k} {
        set bit [expr {($code >> $k) & 1}]
        lappend bits [step_at $times 300e-9 [expr {$bit ? 0.0 : 1.8}] [expr {$bit ? 1.8 : 0.0}]]
    }
    measure::search_result $times $clk $rst_n $done $bits 0.9
}
test search_counts_clocks {
    # edges after release at 225, 250, ... ns; done rises 1 ns after the 30th
    set result [search_case [expr {200e-9 + 30 * 25e-9 + 1e-9}] 17]
    equal [dict get $result clocks] 30
    equal [dict get $result code] 17
    equal [dict get $result ended] 1
}
test search_bit_order {
    # b0 is the LSB: code 1 and code 16 must not read alike
    equal [dict get [search_case [expr {200e-9 + 10 * 25e-9 + 1e-9}] 1] code] 1
    equal [dict get [search_case [expr {200e-9 + 10 * 25e-9 + 1e-9}] 16] code] 16
}
test search_never_done {
    set result [search_case "" 17]
    equal [dict get $result ended] 0
    if {[dict get $result clocks] < 49} {
        error "a search that never ends counted only [dict get $result clocks] clocks"
    }
}
test search_no_release {
    lassign [square_wave 25e-9 0.0 0.2e-9 0.5e-6 0.1e-9] times clk
    set low [step_at $times 1 0.0 0.0]
    fails {measure::search_result $times $clk $low $low [list $low $low $low $low $low] 0.9} "*never released*"
}
test mean_whole_periods {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr {0.3 + 0.1 * sin(2 * 3.141592653589793 * 1e9 * $t)}]
    }
    near [measure::mean_between $times $values 1e-9 3e-9] 0.3 1e-5
}
test mean_outside_data {
    fails {measure::mean_between {0 1 2} {0 1 2} 1.0 5.0} "*do not cover*"
}
test rising_edges_only_rising {
    equal [llength [measure::rising_edges {0 1 2 3 4} {0 1 0 1 0} 0.5]] 2
}

# Trip point of a bisection
test trip_point_rising_sense {
    # decides 1 above 2.5 mV
    near [measure::trip_point {0 6 3 1.5 2.25 2.625} {0 1 1 0 0 1}] 2.4375 1e-12
}
test trip_point_falling_sense {
    near [measure::trip_point {0 -6 -3 -1.5} {0 1 1 0}] -2.25 1e-12
}
test trip_point_inconsistent {
    fails {measure::trip_point {0 1 2 3} {0 1 0 1}} "*disagree*"
}
test trip_point_no_flip {
    fails {measure::trip_point {0 2 4} {1 1 1}} "*no trip point*"
}
test trip_point_garbled_decision {
    fails {measure::trip_point {0 2} {0 x}} "*not 0 or 1*"
}

# Step response: tau of 2 ns rising and falling
proc exponential {tau t0 start final} {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend values [expr {$t < $t0 ? $start : $final + ($start - $final) * exp(-($t - $t0) / $tau)}]
    }
    list $times $values
}
test time_constant_rising {
    lassign [exponential 2e-9 1e-9 0.5 0.6] times values
    near [measure::time_constant $times $values 1e-9 30e-9] 2e-9 0.02e-9
}
test time_constant_falling {
    lassign [exponential 4e-9 1e-9 0.6 0.5] times values
    near [measure::time_constant $times $values 1e-9 30e-9] 4e-9 0.04e-9
}
test time_constant_no_step {
    fails {measure::time_constant {0 1 2} {1 1 1} 0.5 2} "*no step*"
}

# Fundamental: 50 mV at 2.44 GHz over 10 periods, with an offset and a
# third harmonic that must not leak in
proc tone {amplitude} {
    set times {}
    set values {}
    for {set k 0} {$k <= 5500} {incr k} {
        set t [expr {$k * 2e-12}]
        set phase [expr {2 * 3.141592653589793 * 2.44e9 * $t}]
        lappend times $t
        lappend values [expr {0.2 + $amplitude * sin($phase + 0.3) + 0.01 * sin(3 * $phase)}]
    }
    list $times $values
}
test fundamental_known_amplitude {
    lassign [tone 0.05] times values
    near [measure::fundamental_peak $times $values 2.44e9 6e-9 [expr {6e-9 + 10 / 2.44e9}]] 0.05 2e-4
}
test fundamental_scales {
    lassign [tone 0.1] times values
    near [measure::fundamental_peak $times $values 2.44e9 6e-9 [expr {6e-9 + 10 / 2.44e9}]] 0.1 4e-4
}
test fundamental_window_outside {
    lassign [tone 0.05] times values
    fails {measure::fundamental_peak $times $values 2.44e9 6e-9 20e-9} "*do not cover*"
}
test time_constant_second_step_ignored {
    # a later step of twice the size must not move the reading
    lassign [exponential 2e-9 1e-9 0.5 0.6] times values
    set shifted {}
    foreach t $times v $values {
        lappend shifted [expr {$t >= 20e-9 ? $v + 0.2 * (1 - exp(-($t - 20e-9) / 2e-9)) : $v}]
    }
    near [measure::time_constant $times $shifted 1e-9 19e-9] 2e-9 0.03e-9
}

# Settled level: det_out with a 2 mV ripple at 4.88 GHz over a 30 ns window
proc settling_case {shape} {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 10e-12}]
        set ripple [expr {0.002 * sin(2 * 3.141592653589793 * 4.88e9 * $t)}]
        switch $shape {
            overshoot {set base [expr {1.0 + 0.5 * exp(-$t / 2e-9)}]}
            undershoot {set base [expr {1.0 - 0.5 * exp(-$t / 2e-9)}]}
            ramp {set base [expr {1.0 + 0.01 * $t / 30e-9}]}
            slow {set base [expr {1.0 + 0.05 * exp(-$t / 15e-9)}]}
            flat {set base 1.0}
        }
        lappend times $t
        lappend values [expr {$base + $ripple}]
    }
    list $times $values
}
test settled_level_startup_left_out {
    # the plain mean over the window would read 1.033 V
    lassign [settling_case overshoot] times values
    near [measure::settled_level $times $values 0 30e-9 1.6393e-9 1e-3] 1.0 0.5e-3
}
test settled_level_undershoot {
    lassign [settling_case undershoot] times values
    near [measure::settled_level $times $values 0 30e-9 1.6393e-9 1e-3] 1.0 0.5e-3
}
test settled_level_flat {
    lassign [settling_case flat] times values
    near [measure::settled_level $times $values 0 30e-9 1.6393e-9 1e-3] 1.0 0.2e-3
}
test settled_level_ramp_fails {
    lassign [settling_case ramp] times values
    fails {measure::settled_level $times $values 0 30e-9 1.6393e-9 1e-3} "*still moves*"
}
test settled_level_slow_tail_fails {
    lassign [settling_case slow] times values
    fails {measure::settled_level $times $values 0 30e-9 1.6393e-9 1e-3} "*still moves*"
}
test settled_level_outside_data {
    lassign [settling_case flat] times values
    fails {measure::settled_level $times $values 10e-9 40e-9 1.6393e-9 1e-3} "*do not cover*"
}
test settled_level_short_window {
    lassign [settling_case flat] times values
    fails {measure::settled_level $times $values 0 5e-9 1.6393e-9 1e-3} "*four or more blocks*"
}

# Null window: det_null high from 212.6 ns for three 25 ns clocks
proc null_case {rise fall stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 0.1e-9}]} {
        lappend times $t
        lappend values [expr {$t >= $rise && ($fall eq "" || $t < $fall) ? 1.8 : 0.0}]
    }
    list $times $values
}
test high_clocks_three {
    lassign [null_case 212.6e-9 287.6e-9 600e-9] times values
    equal [measure::high_clocks $times $values 0.9 200e-9 25e-9] 3
}
test high_clocks_six {
    lassign [null_case 212.6e-9 362.6e-9 600e-9] times values
    equal [measure::high_clocks $times $values 0.9 200e-9 25e-9] 6
}
test high_clocks_never_falls {
    # a null that never ends counts to the last sample, 15 clocks here
    lassign [null_case 212.6e-9 "" 587.6e-9] times values
    equal [measure::high_clocks $times $values 0.9 200e-9 25e-9] 15
}
test high_clocks_never_rises {
    lassign [null_case 1.0 "" 600e-9] times values
    equal [measure::high_clocks $times $values 0.9 200e-9 25e-9] 0
}
test high_clocks_earlier_pulse_ignored {
    # a pulse before t0 is not the null window
    lassign [null_case 100e-9 150e-9 600e-9] times values
    equal [measure::high_clocks $times $values 0.9 200e-9 25e-9] 0
}
test falling_edges_only_falling {
    set edges [measure::falling_edges {0 1 2 3 4} {0 1 0 1 0} 0.5]
    near [lindex $edges 0] 1.5 1e-12
    near [lindex $edges 1] 3.5 1e-12
    equal [llength $edges] 2
}

# Track settling: two 25 ns tracks; one is settled by its last 5 ns, the
# other still moves 3 mV there
proc track_case {slow_first} {
    set times {}
    set held {}
    set sample {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set in_first [expr {$t >= 10e-9 && $t < 35e-9}]
        set in_second [expr {$t >= 60e-9 && $t < 85e-9}]
        set tau_first [expr {$slow_first ? 8e-9 : 1e-9}]
        set tau_second [expr {$slow_first ? 1e-9 : 8e-9}]
        if {$t < 10e-9} {
            set value 1.0
        } elseif {$t < 35e-9} {
            set value [expr {1.0 + 0.1 * (1 - exp(-($t - 10e-9) / $tau_first))}]
        } elseif {$t < 60e-9} {
            set value [expr {1.0 + 0.1 * (1 - exp(-25e-9 / $tau_first))}]
        } elseif {$t < 85e-9} {
            set start [expr {1.0 + 0.1 * (1 - exp(-25e-9 / $tau_first))}]
            set value [expr {$start - 0.1 * (1 - exp(-($t - 60e-9) / $tau_second))}]
        } else {
            set start [expr {1.0 + 0.1 * (1 - exp(-25e-9 / $tau_first))}]
            set value [expr {$start - 0.1 * (1 - exp(-25e-9 / $tau_second))}]
        }
        lappend times $t
        lappend held $value
        lappend sample [expr {$in_first || $in_second ? 1.8 : 0.0}]
    }
    list $times $held $sample
}
test track_settling_slow_second {
    # 0.1 V step with tau 8 ns: the last 5 ns of 25 move 4.2 mV
    lassign [track_case 0] times held sample
    lassign [measure::track_settling $times $held $sample 0.9 5e-9] move edge
    near $move [expr {0.1 * (exp(-20e-9 / 8e-9) - exp(-25e-9 / 8e-9))}] 1e-4
    near $edge 85e-9 0.2e-9
}
test track_settling_slow_first {
    lassign [track_case 1] times held sample
    lassign [measure::track_settling $times $held $sample 0.9 5e-9] move edge
    near $move [expr {0.1 * (exp(-20e-9 / 8e-9) - exp(-25e-9 / 8e-9))}] 1e-4
    near $edge 35e-9 0.2e-9
}
test track_settling_no_track {
    set times {0 1e-9 2e-9}
    fails {measure::track_settling $times {1 1 1} {0 0 0} 0.9 5e-9} "*never falls*"
}
# Track error: det_out at 1.0 V with a 20 mV ripple at 4.88 GHz, and a
# hold that ends its two tracks 2 mV and 5 mV off the mean
proc error_case {first second} {
    set times {}
    set held {}
    set source {}
    set sample {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        lappend source [expr {1.0 + 0.02 * sin(2 * 3.141592653589793 * 4.88e9 * $t)}]
        lappend held [expr {$t < 50e-9 ? 1.0 + $first : 1.0 + $second}]
        lappend sample [expr {($t >= 10e-9 && $t < 35e-9) || ($t >= 60e-9 && $t < 85e-9) ? 1.8 : 0.0}]
    }
    list $times $held $source $sample
}
test track_error_worst_second {
    lassign [error_case 0.002 -0.005] times held source sample
    lassign [measure::track_error $times $held $source $sample 0.9 1.6393e-9] difference edge
    near $difference 0.005 1e-4
    near $edge 85e-9 0.2e-9
}
test track_error_worst_first {
    lassign [error_case -0.005 0.002] times held source sample
    lassign [measure::track_error $times $held $source $sample 0.9 1.6393e-9] difference edge
    near $difference 0.005 1e-4
    near $edge 35e-9 0.2e-9
}
test track_error_no_track {
    lassign [error_case 0.0 0.0] times held source sample
    set low {}
    foreach value $sample {
        lappend low 0.0
    }
    fails {measure::track_error $times $held $source $low 0.9 1.6393e-9} "*never falls*"
}
test track_error_before_data {
    lassign [error_case 0.0 0.0] times held source sample
    fails {measure::track_error $times $held $source $sample 0.9 40e-9} "*before the data*"
}
test held_levels_each_track {
    lassign [error_case 0.25 -0.4] times held source sample
    set levels [measure::held_levels $times $held $sample 0.9 1.6393e-9]
    equal [llength $levels] 4
    near [lindex $levels 0] 35e-9 0.2e-9
    near [lindex $levels 1] 1.25 1e-6
    near [lindex $levels 2] 85e-9 0.2e-9
    near [lindex $levels 3] 0.6 1e-6
}
test held_levels_no_track {
    lassign [error_case 0.0 0.0] times held source sample
    set low [lmap value $sample {expr {0.0}}]
    fails {measure::held_levels $times $held $low 0.9 1.6393e-9} "*never falls*"
}
test held_levels_before_data {
    lassign [error_case 0.0 0.0] times held source sample
    fails {measure::held_levels $times $held $sample 0.9 40e-9} "*before the data*"
}
test high_clocks_bad_period {
    lassign [null_case 212.6e-9 287.6e-9 600e-9] times values
    fails {measure::high_clocks $times $values 0.9 200e-9 0} "*must be positive*"
}

# Rows up to an end time, and a file of one number
test until_cuts_after_end {
    set folder [file join $root build tests until]
    file mkdir $folder
    set path [file join $folder run.dat]
    set handle [open $path w]
    puts $handle "time v(done) v(done)x"
    foreach t {0 1e-9 2e-9 3e-9 4e-9} done {0 1 1 0 0} {
        puts $handle "$t $done 5"
    }
    close $handle
    set table [measure::until [measure::read_table $path] 2e-9]
    equal [measure::column $table time] {0 1e-9 2e-9}
    equal [measure::column $table v(done)] {0 1 1}
}
test until_too_early {
    set table [measure::read_table [file join $root build tests until run.dat]]
    fails {measure::until $table -1e-9} "*fewer than two rows*"
}
test read_number_known {
    set path [file join $root build tests until end.txt]
    set handle [open $path w]
    puts $handle " 6.55e-07"
    close $handle
    equal [measure::read_number $path] 6.55e-07
}
test read_number_garbled {
    set path [file join $root build tests until garbled.txt]
    set handle [open $path w]
    puts $handle "end_time = 6.55e-07"
    close $handle
    fails {measure::read_number $path} "*not a number*"
}
test read_number_missing {
    fails {measure::read_number [file join $root build tests until absent.txt]} "*no file*"
}
