# Calibration yield of the front-end model with the search in d_cosim, over
# mismatch drawn from spreads measured on the transistor blocks at the corner

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach library {measure netlist circuit front_model spreads logic search_deck yield} {
    source [file join $here lib $library.tcl]
}

# Every corner draws from the same fixed seed, scaled by its own spreads.
set runs 500
set draw_seed 1
set loss_limit 0.25
set tone_emf 28.284e-3
set comparator_samples 8
set detector_samples 8
set bank_samples 16

proc main {} {
    global root runs draw_seed loss_limit tone_emf comparator_samples detector_samples bank_samples
    set folder [circuit::need SIGNOFF_DIR]
    set vdd [circuit::need SIGNOFF_VDD]
    set front_osdi [netlist::built $root build/model/rein_tank.osdi]
    set links {
        cal_fsm.vvp build/rtl/cal_fsm.vvp
        front.osdi build/model/rein_tank.osdi
        hold.osdi build/model/hold_cmp.osdi
    }
    cd $folder
    foreach {link path} $links {
        set target [netlist::built $root $path]
        file delete $link
        file link -symbolic $link $target
    }
    set started [clock milliseconds]

    # model at this corner
    set parameters [front_model::parameters $root $folder $vdd $front_osdi]
    set common [expr {[dict get $parameters v_null] + [dict get $parameters det_level_30]}]

    # comparator offset: trip of hold 2 less hold 1 at the detector's level
    netlist::write_file comparator.sp [spreads::comparator_deck $comparator_samples $common [dict get $parameters r_det]]
    netlist::run $folder comparator.sp comparator.dat
    set trips [spreads::comparator_trips comparator.dat $comparator_samples $vdd]
    lassign [spreads::statistics $trips] trip_mean trip_sigma

    # detector's tone-off level
    netlist::write_file detector_spread.sp [spreads::detector_deck $detector_samples [dict get $parameters swing]]
    file rename -force detector.dat detector_nominal.dat
    netlist::run $folder detector_spread.sp detector.dat
    lassign [spreads::statistics [spreads::detector_levels detector.dat $detector_samples]] off_mean off_sigma

    # each bank bit's capacitance step
    netlist::write_file bank.sp [spreads::bank_deck $bank_samples $vdd]
    netlist::run $folder bank.sp {bank_0.dat bank_1.dat bank_2.dat bank_4.dat bank_8.dat bank_16.dat}
    set bit_sigma {}
    dict for {bit steps} [spreads::bank_steps $bank_samples] {
        lassign [spreads::statistics $steps] mean sigma
        lappend bit_sigma [expr {$sigma / $mean}]
    }
    set measured [expr {([clock milliseconds] - $started) / 1000.0}]

    # draws: the comparator's offset is the negative of its trip
    yield::seed $draw_seed
    set plan_runs {}
    for {set run 0} {$run < $runs} {incr run} {
        set cerr {}
        foreach sigma $bit_sigma {
            lappend cerr [format %.6g [expr {$sigma * [yield::normal]}]]
        }
        set vos [format %.6g [expr {-($trip_mean + $trip_sigma * [yield::normal])}]]
        set det_os [format %.6g [expr {$off_sigma * [yield::normal]}]]
        lappend plan_runs [dict create start wake cerr $cerr det_os $det_os vos $vos]
    }

    # every search in one transient
    set plan [search_deck::plan $plan_runs]
    set options [dict create vdd $vdd ain $tone_emf front [front_model::assignments $parameters] \
        front_osdi front.osdi hold_osdi hold.osdi vvp ./cal_fsm.vvp vcd searches.vcd step 5n]
    netlist::write_file searches.sp [search_deck::deck $plan $options]
    set begin [clock milliseconds]
    set text [netlist::run $folder searches.sp searches.vcd]
    set searched [expr {([clock milliseconds] - $begin) / 1000.0}]
    lassign [search_deck::results $plan searches.vcd $text] wave results

    set losses {}
    set ended {}
    set handle [open searches.dat w]
    puts $handle "run code clocks ended gain_db best_db loss_db vos_mv det_os_mv"
    foreach result $results entry $plan_runs index [spreads::iota $runs] {
        set loss [expr {[dict get $result best_db] - [dict get $result gain_db]}]
        lappend losses $loss
        lappend ended [dict get $result ended]
        puts $handle [format "%d %s %s %s %.4f %.4f %.4f %.3f %.3f" $index [dict get $result code] \
            [dict get $result clocks] [dict get $result ended] [dict get $result gain_db] \
            [dict get $result best_db] $loss [expr {1000.0 * [dict get $entry vos]}] \
            [expr {1000.0 * [dict get $entry det_os]}]]
    }
    close $handle
    lassign [yield::cal_yield $losses $ended $loss_limit] percent worst

    measure::figure cal_yield_pct $percent %.1f
    measure::figure worst_loss_db $worst
    measure::figure runs $runs %d
    measure::figure vos_mean_mv [expr {-1000.0 * $trip_mean}]
    measure::figure vos_sigma_mv [expr {1000.0 * $trip_sigma}]
    measure::figure det_off_sigma_mv [expr {1000.0 * $off_sigma}]
    for {set bit 0} {$bit < 5} {incr bit} {
        measure::figure cerr${bit}_sigma_pct [expr {100.0 * [lindex $bit_sigma $bit]}]
    }
    measure::figure spread_seconds $measured %.0f
    measure::figure search_seconds $searched %.1f
}

if {[catch main message]} {
    puts stderr "model_mc: $message"
    exit 1
}
