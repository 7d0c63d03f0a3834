# Mismatch spreads of the transistor blocks at a corner, for the model's
# mismatch sets: the hold and comparator's offset, the detector's tone-off
# level and each bank bit's capacitance. Every sample is its own instance
# in one deck, so each draws its own mismatch.

namespace eval spreads {
    variable tone 2.44e9

    # comparator ramp at 80 MHz: in every step hold 1 tracks the common
    # level, hold 2 tracks the common level plus the step's difference, and
    # the comparator decides, so both holds are refreshed as in the search
    variable ramp_start 10e-9
    variable ramp_phase 12.5e-9
    variable ramp_steps 17
    variable ramp_span 12e-3

    # detector: the null as in the search with the tone on, then no tone
    variable null_window {12.6e-9 87.6e-9}
    variable tone_off 150e-9
    variable off_window {165e-9 195e-9}
    variable detector_stop 195e-9
}

proc spreads::header {} {
    set text ".include [circuit::need SIGNOFF_HEADER]\n.include [circuit::need SIGNOFF_NETLIST]\n"
    append text "* mismatch on in every instance of this deck\n.param MC_MM_SWITCH=1\n"
    return $text
}

# Levels of hold 2 less hold 1 at each step of the ramp
proc spreads::ramp_levels {} {
    variable ramp_steps
    variable ramp_span
    set levels {}
    for {set k 0} {$k < $ramp_steps} {incr k} {
        lappend levels [expr {-$ramp_span + 2.0 * $ramp_span * $k / ($ramp_steps - 1)}]
    }
    return $levels
}

proc spreads::comparator_deck {samples common resistance} {
    variable ramp_start
    variable ramp_phase
    variable ramp_steps
    set cycle [expr {3 * $ramp_phase}]
    set stop [expr {$ramp_start + $ramp_steps * $cycle + 8e-9}]
    set text "* rein_tank hold and comparator offset, one ramp a sample\n[header]"
    append text "vsup vdd 0 {vdd}\n"

    # common level while hold 1 tracks, the step's difference added from the
    # edge where hold 2 starts, as the detector moves with the code
    set points "0 $common"
    foreach level [ramp_levels] k [iota $ramp_steps] {
        set start [expr {$ramp_start + $k * $cycle}]
        set second [expr {$start + $ramp_phase}]
        set value [expr {$common + $level}]
        append points " $second $common [expr {$second + 100e-12}] $value"
        append points " [expr {$start + $cycle}] $value [expr {$start + $cycle + 100e-12}] $common"
    }
    append text "vsource source 0 pwl($points)\n"

    # controls through 50 ohm with 200 ps edges
    set width [expr {$ramp_phase - 200e-12}]
    append text "vs1 s1 0 pulse(0 {vdd} $ramp_start 200p 200p $width $cycle)\n"
    append text "vs2 s2 0 pulse(0 {vdd} [expr {$ramp_start + $ramp_phase}] 200p 200p $width $cycle)\n"
    append text "vck ck 0 pulse(0 {vdd} [expr {$ramp_start + 2 * $ramp_phase + 200e-12}] 200p 200p [expr {$ramp_phase - 1e-9}] $cycle)\n"
    append text "rs1 s1 smp1 50\nrs2 s2 smp2 50\nrck ck cmp_clk 50\nvswap swap 0 0\n"
    for {set sample 0} {$sample < $samples} {incr sample} {
        append text "rsource$sample source det$sample $resistance\n"
        append text "cdet$sample det$sample 0 60f\n"
        append text "xhold$sample det$sample smp1 smp2 swap cmp_clk vdd 0 out$sample hold_cmp\n"
        append text "cout$sample out$sample 0 5f\n"
    }
    set nodes {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend nodes v(out$sample)
    }
    set control [circuit::control_head]
    append control "save $nodes\ntran 20p $stop\nlinearize $nodes\nwrdata comparator.dat $nodes\n.endc"
    circuit::finish $text $control
}

proc spreads::iota {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

# Trip level (hold 2 less hold 1) of every sample from its latched
# decisions, read 6 ns into the next step
proc spreads::comparator_trips {file samples vdd} {
    variable ramp_start
    variable ramp_phase
    set cycle [expr {3 * $ramp_phase}]
    set table [measure::read_table $file]
    set times [measure::column $table time]
    set levels [ramp_levels]
    set trips {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        set values [measure::column $table v(out$sample)]
        set decisions {}
        foreach k [iota [llength $levels]] {
            set time [expr {$ramp_start + ($k + 1) * $cycle + 6e-9}]
            set level [measure::interpolate $times $values $time]
            lappend decisions [expr {$level > 0.5 * $vdd ? 1 : 0}]
        }
        lappend trips [measure::trip_point $levels $decisions]
    }
    return $trips
}

# Detector instances, each with its own bias, nulled with the tone on. The
# idle hold is taken as its input capacitance, to keep the deck small.
proc spreads::detector_deck {samples amplitude} {
    variable tone
    variable null_window
    variable tone_off
    variable detector_stop
    lassign $null_window start end
    set text "* rein_tank detector tone-off level with mismatch\n[header]"
    append text "
vsup vdd 0 {vdd}
bswing swing 0 v = (time < $tone_off ? $amplitude : 0)
btp outp 0 v = {vdd} + 0.5 * v(swing) * sin(6.283185307 * $tone * time)
btn outn 0 v = {vdd} - 0.5 * v(swing) * sin(6.283185307 * $tone * time)
vdet det_en 0 pwl(0 0 $start 0 [expr {$start + 100e-12}] {vdd})
vnull det_null 0 pwl(0 0 $start 0 [expr {$start + 100e-12}] {vdd} $end {vdd} [expr {$end + 100e-12}] 0)
xbufdet det_en 0 0 vdd vdd det_a sky130_fd_sc_hd__buf_2
xbufnull det_null 0 0 vdd vdd null_a sky130_fd_sc_hd__buf_2
"
    set nodes {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        append text "iref$sample 0 iref$sample 20u\n"
        append text "xbias$sample iref$sample vdd 0 cg$sample cas$sample sink$sample vb$sample bias\n"
        append text "xdet$sample outp outn det_a null_a 0 vb$sample vdd 0 out$sample env_det\n"
        append text "cload$sample out$sample 0 60f\n"
        lappend nodes v(out$sample)
    }
    set control [circuit::control_head]
    append control "save $nodes\ntran 20p $detector_stop 0 20p\nlinearize $nodes\nwrdata detector.dat $nodes\n.endc"
    circuit::finish $text $control
}

proc spreads::detector_levels {file samples} {
    variable off_window
    lassign $off_window t1 t2
    set table [measure::read_table $file]
    set times [measure::column $table time]
    set levels {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend levels [measure::settled_level $times [measure::column $table v(out$sample)] $t1 $t2 1.6393e-9 1e-3]
    }
    return $levels
}

# Bank instances at code 0 and at each bit alone, one .ac at the tone per code
proc spreads::bank_deck {samples vdd} {
    variable tone
    set text "* rein_tank bank capacitance with mismatch\n[header]"
    append text "vsup vdd 0 {vdd}\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vcode$bit code$bit 0 0\n"
        append text "xbuf$bit code$bit 0 0 vdd vdd b$bit sky130_fd_sc_hd__buf_2\n"
    }
    append text "xbuflo vdd 0 0 vdd vdd lo_a sky130_fd_sc_hd__buf_2\n"
    set lets ""
    set names {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        append text "xbank$sample t${sample}p t${sample}n b0 b1 b2 b3 b4 lo_a vdd 0 tank_bank\n"
        append text "vt${sample}p t${sample}p 0 dc {vdd} ac 0.5\n"
        append text "vt${sample}n t${sample}n 0 dc {vdd} ac 0.5 180\n"
        append lets "let y$sample = (i(vt${sample}n) - i(vt${sample}p)) / 2\n"
        lappend names y$sample
    }
    set control [circuit::control_head]
    foreach code {0 1 2 4 8 16} {
        for {set bit 0} {$bit < 5} {incr bit} {
            append control "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append control "ac lin 1 $tone $tone\n$lets"
        append control "wrdata bank_$code.dat $names\ndestroy all\n"
    }
    append control ".endc"
    circuit::finish $text $control
}

# Relative capacitance step of every bit in every sample: bit -> list
proc spreads::bank_steps {samples} {
    variable tone
    set omega [expr {2.0 * acos(-1.0) * $tone}]
    set base [measure::read_table bank_0.dat]
    set steps {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set table [measure::read_table bank_[expr {1 << $bit}].dat]
        set values {}
        for {set sample 0} {$sample < $samples} {incr sample} {
            set on [lindex [measure::complex_column $table y$sample] 0 1]
            set off [lindex [measure::complex_column $base y$sample] 0 1]
            lappend values [expr {($on - $off) / $omega}]
        }
        dict set steps $bit $values
    }
    return $steps
}

# Mean and sample standard deviation
proc spreads::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "spreads: a spread needs two or more values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}
