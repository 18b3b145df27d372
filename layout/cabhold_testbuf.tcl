# cabhold_testbuf layout

source [file join [file dirname [info script]] draw.tcl]

# Floorplan in um
# Metal3 tracks run in a low channel above the NMOS row and a high channel
# below the PMOS row. Each net takes one track in a channel, and Metal4
# links join a net's two tracks across the band of resistors and the cap.
# o1 sits between static tracks and its link runs far from mg's, because
# coupling from mg to o1 across M4 costs phase margin.
set ::width 45.2
set ::vss_top 0.75
set ::nmos_y 1.3
set ::pair_y 2.5
set ::inp_y 1.75
set ::inn_y 1.15
set ::logic_y 1.9
set ::pmos_y 37.6
set ::vdd_rail {43.3 44.1}
set ::well_bottom 36.9
set ::track(low) {tail 4.0 mg 4.6 out 5.2 en_b 5.8 o1 6.4 nbias 7.0 VSS 7.6}
set ::track(high) {mg 33.8 rtop 34.4 o1 35.0 out 35.6 en_b 36.2 buf_en 36.8}
array set ::taps {}

# Queue a rectangular via, painted by paint_cuts
proc via_rect {layer x y w h} {
    lappend ::cuts [list $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
}

proc track_y {channel net} {
    if {![dict exists $::track($channel) $net]} { error "no $channel track for $net" }
    return [dict get $::track($channel) $net]
}

proc tap {channel net x} {
    lappend ::taps($channel,$net) $x
}

proc draw_tracks {} {
    foreach key [array names ::taps] {
        lassign [split $key ,] channel net
        set xs [lsort -real $::taps($key)]
        set y [track_y $channel $net]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
}

# Metal2 from a Via1 at (x, y) to the net's track
# Its ends reach 0.16 um past both vias, so that the shortest stub still
# has Metal2's minimum area.
proc stub {net x y channel} {
    set yt [track_y $channel $net]
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $yt) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $yt) + 0.16}]
    via_rect via2 $x $yt 0.26 0.3
    tap $channel $net $x
}

# Metal4 between the low and high tracks of a net
proc link {net x} {
    set y1 [track_y low $net]
    set y2 [track_y high $net]
    rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    via_rect via3 $x $y1 0.3 0.3
    via_rect via3 $x $y2 0.3 0.3
    tap low $net $x
    tap high $net $x
}

# Via1 on a source or drain strip. A short strip takes a pad laid across it.
proc strip_via {x y w} {
    if {$w < 0.5} {
        via_rect via1 $x $y 0.29 0.21
    } else {
        via_rect via1 $x $y 0.26 0.29
    }
}

# Kit transistor placed by the centre of its active area and the active's
# lower edge. The generator's box reaches 0.18 um below the active of an
# NMOS (poly end) and 0.31 um below a PMOS (well), or 0.37 um where the gate
# contacts sit at the bottom.
proc fet {name type xc ybot params} {
    box values 0 0 0 0
    eval magic::gencell sg13g2::$type $name $params viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {[dict get $params botc]} {
        set below 0.37
    } elseif {$type eq "sg13_lv_pmos"} {
        set below 0.31
    } else {
        set below 0.18
    }
    shift [expr {$xc - ($x1 + $x2) / 2.0}] [expr {$ybot - $below - $y1}]
    select clear
}

proc strip_x {xc nf l i} { return [expr {$xc + ($i - $nf / 2.0) * ($l + 0.38)}] }
proc gate_x {xc nf l i} { return [expr {$xc + ($i - ($nf - 1) / 2.0) * ($l + 0.38)}] }

# Gate contact row: above the active for top contacts, below for bottom ones
proc gate_y {ybot w side} {
    if {$side eq "top"} { return [expr {$ybot + $w + 0.22}] }
    return [expr {$ybot - 0.22}]
}

# Source strip run straight into its rail
proc to_rail {x ybot w rail} {
    if {$rail eq "VSS"} {
        rect metal1 [expr {$x - 0.13}] [expr {$::vss_top / 2.0}] [expr {$x + 0.13}] [expr {$ybot + 0.2}]
    } else {
        set y [expr {([lindex $::vdd_rail 0] + [lindex $::vdd_rail 1]) / 2.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$ybot + $w - 0.2}] [expr {$x + 0.13}] $y
    }
}

# Single-finger switch or inverter device. The gate contact takes a tab over
# the source side, where a Via1 leaves room for the drain's own stub.
proc small_fet {name type xg ybot w nets side channel} {
    lassign $nets drain gate source
    fet $name $type $xg $ybot [list w $w l 0.13 nf 1 \
        topc [expr {$side eq "top"}] botc [expr {$side ne "top"}]]
    set xd [expr {$xg - 0.255}]
    set xs [expr {$xg + 0.255}]
    set yg [gate_y $ybot $w $side]
    set xv [expr {$xg + 0.45}]
    rect metal1 [expr {$xg - 0.13}] [expr {$yg - 0.08}] [expr {$xv + 0.13}] [expr {$yg + 0.08}]
    set step [expr {$side eq "top" ? 0.1 : -0.1}]
    if {$drain ne ""} {
        set yd [expr {$side eq "top" ? $ybot + $w - 0.25 : $ybot + 0.25}]
        if {$w < 0.5} {
            # A short strip alone is under Metal1's minimum area
            set yd [expr {$ybot + $w / 2.0}]
            set reach [expr {$side eq "top" ? -0.25 : $w + 0.25}]
            rect metal1 [expr {$xd - 0.13}] [expr {min($yd, $ybot + $reach)}] [expr {$xd + 0.13}] [expr {max($yd, $ybot + $reach)}]
        }
        strip_via $xd $yd $w
        stub $drain $xd $yd $channel
    }
    to_rail $xs $ybot $w $source
    if {$gate ne ""} {
        via_rect via1 $xv [expr {$yg + $step}] 0.26 0.29
        stub $gate $xv [expr {$yg + $step}] $channel
    }
}

# Rails, substrate tie along VSS and well tie along VDD
proc rails {} {
    lassign $::vdd_rail low high
    rect metal1 0 0 $::width $::vss_top
    rect psd 0.3 0.175 [expr {$::width - 0.3}] 0.575
    via_rect psc [expr {$::width / 2.0}] 0.375 [expr {$::width - 0.8}] 0.16
    rect nwell 0 $::well_bottom $::width [expr {$high + 0.3}]
    rect metal1 0 $low $::width $high
    set mid [expr {($low + $high) / 2.0}]
    rect nsd 0.5 [expr {$mid - 0.2}] [expr {$::width - 0.5}] [expr {$mid + 0.2}]
    via_rect nsc [expr {$::width / 2.0}] $mid [expr {$::width - 1.2}] 0.16
}

# Enable inverter, reference switch and bias pull-down
proc enable_logic {} {
    small_fet MINVN sg13_lv_nmos 1.0 $::logic_y 0.3 {en_b "" VSS} top low
    small_fet MPD1 sg13_lv_nmos 3.0 $::logic_y 0.3 {nbias en_b VSS} top low
    small_fet MINVP sg13_lv_pmos 1.0 $::pmos_y 0.6 {en_b buf_en VDD} bottom high
    small_fet MSW sg13_lv_pmos 2.6 $::pmos_y 2 {rtop en_b VDD} bottom high

    # Bring buf_en down to the inverter's NMOS gate
    set xb 1.7
    set yb [expr {[gate_y $::logic_y 0.3 top] + 0.1}]
    rect metal1 1.0 [expr {$yb - 0.18}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    via_stack $xb $yb 1 4
    set yt [track_y high buf_en]
    rect metal4 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] [expr {$yt + 0.15}]
    via_rect via3 $xb $yt 0.3 0.3
    tap high buf_en $xb

    link en_b 0.6
    link mg 4.6

    # Lift VSS to the low channel for the resistor dummies
    set xv 3.3
    via_stack $xv 0.375 1 4
    set yv [track_y low VSS]
    rect metal4 [expr {$xv - 0.15}] 0.375 [expr {$xv + 0.15}] [expr {$yv + 0.15}]
    via_rect via3 $xv $yv 0.3 0.3
    tap low VSS $xv
}

# Strap the end strips 0 and 1, and 5 and 6, of a six-finger row over its top
# edge, so each dummy's outer diffusion joins the inner strip beside it
proc join_dummies {strips bottom top} {
    upvar 1 $strips d
    foreach {a b} {0 1 5 6} {
        rect metal1 [expr {$d($a) - 0.13}] $bottom [expr {$d($a) + 0.13}] [expr {$top + 0.2}]
        rect metal1 [expr {$d($b) - 0.13}] $bottom [expr {$d($b) + 0.13}] [expr {$top + 0.2}]
        rect metal1 [expr {$d($a) - 0.13}] $top [expr {$d($b) + 0.13}] [expr {$top + 0.2}]
    }
}

# Input pair, BAAB with a dummy at each end: M2 M1 M1 M2 between dummies.
# The gates are contacted below the row, where inp leaves on Metal3 and inn
# on Metal2 to the left edge. Each dummy shares M2's drain, so its gate and
# outer diffusion join mg too and LVS drops it as shorted.
proc input_pair {xc} {
    set y $::pair_y
    set w 2
    set l 0.13
    set nf 6
    fet MPAIR sg13_lv_nmos $xc $y [list w $w l $l nf $nf topc 0 botc 1]
    set yg [gate_y $y $w bottom]
    foreach i {0 1 2 3 4 5 6} { set d($i) [strip_x $xc $nf $l $i] }
    foreach i {0 1 2 3 4 5} { set g($i) [gate_x $xc $nf $l $i] }

    # Take drains and sources up to the low channel
    set ys [expr {$y + $w - 0.25}]
    foreach i {1 2 3 4 5} net {mg tail o1 tail mg} {
        strip_via $d($i) $ys $w
        stub $net $d($i) $ys low
    }

    # Join each dummy's outer diffusion to mg above the row
    join_dummies d [expr {$y + $w - 0.3}] [expr {$y + $w + 0.12}]

    # Tie the dummy gates to their outer diffusions
    foreach i {0 5} j {0 6} {
        rect metal1 [expr {min($d($j), $g($i)) - 0.13}] [expr {$yg - 0.08}] [expr {max($d($j), $g($i)) + 0.13}] [expr {$yg + 0.08}]
        rect metal1 [expr {$d($j) - 0.13}] [expr {$yg - 0.08}] [expr {$d($j) + 0.13}] [expr {$y + 0.3}]
    }

    # Lead inp from the inner gates
    set y_inp $::inp_y
    set y_inn $::inn_y
    set yv [expr {$yg - 0.1}]
    rect metal1 [expr {$g(2) - 0.13}] [expr {$yg - 0.08}] [expr {$g(3) + 0.13}] [expr {$yg + 0.08}]
    via_rect via1 $xc $yv 0.26 0.29
    rect metal2 [expr {$xc - 0.13}] [expr {$y_inp - 0.15}] [expr {$xc + 0.13}] $yv
    via_rect via2 $xc $y_inp 0.26 0.3
    rect metal3 0 [expr {$y_inp - 0.15}] [expr {$xc + 0.15}] [expr {$y_inp + 0.15}]

    # Lead inn from the outer gates
    foreach i {1 4} {
        rect metal1 [expr {$g($i) - 0.13}] [expr {$yv - 0.25}] [expr {$g($i) + 0.13}] $yg
        via_rect via1 $g($i) $yv 0.26 0.29
        rect metal2 [expr {$g($i) - 0.13}] [expr {$y_inn - 0.13}] [expr {$g($i) + 0.13}] $yv
    }
    rect metal2 0 [expr {$y_inn - 0.13}] [expr {$g(4) + 0.13}] [expr {$y_inn + 0.13}]
}

# Bias row: M5, M8 and M7 share one 2 um by 1 um finger, in one diffusion
# with a dummy at each end. The left dummy shares M5's drain, so all its
# terminals sit on tail; the right one sits on VSS.
proc bias_row {xc} {
    set y $::nmos_y
    set w 2
    set l 1
    set nf 25
    fet MBIAS sg13_lv_nmos $xc $y [list w $w l $l nf $nf topc 1 botc 0]
    set yg [gate_y $y $w top]
    for {set i 0} {$i <= $nf} {incr i} { set d($i) [strip_x $xc $nf $l $i] }
    for {set i 0} {$i < $nf} {incr i} { set g($i) [gate_x $xc $nf $l $i] }

    # Take drains up and sources down
    set yd [expr {$y + $w - 0.25}]
    for {set i 1} {$i < $nf} {incr i} {
        if {$i % 2} {
            set net [expr {$i == 1 ? "tail" : ($i == 3 ? "nbias" : "out")}]
            strip_via $d($i) $yd $w
            stub $net $d($i) $yd low
        } else {
            to_rail $d($i) $y $w VSS
        }
    }
    to_rail $d($nf) $y $w VSS

    # Join the gates of M5, M8 and M7 on nbias
    set last [expr {$nf - 2}]
    rect metal1 [expr {$g(1) - 0.48}] [expr {$yg - 0.08}] [expr {$g($last) + 0.48}] [expr {$yg + 0.08}]
    via_rect via1 $d(2) [expr {$yg + 0.1}] 0.26 0.29
    stub nbias $d(2) [expr {$yg + 0.1}] low

    # Bridge each dummy gate to its outer diffusion and join the left
    # dummy's diffusions below the row
    set ylow [expr {$::vss_top + 0.3}]
    rect metal1 [expr {$d(0) - 0.13}] $ylow [expr {$d(0) + 0.13}] [expr {$y + 0.2}]
    rect metal1 [expr {$d(1) - 0.13}] $ylow [expr {$d(1) + 0.13}] [expr {$y + 0.2}]
    rect metal1 [expr {$d(0) - 0.13}] $ylow [expr {$d(1) + 0.13}] [expr {$ylow + 0.16}]
    rect metal1 [expr {$d(0) - 0.13}] [expr {$y + $w - 0.3}] [expr {$g(0) - 0.14}] [expr {$yg + 0.08}]
    set right [expr {$nf - 1}]
    rect metal1 [expr {$g($right) + 0.14}] [expr {$y + $w - 0.3}] [expr {$d($nf) + 0.13}] [expr {$yg + 0.08}]
}

# Mirror load, BAAB with dummies: M3 M4 M4 M3. Every gate is mg, and each
# dummy's outer diffusion joins mg as well.
proc mirror {xc} {
    set y $::pmos_y
    set w 1
    set l 1
    set nf 6
    fet MMIRROR sg13_lv_pmos $xc $y [list w $w l $l nf $nf topc 0 botc 1]
    set yg [gate_y $y $w bottom]
    foreach i {0 1 2 3 4 5 6} { set d($i) [strip_x $xc $nf $l $i] }
    foreach i {0 1 2 3 4 5} { set g($i) [gate_x $xc $nf $l $i] }

    set yd [expr {$y + 0.25}]
    foreach i {1 3 5} net {mg o1 mg} {
        strip_via $d($i) $yd $w
        stub $net $d($i) $yd high
    }
    foreach i {2 4} { to_rail $d($i) $y $w VDD }

    # Join the gates and tie the dummies to mg
    rect metal1 [expr {$g(1) - 0.48}] [expr {$yg - 0.08}] [expr {$g(4) + 0.48}] [expr {$yg + 0.08}]
    via_rect via1 $d(2) [expr {$yg - 0.1}] 0.26 0.29
    stub mg $d(2) [expr {$yg - 0.1}] high
    foreach i {0 5} j {0 6} {
        rect metal1 [expr {min($d($j) - 0.13, $g($i) - 0.48)}] [expr {$yg - 0.08}] [expr {max($d($j) + 0.13, $g($i) + 0.48)}] [expr {$yg + 0.08}]
        rect metal1 [expr {$d($j) - 0.13}] [expr {$yg - 0.08}] [expr {$d($j) + 0.13}] [expr {$y + 0.3}]
    }
    # Join each dummy's outer diffusion to mg above the row
    join_dummies d [expr {$y + 0.3}] [expr {$y + $w + 0.25}]
}

# Output device, eight fingers of 5 um; its gate leaves at the left end
proc output_stage {xc} {
    set y $::pmos_y
    set w 5
    set l 0.2
    set nf 8
    fet M6 sg13_lv_pmos $xc $y [list w $w l $l nf $nf topc 0 botc 1]
    set yg [gate_y $y $w bottom]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [strip_x $xc $nf $l $i]
        if {$i % 2} {
            strip_via $x [expr {$y + 0.25}] $w
            stub out $x [expr {$y + 0.25}] high
        } else {
            to_rail $x $y $w VDD
        }
    }
    set xv [expr {[gate_x $xc $nf $l 0] - 0.85}]
    rect metal1 [expr {$xv - 0.13}] [expr {$yg - 0.08}] [expr {[gate_x $xc $nf $l 7] + 0.13}] [expr {$yg + 0.08}]
    via_rect via1 $xv [expr {$yg - 0.1}] 0.26 0.29
    stub o1 $xv [expr {$yg - 0.1}] high
}

# Kit rppd strips drawn straight by the generator, side by side at its own
# pitch of 0.98 um. Returns the strip x list and the y of the two heads.
proc strips {name xc yc l count} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $count bar 0 guard 0 vias 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift [expr {$xc - ($x1 + $x2) / 2.0}] [expr {$yc - ($y1 + $y2) / 2.0}]
    select clear
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$xc + ($i - ($count - 1) / 2.0) * 0.98}]
    }
    set head [expr {$l / 2.0 + 0.28}]
    extblock [expr {[lindex $xs 0] - 0.55}] [expr {$yc - $head - 0.45}] \
        [expr {[lindex $xs end] + 0.55}] [expr {$yc + $head + 0.45}]
    return [list $xs [expr {$yc - $head}] [expr {$yc + $head}]]
}

# Magic leaves EXTBlock (111/0) off its rppd, so it is written from the
# cell's mask hints instead, which the GDS output adds to that layer. The
# hints are read in internal units.
set ::extblock {}

proc extblock {x1 y1 x2 y2} {
    set saved [units]
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    units internal
    lappend ::extblock {*}[box values]
    property MASKHINTS_EXTBLOCK $::extblock
    units {*}$saved
}

# Join two strip heads on Metal1
proc head_link {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.15}]
}

# Reference resistor: seven 24 um strips in series between two dummies
proc reference {xc yc} {
    lassign [strips RREF $xc $yc 24 9] xs bottom top
    set x [lindex $xs 1]
    via_rect via1 $x [expr {$top + 0.05}] 0.26 0.29
    stub rtop $x [expr {$top + 0.05}] high
    for {set i 1} {$i < 7} {incr i} {
        set y [expr {$i % 2 ? $bottom : $top}]
        head_link [lindex $xs $i] [lindex $xs [expr {$i + 1}]] $y
    }
    set x [lindex $xs 7]
    via_rect via1 $x [expr {$bottom - 0.05}] 0.26 0.29
    stub nbias $x [expr {$bottom - 0.05}] low

    # Tie the dummies to VSS at both ends
    foreach i {0 8} side {-1 1} {
        set x [lindex $xs $i]
        set xo [expr {$x + $side * 0.62}]
        head_link $x $xo $bottom
        head_link $x $xo $top
        rect metal1 [expr {$xo - 0.13}] $bottom [expr {$xo + 0.13}] $top
        via_rect via1 $x [expr {$bottom - 0.05}] 0.26 0.29
        stub VSS $x [expr {$bottom - 0.05}] low
    }
}

# Zero resistor: two 19 um strips joined at the bottom. Returns the x and y
# of the nz head.
proc zero_resistor {xc yc} {
    lassign [strips RZ $xc $yc 19 2] xs bottom top
    head_link [lindex $xs 0] [lindex $xs 1] $bottom
    set x [lindex $xs 0]
    via_rect via1 $x [expr {$top + 0.05}] 0.26 0.29
    stub o1 $x [expr {$top + 0.05}] high
    return [list [lindex $xs 1] $top]
}

# Miller cap. Its top plate (nz) leaves on a TopMetal1 tab to a Metal5
# island over the zero resistor's head, its bottom plate (out) takes a Via4
# in the plate's right margin from the out link.
proc miller {xc yc nz_x nz_y x_out} {
    mim_at CC $xc $yc 18.3
    via_stack $nz_x $nz_y 1 4
    pad metal4 $nz_x $nz_y 0.45
    pad metal5 $nz_x $nz_y 1.0
    cut via4 $nz_x $nz_y 0.3
    cut via5 $nz_x $nz_y 0.62
    set plate_left [expr {$xc - 18.3 / 2.0 + 1.0}]
    rect metal6 [expr {$nz_x - 0.82}] [expr {$nz_y - 0.82}] $plate_left [expr {$nz_y + 0.82}]
    link out $x_out
    cut via4 $x_out $yc 0.3
}

proc pins {} {
    set index 1
    foreach {name layer x y} [list \
        inp metal3 0.2 $::inp_y \
        inn metal2 0.2 $::inn_y \
        out metal3 [expr {$::width - 0.2}] [track_y low out] \
        buf_en metal3 0.2 [track_y high buf_en] \
        VDD metal1 0.3 [expr {([lindex $::vdd_rail 0] + [lindex $::vdd_rail 1]) / 2.0}] \
        VSS metal1 0.3 [expr {$::vss_top / 2.0}]] {
        pin $name $layer $x $y $index
        incr index
    }
    tap low out [expr {$::width - 0.2}]
    tap high buf_en 0.2
}

# Damping cap from a node's low track to the VSS track, right of the Miller cap
# The top plate leaves through a TopMetal1 tab onto a Metal5 island below the
# plate, the bottom plate through a Via4 in its margin.
proc damping_cap {name net x yc size} {
    set half [expr {$size / 2.0 + 0.6}]
    mim_at $name $x $yc $size
    set island [expr {$yc - $half - 1.6}]
    rect metal6 [expr {$x - 0.82}] [expr {$island - 0.7}] [expr {$x + 0.82}] [expr {$yc - $size / 2.0 + 1.0}]
    rect metal5 [expr {$x - 0.5}] [expr {$island - 0.5}] [expr {$x + 0.5}] [expr {$island + 0.5}]
    pad via5 $x $island 0.62
    pad via4 $x $island 0.3
    set y [track_y low $net]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$island + 0.15}]
    via_rect via3 $x $y 0.3 0.3
    tap low $net $x

    set xb [expr {$x + $half - 0.35}]
    set yb [expr {$yc - $half + 0.25}]
    pad via4 $xb $yb 0.3
    set y [track_y low VSS]
    rect metal4 [expr {$xb - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    via_rect via3 $xb $y 0.3 0.3
    tap low VSS $xb
}

write_block cabhold_testbuf {
    load cabhold_testbuf
    box values 0 0 0 0

    rails
    enable_logic
    input_pair 5.6
    bias_row 25.1
    small_fet MPD2 sg13_lv_nmos 43.6 $::nmos_y 1 {out en_b VSS} top low
    mirror 9.6
    small_fet MPU1 sg13_lv_pmos 15.6 $::pmos_y 0.3 {o1 buf_en VDD} bottom high
    small_fet MPU2 sg13_lv_pmos 17.2 $::pmos_y 0.3 {mg buf_en VDD} bottom high
    output_stage 41.9

    # Place the resistors and the Miller cap in the middle band
    reference 8.42 20.8
    lassign [zero_resistor 14.69 19.0] nz_x nz_y
    link o1 16.3
    miller 27.75 20.8 $nz_x $nz_y 37.15
    damping_cap CEN en_b 40.8 14.5 3.5

    pins
    draw_tracks
    paint_cuts
}
