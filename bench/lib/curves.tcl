# Data for the datasheet plots, from ngspice tables and bench output

namespace eval curves {}

# Value printed once as "name = number" in a bench's output
proc curves::printed_figure {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "curves: no line '$name = ...' in the output"
    }
    if {[llength $values] > 1} {
        error "curves: $name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "curves: $name = '$value' is not a number"
    }
    return $value
}

# Largest y over low <= x <= high (the whole table without limits), as {y x}
proc curves::largest {xs ys {low ""} {high ""}} {
    if {[llength $xs] != [llength $ys]} {
        error "curves: [llength $xs] abscissae for [llength $ys] values"
    }
    set best {}
    foreach x $xs y $ys {
        if {($low ne "" && $x < $low) || ($high ne "" && $x > $high)} {
            continue
        }
        if {$best eq "" || $y > [lindex $best 0]} {
            set best [list $y $x]
        }
    }
    if {$best eq ""} {
        error "curves: no point between $low and $high"
    }
    return $best
}

# Rows of frequency (GHz), gain and S11 in both modes, and NF in high mode,
# all in dB. Every table must hold the same frequencies.
proc curves::wide_rows {high low noise z0 rs} {
    set frequencies [measure::column $high frequency]
    foreach table [list $low $noise] {
        if {[measure::column $table frequency] ne $frequencies} {
            error "curves: the tables do not share one frequency grid"
        }
    }
    set rows {}
    foreach f $frequencies \
            gain_high [measure::complex_column $high gain] gain_low [measure::complex_column $low gain] \
            v_high [measure::complex_column $high vport] i_high [measure::complex_column $high iport] \
            v_low [measure::complex_column $low vport] i_low [measure::complex_column $low iport] \
            inoise [measure::column $noise inoise_spectrum] {
        lappend rows [list [expr {$f / 1e9}] \
            [measure::db20 [measure::cabs $gain_high]] [measure::db20 [measure::cabs $gain_low]] \
            [measure::db20 [measure::cabs [measure::s11 $v_high $i_high $z0]]] \
            [measure::db20 [measure::cabs [measure::s11 $v_low $i_low $z0]]] \
            [measure::nf_db $inoise $rs]]
    }
    return $rows
}

# Bank code at each sample from the bit waveforms, b0 first
proc curves::code_trace {bits threshold} {
    set count [llength [lindex $bits 0]]
    foreach bit $bits {
        if {[llength $bit] != $count} {
            error "curves: the bit waveforms differ in length"
        }
    }
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set code 0
        set weight 1
        foreach bit $bits {
            if {[lindex $bit $k] >= $threshold} {
                incr code $weight
            }
            set weight [expr {2 * $weight}]
        }
        lappend codes $code
    }
    return $codes
}

# Last time to show of a search: margin after done first rises once rst_n is
# released, or the last sample when done never rises. The transient stops
# soon after done, and linearize pads the rest of its span.
proc curves::search_end {times rst_n done threshold margin} {
    set releases [measure::rising_edges $times $rst_n $threshold]
    if {[llength $releases] == 0} {
        error "curves: rst_n is never released"
    }
    foreach edge [measure::rising_edges $times $done $threshold] {
        if {$edge > [lindex $releases 0]} {
            return [expr {min($edge + $margin, [lindex $times end])}]
        }
    }
    return [lindex $times end]
}

# Codes with every change that lasts less than span seconds taken out. The
# bank bits pass their buffers at different times, so a change of code shows
# other codes for a few samples on its way.
proc curves::steady_codes {times codes span} {
    if {[llength $times] != [llength $codes] || [llength $codes] == 0} {
        error "curves: steady codes need matched, non-empty times and codes"
    }

    # runs of one code, as {code first last}
    set runs {}
    set count [llength $codes]
    set first 0
    for {set k 1} {$k <= $count} {incr k} {
        if {$k == $count || [lindex $codes $k] != [lindex $codes $first]} {
            lappend runs [list [lindex $codes $first] $first [expr {$k - 1}]]
            set first $k
        }
    }

    set steady {}
    set held [lindex $runs 0 0]
    foreach run $runs {
        lassign $run code first last
        set end [lindex $times [expr {min($last + 1, $count - 1)}]]
        if {$end - [lindex $times $first] >= $span || $first == 0} {
            set held $code
        }
        lappend steady {*}[lrepeat [expr {$last - $first + 1}] $held]
    }
    return $steady
}

# Compression sweep as {pin_dbm vout} pairs in rising input, one table a
# power step, the fundamental read from t1 to t2
proc curves::sweep_points {tables frequency t1 t2} {
    set points {}
    foreach table $tables {
        set pins [lsort -unique -real [measure::column $table pin_dbm]]
        if {[llength $pins] != 1} {
            error "curves: a power step holds [llength $pins] input powers"
        }
        set vout [measure::fundamental_peak [measure::column $table time] \
            [measure::column $table vout] $frequency $t1 $t2]
        lappend points [list [lindex $pins 0] $vout]
    }
    set points [lsort -real -index 0 $points]
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 0] == [lindex $points [expr {$k - 1}] 0]} {
            error "curves: two power steps at [lindex $points $k 0] dBm"
        }
    }
    return $points
}

# Plain columns under a header line, as measure::read_table reads them
proc curves::write_columns {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.7g $value]
        }
        puts $handle [join $fields " "]
    }
    close $handle
}
