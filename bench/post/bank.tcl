# Gain at the band edges at the best code of the 2.44 GHz sweep

source [file join [file dirname [file normalize [info script]]] common.tcl]

run_post {
    set folder [run_folder]
    set best [best_code_of_files $folder bank_%d.dat]
    set table [measure::read_table [file join $folder bank_$best.dat]]
    measure::figure best_code $best %d
    measure::figure gain_2405_db [measure::gain_db_at $table gain 2.405e9]
    measure::figure gain_2480_db [measure::gain_db_at $table gain 2.480e9]
}
