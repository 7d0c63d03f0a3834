# cal_fsm through the stock ORFS flow to detailed route, then timing at
# the slow and fast Liberty corners one session each

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {path} {
    if {[catch {figures::read_lines $path} lines]} {
        return ""
    }
    return [join [lrange $lines end-20 end] "\n"]
}

# tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is unset"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on the path"
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file exists $makefile]} {
    fail "no ORFS Makefile in FLOW_HOME"
}

# A clean work folder, so every stage sees the RTL as it stands
set work [file join $root build flow]
file delete -force $work
file mkdir $work
cd $work

# Keep an outer make's jobs and flags out of the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set make [list make -f $makefile DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work]

# flow settings, as the flow itself resolves them
set settings {}
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES \
        print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR 2>@1} output]} {
    fail "ORFS could not read the design: $output"
}
foreach line [split $output "\n"] {
    if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES RESULTS_DIR REPORTS_DIR LOG_DIR} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "ORFS gave no $name"
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
    foreach path [dict get $settings $name] {
        if {![file exists $path]} {
            fail "no file $path ($name)"
        }
    }
}

# synthesis to detailed route
set start [clock seconds]
set flow_log [file join $work flow.log]
puts stderr "flow: ORFS to detailed route, log in $flow_log"
if {[catch {exec {*}$make route >& $flow_log}]} {
    fail "ORFS stopped:\n[log_tail $flow_log]"
}
set routed [file join [dict get $settings RESULTS_DIR] 5_route.odb]
if {![file exists $routed]} {
    fail "no routed database $routed"
}

# one timing session for each corner
set sta_folder [file join $work sta]
file mkdir $sta_folder
foreach corner {slow fast} {
    set libraries [dict get $settings [string toupper $corner]_LIB_FILES]
    if {[llength $libraries] != 1} {
        fail "$corner corner has [llength $libraries] Liberty files, one expected"
    }
    set env(STA_LIB) $libraries
    set env(STA_ODB) $routed
    set env(STA_SDC) [file join $here cal_fsm.sdc]
    set env(STA_RCX) [dict get $settings RCX_RULES]
    set env(STA_SPEF) [file join $sta_folder $corner.spef]
    set env(STA_SETUP_REPORT) [file join $sta_folder ${corner}_setup.rpt]
    set env(STA_HOLD_REPORT) [file join $sta_folder ${corner}_hold.rpt]
    set sta_log [file join $sta_folder $corner.log]
    puts stderr "flow: timing at the $corner corner, log in $sta_log"
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $here sta.tcl] >& $sta_log}]} {
        fail "timing at the $corner corner stopped:\n[log_tail $sta_log]"
    }
}

# figures
set reports [dict get $settings REPORTS_DIR]
set logs [dict get $settings LOG_DIR]
if {[catch {
    set figures [dict create]
    foreach corner {slow fast} {
        dict set figures setup_slack_${corner}_ns \
            [figures::worst_slack [file join $sta_folder ${corner}_setup.rpt]]
        dict set figures hold_slack_${corner}_ns \
            [figures::worst_slack [file join $sta_folder ${corner}_hold.rpt]]
    }
    set drc [figures::drc_count [file join $reports 5_route_drc.rpt]]
    set drc_metric [figures::metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    if {$drc != $drc_metric} {
        error "the DRC report holds $drc violations, the route metrics $drc_metric"
    }
    dict set figures route_drc_violations $drc
} message]} {
    fail $message
}

puts stderr "flow: [expr {[clock seconds] - $start}] s"
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
puts "route_drc_violations = [dict get $figures route_drc_violations]"
