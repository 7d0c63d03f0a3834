# tank_bank layout from the kit's device generators

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a rectangle on the outp side and its mirror image on the outn side
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# a rectangle in a frame centred on x, mirrored when m is -1
proc local {layer x m x1 y1 x2 y2} {
    set a [expr {$x + $m * $x1}]
    set b [expr {$x + $m * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# sizes, as in the schematic
set cap_side 3.6
set switch_width 12.8

# Five segments of 10.73 um give the 50 um of the schematic once the bends
# are counted.
set hold_length 10.73

# unit devices
units internal
snap internal
box values 0 0 0 0
set unit_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_side l $cap_side]

# Metal1 covers the left strip in its upper half only and the right strip in
# its lower half only, because full strips side by side add about 3 fF
# across every switch.
set unit_switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $switch_width l 0.15 nf 1 viagt 100 viadrn -45 viasrc +45]
set hold [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $hold_length nx 5 snake 1 viagt 100 viagb 100]
set low_switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 0.15 nf 4 viagt 100]

# Restore devices and their delay. One gate contact only, because a second
# one would be left under the metal1 minimum area.
set unit_restore [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 1 l 0.15 nf 1 botc 0]
set delay_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.5 l 1 nf 1]
set delay_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1]

cellname create tank_bank
load tank_bank

# Generator geometry about each cell's origin. A MIM cell's bottom plate
# runs 1.66 um past its capacitor on the right for the plate contact.
proc mim {side} {
    set half [expr {($side + 1.86) / 2}]
    dict create half $half height [expr {$side / 2 + 0.2}] \
        plate_left [expr {-$half + 0.395}] plate_right [expr {-$half + $side + 0.005}] \
        plate_height [expr {$side / 2 - 0.195}]
}
set unit [mim $cap_side]
set cap_half [dict get $unit half]
set switch_half [expr {$switch_width / 2}]
set hold_end [expr {$hold_length / 2}]

# Grid. Unit caps sit in up to four columns a side, inner met3 edge 14 um
# from the centre line, and the switches of a bit sit in one row between
# the two sides.
set switch_pitch 1.58
set column_pitch [expr {2 * $cap_half + 0.6}]
set row_pitch [expr {$cap_side + 1.2}]
set inner 14.0
proc column_x {c} {
    global inner column_pitch cap_half
    expr {-($inner + $cap_half + $c * $column_pitch)}
}
# The holds stand 9 um out from the outer caps to leave room for the
# restore columns.
set hold_x [expr {[column_x 3] - $cap_half - 9.0}]
set spine_x [expr {$hold_x - 4.2}]

# Restore units stand in columns between the holds and the plates, turned so
# that the gate contact faces away from the caps (m = 1) or towards them
# (m = -1). Bit 4 has a second, mirrored column outside the first.
set restore_x [expr {[column_x 3] - $cap_half - 2.46}]
set restore_pitch 1.58
set restore_column_pitch 2.26
proc restore_orient {m} {
    expr {$m == 1 ? "270" : "90v"}
}

# delay inverters, left of the spine
set delay_second [expr {$spine_x - 2.5}]
set delay_first [expr {$delay_second - 2.9}]
set vdd_rail [expr {$delay_first - 2.05}]

# slice centres, bit 4 at the bottom
set ring_half [expr {max($switch_half + 1.1, $hold_end + 0.85)}]
set below {}
foreach bit {4 3 2 1 0} {
    set rows [expr {max((1 << $bit) / 4, 1)}]
    set half($bit) [expr {max($ring_half, ($rows - 1) / 2.0 * $row_pitch + [dict get $unit height])}]
    if {$below eq ""} {
        set centre($bit) 0.0
    } else {
        set centre($bit) [expr {$centre($below) + $half($below) + $half($bit) + 1.0}]
    }
    set below $bit
}

foreach bit {4 3 2 1 0} {
    set yc $centre($bit)
    set units [expr {1 << $bit}]
    set columns [expr {min($units, 4)}]
    set rows [expr {$units / $columns}]

    # unit caps on both sides over one bottom plate a side
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$yc + ($r - ($rows - 1) / 2.0) * $row_pitch}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [column_x $c]
            place $unit_cap $x $y
            place $unit_cap [expr {-$x}] $y h
        }
    }
    set top [expr {$yc + ($rows - 1) / 2.0 * $row_pitch + [dict get $unit height]}]
    set bottom [expr {2 * $yc - $top}]
    set outer [expr {[column_x [expr {$columns - 1}]] - $cap_half - 1.0}]
    pair metal3 $outer $bottom -$inner $top

    # switches, source pads in the upper half, drain pads in the lower half
    set pad [expr {$switch_half - 0.4}]
    set first [expr {-($units - 1) / 2.0 * $switch_pitch}]
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$first + $i * $switch_pitch}]
        place $unit_switch $x $yc
        rect metal1 [expr {$x - 0.25}] [expr {$yc + $switch_half + 0.16}] [expr {$x + 0.25}] [expr {$yc + $switch_half + 0.39}]
        rect metal1 [expr {$x - 0.6}] [expr {$yc + 0.4}] [expr {$x - 0.105}] [expr {$yc + $pad}]
        rect via1 [expr {$x - 0.49}] [expr {$yc + 0.5}] [expr {$x - 0.23}] [expr {$yc + $pad - 0.1}]
        rect metal1 [expr {$x + 0.105}] [expr {$yc - $pad}] [expr {$x + 0.6}] [expr {$yc - 0.4}]
        rect via1 [expr {$x + 0.23}] [expr {$yc - $pad + 0.1}] [expr {$x + 0.49}] [expr {$yc - 0.5}]
    }
    set last [expr {-$first}]

    # source and drain bars onto the bottom plates
    rect metal2 -14.2 [expr {$yc + 0.4}] [expr {$last - 0.105}] [expr {$yc + $pad}]
    rect metal3 -14.2 [expr {$yc + 0.3}] -12.9 [expr {$yc + $pad + 0.1}]
    rect via2 -14.0 [expr {$yc + 0.5}] -13.1 [expr {$yc + $pad - 0.1}]
    rect metal2 [expr {$first + 0.105}] [expr {$yc - $pad}] 14.2 [expr {$yc - 0.4}]
    rect metal3 12.9 [expr {$yc - $pad - 0.1}] 14.2 [expr {$yc - 0.3}]
    rect via2 13.1 [expr {$yc - $pad + 0.1}] 14.0 [expr {$yc - 0.5}]

    # gate line, out to the port on metal2
    set gate [expr {$yc - $switch_half}]
    rect metal1 [expr {$first - 1.7}] [expr {$gate - 0.39}] [expr {$last + 0.145}] [expr {$gate - 0.16}]
    rect metal1 [expr {$first - 1.7}] [expr {$gate - 0.55}] [expr {$first - 0.6}] $gate
    rect via1 [expr {$first - 1.5}] [expr {$gate - 0.405}] [expr {$first - 1.24}] [expr {$gate - 0.145}]
    rect metal2 [expr {$delay_first - 0.16}] [expr {$gate - 0.45}] [expr {$first - 1.1}] [expr {$gate - 0.1}]
    pin b$bit metal2 [expr {$hold_x - 3.0}] [expr {$gate - 0.45}] [expr {$hold_x - 2.6}] [expr {$gate - 0.1}]

    # hold resistors, one a side, from the outer edge of each plate to vss
    place $hold $hold_x $yc
    place $hold [expr {-$hold_x}] $yc h
    pair metal1 [expr {$hold_x + 1.5}] [expr {$yc + $hold_end - 2.1}] [expr {$hold_x + 1.82}] [expr {$yc + $hold_end - 0.1}]
    pair mcon [expr {$hold_x + 1.55}] [expr {$yc + $hold_end - 2.0}] [expr {$hold_x + 1.77}] [expr {$yc + $hold_end - 0.2}]
    pair via1 [expr {$hold_x + 1.53}] [expr {$yc + $hold_end - 1.4}] [expr {$hold_x + 1.79}] [expr {$yc + $hold_end - 0.8}]
    pair metal2 [expr {$hold_x + 1.4}] [expr {$yc + 0.5}] [expr {$hold_x + 1.92}] [expr {$yc + $hold_end - 0.6}]
    pair metal2 [expr {$hold_x + 1.4}] [expr {$yc + 0.5}] [expr {$outer + 0.8}] [expr {$yc + 1.5}]
    pair via2 [expr {$outer + 0.1}] [expr {$yc + 0.6}] [expr {$outer + 0.7}] [expr {$yc + 1.4}]
    pair metal1 [expr {$hold_x - 1.82}] [expr {$yc - $hold_end - 0.5}] [expr {$hold_x - 1.5}] [expr {$yc - $hold_end + 2.1}]
    pair mcon [expr {$hold_x - 1.77}] [expr {$yc - $hold_end + 0.2}] [expr {$hold_x - 1.55}] [expr {$yc - $hold_end + 2.0}]

    # vss along the switch and resistor guard rings, to the spine
    set ring [expr {$yc + $switch_half + 0.67}]
    set hold_ring [expr {$yc + $hold_end + 0.45}]
    set low [expr {min($ring, $hold_ring)}]
    set high [expr {max($ring, $hold_ring) + 0.23}]
    rect metal1 [expr {$delay_first - 1.3}] $ring [expr {-$hold_x + 2.375}] [expr {$ring + 0.23}]
    pair metal1 [expr {$hold_x - 2.375}] $low [expr {$hold_x + 2.375}] $high
    rect metal1 [expr {$spine_x - 0.5}] [expr {$ring - 0.22}] [expr {$spine_x + 0.5}] [expr {$ring + 0.43}]
    rect via1 [expr {$spine_x - 0.4}] [expr {$ring - 0.17}] [expr {$spine_x + 0.4}] [expr {$ring + 0.38}]
    rect metal2 [expr {$spine_x - 0.5}] [expr {$ring - 0.22}] [expr {$spine_x + 0.5}] [expr {$ring + 0.43}]
    rect via2 [expr {$spine_x - 0.4}] [expr {$ring - 0.17}] [expr {$spine_x + 0.4}] [expr {$ring + 0.38}]
    set spine_top [expr {$ring + 0.43}]
    if {$bit == 4} {
        set spine_bottom [expr {$ring - 0.22}]
    }

    # restore columns, drains onto the hold line, sources to the ring,
    # the ring to the vss line above
    set count [expr {min($units, 8)}]
    set top [expr {$yc + 6.0}]
    set bottom [expr {$top - ($count - 1) * $restore_pitch}]
    set columns {}
    foreach side {1 -1} {
        lappend columns [expr {$side * $restore_x}] $side
        if {$units > 8} {
            lappend columns [expr {$side * ($restore_x - $restore_column_pitch)}] [expr {-$side}]
        }
    }
    foreach {x m} $columns {
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$top - $i * $restore_pitch}]
            place $unit_restore $x $y [restore_orient $m]
            local locali $x $m 0.1 [expr {$y - 0.75}] 0.3 [expr {$y - 0.2}]
            local metal1 $x $m 0.6 [expr {$y + 0.105}] 0.8 [expr {$y + 0.335}]
            local mcon $x $m -1.215 [expr {$y - 0.085}] -1.045 [expr {$y + 0.085}]
        }
        local metal1 $x $m -0.85 [expr {$bottom - 0.145}] -0.505 [expr {$top + 0.145}]
        local metal1 $x $m 0.8 [expr {min($bottom + 0.105, $yc + 0.5)}] 1.12 [expr {$top + 0.335}]
        local via1 $x $m 0.83 [expr {$yc + 0.62}] 1.09 [expr {$yc + 0.88}]
        local metal1 $x $m -1.26 [expr {$bottom - 0.875}] -1.0 [expr {$ring + 0.23}]
        local via1 $x $m -0.81 [expr {$top - 0.13}] -0.55 [expr {$top + 0.13}]
        local metal2 $x $m -0.85 [expr {$top - 0.16}] -0.505 [expr {$yc + 8.0}]
    }
    if {$units > 8} {
        pair metal2 [expr {$restore_x - 1.755}] [expr {$top - 0.16}] [expr {$restore_x - 0.505}] [expr {$yc + 8.0}]
        set reach [expr {-$restore_x + $restore_column_pitch + 0.85}]
    } else {
        set reach [expr {-$restore_x + 0.85}]
    }

    # delay: two inverters, p row below the n row, n rings under the vss line
    set n_row [expr {$ring + 0.03 - 0.91}]
    set p_row [expr {$n_row - 3.0}]
    foreach x [list $delay_first $delay_second] {
        place $delay_p $x $p_row
        place $delay_n $x $n_row
        foreach {y strip} [list $p_row 0.25 $n_row 0.21] {
            rect locali [expr {$x - 1.2}] [expr {$y - 0.1}] [expr {$x - 0.6}] [expr {$y + 0.1}]
            rect metal1 [expr {$x + 0.53}] [expr {$y - $strip}] [expr {$x + 1.16}] [expr {$y + $strip}]
        }
        rect metal1 [expr {$x - 0.18}] [expr {$p_row + 0.455}] [expr {$x + 0.18}] [expr {$n_row - 0.37}]
        rect metal1 [expr {$x + 0.84}] [expr {$p_row - 0.25}] [expr {$x + 1.16}] [expr {$n_row + 0.21}]
        rect mcon [expr {$x - 0.3}] [expr {$n_row + 0.91}] [expr {$x - 0.13}] [expr {$n_row + 1.08}]
        rect mcon [expr {$x + 0.13}] [expr {$n_row + 0.91}] [expr {$x + 0.3}] [expr {$n_row + 1.08}]
        rect mcon [expr {$x - 0.3}] [expr {$p_row - 1.165}] [expr {$x - 0.13}] [expr {$p_row - 0.995}]
        rect mcon [expr {$x + 0.13}] [expr {$p_row - 1.165}] [expr {$x + 0.3}] [expr {$p_row - 0.995}]
    }
    rect metal1 [expr {$vdd_rail - 0.25}] [expr {$p_row - 1.195}] [expr {$delay_second + 1.3}] [expr {$p_row - 0.965}]
    rect metal1 [expr {$vdd_rail - 0.25}] [expr {$p_row - 1.27}] [expr {$vdd_rail + 0.25}] [expr {$p_row - 0.89}]
    rect via1 [expr {$vdd_rail - 0.13}] [expr {$p_row - 1.21}] [expr {$vdd_rail + 0.13}] [expr {$p_row - 0.95}]
    if {$bit == 4} {
        set vdd_bottom [expr {$p_row - 1.25}]
    }

    # b in, first output to the second gate, second output out on the bd line
    set joint [expr {$p_row + 0.8}]
    rect metal2 [expr {$delay_first - 0.16}] [expr {$gate - 0.45}] [expr {$delay_first + 0.16}] [expr {$joint + 0.16}]
    rect via1 [expr {$delay_first - 0.13}] [expr {$joint - 0.13}] [expr {$delay_first + 0.13}] [expr {$joint + 0.13}]
    set middle [expr {$p_row + 1.5}]
    rect metal1 [expr {$delay_first + 0.84}] [expr {$middle - 0.115}] [expr {$delay_second + 0.18}] [expr {$middle + 0.115}]
    rect via1 [expr {$delay_second + 0.87}] [expr {$n_row - 0.13}] [expr {$delay_second + 1.13}] [expr {$n_row + 0.13}]
    rect metal2 [expr {$delay_second + 0.84}] [expr {$n_row - 0.16}] [expr {$delay_second + 1.16}] [expr {$yc + 8.0}]
    rect metal2 [expr {$delay_second + 0.84}] [expr {$yc + 7.7}] $reach [expr {$yc + 8.0}]
}
rect metal3 [expr {$spine_x - 0.5}] $spine_bottom [expr {$spine_x + 0.5}] $spine_top
pin vss metal3 [expr {$spine_x - 0.5}] $spine_bottom [expr {$spine_x + 0.5}] [expr {$spine_bottom + 0.65}]

# low-gain switch, drain strips to outp above the centre, source strips to
# outn below it, every gate finger joined on the left
set low_y [expr {$centre(0) + $half(0) + 4.2}]
place $low_switch 0 $low_y
foreach x {-0.48 0.48} {
    rect metal1 [expr {$x - 0.165}] [expr {$low_y + 0.3}] [expr {$x + 0.165}] [expr {$low_y + 1.8}]
    rect via1 [expr {$x - 0.13}] [expr {$low_y + 0.4}] [expr {$x + 0.13}] [expr {$low_y + 1.7}]
}
foreach x {-0.96 0 0.96} {
    rect metal1 [expr {$x - 0.165}] [expr {$low_y - 1.8}] [expr {$x + 0.165}] [expr {$low_y - 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$low_y - 1.7}] [expr {$x + 0.13}] [expr {$low_y - 0.4}]
}
set stack [expr {[column_x 0] - 0.6}]
rect metal2 [expr {$stack - 0.55}] [expr {$low_y + 0.3}] 0.68 [expr {$low_y + 1.8}]
rect metal2 -1.16 [expr {$low_y - 1.8}] [expr {-$stack + 0.55}] [expr {$low_y - 0.3}]
foreach {x1 x2 y1 y2} [list [expr {$stack - 0.55}] [expr {$stack + 0.55}] [expr {$low_y + 0.25}] [expr {$low_y + 1.85}] \
        [expr {-$stack - 0.55}] [expr {-$stack + 0.55}] [expr {$low_y - 1.85}] [expr {$low_y - 0.25}]] {
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.2}] [expr {$x2 - 0.15}] [expr {$y2 - 0.2}]
    rect via3 [expr {$x1 + 0.15}] [expr {$y1 + 0.2}] [expr {$x2 - 0.15}] [expr {$y2 - 0.2}]
}
rect metal1 -2.3 [expr {$low_y + 2.205}] 0.865 [expr {$low_y + 2.435}]
rect metal1 -2.3 [expr {$low_y - 2.435}] 0.385 [expr {$low_y - 2.205}]
rect metal1 -2.3 [expr {$low_y - 2.435}] -2.0 [expr {$low_y + 2.435}]
pin lo_n metal1 -2.3 [expr {$low_y - 0.5}] -2.0 [expr {$low_y + 0.5}]
rect metal1 -1.5 [expr {$low_y + 2.715}] 1.5 [expr {$low_y + 3.6}]

# vdd for the delay inverters, from the pin down the left edge
rect metal1 [expr {$vdd_rail - 0.25}] [expr {$low_y + 2.715}] -1.5 [expr {$low_y + 3.3}]
rect via1 [expr {$vdd_rail - 0.13}] [expr {$low_y + 2.88}] [expr {$vdd_rail + 0.13}] [expr {$low_y + 3.14}]
rect metal2 [expr {$vdd_rail - 0.25}] $vdd_bottom [expr {$vdd_rail + 0.25}] [expr {$low_y + 3.3}]
pin vdd metal1 -1.5 [expr {$low_y + 3.1}] 1.5 [expr {$low_y + 3.6}]

# top plates: one metal4 strip a column, joined above the bank
set strip_bottom [expr {$centre(4) - 1.5 * $row_pitch - [dict get $unit plate_height]}]
set strip_top [expr {$low_y + 5.0}]
for {set c 0} {$c < 4} {incr c} {
    set x [column_x $c]
    pair metal4 [expr {$x + [dict get $unit plate_left]}] $strip_bottom \
        [expr {$x + [dict get $unit plate_right]}] [expr {$strip_top + 1.5}]
}
set far [expr {[column_x 3] + [dict get $unit plate_left]}]
set near [expr {[column_x 0] + [dict get $unit plate_right]}]
pair metal4 $far $strip_top $near [expr {$strip_top + 1.5}]
pin outp metal4 $far $strip_top $near [expr {$strip_top + 1.5}]
pin outn metal4 [expr {-$near}] $strip_top [expr {-$far}] [expr {$strip_top + 1.5}]

save tank_bank
gds write tank_bank.gds
quit -noprompt
