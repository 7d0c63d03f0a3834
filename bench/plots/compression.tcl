# Low-mode output against input power at 2.44 GHz, for the compression plot

set here [file dirname [file normalize [info script]]]
source [file join $here .. post common.tcl]
source [file join $here .. lib curves.tcl]

# Same window as the lowmode bench: the fundamental over ten periods from 6 ns
set frequency 2.44e9
set start 6e-9
set stop [expr {$start + 10 / $frequency}]

run_post {
    set folder [run_folder]
    set best [best_code_of_files $folder gains_%d.dat]
    set tables {}
    foreach file [lsort -dictionary [glob -nocomplain -directory $folder p1db_*.dat]] {
        set table [measure::read_table $file]
        check_code $table $best [file tail $file]
        lappend tables $table
    }
    if {[llength $tables] < 3} {
        error "the compression sweep left [llength $tables] files"
    }
    set points [curves::sweep_points $tables $frequency $start $stop]

    # output in dBV (peak, differential) and the line of the small-signal gain
    set pins {}
    set vouts {}
    set rows {}
    foreach point $points {
        lassign $point pin vout
        lappend pins $pin
        lappend vouts $vout
        if {[llength $rows] == 0} {
            set small [expr {[measure::db20 $vout] - $pin}]
        }
        lappend rows [list $pin [measure::db20 $vout] [expr {$pin + $small}]]
    }
    curves::write_columns [file join $folder compression.dat] "pin_dbm vout_dbv linear_dbv" $rows
    set p1db [measure::p1db $pins $vouts]
    set out [expr {$p1db + $small - 1.0}]
    curves::write_columns [file join $folder p1db.dat] "pin_dbm vout_dbv" [list [list $p1db $out]]

    measure::figure best_code $best %d
    measure::figure p1db_dbm $p1db
    measure::figure out_p1db_dbv $out
}
