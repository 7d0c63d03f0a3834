# Calibration from power-up, whole circuit on transistors, search in d_cosim

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib netlist.tcl]

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "calib: $name is unset; run this bench through signoff"
    }
    return $env($name)
}

# Bench timing
set clock_period 25e-9
set release_time 200e-9
set clocks_allowed 48
set tone_peak 14.142e-3
set tone_frequency 2.44e9

# Shared part of every deck: models, cells, source, load and supplies,
# ramped with the reference from zero or steady for the .ac
proc common_part {root folder ramp} {
    set header [need SIGNOFF_HEADER]
    set cells [need SIGNOFF_NETLIST]
    set text "* rein_tank calibration\n"
    append text ".include $header\n.include $cells\n"
    append text [netlist::flatten [file join $root ip rein_tank.sp] $root]
    append text [netlist::flatten [file join $root bench load source.sp] $root]
    append text [netlist::flatten [file join $root bench load mixer_gm.sp] $root]
    if {$ramp} {
        append text "
vsup vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 20u)
"
    } else {
        append text "
vsup vdd 0 {vdd}
iref 0 iref 20u
"
    }
    append text {
vmix vdd_mix 0 {vdd}

* 100 ohm source and the mixer load
rref en 0 1G
xsrc ep en inp inn 0 source_net
xload outp outn vdd_mix 0 mixer_gm

xdut inp inn outp outn iref vdd 0 code0 code1 code2 code3 code4
+ det_en smp1 smp2 swap cmp_en lo_n clk cmp_out det_out rein_tank
}
    return $text
}

proc digital_level {node value} {
    if {$value} {
        return "v$node $node 0 {vdd}\n"
    }
    return "v$node $node 0 0\n"
}

# Search logic in d_cosim, loaded from a link in the run folder because
# ngspice lowercases the path. The bridges drive kit cells only. One threshold
# for both levels of the clock bridge, because an unknown between two
# thresholds gives Icarus two rising edges for every real one.
proc fsm_part {} {
    return {
xclkbuf clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xrstbuf rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdonebuf done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
cdone done 0 5f
atologic [clk rst_n wake cmp_out mode_lo] [clk_d rst_n_d wake_d cmp_out_d mode_lo_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [clk_d rst_n_d wake_d cmp_out_d mode_lo_d]
+ [code4_d code3_d code2_d code1_d code0_d det_en_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["./cal_fsm.vvp"] delay=100p
atoanalog [code4_d code3_d code2_d code1_d code0_d det_en_d smp1_d smp2_d swap_d cmp_en_d lo_n_d done_d]
+ [code4 code3 code2 code1 code0 det_en smp1 smp2 swap cmp_en lo_n done_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
}
}

# Kit cells that the deck uses, the corner's parameters again (the last
# .param of a name wins in ngspice), then the control block
proc finish {body control} {
    set corner ".param vdd=[need SIGNOFF_VDD]\n.param lcoil_scale=[need SIGNOFF_LCOIL_SCALE]\n"
    return "$body\n[netlist::kit_cells $body]\n$corner\n$control\n.end\n"
}

set control_head "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
"

# Transient from power-up with the search running
proc transient_deck {root folder} {
    global clock_period release_time clocks_allowed tone_peak tone_frequency control_head
    set stop [expr {$release_time + $clocks_allowed * $clock_period + 100e-9}]
    set high [expr {$clock_period / 2 - 200e-12}]
    set text [common_part $root $folder 1]
    append text "
* tone on from the start
vtp ep 0 sin(0 $tone_peak $tone_frequency)
vtn en 0 sin(0 -$tone_peak $tone_frequency)

* 40 MHz clock and rst_n through 50 ohm, rst_n released at [expr {$release_time * 1e9}] ns
vclk clk_source 0 pulse(0 {vdd} [expr {$clock_period / 2}] 200p 200p $high $clock_period)
rclk clk_source clk_pin 50
vrst rst_source 0 pwl(0 0 $release_time 0 [expr {$release_time + 200e-12}] {vdd})
rrst rst_source rst_pin 50
vwake wake 0 0
vmode mode_lo 0 0
"
    append text [fsm_part]
    set nodes "v(clk) v(rst_n) v(done) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(det_out)"
    # A 10 ps step limit stalls the transient at the first clock edge of the
    # supply ramp (timestep too small on the rst_n source), so the tone sets
    # the step instead.
    set control "$control_head
save $nodes
tran 100p $stop
linearize $nodes
wrdata search.dat $nodes
.endc"
    finish $text $control
}

# Detector with the code held and det_en forced on, tone on then off
proc tail_deck {root folder code} {
    global tone_peak tone_frequency control_head
    set text [common_part $root $folder 1]
    append text "
* tone off at 300 ns
btp ep 0 v = $tone_peak * sin(6.283185307 * $tone_frequency * time) * (time < 300n ? 1 : 0)
btn en 0 v = -$tone_peak * sin(6.283185307 * $tone_frequency * time) * (time < 300n ? 1 : 0)

* code held, detector on, hold and comparator idle
vclk clk 0 0
"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [digital_level code$bit [expr {($code >> $bit) & 1}]]
    }
    foreach {node value} {det_en 1 smp1 0 smp2 0 swap 0 cmp_en 0 lo_n 1} {
        append text [digital_level $node $value]
    }
    set control "$control_head
save v(det_out)
tran 50p 550n 0 20p
linearize v(det_out)
wrdata tail.dat v(det_out)
.endc"
    finish $text $control
}

# 32-code .ac over the band through the same kit cells
proc ac_deck {root folder vdd} {
    global control_head
    set text [common_part $root $folder 0]
    append text "
vtp ep 0 dc 0 ac 0.5
vtn en 0 dc 0 ac 0.5 180
vclk clk 0 0
"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [digital_level code$bit 0]
    }
    foreach {node value} {det_en 0 smp1 0 smp2 0 swap 0 cmp_en 0 lo_n 1} {
        append text [digital_level $node $value]
    }
    set control $control_head
    for {set code 0} {$code < 32} {incr code} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            append control "alter vcode$bit dc = $level\n"
        }
        append control "ac lin 76 2.405e9 2.480e9\n"
        append control "let gain = v(outp,outn) / v(inp,inn)\n"
        append control [format "wrdata ac_%02d.dat gain\n" $code]
        append control "destroy all\n"
    }
    append control ".endc"
    finish $text $control
}

# Detector level against code, tone on less tone off
proc sweep {} {
    global root
    set folder [need SIGNOFF_DIR]
    cd $folder
    set handle [open det_sweep.dat w]
    puts $handle "code det_mv"
    for {set code 0} {$code < 32} {incr code} {
        set deck [format tail_%02d.sp $code]
        set data [format tail_%02d.dat $code]
        netlist::write_file $deck [string map [list tail.dat $data] [tail_deck $root $folder $code]]
        netlist::run $folder $deck $data
        set level [detector_level $data]
        puts $handle "$code $level"
        measure::figure [format det_mv_%02d $code] $level
    }
    close $handle
}

proc detector_level {file} {
    set tail [measure::read_table $file]
    set times [measure::column $tail time]
    set level [measure::column $tail v(det_out)]
    set on [measure::mean_between $times $level 200e-9 300e-9]
    set off [measure::mean_between $times $level 450e-9 550e-9]
    expr {1000.0 * ($on - $off)}
}

proc main {} {
    global root release_time clock_period clocks_allowed
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set vvp [file join $root build rtl cal_fsm.vvp]
    if {![file exists $vvp]} {
        error "calib: no $vvp (run make build)"
    }
    cd $folder
    file delete cal_fsm.vvp
    file link -symbolic cal_fsm.vvp $vvp

    # search from power-up
    netlist::write_file search.sp [transient_deck $root $folder]
    netlist::run $folder search.sp search.dat
    set table [measure::read_table search.dat]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [measure::column $table v(xdut.b$bit)]
    }
    set result [measure::search_result [measure::column $table time] \
        [measure::column $table v(clk)] [measure::column $table v(rst_n)] \
        [measure::column $table v(done)] $bits [expr {$vdd / 2.0}]]
    set code [dict get $result code]

    # detector level at the calibrated code
    netlist::write_file tail.sp [tail_deck $root $folder $code]
    netlist::run $folder tail.sp tail.dat
    set det_mv [detector_level tail.dat]

    # gain against code
    set files {}
    for {set each 0} {$each < 32} {incr each} {
        lappend files [format ac_%02d.dat $each]
    }
    netlist::write_file ac.sp [ac_deck $root $folder $vdd]
    netlist::run $folder ac.sp $files
    set codes {}
    set centre {}
    for {set each 0} {$each < 32} {incr each} {
        set ac [measure::read_table [lindex $files $each]]
        lappend codes $each
        lappend centre [measure::gain_db_at $ac gain 2.44e9]
        if {$each == $code} {
            set low_edge [measure::gain_db_at $ac gain 2.405e9]
            set high_edge [measure::gain_db_at $ac gain 2.480e9]
        }
    }
    lassign [measure::best_code $codes $centre] best best_gain

    measure::figure cal_code $code %d
    measure::figure cal_clocks [dict get $result clocks] %d
    measure::figure cal_ended [dict get $result ended] %d
    measure::figure best_code $best %d
    measure::figure cal_err_db [expr {$best_gain - [lindex $centre $code]}]
    measure::figure gain_2405_db $low_edge
    measure::figure gain_2480_db $high_edge
    measure::figure det_mv $det_mv
}

set action [expr {[llength $argv] > 0 ? [lindex $argv 0] : "main"}]
if {$action ni {main sweep}} {
    puts stderr "calib: unknown action $action"
    exit 1
}
if {[catch $action message]} {
    puts stderr "calib: $message"
    exit 1
}
