# cabhold_core layout

# Coordinates are in um. The core's axis of symmetry is x = 0, side P lies
# left of it and side N right. Procs that draw one side work in local x,
# measured outward from the axis, and ::mirror maps it to global x.
set ::mirror 1

proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::mirror * $x1}]
    set b [expr {$::mirror * $x2}]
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

proc label_at {name layer x y} {
    set gx [expr {$::mirror * $x}]
    box values [fmt [expr {$gx - 0.1}]]um [fmt [expr {$y - 0.1}]]um \
        [fmt [expr {$gx + 0.1}]]um [fmt [expr {$y + 0.1}]]um
    label $name c $layer
}

# Generate one kit device with its lower edge at y and its inner edge (the
# one nearest the axis) at local x. The instance is flipped on the mirrored
# side so that its fingers mirror too. Returns local centre, width, height.
proc device {name type xl y params} {
    box values 0 0 0 0
    eval magic::gencell sg13g2::$type $name $params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set xc [expr {$xl + $w / 2.0}]
    set gx [expr {$::mirror * $xc - $w / 2.0}]
    move to [fmt $gx]um [fmt $y]um
    if {$::mirror < 0} { sideways }
    select clear
    return [list $xc $w $h]
}

# Channel tracks: each (channel, net) collects the global x of its taps and
# is painted once at the end from the leftmost to the rightmost tap.
array set ::taps {}

proc tap {channel net x} {
    lappend ::taps($channel,$net) [expr {$::mirror * $x}]
}

proc track_y {channel net} {
    regsub {_[pn]$} $net {} base
    if {$channel eq "low" && $base in {gp gn}} { set base g }
    set index [lsearch -exact $::tracks($channel) $base]
    if {$index < 0} { error "no track for $net in channel $channel" }
    if {$channel eq "low"} {
        return [expr {$::low_top - $::pitch * $index}]
    }
    return [expr {$::high_bottom + $::pitch * $index}]
}

proc track_width {net} {
    if {$net in {VDD VSS}} { return 0.6 }
    return 0.3
}

proc draw_tracks {} {
    set saved $::mirror
    set ::mirror 1
    foreach key [array names ::taps] {
        lassign [split $key ,] channel net
        set xs [lsort -real $::taps($key)]
        set y [track_y $channel $net]
        set half [expr {[track_width $net] / 2.0}]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
    }
    set ::mirror $saved
}

# Source or drain finger down to its net's track in the low channel
proc sd_stub {net x ytop} {
    set yv $::sd_via
    rect metal1 [expr {$x - 0.13}] [expr {$yv - 0.145}] [expr {$x + 0.13}] [expr {$ytop + 0.1}]
    pad via1 $x $yv 0.26 0.29
    set yt [track_y low $net]
    rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.15}] [expr {$x + 0.13}] [expr {$yv + 0.145}]
    pad via2 $x $yt 0.26 0.3
    tap low $net $x
}

# Gate contact up to its net's track in the high channel
proc gate_stub {net x ybottom} {
    set yv $::gate_via
    rect metal1 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] [expr {$yv + 0.145}]
    pad via1 $x $yv 0.26 0.29
    set yt [track_y high $net]
    rect metal2 [expr {$x - 0.13}] [expr {$yv - 0.145}] [expr {$x + 0.13}] [expr {$yt + 0.15}]
    pad via2 $x $yt 0.26 0.3
    tap high $net $x
}

# Join a net's low and high tracks on Metal4
proc link {net x {high_net ""}} {
    if {$high_net eq ""} { set high_net $net }
    set y1 [track_y low $net]
    set y2 [track_y high $high_net]
    rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    pad via3 $x $y1 0.3 0.3
    pad via3 $x $y2 0.3 0.3
    tap low $net $x
    tap high $high_net $x
}

# One MOS device in the row with its terminals wired to the channels.
# nets is drain gate source; the drain is the finger nearest the axis.
# w is the width of one finger. Returns the local x of the outer edge.
proc mos {name type xl nets w l nf} {
    lassign $nets drain gate source
    set params [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
    lassign [device $name $type $xl 0 $params] xc width height
    if {$type eq "sg13_lv_pmos"} { set inset 0.38 } else { set inset 0.25 }
    set pitch [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        sd_stub [expr {$i % 2 ? $source : $drain}] $x $inset
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$xc + ($i - ($nf - 1) / 2.0) * $pitch}]
        gate_stub $gate $x [expr {$height - 0.23}]
    }
    return [expr {$xl + $width}]
}

# Substrate tie in the row, wired to VSS
proc ptap {xc} {
    rect metal1 [expr {$xc - 0.13}] 0.2 [expr {$xc + 0.13}] 1.4
    rect psd [expr {$xc - 0.25}] 0.1 [expr {$xc + 0.25}] 1.5
    rect psc [expr {$xc - 0.08}] 0.25 [expr {$xc + 0.08}] 1.35
    sd_stub VSS $xc 0.2
}

# N-well tie in the row, wired to the well's net
proc ntap {xc net} {
    rect metal1 [expr {$xc - 0.13}] 0.2 [expr {$xc + 0.13}] 1.4
    rect nsd [expr {$xc - 0.25}] 0.1 [expr {$xc + 0.25}] 1.5
    rect nsc [expr {$xc - 0.08}] 0.25 [expr {$xc + 0.08}] 1.35
    sd_stub $net $xc 0.2
}

# MIM capacitor centred at (xc, yc) with both plates brought down on Metal4
# to the high channel. The top plate leaves through a TopMetal1 tab at the
# lower edge onto a Metal5 island, the bottom plate through a Via4 in the
# plate's margin.
proc mim {name size xc yc top_net bottom_net {channel_top high} {channel_bottom high} {xt ""} {xb ""}} {
    set params [list w $size l $size]
    if {$size < 2} { lappend params lmin 1.14 wmin 1.14 }
    set half [expr {$size / 2.0 + 0.6}]
    device $name cap_cmim [expr {$xc - $half}] [expr {$yc - $half}] $params
    if {$size < 2} {
        # the generator leaves small units without a TopVia1
        pad mimcc $xc $yc 1.14
    }
    set plate_low [expr {$yc - $half}]
    if {$xt ne ""} {
    } elseif {$size < 2} {
        set xt $xc
    } else {
        set xt [expr {$xc - $size / 2.0 + 1.02}]
    }
    if {$xb eq ""} { set xb [expr {$xc + $half - 0.35}] }

    # top plate tab and island
    set island [expr {$plate_low - 1.6}]
    rect metal6 [expr {$xt - 0.82}] [expr {$island - 0.7}] [expr {$xt + 0.82}] [expr {$yc - $size / 2.0 + 1.0}]
    rect metal5 [expr {$xt - 0.5}] [expr {$island - 0.5}] [expr {$xt + 0.5}] [expr {$island + 0.5}]
    pad via5 $xt $island 0.62
    pad via4 $xt $island 0.3
    drop $top_net $xt [expr {$island + 0.15}] $channel_top

    # bottom plate
    set yb [expr {$plate_low + 0.25}]
    pad via4 $xb $yb 0.3
    drop $bottom_net $xb [expr {$yb + 0.15}] $channel_bottom
}

# Metal4 from a via down to the net's track
proc drop {net x ytop channel} {
    lappend ::drops($::mirror) $x
    set ytrack [track_y $channel $net]
    pad via3 $x $ytrack 0.3 0.3
    tap $channel $net $x
    rect metal4 [expr {$x - 0.15}] [expr {$ytrack - 0.15}] [expr {$x + 0.15}] $ytop
}

# Bootstrap circuit of one side, drawn outward from local x0. Devices that
# share a floating net sit together, and the small caps sit right above
# them, so that the latch and doubler nets stay short. The boost cap CB
# lies in a second band above. Returns the outer local x.
proc bootstrap {s x0} {
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    foreach net {w b p t d1 d2 dm} { set $net ${net}_$s }
    set x_net x_$s
    set g g$s
    set vin vin$s
    set gap 0.6

    # discharge cascode and its lower node
    set x [expr {$x0 + $gap}]
    ptap [expr {$x + 0.25}]
    set x [expr {$x + 0.5 + $gap}]
    # Eight fingers of 2.5 um instead of the schematic's four of 5 um keep
    # the row low, which shortens every gate stub to the high channel.
    set x [mos MK_$s $nmos $x [list $g VDD $x_net] 2.5 0.3 8]
    set x [mos MD_$s $nmos [expr {$x + $gap}] [list $x_net dis VSS] 0.6 1.2 1]
    set x [mos MDF_$s $nmos [expr {$x + $gap}] [list $x_net dbl VSS] 0.5 0.13 1]
    set well_left [expr {$x + 1.0}]
    set x [mos MXU_$s $pmos [expr {$well_left + 0.3}] [list $x_net dis VDD] 0.5 0.13 1]
    ntap [expr {$x + 0.9}] VDD
    set well_right [expr {$x + 1.45}]
    rect nwell $well_left -0.3 $well_right 2.7

    # top-plate PMOS and latch PMOS in the floating well
    set well_left [expr {$well_right + 1.0}]
    set x [expr {$well_left + 0.3}]
    set x [mos MP_$s $pmos $x [list $g $p $t] 1.5 0.13 1]
    set x [mos MLPP_$s $pmos [expr {$x + 0.3}] [list $p $w $t] 0.6 0.13 1]
    set x [mos MLWP_$s $pmos [expr {$x + 0.3}] [list $w $p $t] 0.5 0.13 1]
    ntap [expr {$x + 0.9}] $t
    set well_right [expr {$x + 1.45}]
    rect nwell $well_left -0.3 $well_right 2.7
    set latch_left $well_left

    # latch NMOS and bottom-plate switches
    set x [expr {$well_right + 1.0}]
    set x [mos MLPN_$s $nmos $x [list $p $w $b] 0.5 0.13 1]
    set x [mos MLWN_$s $nmos [expr {$x + $gap}] [list $w $p $b] 0.5 0.13 1]
    set x [mos MB_$s $nmos [expr {$x + $gap}] [list $vin $w $b] 1 0.13 1]
    set x [mos MG_$s $nmos [expr {$x + $gap}] [list $b gndp VSS] 0.5 0.13 1]
    set latch_right $x
    ptap [expr {$x + $gap + 0.25}]
    set x [expr {$x + 2 * $gap + 0.5}]

    # charge device, clamp and clock doubler
    set doubler_left $x
    set x [mos MC_$s $nmos $x [list VDD $d1 $t] 2 0.13 1]
    set x [mos MCL2_$s $nmos [expr {$x + $gap}] [list $dm $dm $t] 0.3 0.3 1]
    set x [mos MCL1_$s $nmos [expr {$x + $gap}] [list $d1 $d1 $dm] 0.3 0.3 1]
    set x [mos MN2_$s $nmos [expr {$x + $gap}] [list VDD $d1 $d2] 0.5 0.13 1]
    set x [mos MN1_$s $nmos [expr {$x + $gap}] [list VDD $d2 $d1] 0.5 0.13 1]
    ptap [expr {$x + $gap + 0.25}]
    set x [expr {$x + 2 * $gap + 0.5}]
    set row_end $x

    # small caps above their devices
    set base $::mim_base
    set cursor [expr {$latch_left - 1.0}]
    foreach {name size top bottom} [list CKP 6 $p trkb CKW 5 $w trk CD1 3 $d1 dbl CD2 3 $d2 dblb] {
        set half [expr {$size / 2.0 + 0.6}]
        if {$name eq "CD1"} { set cursor [expr {max($cursor, $doubler_left)}] }
        mim ${name}_$s $size [expr {$cursor + $half}] [expr {$base + $half}] $top $bottom
        set cursor [expr {$cursor + 2 * $half + 1.5}]
    }
    set mim_end $cursor

    # boost cap over the latch, its plates dropped next to MP and MB
    set half [expr {17.9 / 2.0 + 0.6}]
    set xc [expr {($latch_left + $latch_right) / 2.0}]
    mim CB_$s 17.9 $xc [expr {$::cb_base + $half}] $t $b high high \
        [clear_of_drops [expr {$latch_left + 1.0}]] [clear_of_drops [expr {$latch_right - 1.0}]]
    set mim_end [expr {max($mim_end, $xc + $half)}]

    # links between the channels, each near its own devices
    foreach {low high} [list VDD VDD $g $g $w $w $p $p $t $t $b $b $d1 $d1 $d2 $d2 $dm $dm] {
        set xs {}
        foreach x [concat $::taps(low,$low) $::taps(high,$high)] {
            lappend xs [expr {$::mirror * $x}]
        }
        set x [clear_of_drops [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
        link $low $x $high
        lappend ::drops($::mirror) $x
    }
    return [expr {max($row_end, $mim_end)}]
}

# Nearest local x, searching both ways, that is 0.8 um from every Metal4
# drop and link of the side
proc clear_of_drops {x} {
    for {set step 0} {$step < 200} {incr step} {
        foreach candidate [list [expr {$x + 0.2 * $step}] [expr {$x - 0.2 * $step}]] {
            set clear 1
            foreach drop $::drops($::mirror) {
                if {abs($drop - $candidate) < 0.8} { set clear 0; break }
            }
            if {$clear} { return $candidate }
        }
    }
    error "no free column near $x"
}

# Sampling switches, ABBA: side P's fingers outside, side N's inside
proc switch_quad {} {
    foreach side {-1 1} {
        set ::mirror $side
        mos MSP_$side sg13_lv_nmos 1.7 {vinp gp holdp} 1.7 0.13 1
        mos MSN_$side sg13_lv_nmos 0.3 {vinn gn holdn} 1.7 0.13 1
    }
}

# Sampling caps: 8 x 4 units inside a ring of dummies. The columns run
# P N N P N P P N, so both centroids sit at the array's centre and the
# mirror image of every P column is an N column. Each column's TopMetal2
# strap lies over its own units only, down to its side's TopMetal1 bus.
proc sampling_array {y0} {
    set ::mirror 1
    set step 8.0
    set columns 10
    set rows 6
    set xmin [expr {-($columns / 2.0) * $step + 0.2}]
    set top [expr {$y0 + $rows * $step - 0.4}]
    set bus_p [expr {$y0 - 5.5}]
    set bus_n [expr {$y0 - 10.5}]
    set index(p) 0
    set index(n) 0

    # Metal5 sheet under every unit, the common VSS plate
    rect metal5 [expr {$xmin - 3.0}] [expr {$y0 - 3.0}] [expr {-$xmin + 3.0}] [expr {$top + 3.0}]

    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {($c - ($columns - 1) / 2.0) * $step}]
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$y0 + 3.8 + $r * $step}]
            set dummy [expr {$c == 0 || $c == $columns - 1 || $r == 0 || $r == $rows - 1}]
            if {$dummy} {
                set name CD_${c}_$r
            } else {
                set side [string index "xpnnpnppnx" $c]
                set name CS[string toupper $side]_$index($side)
                incr index($side)
            }
            device $name cap_cmim [expr {$xc - 3.8}] [expr {$yc - 3.8}] {w 6.4 l 6.4}
            if {$dummy} {
                dummy_tie $c $r $xc $yc $columns $rows
            } else {
                pad via6 $xc $yc 1.9
            }
        }
    }

    # straps and buses
    for {set c 1} {$c < $columns - 1} {incr c} {
        set xc [expr {($c - ($columns - 1) / 2.0) * $step}]
        set ytop [expr {$y0 + 3.8 + ($rows - 2) * $step + 1.0}]
        set bus [expr {[string index "xpnnpnppnx" $c] eq "p" ? $bus_p : $bus_n}]
        rect metal7 [expr {$xc - 1.5}] [expr {$bus - 1.0}] [expr {$xc + 1.5}] $ytop
        pad via6 $xc $bus 1.9
    }
    set xbus [expr {-$xmin - $step + 1.0}]
    rect metal6 [expr {-$xbus}] [expr {$bus_p - 1.5}] $xbus [expr {$bus_p + 1.5}]
    rect metal6 [expr {-$xbus}] [expr {$bus_n - 1.5}] $xbus [expr {$bus_n + 1.5}]
    label_at holdp metal6 [expr {-$xbus + 0.5}] $bus_p
    label_at holdn metal6 [expr {$xbus - 0.5}] $bus_n
    return [list [expr {$xmin - 3.0}] $top]
}

# Tie a dummy's top plate to the VSS sheet through a tab pointing out of the array
proc dummy_tie {c r xc yc columns rows} {
    if {$c == 0 || $c == $columns - 1} {
        set dx [expr {$c == 0 ? -1 : 1}]
        set x1 [expr {$xc + $dx * 2.5}]
        set x2 [expr {$xc + $dx * 6.0}]
        rect metal6 $x1 [expr {$yc - 0.82}] $x2 [expr {$yc + 0.82}]
        pad via5 [expr {$xc + $dx * 5.1}] $yc 0.62
    } else {
        set dy [expr {$r == 0 ? -1 : 1}]
        set y1 [expr {$yc + $dy * 2.5}]
        set y2 [expr {$yc + $dy * 6.0}]
        rect metal6 [expr {$xc - 0.82}] $y1 [expr {$xc + 0.82}] $y2
        pad via5 $xc [expr {$yc + $dy * 5.1}] 0.62
    }
}

# Held node from its low track up around the trim array to its bus
proc hold_riser {net side x_inner x_outer y_jog y_bus} {
    set ::mirror $side
    set ylow [track_y low $net]
    pad via3 $x_inner $ylow 0.3 0.3
    tap low $net $x_inner
    rect metal4 [expr {$x_inner - 0.15}] [expr {$ylow - 0.15}] [expr {$x_inner + 0.15}] [expr {$y_jog + 0.15}]
    rect metal4 [expr {$x_inner - 0.15}] [expr {$y_jog - 0.15}] [expr {$x_outer + 0.15}] [expr {$y_jog + 0.15}]
    rect metal4 [expr {$x_outer - 0.15}] [expr {$y_jog - 0.15}] [expr {$x_outer + 0.15}] [expr {$y_bus + 0.3}]
    pad via4 $x_outer $y_bus 0.4
    pad metal5 $x_outer $y_bus 1.0
    pad via5 $x_outer $y_bus 0.62
}

# Rail from the low channel's VSS track up to the cap array's sheet
proc vss_riser {side x y_sheet x_sheet} {
    set ::mirror $side
    set ylow [track_y low VSS]
    pad via3 $x $ylow 0.6 0.6
    tap low VSS $x
    rect metal4 [expr {$x - 0.3}] [expr {$ylow - 0.3}] [expr {$x + 0.3}] [expr {$y_sheet + 0.5}]
    pad via4 $x $y_sheet 0.6
    rect metal5 [expr {$x - 0.3}] [expr {$y_sheet - 0.5}] $x_sheet [expr {$y_sheet + 1.0}]
}

# Main

proc main {} {
    set ::tracks(low) {holdp holdn g x w t b d1 d2 dm p vinp vinn VDD - VSS}
    set ::tracks(high) {VDD - gp gn - trk w t b d1 d2 dm p trkb dis gndp dbl dblb}
    set ::pitch 0.7
    set ::sd_via -0.5
    set ::gate_via 3.8
    set ::low_top -1.4
    set ::high_bottom 4.7
    set ::mim_base [expr {$::high_bottom + $::pitch * ([llength $::tracks(high)] - 1) + 3.2}]
    set ::cb_base [expr {$::mim_base + 7.2 + 3.5}]
    set ::drops(-1) {3.5}
    set ::drops(1) {3.5}
    set trim_width 40.0
    set trim_height 30.0

    load cabhold_core
    box values 0 0 0 0

    # Switches and cross-coupled caps. The caps drop to the held-node
    # tracks on their inner side, so that those tracks end before the
    # bootstrap's own tracks begin and see the same neighbours on both sides.
    switch_quad
    set cross_y [expr {$::mim_base + 1.175}]
    set ::mirror -1
    mim CXP 1.15 5.0 $cross_y gp holdn high low 5.0 4.175
    set ::mirror 1
    mim CXN 1.15 5.0 $cross_y gn holdp high low 5.0 4.175

    # Both bootstrap circuits
    set ::mirror -1
    set extent [bootstrap p 3.5]
    set ::mirror 1
    bootstrap n 3.5

    # Trim array keep-out, held-node risers and the sampling caps
    set trim_bottom [expr {$::cb_base + 19.1 + 2.0}]
    set array_bottom [expr {$trim_bottom + $trim_height + 14.0}]
    set y_jog [expr {$trim_bottom - 1.0}]
    set x_riser [expr {$trim_width / 2.0 + 1.5}]
    hold_riser holdp -1 3.5 $x_riser $y_jog [expr {$array_bottom - 5.5}]
    hold_riser holdn 1 3.5 $x_riser $y_jog [expr {$array_bottom - 10.5}]
    lassign [sampling_array $array_bottom] array_left array_top

    # Rails
    set x_edge [expr {$extent + 1.0}]
    foreach side {-1 1} {
        set ::mirror $side
        tap low VDD $x_edge
        tap low [expr {$side < 0 ? "vinp" : "vinn"}] $x_edge
        vss_riser $side [expr {$x_edge - 0.5}] [expr {$array_bottom - 2.0}] [expr {-$array_left - 1.0}]
    }
    draw_tracks

    # Labels
    set ::mirror 1
    foreach net {VDD VSS vinp} {
        label_at $net metal3 [expr {-$x_edge + 0.3}] [track_y low $net]
    }
    label_at vinn metal3 [expr {$x_edge - 0.3}] [track_y low vinn]
    foreach net {trk trkb dis gndp dbl dblb gp} {
        label_at $net metal3 [expr {[lindex [lsort -real $::taps(high,$net)] 0] - 0.2}] [track_y high $net]
    }
    label_at gn metal3 [expr {[lindex [lsort -real $::taps(high,gn)] end] + 0.2}] [track_y high gn]

    select top cell
    puts "cabhold_core bbox [box values]"
    gds write cabhold_core
}

# Stop with an error code on any failure, so that make sees it
if {[catch main message]} {
    puts stderr "cabhold_core: $message"
    exit 1
}
quit -noprompt
