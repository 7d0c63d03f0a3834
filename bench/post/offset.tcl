# Input-referred offset from the bisection trials at three levels, and the slowest switch

source [file join [file dirname [file normalize [info script]]] common.tcl]

set trials 9
set settle_levels 7

# Steps of the settling runs: time and the node that each step reaches
set steps {
    10e-9 v(xdut.hold1) 10e-9 v(xdut.in_n)
    35e-9 v(xdut.hold2) 35e-9 v(xdut.in_p)
    60e-9 v(xdut.hold1) 60e-9 v(xdut.in_p)
    85e-9 v(xdut.hold2) 85e-9 v(xdut.in_n)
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

    # seven levels across the det_out range
    set slowest ""
    for {set index 0} {$index < $settle_levels} {incr index} {
        set settle [measure::read_table [file join $folder settle_$index.dat]]
        set times [measure::column $settle time]
        foreach {step node} $steps {
            set tau [measure::time_constant $times [measure::column $settle $node] $step [expr {$step + 12e-9}]]
            if {$slowest eq "" || $tau > $slowest} {
                set slowest $tau
            }
        }
    }
    measure::figure settle_tau_ns [expr {1e9 * $slowest}]
}
