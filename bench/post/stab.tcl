# Least mu, differential and common mode, both modes, codes 0 and 31

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Worst mu over the four runs of one kind, within a band that the files must span
proc least_mu {folder prefix z0 fmin fmax} {
    set least ""
    foreach mode {high low} {
        foreach code {0 31} {
            set name ${prefix}_${mode}_$code.dat
            set table [measure::read_table [file join $folder $name]]
            set frequencies [measure::column $table frequency]
            if {[lindex $frequencies 0] > $fmin || [lindex $frequencies end] < $fmax} {
                error "post: $name does not span $fmin to $fmax Hz"
            }
            set value [lindex [measure::mu_min $table $z0 $fmin $fmax] 0]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# The common-mode ports are referred to 25 ohm, the two 50 ohm arms in
# parallel. Whether mu exceeds 1 does not depend on that choice.
run_post {
    set folder [run_folder]
    measure::figure mu_min [least_mu $folder stab 100.0 0.1e9 10e9]
    measure::figure mu_wide_min [least_mu $folder stab 100.0 0.01e9 20e9]
    measure::figure mu_cm_min [least_mu $folder cm 25.0 0.01e9 20e9]
}
