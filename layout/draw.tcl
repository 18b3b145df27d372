# cabhold drawing procedures

# Coordinates are in um. A block script draws in local x, and global x is
# ::origin + ::mirror * x, so one side of a mirrored block is drawn once
# and placed twice.
set ::mirror 1
set ::origin 0.0
set ::cuts {}

proc fmt {v} { return [format %.3f $v] }

proc global_x {x} { return [expr {$::origin + $::mirror * $x}] }

proc rect {layer x1 y1 x2 y2} {
    set a [global_x $x1]
    set b [global_x $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [fmt $a]um [fmt $y1]um [fmt $b]um [fmt $y2]um
    paint $layer
}

# Centred square or rectangle
proc pad {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contact or via cuts, queued and painted by paint_cuts after every metal
proc cut_rect {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer [global_x $x1] $y1 [global_x $x2] $y2]
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    cut_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc paint_cuts {} {
    foreach item $::cuts {
        lassign $item layer x1 y1 x2 y2
        if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
        if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
        box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
        paint $layer
    }
    set ::cuts {}
}

# Via stack from metal level low to high at one point
# Landing pads are 0.3 um at the ends and 0.4 um between, cuts 0.2 um.
proc via_stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set size [expr {($level == $low || $level == $high) ? 0.3 : 0.4}]
        pad metal$level $x $y $size
        if {$level < $high} { cut via$level $x $y 0.2 }
    }
}

proc label_at {name layer x y} {
    set gx [global_x $x]
    box values [fmt [expr {$gx - 0.1}]]um [fmt [expr {$y - 0.1}]]um \
        [fmt [expr {$gx + 0.1}]]um [fmt [expr {$y + 0.1}]]um
    label $name c $layer
}

# Labelled port, numbered in the order of the schematic's pins
proc pin {name layer x y index} {
    label_at $name $layer $x $y
    port make $index
}

# Generate one kit device with its lower edge at y and its inner edge (the
# one nearest the origin) at local x. The instance is flipped on the mirrored
# side so that its fingers mirror too. Returns local centre, width, height.
proc device {name type xl y params} {
    box values 0 0 0 0
    eval magic::gencell sg13g2::$type $name $params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set xc [expr {$xl + $w / 2.0}]
    set gx [expr {[global_x $xc] - $w / 2.0}]
    move to [fmt $gx]um [fmt $y]um
    if {$::mirror < 0} { sideways }
    select clear
    return [list $xc $w $h]
}

# Move the selected cell by dx, dy
proc shift {dx dy} {
    if {abs($dx) > 0.001} {
        move [expr {$dx > 0 ? "e" : "w"}] [fmt [expr {abs($dx)}]]um
    }
    if {abs($dy) > 0.001} {
        move [expr {$dy > 0 ? "n" : "s"}] [fmt [expr {abs($dy)}]]um
    }
}

# Single-finger kit transistor placed by the centre of its channel. The gate
# contact sits on the top or bottom end of the poly.
proc mos_at {kind name w l x y gate} {
    box values 0 0 0 0
    set ends [expr {$gate eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    eval magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 $ends
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set poly [expr {max(0.52, 0.37 + $w / 2.0)}]
    set channel_y [expr {$gate eq "top" ? $y2 - $poly : $y1 + $poly}]
    shift [expr {[global_x $x] - ($x1 + $x2) / 2.0}] [expr {$y - $channel_y}]
    select clear
}

# Kit MIM capacitor placed by its centre
# The generator insets the top contact by 0.2 um, which leaves a unit under
# 1.54 um without a TopVia1 cut (MIM.h), so a small unit's inset is cut to
# what one 0.42 um cut with 0.36 um of MIM around it needs.
proc mim_params {size} {
    set params [list w $size l $size]
    if {$size < 2} {
        lappend params lmin 1.14 wmin 1.14 cap_surround [fmt [expr {($size - 1.14) / 2.0}]]
    }
    return $params
}

proc mim_at {name x y size} {
    box values 0 0 0 0
    eval magic::gencell sg13g2::cap_cmim $name [mim_params $size]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift [expr {[global_x $x] - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}

# Write the cell and stop with an error code on any failure, so that make sees it
proc write_block {cell body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    load $cell
    select top cell
    puts "$cell bbox [box values]"
    gds write $cell
    quit -noprompt
}
