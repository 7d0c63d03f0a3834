# Front-end model's block measurements: admittance, coil, detector fit, worst code

source [file join $root bench lib netlist.tcl]
source [file join $root bench lib circuit.tcl]
source [file join $root bench lib front_model.tcl]

# A 1 mS, 100 fF load across the tank, driven with +-0.5 V at 2.44 GHz,
# draws 1 mA + j1.53 mA from the + source, which ngspice reads as -1 mA -
# j1.53 mA, and the opposite from the other.
test model_admittance_sign {
    set omega [expr {2 * acos(-1) * 2.44e9}]
    set current [list -1e-3 [expr {-$omega * 100e-15}]]
    set opposite [list 1e-3 [expr {$omega * 100e-15}]]
    lassign [front_model::g_c [front_model::admittance $current $opposite] $omega] g c
    near $g 1e-3 1e-9
    near $c 100e-15 1e-19
    lassign [front_model::g_c [front_model::admittance $opposite $current] $omega] g c
    near $g -1e-3 1e-9
}

# 10 nH with 25.56 ohm and 45 fF across, read at 10 MHz and 2.44 GHz
proc coil_y {r l c f} {
    set omega [expr {2 * acos(-1) * $f}]
    measure::cadd [measure::cdiv {1.0 0.0} [list $r [expr {$omega * $l}]]] [list 0.0 [expr {$omega * $c}]]
}
test model_coil_known {
    set low [expr {2 * acos(-1) * 1e7}]
    set tone [expr {2 * acos(-1) * 2.44e9}]
    lassign [front_model::coil [coil_y 25.56 10e-9 45e-15 1e7] $low [coil_y 25.56 10e-9 45e-15 2.44e9] $tone] r l c
    near $r 25.56 0.01
    near $l 10e-9 0.01e-9
    near $c 45e-15 0.5e-15
}
test model_coil_no_inductance {
    fails {front_model::coil {1e-3 1e-3} 6.28e7 {1e-3 1e-3} 1.5e10} "*no inductance*"
}

# Square law: the 3 dB point gives half the level, no compression
test model_detector_square_law {
    lassign [front_model::detector_fit 0.01 0.2 0.1] k v_sat
    near $k 20.0 1e-9
    if {$v_sat < 1e5} {
        error "v_sat $v_sat, none expected"
    }
}

# Compressing: s = 20 x into v_sat 0.5 gives 0.2857 and 0.1667 V
test model_detector_compressing {
    set high [expr {0.2 / (1 + 0.2 / 0.5)}]
    set low [expr {0.1 / (1 + 0.1 / 0.5)}]
    lassign [front_model::detector_fit 0.01 $high $low] k v_sat
    near $k 20.0 1e-6
    near $v_sat 0.5 1e-6
    near [front_model::detector_level $k $v_sat 0.0025] [expr {0.05 / 1.1}] 1e-9
}
test model_detector_swapped_levels {
    fails {front_model::detector_fit 0.01 0.1 0.2} "*no square law*"
}
test model_detector_no_level {
    fails {front_model::detector_fit 0.01 0.0 0.1} "*positive levels*"
}

# Worst code, with the largest difference placed first and last
test model_worst_first {
    equal [front_model::worst_difference {0 10.0 1 11.0 2 12.0} {10.5 11.1 12.0}] {0.5 0}
}
test model_worst_last {
    equal [front_model::worst_difference {0 10.0 1 11.0 2 12.0} {10.0 11.1 11.4}] [list [expr {12.0 - 11.4}] 2]
}
test model_worst_negative_side {
    lassign [front_model::worst_difference {0 10.0 1 11.0} {10.2 10.3}] worst code
    near $worst 0.7 1e-9
    equal $code 1
}
test model_worst_short_list {
    fails {front_model::worst_difference {0 10.0 1 11.0} {10.0}} "*2 model gains against 1*"
}
