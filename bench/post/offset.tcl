# Input-referred offset from the bisection trials, and the slowest switch

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Steps of the settling runs: time and the node that each step reaches
set steps {
    10e-9 v(xdut.hold1) 10e-9 v(xdut.in_n)
    35e-9 v(xdut.hold2) 35e-9 v(xdut.in_p)
    60e-9 v(xdut.hold1) 60e-9 v(xdut.in_p)
    85e-9 v(xdut.hold2) 85e-9 v(xdut.in_n)
}

run_post {
    set folder [run_folder]
    set table [measure::read_table [file join $folder offset.dat]]
    set levels [measure::column $table level_mv]
    set decisions [measure::column $table decision]
    if {[llength $levels] != 12} {
        error "post: offset.dat has [llength $levels] trials, 12 expected"
    }
    set integers {}
    foreach decision $decisions {
        lappend integers [expr {int($decision)}]
    }
    measure::figure offset_mv [measure::trip_point $levels $integers]

    # both ends of the det_out window
    set slowest ""
    foreach index {0 1} {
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
