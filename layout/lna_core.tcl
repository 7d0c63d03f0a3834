# lna_core from the kit's device generators, written to lna_core.gds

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

# Buses run in m2 across the diffusion, one 0.8 um band a net. A strip gets
# a via1 on its own band only.
set band {0.49 1.29 1.49 2.29 2.49 3.29 3.49 4.29}
proc via_on_band {xc y k} {
    global band
    rect via1 [expr {$xc - 0.13}] [expr {$y + [lindex $band [expr {2*$k}]]}] \
        [expr {$xc + 0.13}] [expr {$y + [lindex $band [expr {2*$k+1}]]}]
}
proc bus {y k x0 x1 {overlay {}}} {
    global band
    set y0 [expr {$y + [lindex $band [expr {2*$k}]]}]
    set y1 [expr {$y + [lindex $band [expr {2*$k+1}]]}]
    rect m2 $x0 $y0 $x1 $y1
    if {$overlay ne ""} {
        lassign $overlay o0 o1
        rect m3 $o0 $y0 $o1 $y1
        rect via2 [expr {$o0 + 0.1}] [expr {$y0 + 0.1}] [expr {$o1 - 0.1}] [expr {$y1 - 0.1}]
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

# sinks: one 26-finger device, drains alternate inp and inn, end fingers are dummies
set skw [expr {26*0.79 + 0.29}]
set skx [expr {-$skw/2}]
place sky130_fd_pr__nfet_01v8 sink $skx $ysink 0 w 4 l 0.5 nf 26 guard 0
for {set c 0} {$c <= 26} {incr c} {
    set xc [expr {$skx + 0.145 + 0.79*$c}]
    if {$c % 2 == 1 || $c == 0 || $c == 26} {
        set k 0
    } elseif {$c % 4 == 2} {
        set k 1
    } else {
        set k 2
    }
    rect via1 [expr {$xc - 0.13}] [expr {$ysink + [lindex {0.49 1.79 3.09} $k]}] \
        [expr {$xc + 0.13}] [expr {$ysink + [lindex {1.59 2.89 4.19} $k]}]
}
foreach {x0 x1} [list $skx [expr {$skx + 0.77}] [expr {$skx + $skw - 0.77}] [expr {$skx + $skw}]] {
    rect m1 [expr {$x0 + 0.03}] [expr {$ysink + 0.05}] [expr {$x1 - 0.03}] [expr {$ysink + 0.28}]
    rect m1 [expr {$x0 + 0.03}] [expr {$ysink + 4.60}] [expr {$x1 - 0.03}] [expr {$ysink + 4.83}]
}
rect m1 [expr {$skx + 0.03}] [expr {$ysink + 0.05}] [expr {$skx + 0.26}] [expr {$ysink + 4.83}]
rect m1 [expr {$skx + $skw - 0.26}] [expr {$ysink + 0.05}] [expr {$skx + $skw - 0.03}] [expr {$ysink + 4.83}]
set gsk0 [expr {$skx + 0.79 + 0.31}]
set gsk1 [expr {$skx + $skw - 0.79 - 0.31}]
rect m1 $gsk0 [expr {$ysink - 0.22}] $gsk1 [expr {$ysink + 0.28}]
rect m1 $gsk0 [expr {$ysink + 4.60}] $gsk1 [expr {$ysink + 5.10}]
rect m2 [expr {-$ring_x - 0.2}] [expr {$ysink + 0.49}] [expr {$ring_x + 0.2}] [expr {$ysink + 1.59}]
foreach side {-1 1} {
    set xr [expr {$side*$ring_x}]
    rect via1 [expr {$xr - 0.13}] [expr {$ysink + 0.59}] [expr {$xr + 0.13}] [expr {$ysink + 1.49}]
}
rect m2 -$trunk1 [expr {$ysink + 1.79}] [expr {$skx + $skw}] [expr {$ysink + 2.89}]
rect m2 $skx [expr {$ysink + 3.09}] $trunk1 [expr {$ysink + 4.19}]
rect m3 -$trunk1 [expr {$ysink + 1.79}] -0.3 [expr {$ysink + 2.89}]
rect via2 [expr {-$trunk1 + 0.1}] [expr {$ysink + 1.89}] -0.4 [expr {$ysink + 2.79}]
rect m3 0.3 [expr {$ysink + 3.09}] $trunk1 [expr {$ysink + 4.19}]
rect via2 0.4 [expr {$ysink + 3.19}] [expr {$trunk1 - 0.1}] [expr {$ysink + 4.09}]

# common-gate and cascode rows: nf=2 islands, A (p side) and B (n side)
# alternate, the right half is the mirror image of the left, dummies at the ends
proc island_row {name y count} {
    global pitch
    set x0 [expr {-(($count - 1)*$pitch + 1.25)/2}]
    set islands {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i*$pitch}]
        set flip [expr {$i >= $count/2}]
        place sky130_fd_pr__nfet_01v8_lvt $name$i $x $y $flip w 4 l 0.15 nf 2 guard 0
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

# strips of an island: outer on band kout, middle on band kmid
proc island_vias {x y kout kmid} {
    via_on_band [expr {$x + 0.145}] $y $kout
    via_on_band [expr {$x + 0.625}] $y $kmid
    via_on_band [expr {$x + 1.105}] $y $kout
}

proc dummy_plate {x y side} {
    global ring_x
    rect m1 [expr {$x + 0.03}] [expr {$y - 0.22}] [expr {$x + 1.22}] [expr {$y + 5.10}]
    if {$side < 0} {
        rect m1 [expr {-$ring_x}] [expr {$y + 2.0}] [expr {$x + 0.1}] [expr {$y + 2.9}]
    } else {
        rect m1 [expr {$x + 1.1}] [expr {$y + 2.0}] $ring_x [expr {$y + 2.9}]
    }
}

# pads of an island: {bottom top} x centres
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
        dummy_plate $x $ycg [expr {$x < 0 ? -1 : 1}]
        continue
    }
    if {$role eq "A"} {
        island_vias $x $ycg 0 2
        set top gp_top
        set bot gp_bot
    } else {
        island_vias $x $ycg 1 3
        set top gn_top
        set bot gn_bot
    }
    lassign [pads $x $flip] xb xt
    set r1 [expr {$ycg + [dict get $rails $top]}]
    rect m1 [expr {$xt - 0.145}] [expr {$ycg + 4.60}] [expr {$xt + 0.145}] [expr {$r1 + 0.5}]
    rect via1 [expr {$xt - 0.13}] [expr {$r1 + 0.05}] [expr {$xt + 0.13}] [expr {$r1 + 0.45}]
    set r0 [expr {$ycg + [dict get $rails $bot]}]
    rect m1 [expr {$xb - 0.145}] $r0 [expr {$xb + 0.145}] [expr {$ycg + 0.28}]
    rect via1 [expr {$xb - 0.13}] [expr {$r0 + 0.05}] [expr {$xb + 0.13}] [expr {$r0 + 0.45}]
}
set cgx0 [lindex $cg 1 0]
set cgx1 [expr {[lindex $cg end-1 0] + 1.25}]
set stub 14.6
foreach {rail x0 x1} [list gp_top $cgx0 $cgx1 gn_top $cgx0 $cgx1 \
        gn_bot -$stub $cgx1 gp_bot $cgx0 $stub] {
    set r0 [expr {$ycg + [dict get $rails $rail]}]
    rect m2 $x0 $r0 $x1 [expr {$r0 + 0.5}]
}

# gp and gn straps in the gaps between islands join the top and bottom rails
foreach {gap top bot} {2 gp_top gp_bot 4 gp_top gp_bot 6 gn_top gn_bot 8 gn_top gn_bot} {
    set xc [expr {[lindex $cg $gap 0] + 1.575}]
    set ya [expr {$ycg + [dict get $rails $bot]}]
    set yb [expr {$ycg + [dict get $rails $top] + 0.5}]
    rect m1 [expr {$xc - 0.15}] $ya [expr {$xc + 0.15}] $yb
    rect via1 [expr {$xc - 0.13}] [expr {$ya + 0.05}] [expr {$xc + 0.13}] [expr {$ya + 0.45}]
    rect via1 [expr {$xc - 0.13}] [expr {$yb - 0.45}] [expr {$xc + 0.13}] [expr {$yb - 0.05}]
}

# inp csp exit left, inn csn exit right
bus $ycg 0 -$trunk1 $cgx1 [list -$trunk1 -0.3]
bus $ycg 2 -$trunk1 $cgx1 [list -$trunk1 -0.3]
bus $ycg 1 $cgx0 $trunk1 [list 0.3 $trunk1]
bus $ycg 3 $cgx0 $trunk1 [list 0.3 $trunk1]

# cascode row, gcas rails in m1 above and below
set cas [island_row cas $ycas 16]
foreach island $cas {
    lassign $island x flip role
    if {$role eq "dummy"} {
        dummy_plate $x $ycas [expr {$x < 0 ? -1 : 1}]
    } elseif {$role eq "A"} {
        island_vias $x $ycas 0 2
    } else {
        island_vias $x $ycas 1 3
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
bus $ycas 0 -$trunk1 $casx1 [list -$trunk1 -0.3]
bus $ycas 2 -$trunk1 $casx1 [list -$trunk1 -0.3]
bus $ycas 1 $casx0 $trunk1 [list 0.3 $trunk1]
bus $ycas 3 $casx0 $trunk1 [list 0.3 $trunk1]

# via stack between two metals, 0.9 um pads
proc stack {xc yc from to} {
    set levels {m1 via1 m2 via2 m3 via3 m4}
    for {set i [lsearch $levels $from]} {$i <= [lsearch $levels $to]} {incr i} {
        set h [expr {$i % 2 ? 0.25 : 0.45}]
        rect [lindex $levels $i] [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    }
}

# trunks: p side on the left, n side on the right, one m3 column a side
foreach {net x0 x1 y0 y1} [list \
        inp -$trunk1 -$trunk0 -3.0 [expr {$ycg + 1.29}] \
        csp -$trunk1 -$trunk0 [expr {$ycg + 2.49}] [expr {$ycas + 1.29}] \
        outp -$trunk1 -$trunk0 [expr {$ycas + 2.49}] 24.0 \
        inn $trunk0 $trunk1 -3.0 [expr {$ycg + 2.29}] \
        csn $trunk0 $trunk1 [expr {$ycg + 3.49}] [expr {$ycas + 2.29}] \
        outn $trunk0 $trunk1 [expr {$ycas + 3.49}] 24.0] {
    rect m3 $x0 $y0 $x1 $y1
}

# gm boost capacitors, bottom plate on the trunk of the opposite pin
place sky130_fd_pr__cap_mim_m3_1 ccn -33.06 -3.0 1 w 12 l 12
rect m3 -19.2 -3.0 -$trunk1 9.4
place sky130_fd_pr__cap_mim_m3_1 ccp 19.2 -3.0 0 w 12 l 12
rect m3 $trunk1 -3.0 19.2 9.4

# gn and gp from the rail ends to the top plates
stack -$stub [expr {$ycg - 0.65}] m2 m4
rect m4 -20.0 [expr {$ycg - 1.1}] -$stub [expr {$ycg - 0.2}]
stack $stub [expr {$ycg - 1.55}] m2 m4
rect m4 $stub [expr {$ycg - 2.0}] 20.0 [expr {$ycg - 1.1}]

# gate feeds, reached from above the capacitors
foreach {side name} {-1 rgn 1 rgp} {
    set x [expr {$side > 0 ? 33.72 : -35.2}]
    set xt [expr {$x + 0.74}]
    place sky130_fd_pr__res_high_po_0p35 $name $x 10.0 0 l 20
    stack $xt 11.2 m1 m4
    rect m4 [expr {$xt - 0.45*$side}] 10.8 [expr {20.0*$side}] 11.6
    rect m4 [expr {26.0*$side}] 8.5 [expr {20.0*$side}] 11.6
    rect m1 [expr {$xt - 0.2}] 34.0 [expr {$xt + 0.2}] 49.2
    rect via1 [expr {$xt - 0.13}] 48.7 [expr {$xt + 0.13}] 49.1
}
rect m2 -34.9 48.6 34.9 49.2

# sink gate: filter capacitor below the rows, resistor beside it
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
foreach x0 {-8.5 -4.0 2.5 7.0} {
    rect m3 $x0 -3.8 [expr {$x0 + 1.5}] [expr {$ysink + 1.29}]
    rect via2 [expr {$x0 + 0.1}] [expr {$ysink + 0.59}] [expr {$x0 + 1.4}] [expr {$ysink + 1.19}]
}
rect m3 -1.0 -27.6 1.0 -26.2

# cascode gate: capacitor above the rows, resistor beside it
place sky130_fd_pr__cap_mim_m3_1 ccas -11.2 25.8 0 w 22 l 22
set yrail [expr {$ycas + 5.10}]
rect via1 -0.13 [expr {$yrail - 0.4}] 0.13 [expr {$yrail - 0.1}]
rect m2 -0.25 [expr {$yrail - 0.5}] 0.25 24.45
stack 0 24.0 m2 m4
rect m4 -0.45 24.0 0.45 26.6
place sky130_fd_pr__res_high_po_0p35 rcas -14.6 24.0 0 l 10
rect m2 -14.06 23.6 0 24.2
rect m1 -14.06 23.6 -13.66 25.0
rect via1 -13.99 23.7 -13.73 24.1
rect m1 -14.06 38.0 -13.66 49.2
foreach x0 {-4.5 3.0} {
    set xc [expr {$x0 + 0.75}]
    stack $xc [expr {$ycas + 5.9}] m1 m3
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
