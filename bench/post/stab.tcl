# Least mu over 0.1 to 10 GHz, both modes, codes 0 and 31

source [file join [file dirname [file normalize [info script]]] common.tcl]

run_post {
    set folder [run_folder]
    set least ""
    foreach mode {high low} {
        foreach code {0 31} {
            set table [measure::read_table [file join $folder stab_${mode}_$code.dat]]
            set frequencies [measure::column $table frequency]
            if {[lindex $frequencies 0] > 0.1e9 || [lindex $frequencies end] < 10e9} {
                error "post: stab_${mode}_$code.dat does not span 0.1 to 10 GHz"
            }
            lassign [measure::mu_min $table 100.0] value frequency
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    measure::figure mu_min $least
}
