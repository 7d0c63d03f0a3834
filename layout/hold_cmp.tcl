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
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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

# edge columns of the control lines, outwards from the trunks
set left_edge {gate1 gate1_n gate1_late direct direct_n crossed crossed_n short short_n smp1}
set right_edge {gate2 gate2_n gate2_late request request_delay order2 order2_n set reset swap cmp_clk cmp_out smp2}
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
# the inputs sits on the axis. Every device is nf=1 with 8 um or 4 um fingers,
# top-aligned so that the 4 um ones share the upper bands.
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
    # x, w, band slots of the inner and outer strip, nets, P gate, N gate
    set list [list \
        1.6 8 cross hold $first $hold crossed_n crossed crossed crossed \
        3.2 8 direct hold $second $hold direct_n direct direct direct \
        4.8 8 hold det $hold det_out $g gate $gn gate \
        6.4 4 hold hold $hold $hold $gn dummy $gl dummy]
    foreach {x w inner outer inner_net outer_net pnet prail nnet nrail} $list {
        set xc [expr {$s * $x}]
        set p [mos sky130_fd_pr__pfet_01v8_lvt $w 0.35 1 top $xc $prow_top top]
        set n [mos sky130_fd_pr__nfet_01v8_lvt $w 0.35 1 bottom $xc $nrow_top top]
        foreach dev [list $p $n] row {pb nb} {
            set strips [dict get $dev strips]
            if {$s < 0} {
                set strips [lreverse $strips]
            }
            lassign $strips xi xo
            set y0 [dict get $dev y0]
            set y1 [dict get $dev y1]
            strip $row $inner $inner_net $xi $y0 $y1
            strip $row $outer $outer_net $xo $y0 $y1
        }
        gate p $prail $pnet $xc [dict get $p top]
        gate n $nrail $nnet $xc [dict get $n bottom]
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
    set x [expr {$s * 8.0}]
    tap n $x [expr {$prow_top - 8.0}] $prow_top
    strip pb supply vdd $x [expr {$prow_top - 8.0}] $prow_top
    tap p $x [expr {$nrow_top - 8.0}] $nrow_top
    strip nb supply vss $x [expr {$nrow_top - 8.0}] $nrow_top
}
rect nwell -8.6 [expr {$prow_top - 8.4}] 8.6 [expr {$prow_top + 0.9}]

# The hold lines leave the caps' top plates in m4 beyond the switch rows'
# outer end and drop to both rows' hold bands.
foreach s {-1 1} net {hold1 hold2} {
    set x [expr {$s * 7.3}]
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
# The input pair is one 18-finger device: a dummy finger at each end and
# eight two-finger groups, in_p and in_n in the order ABBAABBA, which is its
# own mirror image. Drains x1 and x2, sources all tail.
set in_rail [expr {$nrow_top - 12.1}]
slot in inn [expr {$in_rail - 0.16}] [expr {$in_rail + 0.16}]
slot in shield [expr {$in_rail + 0.35}] [expr {$in_rail + 0.65}]
hit in shield vss -8.0 8.0
slot in inp [expr {$in_rail - 0.66}] [expr {$in_rail - 0.34}]
set pair_top [expr {$in_rail - 1.2}]
foreach {name k} {tail_a 0 x1 1 x2 2 tail_b 3} {
    set y [expr {$pair_top - 0.15 - 1.5 * $k}]
    slot pair $name [expr {$y - 1.2}] $y
}
set pair [mos sky130_fd_pr__nfet_01v8_lvt 6 0.5 18 top 0 $pair_top top]

# vss lines on both sides of the input rails, so that each rail has one vss
# line and the other rail beside it
slot pair shield [expr {$pair_top + 0.05}] [expr {$pair_top + 0.35}]
hit pair shield vss -8.0 8.0
set y0 [dict get $pair y0]
set y1 [dict get $pair y1]
set strips [dict get $pair strips]
foreach x $strips net {tail tail x1 tail x2 tail x2 tail x1 tail x1 tail x2 tail x2 tail x1 tail tail} {
    if {$net eq "tail"} {
        strip pair tail_a tail $x $y0 $y1
        strip pair tail_b tail $x $y0 $y1
    } else {
        strip pair $net $net $x $y0 $y1
    }
}
set fingers [dict get $pair fingers]
foreach x [lrange $fingers 1 end-1] net {in_p in_p in_n in_n in_n in_n in_p in_p in_p in_p in_n in_n in_n in_n in_p in_p} {
    gate in [expr {$net eq "in_p" ? "inp" : "inn"}] $net $x [dict get $pair top] inn
}

# dummy fingers' gates to the end strips
proc tie {strip finger pad y} {
    set inner [expr {$pad > $y ? $pad + 0.115 : $pad - 0.115}]
    rect m1 [expr {$strip - 0.115}] $y [expr {$strip + 0.115}] $inner
    rect m1 $strip [expr {$pad - 0.115}] $finger [expr {$pad + 0.115}]
}
tie [lindex $strips 0] [lindex $fingers 0] [dict get $pair top] $y1
tie [lindex $strips end] [lindex $fingers end] [dict get $pair top] $y1

# paired lines run the same length
foreach {row a b} {in inp inn pair x1 x2} {
    set reach [expr {[lindex $fingers end-1] + 0.13}]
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
foreach {name k} {vss_a 0 outp 1 x1 2 x2 3 outn 4 vss_b 5} {
    set y [expr {$latch_top - 0.1 - 0.97 * $k}]
    slot ln $name [expr {$y - 0.7}] $y
}
set rails_top [expr {$latch_top - 6.6}]
foreach {name k} {outp 0 outn 1} {
    set y [expr {$rails_top - 0.48 * $k}]
    slot cross $name [expr {$y - 0.16}] [expr {$y + 0.16}]
}
foreach {x left right g} {-4.345 vss vss vss -2.765 out_p x1 out_n -1.185 x2 out_n out_p 1.185 out_n x2 out_p 2.765 x1 out_p out_n 4.345 vss vss vss} {
    set dev [mos sky130_fd_pr__nfet_01v8 6 0.5 1 bottom $x $latch_top top]
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    lassign [dict get $dev strips] xl xr
    foreach xs [list $xl $xr] net [list $left $right] {
        if {$net eq "vss"} {
            strip ln vss_a vss $xs $y0 $y1
            strip ln vss_b vss $xs $y0 $y1
        } else {
            strip ln [string map {out_ out} $net] $net $xs $y0 $y1
        }
    }
    if {$g eq "vss"} {
        tie [expr {$x < 0 ? $xl : $xr}] $x [dict get $dev bottom] $y0
    } else {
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
    set x [expr {$s * 8.3}]
    set y0 [expr {$latch_top - 6.0}]
    tap p $x $y0 $pair_top
    strip ln vss_a vss $x $y0 $pair_top
    strip ln vss_b vss $x $y0 $pair_top
}

# ---- logic rows ----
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

proc drop {row net x ytop} {
    set y [centre $row $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ytop
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    hit $row $net $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

set taps_every 8
proc slot_width {name} {
    global devices
    lassign $devices($name) model w l
    expr {$l + 1.13}
}

proc section_width {names} {
    global taps_every
    set width 0.0
    set k 0
    foreach name $names {
        if {$k % $taps_every == 0} {
            set width [expr {$width + 1.1}]
        }
        set width [expr {$width + [slot_width $name]}]
        incr k
    }
    return $width
}

proc row_width {sections} {
    set width 0.0
    foreach {kind names} $sections {
        set width [expr {$width + [section_width $names] + 0.6}]
    }
    return $width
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
    drop $row $source $xs [dict get $dev y0]
    drop $row $drain $xd [dict get $dev y0]
    set pad [dict get $dev top]
    set xg [expr {$xs - $dir * 0.42}]
    rect m1 [expr {$xg - $dir * 0.13}] [expr {$pad - 0.115}] $xc [expr {$pad + 0.115}]
    drop $row $g $xg [expr {$pad + 0.115}]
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
                drop $row [expr {$kind eq "p" ? "vdd" : "vss"}] $xt [expr {$y + 0.5}]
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

# Reset devices and output buffers under the latch, the two sides mirrored
# about the tail's reset device on the axis; the tail switch at the right end.
set r_base [expr {$lp_top - 5.0}]
set r_bottom [tracks r [expr {$r_base - 0.7}] {vdd set out_p x1 tail x2 out_n reset cmp_clk vss}]
logic_device r XRT -0.77 1 $r_base
logic r {p {XRX1 XRP1 XOBP1} n {XOBN1}} -0.9 -1 $r_base
logic r {p {XRX2 XRP2 XOBP2} n {XOBN2} n {XT}} 0.9 1 $r_base
rect nwell -1.0 [expr {$r_base - 0.35}] 1.0 [expr {$r_base + 3.0}]
riser -3.4 x1 {{ln x1} {r x1}}
riser 3.4 x2 {{ln x2} {r x2}}
riser 0 tail {{pair tail_b} {r tail}}
riser -5.8 out_p {{lp outp} {r out_p}}
riser 5.8 out_n {{lp outn} {r out_n}}

# sampling control, one mirrored half for each hold
set l1_base [expr {$r_bottom - 3.6}]
set l1_bottom [tracks l1 [expr {$l1_base - 0.7}] {vdd {smp1 smp2} {smp1_n smp2_n} {smp1_delay smp2_delay} smp1_late_n
    smp2_late_n {gate1 gate2} {gate1_stack gate2_stack} {gate1_n gate2_n} {gate1_late gate2_late} vss}]
foreach side {1 2} dir {-1 1} {
    set p {}
    set n {}
    foreach stage {Ismp Jsmp Ksmp} {
        lappend p X$stage${side}P
        lappend n X$stage${side}N
    }
    foreach stage {Ngate${side}P1 Ngate${side}P2 Bgate${side}P Cgate${side}P} {
        lappend p X[subst $stage]
        lappend n X[string map {P N} [subst $stage]]
    }
    logic l1 [list p $p n $n] [expr {$dir * 0.3}] $dir $l1_base
}
rect nwell -0.6 [expr {$l1_base - 0.35}] 0.6 [expr {$l1_base + 3.0}]

# swap control: the order delay, its agreement and the request delay
# The stack nodes are short and far apart, so each row's share one track.
set l2_base [expr {$l1_bottom - 3.6}]
set l2_bottom [tracks l2 [expr {$l2_base - 0.7}] {vdd swap order1_n order1 order_middle_n order_middle
    order2_n order2 {stable_up stable_down1 stable_down2} stable request_n request request_delay_n
    request_delay vss}]
set p {}
set n {}
foreach stage {Order1a Order1b Order2a Order2b Order2c Order2d} {
    lappend p X${stage}P
    lappend n X${stage}N
}
foreach k {1 2 3 4} {
    lappend p XStableP$k
    lappend n XStableN$k
}
foreach stage {Request RequestBuffer RequestDelay1 RequestDelay2} {
    lappend p X${stage}P[expr {$stage eq "Request" ? 1 : ""}]
    lappend n X${stage}N[expr {$stage eq "Request" ? 1 : ""}]
}
set sections [list p $p n $n]
logic l2 $sections [expr {-[row_width $sections] / 2.0}] 1 $l2_base

# input switch gates and the SR latch
set l3_base [expr {$l2_bottom - 3.6}]
set l3_bottom [tracks l3 [expr {$l3_base - 0.7}] {vdd request request_delay order2 order2_n connect_n
    connect direct_n direct crossed_n crossed
    {short_stack latch_stack latch_stack_n connect_stack direct_stack crossed_stack}
    short short_n set reset cmp_out cmp_out_n vss}]
set p {}
set n {}
foreach stage {Connect Direct Crossed Short} {
    foreach k {1 2} {
        lappend p X$stage$k
        lappend n X$stage$k
    }
    lappend p X${stage}BufferP
    lappend n X${stage}BufferN
}
set p [lmap name $p {regsub {(\d)$} $name {P\1}}]
set n [lmap name $n {regsub {(\d)$} $name {N\1}}]
lappend p XQP1 XQP2 XQBP1 XQBP2
lappend n XQN1 XQN2 XQBN1 XQBN2
set sections [list p $p n $n]
logic l3 $sections [expr {-[row_width $sections] / 2.0}] 1 $l3_base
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
foreach {net rail} {direct direct crossed crossed short short} {
    edge_link $net [list [list n $rail] [list l3 $net]]
    edge_link ${net}_n [list [list p $rail] [list l3 ${net}_n]]
}
foreach net {request request_delay order2 order2_n} {
    edge_link $net [list [list l2 $net] [list l3 $net]]
}
foreach net {set reset} {
    edge_link $net [list [list r $net] [list l3 $net]]
}
edge_link swap {{l2 swap}} 1
edge_link cmp_clk {{r cmp_clk}} 1
edge_link cmp_out {{l3 cmp_out}} 1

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
