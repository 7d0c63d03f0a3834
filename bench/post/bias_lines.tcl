# Core benches' bias lines against the bias block's, in mV

source [file join [file dirname [file normalize [info script]]] common.tcl]

run_post {
    set table [measure::read_table [file join [run_folder] bias_lines.dat]]
    set worst 0.0
    foreach line {cg cas sink} {
        set block [measure::column $table v(xdut.vb_$line)]
        set lines [measure::column $table v(lines_$line)]
        if {[llength $block] != 1 || [llength $lines] != 1} {
            error "bias_lines.dat holds [llength $block] operating points, one expected"
        }
        set difference [expr {1000.0 * ([lindex $lines 0] - [lindex $block 0])}]
        measure::figure vb_${line}_v [lindex $block 0]
        measure::figure vb_${line}_diff_mv $difference
        set worst [expr {max($worst, abs($difference))}]
    }
    measure::figure worst_mv $worst
}
