# lna_core drawn from the kit's device generators, written to lna_core.gds

# A failed run must leave no GDS behind for make to take as fresh.
file delete -force lna_core.gds
load lna_core -silent

proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {gen name x y flip args} {
    set params [sky130::${gen}_defaults]
    foreach {key value} $args {dict set params $key $value}
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$gen $name {*}$params
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# via stack between two metals, 0.9 um pads
proc stack {xc yc from to} {
    set levels {m1 via1 m2 via2 m3 via3 m4}
    for {set i [lsearch $levels $from]} {$i <= [lsearch $levels $to]} {incr i} {
        set h [expr {$i % 2 ? 0.25 : 0.45}]
        rect [lindex $levels $i] [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    }
}

# floorplan, x = 0 is the axis of symmetry
set pitch 1.9
set ysink 0.0
set ycg 8.4
set ycas 16.8
set ring_x 15.9
set trunk0 16.6
set trunk1 18.6
set far_end 5.0

# Buses run in m2 and m3 over the rows, one band a net, and a strip has a
# via1 on its own band only. A band carries a whole side's 1.65 mA at its exit.
# SkyWater gives no electromigration rule, so we size to the usual estimate for
# its aluminium (0.65 mA/um in m2, 1.5 mA/um in m3), which needs about 1 um.
# In the island rows the p bands are 0 and 2 and the n bands 1 and 3, so every
# neighbouring pair couples the two sides. We keep the middle gap widest
# because only that pair (inn-csp, csn-outp) has no mirror partner.
set bands {-0.2 0.825 1.175 2.2 2.65 3.65 4.0 5.1}
set sink_bands {0.49 1.1 1.4 2.4 2.8 3.8 4.1 5.1}

proc band {list y k} {
    list [expr {$y + [lindex $list [expr {2*$k}]]}] [expr {$y + [lindex $list [expr {2*$k + 1}]]}]
}

# via on a strip, kept to the part of the band over the strip's own m1
proc strip_via {xc list y k lo hi} {
    lassign [band $list $y $k] y0 y1
    set y0 [expr {max($y0, $y + $lo)}]
    set y1 [expr {min($y1, $y + $hi)}]
    if {$y1 - $y0 < 0.26} {
        error "via1 at x = $xc is under 0.26 um and would get no cut"
    }
    rect m1 [expr {$xc - 0.13}] [expr {$y0 - 0.05}] [expr {$xc + 0.13}] [expr {$y1 + 0.05}]
    rect via1 [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $y1
}

# m2 band from x0 to x1, doubled in m3 from o0 to o1, which leaves m2 alone
# only at the far end, where little current is left
proc bus {list y k x0 x1 o0 o1} {
    lassign [band $list $y $k] y0 y1
    rect m2 $x0 $y0 $x1 $y1
    rect m3 $o0 $y0 $o1 $y1
    rect via2 [expr {$o0 + 0.1}] [expr {$y0 + 0.1}] [expr {$o1 - 0.1}] [expr {$y1 - 0.1}]
}

# tap frame around the three rows, m1 over the li ring
foreach {y0 y1} [list [expr {$ysink - 1.0}] [expr {$ycg - 2.5}] \
        [expr {$ycg - 2.5}] [expr {$ycas - 1.0}] [expr {$ycas - 1.0}] [expr {$ycas + 5.9}]] {
    box values [um -$ring_x] [um $y0] [um $ring_x] [um $y1]
    sky130::subconn_guard_draw
    foreach {a0 b0 a1 b1} [list -$ring_x $y0 $ring_x $y0 -$ring_x $y1 $ring_x $y1 \
            -$ring_x $y0 -$ring_x $y1 $ring_x $y0 $ring_x $y1] {
        rect m1 [expr {$a0 - 0.2}] [expr {$b0 - 0.2}] [expr {$a1 + 0.2}] [expr {$b1 + 0.2}]
        rect mcon [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
    }
}

# sinks
# One 26-finger device: drains alternate inp and inn, sources are vss on a band
# below and a band above the drains, and the end fingers are dummies.
set skw [expr {26*0.79 + 0.29}]
set skx [expr {-$skw/2}]
place sky130_fd_pr__nfet_01v8 sink $skx $ysink 0 w 4 l 0.5 nf 26 guard 0 viadrn 50
for {set c 0} {$c <= 26} {incr c} {
    set xc [expr {$skx + 0.145 + 0.79*$c}]
    if {$c % 2 == 1 || $c == 0 || $c == 26} {
        strip_via $xc $sink_bands $ysink 0 0.49 4.39
        strip_via $xc $sink_bands $ysink 3 0.49 4.39
    } elseif {$c % 4 == 2} {
        strip_via $xc $sink_bands $ysink 1 1.45 3.42
    } else {
        strip_via $xc $sink_bands $ysink 2 1.45 3.42
    }
}

# dummy gates tied to the end strips
foreach {x0 x1} [list $skx [expr {$skx + 0.77}] [expr {$skx + $skw - 0.77}] [expr {$skx + $skw}]] {
    rect m1 [expr {$x0 + 0.03}] [expr {$ysink + 0.05}] [expr {$x1 - 0.03}] [expr {$ysink + 0.28}]
    rect m1 [expr {$x0 + 0.03}] [expr {$ysink + 4.60}] [expr {$x1 - 0.03}] [expr {$ysink + 4.83}]
}
rect m1 [expr {$skx + 0.03}] [expr {$ysink + 0.05}] [expr {$skx + 0.26}] [expr {$ysink + 4.83}]
rect m1 [expr {$skx + $skw - 0.26}] [expr {$ysink + 0.05}] [expr {$skx + $skw - 0.03}] [expr {$ysink + 4.83}]

# gsk rails, both ends of every finger
set gsk0 [expr {$skx + 0.79 + 0.31}]
set gsk1 [expr {$skx + $skw - 0.79 - 0.31}]
rect m1 $gsk0 [expr {$ysink - 0.22}] $gsk1 [expr {$ysink + 0.28}]
rect m1 $gsk0 [expr {$ysink + 4.60}] $gsk1 [expr {$ysink + 5.10}]

# The lower vss band ties the frame. The upper one only mirrors it for inn,
# since the source strips already join the two.
lassign [band $sink_bands $ysink 0] y0 y1
rect m2 [expr {-$ring_x - 0.2}] $y0 [expr {$ring_x + 0.2}] $y1
foreach xr [list -$ring_x $ring_x] {
    rect via1 [expr {$xr - 0.13}] [expr {$y0 + 0.1}] [expr {$xr + 0.13}] [expr {$y1 - 0.1}]
}
lassign [band $sink_bands $ysink 3] y0 y1
rect m2 [expr {$skx - 0.2}] $y0 [expr {$skx + $skw + 0.2}] $y1
bus $sink_bands $ysink 1 -$trunk1 [expr {$skx + $skw - 0.79}] -$trunk1 $far_end
bus $sink_bands $ysink 2 [expr {$skx + 0.79}] $trunk1 -$far_end $trunk1

# common-gate and cascode rows
# nf=2 islands, p side (A) and n side (B) alternate, the right half is the
# mirror image of the left, and a dummy island closes each end.
proc island_row {name y count} {
    global pitch
    set x0 [expr {-(($count - 1)*$pitch + 1.25)/2}]
    set islands {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i*$pitch}]
        set flip [expr {$i >= $count/2}]
        place sky130_fd_pr__nfet_01v8_lvt $name$i $x $y $flip w 4 l 0.15 nf 2 guard 0 \
            viadrn +50 viasrc -50
        if {$i == 0 || $i == $count - 1} {
            set role dummy
        } elseif {$i % 2} {
            set role A
        } else {
            set role B
        }
        lappend islands [list $x $flip $role]
    }
    return $islands
}

# We ask the generator for half-height m1 on the contacts, the outer strips in
# the lower half and the middle strip in the upper half, so that they barely
# face. This halved the coupling from outp to csp.
proc island_vias {x y role} {
    global bands
    set k [expr {$role eq "A" ? 0 : 1}]
    strip_via [expr {$x + 0.145}] $bands $y $k 0.49 2.5
    strip_via [expr {$x + 0.625}] $bands $y [expr {$k + 2}] 2.35 4.3
    strip_via [expr {$x + 1.105}] $bands $y $k 0.49 2.5
}

proc dummy_plate {x y} {
    global ring_x
    rect m1 [expr {$x + 0.03}] [expr {$y - 0.22}] [expr {$x + 1.22}] [expr {$y + 5.10}]
    if {$x < 0} {
        rect m1 -$ring_x [expr {$y + 2.0}] [expr {$x + 0.1}] [expr {$y + 2.9}]
    } else {
        rect m1 [expr {$x + 1.1}] [expr {$y + 2.0}] $ring_x [expr {$y + 2.9}]
    }
}

# x centres of the bottom and top gate pads of an island
proc pads {x flip} {
    if {$flip} {
        return [list [expr {$x + 0.865}] [expr {$x + 0.385}]]
    }
    return [list [expr {$x + 0.385}] [expr {$x + 0.865}]]
}

# common-gate row
# Gate rails in m2: above, gp inner and gn outer; below, gn inner and gp
# outer, so every island has one short and one long stub.
set cg [island_row cg $ycg 12]
set rails {gp_top 5.3 gn_top 6.2 gn_bot -0.9 gp_bot -1.8}
foreach island $cg {
    lassign $island x flip role
    if {$role eq "dummy"} {
        dummy_plate $x $ycg
        continue
    }
    island_vias $x $ycg $role
    set net [expr {$role eq "A" ? "gp" : "gn"}]
    lassign [pads $x $flip] xb xt
    set r1 [expr {$ycg + [dict get $rails ${net}_top]}]
    rect m1 [expr {$xt - 0.145}] [expr {$ycg + 4.60}] [expr {$xt + 0.145}] [expr {$r1 + 0.5}]
    rect via1 [expr {$xt - 0.13}] [expr {$r1 + 0.05}] [expr {$xt + 0.13}] [expr {$r1 + 0.45}]
    set r0 [expr {$ycg + [dict get $rails ${net}_bot]}]
    rect m1 [expr {$xb - 0.145}] $r0 [expr {$xb + 0.145}] [expr {$ycg + 0.28}]
    rect via1 [expr {$xb - 0.13}] [expr {$r0 + 0.05}] [expr {$xb + 0.13}] [expr {$r0 + 0.45}]
}
set cgx0 [lindex $cg 1 0]
set cgx1 [expr {[lindex $cg end-1 0] + 1.25}]
set stub 14.6
foreach {rail x0 x1} [list gp_top $cgx0 $stub gn_top -$stub $cgx1 \
        gn_bot $cgx0 $cgx1 gp_bot $cgx0 $cgx1] {
    set r0 [expr {$ycg + [dict get $rails $rail]}]
    rect m2 $x0 $r0 $x1 [expr {$r0 + 0.5}]
}

# m1 straps in the gaps between islands join the top and bottom rails
foreach {gap net} {2 gp 4 gp 6 gn 8 gn} {
    set xc [expr {[lindex $cg $gap 0] + 1.575}]
    set ya [expr {$ycg + [dict get $rails ${net}_bot]}]
    set yb [expr {$ycg + [dict get $rails ${net}_top] + 0.5}]
    rect m1 [expr {$xc - 0.15}] $ya [expr {$xc + 0.15}] $yb
    rect via1 [expr {$xc - 0.13}] [expr {$ya + 0.05}] [expr {$xc + 0.13}] [expr {$ya + 0.45}]
    rect via1 [expr {$xc - 0.13}] [expr {$yb - 0.45}] [expr {$xc + 0.13}] [expr {$yb - 0.05}]
}

# inp and csp leave to the left, inn and csn to the right
foreach k {0 2} {
    bus $bands $ycg $k -$trunk1 $cgx1 -$trunk1 $far_end
    bus $bands $ycg [expr {$k + 1}] $cgx0 $trunk1 -$far_end $trunk1
}

# cascode row, gcas rails in m1 above and below, joined in three gaps
set cas [island_row cas $ycas 16]
foreach island $cas {
    lassign $island x flip role
    if {$role eq "dummy"} {
        dummy_plate $x $ycas
    } else {
        island_vias $x $ycas $role
    }
}
set casx0 [expr {[lindex $cas 1 0] + 0.24}]
set casx1 [expr {[lindex $cas end-1 0] + 1.01}]
rect m1 $casx0 [expr {$ycas - 0.22}] $casx1 [expr {$ycas + 0.28}]
rect m1 $casx0 [expr {$ycas + 4.60}] $casx1 [expr {$ycas + 5.10}]
foreach gap {3 7 11} {
    set xc [expr {[lindex $cas $gap 0] + 1.575}]
    rect m1 [expr {$xc - 0.15}] [expr {$ycas - 0.22}] [expr {$xc + 0.15}] [expr {$ycas + 5.10}]
}
foreach k {0 2} {
    bus $bands $ycas $k -$trunk1 $casx1 -$trunk1 $far_end
    bus $bands $ycas [expr {$k + 1}] $casx0 $trunk1 -$far_end $trunk1
}

# trunks, one m3 column a side
proc top {list y k} {lindex [band $list $y $k] 1}
proc bottom {list y k} {lindex [band $list $y $k] 0}
foreach {side k} {-1 0 1 1} {
    set x0 [expr {$side*$trunk0}]
    set x1 [expr {$side*$trunk1}]
    rect m3 $x0 -3.0 $x1 [top $bands $ycg $k]
    rect m3 $x0 [bottom $bands $ycg [expr {$k + 2}]] $x1 [top $bands $ycas $k]
    rect m3 $x0 [bottom $bands $ycas [expr {$k + 2}]] $x1 24.0
}

# gm boost capacitors, bottom plate on the trunk of the opposite pin
place sky130_fd_pr__cap_mim_m3_1 ccn -33.06 -3.0 1 w 12 l 12
rect m3 -19.2 -3.0 -$trunk1 9.4
place sky130_fd_pr__cap_mim_m3_1 ccp 19.2 -3.0 0 w 12 l 12
rect m3 $trunk1 -3.0 19.2 9.4

# gn and gp leave from the top rails, clear of the bands, and join the gate
# feeds' wires above the capacitors
set ygate [expr {$ycg + 6.45}]
rect m2 [expr {$stub - 0.25}] [expr {$ycg + 5.3}] [expr {$stub + 0.25}] $ygate
foreach side {-1 1} {
    set xs [expr {$side*$stub}]
    stack $xs $ygate m2 m4
    rect m4 $xs [expr {$ygate - 0.45}] [expr {21.0*$side}] [expr {$ygate + 0.45}]
    rect m4 [expr {20.0*$side}] 8.5 [expr {21.0*$side}] [expr {$ygate + 0.45}]
}

# Gate feeds sit above the capacitors and reach the top plates from there,
# clear of the bottom plate contact.
foreach {side name} {-1 rgn 1 rgp} {
    set x [expr {$side > 0 ? 33.72 : -35.2}]
    set xt [expr {$x + 0.74}]
    place sky130_fd_pr__res_high_po_0p35 $name $x 10.0 0 l 20
    stack $xt 11.2 m1 m4
    rect m4 [expr {$xt - 0.45*$side}] 10.8 [expr {20.0*$side}] 11.6
    rect m1 [expr {$xt - 0.2}] 34.0 [expr {$xt + 0.2}] 49.2
    rect via1 [expr {$xt - 0.13}] 48.7 [expr {$xt + 0.13}] 49.1
}
rect m2 -34.9 48.6 34.9 49.2

# sink gate filter below the rows, resistor beside it
place sky130_fd_pr__cap_mim_m3_1 csk -11.2 -26.2 0 w 22 l 22
rect via1 -0.13 [expr {$ysink - 0.17}] 0.13 [expr {$ysink + 0.23}]
rect m2 -0.25 -2.45 0.25 [expr {$ysink + 0.28}]
stack 0 -2.0 m2 m4
rect m4 -0.45 -4.6 0.45 -2.0
place sky130_fd_pr__res_high_po_0p35 rsk -14.6 -27.0 0 l 20
rect m2 -14.06 -2.4 0 -1.8
rect m1 -14.06 -4.0 -13.66 -1.8
rect via1 -13.99 -2.3 -13.73 -1.9
rect m1 -14.06 -27.6 -13.66 -25.0

# sink sources to the capacitor's bottom plate
lassign [band $sink_bands $ysink 0] y0 y1
foreach x0 {-8.5 -4.0 2.5 7.0} {
    rect m3 $x0 -3.8 [expr {$x0 + 1.5}] $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 1.4}] [expr {$y1 - 0.1}]
}
rect m3 -1.5 -27.6 1.5 -26.2

# cascode gate filter above the rows, resistor beside it
place sky130_fd_pr__cap_mim_m3_1 ccas -11.2 25.8 0 w 22 l 22
# gcas leaves from the left end of its top rail, where no n band runs
set xr [expr {$casx0 - 0.45}]
rect m1 [expr {$casx0 - 0.7}] [expr {$ycas + 4.60}] $casx0 [expr {$ycas + 5.10}]
rect via1 [expr {$xr - 0.13}] [expr {$ycas + 4.70}] [expr {$xr + 0.13}] [expr {$ycas + 5.00}]
rect m2 [expr {$xr - 0.25}] [expr {$ycas + 4.60}] [expr {$xr + 0.25}] 24.2
stack 0 24.0 m2 m4
rect m4 -0.45 24.0 0.45 26.6
place sky130_fd_pr__res_high_po_0p35 rcas -14.6 24.0 0 l 10
rect m2 -14.06 23.6 0 24.2
rect m1 -14.06 23.6 -13.66 25.0
rect via1 -13.99 23.7 -13.73 24.1
rect m1 -14.06 38.0 -13.66 49.2
foreach x0 {-4.5 3.0} {
    stack [expr {$x0 + 0.75}] [expr {$ycas + 5.9}] m1 m3
    rect m3 $x0 [expr {$ycas + 5.9}] [expr {$x0 + 1.5}] 25.8
}

# ports
pin inp m3 -$trunk1 -3.0 -$trunk0 -2.0
pin inn m3 $trunk0 -3.0 $trunk1 -2.0
pin outp m3 -$trunk1 23.0 -$trunk0 24.0
pin outn m3 $trunk0 23.0 $trunk1 24.0
pin vb_cg m2 -1.0 48.6 1.0 49.2
pin vb_cas m1 -14.06 48.2 -13.66 49.2
pin vb_sink m1 -14.06 -27.6 -13.66 -26.6
pin vdd m1 -2.5 48.6 -1.5 49.2
pin vss m3 -1.0 -27.6 1.0 -26.6

gds write lna_core.gds
quit -noprompt
