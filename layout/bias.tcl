# bias drawn from the kit's device generators, written to bias.gds

# A failed run must leave no GDS behind for make to take as fresh.
file delete -force bias.gds
units internal
snap internal

# Sizes and nets of the small devices come from the schematic.
set schematic [file join [file dirname [file normalize [info script]]] .. ip bias.sp]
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

# m2 bands keyed by row, slot and net, drawn once every via is placed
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

# via1 from a strip (m1 from y0 to y1 at x) to its band
proc strip {row name net x y0 y1} {
    global slots
    lassign $slots($row.$name) b0 b1
    set v0 [expr {max($b0 + 0.03, $y0)}]
    set v1 [expr {min($b1 - 0.03, $y1)}]
    if {$v1 - $v0 < 0.2599} {
        error "via1 of $net at x = $x is under 0.26 um and would get no cut"
    }
    rect m1 [expr {$x - 0.13}] [expr {$v0 - 0.05}] [expr {$x + 0.13}] [expr {$v1 + 0.05}]
    rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] $v1
    hit $row $name $net [expr {$x - 0.13}] [expr {$x + 0.13}]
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
        load bias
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
        top [expr {$y + $top}] bottom [expr {$y + $bottom}]
}

# gate contact of a finger down or up to its rail
proc gate {row name net x pad} {
    set y [centre $row $name]
    set reach [expr {$y > $pad ? $y + 0.18 : $y - 0.18}]
    rect m1 [expr {$x - 0.13}] [expr {$pad - 0.115}] [expr {$x + 0.13}] [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $reach
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    hit $row $name $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# a dummy finger's gate to the strip beside it
proc tie {strip finger pad y} {
    set inner [expr {$pad > $y ? $pad + 0.115 : $pad - 0.115}]
    rect m1 [expr {$strip - 0.115}] $y [expr {$strip + 0.115}] $inner
    rect m1 $strip [expr {$pad - 0.115}] $finger [expr {$pad + 0.115}]
}

# substrate tap along x from x0 to x1
proc tap_row {y x0 x1} {
    rect psd [expr {$x0 - 0.02}] [expr {$y - 0.205}] [expr {$x1 + 0.02}] [expr {$y + 0.205}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect psc [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y - 0.115}] [expr {$x1 - 0.05}] [expr {$y + 0.115}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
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

# tracks of a channel, one net each, from y downwards
proc tracks {row y list} {
    foreach net $list {
        slot $row $net [expr {$y - 0.16}] [expr {$y + 0.16}]
        set y [expr {$y - 0.5}]
    }
}

# m1 from ytop down to the net's track
proc drop {row net x ytop} {
    set y [centre $row $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ytop
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    hit $row $net $net [expr {$x - 0.13}] [expr {$x + 0.13}]
}

# a small device whose slot starts at x, every terminal dropped to the
# channel below, the gate beside the device; returns where the next slot starts
proc small {row name x y} {
    global devices
    lassign $devices($name) model w l drain g source
    set pitch [expr {$l + 0.29}]
    set xc [expr {$x + 0.55 + $pitch / 2.0}]
    set dev [mos $model $w $l 1 top $xc $y]
    lassign [dict get $dev strips] xs xd
    drop $row $source $xs [dict get $dev y0]
    drop $row $drain $xd [dict get $dev y0]
    set pad [dict get $dev top]
    set xg [expr {$xs - 0.42}]
    rect m1 [expr {$xg - 0.13}] [expr {$pad - 0.115}] $xc [expr {$pad + 0.115}]
    drop $row $g $xg [expr {$pad + 0.115}]
    expr {$x + $l + 1.13}
}

# a poly resistor lying along x, centred on x y, its ends dropped to the channel
proc resistor {row gen w l x y left right} {
    set name [magic::gencell_makecell sky130::$gen w $w l $l wmax $w guard 0]
    load $name
    box values -100000 -100000 100000 100000
    select area metal1
    set end [expr {[lindex [select bbox] 3] * 0.005 - 1.05}]
    select clear
    load bias
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name 90 child 0 0
    drop $row $left [expr {$x - $end}] $y
    drop $row $right [expr {$x + $end}] $y
}

# m3 columns, one a net, each from its highest via to its lowest
proc column {net x row name} {
    global columns
    set y [centre $row $name]
    via2 $x $y
    hit $row $name $net [expr {$x - 0.185}] [expr {$x + 0.185}]
    lappend columns($net,$x) $y
}

cellname create bias
load bias

# ---- floorplan ----
# Four 22 um MIM capacitors in a square at the top, then the PMOS mirror, the
# PMOS cascodes, the NMOS mirror, the NMOS cascodes, the small devices and the
# resistors. Every net that joins two rows has one m3 column in the middle.
set column_x {vss -5.6 vb_det -4.9 np3 -4.2 pc0 -3.5 pbp -2.8 nbn -2.1 iref -1.4 vb_cg -0.7
    vb_sink 0.7 pcg 1.4 nc0 2.1 nc2 2.8 np2 3.5 vb_cas 4.9 vss_right 6.3 vdd 7.0}
proc cx {net} {
    global column_x
    dict get $column_x $net
}
set bus_top -1.5
set bottom_edge -53.0

# ---- capacitors ----
# The left pair is mirrored, so that every bottom plate contact faces out and
# the top plates of the upper pair can come down the gap between them in m4.
set cap_half 11.93
set cap_x [expr {2.5 + $cap_half}]
set unit_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
load bias
# lower pair vb_det and vb_cas, upper pair vb_cg and vb_sink
foreach y {11.2 35.6} {
    box values [um -$cap_x] [um $y] [um -$cap_x] [um $y]
    getcell $unit_cap h child 0 0
    box values [um $cap_x] [um $y] [um $cap_x] [um $y]
    getcell $unit_cap child 0 0
}

# bottom plates joined at the outer edges, and to vss by the outer columns
foreach s {-1 1} {
    rect m3 [expr {$s * 25.0}] 22.0 [expr {$s * 26.36}] 25.0
}
foreach net {vss vss_right} {
    set x [cx $net]
    lappend columns(vss,$x) 1.0
}

# top plates: the lower pair straight down, the upper pair down the gap
foreach net {vb_det vb_cas} {
    set x [cx $net]
    rect m4 [expr {$x - 0.4}] $bus_top [expr {$x + 0.4}] 2.0
    via3 $x $bus_top
    lappend columns($net,$x) $bus_top
}
foreach s {-1 1} net {vb_cg vb_sink} {
    set x [cx $net]
    rect m4 [expr {$s * 3.5}] 25.6 [expr {$s * 0.3}] 26.4
    rect m4 [expr {$x - 0.4}] $bus_top [expr {$x + 0.4}] 26.4
    via3 $x $bus_top
    lappend columns($net,$x) $bus_top
}

# ---- PMOS mirror ----
# One 20-finger device, every source on vdd and every gate on pbp. Eight
# two-finger groups, master Mp0 near the middle and Mp1, Mp2 interleaved; the
# single fingers of Mp3 and Mp1 at the ends, each with a dummy outside tied
# to its drain.
set p1_top -3.3
slot p1 pbp -2.66 -2.34
foreach {name k} {vdd 0 pc0 1 vb_cg 2 np2 3 np3 4} {
    set y [expr {$p1_top - 0.15 - 1.55 * $k}]
    slot p1 $name [expr {$y - 1.2}] $y
}
set mirror [mos sky130_fd_pr__pfet_01v8_lvt 8 1 20 top 0 $p1_top top]
set y0 [dict get $mirror y0]
set y1 [dict get $mirror y1]
set strips [dict get $mirror strips]
set fingers [dict get $mirror fingers]
set nets {np3 np3 vdd}
foreach drain {vb_cg np2 vb_cg pc0 np2 vb_cg np2 vb_cg} {
    lappend nets $drain vdd
}
lappend nets vb_cg vb_cg
foreach x $strips net $nets {
    strip p1 $net $net $x $y0 $y1
}
foreach x [lrange $fingers 1 end-1] {
    gate p1 pbp pbp $x [dict get $mirror top]
}
tie [lindex $strips 0] [lindex $fingers 0] [dict get $mirror top] $y1
tie [lindex $strips end] [lindex $fingers end] [dict get $mirror top] $y1

# ---- PMOS cascodes ----
set p2_top -12.2
foreach {name k} {np2 0 vb_sink 1 pc0 2 pbp 3 np3 4 vb_det 5} {
    set y [expr {$p2_top - 0.15 - 1.3 * $k}]
    slot p2 $name [expr {$y - 1.0}] $y
}
slot p2 pcg -21.16 -20.84
foreach {x nf nets} {-4.0 6 {np2 vb_sink np2 vb_sink np2 vb_sink np2} 2.0 2 {pc0 pbp pc0} 5.5 1 {np3 vb_det}} {
    set dev [mos sky130_fd_pr__pfet_01v8_lvt 8 0.5 $nf bottom $x $p2_top top]
    foreach xs [dict get $dev strips] net $nets {
        strip p2 $net $net $xs [dict get $dev y0] [dict get $dev y1]
    }
    foreach xf [dict get $dev fingers] {
        gate p2 pcg pcg $xf [dict get $dev bottom]
    }
}

# n-well and its taps, at both ends of the two rows
foreach s {-1 1} {
    set x [expr {$s * 13.6}]
    tap n $x [expr {$p2_top - 8.0}] $p1_top
    strip p1 vdd vdd $x [expr {$p2_top - 8.0}] $p1_top
}
rect nwell -14.2 -20.6 14.2 -2.7

# ---- NMOS mirror ----
# Mn0, Mn1 and Mn2 in four 4 um fingers each, pairs ABCCBA with the master
# Mn0 in the middle, a dummy at each end, one gate line nbn.
set n1_top -22.8
slot n1 nbn -21.96 -21.64
foreach {name k} {vss 0 pcg 1 nc0 2 nc2 3} {
    set y [expr {$n1_top - 0.1 - 1.0 * $k}]
    slot n1 $name [expr {$y - 0.7}] $y
}
set mirror [mos sky130_fd_pr__nfet_01v8 4 2 14 top 0 $n1_top top]
set y0 [dict get $mirror y0]
set y1 [dict get $mirror y1]
set strips [dict get $mirror strips]
set fingers [dict get $mirror fingers]
foreach x $strips net {vss vss pcg vss nc2 vss nc0 vss nc0 vss nc2 vss pcg vss vss} {
    strip n1 $net $net $x $y0 $y1
}
foreach x [lrange $fingers 1 end-1] {
    gate n1 nbn nbn $x [dict get $mirror top]
}
tie [lindex $strips 0] [lindex $fingers 0] [dict get $mirror top] $y1
tie [lindex $strips end] [lindex $fingers end] [dict get $mirror top] $y1

# ---- NMOS cascodes ----
set n2_top -27.8
foreach {name k} {nc0 0 nbn 1 nc2 2 vb_cas 3} {
    set y [expr {$n2_top - 0.15 - 1.55 * $k}]
    slot n2 $name [expr {$y - 1.2}] $y
}
slot n2 iref -36.96 -36.64
foreach {x nets} {-3.0 {nc0 nbn nc0} 3.0 {nc2 vb_cas nc2}} {
    set dev [mos sky130_fd_pr__nfet_01v8 8 1 2 bottom $x $n2_top top]
    foreach xs [dict get $dev strips] net $nets {
        strip n2 $net $net $xs [dict get $dev y0] [dict get $dev y1]
    }
    foreach xf [dict get $dev fingers] {
        gate n2 iref iref $xf [dict get $dev bottom]
    }
}

# substrate taps at both ends of the NMOS rows and between them, since the
# middle of the mirror is otherwise 16 um from the nearest
foreach s {-1 1} {
    set x [expr {$s * 16.8}]
    tap p $x [expr {$n2_top - 8.0}] $n1_top
    strip n1 vss vss $x [expr {$n2_top - 8.0}] $n1_top
}
tap_row [expr {($n1_top - 4.0 + $n2_top) / 2.0}] -16.9 16.9

# ---- small devices, CG replica resistor and cascode resistor ----
set s_base -41.0
tracks s -41.7 {vb_cg ncgr vb_sink nskr vb_det vss vdd vb_cas}
set x -13.0
tap p [expr {$x + 0.45}] $s_base [expr {$s_base + 0.8}]
drop s vss [expr {$x + 0.45}] [expr {$s_base + 0.5}]
set x [expr {$x + 1.1}]
foreach name {XMcgr XMskc XMskr XMdet} {
    set x [small s $name $x $s_base]
}
resistor s sky130_fd_pr__res_high_po_0p69 1.0 12.8 4.0 [expr {$s_base + 0.5}] ncgr vss
resistor s sky130_fd_pr__res_high_po_0p69 1.0 2 17.5 [expr {$s_base + 0.5}] vdd vb_cas

# ---- reference and PMOS gate resistors ----
set r_y -47.0
tracks r -48.3 {iref nbn pbp pcg}
resistor r sky130_fd_pr__res_high_po_0p35 0.35 15.5 -5.5 $r_y iref nbn
resistor r sky130_fd_pr__res_high_po_0p35 0.35 10.2 13.5 $r_y pbp pcg

# ---- columns ----
foreach {net stops} {
    vss {{n1 vss} {s vss}}
    vss_right {{n1 vss}}
    vdd {{p1 vdd} {s vdd}}
    iref {{n2 iref} {r iref}}
    nbn {{n1 nbn} {n2 nbn} {r nbn}}
    nc0 {{n1 nc0} {n2 nc0}}
    nc2 {{n1 nc2} {n2 nc2}}
    pcg {{p2 pcg} {n1 pcg} {r pcg}}
    pbp {{p1 pbp} {p2 pbp} {r pbp}}
    pc0 {{p1 pc0} {p2 pc0}}
    np2 {{p1 np2} {p2 np2}}
    np3 {{p1 np3} {p2 np3}}
    vb_cg {{p1 vb_cg} {s vb_cg}}
    vb_sink {{p2 vb_sink} {s vb_sink}}
    vb_det {{p2 vb_det} {s vb_det}}
    vb_cas {{n2 vb_cas} {s vb_cas}}
} {
    foreach stop $stops {
        column [expr {$net eq "vss_right" ? "vss" : $net}] [cx $net] {*}$stop
    }
}

# ports at the bottom edge
foreach net {vss iref vb_cg vb_sink vb_det vb_cas vdd} {
    set x [cx $net]
    lappend columns($net,$x) $bottom_edge
    pin $net m3 [expr {$x - 0.17}] $bottom_edge [expr {$x + 0.17}] [expr {$bottom_edge + 0.6}]
}

foreach key [array names columns] {
    lassign [split $key ,] net x
    set ys $columns($key)
    rect m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

foreach key [array names bands] {
    lassign $key row name net
    lassign $slots($row.$name) y0 y1
    lassign $bands($key) x0 x1
    rect m2 $x0 $y0 $x1 $y1
}

gds write bias.gds
quit -noprompt
