# Fixed-seed draws for the model's mismatch sets, and the calibration yield

namespace eval yield {
    variable state 1
}

# Park-Miller generator, so a set draws the same values on every host
proc yield::seed {value} {
    variable state
    set value [expr {int($value) % 2147483647}]
    if {$value <= 0} {
        set value [expr {$value + 2147483646}]
    }
    set state $value
}

proc yield::uniform {} {
    variable state
    set state [expr {(16807 * $state) % 2147483647}]
    expr {double($state) / 2147483647.0}
}

# Standard normal draw (Box-Muller)
proc yield::normal {} {
    set u [uniform]
    set v [uniform]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}
}

# Share of runs, in percent, that ended their search and lie within limit
# dB of their best code; also the worst such loss
proc yield::cal_yield {losses ended limit} {
    if {[llength $losses] == 0 || [llength $losses] != [llength $ended]} {
        error "yield: [llength $losses] losses against [llength $ended] search ends"
    }
    set good 0
    set worst ""
    foreach loss $losses end $ended {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $loss] || $end ni {0 1}} {
            error "yield: run with loss '$loss' and end '$end' cannot be judged"
        }
        if {$loss < -1e-6} {
            error "yield: a loss of $loss dB lies above the best code"
        }
        if {$end && $loss <= $limit} {
            incr good
        }
        if {$worst eq "" || $loss > $worst} {
            set worst $loss
        }
    }
    list [expr {100.0 * $good / [llength $losses]}] $worst
}
