# Step response of the detector's level set

namespace eval level_set {}

# Response of one node to a step at t_step, judged up to t_end. The start is
# the mean over the span before the step and the final value the mean over
# the span before t_end. Returns a dict with the move, the overshoot past the
# final value as a percentage of the move, and the settling time, the last
# time the node lies further than tolerance (a fraction of the move) from
# its final value. A move below least_move means the loop did not answer,
# and a final value that still moves by half the tolerance from one span to
# the next means the step was too short to judge.
proc level_set::step_response {times values t_step t_end span tolerance least_move} {
    if {$t_end - $t_step < 2.0 * $span} {
        error "level_set: the step at $t_step leaves less than two spans before $t_end"
    }
    set start [measure::mean_between $times $values [expr {$t_step - $span}] $t_step]
    set final [measure::mean_between $times $values [expr {$t_end - $span}] $t_end]
    set move [expr {$final - $start}]
    if {abs($move) < $least_move} {
        return [dict create active 0 move $move overshoot 0.0 settle 0.0]
    }
    set sign [expr {$move > 0 ? 1.0 : -1.0}]
    set before [measure::mean_between $times $values [expr {$t_end - 2.0 * $span}] [expr {$t_end - $span}]]
    if {abs($final - $before) > 0.5 * $tolerance * abs($move)} {
        error "level_set: the step at $t_step has not settled by $t_end (still moving by [format %.3g [expr {$final - $before}]] in a span)"
    }

    set peak 0.0
    set last $t_step
    set seen 0
    foreach t $times value $values {
        if {$t <= $t_step || $t > $t_end} {
            continue
        }
        incr seen
        set past [expr {$sign * ($value - $final)}]
        if {$past > $peak} {
            set peak $past
        }
        if {abs($value - $final) > $tolerance * abs($move)} {
            set last $t
        }
    }
    if {$seen < 2} {
        error "level_set: no samples between $t_step and $t_end"
    }
    if {$last >= $t_end - $span} {
        error "level_set: the step at $t_step has not settled within [format %.3g [expr {$tolerance * 100}]]% by $t_end"
    }
    dict create active 1 move $move overshoot [expr {100.0 * $peak / abs($move)}] \
        settle [expr {$last - $t_step}]
}

# Worst overshoot and settling time over several step responses, counting
# only those where the loop answered. Fails when none did.
proc level_set::worst {responses} {
    set overshoot ""
    set settle ""
    set active 0
    foreach response $responses {
        if {![dict get $response active]} {
            continue
        }
        incr active
        set value [dict get $response overshoot]
        if {$overshoot eq "" || $value > $overshoot} {
            set overshoot $value
        }
        set value [dict get $response settle]
        if {$settle eq "" || $value > $settle} {
            set settle $value
        }
    }
    if {$active == 0} {
        error "level_set: the loop answered none of the [llength $responses] steps"
    }
    list $overshoot $settle $active
}
