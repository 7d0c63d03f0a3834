# Supply power averaged over 60 ns after 40 ns of settling

source [file join [file dirname [file normalize [info script]]] common.tcl]

run_post {
    global env
    set folder [run_folder]
    if {![info exists env(SIGNOFF_VDD)]} {
        error "post: SIGNOFF_VDD is unset"
    }
    set table [measure::read_table [file join $folder power.dat]]
    set current [measure::mean_between [measure::column $table time] [measure::column $table supply] 40e-9 100e-9]
    measure::figure power_mw [expr {1000.0 * $env(SIGNOFF_VDD) * $current}]
}
