# Merged extraction: fingers, copies and dummies of a small cell with a known
# answer, nets named from the schematic, and inputs that must fail

source [file join $root layout merge.tcl]

proc merge_text {name} {
    global cases
    merge::file_text [file join $cases merge $name]
}

proc merge_pair {raw} {
    merge::netlist [merge_text $raw] [merge_text pair.sp] pair
}

test merge_known {
    equal [merge_pair pair.raw.spice] [merge_text pair.expected.spice]
}
test merge_symmetric_chains {
    set text [merge::netlist [merge_text chains.raw.spice] [merge_text chains.sp] chains]
    set nets {}
    foreach line [split $text "\n"] {
        if {[regexp {^cw\d+ (\S+) vss (\S+)$} $line -> net value]} {
            dict set nets $net $value
        }
    }
    equal [lsort [dict keys $nets]] {n1 n2}
    near [expr {[dict get $nets n1] + [dict get $nets n2]}] 3e-15 1e-20
}
test merge_series_resistors {
    set text [merge::netlist [merge_text series.raw.spice] [merge_text series.sp] series]
    equal $text [merge_text series.expected.spice]
}
test merge_garbled_number {
    fails {merge_pair garbled_number.raw.spice} "*'4.0.1' is not a number*"
}
test merge_cut_file {
    fails {merge_pair garbled_cut.raw.spice} "*has no .ends*"
}
test merge_extra_device {
    fails {merge_pair extra_device.raw.spice} "*no counterpart*"
}
test merge_missing_port {
    fails {merge_pair no_port.raw.spice} "*the layout has no port bias*"
}
test merge_script {
    set folder [file join $root build tests merge]
    file mkdir $folder
    set out [file join $folder pair.spice]
    file delete $out
    exec tclsh [file join $root layout merge.tcl] [file join $cases merge pair.raw.spice] \
        [file join $cases merge pair.sp] pair $out
    equal [merge::file_text $out] [merge_text pair.expected.spice]
}
test merge_script_missing_input {
    set out [file join $root build tests merge missing.spice]
    file delete $out
    if {![catch {exec tclsh [file join $root layout merge.tcl] [file join $cases merge none.raw.spice] \
            [file join $cases merge pair.sp] pair $out} message]} {
        error "no error for a missing input"
    }
    if {[file exists $out]} {
        error "an output was written"
    }
    if {![string match "*no file*" $message]} {
        error "unexpected message '$message'"
    }
}
test merge_script_refuses_link {
    set folder [file join $root build tests merge]
    file mkdir $folder
    set target [file join $folder target.txt]
    set link [file join $folder link.spice]
    set handle [open $target w]
    puts $handle kept
    close $handle
    file delete $link
    file link -symbolic $link $target
    if {![catch {exec tclsh [file join $root layout merge.tcl] [file join $cases merge pair.raw.spice] \
            [file join $cases merge pair.sp] pair $link} message]} {
        error "no error for an output that is a link"
    }
    equal [file type $link] link
    equal [string trim [merge::file_text $target]] kept
}
