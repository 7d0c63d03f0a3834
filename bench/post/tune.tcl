# Tank resonance against code, and the tuning ratio of codes 4 and 27

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Frequency of the gain peak, from a parabola in dB through the largest
# sample and its two neighbours
proc peak_frequency {table name} {
    set frequencies [measure::column $table frequency]
    set levels {}
    foreach value [measure::complex_column $table $name] {
        lappend levels [measure::db20 [measure::cabs $value]]
    }
    set top 0
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] > [lindex $levels $top]} {
            set top $k
        }
    }
    if {$top == 0 || $top == [llength $levels] - 1} {
        error "the gain peaks at the edge of the sweep ([lindex $frequencies $top] Hz)"
    }
    lassign [lrange $frequencies [expr {$top - 1}] [expr {$top + 1}]] f1 f2 f3
    lassign [lrange $levels [expr {$top - 1}] [expr {$top + 1}]] y1 y2 y3
    set numerator [expr {($f2 - $f1) ** 2 * ($y2 - $y3) - ($f2 - $f3) ** 2 * ($y2 - $y1)}]
    set denominator [expr {($f2 - $f1) * ($y2 - $y3) - ($f2 - $f3) * ($y2 - $y1)}]
    if {$denominator == 0} {
        return $f2
    }
    expr {$f2 - 0.5 * $numerator / $denominator}
}

run_post {
    set folder [run_folder]
    set best [best_code_of_files $folder tune_%d.dat]
    foreach code {0 4 27 31} {
        set table [measure::read_table [file join $folder tune_$code.dat]]
        set peak($code) [peak_frequency $table gain]
    }
    set table [measure::read_table [file join $folder tune_$best.dat]]
    measure::figure best_code $best %d
    measure::figure gain_2405_db [measure::gain_db_at $table gain 2.405e9]
    measure::figure gain_2480_db [measure::gain_db_at $table gain 2.480e9]
    foreach code {0 4 27 31} {
        measure::figure [format f0_%02d_ghz $code] [expr {$peak($code) / 1e9}]
    }

    # C(27)/C(4) of the whole tank, taken as (f0(4)/f0(27))^2
    measure::figure c_ratio [expr {($peak(4) / $peak(27)) ** 2}]
}
