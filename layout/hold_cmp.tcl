# hold_cmp drawn from the kit's device generators, written to hold_cmp.gds

# A failed run must leave no GDS behind for make to take as fresh.
file delete -force hold_cmp.gds
units internal
snap internal

# Logic device sizes and nets come from the schematic, so the two cannot drift.
set schematic [file join [file dirname [file normalize [info script]]] .. ip hold_cmp.sp]
set file [open $schematic]
while {[gets $file line] >= 0} {
    regsub {\s*\$.*} $line {} line
    if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
            $line -> name drain gate source model params]} {
        regexp {\mw=(\S+)} $params -> w
        regexp {\ml=(\S+)} $params -> l
        set devices($name) [list $model $w $l $drain $gate $source]
    }
}
close $file

proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# vias, each with its metal pads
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

# Bands are m2 lines keyed by row, slot and net, so one slot can hold the
# pieces of several nets side by side. Each via widens its band to cover it,
# and the band is drawn once all are placed.
proc slot {row name y0 y1} {
    global slots
    set slots($row.$name) [list $y0 $y1]
}

proc hit {row name net x0 x1} {
    global slots bands
    if {![info exists slots($row.$name)]} {
        error "no slot $name in row $row"
    }
    set key [list $row $name $net]
    if {[info exists bands($key)]} {
        lassign $bands($key) a b
        set bands($key) [list [expr {min($a, $x0)}] [expr {max($b, $x1)}]]
    } else {
        set bands($key) [list $x0 $x1]
    }
}

proc centre {row name} {
    global slots
    lassign $slots($row.$name) y0 y1
    expr {($y0 + $y1) / 2.0}
}

proc draw_bands {} {
    global slots bands
    foreach key [array names bands] {
        lassign $key row name net
        lassign $slots($row.$name) y0 y1
        lassign $bands($key) x0 x1
        rect m2 $x0 $y0 $x1 $y1
    }
}

# via1 from a strip (m1 from y0 to y1 at x) to its band; the strip's m1 is
# carried on to the band where the band lies beyond it
proc strip {row name net x y0 y1} {
    global slots
    lassign $slots($row.$name) b0 b1
    set v0 [expr {$b0 + 0.03}]
    set v1 [expr {$b1 - 0.03}]
    if {$v1 < $y0 || $v0 > $y1} {
        set v0 [expr {($b0 + $b1) / 2.0 - 0.13}]
        set v1 [expr {$v0 + 0.26}]
        rect m1 [expr {$x - 0.115}] [expr {min($y0, $v0)}] [expr {$x + 0.115}] [expr {max($y1, $v1)}]
    } else {
        set v0 [expr {max($v0, $y0)}]
        set v1 [expr {min($v1, $y1)}]
    }
    if {$v1 - $v0 < 0.2599} {
        error "via1 of $net at x = $x is under 0.26 um and would get no cut"
    }
    rect m1 [expr {$x - 0.13}] [expr {$v0 - 0.05}] [expr {$x + 0.13}] [expr {$v1 + 0.05}]
    rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] $v1
    hit $row $name $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# m3 from one band to others, with a via2 on each
proc riser {x net stops} {
    set ys {}
    foreach stop $stops {
        lassign $stop row name
        set y [centre $row $name]
        via2 $x $y
        hit $row $name $net [expr {$x - 0.185}] [expr {$x + 0.185}]
        lappend ys $y
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
}

# generator cells, one a size, with their diffusion and gate contacts measured
proc cell {model w l nf gate} {
    global cells
    set key [list $model $w $l $nf $gate]
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 \
            topc [expr {$gate ne "bottom"}] botc [expr {$gate ne "top"}]]
        load $name
        box values -100000 -100000 100000 100000
        select area ndiff,pdiff,ndiffc,pdiffc,nmos,pmos,nmoslvt,pmoslvt
        lassign [select bbox] x0 y0 x1 y1
        select clear
        select area polycont
        lassign [select bbox] c0 c1 c2 c3
        select clear
        set cells($key) [list $name [expr {$y0 * 0.005}] [expr {$y1 * 0.005}] \
            [expr {($c3 - 17) * 0.005}] [expr {($c1 + 17) * 0.005}]]
        load hold_cmp
    }
    return $cells($key)
}

# One generator device centred on x, its diffusion's top or bottom edge on
# y. Returns its strips' and fingers' x, its diffusion from y0 to y1 and its
# gate contact rows.
proc mos {model w l nf gate x y {align bottom}} {
    lassign [cell $model $w $l $nf $gate] name y0 y1 top bottom
    set y [expr {$align eq "top" ? $y - $y1 : $y - $y0}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    dict create strips $strips fingers $fingers y0 [expr {$y + $y0}] y1 [expr {$y + $y1}] \
        top [expr {$y + $top}] bottom [expr {$y + $bottom}] l $l
}

# gate contact of a finger to its rail, in m1 as far as the farthest rail
# named, so that neighbouring rails see every finger alike
proc gate {row name net x pad {far ""}} {
    global slots
    set y [centre $row $name]
    set end $y
    if {$far ne ""} {
        set end [centre $row $far]
    }
    set reach [expr {$end > $pad ? max($y, $end) + 0.18 : min($y, $end) - 0.18}]
    rect m1 [expr {$x - 0.13}] [expr {$pad - 0.115}] [expr {$x + 0.13}] [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $reach
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    hit $row $name $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# substrate or well tap, a column of contacts from y0 to y1
proc tap {kind x y0 y1} {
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

cellname create hold_cmp
load hold_cmp

# ---- floorplan ----
# x = 0 is the axis; the hold 1 side is on the left. Rows from the top:
# holds, PMOS switches, NMOS switches, comparator, logic.
set cap_side 15.7
set cap_x 10.98
set cap_bottom 0.0
set vss_trunk 20.5
set vdd_trunk 22.1
set edge 23.3
set edge_pitch 0.7

# Edge columns of the control lines, outwards from the trunks. A vss column
# stands outside each hold's three gate lines, so that both sides see the
# same neighbours. Without it gate1_late ran beside direct, 6.2 fF against
# 2.1 fF on gate2_late, and the held difference at 1.45 V grew by 1.4 mV.
set left_edge {gate1 gate1_n gate1_late shield direct direct_n crossed crossed_n short short_n smp1}
set right_edge {gate2 gate2_n gate2_late shield swap cmp_clk cmp_out smp2}
proc edge_x {net} {
    global left_edge right_edge edge edge_pitch
    set k [lsearch $left_edge $net]
    if {$k >= 0} {
        return [expr {-$edge - $k * $edge_pitch}]
    }
    set k [lsearch $right_edge $net]
    if {$k >= 0} {
        return [expr {$edge + $k * $edge_pitch}]
    }
    error "$net has no edge column"
}

# ---- holds ----
set unit_hold [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]
load hold_cmp
set cap_y [expr {$cap_bottom + 8.05}]
box values [um -$cap_x] [um $cap_y] [um -$cap_x] [um $cap_y]
getcell $unit_hold h child 0 0
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
getcell $unit_hold child 0 0

# bottom plates to the vss trunks
foreach s {-1 1} {
    rect m3 [expr {$s * 19.7}] $cap_bottom [expr {$s * ($vss_trunk + 0.5)}] [expr {$cap_bottom + 16.1}]
}

# ---- switch rows ----
# Each side, from the axis out: crossed input switch (W3, W4), direct input
# switch (W2, W1), sampling switch (S1, S2) and its dummy. The short across
# the inputs sits on the axis. The input switches are two 8 um fingers with
# the input on the shared middle strip, the others one finger of 8 um or
# 4 um, all top-aligned so that the 4 um ones share the upper bands.
set prow_top [expr {$cap_bottom - 3.2}]
set nrow_top [expr {$prow_top - 9.0}]

# P row: rails above, bands over the strips
foreach {name k} {gate 0 dummy 1 direct 2 crossed 3 short 4} {
    set y [expr {$cap_bottom - 0.7 - 0.48 * $k}]
    slot p $name [expr {$y - 0.16}] [expr {$y + 0.16}]
}
foreach {name r} {hold 0 cross 1 direct 2 det 3 supply 4} {
    set y [expr {$prow_top - 0.15 - 1.6 * $r}]
    slot pb $name [expr {$y - 1.2}] $y
}
# N row: bands over the strips, rails below
foreach {name r} {hold 0 cross 1 direct 2 det 3 supply 4} {
    set y [expr {$nrow_top - 0.15 - 1.6 * $r}]
    slot nb $name [expr {$y - 1.2}] $y
}
foreach {name k} {gate 0 dummy 1 direct 2 crossed 3 short 4} {
    set y [expr {$nrow_top - 9.0 - 0.48 * $k}]
    slot n $name [expr {$y - 0.16}] [expr {$y + 0.16}]
}

# one side of both rows; s = -1 draws the hold 1 side, s = 1 its mirror
proc switch_side {s} {
    global prow_top nrow_top
    if {$s < 0} {
        set hold hold1; set first in_p; set second in_n
        set g gate1; set gn gate1_n; set gl gate1_late
    } else {
        set hold hold2; set first in_n; set second in_p
        set g gate2; set gn gate2_n; set gl gate2_late
    }
    # x, w, fingers, band slots of the inner and outer strip, nets, P gate, N gate
    set list [list \
        1.9 8 2 cross hold $first $hold crossed_n crossed crossed crossed \
        4.1 8 2 direct hold $second $hold direct_n direct direct direct \
        5.9 8 1 hold det $hold det_out $g gate $gn gate \
        7.5 4 1 hold hold $hold $hold $gn dummy $gl dummy]
    foreach {x w nf inner outer inner_net outer_net pnet prail nnet nrail} $list {
        set xc [expr {$s * $x}]
        set p [mos sky130_fd_pr__pfet_01v8_lvt $w 0.35 $nf top $xc $prow_top top]
        set n [mos sky130_fd_pr__nfet_01v8_lvt $w 0.35 $nf bottom $xc $nrow_top top]
        foreach dev [list $p $n] row {pb nb} {
            set strips [dict get $dev strips]
            if {$s < 0} {
                set strips [lreverse $strips]
            }
            set y0 [dict get $dev y0]
            set y1 [dict get $dev y1]
            if {$nf == 1} {
                lassign $strips xi xo
                strip $row $inner $inner_net $xi $y0 $y1
                strip $row $outer $outer_net $xo $y0 $y1
            } else {
                lassign $strips xa xm xb
                strip $row $inner $inner_net $xm $y0 $y1
                strip $row $outer $outer_net $xa $y0 $y1
                strip $row $outer $outer_net $xb $y0 $y1
            }
        }
        foreach xf [dict get $p fingers] {
            gate p $prail $pnet $xf [dict get $p top]
        }
        foreach xf [dict get $n fingers] {
            gate n $nrail $nnet $xf [dict get $n bottom]
        }
    }
}
switch_side -1
switch_side 1

# short across the inputs, on the axis
set p [mos sky130_fd_pr__pfet_01v8_lvt 4 0.35 1 top 0 $prow_top top]
set n [mos sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 bottom 0 $nrow_top top]
foreach dev [list $p $n] row {pb nb} {
    lassign [dict get $dev strips] xl xr
    strip $row cross in_p $xl [dict get $dev y0] [dict get $dev y1]
    strip $row cross in_n $xr [dict get $dev y0] [dict get $dev y1]
}
gate p short short_n 0 [dict get $p top]
gate n short short 0 [dict get $n bottom]

# well and substrate taps at the row ends
foreach s {-1 1} {
    set x [expr {$s * 9.3}]
    tap n $x [expr {$prow_top - 8.0}] $prow_top
    strip pb supply vdd $x [expr {$prow_top - 8.0}] $prow_top
    tap p $x [expr {$nrow_top - 8.0}] $nrow_top
    strip nb supply vss $x [expr {$nrow_top - 8.0}] $nrow_top
}
rect nwell -9.9 [expr {$prow_top - 8.4}] 9.9 [expr {$prow_top + 0.9}]

# The hold lines leave the caps' top plates in m4 beyond the switch rows'
# outer end and drop to both rows' hold bands.
foreach s {-1 1} net {hold1 hold2} {
    set x [expr {$s * 8.6}]
    riser $x $net {{pb hold} {nb hold}}
    set y [centre pb hold]
    via3 $x $y
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$cap_bottom + 3.0}]
}

# det_out comes down the axis between the caps
riser 0 det_out {{pb det} {nb det}}
set top_edge [expr {$cap_bottom + 17.0}]
rect m3 -0.3 [centre pb det] 0.3 $top_edge
pin det_out m3 -0.3 [expr {$top_edge - 0.6}] 0.3 $top_edge

# ---- comparator ----
# The input pair is one 16-finger device, eight two-finger groups with in_p
# and in_n in the order ABBAABBA, which is its own mirror image. Drains x1
# and x2, sources all tail. The dummies beside it stand on their own
# diffusion and on vss: Magic gives a device whose source is its drain the
# whole area of that net again, which would have added 19 um2 of junction
# to tail.
set in_rail [expr {$nrow_top - 12.1}]
slot in inn [expr {$in_rail - 0.16}] [expr {$in_rail + 0.16}]
slot in shield [expr {$in_rail + 0.35}] [expr {$in_rail + 0.65}]
hit in shield vss -8.0 8.0
slot in inp [expr {$in_rail - 0.66}] [expr {$in_rail - 0.34}]
set pair_top [expr {$in_rail - 1.2}]
foreach {name k} {tail_a 0 x1 1 x2 2 tail_b 3} {
    set y [expr {$pair_top - 0.35 - 1.65 * $k}]
    slot pair $name [expr {$y - 0.5}] $y
}
set pair [mos sky130_fd_pr__nfet_01v8_lvt 6 0.5 16 top 0 $pair_top top]

# vss lines on both sides of the input rails, so that each rail has one vss
# line and the other rail beside it
slot pair shield [expr {$pair_top + 0.05}] [expr {$pair_top + 0.35}]
hit pair shield vss -8.0 8.0
set y0 [dict get $pair y0]
set y1 [dict get $pair y1]
set strips [dict get $pair strips]
foreach x $strips net {tail x1 tail x2 tail x2 tail x1 tail x1 tail x2 tail x2 tail x1 tail} {
    if {$net eq "tail"} {
        strip pair tail_a tail $x $y0 $y1
        strip pair tail_b tail $x $y0 $y1
    } else {
        strip pair $net $net $x $y0 $y1
    }
}
set fingers [dict get $pair fingers]
foreach x $fingers net {in_p in_p in_n in_n in_n in_n in_p in_p in_p in_p in_n in_n in_n in_n in_p in_p} {
    gate in [expr {$net eq "in_p" ? "inp" : "inn"}] $net $x [dict get $pair top] inn
}

# a dummy's gate to a strip beside it
proc tie {strip finger pad y} {
    set inner [expr {$pad > $y ? $pad + 0.115 : $pad - 0.115}]
    rect m1 [expr {$strip - 0.115}] $y [expr {$strip + 0.115}] $inner
    rect m1 $strip [expr {$pad - 0.115}] $finger [expr {$pad + 0.115}]
}
foreach s {-1 1} {
    set dummy [mos sky130_fd_pr__nfet_01v8_lvt 6 0.5 1 top [expr {$s * 7.3}] $pair_top top]
    lassign [dict get $dummy strips] a b
    tie $a [expr {$s * 7.3}] [dict get $dummy top] $y1
    tie $b [expr {$s * 7.3}] [dict get $dummy top] $y1
    set outer [expr {$s > 0 ? $b : $a}]
    rect m1 $outer [expr {$y0 + 0.1}] [expr {$s * 8.6}] [expr {$y0 + 0.4}]
}

# paired lines run the same length
foreach {row a b} {in inp inn pair x1 x2} {
    set reach [expr {[lindex $fingers end] + 0.13}]
    hit $row $a [expr {$a eq "inp" ? "in_p" : $a}] -$reach $reach
    hit $row $b [expr {$b eq "inn" ? "in_n" : $b}] -$reach $reach
}

# Inputs: each side's crossed and direct bands meet the rails, so in_p and in_n
# are mirror images of each other down to the pair.
riser -1.0 in_p {{pb cross} {nb cross} {in inp}}
riser 2.9 in_p {{pb direct} {nb direct} {in inp}}
riser -2.9 in_n {{pb direct} {nb direct} {in inn}}
riser 1.0 in_n {{pb cross} {nb cross} {in inn}}
foreach x {-2.9 1.0} {
    rect m3 [expr {$x - 0.17}] [expr {[centre in inp] - 0.2}] [expr {$x + 0.17}] [centre in inn]
}

# Latch NMOS, one finger each, ABBA with a dummy at each end, each gate on the
# same x as a latch PMOS finger of its net. The strips run out_p x1 x2 out_n
# from each end to the axis, so that x1 and x2 face each other.
set latch_top [expr {$pair_top - 7.6}]
foreach {name k} {outp 0 x1 1 x2 2 outn 3} {
    set y [expr {$latch_top - 0.3 - 1.6 * $k}]
    slot ln $name [expr {$y - 0.5}] $y
}
set rails_top [expr {$latch_top - 6.6}]
foreach {name k} {outp 0 outn 1} {
    set y [expr {$rails_top - 0.7 * $k}]
    slot cross $name [expr {$y - 0.16}] [expr {$y + 0.16}]
}
foreach {x left right g} {-4.345 vss vss vss -2.765 out_p x1 out_n -1.185 x2 out_n out_p 1.185 out_n x2 out_p 2.765 x1 out_p out_n 4.345 vss vss vss} {
    set dev [mos sky130_fd_pr__nfet_01v8_lvt 6 0.5 1 bottom $x $latch_top top]
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    lassign [dict get $dev strips] xl xr
    if {$g eq "vss"} {
        # both strips and the gate to the substrate tap beside the row
        set s [expr {$x < 0 ? -1 : 1}]
        tie $xl $x [dict get $dev bottom] $y0
        tie $xr $x [dict get $dev bottom] $y0
        rect m1 [expr {$s > 0 ? $xr : $xl}] [expr {$y0 + 0.1}] [expr {$s * 8.6}] [expr {$y0 + 0.4}]
    } else {
        foreach xs [list $xl $xr] net [list $left $right] {
            strip ln [string map {out_ out} $net] $net $xs $y0 $y1
        }
        gate cross [string map {out_ out} $g] $g $x [dict get $dev bottom]
    }
}
# each of x1 and x2 drops at one inner and one outer point, mirror images
foreach x {-3.4 1.4} {
    riser $x x1 {{pair x1} {ln x1}}
    riser [expr {-$x}] x2 {{pair x2} {ln x2}}
}

# Latch PMOS, one 10-finger device: dummies at the ends, then out_n gates
# (LP1, drain out_p) and out_p gates (LP2, drain out_n) as ABBA.
set lp_top [expr {$rails_top - 1.35}]
slot lp outp [expr {$lp_top - 0.8}] [expr {$lp_top - 0.1}]
slot lp outn [expr {$lp_top - 1.9}] [expr {$lp_top - 1.2}]
slot lp vdd [expr {$lp_top - 2.85}] [expr {$lp_top - 2.35}]
set latch_p [mos sky130_fd_pr__pfet_01v8 2 0.5 10 top 0 $lp_top top]
set y0 [dict get $latch_p y0]
set y1 [dict get $latch_p y1]
set strips [dict get $latch_p strips]
set fingers [dict get $latch_p fingers]
foreach x $strips net {vdd vdd out_p vdd out_n vdd out_n vdd out_p vdd vdd} {
    strip lp [string map {out_ out} $net] $net $x $y0 $y1
}
foreach x [lrange $fingers 1 end-1] net {out_n out_n out_p out_p out_p out_p out_n out_n} {
    gate cross [string map {out_ out} $net] $net $x [dict get $latch_p top]
}
tie [lindex $strips 0] [lindex $fingers 0] [dict get $latch_p top] $y1
tie [lindex $strips end] [lindex $fingers end] [dict get $latch_p top] $y1
foreach s {-1 1} {
    set x [expr {$s * 4.9}]
    tap n $x $y0 $y1
    strip lp vdd vdd $x $y0 $y1
}
rect nwell -5.5 [expr {$y0 - 1.6}] 5.5 [expr {$y1 + 0.9}]

# cross-coupling: drains, rails and the other side's gates
foreach x {-5.8 6.6} {
    riser $x out_p {{ln outp} {cross outp} {lp outp}}
    riser [expr {-$x}] out_n {{ln outn} {cross outn} {lp outn}}
}

# substrate taps beside the pair and the latch NMOS
foreach s {-1 1} {
    set x [expr {$s * 8.6}]
    set y0 [expr {$latch_top - 6.0}]
    tap p $x $y0 $pair_top
    strip pair shield vss $x $y0 $pair_top
}

# ---- reset row ----
# Devices stand side by side with their diffusion's bottom on y and their gate
# contact on top. Every terminal drops in m1 to its net's track in the channel
# below, a gate beside its own device. Each section starts with a tap column,
# and a P section sits in one nwell.
set track_pitch 0.5
proc tracks {row y list} {
    global track_pitch
    foreach entry $list {
        foreach net $entry {
            slot $row $net [expr {$y - 0.16}] [expr {$y + 0.16}]
        }
        set y [expr {$y - $track_pitch}]
    }
    expr {$y + $track_pitch}
}

# m1 from y along x to the net's track, with its via
proc wire {row net x y} {
    set yt [centre $row $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yt
    rect m1 [expr {$x - 0.13}] [expr {$yt - 0.18}] [expr {$x + 0.13}] [expr {$yt + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    hit $row $net $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

set taps_every 8
proc slot_width {name} {
    global devices
    lassign $devices($name) model w l
    expr {$l + 1.13}
}

# One device whose slot starts at x, drawn as its mirror image for dir -1.
# Returns where the next slot starts.
proc logic_device {row name x dir y} {
    global devices
    lassign $devices($name) model w l drain g source
    set pitch [expr {$l + 0.29}]
    set xc [expr {$x + $dir * (0.55 + $pitch / 2.0)}]
    set dev [mos $model $w $l 1 top $xc $y]
    lassign [dict get $dev strips] xl xr
    if {$dir > 0} {
        set xs $xl; set xd $xr
    } else {
        set xs $xr; set xd $xl
    }
    wire $row $source $xs [dict get $dev y0]
    wire $row $drain $xd [dict get $dev y0]
    set pad [dict get $dev top]
    set xg [expr {$xs - $dir * 0.42}]
    rect m1 [expr {$xg - $dir * 0.13}] [expr {$pad - 0.115}] $xc [expr {$pad + 0.115}]
    wire $row $g $xg [expr {$pad + 0.115}]
    expr {$x + $dir * [slot_width $name]}
}

# Places the sections from x in direction dir (1 or -1, the mirror image).
proc logic {row sections x dir y} {
    global taps_every
    foreach {kind names} $sections {
        set start $x
        set k 0
        foreach name $names {
            if {$k % $taps_every == 0} {
                set xt [expr {$x + $dir * 0.45}]
                tap [expr {$kind eq "p" ? "n" : "p"}] $xt $y [expr {$y + 0.8}]
                wire $row [expr {$kind eq "p" ? "vdd" : "vss"}] $xt [expr {$y + 0.5}]
                set x [expr {$x + $dir * 1.1}]
            }
            incr k
            set x [logic_device $row $name $x $dir $y]
        }
        if {$kind eq "p"} {
            rect nwell [expr {$start - $dir * 0.05}] [expr {$y - 0.35}] [expr {$x + $dir * 0.05}] [expr {$y + 3.0}]
        }
        set x [expr {$x + $dir * 0.6}]
    }
}

# Reset devices, output buffers and the SR latch under the latch PMOS, the two
# sides mirrored about the tail's reset device on the axis, each NOR of the SR
# latch beside the buffer that sets it; the tail switch at the right end.
# Drawn in the logic rows, set and reset took different routes, and their
# unequal loads put 3 mV of offset on the comparator at ss_cold.
set r_base [expr {$lp_top - 5.0}]
set r_bottom [tracks r [expr {$r_base - 0.7}] {vdd {set reset} {out_p out_n} {x1 x2} tail cmp_out_n
    cmp_out {latch_stack_n latch_stack} cmp_clk vss}]
logic_device r XRT -0.77 1 $r_base
logic r {p {XRX1 XRP1 XOBP1 XQBP1 XQBP2} n {XOBN1 XQBN1 XQBN2}} -0.9 -1 $r_base
logic r {p {XRX2 XRP2 XOBP2 XQP1 XQP2} n {XOBN2 XQN1 XQN2} n {XT}} 0.9 1 $r_base
rect nwell -1.0 [expr {$r_base - 0.35}] 1.0 [expr {$r_base + 3.0}]
riser -3.4 x1 {{ln x1} {r x1}}
riser 3.4 x2 {{ln x2} {r x2}}
riser 0 tail {{pair tail_b} {r tail}}
riser -5.8 out_p {{lp outp} {r out_p}}
riser 5.8 out_n {{lp outn} {r out_n}}

# ---- logic rows ----
# The control logic stands in columns, each a PMOS above an NMOS on the same
# gate. PMOS strips rise to a channel above the row and NMOS strips drop to
# one below, and a drain that the two share is joined across the gap in m2,
# so that every net stays within a few columns. A net left in both channels
# gets an m3 jumper. vdd runs over a well tap along the top of the row and
# vss over a substrate tap along the bottom.

# One column from x in direction dir, the mirror image for dir -1. Its gate
# reaches the lower channel beside the NMOS. Returns where the next starts.
proc column_pair {row p n x dir} {
    global devices rows rises
    lassign $rows($row) p_bottom n_top
    lassign $devices($p) model_p wp l drain_p g source_p
    lassign $devices($n) model_n wn l_n drain_n g_n source_n
    if {$g ne $g_n || $l != $l_n} {
        error "$p and $n do not share a gate"
    }
    set pitch [expr {$l + 0.29}]
    set xc [expr {$x + $dir * (0.55 + $pitch / 2.0)}]
    set top [mos $model_p $wp $l 1 bottom $xc $p_bottom bottom]
    set bottom [mos $model_n $wn $l 1 top $xc $n_top top]
    lassign [dict get $top strips] xl xr
    if {$dir < 0} {
        lassign [list $xr $xl] xl xr
    }

    # a drain the two share goes on the strip away from the gate's path
    set shared ""
    foreach net [list $drain_p $source_p] {
        if {$net in [list $drain_n $source_n] && $net ni {vdd vss}} {
            set shared $net
        }
    }
    if {$shared ne ""} {
        set p_nets [list [expr {$drain_p eq $shared ? $source_p : $drain_p}] $shared]
        set n_nets [list [expr {$drain_n eq $shared ? $source_n : $drain_n}] $shared]
    } else {
        set p_nets [list $source_p $drain_p]
        set n_nets [list $source_n $drain_n]
    }
    set p0 [dict get $top y0]
    set p1 [dict get $top y1]
    set n0 [dict get $bottom y0]
    set n1 [dict get $bottom y1]
    foreach xs [list $xl $xr] net $p_nets {
        if {$net ne $shared} {
            wire ${row}t $net $xs $p1
            lappend rises($row,$net) $xs
        }
    }
    foreach xs [list $xl $xr] net $n_nets {
        wire $row $net $xs $n0
    }
    if {$shared ne ""} {
        rect m1 [expr {$xr - 0.13}] $p0 [expr {$xr + 0.13}] [expr {$p0 + 0.36}]
        rect via1 [expr {$xr - 0.13}] [expr {$p0 + 0.05}] [expr {$xr + 0.13}] [expr {$p0 + 0.31}]
        rect m1 [expr {$xr - 0.13}] [expr {$n1 - 0.36}] [expr {$xr + 0.13}] $n1
        rect via1 [expr {$xr - 0.13}] [expr {$n1 - 0.31}] [expr {$xr + 0.13}] [expr {$n1 - 0.05}]
        rect m2 [expr {$xr - 0.13}] [expr {$n1 - 0.34}] [expr {$xr + 0.13}] [expr {$p0 + 0.34}]
    }

    # gate contacts joined, then beside the NMOS to the lower channel
    set pad_p [dict get $top bottom]
    set pad_n [dict get $bottom top]
    rect m1 [expr {$xc - 0.115}] $pad_n [expr {$xc + 0.115}] $pad_p
    set xg [expr {$xl - $dir * 0.42}]
    rect m1 [expr {$xg - $dir * 0.13}] [expr {$pad_n - 0.115}] $xc [expr {$pad_n + 0.115}]
    wire $row $g $xg [expr {$pad_n + 0.115}]
    expr {$x + $dir * ($l + 1.13)}
}

# A row of columns under y. halves holds {x dir columns} for each run of
# columns, columns as PMOS and NMOS names. Returns the row's lower edge.
proc logic_row {row y upper lower halves} {
    global rows rises track_pitch bands
    set vdd_y [expr {$y - 0.3}]
    tracks ${row}t $vdd_y $upper
    set p_bottom [expr {$vdd_y - $track_pitch * ([llength $upper] - 1) - 0.6 - 2.0}]
    set n_top [expr {$p_bottom - 1.7}]
    set vss_y [tracks $row [expr {$n_top - 2.6}] $lower]
    set rows($row) [list $p_bottom $n_top]
    set x0 1e9
    set x1 -1e9
    foreach half $halves {
        lassign $half x dir columns
        set x0 [expr {min($x0, $x)}]
        set x1 [expr {max($x1, $x)}]
        foreach {p n} $columns {
            set x [column_pair $row $p $n $x $dir]
        }
        set x0 [expr {min($x0, $x)}]
        set x1 [expr {max($x1, $x)}]
    }

    # Taps under the supply tracks, met by every source strip's m1.
    tap_row n $vdd_y $x0 $x1
    tap_row p $vss_y $x0 $x1
    rect nwell [expr {$x0 - 0.4}] [expr {$p_bottom - 0.55}] [expr {$x1 + 0.4}] [expr {$vdd_y + 0.6}]
    hit ${row}t vdd vdd $x0 $x1
    hit $row vss vss $x0 $x1

    # jumpers for the nets in both channels, on their first rising strip
    foreach key [array names rises $row,*] {
        set net [lindex [split $key ,] 1]
        if {$net ne "vdd" && [info exists bands([list $row $net $net])]} {
            riser [lindex $rises($key) 0] $net [list [list ${row}t $net] [list $row $net]]
        }
    }
    expr {$vss_y - 0.3}
}

# tap along x from x0 to x1, n in a well or p on the substrate
proc tap_row {kind y x0 x1} {
    if {$kind eq "n"} {
        set contact nsc
        set diff nsd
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

# sampling control, one mirrored half for each hold
set columns(1) {}
set columns(2) {}
foreach side {1 2} {
    foreach stage {Ismp Jsmp Ksmp} {
        lappend columns($side) X$stage${side}P X$stage${side}N
    }
    foreach k {1 2} {
        lappend columns($side) XNgate${side}P$k XNgate${side}N$k
    }
    lappend columns($side) XBgate${side}P XBgate${side}N XCgate${side}P XCgate${side}N
}
set l1_bottom [logic_row l1 [expr {$r_bottom - 1.0}] {vdd {gate1 gate2}} \
    {{smp1 smp2} {smp1_n smp2_n} {smp1_delay smp2_delay} smp1_late_n smp2_late_n {gate1 gate2}
        {gate1_stack gate2_stack} {gate1_n gate2_n} {gate1_late gate2_late} vss} \
    [list [list -0.3 -1 $columns(1)] [list 0.3 1 $columns(2)]]]

# Swap control in two rows. The slow order and request delays drive little
# more than their neighbours: each gate stands next to the delay stage whose
# output it takes, and only stable and connect cross between the rows.
proc row_width {list} {
    global devices
    set width 0.0
    foreach {p n} $list {
        set width [expr {$width + [lindex $devices($p) 2] + 1.13}]
    }
    return $width
}
set list {}
foreach name {Order1a Order1b StableP3 StableP1 Order2a Order2b StableP4 CrossedP2 CrossedP1
        CrossedBuffer CrossedBuffer2 Order2c StableP2 DirectP2 DirectP1 DirectBuffer DirectBuffer2} {
    if {[string match *P? $name]} {
        lappend list X$name X[regsub {P(\d)$} $name {N\1}]
    } else {
        lappend list X${name}P X${name}N
    }
}
set l2_bottom [logic_row l2 [expr {$l1_bottom - 1.0}] {vdd stable_up stable {direct_n crossed_n}} \
    {swap order1_n order1 order_middle_n order2 order2_n stable connect
        {stable_down1 direct_stack} stable_down2 direct_n crossed_n crossed_stack direct
        crossed vss} \
    [list [list [expr {-[row_width $list] / 2.0}] 1 $list]]]

set list {}
foreach name {RequestP1 RequestBuffer ConnectP1 ShortP1 ShortP3 RequestDelay1 RequestDelay2
        ConnectP2 ShortP2 ShortP4 ConnectBuffer ShortBuffer ShortBuffer2} {
    if {[string match *P? $name]} {
        lappend list X$name X[regsub {P(\d)$} $name {N\1}]
    } else {
        lappend list X${name}P X${name}N
    }
}
set l3_bottom [logic_row l3 [expr {$l2_bottom - 1.0}] {vdd short_stack connect_n} \
    {stable request_n request request_delay_n request_delay connect_n connect_stack connect short
        short_n vss} \
    [list [list [expr {-[row_width $list] / 2.0}] 1 $list]]]

foreach {net x} {stable -8.5 connect 4.0} {
    riser $x $net [list [list l2 $net] [list l3 $net]]
}
set bottom_edge [expr {$l3_bottom - 1.0}]

# ---- control lines at the edges ----
proc edge_link {net stops {to_bottom 0}} {
    global bottom_edge
    set x [edge_x $net]
    riser $x $net $stops
    if {$to_bottom} {
        lassign [lindex $stops end] row name
        rect m3 [expr {$x - 0.17}] $bottom_edge [expr {$x + 0.17}] [centre $row $name]
        pin $net m3 [expr {$x - 0.17}] $bottom_edge [expr {$x + 0.17}] [expr {$bottom_edge + 0.6}]
    }
}
foreach side {1 2} {
    edge_link gate$side [list {p gate} [list l1 gate$side]]
    edge_link gate${side}_n [list {p dummy} {n gate} [list l1 gate${side}_n]]
    edge_link gate${side}_late [list {n dummy} [list l1 gate${side}_late]]
    edge_link smp$side [list [list l1 smp$side]] 1
}
foreach {net rail row} {direct direct l2 crossed crossed l2 short short l3} {
    edge_link $net [list [list n $rail] [list $row $net]]
    edge_link ${net}_n [list [list p $rail] [list $row ${net}_n]]
}
foreach s {-1 1} {
    riser [expr {$s * ($edge + 3 * $edge_pitch)}] vss {{nb supply} {l1 vss} {l3 vss}}
}
edge_link swap {{l2 swap}} 1
edge_link cmp_clk {{r cmp_clk}} 1
edge_link cmp_out {{r cmp_out}} 1

# The switch rails reach both edges, so that the two holds see the same lines.
foreach key [array names bands] {
    lassign $key row name net
    if {$row eq "p" || $row eq "n"} {
        lassign $bands($key) x0 x1
        set reach [expr {max(abs($x0), abs($x1))}]
        if {$net in {direct direct_n crossed crossed_n short short_n}} {
            hit $row $name $net -$reach $reach
        }
    }
}

# ---- supplies ----
# vss and vdd trunks in m3 at both edges; every supply band reaches both.
foreach key [array names bands] {
    lassign $key row name net
    if {$net in {vdd vss}} {
        foreach s {-1 1} {
            set x [expr {$s * ($net eq "vss" ? $vss_trunk : $vdd_trunk)}]
            via2 $x [centre $row $name]
            hit $row $name $net [expr {$x - 0.185}] [expr {$x + 0.185}]
        }
    }
}
foreach s {-1 1} {
    foreach x [list $vss_trunk $vdd_trunk] {
        rect m3 [expr {$s * ($x - 0.5)}] $bottom_edge [expr {$s * ($x + 0.5)}] [expr {$cap_bottom + 16.1}]
    }
}
pin vss m3 [expr {-$vss_trunk - 0.5}] $bottom_edge [expr {-$vss_trunk + 0.5}] [expr {$bottom_edge + 1.0}]
pin vdd m3 [expr {-$vdd_trunk - 0.5}] $bottom_edge [expr {-$vdd_trunk + 0.5}] [expr {$bottom_edge + 1.0}]

draw_bands

gds write hold_cmp.gds
quit -noprompt
