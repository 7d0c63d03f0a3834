# Step response of the level set: overshoot, settling time, the worst of several

source [file join $root bench lib level_set.tcl]

# Samples every 0.1 ns from 0 to 200 ns, a step of height move at 50 ns
# shaped by a second-order response with damping zeta and natural frequency
# omega, or by a first-order one with time constant tau when zeta is 0
proc step_signal {move zeta omega tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set x [expr {$t - 50e-9}]
        if {$x <= 0.0} {
            set y 0.0
        } elseif {$zeta == 0.0} {
            set y [expr {1.0 - exp(-$x / $tau)}]
        } else {
            set damped [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
            set y [expr {1.0 - exp(-$zeta * $omega * $x) * (cos($damped * $x) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($damped * $x))}]
        }
        lappend times $t
        lappend values [expr {0.5 + $move * $y}]
    }
    list $times $values
}

test level_set_overshoot_second_order {
    # zeta 0.6 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 9.48%
    lassign [step_signal 0.1 0.6 3e8 0] times values
    set response [level_set::step_response $times $values 50e-9 200e-9 10e-9 0.05 2e-3]
    equal [dict get $response active] 1
    near [dict get $response overshoot] 9.48 0.1
    near [dict get $response move] 0.1 1e-4
}
test level_set_settle_first_order {
    # no overshoot, and 5% is reached after tau ln 20
    lassign [step_signal 0.1 0 0 10e-9] times values
    set response [level_set::step_response $times $values 50e-9 200e-9 10e-9 0.05 2e-3]
    near [dict get $response overshoot] 0.0 1e-3
    near [dict get $response settle] [expr {10e-9 * log(20.0)}] 0.2e-9
}
test level_set_downward_step {
    lassign [step_signal -0.1 0.6 3e8 0] times values
    set response [level_set::step_response $times $values 50e-9 200e-9 10e-9 0.05 2e-3]
    near [dict get $response overshoot] 9.48 0.1
    near [dict get $response move] -0.1 1e-4
}
test level_set_inactive {
    lassign [step_signal 1e-3 0 0 10e-9] times values
    set response [level_set::step_response $times $values 50e-9 200e-9 10e-9 0.05 2e-3]
    equal [dict get $response active] 0
}
test level_set_not_settled {
    lassign [step_signal 0.1 0 0 100e-9] times values
    fails {level_set::step_response $times $values 50e-9 200e-9 10e-9 0.05 2e-3} "*not settled*"
}
test level_set_no_samples {
    fails {level_set::step_response {} {} 50e-9 200e-9 10e-9 0.05 2e-3} "*cover*"
}
test level_set_worst_first {
    set high [dict create active 1 move 0.1 overshoot 12.0 settle 30e-9]
    set low [dict create active 1 move 0.1 overshoot 3.0 settle 50e-9]
    equal [level_set::worst [list $high $low]] [list 12.0 50e-9 2]
}
test level_set_worst_last {
    set high [dict create active 1 move 0.1 overshoot 12.0 settle 30e-9]
    set low [dict create active 1 move 0.1 overshoot 3.0 settle 50e-9]
    equal [level_set::worst [list $low $high]] [list 12.0 50e-9 2]
}
test level_set_worst_skips_inactive {
    set idle [dict create active 0 move 0.0 overshoot 0.0 settle 0.0]
    set low [dict create active 1 move 0.1 overshoot 3.0 settle 50e-9]
    equal [level_set::worst [list $idle $low]] [list 3.0 50e-9 1]
}
test level_set_worst_none_active {
    set idle [dict create active 0 move 0.0 overshoot 0.0 settle 0.0]
    fails {level_set::worst [list $idle $idle]} "*answered none*"
}
