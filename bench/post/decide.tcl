# Wrong decisions of the hold and comparator, a small difference either side of each level, both orders

source [file join [file dirname [file normalize [info script]]] common.tcl]

set least_levels 5

# A latched output must be a clean logic level; anything between counts as
# wrong, since the search would read it either way.
proc decision {value vdd} {
    if {$value > 0.8 * $vdd} {
        return 1
    }
    if {$value < 0.2 * $vdd} {
        return 0
    }
    return ""
}

run_post {
    set table [measure::read_table [file join [run_folder] decide.dat]]
    set seen {}
    set size ""
    set wrong 0
    foreach level [measure::column $table level_v] difference [measure::column $table diff_mv] \
            first [measure::column $table first] second [measure::column $table second] \
            vdd [measure::column $table vdd] {
        if {$difference == 0} {
            error "decide.dat holds a trial with no difference"
        }
        if {$size eq ""} {
            set size [expr {abs($difference)}]
        } elseif {abs(abs($difference) - $size) > 1e-9} {
            error "decide.dat mixes differences of $size and [expr {abs($difference)}] mV"
        }
        set key [list $level [expr {$difference > 0 ? "+" : "-"}]]
        if {$key in $seen} {
            error "decide.dat holds level $level, sign [lindex $key 1] twice"
        }
        lappend seen $key

        # hold 2 above hold 1: in_p is the larger with swap low, in_n with swap high
        set right_first [expr {$difference > 0 ? 1 : 0}]
        if {[decision $first $vdd] ne $right_first} {
            incr wrong
        }
        if {[decision $second $vdd] ne [expr {1 - $right_first}]} {
            incr wrong
        }
    }
    set levels [lsort -unique -real [lmap key $seen {lindex $key 0}]]
    if {[llength $levels] < $least_levels} {
        error "decide.dat holds [llength $levels] levels, at least $least_levels expected"
    }
    foreach level $levels {
        foreach sign {+ -} {
            if {[list $level $sign] ni $seen} {
                error "decide.dat lacks level $level, sign $sign"
            }
        }
    }
    measure::figure wrong_decisions $wrong %d
}
