# Decks of the search logic in d_cosim around the front-end model, many
# searches in one transient

namespace eval search_deck {
    variable period 25e-9
    variable edge 100e-12

    # Clocks before each start in which the per-run values step, and clocks
    # kept after it for the search and its reading
    variable lead_clocks 2
    variable slot_clocks 50

    # A metastable latch sits this far either side of the FSM's threshold
    variable meta_offset 0.04

    variable defaults {
        start wake cerr {0 0 0 0 0} det_os 0 vos 0 wake_phase 16.5e-9
        wake_width 25e-9 wake_hold 0 reset_at {} mode_lo 0 meta {}
    }

    # FSM outputs in d_cosim's order, and their names in the VCD
    variable outputs {code4 code3 code2 code1 code0 det_en det_null det_set smp1 smp2 swap cmp_en lo_n done}
}

# Rising clock edges are at (k + 1/2) periods.
proc search_deck::edge_after {t} {
    variable period
    expr {(floor($t / $period - 0.5) + 1.5) * $period}
}

# Start times and windows of each run. A run starts from a release of rst_n
# (the first run always does) or from a wake edge, and its search's first
# clock is the first edge after a release or the third after a wake edge
# (two synchronizer flops, then the start). reset_at {clocks low} pulls rst_n
# low that many clocks into the search and releases it low clocks later,
# and the run's search is the one after that release. meta {edge level}
# holds cmp_out at mid-rail, level 0 just below the FSM's threshold and 1
# just above, from the low phase before that edge of the search until 5 ns
# after it.
proc search_deck::plan {runs} {
    variable period
    variable lead_clocks
    variable slot_clocks
    variable defaults
    set plan {}
    set slot_start [expr {0.5 * $period}]
    set index 0
    foreach given $runs {
        set run [dict merge $defaults $given]
        if {$index == 0} {
            dict set run start reset
        }
        if {[dict get $run start] ni {reset wake}} {
            error "search_deck: run $index starts from '[dict get $run start]', not reset or wake"
        }
        set step_time [expr {$slot_start + 1e-9}]
        set begin [expr {$slot_start + $lead_clocks * $period}]
        set events {}
        if {[dict get $run start] eq "reset"} {
            set low_from [expr {$index == 0 ? 0.0 : $begin - 1.5 * $period}]
            set start [expr {$begin + 0.5 * $period + 3e-9}]
            lappend events [list rst_n $low_from $start]
            set first [edge_after $start]
        } else {
            set start [expr {$begin + [dict get $run wake_phase]}]
            set width [dict get $run wake_width]
            if {[dict get $run wake_hold] > 0} {
                set width [expr {[dict get $run wake_hold] * $period}]
            }
            lappend events [list wake $start [expr {$start + $width}]]
            set first [expr {[edge_after $start] + 2 * $period}]
        }
        if {[llength [dict get $run reset_at]] == 2} {
            lassign [dict get $run reset_at] clocks low
            set fall [expr {$first + ($clocks - 1) * $period + 6e-9}]
            set start [expr {[edge_after [expr {$fall + $low * $period}]] + 0.5 * $period + 3e-9}]
            lappend events [list rst_n $fall $start]
            set first [edge_after $start]
        }
        set end [expr {$first + $slot_clocks * $period}]
        if {[dict get $run wake_hold] > 0} {
            set wake_fall [lindex [lindex $events 0] 2]
            set end [expr {max($end, $wake_fall + 10 * $period)}]
        }
        if {[dict get $run mode_lo]} {
            lappend events [list mode_lo [expr {$slot_start + 0.3 * $period}] [expr {$end - 4.3 * $period}]]
        }
        if {[llength [dict get $run meta]] == 2} {
            lassign [dict get $run meta] meta_edge level
            if {$level ni {0 1}} {
                error "search_deck: run $index: a metastable level is 0 or 1"
            }
            set sample [expr {$first + ($meta_edge - 1) * $period}]
            lappend events [list meta [expr {$sample - 0.5 * $period + 1e-9}] [expr {$sample + 5e-9}] $level]
        }
        set end [edge_after $end]
        dict set run index $index
        dict set run step_time $step_time
        dict set run start_time $start
        dict set run first_edge $first
        dict set run end $end
        dict set run read_time [expr {$end - 2e-9}]
        dict set run events $events
        lappend plan $run
        set slot_start $end
        incr index
    }
    return $plan
}

# PWL source text from a start level and a list of {time level} steps
proc search_deck::pwl {name node first steps} {
    variable edge
    set points [list 0 $first]
    set level $first
    foreach step $steps {
        lassign $step time next
        if {$next ne $level} {
            lappend points $time $level [expr {$time + $edge}] $next
            set level $next
        }
    }
    set text "$name $node 0 pwl("
    set count 0
    foreach {time value} $points {
        if {$count > 0 && $count % 6 == 0} {
            append text "\n+ "
        } elseif {$count > 0} {
            append text " "
        }
        append text "[format %.10g $time] $value"
        incr count
    }
    append text ")\n"
}

# Levels of a control from the events of one name, high between the two times
proc search_deck::control_steps {plan name high} {
    set steps {}
    foreach run $plan {
        foreach event [dict get $run events] {
            lassign $event which rise fall
            if {$which eq $name} {
                lappend steps [list $rise $high] [list $fall 0]
            }
        }
    }
    return $steps
}

# Deck text. options: vdd, ain, front (the .model parameters of the
# front end, as name value pairs), front_osdi, hold_osdi and vvp (paths as
# the deck sees them), vcd (the waveform file to write) and step (largest
# transient step).
proc search_deck::deck {plan options} {
    variable period
    variable edge
    variable outputs
    variable meta_offset
    set vdd [dict get $options vdd]
    set stop [dict get [lindex $plan end] end]

    set text "* search logic around the front-end model\n.param vdd=$vdd\n\n"
    append text "vsup vdd 0 {vdd}\n"
    append text "vain ain 0 [dict get $options ain]\n"
    set high [expr {0.5 * $period - $edge}]
    append text "vclk clk 0 pulse(0 {vdd} [expr {0.5 * $period}] $edge $edge $high $period)\n"

    # per-run values, stepped while the FSM sits in done
    foreach name {cerr0 cerr1 cerr2 cerr3 cerr4 det_os vos} {
        set steps {}
        foreach run $plan {
            if {[string match cerr* $name]} {
                set value [lindex [dict get $run cerr] [string index $name end]]
            } else {
                set value [dict get $run $name]
            }
            lappend steps [list [dict get $run step_time] $value]
        }
        set first [lindex [lindex $steps 0] 1]
        append text [pwl v$name $name $first [lrange $steps 1 end]]
    }

    # controls
    set reset_steps {}
    foreach run $plan {
        foreach event [dict get $run events] {
            lassign $event which fall rise
            if {$which eq "rst_n"} {
                lappend reset_steps [list $fall 0] [list $rise "{vdd}"]
            }
        }
    }
    append text [pwl vrst rst_n 0 $reset_steps]
    append text [pwl vwake wake 0 [control_steps $plan wake "{vdd}"]]
    append text [pwl vmode mode_lo 0 [control_steps $plan mode_lo "{vdd}"]]
    set meta_steps [control_steps $plan meta 1]
    set level_steps {}
    foreach run $plan {
        foreach event [dict get $run events] {
            lassign $event which rise fall level
            if {$which eq "meta"} {
                set volts [expr {0.5 * $vdd + ($level ? $meta_offset : -$meta_offset)}]
                lappend level_steps [list [expr {$rise - 2 * $edge}] $volts]
            }
        }
    }
    append text [pwl vmeta meta 0 $meta_steps]
    append text [pwl vmeta_level meta_level [expr {0.5 * $vdd}] $level_steps]

    # front end, holds and preamp
    append text "
nfront b4 b3 b2 b1 b0 lo_n det_en det_null ain cerr4 cerr3 cerr2 cerr1 cerr0 det_os det_out gain_db best_db vdd 0 front
.model front rein_tank_front [dict get $options front]
nhold det_out smp1 smp2 swap vos pre hold1 hold2 vdd 0 holds
.model holds hold_cmp
rset det_set 0 1meg
"
    # Bridges with one threshold, because one between two thresholds gives
    # an unknown, which d_cosim passes to Icarus as x.
    set digital {}
    set analog {}
    foreach name $outputs {
        lappend digital ${name}_d
        lappend analog [string map {code b} $name]
    }
    append text "
atologic \[clk rst_n wake cmp_out mode_lo pre\] \[clk_d rst_n_d wake_d cmp_out_d mode_lo_d pre_d\] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal \[clk_d rst_n_d wake_d cmp_out_d mode_lo_d\] \[$digital\] cal_logic
.model cal_logic d_cosim simulation=\"ivlng\" sim_args=\[\"[dict get $options vvp]\"\] delay=100p
atoanalog \[[lrange $digital 0 end-1]\] \[[lrange $analog 0 end-1]\] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* comparator: decides while cmp_clk = !clk & cmp_en is high, holds while low
aclkinv clk_d clk_n_d clock_inverter
.model clock_inverter d_inverter rise_delay=30p fall_delay=30p
acmpclk \[clk_n_d cmp_en_d\] cmp_clk_d clock_gate
.model clock_gate d_and rise_delay=30p fall_delay=30p
alatch pre_d cmp_clk_d null null latch_q latch_qn decision
.model decision d_dlatch data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p rise_delay=30p fall_delay=30p ic=0
alatchout \[latch_q\] \[latch_a\] to_analog
bcmp cmp_out 0 v = v(latch_a) + v(meta) * (v(meta_level) - v(latch_a))
"

    # transient, digital waveforms and the model's gains at each run's end
    set control "
.control
pre_osdi [dict get $options front_osdi]
pre_osdi [dict get $options hold_osdi]
set num_threads=1
save v(gain_db) v(best_db)
tran 0.1n $stop 0 [dict get $options step]
eprvcd clk_d rst_n_d wake_d mode_lo_d cmp_out_d [join $digital " "] > [dict get $options vcd]
"
    foreach run $plan {
        set index [dict get $run index]
        set at [format %.10g [dict get $run read_time]]
        append control "meas tran gain_db_$index find v(gain_db) at=$at\n"
        append control "meas tran best_db_$index find v(best_db) at=$at\n"
    }
    append control ".endc\n"
    return "$text$control.end\n"
}

# Results of every run: the search's ended, clocks and code from the
# waveform, and the model's gain_db and best_db from the log's measures
proc search_deck::results {plan vcd log} {
    variable period
    set wave [logic::read_vcd $vcd]
    set bits {code0_d code1_d code2_d code3_d code4_d}
    set measured [dict create]
    if {[regexp -line {^.*non-increasing PWL.*$} $log line]} {
        error "search_deck: $line"
    }
    foreach line [split $log "\n"] {
        if {[regexp {^\s*((gain|best)_db_[0-9]+)\s*=\s*(\S+)} $line -> name kind value]} {
            if {![string is double -strict $value]} {
                error "search_deck: $name reads '$value'"
            }
            dict set measured $name $value
        }
    }
    set results {}
    foreach run $plan {
        set index [dict get $run index]
        set result [logic::search_result $wave clk_d done_d $bits \
            [dict get $run start_time] [dict get $run end] $period]
        foreach name [list gain_db_$index best_db_$index] key {gain_db best_db} {
            if {![dict exists $measured $name]} {
                error "search_deck: the log holds no $name"
            }
            dict set result $key [dict get $measured $name]
        }
        lappend results $result
    }
    list $wave $results
}

# Gain of every code over a range of one front-end parameter, one instance a
# value, in one DC sweep of a code source that drives the bits
proc search_deck::scan_deck {options parameter values table} {
    set text "* front-end gain against code over $parameter\n.param vdd=[dict get $options vdd]\n\n"
    append text "vsup vdd 0 {vdd}\nvcode code 0 0\nvhigh lo_n 0 {vdd}\nvzero zero 0 0\nvain ain 0 [dict get $options ain]\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {1 << $bit}]
        append text "bbit$bit b$bit 0 v = {vdd} * (floor(v(code) / $weight + 0.01) - 2 * floor(v(code) / [expr {2 * $weight}] + 0.01))\n"
    }
    set names {}
    set index 0
    foreach value $values {
        append text "nfront$index b4 b3 b2 b1 b0 lo_n zero zero ain zero zero zero zero zero zero det$index gain$index best$index vdd 0 front$index\n"
        append text ".model front$index rein_tank_front [dict get $options front] $parameter=$value\n"
        lappend names v(gain$index)
        incr index
    }
    append text "
.control
pre_osdi [dict get $options front_osdi]
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vcode 0 31 1
wrdata $table [join $names " "]
.endc
.end
"
}
