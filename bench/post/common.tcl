# Shared start of the post scripts

source [file join [file dirname [file dirname [file normalize [info script]]]] lib measure.tcl]

# Run folder from the command line, else from signoff
proc run_folder {} {
    global argv env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    error "post: no run folder given and SIGNOFF_DIR is unset"
}

# Best code from one file a code, each with the gain over the band
proc best_code_of_files {folder pattern} {
    set codes {}
    set gains {}
    for {set code 0} {$code < 32} {incr code} {
        set table [measure::read_table [file join $folder [format $pattern $code]]]
        lappend codes $code
        lappend gains [measure::gain_db_at $table gain 2.44e9]
    }
    lindex [measure::best_code $codes $gains] 0
}

# Every row of a data file must come from the best code
proc check_code {table best source} {
    foreach code [measure::column $table code] {
        if {int(round($code)) != $best} {
            error "post: $source was run at code [expr {int(round($code))}], the best code is $best"
        }
    }
}

# A post script that fails prints why and exits non-zero
proc run_post {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
