# Bank Q post script: 300 fF off, 8 fF a unit, loss steps given per bit

proc bank_folder {name steps} {
    set folder [case_folder $name]
    set omega [expr {2 * 3.141592653589793 * 2.44e9}]
    set g_off 30e-6
    foreach code {0 1 2 4 8 16 31} {
        set g $g_off
        for {set bit 0} {$bit < 5} {incr bit} {
            if {$code & (1 << $bit)} {
                set g [expr {$g + [lindex $steps $bit]}]
            }
        }
        set rows {}
        foreach f {2.43e9 2.44e9 2.45e9} {
            set b [expr {2 * 3.141592653589793 * $f * (300e-15 + $code * 8e-15)}]
            lappend rows "$f $g $b"
        }
        write_rows [file join $folder bank_$code.dat] "frequency ydiff ydiff" $rows
    }
    return $folder
}

test post_bank_q_worst_in_bit4 {
    set figures [run_post_script bank_q.tcl [bank_folder bank_bit4 {-3e-6 1e-6 4e-6 8e-6 40e-6}]]
    set omega [expr {2 * 3.141592653589793 * 2.44e9}]
    near [dict get $figures c_off_ff] 300 1e-3
    near [dict get $figures c_on_ff] 548 1e-3
    near [dict get $figures lsb_ff] 8 1e-4
    near [dict get $figures g_step0_us] -3 1e-6
    near [dict get $figures q_step_min] [expr {$omega * 128e-15 / 40e-6}] 0.05
    near [dict get $figures q_bank_min] [expr {$omega * 428e-15 / 70e-6}] 0.05
}
test post_bank_q_worst_in_bit1 {
    set figures [run_post_script bank_q.tcl [bank_folder bank_bit1 {-3e-6 4e-6 2e-6 4e-6 8e-6}]]
    set omega [expr {2 * 3.141592653589793 * 2.44e9}]
    near [dict get $figures q_step_min] [expr {$omega * 16e-15 / 4e-6}] 0.05
}
test post_bank_q_missing_state {
    set folder [bank_folder bank_missing {1e-6 1e-6 1e-6 1e-6 1e-6}]
    file delete [file join $folder bank_8.dat]
    fails {run_post_script bank_q.tcl $folder} "*no file*"
}
