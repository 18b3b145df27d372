# cabhold_core layout

source [file join [file dirname [info script]] draw.tcl]

# Coordinates are in um. The core's axis of symmetry is x = 0, side P lies
# left of it and side N right. Procs that draw one side work in local x,
# measured outward from the axis, and ::mirror maps it to global x.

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
    set params [mim_params $size]
    set half [expr {$size / 2.0 + 0.6}]
    device $name cap_cmim [expr {$xc - $half}] [expr {$yc - $half}] $params
    set plate_low [expr {$yc - $half}]
    if {$xt eq ""} {
        set xt [expr {$size < 2 ? $xc : $xc - $size / 2.0 + 1.02}]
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
    set x [mos MD_$s $nmos [expr {$x + $gap}] [list $x_net dis VSS] 0.3 0.6 1]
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
    set x [mos MB_$s $nmos [expr {$x + $gap}] [list $vin $w $b] 2 0.13 1]
    set x [mos MG_$s $nmos [expr {$x + $gap}] [list $b gndp VSS] 0.3 0.13 1]
    # diode from trkb, outside the span of w's stubs and tracks, so that the
    # trkb edge at hold does not kick MB's gate; its drain reaches the high
    # trkb track through a short low-channel piece of its own and a link beside it
    set mlh_left [expr {$x + $gap}]
    set x [mos MLH_$s $nmos $mlh_left [list trkb_$s trkb $p] 0.3 0.13 1]
    set mlh_centre [expr {($mlh_left + $x) / 2.0}]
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
    set x [mos MH1_$s $nmos [expr {$x + $gap}] [list VDD VDD $d1] 0.3 0.13 1]
    set x [mos MH2_$s $nmos [expr {$x + $gap}] [list VDD VDD $d2] 0.3 0.13 1]
    ptap [expr {$x + $gap + 0.25}]
    set x [expr {$x + 2 * $gap + 0.5}]
    set row_end $x

    # small caps above their devices
    set base $::mim_base
    set cursor [expr {$latch_left - 1.0}]
    foreach {name size top bottom} [list CKP 6 $p trkb CKW 4 $w trk CD1 4 $d1 dbl CD2 4 $d2 dblb] {
        set half [expr {$size / 2.0 + 0.6}]
        if {$name eq "CD1"} { set cursor [expr {max($cursor, $doubler_left)}] }
        mim ${name}_$s $size [expr {$cursor + $half}] [expr {$base + $half}] $top $bottom
        set cursor [expr {$cursor + 2 * $half + 1.5}]
    }
    set mim_end $cursor

    # boost cap over the latch, its plates dropped next to MP and MB
    set half [expr {20.5 / 2.0 + 0.6}]
    set xc [expr {($latch_left + $latch_right) / 2.0}]
    mim CB_$s 20.5 $xc [expr {$::cb_base + $half}] $t $b high high \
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
    set x [clear_of_drops $mlh_centre]
    link trkb_$s $x trkb
    lappend ::drops($::mirror) $x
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

# Trim array centred under the sampling caps. Its held-node pins join the
# risers above its top edge, its rails reach the core's rails on Metal5,
# and its input pins get their labels in this cell.
proc place_trim {y0 x_riser x_edge} {
    set ::mirror 1
    set width 48.2
    set x0 [expr {-$width / 2.0}]
    set top [expr {$y0 + 45.9}]
    box values [fmt $x0]um [fmt $y0]um [fmt $x0]um [fmt $y0]um
    getcell cabhold_trimarray
    identify xtrim
    select clear

    # held-node pins to the risers
    set yh [expr {$top + 2.9}]
    foreach {x1 x2 side} {6.5 8.4 -1 39.8 41.7 1} {
        set xa [expr {$x0 + $x1}]
        set xb [expr {$x0 + $x2}]
        set xr [expr {$side * $x_riser}]
        rect metal6 $xa $top $xb [expr {$yh + 0.9}]
        rect metal6 [expr {min($xa, $xr - 0.82)}] [expr {$yh - 0.9}] [expr {max($xb, $xr + 0.82)}] [expr {$yh + 0.9}]
        pad via5 $xr $yh 0.62
        pad metal5 $xr $yh 1.0
        pad via4 $xr $yh 0.4
    }

    # input pins
    foreach {net x1} {vtrim 20.9 trim3 21.9 trim1 22.9 stp 23.9 trim0 24.9 trim4 25.9 trim2 26.9} {
        set xa [expr {$x0 + $x1}]
        rect metal3 $xa $y0 [expr {$xa + 0.4}] [expr {$y0 + 0.6}]
        label_at $net metal3 [expr {$xa + 0.2}] [expr {$y0 + 0.3}]
    }

    # rails
    set xs [expr {$width / 2.0 + 2.5}]
    foreach {yc xr} [list [expr {$y0 + 1.2}] [expr {$x_edge - 1.5}] [expr {$y0 + 9.9}] [expr {$x_edge - 0.5}]] {
        foreach side {-1 1} {
            set ::mirror $side
            rect metal1 [expr {$width / 2.0 - 0.1}] [expr {$yc - 0.3}] [expr {$xs + 0.15}] [expr {$yc + 0.3}]
            foreach via {via1 via2 via3 via4} { pad $via $xs $yc 0.4 }
            rect metal5 [expr {$xs - 0.15}] [expr {$yc - 0.3}] [expr {$xr + 0.3}] [expr {$yc + 0.3}]
            pad via4 $xr $yc 0.3
        }
    }
    set ::mirror 1
}

# Rail from the low channel's VDD track up to the trim array's VDD
proc vdd_riser {side x y_top} {
    set ::mirror $side
    set ylow [track_y low VDD]
    pad via3 $x $ylow 0.3 0.3
    tap low VDD $x
    rect metal4 [expr {$x - 0.15}] [expr {$ylow - 0.15}] [expr {$x + 0.15}] [expr {$y_top + 0.15}]
}

# Cell cabhold_trimarray, lower-left corner at (0, 0), 48.2 x 45.9 um.
# The cell is mirrored about x = 24.1 (holdp side left, holdn side right).
#
# | Pin    | Layer     | Position (um)                        | Width (um) |
# |--------|-----------|--------------------------------------|------------|
# | holdp  | TopMetal1 | x 6.5 to 8.4, top edge y = 45.9      | 1.9        |
# | holdn  | TopMetal1 | x 39.8 to 41.7, top edge y = 45.9    | 1.9        |
# | vtrim  | Metal3    | x 20.9 to 21.3, bottom edge y = 0    | 0.4        |
# | trim3  | Metal3    | x 21.9 to 22.3, bottom edge          | 0.4        |
# | trim1  | Metal3    | x 22.9 to 23.3, bottom edge          | 0.4        |
# | stp    | Metal3    | x 23.9 to 24.3, bottom edge          | 0.4        |
# | trim0  | Metal3    | x 24.9 to 25.3, bottom edge          | 0.4        |
# | trim4  | Metal3    | x 25.9 to 26.3, bottom edge          | 0.4        |
# | trim2  | Metal3    | x 26.9 to 27.3, bottom edge          | 0.4        |
# | VDD    | Metal1    | rail y 0.9 to 1.5, x 0 to 48.2       | 0.6        |
# | VSS    | Metal1    | rail y 9.6 to 10.2, x 0 to 48.2      | 0.6        |
#
# The pin stubs on Metal3 reach from y = 0 to y = 0.6. The holdp bus runs along
# the top edge from x = 6.5 to 35.55, and the holdn stub rises from its bus
# below. TopMetal2 is used inside the cell (risers up to y = 45.85 at
# x = 8.4 to 10.4, 21.0 to 23.0, 29.4 to 31.4 and 33.6 to 35.6), so the pins
# are reached on TopMetal1 at the labelled ends.

# Draw cabhold_trimarray
proc trimarray_draw {} {
    load cabhold_trimarray

    # Set the floorplan
    set centre 24.1
    set top 45.9
    set pitch 1.5
    set yp 2.3
    set yn 8.8
    set ys 11.0
    set vdd_rail {0.9 1.5}
    set vss_rail {9.6 10.2}
    set track_y {3.3 0.5}
    set switch_y {12.2 0.6}
    set collector_y {14.8 0.6}
    set unit_x 4.2
    set unit_y 3.6
    set array_y 19.8
    set bus_n 41.3
    set bus_p 44.95
    set ::origin $centre

    # Note a connection on a horizontal Metal3 track
    set hook {{key y x} {
        upvar 1 tracks tracks track_level track_level
        lappend tracks($key) $x
        set track_level($key) $y
    }}

    # Bring a source or drain contact out to a via pad half a micron aside
    set pad {{x y dir} {
        set out [expr {$x + $dir * 0.5}]
        rect metal1 [expr {$x + $dir * 0.2}] [expr {$y - 0.08}] $out [expr {$y + 0.08}]
        via_stack $out $y 1 2
        return $out
    }}

    # Run a source contact straight into a supply rail
    set strap {{x y dir edge} {
        rect metal1 [expr {$x + $dir * 0.18}] $y [expr {$x + $dir * 0.36}] $edge
    }}

    # Land a gate contact on Metal2, stepped away from the channel
    set gate_via {{x y dir {offset 0.47}} {
        set at [expr {$y + $dir * $offset}]
        via_stack $x $at 1 2
        return $at
    }}

    # Draw the rails and taps
    rect metal1 -$centre [lindex $vdd_rail 0] $centre [lindex $vdd_rail 1]
    rect metal1 -$centre [lindex $vss_rail 0] $centre [lindex $vss_rail 1]
    rect nwell -$centre 0.5 $centre 2.95
    rect nsd [expr {-$centre + 0.5}] 1.0 [expr {$centre - 0.5}] 1.4
    rect psd [expr {-$centre + 0.5}] 9.7 [expr {$centre - 0.5}] 10.1
    cut_rect nsc [expr {-$centre + 0.6}] 1.12 [expr {$centre - 0.6}] 1.28
    cut_rect psc [expr {-$centre + 0.6}] 9.82 [expr {$centre - 0.6}] 9.98

    # Assign the Metal3 tracks
    set track_base [lindex $track_y 0]
    set track_step [lindex $track_y 1]
    set index 0
    foreach name {stp trim0 trim1 trim2 trim3 trim4 trim4_b stp_s off on} {
        set level($name) [expr {$track_base + $index * $track_step}]
        incr index
    }
    set switch_base [lindex $switch_y 0]
    foreach name {vtrim off on bot} index {0 1 2 3} {
        set switch_level($name) [expr {$switch_base + $index * [lindex $switch_y 1]}]
    }

    # Draw a logic column, a PMOS and its NMOS on one gate line
    set column {{side x gate_key inner_key inner_rows nmos_w outer_n pname nname} {
        upvar 1 hook hook \
            tracks tracks track_level track_level pad pad strap strap gate_via gate_via \
            yp yp yn yn level level vdd_rail vdd_rail vss_rail vss_rail
        set inner [expr {-$side}]
        mos_at pmos $pname 0.3 0.13 $x $yp top
        mos_at nmos $nname $nmos_w 0.13 $x $yn bottom

        # Join the gates across the channel
        set low [apply $gate_via $x $yp 1]
        set high [apply $gate_via $x $yn -1]
        rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        via_stack $x $level($gate_key) 2 3
        apply $hook $gate_key $level($gate_key) $x

        # Take the inner contacts to their track
        set column_x [apply $pad $x $yp $inner]
        if {$inner_rows eq "both"} {
            apply $pad $x $yn $inner
            rect metal2 [expr {$column_x - 0.1}] $yp [expr {$column_x + 0.1}] $yn
        } else {
            rect metal2 [expr {$column_x - 0.1}] $yp [expr {$column_x + 0.1}] $level($inner_key)
        }
        via_stack $column_x $level($inner_key) 2 3
        apply $hook $inner_key $level($inner_key) $column_x

        # Strap the outer contacts to the rails
        apply $strap $x $yp $side [lindex $vdd_rail 1]
        if {$outer_n eq "VSS"} {
            apply $strap $x $yn $side [lindex $vss_rail 0]
        }
    }}

    # Link two series NMOS in one row
    set link {{side x1 x2 y} {
        rect metal1 [expr {$x1 + $side * 0.2}] [expr {$y - 0.08}] [expr {$x2 - $side * 0.2}] [expr {$y + 0.08}]
    }}

    # Invert the sign bit
    apply $column 1 0.0 trim4 trim4_b both 0.15 VSS ISP ISN

    foreach side {-1 1} letter {P N} {
        set lower [string tolower $letter]

        # Gate stp with the sign bit
        set d0 2.0
        set sign_key [expr {$side < 0 ? "trim4_b" : "trim4"}]
        set level(sel_$lower) $level(off)
        set level(stp_$lower) $level(stp_s)
        set c0 [expr {$side * $d0}]
        set c1 [expr {$side * ($d0 + $pitch)}]
        set c2 [expr {$side * ($d0 + 2 * $pitch)}]
        apply $column $side $c0 stp sel_$lower both 0.3 link S${letter}PA S${letter}NA
        apply $column $side $c1 $sign_key sel_$lower top 0.3 VSS S${letter}PB S${letter}NB
        apply $column $side $c2 sel_$lower stp_$lower both 0.15 VSS S${letter}IP S${letter}IN
        apply $link $side $c0 $c1 $yn

        # Add the kick-back capacitor
        set cap_x [expr {$side * 2.6}]
        set island [expr {$side * 5.0}]
        mim_at CS${letter}B $cap_x $ys 1.3
        rect metal6 $cap_x [expr {$ys - 0.82}] [expr {$island + $side * 0.63}] [expr {$ys + 0.82}]
        rect metal5 [expr {$island - 0.41}] [expr {$ys - 0.41}] [expr {$island + 0.41}] [expr {$ys + 0.41}]
        cut via5 $island $ys 0.62
        via_stack $island $ys 4 5
        rect metal4 [expr {$island - 0.1}] $level(off) [expr {$island + 0.1}] $ys
        via_stack $island $level(off) 3 4
        apply $hook sel_$lower $level(off) $island

        # Draw the bit slices
        foreach bit {0 1 2 3} {
            set group $letter$bit
            set net [string tolower $group]
            set d0 [expr {6.5 + 4.5 * $bit}]
            set c0 [expr {$side * $d0}]
            set c1 [expr {$side * ($d0 + $pitch)}]
            set c2 [expr {$side * ($d0 + 2 * $pitch)}]
            set level(off_$net) $level(off)
            set level(on_$net) $level(on)
            apply $column $side $c0 stp_$lower off_$net both 0.3 link G${group}PA G${group}NA
            apply $column $side $c1 trim$bit off_$net top 0.3 VSS G${group}PB G${group}NB
            apply $column $side $c2 off_$net on_$net both 0.15 VSS D${group}P D${group}N
            apply $link $side $c0 $c1 $yn

            # Place MZ and MT above the slice
            mos_at nmos MZ$group 0.5 0.13 $c0 $ys top
            mos_at nmos MT$group 0.5 0.13 $c1 $ys top
            apply $link $side $c0 $c1 $ys
            apply $strap $c0 $ys [expr {-$side}] [lindex $vss_rail 1]

            # Drive the switch gates over Metal4
            set gate_zero [apply $gate_via $c0 $ys 1 0.57]
            rect metal2 [expr {$c0 - 0.1}] $gate_zero [expr {$c0 + 0.1}] $switch_level(off)
            via_stack $c0 $switch_level(off) 2 3
            apply $hook off_$net/S $switch_level(off) $c0
            set gate_trim [apply $gate_via $c1 $ys 1 0.57]
            rect metal2 [expr {$c1 - 0.1}] $gate_trim [expr {$c1 + 0.1}] $switch_level(on)
            via_stack $c1 $switch_level(on) 2 3
            apply $hook on_$net/S $switch_level(on) $c1
            foreach {state offset} {off 0.75 on 2.25} {
                set riser [expr {$side * ($d0 + $offset)}]
                rect metal4 [expr {$riser - 0.1}] $level($state) [expr {$riser + 0.1}] $switch_level($state)
                via_stack $riser $level($state) 3 4
                via_stack $riser $switch_level($state) 3 4
                apply $hook ${state}_$net $level($state) $riser
                apply $hook ${state}_$net/S $switch_level($state) $riser
            }

            # Feed vtrim to MT
            set feed [apply $pad $c1 $ys $side]
            rect metal2 [expr {$feed - 0.1}] $ys [expr {$feed + 0.1}] $switch_level(vtrim)
            via_stack $feed $switch_level(vtrim) 2 3
            apply $hook vtrim $switch_level(vtrim) $feed

            # Raise the bottom-plate net to its collector
            set middle [expr {$side * ($d0 + 0.75)}]
            via_stack $middle $ys 1 2
            rect metal2 [expr {$middle - 0.1}] $ys [expr {$middle + 0.1}] $switch_level(bot)
            via_stack $middle $switch_level(bot) 2 3
            apply $hook bot_$net/S $switch_level(bot) $middle
            set riser [expr {$side * 4.2 * ($bit + 1)}]
            set collector [expr {[lindex $collector_y 0] + [lindex $collector_y 1] * (2 * $bit + ($side > 0))}]
            set collector_level(bot_$net) $collector
            via_stack $riser $switch_level(bot) 3 4
            apply $hook bot_$net/S $switch_level(bot) $riser
            rect metal4 [expr {$riser - 0.1}] $switch_level(bot) [expr {$riser + 0.1}] $collector
            via_stack $riser $collector 3 4
            apply $hook bot_$net/C $collector $riser
        }
    }

    # Drop the pins to the bottom edge
    foreach name {vtrim trim3 trim1 stp trim0 trim4 trim2} x {-3.0 -2.0 -1.0 0.0 1.0 2.0 3.0} {
        set y [expr {$name eq "vtrim" ? $switch_level(vtrim) : $level($name)}]
        rect metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.6
        via_stack $x 0.3 3 4
        rect metal4 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] $y
        via_stack $x $y 3 4
        apply $hook $name $y $x
    }

    # Tie VSS to the plates and the ring
    rect metal5 -1.4 [expr {$ys - 0.3}] 1.4 [expr {$ys + 0.3}]
    set rail_middle [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    via_stack 0.0 $rail_middle 1 4
    rect metal4 -0.1 $rail_middle 0.1 $array_y
    via_stack 0.0 $ys 4 5
    via_stack 0.0 $array_y 4 5

    # List the rows and bits of each P column, N mirrors it
    # Each side has 16 places for 15 units. The spare (s) sits in row 1 as a
    # dummy, so the top-plate column above it stays unbroken.
    set placement {
        1 {1 2 2 3 3 3 4 3}
        4 {1 s 2 1 3 0 4 2}
        6 {1 2 2 3 3 3 4 1}
        7 {1 3 2 3 3 3 4 2}
    }
    set offsets {
        1 {2 -0.4 3 0.4}
        4 {0 -0.55 1 0.0 2 0.55}
        6 {1 -0.55 2 0.0 3 0.55}
        7 {2 -0.4 3 0.4}
    }

    # Place the units and their tracks
    foreach side {-1 1} letter {P N} {
        foreach group {0 1 2 3} {
            set used([string tolower $letter]$group) 0
        }
        foreach {column rows} $placement {
            set x [expr {-$side * ($column - 4.5) * $unit_x}]
            set first 4
            foreach {row bit} $rows {
                set y [expr {$array_y + $row * $unit_y}]
                if {$bit eq "s"} {
                    mim_at DS$letter $x $y 1.15
                    rect metal5 [expr {$x - 1.175}] $array_y [expr {$x + 1.175}] $y
                    rect metal6 [expr {$x - 0.82}] $array_y [expr {$x + 0.82}] $y
                    continue
                }
                set first [expr {min($first, $row)}]
                set net [string tolower $letter]$bit
                mim_at CU$letter${bit}_$used($net) $x $y 1.15
                incr used($net)
                set track [expr {$x - $side * [dict get [dict get $offsets $column] $bit]}]
                cut via4 $track $y 0.2
                set highest($net,$column) $y
            }
            foreach bit [dict keys [dict get $offsets $column]] {
                set net [string tolower $letter]$bit
                set track [expr {$x - $side * [dict get [dict get $offsets $column] $bit]}]
                rect metal4 [expr {$track - 0.15}] $collector_level(bot_$net) [expr {$track + 0.15}] [expr {$highest($net,$column) + 0.15}]
                via_stack $track $collector_level(bot_$net) 3 4
                apply $hook bot_$net/C $collector_level(bot_$net) $track
            }

            # Lift the top-plate column over the ring
            # The ring's TopMetal1 is closed, so each column crosses it on TopMetal2.
            set y4 [expr {$array_y + 4 * $unit_y}]
            rect metal6 [expr {$x - 0.82}] [expr {$array_y + $first * $unit_y - 0.82}] [expr {$x + 0.82}] $y4
            rect metal6 [expr {$x - 0.95}] [expr {$y4 - 0.95}] [expr {$x + 0.95}] [expr {$y4 + 0.95}]
            cut via6 $x $y4 1.9
            set bus [expr {$letter eq "P" ? $bus_p : $bus_n}]
            rect metal7 [expr {$x - 1.0}] [expr {$y4 - 1.0}] [expr {$x + 1.0}] [expr {$bus + 0.95}]
            cut via6 $x $bus 1.9
        }
    }

    # Join the held-node buses
    set inner_end [expr {2.5 * $unit_x}]
    set pin_end 17.6
    rect metal6 -$pin_end [expr {$bus_p - 0.95}] [expr {$inner_end + 0.95}] [expr {$bus_p + 0.95}]
    rect metal6 [expr {-$inner_end - 0.95}] [expr {$bus_n - 0.95}] $pin_end [expr {$bus_n + 0.95}]
    rect metal6 [expr {$pin_end - 1.9}] $bus_n $pin_end $top

    # Draw the dummy ring on VSS
    set ring 0
    for {set column 0} {$column < 10} {incr column} {
        for {set row 0} {$row < 6} {incr row} {
            if {$column > 0 && $column < 9 && $row > 0 && $row < 5} {
                continue
            }
            mim_at DR$ring [expr {($column - 4.5) * $unit_x}] [expr {$array_y + $row * $unit_y}] 1.15
            incr ring
        }
    }
    set left [expr {-4.5 * $unit_x}]
    set right [expr {4.5 * $unit_x}]
    set ring_top [expr {$array_y + 5 * $unit_y}]
    foreach {layer half} {metal5 1.175 metal6 0.82} {
        rect $layer [expr {$left - $half}] [expr {$array_y - $half}] [expr {$right + $half}] [expr {$array_y + $half}]
        rect $layer [expr {$left - $half}] [expr {$ring_top - $half}] [expr {$right + $half}] [expr {$ring_top + $half}]
        rect $layer [expr {$left - $half}] $array_y [expr {$left + $half}] $ring_top
        rect $layer [expr {$right - $half}] $array_y [expr {$right + $half}] $ring_top
    }
    for {set gap 0} {$gap < 9} {incr gap} {
        set x [expr {($gap - 4) * $unit_x}]
        cut via5 $x $array_y 0.62
        cut via5 $x $ring_top 0.62
    }
    for {set gap 0} {$gap < 5} {incr gap} {
        set y [expr {$array_y + ($gap + 0.5) * $unit_y}]
        cut via5 $left $y 0.62
        cut via5 $right $y 0.62
    }

    # Paint the Metal3 tracks
    foreach key [array names tracks] {
        set xs [lsort -real $tracks($key)]
        set y $track_level($key)
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}]
    }

    # Paint the cuts last
    paint_cuts

    # Label the ports
    set ports {
        holdp metal6 -16.65 45.65
        holdn metal6 16.65 45.65
        vtrim metal3 -3.0 0.3
        trim3 metal3 -2.0 0.3
        trim1 metal3 -1.0 0.3
        stp metal3 0.0 0.3
        trim0 metal3 1.0 0.3
        trim4 metal3 2.0 0.3
        trim2 metal3 3.0 0.3
        VDD metal1 -23.6 1.2
        VSS metal1 -23.6 9.9
    }
    set index 1
    foreach {name layer x y} $ports {
        box values [format %.3f [expr {$x + $centre - 0.1}]] [format %.3f [expr {$y - 0.1}]] \
            [format %.3f [expr {$x + $centre + 0.1}]] [format %.3f [expr {$y + 0.1}]]
        label $name c $layer
        port make $index
        incr index
    }
    select clear
    set ::origin 0.0
}

# Main

proc main {} {
    set ::tracks(low) {holdp holdn g x w t b d1 d2 dm p vinp vinn VDD trkb VSS}
    set ::tracks(high) {VDD - gp gn - trk w t b d1 d2 dm p trkb dis gndp dbl dblb}
    set ::pitch 0.7
    set ::sd_via -0.5
    set ::gate_via 3.8
    set ::low_top -1.4
    set ::high_bottom 4.7
    set ::mim_base [expr {$::high_bottom + $::pitch * ([llength $::tracks(high)] - 1) + 3.2}]
    set ::cb_base [expr {$::mim_base + 7.2 + 3.5}]
    # Reserve the held-node risers' column for the links' search
    set ::drops(-1) {3.5}
    set ::drops(1) {3.5}
    set trim_width 48.2
    set trim_height 45.9

    trimarray_draw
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

    # Held-node risers around the trim array, and the sampling caps
    set trim_bottom [expr {$::cb_base + 21.7 + 2.0}]
    set array_bottom [expr {$trim_bottom + $trim_height + 18.0}]
    set y_jog [expr {$trim_bottom - 1.0}]
    set x_riser [expr {$trim_width / 2.0 + 1.5}]
    hold_riser holdp -1 3.5 $x_riser $y_jog [expr {$array_bottom - 5.5}]
    hold_riser holdn 1 3.5 $x_riser $y_jog [expr {$array_bottom - 10.5}]
    set array_left [lindex [sampling_array $array_bottom] 0]

    # Rails and the trim array
    set x_edge [expr {$extent + 2.0}]
    foreach side {-1 1} {
        set ::mirror $side
        tap low VDD $x_edge
        tap low VSS $x_edge
        tap low [expr {$side < 0 ? "vinp" : "vinn"}] $x_edge
        vss_riser $side [expr {$x_edge - 0.5}] [expr {$array_bottom - 2.0}] [expr {-$array_left - 1.0}]
        vdd_riser $side [expr {$x_edge - 1.5}] [expr {$trim_bottom + 1.2}]
    }
    place_trim $trim_bottom $x_riser $x_edge
    draw_tracks

    # Labels
    set ::mirror 1
    foreach net {VDD VSS vinp} {
        label_at $net metal3 [expr {-$x_edge - 0.1}] [track_y low $net]
    }
    label_at vinn metal3 [expr {$x_edge + 0.1}] [track_y low vinn]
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
