# Input-referred offset from the bisection trials at three levels, the repeated bracket and the slowest switch

source [file join [file dirname [file normalize [info script]]] common.tcl]

set trials 7
set settle_levels 7

# Steps of the settling runs: time and the hold that each step reaches
set steps {
    10e-9 v(xdut.hold1)
    35e-9 v(xdut.hold2)
}
set swap_time 70e-9

# Slowest switch time constant of the seven settling runs
proc settle_figure {folder} {
    global settle_levels steps swap_time
    set slowest ""
    for {set index 0} {$index < $settle_levels} {incr index} {
        set settle [measure::read_table [file join $folder settle_$index.dat]]
        set times [measure::column $settle time]
        set start_times {}
        set nodes {}
        foreach {step node} $steps {
            lappend start_times $step
            lappend nodes $node
        }

        # the inputs move from their shorted level once the crossed switches close
        set vdd [lindex [measure::column $settle v(xdut.crossed)] end]
        set crossing ""
        foreach edge [measure::rising_edges $times [measure::column $settle v(xdut.crossed)] [expr {$vdd / 2.0}]] {
            if {$edge > $swap_time} {
                set crossing $edge
                break
            }
        }
        if {$crossing eq ""} {
            error "settle_$index.dat: the crossed input switches never close after swap"
        }
        lappend start_times $crossing $crossing
        lappend nodes v(xdut.in_p) v(xdut.in_n)

        foreach start $start_times node $nodes {
            set tau [measure::time_constant $times [measure::column $settle $node] $start [expr {$start + 12e-9}]]
            if {$slowest eq "" || $tau > $slowest} {
                set slowest $tau
            }
        }
    }
    measure::figure settle_tau_ns [expr {1e9 * $slowest}]
}

run_post {
    set folder [run_folder]

    # offset at each level; the row takes the one furthest from zero
    set worst ""
    foreach index {0 1 2} name {low middle high} {
        set table [measure::read_table [file join $folder offset_$index.dat]]
        set trial_levels [measure::column $table level_mv]
        if {[llength $trial_levels] != $trials} {
            error "offset_$index.dat has [llength $trial_levels] trials, $trials expected"
        }
        set integers {}
        foreach decision [measure::column $table decision] {
            lappend integers [expr {int($decision)}]
        }
        set offset [measure::trip_point $trial_levels $integers]
        measure::figure offset_${name}_mv $offset
        if {$worst eq "" || abs($offset) > abs($worst)} {
            set worst $offset
        }
    }
    measure::figure offset_mv $worst

    # The last level's final bracket, run again after a reset, must still
    # decide 0 at its low end and 1 at its high end.
    set bracket [measure::read_table [file join $folder bracket.dat]]
    set bounds [measure::column $bracket level_mv]
    set decisions [measure::column $bracket decision]
    if {[llength $bounds] != 2} {
        error "bracket.dat has [llength $bounds] trials, 2 expected"
    }
    if {[lindex $bounds 0] >= [lindex $bounds 1]} {
        error "bracket.dat: the bounds are not in rising order"
    }
    set apart [expr {int([lindex $decisions 0]) == 0 && int([lindex $decisions 1]) == 1}]
    measure::figure offset_bracket_ok $apart %d

    # seven levels across the det_out range, run only on the nominal circuit
    if {[file exists [file join $folder settle_skipped.txt]]} {
        if {[llength [glob -nocomplain -directory $folder settle_*.dat]] > 0} {
            error "settling runs both left out and present"
        }
    } else {
        settle_figure $folder
    }
}
