# S11 over the band in both modes, at the best code

source [file join [file dirname [file normalize [info script]]] common.tcl]

run_post {
    set folder [run_folder]
    set best [best_code_of_files $folder s11_high_%d.dat]
    foreach mode {high low} {
        set table [measure::read_table [file join $folder s11_${mode}_$best.dat]]
        set figures($mode) [lindex [measure::s11_worst_db $table vport iport 100.0] 0]
    }
    measure::figure best_code $best %d
    measure::figure s11_high_db $figures(high)
    measure::figure s11_low_db $figures(low)
}
