# Low-mode gain step and input compression at 2.44 GHz

source [file join [file dirname [file normalize [info script]]] common.tcl]

set settle 6e-9
set periods 10

run_post {
    set folder [run_folder]
    set best [best_code_of_files $folder gains_%d.dat]
    set gains [measure::read_table [file join $folder gains_$best.dat]]
    set high [measure::gain_db_at $gains gain 2.44e9]
    set low [measure::gain_db_at $gains gain_low 2.44e9]

    # compression sweep, one file a power step
    set files [lsort -dictionary [glob -nocomplain -directory $folder p1db_*.dat]]
    if {[llength $files] < 3} {
        error "post: the compression sweep left [llength $files] files"
    }
    set points {}
    foreach file $files {
        set table [measure::read_table $file]
        check_code $table $best [file tail $file]
        set vout [measure::fundamental_peak [measure::column $table time] \
            [measure::column $table vout] 2.44e9 $settle [expr {$settle + $periods / 2.44e9}]]
        lappend points [list [lindex [measure::column $table pin_dbm] 0] $vout]
    }
    set pins {}
    set vouts {}
    foreach point [lsort -real -index 0 $points] {
        lappend pins [lindex $point 0]
        lappend vouts [lindex $point 1]
    }

    measure::figure best_code $best %d
    measure::figure step_db [expr {$high - $low}]
    measure::figure p1db_dbm [measure::p1db $pins $vouts]
}
