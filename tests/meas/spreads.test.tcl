# Mismatch spreads: statistics, comparator trips from a ramp, bank steps

source [file join $root bench lib spreads.tcl]

test spreads_statistics_known {
    lassign [spreads::statistics {1.0 2.0 3.0 4.0}] mean sigma
    near $mean 2.5 1e-12
    near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12
}
test spreads_statistics_one_value {
    fails {spreads::statistics {1.0}} "*two or more*"
}

test spreads_ramp_levels {
    set levels [spreads::ramp_levels]
    equal [llength $levels] 17
    near [lindex $levels 0] -12e-3 1e-12
    near [lindex $levels 8] 0.0 1e-12
    near [lindex $levels end] 12e-3 1e-12
}

# Latched outputs of two samples: the first turns high after step 4
# (-6 mV), the second after step 11 (+4.5 mV), read 6 ns into each next step
proc ramp_table {folder flips} {
    set start $spreads::ramp_start
    set cycle [expr {3 * $spreads::ramp_phase}]
    set names "time"
    for {set sample 0} {$sample < [llength $flips]} {incr sample} {
        append names " v(out$sample)"
    }
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set time [expr {$k * 5e-9}]
        set row $time
        foreach flip $flips {
            set step [expr {int(floor(($time - $start - 2e-9) / $cycle))}]
            append row " [expr {$step >= $flip ? 1.62 : 0.0}]"
        }
        lappend rows $row
    }
    write_rows [file join $folder comparator.dat] $names $rows
}
test spreads_comparator_trips_known {
    set folder [case_folder spreads_trips]
    ramp_table $folder {5 12}
    set trips [spreads::comparator_trips [file join $folder comparator.dat] 2 1.62]
    near [lindex $trips 0] -6.75e-3 1e-9
    near [lindex $trips 1] 3.75e-3 1e-9
}
test spreads_comparator_no_trip {
    set folder [case_folder spreads_no_trip]
    ramp_table $folder {30}
    fails {spreads::comparator_trips [file join $folder comparator.dat] 1 1.62} "*no trip point*"
}
test spreads_comparator_missing_sample {
    set folder [case_folder spreads_missing]
    ramp_table $folder {5}
    fails {spreads::comparator_trips [file join $folder comparator.dat] 2 1.62} "*no column*"
}

# Bank: 100 fF at code 0, bit k adds 10 * 2^k fF, the second sample 1 % more
test spreads_bank_steps_known {
    set folder [case_folder spreads_bank]
    set omega [expr {2 * acos(-1) * $spreads::tone}]
    foreach code {0 1 2 4 8 16} {
        set row "2.44e9 2.44e9"
        foreach scale {1.0 1.01} {
            set c [expr {100e-15 + $code * 10e-15 * $scale}]
            append row " 1e-4 [expr {$omega * $c}]"
        }
        write_rows [file join $folder bank_$code.dat] "frequency frequency y0 y0 y1 y1" [list $row]
    }
    set here [pwd]
    cd $folder
    set steps [spreads::bank_steps 2]
    cd $here
    near [lindex [dict get $steps 0] 0] 10e-15 1e-20
    near [lindex [dict get $steps 4] 0] 160e-15 1e-19
    near [lindex [dict get $steps 4] 1] 161.6e-15 1e-19
}
