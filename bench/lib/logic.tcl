# Readings of the search logic: digital waveforms, Icarus bench lines and coil scans

namespace eval logic {
    namespace export *
}

# Waveforms

# Reads a VCD file of one-bit signals as ngspice's eprvcd writes it. Each
# signal keeps its change times in seconds and its values (0, 1, x or z);
# several changes at one time keep the last.
proc logic::read_vcd {path} {
    set text [netlist::read_file $path]
    set units {s 1 ms 1e3 us 1e6 ns 1e9 ps 1e12 fs 1e15}
    set scale ""
    set ids [dict create]
    set time ""
    set header 1
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {$dumpvars*} $line] || $line eq {$end}} {
            continue
        }
        if {$header} {
            if {[regexp {^\$timescale\s+([0-9]+)\s*([a-z]+)\s+\$end$} $line -> count unit]} {
                if {![dict exists $units $unit]} {
                    error "logic: $path line $number: unknown time unit '$unit'"
                }
                set scale [list $count [dict get $units $unit]]
            } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> id name]} {
                dict set ids $id $name
                set times($name) {}
                set values($name) {}
            } elseif {[regexp {^\$var\s} $line]} {
                error "logic: $path line $number: only one-bit signals are read"
            } elseif {[string match {$enddefinitions*} $line]} {
                set header 0
                if {$scale eq ""} {
                    error "logic: $path has no timescale"
                }
                if {[dict size $ids] == 0} {
                    error "logic: $path defines no signal"
                }
                lassign $scale count per
                set time 0.0
            } elseif {![regexp {^\$(date|version|comment|scope|upscope)\M} $line] && ![regexp {\$end$} $line]} {
                error "logic: $path line $number: '$line' is not a header line"
            }
            continue
        }
        if {[regexp {^#([0-9]+)$} $line -> stamp]} {
            set next [expr {$stamp * $count / double($per)}]
            if {$next < $time} {
                error "logic: $path line $number: time runs backwards"
            }
            set time $next
        } elseif {[regexp {^([01xXzZ])(\S+)$} $line -> value id]} {
            if {![dict exists $ids $id]} {
                error "logic: $path line $number: unknown signal id '$id'"
            }
            set name [dict get $ids $id]
            set value [string tolower $value]
            if {[llength $times($name)] > 0 && [lindex $times($name) end] == $time} {
                lset values($name) end $value
            } else {
                lappend times($name) $time
                lappend values($name) $value
            }
        } else {
            error "logic: $path line $number: '$line' is not a value change"
        }
    }
    if {$header} {
        error "logic: $path ends inside its header"
    }
    set signals [dict create]
    foreach name [array names times] {
        dict set signals $name [list $times($name) $values($name)]
    }
    dict create signals $signals end $time
}

proc logic::signal {wave name} {
    if {![dict exists $wave signals $name]} {
        error "logic: no signal '$name' (have [dict keys [dict get $wave signals]])"
    }
    return [dict get $wave signals $name]
}

# Value of a signal at time t, after every change at t. Before its first
# change a signal is unknown.
proc logic::value_at {wave name t} {
    lassign [signal $wave $name] times values
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0} {
        return x
    }
    lindex $values $index
}

# Times at which a signal goes from 0 to 1 (or from 1 to 0) within from..to
proc logic::rising {wave name {from -1.0} {to 1e99}} {
    transitions $wave $name 0 1 $from $to
}

proc logic::falling {wave name {from -1.0} {to 1e99}} {
    transitions $wave $name 1 0 $from $to
}

proc logic::transitions {wave name old new from to} {
    lassign [signal $wave $name] times values
    set found {}
    set index [lsearch -sorted -real -bisect $times $from]
    set previous [expr {$index < 0 ? "x" : [lindex $values $index]}]
    set count [llength $times]
    for {incr index} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time > $to} {
            break
        }
        set value [lindex $values $index]
        if {$previous eq $old && $value eq $new} {
            lappend found $time
        }
        set previous $value
    }
    return $found
}

# Integer value of a bus at time t, its bits given LSB first; x when any
# bit is unknown
proc logic::bus_at {wave bits t} {
    set value 0
    set weight 1
    foreach bit $bits {
        set level [value_at $wave $bit $t]
        if {$level ni {0 1}} {
            return x
        }
        incr value [expr {$weight * $level}]
        set weight [expr {$weight * 2}]
    }
    return $value
}

# Times within from..to at which any of the signals is unknown or floating,
# one entry for each change into x or z, and one at from when a signal
# already is
proc logic::unknown_times {wave names from to} {
    set found {}
    foreach name $names {
        if {[value_at $wave $name $from] ni {0 1}} {
            lappend found [list $from $name]
        }
        lassign [signal $wave $name] times values
        foreach time $times value $values {
            if {$time > $from && $time <= $to && $value ni {0 1}} {
                lappend found [list $time $name]
            }
        }
    }
    lsort -real -index 0 $found
}

# One search from its start (the release of rst_n or a wake edge) up to
# stop. clocks counts the rising edges of clk after the start up to the one
# at which done rises, and the code is read half a period after that rise.
# A search whose done never rises gives ended 0, the edges up to stop and
# the code at stop.
proc logic::search_result {wave clock done bits start stop period} {
    set edges [rising $wave $clock $start $stop]
    set rises [rising $wave $done $start $stop]
    if {[llength $rises] == 0} {
        return [dict create ended 0 clocks [llength $edges] code [bus_at $wave $bits $stop] done_time ""]
    }
    set rise [lindex $rises 0]
    set clocks 0
    foreach edge $edges {
        if {$edge <= $rise} {
            incr clocks
        }
    }
    set read [expr {min($rise + 0.5 * $period, $stop)}]
    dict create ended 1 clocks $clocks code [bus_at $wave $bits $read] done_time $rise
}

# Values of the signals sampled a delay after each of the first count rising
# edges of clk after start, one list a edge
proc logic::edge_samples {wave clock start count names delay} {
    set edges [lrange [rising $wave $clock $start] 0 [expr {$count - 1}]]
    if {[llength $edges] < $count} {
        error "logic: fewer than $count clock edges after $start"
    }
    set samples {}
    foreach edge $edges {
        set row {}
        foreach name $names {
            lappend row [value_at $wave $name [expr {$edge + $delay}]]
        }
        lappend samples $row
    }
    return $samples
}

# Protocol of the outputs, judged after every change within from..to while
# rst_n is high. Signals are named by their roles in the dict names (smp1
# smp2 swap cmp_en det_en det_null det_set done lo_n rst_n). Returns the violations
# as {time rule}, in time order.
proc logic::protocol {wave names from to} {
    set roles {smp1 smp2 swap cmp_en det_en det_null det_set done lo_n rst_n}
    foreach role $roles {
        if {![dict exists $names $role]} {
            error "logic: the protocol needs a signal for $role"
        }
    }
    set times [list $from]
    foreach role $roles {
        foreach time [lindex [signal $wave [dict get $names $role]] 0] {
            if {$time > $from && $time <= $to} {
                lappend times $time
            }
        }
    }
    set violations {}
    foreach time [lsort -real -unique $times] {
        foreach role $roles {
            set $role [value_at $wave [dict get $names $role] $time]
        }
        if {$rst_n ne "1"} {
            continue
        }
        set rules {}
        if {$smp1 eq "1" && $smp2 eq "1"} {
            lappend rules "smp1 and smp2 both high"
        }
        if {$cmp_en eq "1" && ($smp1 eq "1" || $smp2 eq "1")} {
            lappend rules "cmp_en high while a hold tracks"
        }
        if {$done eq "1" && "1" in [list $det_en $cmp_en $smp1 $smp2 $swap]} {
            lappend rules "search outputs active after done"
        }
        if {$done eq "0" && $lo_n eq "0"} {
            lappend rules "low mode during a search"
        }
        if {$det_null eq "1" && $det_en ne "1"} {
            lappend rules "det_null high with the detector off"
        }
        if {$det_null eq "1" && "1" in [list $smp1 $smp2 $cmp_en $done]} {
            lappend rules "det_null high while sampling, comparing or done"
        }
        if {$det_set eq "1" && $det_en ne "1"} {
            lappend rules "det_set high with the detector off"
        }
        if {$det_set eq "1" && "1" in [list $det_null $smp1 $smp2 $done]} {
            lappend rules "det_set high while nulling, sampling or done"
        }
        foreach rule $rules {
            lappend violations [list $time $rule]
        }
    }
    return $violations
}

# Icarus benches

# Case lines of an Icarus bench (PASS name, FAIL name: why), its closing
# count line and, where it prints one, its count of unknown outputs. Returns
# a dict: cases as {name ok why}, unknown (or "" when not printed).
proc logic::icarus_cases {text} {
    set cases {}
    set unknown ""
    set closing ""
    foreach line [split $text "\n"] {
        if {[regexp {^PASS (\S+)$} $line -> name]} {
            lappend cases [list $name 1 ""]
        } elseif {[regexp {^FAIL (\S+?):? (.*)$} $line -> name why]} {
            lappend cases [list $name 0 $why]
        } elseif {[regexp {^unknown outputs = ([0-9]+)$} $line -> count]} {
            set unknown $count
        } elseif {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> passed failed]} {
            set closing [list $passed $failed]
        }
    }
    if {[llength $cases] == 0} {
        error "logic: the bench printed no case"
    }
    if {$closing eq ""} {
        error "logic: the bench printed no closing count"
    }
    set failed 0
    foreach case $cases {
        if {![lindex $case 1]} {
            incr failed
        }
    }
    if {$closing ne [list [expr {[llength $cases] - $failed}] $failed]} {
        error "logic: the closing count ($closing) disagrees with the case lines"
    }
    dict create cases $cases unknown $unknown
}

# Coil scans

# Value of a plant parameter at which code is the best code with its
# neighbours balanced: gain(code + 1) = gain(code - 1), interpolated between
# the two scanned values where that difference changes sign. values are the
# scanned parameter values and gains one list of 32 gains in dB a value.
proc logic::balanced_value {values gains code} {
    if {[llength $values] < 2 || [llength $values] != [llength $gains]} {
        error "logic: a coil scan needs two or more values, each with its gains"
    }
    if {$code < 1 || $code > 30} {
        error "logic: code $code has no neighbour on both sides"
    }
    set previous ""
    foreach value $values row $gains {
        if {[llength $row] != 32} {
            error "logic: a scanned value has [llength $row] gains, 32 expected"
        }
        set balance [expr {[lindex $row [expr {$code + 1}]] - [lindex $row [expr {$code - 1}]]}]
        if {$previous ne ""} {
            lassign $previous last_value last_balance last_row
            if {($last_balance > 0) != ($balance > 0) || $balance == 0.0} {
                set share [expr {$last_balance / ($last_balance - $balance)}]
                set nearer [expr {$share < 0.5 ? $last_row : $row}]
                set top [lindex [lsort -real -decreasing $nearer] 0]
                if {[lindex $nearer $code] != $top} {
                    error "logic: code $code is balanced but not the best code there"
                }
                return [expr {$last_value + $share * ($value - $last_value)}]
            }
        }
        set previous [list $value $balance $row]
    }
    error "logic: code $code is not reached over the scanned values"
}
