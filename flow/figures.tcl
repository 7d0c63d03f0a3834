# Figures from the flow's reports and the corner timing reports

namespace eval figures {
    namespace export *
}

proc figures::read_lines {path} {
    if {![file exists $path]} {
        error "figures: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

proc figures::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Worst slack of an OpenSTA report_checks report, in its own unit (ns here).
# Every line that names a slack must parse, and its MET or VIOLATED must
# agree with its sign.
proc figures::worst_slack {path} {
    set worst ""
    set number 0
    foreach line [figures::read_lines $path] {
        incr number
        if {![string match {*slack*} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]
                || ![figures::is_number $value]} {
            error "figures: $path line $number: unparsed slack line '[string trim $line]'"
        }
        if {($value < 0 && $verdict eq "MET") || ($value > 0 && $verdict eq "VIOLATED")} {
            error "figures: $path line $number: slack $value marked $verdict"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "figures: $path has no slack"
    }
    return $worst
}

# Violations in a detailed-route DRC report, a record of three lines each
# (type, sources, box). An empty report is a clean route.
proc figures::drc_count {path} {
    set count 0
    set field 0
    set number 0
    foreach line [figures::read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            if {$field != 0} {
                error "figures: $path line $number: violation record cut short"
            }
            continue
        }
        switch $field {
            0 {set ok [regexp {^\s*violation type: \S} $line]}
            1 {set ok [regexp {^\s*srcs:} $line]}
            2 {set ok [regexp {^\s*bbox = \( [-0-9.]+, [-0-9.]+ \) - \( [-0-9.]+, [-0-9.]+ \) on Layer \S+} $line]}
        }
        if {!$ok} {
            error "figures: $path line $number: unparsed DRC line '[string trim $line]'"
        }
        set field [expr {($field + 1) % 3}]
        if {$field == 0} {
            incr count
        }
    }
    if {$field != 0} {
        error "figures: $path ends inside a violation record"
    }
    return $count
}

# A whole number from a flow metrics file (JSON). Where the key appears
# more than once, every value must be a whole number and the last is taken.
proc figures::metric {path key} {
    set text [join [figures::read_lines $path] "\n"]
    set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[^,\}\n\]*)"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] == 0} {
        error "figures: $path has no $key"
    }
    foreach {whole value} $values {
        set value [string trim $value]
        if {![regexp {^-?[0-9]+$} $value]} {
            error "figures: $path: $key is '$value', not a whole number"
        }
    }
    return $value
}
