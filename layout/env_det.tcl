# env_det drawn from the kit's device generators, written to env_det.gds

# A failed run must leave no GDS behind for make to take as fresh.
file delete -force env_det.gds
units internal
snap internal

# Device sizes and nets come from the schematic, so the two cannot drift.
set schematic [file join [file dirname [file normalize [info script]]] .. ip env_det.sp]
set file [open $schematic]
while {[gets $file line] >= 0} {
    regsub {\s*\$.*} $line {} line
    if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} {
        continue
    }
    set nodes {}
    set model ""
    set params [dict create]
    foreach token $rest {
        if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
            dict set params $key $value
        } elseif {[string match sky130_fd_pr__* $token]} {
            set model $token
        } else {
            lappend nodes $token
        }
    }
    if {$model eq ""} {
        error "no model on $name"
    }
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set devices($name) [dict create model $model nodes $nodes w [dict get $params w] \
        l [dict get $params l] nf $nf]
}
close $file

proc device {name key} {
    global devices
    if {![info exists devices($name)]} {
        error "the schematic has no $name"
    }
    dict get $devices($name) $key
}
proc node {name k} {lindex [device $name nodes] $k}
proc finger {name} {expr {[device $name w] / double([device $name nf])}}

proc um {v} {format %.3fum $v}

set dry 0
proc rect {layer x0 y0 x1 y1} {
    if {$::dry} {
        return
    }
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name c $layer
    port make
}

# vias, each with its metal pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set k $first} {$k < $last} {incr k} {
        via[expr {$k + 1}] $x $y
    }
    # pads of m3 and m4 big enough for their minimum area
    for {set k [expr {max($first, 2)}]} {$k <= $last} {incr k} {
        rect [lindex $levels $k] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# ---- generator cells ----
# One cell a size. Their shapes are read back from the saved cell, so that
# strips, pads and plates are found where the generator put them.
proc generated {gen args} {
    global generated
    set key [list $gen {*}$args]
    if {![info exists generated($key)]} {
        set name [magic::gencell_makecell sky130::$gen {*}$args]
        load $name
        save $name
        set shapes [dict create]
        set layer ""
        set handle [open $name.mag]
        while {[gets $handle line] >= 0} {
            if {[regexp {^<< (\S+) >>} $line -> layer]} {
                continue
            }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
                dict lappend shapes $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                    [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
            }
        }
        close $handle
        set generated($key) [list $name $shapes]
        load env_det
    }
    return $generated($key)
}

# shapes of a layer, for a cell placed at x y, flipped in x and or y
proc placed {cell layer x y fx fy} {
    lassign $cell name shapes
    set list {}
    if {![dict exists $shapes $layer]} {
        return $list
    }
    foreach r [dict get $shapes $layer] {
        lassign $r x0 y0 x1 y1
        if {$fx} {
            lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
        }
        if {$fy} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        lappend list [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    lsort -real -index 0 $list
}

proc put {cell x y fx fy} {
    if {$::dry} {
        return
    }
    set orient [lindex {0 v h 180} [expr {2 * $fx + $fy}]]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [lindex $cell 0] $orient child 0 0
}

# A cell turned by a quarter: Magic's 90 takes x y to y -x, and 270 to -y x.
proc turned {cell layer x y turn} {
    lassign $cell name shapes
    set list {}
    if {![dict exists $shapes $layer]} {
        return $list
    }
    foreach r [dict get $shapes $layer] {
        lassign $r x0 y0 x1 y1
        if {$turn == 90} {
            set r [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]
        } else {
            set r [list [expr {-$y1}] $x0 [expr {-$y0}] $x1]
        }
        lassign $r x0 y0 x1 y1
        lappend list [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    lsort -real -index 1 $list
}
proc put_turned {cell x y turn} {
    if {$::dry} {
        return
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [lindex $cell 0] $turn child 0 0
}

# bounding box of a layer's shapes
proc extent {cell layer x y fx fy} {
    set list [placed $cell $layer $x $y $fx $fy]
    if {$list eq ""} {
        error "[lindex $cell 0] has no $layer"
    }
    set box [lindex $list 0]
    foreach r $list {
        lassign $box a b c d
        lassign $r x0 y0 x1 y1
        set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }
    return $box
}

proc centre_x {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}
proc centre_y {r} {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}

cellname create env_det
load env_det

# ---- bands ----
# m2 lines keyed by slot and net, so that one slot can hold the pieces of
# several nets side by side. Each via widens its band to cover it, and the
# bands are drawn once all are placed.
proc slot {name y0 y1} {
    global slots
    set slots($name) [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

proc hit {name net x0 x1} {
    global slots bands
    if {![info exists slots($name)]} {
        error "no slot $name"
    }
    set key [list $name $net]
    if {[info exists bands($key)]} {
        lassign $bands($key) a b
        set bands($key) [list [expr {min($a, $x0, $x1)}] [expr {max($b, $x0, $x1)}]]
    } else {
        set bands($key) [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
    }
}

proc centre {name} {
    global slots
    lassign $slots($name) y0 y1
    expr {($y0 + $y1) / 2.0}
}

# Two nets in one slot must not meet.
proc draw_bands {} {
    global slots bands
    foreach key [lsort [array names bands]] {
        lassign $key name net
        lassign $bands($key) x0 x1
        foreach other [array names bands [list $name *]] {
            if {$other ne $key} {
                lassign $bands($other) a b
                if {$a < $x1 + 0.14 && $b > $x0 - 0.14} {
                    error "bands of $net and [lindex $other 1] meet in slot $name"
                }
            }
        }
        lassign $slots($name) y0 y1
        rect m2 $x0 $y0 $x1 $y1
    }
}

# via1 from a strip, m1 from y0 to y1 at x, to its band
proc strip {name net x y0 y1} {
    global slots
    lassign $slots($name) b0 b1
    set v0 [expr {max($b0 + 0.03, $y0)}]
    set v1 [expr {min($b1 - 0.03, $y1)}]
    if {$v1 - $v0 < 0.2599} {
        error "via1 of $net at x = $x is under 0.26 um and would get no cut"
    }
    rect m1 [expr {$x - 0.13}] [expr {$v0 - 0.05}] [expr {$x + 0.13}] [expr {$v1 + 0.05}]
    rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] $v1
    hit $name $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# m3 from one band to others, with a via2 on each
proc riser {x net stops} {
    set ys {}
    foreach name $stops {
        set y [centre $name]
        via2 $x $y
        hit $name $net [expr {$x - 0.185}] [expr {$x + 0.185}]
        lappend ys $y
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
}

# substrate or well tap, a column of contacts from y0 to y1
proc tap {kind x y0 y1} {
    lassign [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] y0 y1
    if {$kind eq "n"} {
        set contact nsc
        set diff nsd
        rect nwell [expr {$x - 0.4}] [expr {$y0 - 0.2}] [expr {$x + 0.4}] [expr {$y1 + 0.2}]
    } else {
        set contact psc
        set diff psd
    }
    rect $diff [expr {$x - 0.205}] [expr {$y0 - 0.02}] [expr {$x + 0.205}] [expr {$y1 + 0.02}]
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x - 0.115}] [expr {$y0 + 0.05}] [expr {$x + 0.115}] [expr {$y1 - 0.05}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
}

# substrate or well tap along x from x0 to x1
proc tap_row {kind y x0 x1} {
    if {$kind eq "n"} {
        set contact nsc
        set diff nsd
        rect nwell [expr {$x0 - 0.2}] [expr {$y - 0.4}] [expr {$x1 + 0.2}] [expr {$y + 0.4}]
    } else {
        set contact psc
        set diff psd
    }
    rect $diff [expr {$x0 - 0.02}] [expr {$y - 0.205}] [expr {$x1 + 0.02}] [expr {$y + 0.205}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y - 0.115}] [expr {$x1 - 0.05}] [expr {$y + 0.115}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
}

# ---- squaring pair and replica ----
# Four nf=2 islands and a dummy island at each end, tail on the outer strips
# of every island. At L = 0.15 um the generator puts the gate contacts of
# neighbouring fingers on opposite sides, so each island holds one top and
# one bottom finger. The inner islands hold the pair (XM1 on top, XM2 below)
# and the outer ones the replica (XMR1 on top, XMR2 below); the right half
# is the mirror image of the left, so every device has its centroid on the
# axis.
foreach name {XM1 XM2 XMR1 XMR2} {
    if {[device $name nf] != 2} {
        error "the pair's islands are drawn for nf=2, $name has [device $name nf]"
    }
}
set pair_w [finger XM1]
set pair_l [device XM1 l]
set half [expr {$pair_w / 2.0}]
set island [generated sky130_fd_pr__nfet_01v8_lvt w $pair_w l $pair_l nf 2 guard 0 viadrn 50 viasrc 50]
lassign [extent $island ndiff 0 0 0 0] d0 - d1
set island_pitch [expr {$d1 - $d0 + 0.65}]
set dummy_x [expr {2.5 * $island_pitch}]

# The strips carry metal1 over their middle half only, which keeps them
# away from the gate contacts, and three bands lie over that half: the
# replica's drains, the tail and the pair's drains.
if {$half < 1.6} {
    error "pair fingers of $pair_w um leave no room for three bands"
}
foreach {name k} {replica_drain 0.32 tail 0.0 pair_drain -0.32} {
    set y [expr {$k * $half}]
    slot $name [expr {$y - 0.2}] [expr {$y + 0.2}]
}

set gate_pads {}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {($i - 2.5) * $island_pitch}]
    set fx [expr {$i >= 3}]
    put $island $x 0 $fx 0
    set strips [lmap r [placed $island ndiffc $x 0 $fx 0] {centre_x $r}]
    if {$i == 0 || $i == 5} {
        # dummy: every terminal on vss, joined to the tap beside it
        lassign [extent $island ndiff $x 0 $fx 0] x0 - x1
        rect m1 [expr {$x0 + 0.03}] [expr {-$half - 0.39}] [expr {$x1 - 0.03}] [expr {$half + 0.39}]
        continue
    }
    set drain [expr {$i == 1 || $i == 4 ? "replica_drain" : "pair_drain"}]
    foreach xs $strips net [list tail $drain tail] {
        strip $net $net $xs [expr {-$half / 2.0}] [expr {$half / 2.0}]
    }
    foreach r [placed $island polycont $x 0 $fx 0] {
        set top [expr {[centre_y $r] > 0}]
        set inner [expr {$i == 2 || $i == 3}]
        set name [lindex {XMR2 XMR1 XM2 XM1} [expr {2 * $inner + $top}]]
        lappend gate_pads [list $name [centre_x $r] [centre_y $r]]
    }
}

# substrate taps beside the dummies
set tap_x [expr {$dummy_x + ($d1 - $d0) / 2.0 + 0.55}]
foreach sx {-1 1} {
    tap p [expr {$sx * $tap_x}] [expr {-$half - 0.3}] [expr {$half + 0.3}]
    rect m1 [expr {$sx * ($dummy_x + 0.3)}] -0.6 [expr {$sx * $tap_x}] 0.6
}

# Gate lines. The pair's fingers are joined by an m1 line at the pad, the
# same length above and below; the replica's outer fingers by an m2 rail
# further out, which the pair's riser crosses.
proc pads_of {name} {
    global gate_pads
    set list {}
    foreach pad $gate_pads {
        if {[lindex $pad 0] eq $name} {
            lappend list [lrange $pad 1 2]
        }
    }
    return $list
}
foreach {name s} {XM1 1 XM2 -1} {
    set jumper [expr {[tcl::mathfunc::max {*}[lmap p [pads_of $name] {expr {abs([lindex $p 0])}}]] + 0.145}]
    set y [lindex [pads_of $name] 0 1]
    rect m1 -$jumper [expr {$y - 0.115}] $jumper [expr {$y + 0.115}]
}
set rail_y [expr {$half + 1.2}]
foreach {name s} {XMR1 1 XMR2 -1} {
    set reach 0.0
    foreach pad [pads_of $name] {
        lassign $pad x y
        rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$s * ($rail_y + 0.18)}]
        via1 $x [expr {$s * $rail_y}]
        set reach [expr {max($reach, abs($x) + 0.13)}]
    }
    rect m2 -$reach [expr {$s * ($rail_y - 0.16)}] $reach [expr {$s * ($rail_y + 0.16)}]
}

# ---- frames ----
# Each quadrant around the pair is drawn in local coordinates, xl outwards
# from the axis and yl away from the pair's row, and mirrored into place.
proc frame {m s} {
    global fm fs
    set fm $m
    set fs $s
}
proc gx {xl} {global fm; expr {$fm * $xl}}
proc gy {yl} {global fs; expr {$fs * $yl}}
proc frect {layer x0 y0 x1 y1} {rect $layer [gx $x0] [gy $y0] [gx $x1] [gy $y1]}
proc fvia {k x y} {via$k [gx $x] [gy $y]}
proc fstack {x y from to} {stack [gx $x] [gy $y] $from $to}
proc fput {cell x y fx fy} {
    global fm fs
    put $cell [gx $x] [gy $y] [expr {$fx ^ ($fm < 0)}] [expr {$fy ^ ($fs < 0)}]
}
proc fslot {name y0 y1} {slot $name [gy $y0] [gy $y1]}
proc fhit {name net x0 x1} {hit $name $net [gx $x0] [gx $x1]}

# A poly resistor lies along x. The generator draws it along y and it is the
# same under every flip, so its shapes are those of the cell with x and y
# exchanged.
proc rotated {cell layer x y} {
    lassign $cell name shapes
    set list {}
    foreach r [dict get $shapes $layer] {
        lassign $r x0 y0 x1 y1
        lappend list [list [expr {$x + $y0}] [expr {$y + $x0}] [expr {$x + $y1}] [expr {$y + $x1}]]
    }
    lsort -real -index 0 $list
}
proc fput_rotated {cell x y} {
    box values [um [gx $x]] [um [gy $y]] [um [gx $x]] [um [gy $y]]
    getcell [lindex $cell 0] 90 child 0 0
}

# m4 of a MIM as two boxes: its top plate and the bottom plate's contact
# strip. A saved cell lists contacts as layers of their own, so each box
# gathers the contact and the metal4 rim around it.
proc plates {cell x y fx fy} {
    set strip [lindex [placed $cell via3 $x $y $fx $fy] 0]
    set top [lindex [placed $cell mimcapcontact $x $y $fx $fy] 0]
    if {$top eq "" || $strip eq ""} {
        error "[lindex $cell 0]: no top plate or strip found"
    }
    foreach r [placed $cell metal4 $x $y $fx $fy] {
        lassign $r x0 y0 x1 y1
        lassign $strip a b c d
        if {$x1 >= $a - 0.1 && $x0 <= $c + 0.1} {
            set strip [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
        } else {
            lassign $top a b c d
            set top [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
        }
    }
    list $top $strip
}

# ---- the four gate networks ----
# Each pair or replica gate has its coupling capacitor, knob capacitor, tank
# side switch, gate resistor and hold switch in one quadrant: the pair's on
# the left, the replica's on the right, the top gates above the row. The
# coupling capacitor's bottom plate is the gate node itself. It lies just
# above the row, over the riser from the fingers and the resistor's head,
# and an m4 bridge from its contact strip reaches the top plate of the knob
# capacitor above it.
set riser_gate [expr {abs([lindex [pads_of XM1] 0 0])}]
set riser_replica 2.0
set gap_gate 0.5
set gap_replica 1.5
set plate_y [expr {$half + 1.6}]
set resistor_y [expr {$half + 2.1}]
set switch_x 17.0
set supply_x 23.4
set edge_x 26.8

proc network {m s coupling knob switch resistor hold} {
    global half riser_gate riser_replica gap_gate gap_replica plate_y resistor_y switch_x \
        rail_y pad_top
    frame $m $s
    set riser_x [expr {$m < 0 ? $riser_gate : $riser_replica}]
    set gap [expr {$m < 0 ? $gap_gate : $gap_replica}]
    set gate [node $coupling 1]
    set tap [node $coupling 0]
    set knob_net [node $knob 1]

    # coupling capacitor, strip towards the axis
    set cell [generated sky130_fd_pr__cap_mim_m3_1 w [device $coupling w] l [device $coupling l]]
    lassign [extent $cell metal3 0 0 1 0] a b
    set cx [expr {$gap - $a}]
    set cy [expr {$plate_y - $b}]
    fput $cell $cx $cy 1 0
    lassign [plates $cell $cx $cy 1 0] coupling_top coupling_strip
    lassign [extent $cell metal3 $cx $cy 1 0] plate_x0 - plate_x1 plate_y1
    lassign [extent $cell mimcap $cx $cy 1 0] cap_x0 - - cap_y1

    # riser from the fingers' line (pair) or rail (replica) up into the plate
    if {$m < 0} {
        frect m1 [expr {$riser_x - 0.115}] $pad_top [expr {$riser_x + 0.115}] $resistor_y
    } else {
        fvia 1 $riser_x $rail_y
        frect m1 [expr {$riser_x - 0.115}] $rail_y [expr {$riser_x + 0.115}] $resistor_y
    }
    set stack_y [expr {$plate_y + 0.3}]
    fvia 1 $riser_x $stack_y
    fvia 2 $riser_x $stack_y

    # gate resistor under the plate, its head on the riser
    set gen [expr {[device $resistor w] > 0.35 ? "sky130_fd_pr__res_high_po_0p69" : "sky130_fd_pr__res_high_po_0p35"}]
    set cell [generated $gen w [device $resistor w] l [device $resistor l] guard 0]
    set heads [dict get [lindex $cell 1] xpolycontact]
    set reach [tcl::mathfunc::max {*}[lmap r $heads {lindex $r 3}]]
    set inner [tcl::mathfunc::max {*}[lmap r $heads {lindex $r 1}]]
    set rx [expr {1.05 + $reach}]
    fput_rotated $cell $rx $resistor_y
    set head_end [expr {1.05 + $reach - $inner}]
    frect m1 [expr {$riser_x - 0.115}] [expr {$resistor_y - 0.125}] 1.3 [expr {$resistor_y + 0.125}]
    set far [expr {$rx + ($inner + $reach) / 2.0}]

    # hold switch beyond the plate, gate contact away from the row; its drain
    # runs back over the resistor's body to the head
    set cell [generated [device $hold model] w [device $hold w] l [device $hold l] nf 1 guard 0 \
        topc 1 botc 0]
    set hx [expr {$plate_x1 + 0.9}]
    set hy [expr {$resistor_y + 1.45}]
    fput $cell $hx $hy 0 0
    lassign [lmap r [placed $cell ndiffc $hx $hy 0 0] {centre_x $r}] xi xo
    frect m1 [expr {$xi - 0.115}] [expr {$resistor_y - 0.125}] [expr {$xi + 0.115}] $hy
    frect m1 [expr {$head_end - 0.2}] [expr {$resistor_y - 0.125}] [expr {$xi + 0.115}] [expr {$resistor_y + 0.125}]
    set ly [expr {$hy - 0.2}]
    set line [expr {$xo + 0.75}]
    frect m1 [expr {$xo - 0.115}] [expr {$ly - 0.1}] [expr {$line + 0.13}] [expr {$ly + 0.1}]
    fvia 1 $line $ly
    frect m2 [expr {$line - 0.13}] [expr {$ly - 0.16}] [expr {$far + 0.13}] [expr {$ly + 0.16}]
    fvia 1 $far $ly
    fvia 2 $far $ly
    frect m1 [expr {$far - 0.13}] $resistor_y [expr {$far + 0.13}] $ly
    lassign [lindex [placed $cell polycont $hx $hy 0 0] 0] - - - pad
    set control_y [expr {$hy + 0.8}]
    frect m1 [expr {$hx - 0.145}] $pad [expr {$hx + 0.145}] [expr {$control_y + 0.18}]
    fvia 1 $hx $control_y
    set column [expr {$switch_x + 2.2}]
    frect m2 [expr {$hx - 0.13}] [expr {$control_y - 0.16}] $column [expr {$control_y + 0.16}]
    fvia 2 $column $control_y

    # knob capacitor above, strip outwards, its top plate bridged in m4 down
    # to the coupling capacitor's strip
    set cell [generated sky130_fd_pr__cap_mim_m3_1 w [device $knob w] l [device $knob l]]
    lassign [extent $cell metal3 0 0 0 0] a b
    set kx [expr {$gap - $a}]
    set ky [expr {$cap_y1 + 1.34 - $b}]
    fput $cell $kx $ky 0 0
    lassign [plates $cell $kx $ky 0 0] top strip
    lassign [extent $cell metal3 $kx $ky 0 0] - knob_floor
    set ::knob_floor($knob_net) [gy $knob_floor]
    lassign $coupling_strip x0 y0 x1 y1
    frect m4 [expr {max($x0, [lindex $top 0] - 0.3)}] [expr {$y1 - 0.4}] [expr {max($x1, [lindex $top 0] + 0.1)}] [expr {[lindex $top 1] + 0.4}]

    # tank side switch above the control line, its inner strip reached in m4
    # from the coupling capacitor's top plate
    set cell [generated [device $switch model] w [device $switch w] l [device $switch l] nf 1 guard 0 \
        topc 0 botc 1]
    lassign [extent $cell pdiff 0 0 0 0] - b
    set sy [expr {$control_y + 0.75 - $b}]
    fput $cell $switch_x $sy 0 0
    lassign [lmap r [placed $cell pdiffc $switch_x $sy 0 0] {centre_x $r}] xi xo
    lassign [lindex [placed $cell polycont $switch_x $sy 0 0] 0] - pad - pad_end
    set pad_via [expr {$pad - 0.4}]
    frect m1 [expr {$switch_x - 0.145}] [expr {$pad_via - 0.18}] [expr {$switch_x + 0.145}] $pad_end
    frect m2 [expr {$switch_x - 0.13}] [expr {$control_y - 0.16}] [expr {$switch_x + 0.13}] $pad_via
    fvia 1 $switch_x $pad_via
    lassign [extent $cell pdiff $switch_x $sy 0 0] p0 q0 p1 q1
    frect nwell [expr {$p0 - 0.5}] [expr {$q0 - 0.5}] [expr {$p1 + 1.6}] [expr {$q1 + 0.5}]
    tap n [gx [expr {$p1 + 0.9}]] [gy [expr {$q0 + 0.2}]] [gy [expr {$q1 - 0.2}]]
    set tap_y [expr {$q0 + 0.25}]
    lassign $coupling_top t0 t1 t2 t3
    set level [centre_y $coupling_top]
    frect m4 [expr {$t2 - 0.4}] [expr {$level - 0.25}] [expr {$xi + 0.17}] [expr {$level + 0.25}]
    frect m4 [expr {$xi - 0.17}] [expr {$level - 0.25}] [expr {$xi + 0.17}] [expr {$tap_y + 0.25}]
    fstack $xi $tap_y m1 m4
    # outer strip to its line, one level up
    set out_y [expr {$tap_y + 1.0}]
    fstack $xo $out_y m1 m4
    set outer_net [expr {[node $switch 0] eq $tap ? [node $switch 2] : [node $switch 0]}]
    if {$outer_net eq "vdd"} {
        # the replica's switch: its outer strip and well tap on the vdd column
        frect m4 [expr {$xo - 0.17}] [expr {$out_y - 0.25}] $::supply_x [expr {$out_y + 0.25}]
        fstack [expr {$p1 + 0.9}] $out_y m1 m4
        fstack $::supply_x $out_y m3 m4
    } else {
        # the tank input runs out to the cell's edge, the well tap to the
        # vdd column beyond the switch
        frect m4 [expr {$xo - 0.17}] [expr {$out_y - 0.25}] $::edge_x [expr {$out_y + 0.25}]
        pin $outer_net m4 [gx [expr {$::edge_x - 0.6}]] [gy [expr {$out_y - 0.25}]] [gx $::edge_x] [gy [expr {$out_y + 0.25}]]
        set well_y [expr {$q1 - 1.0}]
        fvia 1 [expr {$p1 + 0.9}] $well_y
        frect m2 [expr {$p1 + 0.77}] [expr {$well_y - 0.16}] [expr {$::supply_x + 0.13}] [expr {$well_y + 0.16}]
        fvia 2 $::supply_x $well_y
    }
    set ::network_edges($gate) [list [gy $control_y] [gy $ly] [gy $out_y] [gy $q1] [gx $far]]

}

set pad_top [expr {[lindex [pads_of XM1] 0 1] + 0.115}]
network -1 1 XCC1 XCA1 XSP1 XRG1 XSH1
network -1 -1 XCC2 XCA2 XSP2 XRG2 XSH2
network 1 1 XCR1 XCK1 XSR1 XRR1 XHR1
network 1 -1 XCR2 XCK2 XSR2 XRR2 XHR2

# ---- flanks ----
# Left of the pair stand the knob devices and the tail switch, right of it
# the cascodes. The row's bands run on into the flanks: the tail to XMS over
# the knob devices; on the right the pair's drains to XKP and on out, the
# replica's drains to XKR, and the cascode drains out in slots of their own.

# one generator device centred on x at the row, with its strips and pads
proc row_device {model w l nf x args} {
    set cell [generated $model w $w l $l nf $nf guard 0 {*}$args]
    set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    lassign [extent $cell $diff 0 0 0 0] a - c
    set x [expr {$x - ($a + $c) / 2.0}]
    put $cell $x 0 0 0
    set strips [lmap r [placed $cell ${diff}c $x 0 0 0] {centre_x $r}]
    set pads [lmap r [placed $cell polycont $x 0 0 0] {list [centre_x $r] [centre_y $r]}]
    lassign [extent $cell $diff $x 0 0 0] x0 y0 x1 y1
    dict create strips $strips pads $pads x0 $x0 x1 $x1 y0 $y0 y1 $y1
}
proc diffusion_width {model w l nf args} {
    set cell [generated $model w $w l $l nf $nf guard 0 {*}$args]
    lassign [extent $cell [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}] 0 0 0 0] x0 - x1
    expr {$x1 - $x0}
}
proc fingers_of {group} {
    set nf 0
    foreach name $group {
        incr nf [device $name nf]
    }
    return $nf
}

# Knob devices on each side, turned so that their strips run along x and
# their gates face outwards:
#   reset   vss over the top knob node
#   knob    top knob node over the bottom one
#   reset   bottom knob node over vss
# The knob nodes join at the inner ends and go straight up and down in m3 to
# the knob capacitors' plates. The gates leave on m3 risers further out.
set knob_pitch 1.8
proc knob_group {sx top_reset knob bottom_reset riser_x} {
    global tap_x knob_pitch knob_floor
    set knob_x [expr {$sx * ($tap_x + 2.2)}]
    set turn [expr {$sx < 0 ? 270 : 90}]
    set top [node $top_reset 0]
    set bottom [node $bottom_reset 0]
    set link_x [expr {$knob_x - $sx * 0.15}]
    set null_x [expr {$riser_x + $sx * 0.7}]
    if {[lsort [list [node $knob 0] [node $knob 2]]] ne [lsort [list $top $bottom]]} {
        error "$knob is not across $top and $bottom"
    }
    foreach {name k} [list $top_reset 1 $knob 0 $bottom_reset -1] {
        set cell [generated [device $name model] w [device $name w] l [device $name l] nf 1 guard 0 \
            topc 1 botc 0]
        set y [expr {$k * $knob_pitch}]
        put_turned $cell $knob_x $y $turn
        lassign [turned $cell ndiffc $knob_x $y $turn] low high
        lassign [lindex [turned $cell polycont $knob_x $y $turn] 0] p0 p1 p2 p3
        set pad_x [expr {$sx < 0 ? $p2 : $p0}]
        set py [expr {($p1 + $p3) / 2.0}]
        if {$name eq $knob} {
            rect m1 $riser_x [expr {$py - 0.085}] $pad_x [expr {$py + 0.085}]
            continue
        }
        # a reset: its knob node on the strip towards the knob device, vss
        # on the other, inwards to the pair's tap
        set net [expr {$k > 0 ? $top : $bottom}]
        if {[node $name 2] ne "vss"} {
            error "$name does not reset $net to vss"
        }
        set far [expr {$k > 0 ? $high : $low}]
        set y [centre_y $far]
        set inner [expr {$sx < 0 ? [lindex $far 0] + 0.1 : [lindex $far 2] - 0.1}]
        rect m1 $inner [expr {$y - 0.085}] [expr {$sx * ($tap_x - 0.1)}] [expr {$y + 0.085}]
        rect m1 $null_x [expr {$py - 0.085}] $pad_x [expr {$py + 0.085}]
        via1 $null_x $py
        via2 $null_x $py
    }
    rect m3 [expr {$null_x - 0.17}] -$knob_pitch [expr {$null_x + 0.17}] $knob_pitch
    foreach {net sy} [list $top 1 $bottom -1] {
        set y0 [expr {$sy * 0.2}]
        set y1 [expr {$sy * ($knob_pitch - 0.2)}]
        rect m1 [expr {$link_x - 0.115}] $y0 [expr {$link_x + 0.115}] $y1
        set y [expr {$sy * ($knob_pitch - 0.45)}]
        via1 $link_x $y
        via2 $link_x $y
        rect m3 [expr {$link_x - 0.2}] $y [expr {$link_x + 0.2}] [expr {$knob_floor($net) + $sy * 0.2}]
    }
    rect m1 [expr {$riser_x - 0.115}] -0.085 [expr {$riser_x + 0.115}] 1.38
    via1 $riser_x 1.2
    via2 $riser_x 1.2
    list $null_x $riser_x
}
lassign [knob_group -1 XKL1 XKN XKL2 [expr {-$tap_x - 4.1}]] null_x set_x
lassign [knob_group 1 XKR4 XKR3 XKR5 [expr {$tap_x + 5.1}]] null_right set_right

# right: XKP takes the pair's drains to sum, XKR the replica's to replica
slot flank_low [expr {-2.0 * $half * 0.32 - 0.2}] [expr {-2.0 * $half * 0.32 + 0.2}]
set gate_rail [expr {$half + 0.7}]
slot cascode_gate [expr {$gate_rail - 0.16}] [expr {$gate_rail + 0.16}]
set x [expr {$null_right + 0.8}]
foreach {group drain source into out} {{XKP1 XKP2} sum pair_drain pair_drain tail
        {XKR1 XKR2} replica replica_drain replica_drain flank_low} {
    set first [lindex $group 0]
    set model [device $first model]
    set nf [fingers_of $group]
    set w [finger $first]
    set l [device $first l]
    set width [diffusion_width $model $w $l $nf topc 1 botc 0]
    set dev [row_device $model $w $l $nf [expr {$x + $width / 2.0}] topc 1 botc 0]
    set k 0
    foreach xs [dict get $dev strips] {
        if {$k % 2} {
            strip $into $source $xs [dict get $dev y0] [dict get $dev y1]
        } else {
            strip $out $drain $xs [dict get $dev y0] [dict get $dev y1]
        }
        incr k
    }
    foreach pad [dict get $dev pads] {
        lassign $pad px py
        rect m1 [expr {$px - 0.145}] $py [expr {$px + 0.145}] [expr {$gate_rail + 0.18}]
        via1 $px $gate_rail
        hit cascode_gate vcas [expr {$px - 0.13}] [expr {$px + 0.13}]
    }
    set x [expr {[dict get $dev x1] + 0.6}]
}
set right_tap [expr {$x + 0.1}]
tap p $right_tap [dict get $dev y0] [dict get $dev y1]
set right_exit [expr {$right_tap + 0.8}]
# the pair's drains go on out with the cascode drains
hit pair_drain pair_drain 0 $right_exit
hit tail sum [lindex [dict get $dev strips] 0] $right_exit
hit flank_low replica [lindex [dict get $dev strips] 0] $right_exit
hit cascode_gate vcas $right_tap $right_exit

# tail switch beyond the knob devices, vss on its outer strips
set model [device XMS model]
set nf [device XMS nf]
set w [finger XMS]
set l [device XMS l]
set width [diffusion_width $model $w $l $nf]
set dev [row_device $model $w $l $nf [expr {$null_x - 0.9 - $width / 2.0}]]
set k 0
foreach xs [dict get $dev strips] {
    if {$k % 2} {
        strip tail tail $xs [dict get $dev y0] [dict get $dev y1]
    } else {
        strip replica_drain vss $xs [dict get $dev y0] [dict get $dev y1]
    }
    incr k
}
set switch_rail [expr {[dict get $dev y1] + 0.85}]
foreach pad [dict get $dev pads] {
    lassign $pad px py
    set sy [expr {$py > 0 ? 1 : -1}]
    rect m1 [expr {$px - 0.145}] $py [expr {$px + 0.145}] [expr {$sy * ($switch_rail + 0.18)}]
    via1 $px [expr {$sy * $switch_rail}]
    rect m2 [expr {$px - 0.13}] [expr {$sy * ($switch_rail - 0.16)}] [expr {[dict get $dev x0] - 0.9}] [expr {$sy * ($switch_rail + 0.16)}]
}
set enable_x [expr {[dict get $dev x0] - 0.9}]
foreach sy {1 -1} {
    via2 $enable_x [expr {$sy * $switch_rail}]
}
rect m3 [expr {$enable_x - 0.17}] -$switch_rail [expr {$enable_x + 0.17}] $switch_rail
set left_tap [expr {$enable_x - 0.8}]
tap p $left_tap [dict get $dev y0] [dict get $dev y1]
strip replica_drain vss $left_tap [dict get $dev y0] [dict get $dev y1]

# ---- the cluster's edges ----
# The cluster sits in a substrate tap frame that carries vss. Nets that
# leave it join their left and right pieces on m2 lines inside the frame
# and rise at its right edge: null_last, det_null, det_en and vdd along the
# top, vgate and v_set along the bottom with a vss line between the two.
set frame_x [expr {$edge_x - 0.5}]
set frame_y 18.1
foreach sy {1 -1} {
    tap_row p [expr {$sy * $frame_y}] [expr {-$frame_x - 0.2}] [expr {$frame_x + 0.2}]
}
foreach sx {1 -1} {
    tap p [expr {$sx * $frame_x}] [expr {-$frame_y - 0.2}] [expr {$frame_y + 0.2}]
}
stack -$frame_x $frame_y m1 m3

proc join_line {net y xs} {
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$x0 - 0.185}] [expr {$y - 0.16}] [expr {$x1 + 0.185}] [expr {$y + 0.16}]
    foreach x $xs {
        via2 $x $y
    }
}
set joins [dict create vdd 16.0 null_last 16.5 det_null 17.0 det_en 17.5 vgate -16.2 shield -16.7 v_set -17.2]
foreach {gate_top gate_bottom sx} {gate_p gate_n -1 replica_p replica_n 1} {
    lassign $network_edges($gate_top) control_top line_top out_top well_top far_x
    lassign $network_edges($gate_bottom) control_bottom line_bottom out_bottom well_bottom
    rect m3 [expr {$far_x - 0.17}] [dict get $joins vgate] [expr {$far_x + 0.17}] $line_top
    set x [expr {$sx * ($switch_x + 2.2)}]
    rect m3 [expr {$x - 0.17}] $control_bottom [expr {$x + 0.17}] [dict get $joins null_last]
    set x [expr {$sx * $supply_x}]
    rect m3 [expr {$x - 0.17}] [expr {min($out_bottom, $well_bottom + 1.0)}] [expr {$x + 0.17}] [dict get $joins vdd]
}
join_line vgate [dict get $joins vgate] {-24.13 24.13}
join_line null_last [dict get $joins null_last] [list [expr {-$switch_x - 2.2}] [expr {$switch_x + 2.2}]]
join_line vdd [dict get $joins vdd] [list [expr {-$frame_x + 0.8}] -$supply_x $supply_x]
foreach {net xs} [list det_null [list $null_x $null_right 18.5] det_en [list $enable_x 17.8]] {
    set y [dict get $joins $net]
    foreach x [lrange $xs 0 end-1] {
        rect m3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] $y
    }
    join_line $net $y $xs
}
# v_set first steps out in m4, clear of the knob capacitors, so that its
# way down passes neither knob node closer than the other
set set_drop [list -15.4 16.0]
foreach x [list $set_x $set_right] drop $set_drop {
    via3 $x 1.2
    rect m3 [expr {$x - 0.17}] 0.8 [expr {$x + 0.17}] 1.6
    rect m4 [expr {min($x, $drop) - 0.17}] 1.0 [expr {max($x, $drop) + 0.17}] 1.4
    via3 $drop 1.2
    rect m3 [expr {$drop - 0.17}] [dict get $joins v_set] [expr {$drop + 0.17}] 1.39
}
join_line v_set [dict get $joins v_set] [concat $set_drop 25.6]
set y [dict get $joins shield]
rect m2 [expr {-$frame_x - 0.13}] [expr {$y - 0.16}] [expr {24.9 + 0.185}] [expr {$y + 0.16}]
via1 -$frame_x $y
via2 24.9 $y

# the cluster's bands to their exit columns
foreach {net name x} [list sum tail 20.1 pair_drain pair_drain 20.8 replica flank_low 21.5 \
        vcas cascode_gate 22.2] {
    hit $name $net $right_exit [expr {$x + 0.185}]
    via2 $x [centre $name]
}

# taps inside the frame reach it in m2
hit replica_drain vss -$frame_x $left_tap
via1 -$frame_x [centre replica_drain]
hit replica_drain vss $left_tap -$tap_x
via1 -$tap_x [centre replica_drain]
set strap_y [expr {$half + 1.4}]
rect m1 [expr {$tap_x - 0.115}] 0 [expr {$tap_x + 0.115}] [expr {$strap_y + 0.18}]
via1 $tap_x $strap_y
rect m1 [expr {$right_tap - 0.115}] 0 [expr {$right_tap + 0.115}] [expr {$strap_y + 0.18}]
via1 $right_tap $strap_y
via1 $frame_x $strap_y
rect m2 [expr {$tap_x - 0.13}] [expr {$strap_y - 0.16}] [expr {$frame_x + 0.13}] [expr {$strap_y + 0.16}]

# ---- above the cluster ----
# Above the cluster the devices, capacitors and resistors stand in layers:
# rows, each of one body, and the logic. Between two layers lies a channel of
# m2 tracks: its lower tracks take the gates of the layer below, each rising
# in m1 from its pad, and its upper tracks the strips and terminals of the
# layer above, each dropping in m1 (m3 for a capacitor). The layers are laid
# out twice: a dry pass finds where every net meets each channel, so that
# nets whose pieces do not overlap share a track and columns can be placed,
# then the drawing pass. Nets that join channels take m3 columns.
set track_pitch 0.5

proc track {part net} {
    global slots
    if {![info exists slots($part.$net)]} {
        error "channel part $part has no track for $net"
    }
    centre $part.$net
}

# m1 (or m3) from y to the net's track, with its vias
proc drop {part net x y {layer m1}} {
    global dry reach
    if {$dry} {
        dict lappend reach $part [list $net $x]
        return
    }
    set yt [track $part $net]
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.115}] [expr {min($y, $yt)}] [expr {$x + 0.115}] [expr {max($y, $yt)}]
        rect m1 [expr {$x - 0.13}] [expr {$yt - 0.18}] [expr {$x + 0.13}] [expr {$yt + 0.18}]
        rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        hit $part.$net $net [expr {$x - 0.13}] [expr {$x + 0.13}]
    } else {
        rect m3 [expr {$x - 0.17}] [expr {min($y, $yt) - 0.17}] [expr {$x + 0.17}] [expr {max($y, $yt)}]
        via2 $x $yt
        hit $part.$net $net [expr {$x - 0.185}] [expr {$x + 0.185}]
    }
}

# One generator device in a row, its diffusion's left edge at x. strips
# lists the net of each strip, gates the net of each finger ("" for a
# dummy, whose gate goes to the strip outside it). Returns where the next
# unit may start and the unit's height.
proc unit {below above y x model w l strips gates} {
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "$model: [llength $strips] strips for $nf fingers"
    }
    if {$nf > 1 && $l < 0.26} {
        error "$model: fingers under 0.26 um have their gate contacts on both sides"
    }
    set cell [generated $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    lassign [extent $cell $diff 0 0 0 0] a b c d
    set cx [expr {$x - $a}]
    set cy [expr {$y - $b}]
    put $cell $cx $cy 0 0
    set xs [lmap r [placed $cell ${diff}c $cx $cy 0 0] {centre_x $r}]
    set pads [lmap r [placed $cell polycont $cx $cy 0 0] {list [centre_x $r] [centre_y $r]}]
    if {$diff eq "pdiff"} {
        set ::well_top [expr {max($::well_top, [lindex [extent $cell nwell $cx $cy 0 0] 3])}]
    }
    foreach sx $xs net $strips {
        drop $below $net $sx $y
    }
    for {set k 0} {$k < $nf} {incr k} {
        lassign [lindex $pads $k] px py
        set net [lindex $gates $k]
        if {$net ne ""} {
            rect m1 [expr {$px - 0.145}] [expr {$py - 0.115}] [expr {$px + 0.145}] [expr {$py + 0.115}]
            drop $above $net $px $py
        } else {
            set sx [lindex $xs [expr {$k == 0 ? 0 : $k + 1}]]
            rect m1 [expr {min($sx, $px) - 0.115}] [expr {$py - 0.115}] [expr {max($sx, $px) + 0.145}] [expr {$py + 0.115}]
            rect m1 [expr {$sx - 0.115}] [expr {$y + $d - $b - 0.1}] [expr {$sx + 0.115}] [expr {$py + 0.115}]
        }
    }
    list [expr {$cx + $c + 0.45}] [expr {$w + 0.45}]
}

# A MIM capacitor in a row, raised so that its top plate's via reaches the
# channel 1.34 um clear of the capacitor. The top plate leaves in m4 down to
# that via, the bottom plate from its contact strip in m3; both reach their
# tracks in m3. The capacitor and the two drops are kept clear of columns.
proc capacitor {below y x name} {
    global obstacles level
    set cell [generated sky130_fd_pr__cap_mim_m3_1 w [device $name w] l [device $name l]]
    lassign [extent $cell metal3 0 0 0 0] a b c d
    set cx [expr {$x - $a}]
    set cy [expr {$y + 1.2 - $b}]
    put $cell $cx $cy 0 0
    lassign [plates $cell $cx $cy 0 0] plate strip
    set xt [expr {[lindex $plate 0] + 0.5}]
    set landing [expr {$y - 0.25}]
    rect m4 [expr {$xt - 0.2}] [expr {$landing - 0.2}] [expr {$xt + 0.2}] [expr {[lindex $plate 1] + 0.4}]
    via3 $xt $landing
    drop $below [node $name 0] $xt $landing m3
    set xb [centre_x $strip]
    drop $below [node $name 1] $xb [expr {$y + 1.3}] m3
    # a column must keep 1.34 um from the capacitor itself, 0.2 um inside the
    # plate on the left, and 0.4 um from the plate's contact side
    lappend obstacles [list [expr {$cx + $a - 1.15}] [expr {$cx + $c + 0.4}] $level($below) [expr {$level($below) + 2}]]
    list [expr {$cx + $c + 1.6}] [expr {$d - $b + 2.4}]
}

# A resistor lying along x, its heads dropping to the channel in m1;
# nx above 1 draws a snake of nx segments whose bends are made up for.
# nx must be odd: an even snake has both heads at one end, one above the
# other, and the drop of the upper one would cross the lower.
proc resistor {below y x name nx} {
    if {$nx % 2 == 0} {
        error "$name: a snake of $nx segments has both heads at one end"
    }
    set w [device $name w]
    set l [device $name l]
    set gen [expr {$w > 0.35 ? "sky130_fd_pr__res_high_po_1p41" : "sky130_fd_pr__res_high_po_0p35"}]
    if {$nx > 1} {
        set segment [expr {($l + 1.86 * ($nx - 1)) / $nx}]
        set cell [generated $gen w $w l $segment nx $nx snake 1 wmax $w guard 0]
    } else {
        set cell [generated $gen w $w l $l wmax $w guard 0]
    }
    set body [extent_of [concat [turned $cell xpolycontact 0 0 90] [turned $cell ppolyres 0 0 90]]]
    lassign $body a b c d
    set cx [expr {$x - $a}]
    set cy [expr {$y + 0.5 - $b}]
    put_turned $cell $cx $cy 90
    set heads [lsort -real -index 0 [turned $cell xpolycontact $cx $cy 90]]
    if {[llength $heads] != 2} {
        error "$name: [llength $heads] resistor heads"
    }
    foreach head $heads net [list [node $name 0] [node $name 1]] {
        lassign $head h0 - h1
        set hy [centre_y $head]
        # the generator's snake has no metal on its heads
        if {$nx > 1} {
            rect mcon [expr {$h0 + 0.1}] [expr {$hy - 0.085}] [expr {$h1 - 0.1}] [expr {$hy + 0.085}]
            rect m1 [expr {$h0 + 0.05}] [expr {$hy - 0.145}] [expr {$h1 - 0.05}] [expr {$hy + 0.145}]
        }
        drop $below $net [expr {($h0 + $h1) / 2.0}] $hy
    }
    list [expr {$cx + $c + 2.2}] [expr {$d - $b + 0.8}]
}

proc extent_of {list} {
    set box [lindex $list 0]
    foreach r $list {
        lassign $box a b c d
        lassign $r x0 y0 x1 y1
        set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }
    return $box
}

# A row of units from x: MOS devices in runs, each run with a body tap at
# both ends and every 20 um, and under one n-well in a PMOS row;
# capacitors and resistors between the runs. Returns the row's right end and
# height.
proc place_row {below above y x specs} {
    set ::well_top -1e9
    set height 1.0
    set run ""
    set since 0.0
    foreach spec $specs {
        set kind [lindex $spec 0]
        if {$kind in {cap res}} {
            if {$run ne ""} {
                set x [close_run $below $y $x $run $height]
                set run ""
            }
            if {$kind eq "cap"} {
                lassign [capacitor $below $y $x [lindex $spec 1]] x h
            } else {
                lassign [resistor $below $y $x {*}[lrange $spec 1 end]] x h
            }
            set height [expr {max($height, $h)}]
            continue
        }
        foreach made [{*}$spec] {
            lassign $made model w l strips gates
            set body [expr {[string match *pfet* $model] ? "n" : "p"}]
            if {$run eq "" || $since > 20.0} {
                if {$run eq ""} {
                    set run [list $body $x]
                }
                set x [expr {$x + 0.45}]
                tap $body $x $y [expr {$y + 1.0}]
                drop $below [expr {$body eq "n" ? "vdd" : "vss"}] $x [expr {$y + 0.5}]
                set x [expr {$x + 0.9}]
                set since 0.0
            }
            lassign [unit $below $above $y $x $model $w $l $strips $gates] next h
            set since [expr {$since + $next - $x}]
            set x $next
            set height [expr {max($height, $h)}]
        }
    }
    if {$run ne ""} {
        set x [close_run $below $y $x $run $height]
    }
    list $x $height
}
proc close_run {below y x run height} {
    lassign $run body start
    set x [expr {$x + 0.15}]
    tap $body $x $y [expr {$y + 1.0}]
    drop $below [expr {$body eq "n" ? "vdd" : "vss"}] $x [expr {$y + 0.5}]
    set x [expr {$x + 0.6}]
    # The generator's own well stands 0.4 um above a tall device, so a row
    # no taller than its PMOS needs the run's well raised to meet it.
    if {$body eq "n"} {
        rect nwell [expr {$start - 0.3}] [expr {$y - 0.5}] $x [expr {max($y + $height - 0.35, $::well_top)}]
    }
    set ::well_top -1e9
    expr {$x + 0.6}
}

# Units from the schematic. Each returns a list of {model w l strips gates}.
# One device, its fingers' strips alternating from its source
proc solo {name} {
    set nf [device $name nf]
    lassign [device $name nodes] d g s
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $d : $s}]
    }
    list [list [device $name model] [finger $name] [device $name l] $strips [lrepeat $nf $g]]
}

# two single-finger devices of one size sharing their source
proc shared {a b} {
    lassign [device $a nodes] da ga sa
    lassign [device $b nodes] db gb sb
    foreach key {model w l nf} {
        if {[device $a $key] ne [device $b $key]} {
            error "$a and $b differ in $key"
        }
    }
    if {$sa ne $sb || [device $a nf] != 1} {
        error "$a and $b do not share a source"
    }
    list [list [device $a model] [device $a w] [device $a l] [list $da $sa $db] [list $ga $gb]]
}

# fingers listed by device name, left to right, with "-" for a dummy; the
# strips follow from each finger's drain and source, and a strip shared by
# two fingers must be one net in both
proc fingers {names {dummy vss}} {
    set first [lsearch -inline -not $names -]
    if {$::dry} {
        foreach name [lsearch -all -inline -not $names -] {
            incr ::drawn($name)
        }
    }
    set model [device $first model]
    set w [finger $first]
    set l [device $first l]
    set strips {}
    set gates {}
    set left ""
    foreach name $names {
        if {$name eq "-"} {
            set pair [list $dummy $dummy]
            lappend gates ""
        } else {
            if {[device $name model] ne $model || abs([finger $name] - $w) > 1e-6 || [device $name l] != $l} {
                error "$name differs from $first in size"
            }
            lassign [device $name nodes] d g s
            lappend gates $g
            # the finger's left strip is whichever of drain and source the
            # strip already on its left is, else its source
            if {$left eq $d} {
                set pair [list $d $s]
            } elseif {$left eq $s || $left eq ""} {
                set pair [list $s $d]
            } else {
                error "$name cannot share a strip of $left"
            }
        }
        if {$left ne "" && $left ne [lindex $pair 0]} {
            error "$name cannot share a strip of $left"
        }
        if {$left eq ""} {
            lappend strips [lindex $pair 0]
        }
        lappend strips [lindex $pair 1]
        set left [lindex $pair 1]
    }
    list [list $model $w $l $strips $gates]
}

# a device of nf fingers drawn as nf single fingers side by side, for short
# channels whose contacts the generator would put on both sides
proc singles {name} {
    lassign [device $name nodes] d g s
    set units {}
    for {set k 0} {$k < [device $name nf]} {incr k} {
        set strips [expr {$k % 2 ? [list $d $s] : [list $s $d]}]
        lappend units [list [device $name model] [finger $name] [device $name l] $strips [list $g]]
    }
    return $units
}

# ---- logic ----
# The control logic stands in columns, a PMOS above an NMOS on one gate.
# PMOS strips rise to the channel above, NMOS strips drop to the one below
# with the gates, and a drain the two share crosses the gap in m2. The
# columns follow the signal, so that every net stays within a few columns.
set logic {
    XENP XENN  XNIP XNIN  XFDP -  XNDP -  XFEP XFEN  XFGP XFGN  XNEP XNEN  XNGP XNGN
    XRSP XRSN  XNFP XNFN  XSDP XSDN  XSEP XSEN  - XSEH  XOFP XOFN  XNA3 XNB3  XNA2 XNB2
    XNA1 XNB1  XSSP XSSN  XSTP XSTN  XOI1 XOI2
}
set logic_gap 1.7

# the net a PMOS and NMOS share, other than the supplies
proc shared_net {p n} {
    if {$p eq "-" || $n eq "-"} {
        return ""
    }
    lassign [device $p nodes] pd - ps
    lassign [device $n nodes] nd - ns
    foreach net [list $pd $ps] {
        if {$net in [list $nd $ns] && $net ni {vdd vss}} {
            return $net
        }
    }
    return ""
}

proc logic_column {lower upper p n x n_top p_bottom} {
    set lp [expr {$p eq "-" ? 0 : [device $p l]}]
    set ln [expr {$n eq "-" ? 0 : [device $n l]}]
    set pitch [expr {max($lp, $ln) + 0.29}]
    set xc [expr {$x + 0.55 + $pitch / 2.0}]
    set shared [shared_net $p $n]
    set left {}
    set ends {}
    foreach name [list $p $n] kind {p n} {
        if {$name eq "-"} {
            continue
        }
        lassign [device $name nodes] d g s
        set cell [generated [device $name model] w [device $name w] l [device $name l] nf 1 guard 0 \
            topc [expr {$kind eq "n"}] botc [expr {$kind eq "p"}]]
        set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
        lassign [extent $cell $diff 0 0 0 0] a b c e
        set cx [expr {$xc - ($a + $c) / 2.0}]
        set cy [expr {$kind eq "p" ? $p_bottom - $b : $n_top - $e}]
        put $cell $cx $cy 0 0
        lassign [lmap r [placed $cell ${diff}c $cx $cy 0 0] {centre_x $r}] xl xr
        set nets [expr {$shared ne "" && $d eq $shared ? [list $s $d] : ($shared ne "" ? [list $d $s] : [list $s $d])}]
        lassign [lindex [placed $cell polycont $cx $cy 0 0] 0] - q0 - q1
        dict set ends $kind [list $xl $xr [expr {$cy + $b}] [expr {$cy + $e}] $q0 $q1]
        lappend left $xl
        foreach xs [list $xl $xr] net $nets {
            if {$kind eq "p" && $net ne $shared} {
                drop $upper $net $xs [expr {$cy + $e}]
            } elseif {$kind eq "n"} {
                drop $lower $net $xs [expr {$cy + $b}]
            }
        }
    }

    # the shared drain across the gap
    if {$shared ne ""} {
        lassign [dict get $ends p] - pr p0
        lassign [dict get $ends n] - nr - n1
        foreach xs [list $pr $nr] ys [list [expr {$p0 + 0.2}] [expr {$n1 - 0.2}]] {
            rect m1 [expr {$xs - 0.13}] [expr {$ys - 0.18}] [expr {$xs + 0.13}] [expr {$ys + 0.18}]
            rect via1 [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] [expr {$ys + 0.13}]
        }
        set mid [expr {($p0 + $n1) / 2.0}]
        rect m2 [expr {$pr - 0.13}] $mid [expr {$pr + 0.13}] [expr {$p0 + 0.38}]
        rect m2 [expr {$nr - 0.13}] [expr {$n1 - 0.38}] [expr {$nr + 0.13}] $mid
        rect m2 [expr {min($pr, $nr) - 0.13}] [expr {$mid - 0.14}] [expr {max($pr, $nr) + 0.13}] [expr {$mid + 0.14}]
    }

    # gate: the two pads joined, then beside the column down to its track
    set g [expr {$n ne "-" ? [node $n 1] : [node $p 1]}]
    if {$p ne "-" && $n ne "-" && [node $p 1] ne [node $n 1]} {
        error "$p and $n do not share a gate"
    }
    set xg [expr {[tcl::mathfunc::min {*}$left] - 0.42}]
    lassign [dict get $ends [expr {$n ne "-" ? "n" : "p"}]] - - - - q0 q1
    set pad [expr {($q0 + $q1) / 2.0}]
    if {$p ne "-" && $n ne "-"} {
        lassign [dict get $ends p] - - - - r0 r1
        rect m1 [expr {$xc - 0.115}] $pad [expr {$xc + 0.115}] [expr {($r0 + $r1) / 2.0}]
    }
    rect m1 [expr {$xg - 0.115}] [expr {$pad - 0.115}] [expr {$xc + 0.145}] [expr {$pad + 0.115}]
    drop $lower $g $xg $pad
    expr {$x + $pitch + 0.84}
}

proc logic_layer {lower upper y x} {
    global logic logic_gap
    set n_top [expr {$y + 1.3}]
    set p_bottom [expr {$n_top + $logic_gap}]
    set p_top [expr {$p_bottom + 1.0}]
    set since 1e9
    set start $x
    foreach {p n} $logic {
        if {$since > 14.0} {
            set x [expr {$x + 0.45}]
            tap n $x $p_bottom $p_top
            drop $upper vdd $x [expr {$p_top - 0.5}]
            tap p $x [expr {$n_top - 1.0}] $n_top
            drop $lower vss $x [expr {$n_top - 0.5}]
            set x [expr {$x + 0.6}]
            set since 0.0
        }
        set next [logic_column $lower $upper $p $n $x $n_top $p_bottom]
        set since [expr {$since + $next - $x}]
        set x $next
    }
    set x [expr {$x + 0.45}]
    tap n $x $p_bottom $p_top
    drop $upper vdd $x [expr {$p_top - 0.5}]
    tap p $x [expr {$n_top - 1.0}] $n_top
    drop $lower vss $x [expr {$n_top - 0.5}]
    rect nwell [expr {$start - 0.2}] [expr {$p_bottom - 0.6}] [expr {$x + 0.6}] [expr {$p_top + 0.4}]
    list [expr {$x + 0.6}] [expr {$p_top + 0.4 - $y}]
}

# ---- layers ----
# Capacitors keep left of the cluster's exits, which rise at the right edge.
set layers {
    row {{fingers {- XPR1 XPR1 XPR2 XPR2 XPR2 XPR2 XPR1 XPR1 -} vdd} {fingers {- XPM XPM XPM XPM -} vdd}
        {solo XTSP} {fingers {XP1 XP1 XP1}} {solo XPS} {fingers {XP1 XP1 XP1}} {solo XVPS} {solo XVP}}
    row {{cap XCS} {solo XNK} {solo XNKS} {solo XTSD} {solo XTSN}
        {fingers {- XN2 XN2 XN2 XN2 XN2 XN2 XFM XN1 XFM XFM XN2 XN2 XN2 XN2 XN2 XN2 -}}
        {singles XVD}}
    row {{cap XCF} {fingers {- XMM XMM XMMB XMMB -}} {solo XTON} {solo XMB7} {solo XTFN} {solo XDFN}
        {solo XOBN} {solo XOBS}}
    row {{fingers {- XPO XPOB XPO XPOB XPO XPOB XPO XPOB XPO XPOB XP3 XP3B XP3B XP3
            XPOB XPO XPOB XPO XPOB XPO XPOB XPO XPOB XPO -} vdd}
        {solo XTFP} {solo XTOP} {singles XLS} {solo XMB8S} {fingers {XL3 XL3 XL4 XL4 XL5 XL5}} {solo XMB2S}}
    row {{cap XCO} {res XRL 1} {solo XMB8} {fingers {XL0 XL0 XL1 XL1 XL2 XL2}}}
    row {{cap XCSN} {cap XCSP} {cap XCT} {solo XSR} {solo XRFD} {solo XOM1} {solo XOM2} {shared XOM3 XOM4} {solo XOC2}
        {solo XOC3} {singles XOK} {solo XVL} {solo XVS}}
    row {{cap XCV} {cap XCRF} {solo XOA} {solo XOB} {shared XOP1 XOP2} {solo XOC1}
        {solo XRFS} {solo XRFP}}
    row {{cap XCOB} {solo XOBP} {solo XOT} {solo XOE} {res XODA 3} {res XODB 3}}
    logic {}
    row {{cap XCGC} {solo XKD} {singles XMD} {solo XMDS} {solo XMB1} {res XRC 1}}
    row {{cap XCG} {cap XCOF} {fingers {XMB3 XMB4}} {solo XMB2} {fingers {XMB5 XMB6}}}
    row {{cap XCSB} {cap XCNL}}
    row {{cap XCND} {cap XCFD}}
    row {{res XFDR 3}}
    row {{res XNDR 3}}
}
set layer_left [expr {-$frame_x + 2.3}]
set right_limit [expr {$frame_x - 0.3}]
set layer_count [expr {[llength $layers] / 2}]
for {set i 1} {$i <= $layer_count} {incr i} {
    set level(b$i) [expr {2 * $i}]
    set level(t$i) [expr {2 * $i + 2}]
}

proc place_layer {i kind specs y} {
    global layer_left
    if {$kind eq "row"} {
        place_row b$i t$i $y $layer_left $specs
    } else {
        logic_layer b$i t$i $y $layer_left
    }
}

# dry pass: where each net meets each channel part, and each layer's height
set dry 1
set reach [dict create]
set obstacles {}
set i 1
foreach {kind specs} $layers {
    set level(layer) [expr {2 * $i + 1}]
    lassign [place_layer $i $kind $specs 0.0] right height($i)
    if {$right > $right_limit} {
        error "layer $i reaches x = $right, beyond the frame"
    }
    incr i
}
set dry 0
foreach name [array names drawn] {
    if {$drawn($name) != [device $name nf]} {
        error "$name has [device $name nf] fingers in the schematic and $drawn($name) in its rows"
    }
}

# Columns. The cluster's exits rise at the right edge to the lowest track
# of their net, so the capacitors keep to the left below them; every net
# found in more than one channel part then takes one column at the mean x of
# its pieces, moved to the nearest free place on a 0.35 um grid: clear of
# other columns over the levels it spans, and of the capacitors. The column's x joins the net's pieces before tracks are
# shared, so no track that it reaches is taken by another net.
set columns {}
proc levels_of {net} {
    global reach level
    set levels {}
    dict for {part list} $reach {
        foreach item $list {
            if {[lindex $item 0] eq $net} {
                lappend levels $level($part)
                break
            }
        }
    }
    lsort -integer -unique $levels
}
proc parts_of {net} {
    global reach
    set parts {}
    dict for {part list} $reach {
        foreach item $list {
            if {[lindex $item 0] eq $net} {
                lappend parts $part
                break
            }
        }
    }
    return $parts
}
proc column_free {x low high} {
    global columns obstacles
    foreach entry $columns {
        lassign $entry - cx c0 c1
        if {abs($cx - $x) < 0.695 && $c0 <= $high && $c1 >= $low} {
            return 0
        }
    }
    foreach entry $obstacles {
        lassign $entry x0 x1 o0 o1
        if {$x > $x0 - 0.17 && $x < $x1 + 0.17 && $o0 <= $high && $o1 >= $low} {
            return 0
        }
    }
    return 1
}
# a column of net at x over parts, from level low (0 for the cluster, where
# it starts at y from)
proc add_column {net x parts low {from ""}} {
    global columns reach level
    set levels [lmap p $parts {set level($p)}]
    set high [tcl::mathfunc::max {*}$levels]
    if {![column_free $x $low $high]} {
        error "the column of $net at x = $x meets another or a capacitor"
    }
    lappend columns [list $net $x $low $high $parts $from]
    foreach part $parts {
        dict lappend reach $part [list $net $x]
    }
}

# exits: to the lowest channel part of each net
foreach {net x from} [list det_en 17.8 [dict get $joins det_en] det_null 18.5 [dict get $joins det_null] \
        null_last 19.2 [dict get $joins null_last] sum 20.1 0.0 pair_drain 20.8 [centre pair_drain] \
        replica 21.5 [centre flank_low] vcas 22.2 $gate_rail vdd $supply_x [dict get $joins vdd] \
        vgate 24.13 [dict get $joins vgate] v_set 25.6 [dict get $joins v_set]] {
    set lowest ""
    foreach part [parts_of $net] {
        if {$lowest eq "" || $level($part) < $level($lowest)} {
            set lowest $part
        }
    }
    if {$lowest eq ""} {
        error "$net leaves the cluster for no channel"
    }
    add_column $net $x [list $lowest] 0 $from
}

# the supplies at the left edge, through every part they meet; vss also
# shields the v_set column from vgate's
add_column vss -$frame_x [parts_of vss] 0 $frame_y
add_column vdd [expr {-$frame_x + 0.8}] [parts_of vdd] 0 [dict get $joins vdd]
set v_set_top [tcl::mathfunc::max {*}[lmap p [parts_of v_set] {set level($p)}]]
add_column vss 24.9 [lmap p [parts_of vss] {expr {$level($p) <= $v_set_top ? $p : [continue]}}] 0 [dict get $joins shield]

# every net in more than one part
set nets {}
dict for {part list} $reach {
    foreach item $list {
        lappend nets [lindex $item 0]
    }
}
foreach net [lsort -unique $nets] {
    set parts [parts_of $net]
    if {[llength $parts] < 2 || $net in {vss vdd}} {
        continue
    }
    set levels [lmap p $parts {set level($p)}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set sum 0.0
    set count 0
    dict for {part list} $reach {
        foreach item $list {
            if {[lindex $item 0] eq $net} {
                set sum [expr {$sum + [lindex $item 1]}]
                incr count
            }
        }
    }
    set want [expr {round($sum / $count / 0.35) * 0.35}]
    set found 0
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$want + (($k % 2) ? 1 : -1) * 0.35 * (($k + 1) / 2)}]
        if {$x > $layer_left && $x < $frame_x + 3.0 && [column_free $x $low $high]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no room for a column of $net"
    }
    add_column $net $x $parts $low
}

# Tracks: in each part, nets taken from the left, each on the first track
# whose last piece ends 0.6 um before it starts.
set part_tracks [dict create]
dict for {part list} $reach {
    set spans [dict create]
    foreach item $list {
        lassign $item net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set ends {}
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    foreach item $order {
        lassign $item net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.6 + 0.4 > $a} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $b
        } else {
            lset ends $k $b
        }
        dict set track_of $part $net $k
    }
    dict set part_tracks $part [llength $ends]
}
for {set i 1} {$i <= $layer_count} {incr i} {
    foreach part [list b$i t$i] {
        if {![dict exists $part_tracks $part]} {
            dict set part_tracks $part 0
        }
    }
}

# geometry: part bases and layer lines from the cluster up
set y [expr {$frame_y + 0.7}]
set i 1
foreach {kind specs} $layers {
    if {$i > 1} {
        set base(t[expr {$i - 1}]) [expr {$y + 0.5}]
        set y [expr {$y + 0.5 + $track_pitch * [dict get $part_tracks t[expr {$i - 1}]]}]
    }
    set base(b$i) [expr {$y + 0.5}]
    set y [expr {$y + 0.5 + $track_pitch * [dict get $part_tracks b$i] + 0.3}]
    set layer_y($i) $y
    set y [expr {$y + $height($i)}]
    incr i
}
set base(t$layer_count) [expr {$y + 0.5}]
set cell_top [expr {$y + 0.5 + $track_pitch * [dict get $part_tracks t$layer_count] + 0.5}]
dict for {part nets} $track_of {
    dict for {net k} $nets {
        set yt [expr {$base($part) + $track_pitch * $k}]
        slot $part.$net [expr {$yt - 0.16}] [expr {$yt + 0.16}]
    }
}

# drawing pass
set i 1
foreach {kind specs} $layers {
    place_layer $i $kind $specs $layer_y($i)
    incr i
}

# the columns, from the cluster or their lowest track to their highest
foreach entry $columns {
    lassign $entry net x low high parts from
    set ys {}
    foreach part $parts {
        set yt [track $part $net]
        via2 $x $yt
        hit $part.$net $net [expr {$x - 0.185}] [expr {$x + 0.185}]
        lappend ys $yt
    }
    if {$low == 0} {
        lappend ys $from
    }
    rect m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.17}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ports: the supplies at the top of their edge columns, the others on a
# column of theirs, or a track where they have none
rect m3 [expr {-$frame_x - 0.17}] $frame_y [expr {-$frame_x + 0.17}] $cell_top
pin vss m3 [expr {-$frame_x - 0.17}] [expr {$cell_top - 1.0}] [expr {-$frame_x + 0.17}] $cell_top
foreach net {det_en det_null det_set vb_det det_out vdd} {
    set done 0
    foreach entry $columns {
        lassign $entry name x low high parts
        if {$name eq $net && !$done} {
            set y [tcl::mathfunc::max {*}[lmap p $parts {track $p $net}]]
            pin $net m3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
            set done 1
        }
    }
    if {!$done} {
        set part [lindex [parts_of $net] 0]
        lassign $bands([list $part.$net $net]) x0 x1
        set y [track $part $net]
        pin $net m2 $x0 [expr {$y - 0.16}] [expr {$x0 + 0.4}] [expr {$y + 0.16}]
    }
}

draw_bands
gds write env_det.gds
quit -noprompt
