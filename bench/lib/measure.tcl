# Measurements on ngspice wrdata tables

namespace eval measure {
    namespace export *
}

# Table reading

proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames. A complex
# vector fills two columns under one name (real, then imaginary), so a name
# that repeats on the next column is taken as complex.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "measure: $path has no data rows"
    }
    set header [regexp -inline -all {\S+} [lindex $lines 0]]
    set width [llength $header]

    # column groups
    set names {}
    set groups {}
    set index 0
    while {$index < $width} {
        set name [lindex $header $index]
        if {$index + 1 < $width && [lindex $header [expr {$index + 1}]] eq $name} {
            lappend names $name
            lappend groups [list $index [expr {$index + 1}]]
            incr index 2
        } else {
            lappend names $name
            lappend groups [list $index]
            incr index
        }
    }

    # rows
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] fields, header has $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }

    set table [dict create names $names]
    foreach name $names group $groups {
        set values {}
        foreach row $rows {
            if {[llength $group] == 2} {
                lappend values [list [lindex $row [lindex $group 0]] [lindex $row [lindex $group 1]]]
            } else {
                lappend values [lindex $row [lindex $group 0]]
            }
        }
        dict set table columns $name $values
        dict set table complex $name [expr {[llength $group] == 2}]
    }
    return $table
}

# The table's rows up to time t_end
proc measure::until {table t_end} {
    set times [column $table time]
    set count 0
    foreach t $times {
        if {$t > $t_end * (1.0 + 1e-9)} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error "measure: fewer than two rows up to $t_end"
    }
    foreach name [dict get $table names] {
        dict set table columns $name [lrange [dict get $table columns $name] 0 [expr {$count - 1}]]
    }
    return $table
}

# A file that holds one number
proc measure::read_number {path} {
    if {![file exists $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    if {![is_number $text]} {
        error "measure: $path holds '$text', not a number"
    }
    return $text
}

proc measure::column {table name} {
    if {![dict exists $table columns $name]} {
        error "measure: no column '$name' (have [dict get $table names])"
    }
    return [dict get $table columns $name]
}

proc measure::complex_column {table name} {
    set values [column $table $name]
    if {![dict get $table complex $name]} {
        error "measure: column '$name' is real, a complex vector was expected"
    }
    return $values
}

# Complex numbers as {re im}

proc measure::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc measure::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "measure: division by complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}
proc measure::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc measure::conj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc measure::creal {x} { list [expr {double($x)}] 0.0 }

proc measure::db20 {magnitude} {
    if {$magnitude <= 0.0} {
        error "measure: log of a zero magnitude"
    }
    expr {20.0 * log10($magnitude)}
}

# Reflection and gain

# S11 of a port against z0 from the port voltage and the current into it.
proc measure::s11 {voltage current z0} {
    set impedance [cdiv $voltage $current]
    set z [creal $z0]
    cdiv [csub $impedance $z] [cadd $impedance $z]
}

# Worst (largest) S11 in dB over the rows of a table, with its frequency.
proc measure::s11_worst_db {table vname iname z0} {
    set frequencies [column $table frequency]
    set voltages [complex_column $table $vname]
    set currents [complex_column $table $iname]
    set worst {}
    foreach f $frequencies v $voltages i $currents {
        set value [db20 [cabs [s11 $v $i $z0]]]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $f]
        }
    }
    return $worst
}

# Linear interpolation of y(x) at x0 inside the sampled range.
proc measure::interpolate {xs ys x0} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "measure: interpolation needs two or more matched points"
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [lindex $xs $k]
        set x2 [lindex $xs [expr {$k + 1}]]
        if {($x0 >= $x1 && $x0 <= $x2) || ($x0 <= $x1 && $x0 >= $x2)} {
            if {$x2 == $x1} {
                return [lindex $ys $k]
            }
            set y1 [lindex $ys $k]
            set y2 [lindex $ys [expr {$k + 1}]]
            return [expr {$y1 + ($y2 - $y1) * ($x0 - $x1) / ($x2 - $x1)}]
        }
    }
    error "measure: $x0 is outside the sampled range"
}

# Gain in dB of a complex transfer column at frequency f0, interpolated in dB.
proc measure::gain_db_at {table name f0} {
    set gains {}
    foreach value [complex_column $table $name] {
        lappend gains [db20 [cabs $value]]
    }
    interpolate [column $table frequency] $gains $f0
}

# Code with the largest gain. Ties go to the lower code.
proc measure::best_code {codes gains} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $gains]} {
        error "measure: best code needs matched, non-empty code and gain lists"
    }
    set best_code [lindex $codes 0]
    set best_gain [lindex $gains 0]
    foreach code $codes gain $gains {
        if {$gain > $best_gain || ($gain == $best_gain && $code < $best_code)} {
            set best_code $code
            set best_gain $gain
        }
    }
    list $best_code $best_gain
}

# Noise figure

# NF from the input-referred noise density (V/sqrt(Hz)) of a source of
# resistance rs held at 290 K.
proc measure::nf_db {inoise rs} {
    set boltzmann 1.380649e-23
    set source [expr {4.0 * $boltzmann * 290.0 * $rs}]
    if {$inoise <= 0.0 || $rs <= 0.0} {
        error "measure: noise figure needs a positive noise density and resistance"
    }
    expr {10.0 * log10($inoise * $inoise / $source)}
}

# Stability

# Z parameters from two excitations: column a drives port 1 with a unit
# current, column b drives port 2.
proc measure::z_from_currents {v1a v2a v1b v2b} {
    list $v1a $v1b $v2a $v2b
}

proc measure::s_from_z {zmatrix z0} {
    lassign $zmatrix z11 z12 z21 z22
    set z [creal $z0]
    set one [creal 1.0]
    set a11 [csub $z11 $z]
    set a22 [csub $z22 $z]
    set b11 [cadd $z11 $z]
    set b22 [cadd $z22 $z]
    set z12z21 [cmul $z12 $z21]
    set delta [csub [cmul $b11 $b22] $z12z21]
    set s11 [cdiv [csub [cmul $a11 $b22] $z12z21] $delta]
    set s22 [cdiv [csub [cmul $b11 $a22] $z12z21] $delta]
    set s12 [cdiv [cmul [creal [expr {2.0 * $z0}]] $z12] $delta]
    set s21 [cdiv [cmul [creal [expr {2.0 * $z0}]] $z21] $delta]
    list $s11 $s12 $s21 $s22
}

# Edwards-Sinsky mu of the input port.
proc measure::mu {smatrix} {
    lassign $smatrix s11 s12 s21 s22
    set determinant [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set numerator [expr {1.0 - pow([cabs $s11], 2)}]
    set denominator [expr {[cabs [csub $s22 [cmul [conj $s11] $determinant]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "measure: mu is undefined for a two-port with no transmission and a matched output"
    }
    expr {$numerator / $denominator}
}

# Least mu over a stability table, with its frequency, over the rows from
# fmin to fmax (the whole table when no band is given)
proc measure::mu_min {table z0 {fmin ""} {fmax ""}} {
    set least {}
    foreach f [column $table frequency] \
            v1a [complex_column $table v1a] v2a [complex_column $table v2a] \
            v1b [complex_column $table v1b] v2b [complex_column $table v2b] {
        if {($fmin ne "" && $f < $fmin) || ($fmax ne "" && $f > $fmax)} {
            continue
        }
        set value [mu [s_from_z [z_from_currents $v1a $v2a $v1b $v2b] $z0]]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $f]
        }
    }
    if {$least eq ""} {
        error "measure: no stability row between $fmin and $fmax Hz"
    }
    return $least
}

# Compression

# Input 1 dB compression point from a power sweep: the available input
# power where the gain has fallen 1 dB below its small-signal value, taken
# from the lowest input, interpolated in dB between the sweep points.
proc measure::p1db {pins vouts} {
    set count [llength $pins]
    if {$count < 3 || $count != [llength $vouts]} {
        error "measure: P1dB needs three or more matched sweep points"
    }
    set gains {}
    foreach pin $pins vout $vouts {
        lappend gains [expr {[db20 $vout] - $pin}]
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $pins $k] <= [lindex $pins [expr {$k - 1}]]} {
            error "measure: P1dB needs a rising input sweep"
        }
    }
    set small [lindex $gains 0]
    for {set k 1} {$k < $count} {incr k} {
        set drop [expr {$small - [lindex $gains $k]}]
        if {$drop >= 1.0} {
            set previous [expr {$small - [lindex $gains [expr {$k - 1}]]}]
            set p1 [lindex $pins [expr {$k - 1}]]
            set p2 [lindex $pins $k]
            return [expr {$p1 + ($p2 - $p1) * (1.0 - $previous) / ($drop - $previous)}]
        }
    }
    error "measure: no 1 dB compression up to [lindex $pins end] dBm"
}

# Transient readings

# Mean of y over t1 <= t <= t2, trapezoidal in time.
proc measure::mean_between {times values t1 t2} {
    if {$t2 <= $t1} {
        error "measure: empty averaging window"
    }
    set area 0.0
    set span 0.0
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set ta [lindex $times $k]
        set tb [lindex $times [expr {$k + 1}]]
        if {$tb <= $t1 || $ta >= $t2} {
            continue
        }
        set ya [lindex $values $k]
        set yb [lindex $values [expr {$k + 1}]]
        set left [expr {max($ta, $t1)}]
        set right [expr {min($tb, $t2)}]
        set slope [expr {($yb - $ya) / ($tb - $ta)}]
        set yl [expr {$ya + $slope * ($left - $ta)}]
        set yr [expr {$ya + $slope * ($right - $ta)}]
        set area [expr {$area + 0.5 * ($yl + $yr) * ($right - $left)}]
        set span [expr {$span + $right - $left}]
    }
    if {$span < 0.99 * ($t2 - $t1)} {
        error "measure: data do not cover $t1 to $t2"
    }
    expr {$area / $span}
}

# Times at which a signal crosses a threshold upwards.
proc measure::rising_edges {times values threshold} {
    set edges {}
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set ya [lindex $values [expr {$k - 1}]]
        set yb [lindex $values $k]
        if {$ya < $threshold && $yb >= $threshold} {
            set ta [lindex $times [expr {$k - 1}]]
            set tb [lindex $times $k]
            lappend edges [expr {$ta + ($tb - $ta) * ($threshold - $ya) / ($yb - $ya)}]
        }
    }
    return $edges
}

# Times at which a signal crosses a threshold downwards.
proc measure::falling_edges {times values threshold} {
    set inverted {}
    foreach value $values {
        lappend inverted [expr {-$value}]
    }
    rising_edges $times $inverted [expr {-$threshold}]
}

# Clock periods for which a control stayed high in its first high interval
# after t0, rounded to whole periods. A control that never falls counts up to
# the last sample, one that never rises counts 0.
proc measure::high_clocks {times values threshold t0 period} {
    if {$period <= 0.0} {
        error "measure: the clock period must be positive"
    }
    set rise ""
    if {[interpolate $times $values $t0] >= $threshold} {
        set rise $t0
    } else {
        foreach edge [rising_edges $times $values $threshold] {
            if {$edge > $t0} {
                set rise $edge
                break
            }
        }
    }
    if {$rise eq ""} {
        return 0
    }
    set fall [lindex $times end]
    foreach edge [falling_edges $times $values $threshold] {
        if {$edge > $rise} {
            set fall $edge
            break
        }
    }
    expr {int(round(($fall - $rise) / $period))}
}

# Settled level of a signal over t1 to t2. The window is cut into blocks of
# length span, which should hold whole ripple periods, and the level is the
# mean of the blocks after the last one that lies more than tolerance from
# the final blocks' mean, so a start-up transient at the front of the window
# stays out of it. The reading fails when that leaves less than half of the
# window, or when the settled part still drifts by more than tolerance.
proc measure::settled_level {times values t1 t2 span tolerance} {
    set count [expr {int(floor(($t2 - $t1) / $span + 1e-9))}]
    if {$count < 4} {
        error "measure: a settled level needs four or more blocks between $t1 and $t2"
    }
    set blocks {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$t1 + $k * $span}]
        lappend blocks [mean_between $times $values $start [expr {$start + $span}]]
    }

    # final value from the last fifth, at least one block
    set tail [expr {max(1, $count / 5)}]
    set final 0.0
    foreach block [lrange $blocks end-[expr {$tail - 1}] end] {
        set final [expr {$final + $block}]
    }
    set final [expr {$final / $tail}]

    set first 0
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $blocks $k] - $final) > $tolerance} {
            set first [expr {$k + 1}]
        }
    }
    set settled [lrange $blocks $first end]
    if {[llength $settled] < $count / 2.0} {
        error "measure: the level still moves between $t1 and $t2 (settled over [llength $settled] of $count blocks)"
    }

    # drift across the settled part
    set half [expr {[llength $settled] / 2}]
    set early 0.0
    set late 0.0
    foreach block [lrange $settled 0 [expr {$half - 1}]] {
        set early [expr {$early + $block}]
    }
    foreach block [lrange $settled end-[expr {$half - 1}] end] {
        set late [expr {$late + $block}]
    }
    if {$half > 0 && abs($late - $early) / $half > $tolerance} {
        error "measure: the level drifts by [format %.3g [expr {($late - $early) / $half}]] between $t1 and $t2"
    }
    set sum 0.0
    foreach block $settled {
        set sum [expr {$sum + $block}]
    }
    expr {$sum / [llength $settled]}
}

# Start and end of the last span seconds of each track, as a flat list
proc measure::track_ends {times sample threshold span} {
    set edges [falling_edges $times $sample $threshold]
    if {[llength $edges] == 0} {
        error "measure: the sample line never falls, no track to judge"
    }
    set ends {}
    foreach edge $edges {
        set start [expr {$edge - $span}]
        if {$start < [lindex $times 0]} {
            error "measure: the track ending at $edge starts before the data"
        }
        lappend ends $start $edge
    }
    return $ends
}

# Level of a hold over the last span of each of its tracks, as {edge level}
# pairs in time order
proc measure::held_levels {times held sample threshold span} {
    set levels {}
    foreach {start edge} [track_ends $times $sample $threshold $span] {
        lappend levels $edge [mean_between $times $held $start $edge]
    }
    return $levels
}

# Largest movement (highest less lowest sample) of a held node in the last
# window seconds before each falling edge of its sample line, that is at the
# end of each track. Returns the movement and the edge where it was largest.
proc measure::track_settling {times held sample threshold window} {
    set worst ""
    foreach {start edge} [track_ends $times $sample $threshold $window] {
        set low [interpolate $times $held $start]
        set high $low
        foreach t $times value $held {
            if {$t > $start && $t < $edge} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
        set end_value [interpolate $times $held $edge]
        set low [expr {min($low, $end_value)}]
        set high [expr {max($high, $end_value)}]
        if {$worst eq "" || $high - $low > [lindex $worst 0]} {
            set worst [list [expr {$high - $low}] $edge]
        }
    }
    return $worst
}

# Difference between a held node and its source at the end of each track,
# both averaged over the span before each falling edge of the sample line,
# so the source's ripple drops out. Returns the largest difference and the
# edge where it was found.
proc measure::track_error {times held source sample threshold span} {
    set worst ""
    foreach {start edge} [track_ends $times $sample $threshold $span] {
        set difference [expr {abs([mean_between $times $held $start $edge] - [mean_between $times $source $start $edge])}]
        if {$worst eq "" || $difference > [lindex $worst 0]} {
            set worst [list $difference $edge]
        }
    }
    return $worst
}

# Logic level of a signal at time t0.
proc measure::level_at {times values t0 threshold} {
    set value [interpolate $times $values $t0]
    expr {$value >= $threshold ? 1 : 0}
}

# Reading of the search from a transient: clock edges counted from the
# release of rst_n up to the edge at which done rises, and the code read
# from the bits (b0 first) half a clock after that edge. A search that has
# not ended by the last sample gives the edges counted up to then and
# ended = 0, so the figure still fails its row.
proc measure::search_result {times clk rst_n done bits threshold} {
    set releases [rising_edges $times $rst_n $threshold]
    if {[llength $releases] == 0} {
        error "measure: rst_n is never released"
    }
    set release [lindex $releases 0]
    set edges {}
    foreach edge [rising_edges $times $clk $threshold] {
        if {$edge > $release} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "measure: fewer than two clock edges after rst_n release"
    }
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]

    set done_rise ""
    foreach edge [rising_edges $times $done $threshold] {
        if {$edge > $release} {
            set done_rise $edge
            break
        }
    }
    if {$done_rise eq ""} {
        set ended 0
        set clocks [llength $edges]
        set read_time [lindex $times end]
    } else {
        set ended 1
        set clocks 0
        foreach edge $edges {
            if {$edge <= $done_rise} {
                incr clocks
            }
        }
        set read_time [expr {min($done_rise + 0.5 * $period, [lindex $times end])}]
    }

    set code 0
    set weight 1
    foreach bit $bits {
        set code [expr {$code + $weight * [level_at $times $bit $read_time $threshold]}]
        set weight [expr {$weight * 2}]
    }
    dict create clocks $clocks code $code ended $ended
}

# Trip point of a bisection from its trials (level, decision). The trials
# must agree with one threshold: every level above it decides one way and
# every level below it the other. Returns the midpoint of the tightest
# bracket.
proc measure::trip_point {levels decisions} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $decisions]} {
        error "measure: a trip point needs two or more matched trials"
    }
    set low ""
    set high ""
    foreach level $levels decision $decisions {
        if {$decision ni {0 1}} {
            error "measure: decision '$decision' is not 0 or 1"
        }
    }

    # sense from the extreme trials
    set order [lsort -real -indices $levels]
    set first [lindex $decisions [lindex $order 0]]
    set last [lindex $decisions [lindex $order end]]
    if {$first == $last} {
        error "measure: every trial decided $first, no trip point inside the range"
    }
    foreach level $levels decision $decisions {
        if {$decision == $first} {
            if {$low eq "" || $level > $low} {
                set low $level
            }
        } else {
            if {$high eq "" || $level < $high} {
                set high $level
            }
        }
    }
    if {$low >= $high} {
        error "measure: trials disagree with one threshold (decision $first up to $low, [expr {1 - $first}] from $high)"
    }
    expr {0.5 * ($low + $high)}
}

# Time constant of a step response: time from t0 until the signal has
# covered 63.2% of its move from the value at t0 to the value at t_final.
proc measure::time_constant {times values t0 t_final} {
    set start [interpolate $times $values $t0]
    set final [interpolate $times $values $t_final]
    set move [expr {$final - $start}]
    if {$move == 0.0} {
        error "measure: no step to time"
    }
    set target [expr {$start + 0.632 * $move}]
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set tb [lindex $times $k]
        if {$tb <= $t0} {
            continue
        }
        set ya [lindex $values [expr {$k - 1}]]
        set yb [lindex $values $k]
        if {($move > 0 && $ya < $target && $yb >= $target) || ($move < 0 && $ya > $target && $yb <= $target)} {
            set ta [lindex $times [expr {$k - 1}]]
            set crossing [expr {$ta + ($tb - $ta) * ($target - $ya) / ($yb - $ya)}]
            return [expr {$crossing - $t0}]
        }
    }
    error "measure: the step never reaches 63%"
}

# Peak amplitude of the component at frequency f over t1 to t2, which
# should hold whole periods, by projection on cosine and sine.
proc measure::fundamental_peak {times values frequency t1 t2} {
    set omega [expr {2.0 * 3.141592653589793 * $frequency}]
    set cosines {}
    set sines {}
    foreach t $times v $values {
        lappend cosines [expr {$v * cos($omega * $t)}]
        lappend sines [expr {$v * sin($omega * $t)}]
    }
    set in_phase [mean_between $times $cosines $t1 $t2]
    set quadrature [mean_between $times $sines $t1 $t2]
    expr {2.0 * hypot($in_phase, $quadrature)}
}

# Figures are printed as "name = value", the form that signoff reads.
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
