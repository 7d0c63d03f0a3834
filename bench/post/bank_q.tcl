# Bank capacitance and the Q of each bit at 2.44 GHz

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Differential admittance {G B} at 2.44 GHz from one state's file
proc admittance {folder code} {
    set table [measure::read_table [file join $folder bank_$code.dat]]
    set frequencies [measure::column $table frequency]
    set reals {}
    set imaginaries {}
    foreach value [measure::complex_column $table ydiff] {
        lappend reals [lindex $value 0]
        lappend imaginaries [lindex $value 1]
    }
    list [measure::interpolate $frequencies $reals 2.44e9] \
        [measure::interpolate $frequencies $imaginaries 2.44e9]
}

run_post {
    set folder [run_folder]
    set omega [expr {2 * 3.141592653589793 * 2.44e9}]
    lassign [admittance $folder 0] g_off b_off
    lassign [admittance $folder 31] g_on b_on
    if {$b_off <= 0 || $b_on <= $b_off} {
        error "the bank reads no capacitance, or less with every bit on"
    }

    # Q of the whole bank in each state, and of the step that each bit adds
    # to the all-off bank. A small bit can lower the loss when it turns on,
    # because its off node then no longer swings across its hold resistors, so
    # only steps that add loss have a Q.
    set q_bank [expr {$b_on / $g_on}]
    if {$b_off / $g_off < $q_bank} {
        set q_bank [expr {$b_off / $g_off}]
    }
    set q_step {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [admittance $folder [expr {1 << $bit}]] g b
        if {$b <= $b_off} {
            error "bit $bit adds no capacitance"
        }
        if {$b / $g < $q_bank} {
            set q_bank [expr {$b / $g}]
        }
        set step($bit) [expr {($g - $g_off) * 1e6}]
        if {$g > $g_off} {
            set q [expr {($b - $b_off) / ($g - $g_off)}]
            if {$q_step eq "" || $q < $q_step} {
                set q_step $q
            }
        }
    }

    measure::figure c_off_ff [expr {$b_off / $omega * 1e15}]
    measure::figure c_on_ff [expr {$b_on / $omega * 1e15}]
    measure::figure lsb_ff [expr {($b_on - $b_off) / $omega / 31 * 1e15}]
    for {set bit 0} {$bit < 5} {incr bit} {
        measure::figure g_step${bit}_us $step($bit)
    }
    measure::figure q_bank_min $q_bank
    if {$q_step ne ""} {
        measure::figure q_step_min $q_step
    }
}
