# one cell of a GDS to a small PNG, named by GDS CELL PNG (WIDTH) in the environment

set gds $env(GDS)
set cell $env(CELL)
set png $env(PNG)
file delete -force $png
set width 900
if {[info exists env(WIDTH)]} {
    set width $env(WIDTH)
}

# flat copy in Magic's own text format
gds read $gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
save ${cell}_flat

# Contacts are types of their own in a .mag file, so a contact is listed with
# every layer it joins.
set passes {
    {#3a9a5a99 ndiff ndiffc psubdiff psubdiffcont pdiff pdiffc nsubdiff nsubdiffcont
        nmos nmoslvt pmos pmoslvt}
    {#d0303099 poly polycont nmos nmoslvt pmos pmoslvt ppolyres npolyres xpolycontact}
    {#9060c070 locali viali ndiffc pdiffc psubdiffcont nsubdiffcont polycont xpolycontact}
    {#2060ff70 metal1 viali via1}
    {#e040e060 metal2 via1 via2}
    {#20b0a060 metal3 via2 via3 mimcap mimcapcontact}
    {#8b451380 mimcap mimcapcontact}
    {#ff902050 metal4 via3 via4 mimcapcontact}
    {#e0c00050 metal5 via4}
    {#00000030 ndiffc pdiffc psubdiffcont nsubdiffcont polycont xpolycontact viali via1
        via2 via3 via4 mimcapcontact}
}

# read rectangles and labels
set rects [dict create]
set labels {}
set type ""
set file [open ${cell}_flat.mag]
while {[gets $file line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> type]} {
        continue
    }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
        dict lappend rects $type [list $x0 $y0 $x1 $y1]
    } elseif {[regexp {^[rf]label \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line \
            -> x0 y0 x1 y1 text]} {
        lappend labels [list [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}] $text]
    }
}
close $file

# bounding box of everything drawn
set xmin 1e12
set ymin 1e12
set xmax -1e12
set ymax -1e12
dict for {type list} $rects {
    foreach r $list {
        lassign $r x0 y0 x1 y1
        set xmin [expr {min($xmin, $x0)}]
        set ymin [expr {min($ymin, $y0)}]
        set xmax [expr {max($xmax, $x1)}]
        set ymax [expr {max($ymax, $y1)}]
    }
}
if {$xmax <= $xmin} {
    error "$cell has nothing drawn"
}

set margin 10
set scale [expr {($width - 2*$margin)/double($xmax - $xmin)}]
set height [expr {int(($ymax - $ymin)*$scale) + 2*$margin}]
proc px {x} {
    global xmin scale margin
    format %.1f [expr {($x - $xmin)*$scale + $margin}]
}
proc py {y} {
    global ymax scale margin
    format %.1f [expr {($ymax - $y)*$scale + $margin}]
}

# drawing for ImageMagick
set mvg ${cell}_flat.mvg
set out [open $mvg w]
puts $out "viewbox 0 0 $width $height"
puts $out "fill white"
puts $out "rectangle 0,0 $width,$height"
foreach pass $passes {
    puts $out "fill [lindex $pass 0]"
    foreach type [lrange $pass 1 end] {
        if {![dict exists $rects $type]} {
            continue
        }
        foreach r [dict get $rects $type] {
            lassign $r x0 y0 x1 y1
            puts $out "rectangle [px $x0],[py $y1] [px $x1],[py $y0]"
        }
    }
}
puts $out "fill black"
puts $out "font DejaVu-Sans"
puts $out "font-size 12"
foreach label $labels {
    lassign $label x y text
    puts $out "text [px $x],[py $y] \"$text\""
}
close $out

exec convert mvg:$mvg PNG8:$png
quit -noprompt
