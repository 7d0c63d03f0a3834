# Front-end model against the transistors: parameters from block runs at
# the corner, then the model's gain against code beside the whole circuit's

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib circuit.tcl]
source [file join $here lib front_model.tcl]

proc main {} {
    global root
    set folder [circuit::need SIGNOFF_DIR]
    set vdd [circuit::need SIGNOFF_VDD]
    set osdi [file join $root build model rein_tank.osdi]
    if {![file exists $osdi]} {
        error "no $osdi (run make build)"
    }
    cd $folder

    puts stderr "model: block runs"
    set started [clock milliseconds]
    set parameters [front_model::parameters $root $folder $vdd $osdi]
    set gains [front_model::code_gains $folder $osdi $parameters $vdd]
    set timing [expr {([clock milliseconds] - $started) / 1000.0}]

    # transistors, whole circuit, at the tone
    lassign [circuit::code_gains $root $folder $vdd 0] centre band best best_gain

    set handle [open model_gain.dat w]
    puts $handle "code model_db circuit_db"
    foreach code [lsort -integer [dict keys $gains]] {
        puts $handle [format "%d %.4f %.4f" $code [dict get $gains $code] [lindex $centre $code]]
    }
    close $handle
    lassign [front_model::worst_difference $gains $centre] worst worst_code
    lassign [measure::best_code [dict keys $gains] [dict values $gains]] model_best model_best_gain

    measure::figure err_db $worst
    measure::figure err_code $worst_code %d
    measure::figure best_code $best %d
    measure::figure model_best_code $model_best %d
    measure::figure best_gain_db $best_gain
    measure::figure model_best_gain_db $model_best_gain
    measure::figure det_mv [expr {1000.0 * [dict get $parameters det_level_30]}]
    measure::figure det_fit_mv [expr {1000.0 * [dict get $parameters det_fit_error]}]
    measure::figure k_in [dict get $parameters k_in]
    measure::figure fit_seconds $timing %.1f
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
