# Each bias output's current over its design value, from the replica whose voltage matches it

source [file join [file dirname [file normalize [info script]]] common.tcl]

set outputs {cg sink det cas}

run_post {
    set table [measure::read_table [file join [run_folder] mirror.dat]]
    set scale [measure::column $table [lindex [dict get $table names] 0]]
    set worst 0.0
    foreach output $outputs {
        set replica [measure::column $table v(ref_$output)]
        # The solver leaves a few nanovolts of noise on the block's outputs.
        set levels [lsort -real [measure::column $table v(vb_$output)]]
        if {[lindex $levels end] - [lindex $levels 0] > 1e-6} {
            error "mirror.dat: vb_$output moves while only the replicas are swept"
        }

        # The replica must be monotonic in scale, or the match is ambiguous.
        set rising [expr {[lindex $replica end] > [lindex $replica 0]}]
        foreach a [lrange $replica 0 end-1] b [lrange $replica 1 end] {
            if {($b > $a) != $rising || $b == $a} {
                error "mirror.dat: ref_$output is not monotonic in scale"
            }
        }
        set ratio [measure::interpolate $replica $scale [lindex $levels 0]]
        measure::figure ${output}_current $ratio
        set worst [expr {max($worst, abs($ratio - 1.0))}]
    }
    measure::figure current_error_pct [expr {100.0 * $worst}]
}
