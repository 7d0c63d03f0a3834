# Gain, match and noise from 2.2 to 2.7 GHz at the code that a calibration finds

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib netlist.tcl]
source [file join $here .. lib curves.tcl]

set span {2.2e9 2.7e9 501}
set z0 100.0

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_LCOIL_SCALE SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "curves: $name is unset; run this bench through signoff"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# One .ac a mode and a .noise in high mode, at the code given
proc wide_deck {code} {
    global root env vdd span
    lassign $span start stop points
    set body "* rein_tank gain, match and noise at code $code\n"
    append body ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append body [netlist::flatten [file join $root bench lib dut.sp] $root]
    append body [netlist::flatten [file join $root bench load source.sp] $root]
    append body {
* 100 ohm port, EMF floating on a high-value reference
vemf e1 en dc 0 ac 1
vsense e1 ep dc 0
rref en 0 1G
xsrc ep en inp inn 0 source_net
}
    set sweep "lin $points $start $stop"
    set control ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nop\n"

    # The source arms are held at 290 K as in the noise bench.
    append control "let arm = 16.85 - @rref\[temp\]\n"
    append control "alter @r.xsrc.rsp\[dtemp\] = \$&arm\nalter @r.xsrc.rsn\[dtemp\] = \$&arm\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append control "alter vb$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]\n"
    }
    foreach mode {high low} {
        if {$mode eq "low"} {
            append control "alter vlo dc = 0\n"
        }
        append control "ac $sweep\n"
        append control "let vport = v(xsrc.sp) - v(xsrc.sn)\nlet iport = i(vsense)\n"
        append control "let gain = v(outp,outn) / v(inp,inn)\n"
        append control "wrdata wide_$mode.dat vport iport gain\n"
        if {$mode eq "high"} {
            append control "noise v(outp,outn) vemf $sweep\n"

            # noise leaves its integrated plot current, and the spectra are in the one before
            append control "setplot previous\nwrdata noise_high.dat inoise_spectrum\n"
        }
    }
    append control ".endc\n"

    # The corner's parameters go last, because the last .param of a name wins in ngspice.
    set corner ".param vdd=$vdd\n.param lcoil_scale=$env(SIGNOFF_LCOIL_SCALE)\n"
    return "$body\n[netlist::kit_cells $body]\n$corner\n$control.end\n"
}

proc main {} {
    global root folder vdd z0

    # calibration from power-up, in this run folder
    set status [catch {exec tclsh [file join $root bench calib.tcl] main 2>@1} output]
    netlist::write_file [file join $folder calib.log] "$output\n"
    if {$status} {
        error "the calibration failed: [lindex [split $output \n] end]"
    }
    set code [curves::printed_figure $output cal_code]
    cd $folder

    # bank code and detector during the search, up to one clock after done
    set search [measure::read_table search.dat]
    set times [measure::column $search time]
    set threshold [expr {$vdd / 2.0}]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [measure::column $search v(xdut.b$bit)]
    }
    set codes [curves::steady_codes $times [curves::code_trace $bits $threshold] 1e-9]
    set end [curves::search_end $times [measure::column $search v(rst_n)] [measure::column $search v(done)] \
        $threshold 25e-9]
    set rows {}
    foreach t $times value $codes det [measure::column $search v(det_out)] \
            hold1 [measure::column $search v(xdut.xhold.hold1)] hold2 [measure::column $search v(xdut.xhold.hold2)] \
            done [measure::column $search v(done)] {
        if {$t > $end} {
            break
        }
        lappend rows [list [expr {$t * 1e9}] $value $det $hold1 $hold2 $done]
    }
    curves::write_columns trace.dat "time_ns code det_out_v hold1_v hold2_v done_v" $rows

    # wide sweep at the calibrated code
    netlist::write_file wide.sp [wide_deck $code]
    netlist::run $folder wide.sp {wide_high.dat wide_low.dat noise_high.dat}
    set rows [curves::wide_rows [measure::read_table wide_high.dat] [measure::read_table wide_low.dat] \
        [measure::read_table noise_high.dat] $z0 $z0]
    curves::write_columns wide.dat "frequency_ghz gain_high_db gain_low_db s11_high_db s11_low_db nf_high_db" $rows

    foreach name {f high low s11_high s11_low nf} index {0 1 2 3 4 5} {
        set column($name) {}
        foreach row $rows {
            lappend column($name) [lindex $row $index]
        }
    }
    lassign [curves::largest $column(f) $column(high)] peak peak_f
    lassign [curves::largest $column(f) $column(low)] low_peak low_peak_f
    measure::figure cal_code $code %d
    foreach name {best_code cal_err_db} {
        measure::figure $name [curves::printed_figure $output $name]
    }
    measure::figure peak_gain_db $peak
    measure::figure peak_ghz $peak_f
    foreach f {2.405 2.44 2.48} {
        measure::figure gain_[string map {. {}} [format %.3f $f]]_db [measure::interpolate $column(f) $column(high) $f]
    }
    measure::figure low_peak_gain_db $low_peak
    measure::figure low_peak_ghz $low_peak_f
    measure::figure low_gain_2440_db [measure::interpolate $column(f) $column(low) 2.44]
    foreach mode {high low} {
        measure::figure s11_${mode}_db [lindex [curves::largest $column(f) $column(s11_$mode) 2.405 2.48] 0]
    }
    measure::figure nf_2440_db [measure::interpolate $column(f) $column(nf) 2.44]
}

if {[catch main message]} {
    puts stderr "curves: $message"
    exit 1
}
