# Own tests: measurement code, post scripts and the reset test of the search logic

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib measure.tcl]
source [file join $root bench lib netlist.tcl]
source [file join $root bench lib logic.tcl]

set passed 0
set failed 0
set misses {}
set unexpected {}

# Listed misses: cases known to fail, kept in and reported
set known {}
set listing [file join $root tests known_misses.txt]
if {[file exists $listing]} {
    set handle [open $listing r]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $handle
}

proc record {name ok detail} {
    global passed failed misses unexpected known
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
        if {$name in $known} {
            lappend misses $name
        } else {
            lappend unexpected $name
        }
    }
}

# A case passes when its body returns without error
proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        record $name 0 $message
    } else {
        record $name 1 ""
    }
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, one matching '$pattern' was expected"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc equal {value expected} {
    if {$value ne $expected} {
        error "got '$value', expected '$expected'"
    }
}

set cases [file join $root tests cases]
foreach file [lsort [glob -directory [file join $root tests meas] *.test.tcl]] {
    source $file
}

# Reset test of the search logic in Icarus
set bench [file join $root build rtl tb_cal_reset.vvp]
if {![file exists $bench]} {
    record reset_test 0 "no $bench (run make build)"
} elseif {[catch {exec vvp -n $bench} output]} {
    record reset_test 0 "vvp failed: [lindex [split $output \n] end]"
} elseif {[catch {logic::icarus_cases $output} reset]} {
    record reset_test 0 $reset
} else {
    foreach entry [dict get $reset cases] {
        lassign $entry name ok why
        record reset_$name $ok $why
    }
    set unknown [dict get $reset unknown]
    record reset_unknown_outputs [expr {$unknown eq "0"}] "unknown outputs: '$unknown'"
}

if {[llength $misses] > 0} {
    puts "Listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0 ? 1 : 0}]
