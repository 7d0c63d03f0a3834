# Whole-circuit decks shared by the command benches

namespace eval circuit {
    namespace export need digital_level finish
}

proc circuit::need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is unset; run this bench through signoff"
    }
    return $env($name)
}

proc circuit::control_head {} {
    return "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
"
}

# Models, cells, source, load and supplies, ramped with the reference from
# zero or steady
proc circuit::common_part {root ramp} {
    set header [need SIGNOFF_HEADER]
    set cells [need SIGNOFF_NETLIST]
    set text "* rein_tank whole circuit\n"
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
+ det_en det_null det_set smp1 smp2 swap cmp_en lo_n clk cmp_out det_out rein_tank
}
    return $text
}

proc circuit::digital_level {node value} {
    if {$value} {
        return "v$node $node 0 {vdd}\n"
    }
    return "v$node $node 0 0\n"
}

# Kit cells that the deck uses, the corner's parameters again (the last
# .param of a name wins in ngspice), then the control block
proc circuit::finish {body control} {
    set corner ".param vdd=[need SIGNOFF_VDD]\n.param lcoil_scale=[need SIGNOFF_LCOIL_SCALE]\n"
    return "$body\n[netlist::kit_cells $body]\n$corner\n$control\n.end\n"
}

# 32-code .ac of the whole circuit, high mode, through the same kit cells
proc circuit::ac_deck {root vdd points fstart fstop} {
    set text [common_part $root 0]
    append text "
vtp ep 0 dc 0 ac 0.5
vtn en 0 dc 0 ac 0.5 180
vclk clk 0 0
"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text [digital_level code$bit 0]
    }
    foreach {node value} {det_en 0 det_null 0 det_set 0 smp1 0 smp2 0 swap 0 cmp_en 0 lo_n 1} {
        append text [digital_level $node $value]
    }
    set control [control_head]
    for {set code 0} {$code < 32} {incr code} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            append control "alter vcode$bit dc = $level\n"
        }
        append control "ac lin $points $fstart $fstop\n"
        append control "let gain = v(outp,outn) / v(inp,inn)\n"
        append control [format "wrdata ac_%02d.dat gain\n" $code]
        append control "destroy all\n"
    }
    append control ".endc"
    finish $text $control
}

# Gain of every code from a 32-code .ac in the run folder: gains at 2.44 GHz,
# gains at the band edges, best code and its gain. With edges 0 the sweep
# covers only the tone.
proc circuit::code_gains {root folder vdd {edges 1}} {
    set files {}
    for {set each 0} {$each < 32} {incr each} {
        lappend files [format ac_%02d.dat $each]
    }
    if {$edges} {
        netlist::write_file ac.sp [ac_deck $root $vdd 76 2.405e9 2.480e9]
    } else {
        netlist::write_file ac.sp [ac_deck $root $vdd 3 2.43e9 2.45e9]
    }
    netlist::run $folder ac.sp $files
    set centre {}
    set band {}
    for {set each 0} {$each < 32} {incr each} {
        set ac [measure::read_table [lindex $files $each]]
        lappend centre [measure::gain_db_at $ac gain 2.44e9]
        if {$edges} {
            lappend band [list [measure::gain_db_at $ac gain 2.405e9] [measure::gain_db_at $ac gain 2.480e9]]
        }
    }
    set codes {}
    for {set each 0} {$each < 32} {incr each} {
        lappend codes $each
    }
    lassign [measure::best_code $codes $centre] best best_gain
    list $centre $band $best $best_gain
}
