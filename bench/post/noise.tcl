# Noise figure at 2.44 GHz, high mode, at the best code

source [file join [file dirname [file normalize [info script]]] common.tcl]

run_post {
    set folder [run_folder]
    set best [best_code_of_files $folder noise_%d.dat]
    set table [measure::read_table [file join $folder noise_$best.dat]]
    set inoise [measure::interpolate [measure::column $table frequency] \
        [measure::column $table inoise_spectrum] 2.44e9]
    measure::figure best_code $best %d
    measure::figure nf_db [measure::nf_db $inoise 100.0]
}
