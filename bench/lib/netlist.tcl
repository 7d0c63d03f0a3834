# Deck assembly and ngspice runs for the command benches

namespace eval netlist {}

proc netlist::read_file {path} {
    if {![file exists $path]} {
        error "netlist: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A file that make builds, under the project's root
proc netlist::built {root path} {
    set full [file join $root $path]
    if {![file exists $full]} {
        error "no $path (run make build)"
    }
    return $full
}

proc netlist::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc netlist::expand_path {path root} {
    global env
    if {[string first {$PDK_ROOT} $path] >= 0} {
        if {![info exists env(PDK_ROOT)]} {
            error "netlist: PDK_ROOT is unset"
        }
        set path [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $path]
    }
    if {[file pathtype $path] ne "absolute"} {
        set path [file join $root $path]
    }
    return $path
}

# The kit's logic library, whose cells are copied into a deck one by one
# because the whole library takes seconds to parse
proc netlist::logic_library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "netlist: PDK_ROOT is unset"
    }
    file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
}

# Subcircuits of the logic library that a deck instantiates and does not
# define yet
proc netlist::kit_cells {text} {
    set library [logic_library]
    set wanted {}
    foreach name [regexp -all -inline -nocase {sky130_fd_sc_hd__[a-z0-9_]+} $text] {
        set name [string tolower $name]
        if {$name ni $wanted && ![regexp -nocase "(?n)^\\s*\\.subckt\\s+$name\\s" $text]} {
            lappend wanted $name
        }
    }

    # copy each wanted cell, line by line
    set cells ""
    set found {}
    set copying 0
    foreach line [split [read_file $library] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set copying [expr {[string tolower $name] in $wanted}]
            if {$copying} {
                lappend found [string tolower $name]
            }
        }
        if {$copying} {
            append cells $line "\n"
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set copying 0
            }
        }
    }
    foreach name $wanted {
        if {$name ni $found} {
            error "netlist: $name is not in $library"
        }
    }
    return $cells
}

# A file with its .include lines replaced by what they name, except the
# logic library, which kit_cells serves
proc netlist::flatten {path root} {
    set text ""
    foreach line [split [read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set included [expand_path $name $root]
            if {[file normalize $included] ne [file normalize [logic_library]]} {
                append text [flatten $included $root] "\n"
            }
        } else {
            append text $line "\n"
        }
    }
    return $text
}

# Runs one deck in its folder. A run fails on a non-zero exit, on any
# ngspice error line, or when the files it must write are missing.
proc netlist::run {folder deck outputs} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [read_file $log]
    if {$status} {
        error "netlist: ngspice failed on $deck (see [file join $folder $log]): $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
            error "netlist: $deck: $line"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "netlist: $deck wrote no $output"
        }
    }
    return $text
}
