# det_out levels for the hold and comparator benches, read from a run of
# the detector and from the hold switch's response

namespace eval levels {}

# Null, tone-on and tone-off levels of det_out, each settled over its
# window. windows is a dict of name {t1 t2}.
proc levels::detector {times det_out windows span tolerance} {
    set reads {}
    foreach name {null on off} {
        if {![dict exists $windows $name]} {
            error "levels: no $name window"
        }
        lassign [dict get $windows $name] t1 t2
        dict set reads $name [measure::settled_level $times $det_out $t1 $t2 $span $tolerance]
    }
    return $reads
}

# Lowest and highest level the hold sees: the lower of the null and the
# tone-off level, and the level at the tone. A tone that does not lift
# det_out at least least_rise above both is a broken run.
proc levels::range {reads least_rise} {
    foreach name {null on off} {
        if {![dict exists $reads $name]} {
            error "levels: no $name level"
        }
    }
    set low [expr {min([dict get $reads null], [dict get $reads off])}]
    set high [dict get $reads on]
    if {$high - $low < $least_rise} {
        error "levels: the tone lifts det_out by [format %.1f [expr {1e3 * ($high - $low)}]] mV, under [format %.1f [expr {1e3 * $least_rise}]] mV"
    }
    list $low $high
}

# count levels from low to high, both ends included
proc levels::across {low high count} {
    if {$count < 2} {
        error "levels: two or more levels are needed"
    }
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$low + ($high - $low) * $k / ($count - 1.0)}]
    }
    return $list
}

# Level at which the hold switch is slowest, from the hold's response to
# det_out at one frequency, a row for each level. A single pole gives
# H = 1 / (1 + j w tau), so tau = -Im(H) / (w Re(H)).
proc levels::slowest {table frequency} {
    set omega [expr {2.0 * 3.141592653589793 * $frequency}]
    set slowest ""
    set longest ""
    foreach level [measure::column $table level] real [measure::column $table real] \
            imaginary [measure::column $table imaginary] {
        if {$real <= 0.0 || $imaginary >= 0.0} {
            error "levels: the hold's response at $level V is not a lag ($real, $imaginary)"
        }
        set tau [expr {-$imaginary / ($omega * $real)}]
        if {$longest eq "" || $tau > $longest} {
            set longest $tau
            set slowest $level
        }
    }
    if {$slowest eq ""} {
        error "levels: no levels in the switch table"
    }
    list $slowest $longest
}
