# Calibration yield and the fixed-seed draws of the model's mismatch sets

source [file join $root bench lib yield.tcl]

test yield_known {
    equal [yield::cal_yield {0.0 0.1 0.3 0.25} {1 1 1 1} 0.25] {75.0 0.3}
}
test yield_worst_first {
    equal [lindex [yield::cal_yield {0.9 0.1 0.0} {1 1 1} 0.25] 1] 0.9
}
test yield_worst_last {
    equal [lindex [yield::cal_yield {0.0 0.1 0.9} {1 1 1} 0.25] 1] 0.9
}
test yield_unended_search_fails_its_run {
    equal [lindex [yield::cal_yield {0.0 0.0 0.0 0.0} {1 0 1 1} 0.25] 0] 75.0
}
test yield_garbled_loss {
    fails {yield::cal_yield {0.0 nan 0.1} {1 1 1} 0.25} "*cannot be judged*"
}
test yield_loss_above_best {
    fails {yield::cal_yield {0.0 -0.2} {1 1} 0.25} "*above the best code*"
}
test yield_missing_runs {
    fails {yield::cal_yield {0.0 0.1} {1} 0.25} "*2 losses against 1*"
}

# 4000 draws: mean 0 and sigma 1 within a few standard errors, the same
# sequence again after the same seed, another after another seed
test yield_normal_draws {
    yield::seed 7
    set sum 0.0
    set squares 0.0
    set first {}
    for {set k 0} {$k < 4000} {incr k} {
        set value [yield::normal]
        if {$k < 3} {
            lappend first $value
        }
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    near [expr {$sum / 4000}] 0.0 0.06
    near [expr {sqrt($squares / 4000)}] 1.0 0.05
    yield::seed 7
    equal [list [yield::normal] [yield::normal] [yield::normal]] $first
    yield::seed 8
    if {[yield::normal] == [lindex $first 0]} {
        error "seed 8 repeats seed 7"
    }
}
