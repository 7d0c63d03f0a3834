# Simulation netlist of a drawn cell from Magic's flat extraction

namespace eval merge {
    variable ids [dict create]
}

# Numbers with SPICE suffixes
proc merge::number {text} {
    set text [string tolower $text]
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $scales {
        set length [string length $suffix]
        if {[string range $text end-[expr {$length - 1}] end] eq $suffix} {
            set mantissa [string range $text 0 end-$length]
            if {[string is double -strict $mantissa]} {
                return [expr {$mantissa * $scale}]
            }
        }
    }
    error "merge: '$text' is not a number"
}

# Logical lines: continuations joined, comments and $ tails dropped, lower case
proc merge::lines {text} {
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        set cut [string first "\$" $line]
        if {$cut >= 0} {
            set line [string trim [string range $line 0 [expr {$cut - 1}]]]
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "merge: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return [lmap line $lines {string tolower $line}]
}

# Element line into {name nodes model params}, or {name nodes "" value} for
# a plain capacitor or resistor
proc merge::element {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set name [lindex $tokens 0]
    set kind [string index $name 0]
    if {$kind in {c r l}} {
        if {[llength $tokens] < 4} {
            error "merge: too few fields in '$line'"
        }
        return [list $name [lrange $tokens 1 2] "" [number [lindex $tokens 3]]]
    }
    if {$kind ni {x m}} {
        error "merge: unknown element '$line'"
    }
    set positional {}
    set params [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $token -> key value]} {
            dict set params $key $value
        } elseif {[dict size $params] > 0} {
            error "merge: '$token' follows the parameters in '$line'"
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] < 3} {
        error "merge: too few fields in '$line'"
    }
    list $name [lrange $positional 0 end-1] [lindex $positional end] $params
}

# Subcircuits of a file: name -> {ports elements}
proc merge::subcircuits {text} {
    set cells [dict create]
    set current ""
    foreach line [lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            .subckt {
                if {$current ne ""} {
                    error "merge: .subckt $current has no .ends"
                }
                set current [lindex $tokens 1]
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {$token eq "params:" || [string first = $token] >= 0} {
                        break
                    }
                    lappend ports $token
                }
                set elements {}
            }
            .ends {
                if {$current eq ""} {
                    error "merge: .ends with no .subckt"
                }
                dict set cells $current [list $ports $elements]
                set current ""
            }
            default {
                if {$current ne "" && [string index $line 0] ne "."} {
                    lappend elements [element $line]
                }
            }
        }
    }
    if {$current ne ""} {
        error "merge: .subckt $current has no .ends"
    }
    return $cells
}

# Kit devices of a cell, with the instances of the file's own subcircuits
# flattened (x1 net n becomes x1_n), and the plain capacitors
proc merge::flat {cells name {prefix ""} {map {}}} {
    if {![dict exists $cells $name]} {
        error "merge: no subcircuit $name"
    }
    lassign [dict get $cells $name] ports elements
    set devices {}
    set capacitors {}
    foreach element $elements {
        lassign $element instance nodes model params
        set nodes [lmap node $nodes {
            if {[dict exists $map $node]} {
                dict get $map $node
            } elseif {$prefix eq "" || $node eq "0"} {
                set node
            } else {
                set node ${prefix}_$node
            }
        }]
        if {$model eq ""} {
            if {[string index $instance 0] eq "c"} {
                lappend capacitors [list {*}$nodes $params]
            }
            continue
        }
        if {[dict exists $cells $model]} {
            set inner [lindex [dict get $cells $model] 0]
            if {[llength $inner] != [llength $nodes]} {
                error "merge: $instance gives [llength $nodes] nodes to $model, which has [llength $inner]"
            }
            set child [string trimleft "${prefix}_$instance" _]
            lassign [flat $cells $model $child [dict create {*}[concat {*}[lmap port $inner node $nodes {list $port $node}]]]] more extra
            lappend devices {*}$more
            lappend capacitors {*}$extra
            continue
        }
        lappend devices [list [string trimleft "${prefix}_$instance" _] $nodes $model $params]
    }
    list $devices $capacitors
}

proc merge::kind {model nodes} {
    if {[string match *fet* $model] && [llength $nodes] == 4} {
        return mos
    }
    if {[string match *cap_mim* $model] && [llength $nodes] == 2} {
        return mim
    }
    if {[string match *__res_* $model] && [llength $nodes] in {2 3}} {
        return res
    }
    return other
}

proc merge::param {params key default} {
    if {[dict exists $params $key]} {
        return [number [dict get $params $key]]
    }
    return $default
}

# Resistor family and width, the same for a schematic's res_high_po w=0.35
# and Magic's res_high_po_0p35
proc merge::resistor_kind {model params} {
    if {[regexp {^(.*)_(\d+)p(\d+)$} $model -> base whole fraction]} {
        return "$base [format %.3g $whole.$fraction]"
    }
    return "$model [format %.3g [param $params w 0]]"
}

proc merge::need {params key instance} {
    if {![dict exists $params $key]} {
        error "merge: $instance has no $key"
    }
    number [dict get $params $key]
}

proc merge::add {dictionary key value} {
    if {[dict exists $dictionary $key]} {
        set value [expr {[dict get $dictionary $key] + $value}]
    }
    dict set dictionary $key $value
}

# Fingers and copies into one device each. A MOS whose drain, gate and
# source are one net is a shorted dummy and is left out. A MOS keeps its
# fingers' width apart (parts), because it is written as copies of one
# finger. Returns the merged devices (each a dict) and the number of dummies.
proc merge::merge {devices} {
    set groups [dict create]
    set order {}
    set dummies 0
    foreach device $devices {
        lassign $device instance nodes model params
        set copies [param $params m 1]
        set kind [kind $model $nodes]
        if {$kind eq "mos"} {
            lassign $nodes drain gate source body
            if {$drain eq $source && $drain eq $gate} {
                incr dummies
                continue
            }
            set length [need $params l $instance]
            set key [list mos $model [format %.4g $length] $gate $body [lsort [list $drain $source]]]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [dict create kind mos model $model instance $instance \
                    drain $drain gate $gate source $source body $body l [dict get $params l] parts {}]
            }
            set fingers [expr {[param $params nf 1] * $copies}]
            set finger [format %.6g [expr {[need $params w $instance] / [param $params nf 1]}]]
            set group [dict get $groups $key]
            set part [expr {[dict exists $group parts $finger] ? [dict get $group parts $finger] : {fingers 0 area {} perimeter {}}}]
            dict set part fingers [expr {[dict get $part fingers] + $fingers}]
            foreach net [list $drain $source] area {ad as} perimeter {pd ps} {
                dict set part area [add [dict get $part area] $net [expr {[param $params $area 0] * $copies}]]
                dict set part perimeter [add [dict get $part perimeter] $net [expr {[param $params $perimeter 0] * $copies}]]
            }
            dict set group parts $finger $part
            dict set groups $key $group
        } elseif {$kind in {mim res}} {
            if {$kind eq "res"} {
                set key [list res [resistor_kind $model $params] [format %.4g [need $params l $instance]] \
                    [lsort [lrange $nodes 0 1]] [lrange $nodes 2 end]]
            } else {
                set key [list mim $model [format %.4g [need $params w $instance]] \
                    [format %.4g [need $params l $instance]] $nodes]
            }
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [dict create kind $kind model $model instance $instance \
                    nodes $nodes params [dict remove $params m mult mf] count 0.0]
            }
            dict set groups $key count [expr {[dict get $groups $key count] + $copies}]
        } else {
            set key [list other $instance]
            lappend order $key
            dict set groups $key [dict create kind other model $model instance $instance \
                nodes $nodes params $params]
        }
    }
    list [lmap key $order {dict get $groups $key}] $dummies
}

# Terminal roles and nets of a merged device, and its kind for naming
proc merge::terminals {device} {
    switch -- [dict get $device kind] {
        mos {
            return [list {ds g ds b} [list [dict get $device drain] [dict get $device gate] \
                [dict get $device source] [dict get $device body]]]
        }
        mim {
            return [list {top bottom} [dict get $device nodes]]
        }
        res {
            set nodes [dict get $device nodes]
            return [list [lrange {end end body} 0 [expr {[llength $nodes] - 1}]] $nodes]
        }
        default {
            set nodes [dict get $device nodes]
            set roles {}
            for {set k 0} {$k < [llength $nodes]} {incr k} {
                lappend roles t$k
            }
            return [list $roles $nodes]
        }
    }
}

proc merge::naming_kind {device} {
    switch -- [dict get $device kind] {
        mos {
            return "mos [dict get $device model] [format %.3g [number [dict get $device l]]]"
        }
        res {
            return "res [resistor_kind [dict get $device model] [dict get $device params]]"
        }
        default {
            return "[dict get $device kind] [dict get $device model]"
        }
    }
}

# Series resistors, for naming only: a net that is no port and joins just
# two resistor ends of one kind and bulk is taken out, and the two resistors
# become one, as LVS takes them. The net itself stays in the netlist.
proc merge::series {ports devices} {
    while 1 {
        set uses [dict create]
        set index 0
        foreach device $devices {
            lassign [terminals $device] roles nets
            foreach role $roles net $nets {
                dict lappend uses $net [list $index $role]
            }
            incr index
        }
        set joined 0
        dict for {net entries} $uses {
            if {$net in $ports || [llength $entries] != 2} {
                continue
            }
            lassign $entries first second
            lassign $first i first_role
            lassign $second j second_role
            if {$i == $j || $first_role ne "end" || $second_role ne "end"} {
                continue
            }
            set one [lindex $devices $i]
            set other [lindex $devices $j]
            if {[naming_kind $one] ne [naming_kind $other]
                    || [lrange [dict get $one nodes] 2 end] ne [lrange [dict get $other nodes] 2 end]} {
                continue
            }
            set ends {}
            foreach device [list $one $other] {
                foreach end [lrange [dict get $device nodes] 0 1] {
                    if {$end ne $net} {
                        lappend ends $end
                    }
                }
            }
            if {[llength $ends] != 2} {
                continue
            }
            dict set one nodes [concat $ends [lrange [dict get $one nodes] 2 end]]
            set kept {}
            for {set k 0} {$k < [llength $devices]} {incr k} {
                if {$k == $i} {
                    lappend kept $one
                } elseif {$k != $j} {
                    lappend kept [lindex $devices $k]
                }
            }
            set devices $kept
            set joined 1
            break
        }
        if {!$joined} {
            return $devices
        }
    }
}

proc merge::colour {signature} {
    variable ids
    if {![dict exists $ids $signature]} {
        dict set ids $signature [dict size $ids]
    }
    dict get $ids $signature
}

# Graph of one side: net colours, and each device's kind, roles and nets
proc merge::graph {ports devices} {
    set colours [dict create]
    foreach port $ports {
        dict set colours $port [colour "port $port"]
    }
    set incidence [dict create]
    set parts {}
    foreach device $devices {
        lassign [terminals $device] roles nets
        set index [llength $parts]
        lappend parts [list [naming_kind $device] $roles $nets]
        foreach role $roles net $nets {
            dict lappend incidence $net [list $index $role]
            if {![dict exists $colours $net]} {
                dict set colours $net [colour internal]
            }
        }
    }
    dict create colours $colours incidence $incidence parts $parts
}

# One round of colour refinement
proc merge::refine {graph} {
    set colours [dict get $graph colours]
    set device_colours {}
    foreach part [dict get $graph parts] {
        lassign $part kind roles nets
        set pairs [lmap role $roles net $nets {list $role [dict get $colours $net]}]
        lappend device_colours [colour [list device $kind [lsort $pairs]]]
    }
    set next [dict create]
    dict for {net old} $colours {
        set seen {}
        if {[dict exists $graph incidence $net]} {
            foreach entry [dict get $graph incidence $net] {
                lassign $entry index role
                lappend seen [list [lindex $device_colours $index] $role]
            }
        }
        dict set next $net [colour [list net $old [lsort $seen]]]
    }
    dict set graph colours $next
    return $graph
}

proc merge::classes {layout schematic} {
    set classes [dict create]
    foreach side {layout schematic} graph [list $layout $schematic] {
        dict for {net colour} [dict get $graph colours] {
            dict lappend classes $colour [list $side $net]
        }
    }
    return $classes
}

# Layout net -> schematic net
proc merge::names {layout_ports layout_devices schematic_ports schematic_devices} {
    foreach port $schematic_ports {
        if {$port ni $layout_ports} {
            error "merge: the layout has no port $port"
        }
    }
    foreach port $layout_ports {
        if {$port ni $schematic_ports} {
            error "merge: layout port $port is not a port of the schematic"
        }
    }

    # series resistors are joined only where the nets cannot be named as drawn
    if {![catch {match [graph $layout_ports $layout_devices] [graph $schematic_ports $schematic_devices]} names]} {
        return $names
    }
    set problem $names
    if {[catch {match [graph $layout_ports [series $layout_ports $layout_devices]] \
            [graph $schematic_ports [series $schematic_ports $schematic_devices]]} names]} {
        error $problem
    }
    return $names
}

# Colours are refined until stable. A class that still holds several nets
# on each side is split by pairing its first nets, which is exact where the
# cell is symmetric.
proc merge::match {layout schematic} {
    set picks 0
    while 1 {
        set count [dict size [classes $layout $schematic]]
        while 1 {
            set layout [refine $layout]
            set schematic [refine $schematic]
            set now [dict size [classes $layout $schematic]]
            if {$now == $count} {
                break
            }
            set count $now
        }

        set names [dict create]
        set split ""
        set classes [classes $layout $schematic]
        foreach colour [lsort -integer [dict keys $classes]] {
            set ours {}
            set theirs {}
            foreach member [dict get $classes $colour] {
                lassign $member side net
                if {$side eq "layout"} {
                    lappend ours $net
                } else {
                    lappend theirs $net
                }
            }
            set ours [lsort $ours]
            set theirs [lsort $theirs]
            if {[llength $ours] != [llength $theirs]} {
                error "merge: no counterpart for layout nets {[join $ours {, }]} and schematic nets {[join $theirs {, }]}"
            }
            if {[llength $ours] == 1} {
                dict set names [lindex $ours 0] [lindex $theirs 0]
            } elseif {$split eq ""} {
                set split [list [lindex $ours 0] [lindex $theirs 0]]
            }
        }
        if {$split eq ""} {
            return $names
        }
        incr picks
        set mark [colour "pick $picks"]
        lassign $split ours theirs
        dict set layout colours $ours [colour [list [dict get $layout colours $ours] $mark]]
        dict set schematic colours $theirs [colour [list [dict get $schematic colours $theirs] $mark]]
    }
}

proc merge::format_value {value} {
    format %.6g $value
}

# Kind and terminals of a device, the same for a schematic device and its
# merged layout counterpart once the nets are named
proc merge::placement {device names} {
    lassign [terminals $device] roles nets
    set pairs {}
    foreach role $roles net $nets {
        if {[dict exists $names $net]} {
            set net [dict get $names $net]
        }
        lappend pairs [list $role $net]
    }
    list [naming_kind $device] [lsort $pairs]
}

proc merge::unique {used instance number} {
    while {[dict exists $used $instance]} {
        set instance x${number}_$instance
    }
    return $instance
}

# Device lines with the names given, drain and source as in the schematic.
# A device is written as m copies of one finger, with the junctions shared
# out evenly. The kit's MOS carries one body resistor network an instance,
# whatever nf is, so a single wide instance with nf fingers loses far more
# through its junctions than the drawn fingers do (an off bank switch of 16
# fingers: 85 uS against 7 uS at 2.44 GHz). m copies share one mismatch
# draw, so mult, which the kit's devices read for their spread, makes it the
# draw of the whole width.
proc merge::device_lines {devices names schematic_devices} {
    set orientation [dict create]
    foreach device $schematic_devices {
        if {[dict get $device kind] eq "mos"} {
            set key [list [dict get $device model] [dict get $device gate] [dict get $device body] \
                [lsort [list [dict get $device drain] [dict get $device source]]]]
            dict set orientation $key [list [dict get $device drain] [dict get $device instance]]
        } else {
            dict set orientation [placement $device {}] [list "" [dict get $device instance]]
        }
    }
    set rename {{net names} {expr {[dict exists $names $net] ? [dict get $names $net] : $net}}}

    set lines {}
    set used [dict create]
    set number 0
    foreach device $devices {
        incr number
        set instance x$number
        if {[dict get $device kind] eq "mos"} {
            foreach role {drain gate source body} {
                set $role [apply $rename [dict get $device $role] $names]
            }
            set key [list [dict get $device model] $gate $body [lsort [list $drain $source]]]
            if {[dict exists $orientation $key]} {
                lassign [dict get $orientation $key] wanted instance
                if {$wanted eq $source} {
                    lassign [list $source $drain] drain source
                }
            }
            dict for {finger part} [dict get $device parts] {
                set area [dict create]
                set perimeter [dict create]
                dict for {net value} [dict get $part area] {
                    dict set area [apply $rename $net $names] $value
                }
                dict for {net value} [dict get $part perimeter] {
                    dict set perimeter [apply $rename $net $names] $value
                }
                set fingers [expr {int(round([dict get $part fingers]))}]

                # a device with drain and source on one net holds both in one sum
                set share [expr {$drain eq $source ? 2 * $fingers : $fingers}]
                set instance [unique $used $instance $number]
                dict set used $instance 1
                set text [format "%s %s %s %s %s %s w=%s l=%s nf=1 ad=%s as=%s pd=%s ps=%s" \
                    $instance $drain $gate $source $body [dict get $device model] $finger [dict get $device l] \
                    [format_value [expr {[dict get $area $drain] / $share}]] \
                    [format_value [expr {[dict get $area $source] / $share}]] \
                    [format_value [expr {[dict get $perimeter $drain] / $share}]] \
                    [format_value [expr {[dict get $perimeter $source] / $share}]]]
                if {$fingers > 1} {
                    append text " m=$fingers mult=$fingers"
                }
                lappend lines $text
            }
            continue
        }
        set nodes [lmap net [dict get $device nodes] {apply $rename $net $names}]
        set key [placement $device $names]
        if {[dict exists $orientation $key]} {
            set instance [lindex [dict get $orientation $key] 1]
        }
        set instance [unique $used $instance $number]
        dict set used $instance 1
        set text "$instance [join $nodes] [dict get $device model]"
        dict for {key value} [dict get $device params] {
            append text " $key=$value"
        }
        if {[dict get $device kind] in {mim res}} {
            set count [expr {int(round([dict get $device count]))}]
            if {$count > 1} {
                append text " m=$count mult=$count"
            }
        }
        lappend lines $text
    }
    lsort -dictionary $lines
}

# Wiring capacitance summed for each pair of nets. Capacitance to a net that
# reaches no device and no port is dropped, because such a net would float.
proc merge::capacitor_lines {capacitors names connected} {
    set pairs [dict create]
    set dropped 0.0
    set kept 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $second || $value == 0.0} {
            continue
        }
        if {$first ni $connected || $second ni $connected} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        foreach name {first second} {
            if {[dict exists $names [set $name]]} {
                set $name [dict get $names [set $name]]
            }
        }
        set pairs [add $pairs [lsort [list $first $second]] $value]
        set kept [expr {$kept + $value}]
    }
    set lines {}
    set number 0
    foreach pair [lsort [dict keys $pairs]] {
        lappend lines "cw$number [join $pair] [format %.6g [dict get $pairs $pair]]"
        incr number
    }
    list $lines $kept $dropped
}

# The fingers and parallel copies of a device become one device again,
# shorted dummies go, internal nets take the schematic's names and the wiring
# capacitance stays
proc merge::netlist {raw_text schematic_text cell} {
    set cell [string tolower $cell]
    set raw [subcircuits $raw_text]
    if {[dict size $raw] != 1} {
        error "merge: the extraction holds [dict size $raw] subcircuits, one expected"
    }
    set raw_name [lindex [dict keys $raw] 0]
    lassign [dict get $raw $raw_name] layout_ports
    lassign [flat $raw $raw_name] layout_pieces capacitors

    set schematic [subcircuits $schematic_text]
    if {![dict exists $schematic $cell]} {
        error "merge: the schematic has no subcircuit $cell"
    }
    set schematic_ports [lindex [dict get $schematic $cell] 0]
    lassign [flat $schematic $cell] schematic_pieces

    lassign [merge $layout_pieces] devices dummies
    lassign [merge $schematic_pieces] schematic_devices
    set names [names $layout_ports $devices $schematic_ports $schematic_devices]

    set connected $layout_ports
    foreach device $devices {
        lassign [terminals $device] roles nets
        lappend connected {*}$nets
    }
    lassign [capacitor_lines $capacitors $names [lsort -unique $connected]] wiring kept dropped

    set text "* $cell, merged from Magic's extraction by layout/merge.tcl\n"
    append text [format "* %d extracted devices into %d, %d shorted dummies left out, %.2f fF of wiring kept, %.2f fF on floating nets dropped\n" \
        [llength $layout_pieces] [llength $devices] $dummies [expr {$kept * 1e15}] [expr {$dropped * 1e15}]]
    append text ".subckt $cell [join $schematic_ports]\n"
    foreach line [device_lines $devices $names $schematic_devices] {
        append text $line "\n"
    }
    foreach line $wiring {
        append text $line "\n"
    }
    append text ".ends $cell\n"
    return $text
}

proc merge::file_text {path} {
    if {![file exists $path]} {
        error "merge: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc merge::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh layout/merge.tcl RAW SCHEMATIC CELL OUT"
    }
    lassign $arguments raw schematic cell out
    if {![catch {file type $out} type] && $type ne "file"} {
        error "merge: $out is a $type, not a plain file"
    }
    set text [netlist [file_text $raw] [file_text $schematic] $cell]
    set partial $out.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
