# det_out levels for the offset bench: detector reads, range, levels across
# it and the slowest switch level

source [file join $root bench lib levels.tcl]

set levels_folder [file join $root build tests levels]
file delete -force $levels_folder
file mkdir $levels_folder

proc levels_rows {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# det_out at 0.80 V through the null with a start-up step that dies away
# in 5 ns, 1.40 V at the tone and 0.72 V without it, each with a ripple at
# twice the tone
proc detector_wave {null on off} {
    set times {}
    set values {}
    for {set k 0} {$k <= 26250} {incr k} {
        set t [expr {$k * 10e-12}]
        if {$t < 87.5e-9} {
            set level [expr {$null + 0.2 * exp(-$t / 5e-9)}]
        } elseif {$t < 212.5e-9} {
            set level [expr {$on - 0.3 * exp(-($t - 87.5e-9) / 5e-9)}]
        } else {
            set level [expr {$off + 0.3 * exp(-($t - 212.5e-9) / 5e-9)}]
        }
        lappend times $t
        lappend values [expr {$level + 0.01 * sin(2 * 3.141592653589793 * 4.88e9 * $t)}]
    }
    list $times $values
}
set detector_windows {null {72.5e-9 87.5e-9} on {197.5e-9 212.5e-9} off {247.5e-9 262.5e-9}}

test levels_detector_known {
    lassign [detector_wave 0.80 1.40 0.72] times values
    set reads [levels::detector $times $values $detector_windows 1.6393e-9 1e-3]
    near [dict get $reads null] 0.80 5e-4
    near [dict get $reads on] 1.40 5e-4
    near [dict get $reads off] 0.72 5e-4
}
test levels_detector_window_missing {
    lassign [detector_wave 0.80 1.40 0.72] times values
    fails {levels::detector $times $values [dict remove $detector_windows off] 1.6393e-9 1e-3} "*no off window*"
}
test levels_detector_not_settled {
    lassign [detector_wave 0.80 1.40 0.72] times values
    set ramp {}
    foreach t $times value $values {
        lappend ramp [expr {$value + 1e6 * $t}]
    }
    fails {levels::detector $times $ramp $detector_windows 1.6393e-9 1e-3} "*moves*"
}

test levels_range_off_lowest {
    lassign [levels::range {null 0.80 on 1.40 off 0.72} 0.02] low high
    near $low 0.72 1e-12
    near $high 1.40 1e-12
}
test levels_range_null_lowest {
    lassign [levels::range {null 0.70 on 1.40 off 0.75} 0.02] low high
    near $low 0.70 1e-12
    near $high 1.40 1e-12
}
test levels_range_no_tone {
    fails {levels::range {null 0.80 on 0.805 off 0.79} 0.02} "*lifts det_out by*"
}
test levels_range_tone_below {
    fails {levels::range {null 0.80 on 0.60 off 0.79} 0.02} "*lifts det_out by*"
}
test levels_range_missing {
    fails {levels::range {null 0.80 off 0.79} 0.02} "*no on level*"
}

test levels_across_known {
    set list [levels::across 0.7 1.3 7]
    equal [llength $list] 7
    foreach value $list expected {0.7 0.8 0.9 1.0 1.1 1.2 1.3} {
        near $value $expected 1e-12
    }
}
test levels_across_one {
    fails {levels::across 0.7 1.3 1} "*two or more*"
}

# Hold response of a switch whose time constant peaks at a given level,
# 2 ns there and 1 ns 0.3 V away
proc switch_file {name peak levels} {
    global levels_folder
    set path [file join $levels_folder $name.dat]
    set omega [expr {2.0 * 3.141592653589793 * 50e6}]
    set rows {}
    foreach level $levels {
        set tau [expr {1e-9 + 1e-9 * exp(-pow(($level - $peak) / 0.3, 2) * log(2.0))}]
        set denominator [expr {1.0 + pow($omega * $tau, 2)}]
        lappend rows "$level [expr {1.0 / $denominator}] [expr {-$omega * $tau / $denominator}]"
    }
    levels_rows $path "level real imaginary" $rows
    return $path
}
set sweep {0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4}

test levels_slowest_middle {
    lassign [levels::slowest [measure::read_table [switch_file slow_middle 1.0 $sweep]] 50e6] level tau
    near $level 1.0 1e-9
    near $tau 2e-9 1e-12
}
test levels_slowest_first_row {
    lassign [levels::slowest [measure::read_table [switch_file slow_first 0.7 $sweep]] 50e6] level tau
    near $level 0.7 1e-9
    near $tau 2e-9 1e-12
}
test levels_slowest_last_row {
    lassign [levels::slowest [measure::read_table [switch_file slow_last 1.4 $sweep]] 50e6] level tau
    near $level 1.4 1e-9
}
test levels_slowest_rows_reversed {
    lassign [levels::slowest [measure::read_table [switch_file slow_reversed 0.9 [lreverse $sweep]]] 50e6] level
    near $level 0.9 1e-9
}
test levels_slowest_no_lag {
    set path [switch_file slow_lead 1.0 $sweep]
    levels_rows $path "level real imaginary" {"0.7 0.9 -0.3" "0.8 0.9 0.3"}
    fails {levels::slowest [measure::read_table $path] 50e6} "*not a lag*"
}
test levels_slowest_missing_column {
    set path [switch_file slow_column 1.0 $sweep]
    levels_rows $path "level real" {"0.7 0.9" "0.8 0.9"}
    fails {levels::slowest [measure::read_table $path] 50e6} "*no column 'imaginary'*"
}
test levels_slowest_missing_file {
    fails {levels::slowest [measure::read_table [file join $cases no_switch.dat]] 50e6} "*no file*"
}
test levels_slowest_garbled {
    fails {levels::slowest [measure::read_table [file join $cases table garbled.dat]] 50e6} "*not a number*"
}
