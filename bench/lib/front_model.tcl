# Parameters of the front-end model (model/rein_tank.va) from block runs at
# the corner, and the model's own runs

namespace eval front_model {
    variable tone 2.44e9
    variable low_frequency 1e7
    variable emf_30dbm 28.284e-3

    # bank configurations of the block run: name, code, lo_n
    variable bank_cases {
        0 0 1
        1 1 1
        2 2 1
        4 4 1
        8 8 1
        16 16 1
        low 0 0
    }

    # detector run: the null as in the search, the level set at the
    # reference amplitude (the search sets it near the best code), then that
    # swing, 3 dB and 6 dB below it, none, and none with a 10 uA test current
    # into det_out
    variable det_null {12.6e-9 87.6e-9}
    variable det_set {87.6e-9 237.6e-9}
    variable det_steps {300e-9 345e-9 390e-9 435e-9}
    variable det_windows {
        on {270e-9 300e-9}
        on3 {315e-9 345e-9}
        on6 {360e-9 390e-9}
        off {405e-9 435e-9}
        load {450e-9 480e-9}
    }
    variable det_stop 480e-9
    variable det_test_current 10e-6
    variable block 1.6393e-9
    variable tolerance 1e-3
}

# Differential admittance of a block driven by two sources, from the
# currents that the sources carry (ngspice's sign: into the + terminal)
proc front_model::admittance {current_p current_n} {
    measure::cmul [measure::csub $current_n $current_p] {0.5 0.0}
}

# Differential admittance of one block from a table of source currents
proc front_model::block_y {values name} {
    admittance [dict get $values i_${name}_p] [dict get $values i_${name}_n]
}

# Conductance and capacitance of an admittance at angular frequency omega
proc front_model::g_c {admittance omega} {
    list [lindex $admittance 0] [expr {[lindex $admittance 1] / $omega}]
}

# Series R and L from the coil's admittance at a low frequency, and its
# shunt capacitance from the admittance at the tone. The shunt still shows
# at the low frequency (0.3 % of the inductance at 10 MHz), so the fit is
# repeated with it taken off.
proc front_model::coil {low_admittance omega_low tone_admittance omega} {
    set capacitance 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set branch_low [measure::csub $low_admittance [list 0.0 [expr {$omega_low * $capacitance}]]]
        set impedance [measure::cdiv {1.0 0.0} $branch_low]
        set resistance [lindex $impedance 0]
        set inductance [expr {[lindex $impedance 1] / $omega_low}]
        if {$inductance <= 0.0} {
            error "front_model: the coil shows no inductance at the low frequency"
        }
        set branch [measure::cdiv {1.0 0.0} [list $resistance [expr {$omega * $inductance}]]]
        set capacitance [expr {[lindex [measure::csub $tone_admittance $branch] 1] / $omega}]
    }
    list $resistance $inductance $capacitance
}

# Square law with soft compression, level = s / (1 + s / v_sat) with
# s = k x and x the swing squared, through the levels at x and x / 2.
# v_sat is negative where the detector expands between the two.
proc front_model::detector_fit {square level level_3db} {
    if {$square <= 0.0 || $level <= 0.0 || $level_3db <= 0.0} {
        error "front_model: detector fit needs positive levels (got [format %.4g $level] and [format %.4g $level_3db] V)"
    }
    set ratio [expr {$level / $level_3db}]
    if {$ratio <= 1.0 || $ratio >= 3.0} {
        error "front_model: detector levels [format %.4g $level] and [format %.4g $level_3db] V are no square law"
    }
    set compression [expr {(2.0 - $ratio) / ($ratio - 1.0)}]
    set k [expr {$level * (1.0 + $compression) / $square}]
    if {abs($compression) < 1e-6} {
        return [list $k 1e6]
    }
    list $k [expr {$k * $square / $compression}]
}

proc front_model::detector_level {k v_sat square} {
    set s [expr {$k * $square}]
    expr {$s / (1.0 + $s / $v_sat)}
}

# Block deck: core two-port, input divider, bank configurations, mixer load,
# detector input and coil, each driven differentially at the tank with the
# tank's DC, in one deck
proc front_model::block_deck {root vdd} {
    variable tone
    variable low_frequency
    variable bank_cases
    set text "* rein_tank model: block admittances\n"
    append text ".include [circuit::need SIGNOFF_HEADER]\n.include [circuit::need SIGNOFF_NETLIST]\n"
    foreach file {bench/load/source.sp bench/load/mixer_gm.sp ip/coil.sp} {
        append text [netlist::flatten [file join $root $file] $root]
    }
    append text {
vsup vdd 0 {vdd}
vmix vdd_mix 0 {vdd}

* core with pins driven, tank held
iref1 0 iref1 20u
xbias1 iref1 vdd 0 cg1 cas1 sink1 det1 bias
xcore1 pin1p pin1n t1p t1n cg1 cas1 sink1 vdd 0 lna_core
cpin1p pin1p drive1p 1
cpin1n pin1n drive1n 1
vdrive1p drive1p 0 dc 0 ac 0.5
vdrive1n drive1n 0 dc 0 ac 0.5 180
vt1p t1p 0 dc {vdd} ac 0
vt1n t1n 0 dc {vdd} ac 0

* core with pins held, tank driven
iref2 0 iref2 20u
xbias2 iref2 vdd 0 cg2 cas2 sink2 det2 bias
xcore2 pin2p pin2n t2p t2n cg2 cas2 sink2 vdd 0 lna_core
cpin2p pin2p 0 1
cpin2n pin2n 0 1
vt2p t2p 0 dc {vdd} ac 0.5
vt2n t2n 0 dc {vdd} ac 0.5 180

* 100 ohm source into the core, tank held
iref3 0 iref3 20u
xbias3 iref3 vdd 0 cg3 cas3 sink3 det3 bias
xcore3 pin3p pin3n t3p t3n cg3 cas3 sink3 vdd 0 lna_core
vemf3p emf3p 0 dc 0 ac 0.5
vemf3n emf3n 0 dc 0 ac 0.5 180
xsrc3 emf3p emf3n pin3p pin3n 0 source_net
vt3p t3p 0 dc {vdd} ac 0
vt3n t3n 0 dc {vdd} ac 0

* mixer load
xload tlp tln vdd_mix 0 mixer_gm
vtlp tlp 0 dc {vdd} ac 0.5
vtln tln 0 dc {vdd} ac 0.5 180

* detector input, off as in the whole circuit's .ac
iref4 0 iref4 20u
xbias4 iref4 vdd 0 cg4 cas4 sink4 det4 bias
xdet tdp tdn det_a null_a 0 det4 vdd 0 det_out env_det
xbufdet 0 0 0 vdd vdd det_a sky130_fd_sc_hd__buf_2
xbufnull 0 0 0 vdd vdd null_a sky130_fd_sc_hd__buf_2
cdet det_a 0 3f
cnull null_a 0 3f
vtdp tdp 0 dc {vdd} ac 0.5
vtdn tdn 0 dc {vdd} ac 0.5 180

* coil
xcoil tcp tcn vdd coil
vtcp tcp 0 dc {vdd} ac 0.5
vtcn tcn 0 dc {vdd} ac 0.5 180
}

    # bank configurations, each behind the kit buffers that drive it
    append text "\n* bank configurations\n"
    set vectors {}
    foreach {name code lo} $bank_cases {
        set node "bank_$name"
        set bits ""
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
            append text "vcode_${name}_$bit code_${name}_$bit 0 $level\n"
            append text "xbuf_${name}_$bit code_${name}_$bit 0 0 vdd vdd b_${name}_$bit sky130_fd_sc_hd__buf_2\n"
            append text "cb_${name}_$bit b_${name}_$bit 0 3f\n"
            append bits " b_${name}_$bit"
        }
        set level [expr {$lo ? "{vdd}" : "0"}]
        append text "vlo_$name lo_$name 0 $level\n"
        append text "xbuflo_$name lo_$name 0 0 vdd vdd lo_a_$name sky130_fd_sc_hd__buf_2\n"
        append text "clo_$name lo_a_$name 0 3f\n"
        append text "xbank_$name ${node}p ${node}n$bits lo_a_$name vdd 0 tank_bank\n"
        append text "v${node}p ${node}p 0 dc {vdd} ac 0.5\n"
        append text "v${node}n ${node}n 0 dc {vdd} ac 0.5 180\n"
        lappend vectors $node
    }

    # admittances as currents, written at the low frequency and the tone
    set lets ""
    set names {}
    foreach {name plus minus} [list core21 vt1p vt1n core22 vt2p vt2n load vtlp vtln detector vtdp vtdn coil vtcp vtcn] {
        append lets "let i_${name}_p = i($plus)\nlet i_${name}_n = i($minus)\n"
        lappend names i_${name}_p i_${name}_n
    }
    foreach node $vectors {
        append lets "let i_${node}_p = i(v${node}p)\nlet i_${node}_n = i(v${node}n)\n"
        lappend names i_${node}_p i_${node}_n
    }
    append lets "let pin_ratio = v(pin3p) - v(pin3n)\n"
    lappend names pin_ratio
    set control [circuit::control_head]
    append control "op\n"
    append control "ac lin 1 $low_frequency $low_frequency\n$lets"
    append control "wrdata blocks_low.dat $names\n"
    append control "ac lin 1 $tone $tone\n$lets"
    append control "wrdata blocks_tone.dat $names\n"
    append control ".endc"
    circuit::finish $text $control
}

# Detector alone with its bias and its next stage, the tank swing driven
proc front_model::detector_deck {root amplitude} {
    variable tone
    variable det_null
    variable det_set
    variable det_steps
    variable det_stop
    variable det_test_current
    set text "* rein_tank model: detector transfer\n"
    append text ".include [circuit::need SIGNOFF_HEADER]\n.include [circuit::need SIGNOFF_NETLIST]\n"
    lassign $det_null null_start null_end
    lassign $det_set set_start set_end
    lassign $det_steps step3 step6 step_off step_load
    set a3 [expr {$amplitude / sqrt(2.0)}]
    set a6 [expr {$amplitude / 2.0}]
    append text "
vsup vdd 0 {vdd}
iref 0 iref 20u
xbias iref vdd 0 cg cas sink vb_det bias
xdet outp outn det_a null_a set_a vb_det vdd 0 det_out env_det
xbufdet det_en 0 0 vdd vdd det_a sky130_fd_sc_hd__buf_2
xbufnull det_null 0 0 vdd vdd null_a sky130_fd_sc_hd__buf_2
xbufset det_set 0 0 vdd vdd set_a sky130_fd_sc_hd__buf_2
cdet det_a 0 3f
cnull null_a 0 3f
cset set_a 0 3f

* next stage, idle
xhold det_out 0 0 0 0 vdd 0 cmp_out hold_cmp

* tank swing, stepped down
bswing swing 0 v = (time < $step3 ? $amplitude : (time < $step6 ? $a3 : (time < $step_off ? $a6 : 0)))
btp outp 0 v = {vdd} + 0.5 * v(swing) * sin(6.283185307 * $tone * time)
btn outn 0 v = {vdd} - 0.5 * v(swing) * sin(6.283185307 * $tone * time)

* null as in the search, then a test current for the output resistance
vdet det_en 0 pwl(0 0 $null_start 0 [expr {$null_start + 100e-12}] {vdd})
vnull det_null 0 pwl(0 0 $null_start 0 [expr {$null_start + 100e-12}] {vdd} $null_end {vdd} [expr {$null_end + 100e-12}] 0)
vset det_set 0 pwl(0 0 $set_start 0 [expr {$set_start + 100e-12}] {vdd} $set_end {vdd} [expr {$set_end + 100e-12}] 0)
itest 0 det_out pwl(0 0 $step_load 0 [expr {$step_load + 100e-12}] $det_test_current)
"
    set control [circuit::control_head]
    append control "save v(det_out)\n"
    append control "tran 20p $det_stop 0 20p\n"
    append control "linearize v(det_out)\n"
    append control "wrdata detector.dat v(det_out)\n"
    append control ".endc"
    circuit::finish $text $control
}

# Settled levels of the detector run
proc front_model::detector_levels {file} {
    variable det_null
    variable det_windows
    variable block
    variable tolerance
    set table [measure::read_table $file]
    set times [measure::column $table time]
    set values [measure::column $table v(det_out)]
    set levels {}
    dict for {name window} $det_windows {
        lassign $window t1 t2
        dict set levels $name [measure::settled_level $times $values $t1 $t2 $block $tolerance]
    }
    dict set levels rest [measure::interpolate $times $values [expr {[lindex $det_null 0] - 0.5e-9}]]
    return $levels
}

# Largest difference between the model's gains (code -> dB) and the
# circuit's (a list by code), with its code
proc front_model::worst_difference {model circuit} {
    if {[dict size $model] == 0 || [dict size $model] != [llength $circuit]} {
        error "front_model: [dict size $model] model gains against [llength $circuit] circuit gains"
    }
    set worst -1.0
    set worst_code ""
    foreach code [lsort -integer [dict keys $model]] {
        set difference [expr {abs([dict get $model $code] - [lindex $circuit $code])}]
        if {$difference > $worst} {
            set worst $difference
            set worst_code $code
        }
    }
    list $worst $worst_code
}

# Model parameters as name=value pairs, and as a model card
proc front_model::assignments {parameters} {
    set names {l_coil r_coil c_coil gm_re gm_im g_core c_core g_bank c_bank
        c_bit0 c_bit1 c_bit2 c_bit3 c_bit4 g_bit0 g_bit1 g_bit2 g_bit3 g_bit4
        g_low c_low g_load c_load k_in k_det v_sat v_null v_rest r_det}
    set text "freq=[set front_model::tone]"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "front_model: no parameter $name"
        }
        append text " $name=[format %.8g [dict get $parameters $name]]"
    }
    return $text
}

proc front_model::card {parameters} {
    return ".model front rein_tank_front [assignments $parameters]"
}

# The model at every code in one operating point, through the compiled
# module; returns code -> gain in dB
proc front_model::code_gains {folder osdi parameters vdd {low 0}} {
    set text "* rein_tank model: gain against code\n"
    append text "vsup vdd 0 $vdd\nvhigh high 0 $vdd\nvnone none 0 0\nvamp ain 0 0\n"
    append text "[card $parameters]\n"
    set names {}
    set mode [expr {$low ? "none" : "high"}]
    for {set code 0} {$code < 32} {incr code} {
        set bits ""
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            append bits [expr {($code >> $bit) & 1 ? " high" : " none"}]
        }
        append text "nfront$code$bits $mode high none ain none none none none none none det$code gain$code best$code vdd 0 front\n"
        append text "rdet$code det$code 0 1meg\n"
        lappend names v(gain$code)
    }
    append text ".control\nset wr_singlescale\nset wr_vecnames\npre_osdi $osdi\nop\nwrdata model_codes.dat $names\n.endc\n.end\n"
    netlist::write_file model_codes.sp $text
    netlist::run $folder model_codes.sp model_codes.dat
    set table [measure::read_table model_codes.dat]
    set gains {}
    for {set code 0} {$code < 32} {incr code} {
        dict set gains $code [lindex [measure::column $table v(gain$code)] 0]
    }
    return $gains
}

# Every parameter of the model at this corner
proc front_model::parameters {root folder vdd osdi} {
    variable tone
    variable low_frequency
    variable bank_cases
    variable emf_30dbm
    variable det_test_current
    set omega [expr {2.0 * acos(-1.0) * $tone}]
    set omega_low [expr {2.0 * acos(-1.0) * $low_frequency}]

    netlist::write_file blocks.sp [block_deck $root $vdd]
    netlist::run $folder blocks.sp {blocks_low.dat blocks_tone.dat}
    set low [measure::read_table blocks_low.dat]
    set tone_table [measure::read_table blocks_tone.dat]
    set at_tone {}
    set at_low {}
    foreach name [dict get $tone_table names] {
        if {$name eq "frequency"} {
            continue
        }
        dict set at_tone $name [lindex [measure::complex_column $tone_table $name] 0]
        dict set at_low $name [lindex [measure::complex_column $low $name] 0]
    }
    set p {}
    lassign [block_y $at_tone core21] gm_re gm_im
    dict set p gm_re $gm_re
    dict set p gm_im $gm_im
    lassign [g_c [block_y $at_tone core22] $omega] g c
    dict set p g_core $g
    dict set p c_core $c

    # the mixer load and the detector input together load the tank
    lassign [g_c [block_y $at_tone load] $omega] g_mixer c_mixer
    lassign [g_c [block_y $at_tone detector] $omega] g_det c_det
    dict set p g_load [expr {$g_mixer + $g_det}]
    dict set p c_load [expr {$c_mixer + $c_det}]

    lassign [coil [block_y $at_low coil] $omega_low [block_y $at_tone coil] $omega] r l c
    dict set p r_coil $r
    dict set p l_coil $l
    dict set p c_coil $c

    lassign [g_c [block_y $at_tone bank_0] $omega] g0 c0
    dict set p g_bank $g0
    dict set p c_bank $c0
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [g_c [block_y $at_tone bank_[expr {1 << $bit}]] $omega] g c
        dict set p g_bit$bit [expr {$g - $g0}]
        dict set p c_bit$bit [expr {$c - $c0}]
    }
    lassign [g_c [block_y $at_tone bank_low] $omega] g c
    dict set p g_low [expr {$g - $g0}]
    dict set p c_low [expr {$c - $c0}]

    dict set p k_in [measure::cabs [dict get $at_tone pin_ratio]]

    # detector at the swing that the best code gives at -30 dBm
    dict set p k_det 1.0
    dict set p v_sat 1.0
    dict set p v_null 0.0
    dict set p v_rest 0.0
    dict set p r_det 1e3
    set gains [code_gains $folder $osdi $p $vdd]
    set best [tcl::mathfunc::max {*}[dict values $gains]]
    set amplitude [expr {pow(10.0, $best / 20.0) * [dict get $p k_in] * $emf_30dbm}]
    netlist::write_file detector.sp [detector_deck $root $amplitude]
    netlist::run $folder detector.sp detector.dat
    set levels [detector_levels detector.dat]
    set off [dict get $levels off]
    set square [expr {$amplitude * $amplitude}]
    set level [expr {[dict get $levels on] - $off}]
    lassign [detector_fit $square $level [expr {[dict get $levels on3] - $off}]] k v_sat
    dict set p k_det $k
    dict set p v_sat $v_sat
    dict set p v_null $off
    dict set p v_rest [dict get $levels rest]
    dict set p r_det [expr {([dict get $levels load] - $off) / $det_test_current}]
    if {[dict get $p r_det] <= 0.0} {
        error "front_model: det_out does not rise with the test current"
    }
    dict set p det_level_30 $level
    dict set p det_fit_error [expr {[detector_level $k $v_sat [expr {$square / 4.0}]] - ([dict get $levels on6] - $off)}]
    dict set p swing $amplitude

    # record of the parameters
    set handle [open model_parameters.dat w]
    dict for {name value} $p {
        puts $handle "$name [format %.6g $value]"
    }
    close $handle
    return $p
}
