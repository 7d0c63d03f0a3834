# Cases for bench/lib/logic.tcl

source [file join $cases rtl_waves.tcl]

# Path of a written waveform, put under build/tests first; a name with no
# waveform gives a path that does not exist
proc wave_file {folder file} {
    global root rtl_waves
    set path [file join $root build tests rtl_waves $folder $file]
    file delete $path
    if {[dict exists $rtl_waves $folder/$file]} {
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle [dict get $rtl_waves $folder/$file]
        close $handle
    }
    return $path
}

proc vcd_case {folder file} {
    logic::read_vcd [wave_file $folder $file]
}

# Waveform reading
test vcd_values_and_scale {
    set wave [vcd_case rtl_search search.vcd]
    equal [logic::value_at $wave clk_d 12.4e-9] 0
    equal [logic::value_at $wave clk_d 12.5e-9] 1
    equal [logic::rising $wave clk_d 0 60e-9] {1.25e-8 3.75e-8}
    equal [logic::falling $wave clk_d 0 60e-9] {2.5e-8 5e-8}
    near [dict get $wave end] 125e-9 1e-15
}
test vcd_missing_file {
    fails {vcd_case rtl_search absent.vcd} "*no file*"
}
test vcd_unknown_id {
    fails {vcd_case rtl_garbled unknown_id.vcd} "*unknown signal id*"
}
test vcd_garbled_time {
    fails {vcd_case rtl_garbled bad_time.vcd} "*not a value change*"
}
test vcd_header_unfinished {
    fails {vcd_case rtl_garbled no_definitions_end.vcd} "*inside its header*"
}
test vcd_time_backwards {
    fails {vcd_case rtl_garbled backwards.vcd} "*backwards*"
}
test vcd_missing_signal {
    set wave [vcd_case rtl_search search.vcd]
    fails {logic::value_at $wave smp1_d 0} "*no signal*"
}

# Search reading: four rising edges from the release to done, code 17
proc search_case {stop} {
    set wave [vcd_case rtl_search search.vcd]
    logic::search_result $wave clk_d done_d {code0_d code1_d code2_d code3_d code4_d} 10e-9 $stop 25e-9
}
test search_known_answer {
    set result [search_case 125e-9]
    equal [dict get $result ended] 1
    equal [dict get $result clocks] 4
    equal [dict get $result code] 17
    near [dict get $result done_time] 87.6e-9 1e-15
}
test search_not_ended {
    set result [search_case 80e-9]
    equal [dict get $result ended] 0
    equal [dict get $result clocks] 3
    equal [dict get $result code] 16
}
test search_edge_samples {
    set wave [vcd_case rtl_search search.vcd]
    equal [logic::edge_samples $wave clk_d 10e-9 4 {det_en_d done_d} 1e-9] {{1 0} {1 0} {1 0} {0 1}}
    fails {logic::edge_samples $wave clk_d 10e-9 6 {det_en_d} 1e-9} "*fewer than 6*"
}

# Unknown outputs
test unknown_bus_and_times {
    set wave [vcd_case rtl_unknown unknown.vcd]
    set bits {code0_d code1_d code2_d}
    equal [logic::bus_at $wave $bits 40e-9] 1
    equal [logic::bus_at $wave $bits 55e-9] x
    equal [logic::bus_at $wave $bits 75e-9] 3
    set found [logic::unknown_times $wave $bits 0 100e-9]
    equal [llength $found] 1
    near [lindex $found 0 0] 50e-9 1e-15
    equal [lindex $found 0 1] code2_d
    set found [logic::unknown_times $wave $bits 55e-9 100e-9]
    near [lindex $found 0 0] 55e-9 1e-15
    equal [logic::unknown_times $wave $bits 60e-9 100e-9] {}
}

# Protocol: the same two violations in both orders, and none in reset
set protocol_roles {
    smp1 smp1_d smp2 smp2_d swap swap_d cmp_en cmp_en_d det_en det_en_d
    det_null det_null_d det_set det_set_d done done_d lo_n lo_n_d rst_n rst_n_d
}
proc protocol_case {folder first second} {
    global cases protocol_roles
    set wave [logic::read_vcd [wave_file $folder protocol.vcd]]
    set found [logic::protocol $wave $protocol_roles 0 50e-9]
    equal [llength $found] 2
    equal [lindex $found 0 1] $first
    near [lindex $found 0 0] 10e-9 1e-15
    equal [lindex $found 1 1] $second
    near [lindex $found 1 0] 30e-9 1e-15
}
test protocol_first_order {
    protocol_case rtl_protocol_first "smp1 and smp2 both high" "search outputs active after done"
}
test protocol_last_order {
    protocol_case rtl_protocol_last "search outputs active after done" "smp1 and smp2 both high"
}
test protocol_set_window {
    set wave [vcd_case rtl_protocol_set protocol.vcd]
    set found [logic::protocol $wave $protocol_roles 0 50e-9]
    equal [llength $found] 2
    equal [lindex $found 0 1] "det_set high while nulling, sampling or done"
    near [lindex $found 0 0] 10e-9 1e-15
    equal [lindex $found 1 1] "det_set high with the detector off"
    near [lindex $found 1 0] 25e-9 1e-15
}
test protocol_window {
    set wave [vcd_case rtl_protocol_first protocol.vcd]
    equal [llength [logic::protocol $wave $protocol_roles 20e-9 50e-9]] 1
}
test protocol_missing_role {
    set wave [vcd_case rtl_protocol_first protocol.vcd]
    fails {logic::protocol $wave {smp1 smp1_d} 0 50e-9} "*needs a signal*"
}

# Icarus bench lines
proc icarus_text {file} {
    global cases
    set handle [open [file join $cases rtl_icarus $file] r]
    set text [read $handle]
    close $handle
    return $text
}
test icarus_known_answer {
    set result [logic::icarus_cases [icarus_text good.txt]]
    equal [dict get $result unknown] 12
    equal [llength [dict get $result cases]] 3
    equal [lindex [dict get $result cases] 1] {short_pulse 0 {outputs not reset by a short pulse}}
    equal [lindex [dict get $result cases] 2] {wake_edge_pending 1 {}}
}
test icarus_closing_disagrees {
    fails {logic::icarus_cases [icarus_text disagree.txt]} "*disagrees*"
}
test icarus_no_case {
    fails {logic::icarus_cases [icarus_text no_case.txt]} "*no case*"
}
test icarus_no_closing {
    fails {logic::icarus_cases [icarus_text no_closing.txt]} "*no closing count*"
}

# Coil scans: a peak at code 40 - 20 x, so code 17 is balanced at x = 1.15
proc scan_gains {values} {
    set gains {}
    foreach value $values {
        set peak [expr {40.0 - 20.0 * $value}]
        set row {}
        for {set code 0} {$code < 32} {incr code} {
            lappend row [expr {-10.0 * log10(1.0 + (0.3 * ($code - $peak)) ** 2)}]
        }
        lappend gains $row
    }
    return $gains
}
test coil_balance_rising {
    set values {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend values [expr {0.5 + $k * 0.025}]
    }
    near [logic::balanced_value $values [scan_gains $values] 17] 1.15 1e-3
    near [logic::balanced_value $values [scan_gains $values] 28] 0.6 1e-3
}
test coil_balance_falling {
    set values {}
    for {set k 40} {$k >= 0} {incr k -1} {
        lappend values [expr {0.5 + $k * 0.025}]
    }
    near [logic::balanced_value $values [scan_gains $values] 17] 1.15 1e-3
}
test coil_balance_out_of_range {
    set values {0.5 0.6 0.7}
    fails {logic::balanced_value $values [scan_gains $values] 17} "*not reached*"
}
test coil_balance_short_row {
    fails {logic::balanced_value {1.0 1.1} {{1 2 3} {1 2 3}} 17} "*3 gains*"
}
test coil_balance_edge_code {
    set values {1.0 1.1}
    fails {logic::balanced_value $values [scan_gains $values] 31} "*no neighbour*"
}

# Deck plans and their results
source [file join $root bench lib search_deck.tcl]

test deck_plan_starts {
    set plan [search_deck::plan {{} {} {start reset reset_at {15 3}}}]
    near [dict get [lindex $plan 0] start_time] 78e-9 1e-15
    near [dict get [lindex $plan 0] first_edge] 87.5e-9 1e-15
    set wake [lindex $plan 1]
    near [expr {[dict get $wake first_edge] - [dict get $wake start_time]}] 58.5e-9 1e-15
    set reset [lindex $plan 2]
    near [expr {[dict get $reset first_edge] - [dict get $reset start_time]}] 9.5e-9 1e-15
    equal [llength [dict get $reset events]] 2
}
test deck_plan_bad_start {
    fails {search_deck::plan {{} {start power}}} "*not reset or wake*"
}

proc deck_case {log} {
    global cases
    set plan [list [dict create index 0 start_time 10e-9 end 125e-9]]
    search_deck::results $plan [wave_file rtl_search search.vcd] \
        [netlist::read_file [file join $cases rtl_deck_log $log]]
}
test deck_results_known_answer {
    set result [lindex [lindex [deck_case good.log] 1] 0]
    equal [dict get $result code] 17
    equal [dict get $result clocks] 4
    near [dict get $result gain_db] 24.23998 1e-9
    near [dict get $result best_db] 24.39773 1e-9
}
test deck_results_missing {
    fails {deck_case missing.log} "*no best_db_0*"
}
test deck_results_garbled {
    fails {deck_case garbled.log} "*gain_db_0 reads*"
}
test deck_results_pwl_warning {
    fails {deck_case pwl_warning.log} "*non-increasing*"
}
