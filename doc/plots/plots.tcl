# Datasheet plots from the runs of bench/sweep/plots.toml: tclsh doc/plots/plots.tcl RUNS IMAGES

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $root bench lib curves.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/plots.tcl RUNS IMAGES (for example build/plots doc/img)"
    exit 1
}
lassign $argv runs images
set spec [file join $runs spec]
set corners {tt ss_cold ss_hot ff_cold}
set cells "lna_core and tank_bank extracted with wiring capacitance, env_det, hold_cmp and bias on their schematics"

proc need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "no data in $path (run make plots)"
    }
    return $path
}

proc read_text {path} {
    set handle [open [need_file $path] r]
    set text [read $handle]
    close $handle
    return $text
}

# Every plot names the run that made it
proc note {bench corners} {
    global runs
    return "make plots: bench $bench of bench/sweep/plots.toml, [join $corners {, }], runs in $runs"
}

proc draw {script image note variables} {
    global here spec cells
    set settings "plots='$here'; runs='$spec'; image='$image'; run_note='$note'; cells_note='$cells'"
    dict for {name value} $variables {
        append settings "; $name='$value'"
    }
    file delete $image
    if {[catch {exec gnuplot -e $settings [file join $here $script] 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {$message ne ""} {
        error "gnuplot warned on $script: $message"
    }
    need_file $image
    puts "wrote $image"
}

proc main {} {
    global spec images corners
    if {[auto_execok gnuplot] eq ""} {
        error "no gnuplot on the path (Debian package gnuplot-nox)"
    }

    # calibrated codes and the data of each plot
    set codes {}
    foreach corner $corners {
        need_file [file join $spec curves $corner wide.dat]
        need_file [file join $spec detsweep $corner det_sweep.dat]
        lappend codes [curves::printed_figure [read_text [file join $spec curves $corner calib.log]] cal_code]
    }
    need_file [file join $spec curves tt trace.dat]
    need_file [file join $spec compression tt compression.dat]
    need_file [file join $spec compression tt p1db.dat]
    set low_code [curves::printed_figure [read_text [file join $spec compression tt post.log]] best_code]

    file mkdir $images
    set all [dict create corners $corners codes $codes low_code $low_code]
    foreach {script image bench plotted} {
        gain.gp gain.png curves all
        s11.gp s11.png curves all
        nf.gp nf.png curves all
        det_level.gp det_level.png detsweep all
        calib_trace.gp calib_trace.png curves tt
        compression.gp compression.png compression tt
    } {
        set shown [expr {$plotted eq "all" ? $corners : $plotted}]
        draw $script [file join $images $image] [note $bench $shown] $all
    }
}

if {[catch main message]} {
    puts stderr "plots: $message"
    exit 1
}
