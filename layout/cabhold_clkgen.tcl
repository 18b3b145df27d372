# cabhold_clkgen layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes
# Each schematic name, without its MN or MP prefix, takes the first pattern
# that matches: NMOS width and fingers, then PMOS width and fingers (um).
# A finger may be up to 1.2 um wide on an NMOS and 2.4 um on a PMOS.
set ::sizes {
    trkbo  2.4 2  4.8 2
    trko   2.4 2  4.8 2
    t7d    0.6 1  1.0 1
    t?a    0.3 1  0.6 1
    t?b    0.3 1  0.5 1
    t?c    0.3 1  0.6 1
    t?d    0.6 1  1.0 1
    hs     0.6 1  1.2 1
    hx     1.0 1  -   -
    h?     1.0 1  1.0 1
    trki   0.8 1  1.6 1
    dblbi  0.8 1  1.6 1
    stpo   0.3 1  0.6 1
    *o     1.6 2  3.2 2
    trkb?  0.6 1  2.0 1
    dis?   0.6 1  2.0 1
    stp?   0.6 1  0.5 1
    *      1.2 1  1.0 1
}

# MIM sides (um)
# The slow nodes of each segment take the segment's side, every other node
# of the line the restoring load. Room is kept over trk's pin route for one
# more cap of up to the spare side.
set ::segments {t1 1.15 t2 1.15 t3 1.15 t4 1.15 t5 1.15 t6 4.0 t7 6.5}
set ::restore_load 1.3
set ::tap_loads {t7 2.6}
set ::dblb_load 4.0
set ::spare 3.0

# Row levels (um from the row's VSS rail)
# Each column's gate contacts, NMOS below and PMOS above, are joined by a
# Metal1 spine. A column's output runs on Metal2 just over the NMOS gate
# line to the slot on its right, and a slot feeds the next gate on Metal1
# at the middle level, where every via stack lands.
set ::levels {
    y_vss 0.0  y_low 0.45  y_hop 1.2  y_gn 2.12  y_bar 2.22
    y_mid 2.83  y_gp 3.28  y_vdd 6.4
}
set ::finger_pitch 0.51

# Tap channel between the delay line and the phase gates above it
# The four long taps never run side by side, so a short net or an empty
# track lies between any two of them. h feeds three gates and t1 two, and
# they take the upper tracks, whose drops from the gates are short.
set ::channel 8.4
set ::channel_pitch 1.0
set ::channel_tracks 7
array set ::track_index {
    t2 0  samp_en 1  t6 1  t3 2  clk 3  t4 3  t7 3  t1 4  h 6
}
set ::phase_row [expr {$::channel + $::channel_pitch * $::channel_tracks + 0.6}]

# MIM caps over the row
# Neighbouring slots put their caps on opposite sides of the row, with the
# islands this far from the middle level, so that their TopMetal1 tabs keep
# the 1.64 um spacing.
set ::island_offset 1.5
set ::island_gap 0.3

# Output pins on the right edge, top to bottom in the core's pin order,
# on a bus over the phase gates
set ::outputs {trk trkb dis gndp dbl dblb stp}
set ::bus_pitch 1.5

# Nets joined on Metal1 next to their devices, and the one run under the NMOS
set ::metal1_nets {trkb_x dis_x dbl_x stp_x}
set ::low_nets {h_x}

array set ::bars {}
array set ::bar_y {}
array set ::lows {}
array set ::low_y {}
array set ::tracks {}
set ::exits {}
set ::landings {}
set ::plates {}
set ::above {}
set ::pins {}

proc size {kind name} {
    foreach {pattern nw nf pw pf} $::sizes {
        if {[string match $pattern $name]} {
            return [expr {$kind eq "nmos" ? [list $nw $nf] : [list $pw $pf]}]
        }
    }
    error "no size for $name"
}

# Set the levels of the row whose VSS rail is at base
proc set_row {base} {
    foreach {name offset} $::levels {
        set ::$name [expr {$base + $offset}]
    }
}

proc on_metal2 {net} {
    return [expr {$net ni {VDD VSS} && $net ni $::metal1_nets}]
}

# Kit transistor on its gate line, centred at x
# pads names the net of each source or drain contact from left to right.
# Rail contacts are strapped to their rail, signal contacts rise on Metal2.
proc fet {kind name x pads} {
    lassign [size $kind [string range $name 2 end]] width fingers
    set finger [expr {$width / $fingers}]
    if {$finger > ($kind eq "nmos" ? 1.2 : 2.4)} { error "$name: finger of $finger um is too wide" }
    set drain_via 0
    set source_via 0
    for {set i 0} {$i <= $fingers} {incr i} {
        if {[on_metal2 [lindex $pads $i]]} {
            if {$i % 2} { set source_via 100 } else { set drain_via 100 }
        }
    }
    set ends [expr {$kind eq "nmos" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    box values 0 0 0 0
    eval magic::gencell sg13g2::sg13_lv_$kind $name w $finger l 0.13 nf $fingers \
        viasrc $source_via viadrn $drain_via viagate 0 $ends
    # Put the gate contacts on the row's gate line
    # The generator's gate contact is centred 0.15 um inside the cell's edge
    # and 0.22 um clear of the channel.
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$kind eq "nmos"} {
        set gate_y $::y_gn
        set top [expr {$gate_y - 0.22}]
        set bottom [expr {$top - $finger}]
        shift [expr {$x - ($x1 + $x2) / 2.0}] [expr {$gate_y - ($y2 - 0.15)}]
    } else {
        set gate_y $::y_gp
        set bottom [expr {$gate_y + 0.22}]
        set top [expr {$bottom + $finger}]
        shift [expr {$x - ($x1 + $x2) / 2.0}] [expr {$gate_y - ($y1 + 0.15)}]
    }
    select clear

    # Wire the contacts
    set middle [expr {($bottom + $top) / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [lindex $pads $i]
        set px [expr {$x + ($i - $fingers / 2.0) * $::finger_pitch}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$px - 0.13}] $::y_vss [expr {$px + 0.13}] $middle
        } elseif {$net eq "VDD"} {
            rect metal1 [expr {$px - 0.13}] $middle [expr {$px + 0.13}] $::y_vdd
        } elseif {$net in $::low_nets} {
            grow_contact $kind $px $bottom $top $finger
            rect metal2 [expr {$px - 0.1}] [expr {$::y_low - 0.1}] [expr {$px + 0.1}] $middle
            lappend ::lows($net) $px
            set ::low_y($net) $::y_low
        } elseif {[on_metal2 $net]} {
            grow_contact $kind $px $bottom $top $finger
            rect metal2 [expr {$px - 0.1}] [expr {min($middle, $::y_bar)}] \
                [expr {$px + 0.1}] [expr {max($middle, $::y_bar)}]
            lappend ::bars($net) $px
            set ::bar_y($net) $::y_bar
        } else {
            lappend ::locals($net) [list $px $bottom $top]
        }
    }

    # Join the gate contacts of several fingers
    if {$fingers > 1} {
        set reach [expr {($fingers - 1) / 2.0 * $::finger_pitch + 0.13}]
        rect metal1 [expr {$x - $reach}] [expr {$gate_y - 0.08}] [expr {$x + $reach}] [expr {$gate_y + 0.08}]
    }
}

# The generator's Metal1 under a Via1 on a narrow finger is below the
# minimum area, so it is extended away from the gate line.
proc grow_contact {kind x bottom top finger} {
    if {$finger >= 0.4} { return }
    if {$kind eq "nmos"} {
        rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.05}] [expr {$x + 0.15}] [expr {$top - 0.045}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$bottom + 0.045}] [expr {$x + 0.15}] [expr {$top + 0.05}]
    }
}

# Gate column: a PMOS over an NMOS on one gate line, either may be empty
proc column {x pmos nmos} {
    foreach kind {pmos nmos} spec [list $pmos $nmos] {
        if {$spec eq ""} { continue }
        lassign $spec name pads
        fet $kind $name $x $pads
    }
    set top [expr {$pmos eq "" ? $::y_mid + 0.08 : $::y_gp}]
    set bottom [expr {$nmos eq "" ? $::y_mid : $::y_gn}]
    rect metal1 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
}

# Join two contacts of a series stack on Metal1 at the channel
proc series {net} {
    lassign $::locals($net) a b
    lassign $a xa ba ta
    lassign $b xb bb tb
    set y1 [expr {max($ba, $bb) + 0.07}]
    set y2 [expr {min($ta, $tb) - 0.07}]
    rect metal1 [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
}

# Metal1 from a slot to a gate spine at the middle level
proc link {from to} {
    rect metal1 [expr {min($from, $to) - 0.08}] [expr {$::y_mid - 0.08}] \
        [expr {max($from, $to) + 0.08}] [expr {$::y_mid + 0.08}]
}

# Output of a column: its bar ends at the slot and rises to the middle level
proc output {net x} {
    lappend ::bars($net) $x
    set ::bar_y($net) $::y_bar
    rect metal2 [expr {$x - 0.1}] $::y_bar [expr {$x + 0.1}] $::y_mid
    via_stack $x $::y_mid 1 2
}

# Slot joined to the net's track in the channel
# The run is drawn once the tracks are known: on Metal2 up from the delay
# line, on Metal4 down from the phase gates, which keeps it off their bars.
proc jumper {net x} {
    lappend ::tracks($net) $x
    if {$::y_mid < $::channel} {
        via_stack $x $::y_mid 1 2
        lappend ::exits [list $net $x $::y_mid]
    } else {
        via_stack $x $::y_mid 1 4
        lappend ::landings [list $net $x $::y_mid]
    }
}

# Tap input: a slot fed from the net's track, linked to the gate at x
proc tap_input {net slot x} {
    jumper $net $slot
    link $slot $x
}

# MIM cap on the node at (x, y), above or below the row
# The top plate reaches down through a TopMetal1 tab to a Metal5 island,
# which Metal4 joins to the node's via stack. Bottom plates below the row
# lie on the VSS rail, those above are joined along their top edge.
proc cap {name x side where {y ""} {island ""}} {
    if {$y eq ""} { set y $::y_mid }
    set plate [expr {$side / 2.0 + 0.6}]
    if {$where eq "below"} {
        set island [expr {$::y_mid - $::island_offset}]
        set centre [expr {$island - 0.31 - $::island_gap - $plate}]
        rect metal6 [expr {$x - 0.82}] $centre [expr {$x + 0.82}] [expr {$island + 0.63}]
        via_stack [expr {$x + 0.8}] [expr {$::y_vss - 0.1}] 1 5
        lappend ::plates [list $x $plate [expr {$centre - $plate}] [expr {$centre + $plate}]]
    } else {
        if {$island eq ""} { set island [expr {$::y_mid + $::island_offset}] }
        set centre [expr {$island + 0.31 + $::island_gap + $plate}]
        rect metal6 [expr {$x - 0.82}] [expr {$island - 0.63}] [expr {$x + 0.82}] $centre
        lappend ::above [list [expr {$x - $plate}] [expr {$x + $plate}] [expr {$centre + $plate}]]
    }
    mim_at $name $x $centre $side
    pad metal5 $x $island 0.62
    pad via5 $x $island 0.62
    cut via4 $x $island 0.2
    rect metal4 [expr {$x - 0.15}] [expr {min($island, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($island, $y) + 0.15}]
    via_stack $x $y [expr {$y == $::y_mid ? 1 : 2}] 4
}

# Hold line: h = NAND(clk, samp_en), with the tie of its series node
# h_x runs on Metal2 under the three NMOS that share it. Returns h's slot.
proc hold_gate {x0} {
    set step 0.82

    # Invert samp_en
    set x $x0
    tap_input samp_en $x [expr {$x + $step}]
    set x [expr {$x + $step}]
    column $x {MPhs {VDD samp_en_b}} {MNhs {VSS samp_en_b}}
    set x [expr {$x + $step}]
    output samp_en_b $x
    cap Chs $x $::restore_load above

    # Tie h_x to h while samp_en is low
    set seb $x
    set x [expr {$x + $step}]
    link $seb $x
    column $x {} {MNhx {h h_x}}

    # Draw the NAND, clk on the upper NMOS
    set x [expr {$x + $step}]
    tap_input clk $x [expr {$x + $step}]
    set x [expr {$x + $step}]
    column $x {MPha {h VDD}} {MNha {h h_x}}
    set x [expr {$x + $step}]
    tap_input samp_en $x [expr {$x + $step}]
    cap Chx $x $::restore_load below $::y_low
    lappend ::lows(h_x) $x
    set ::low_y(h_x) $::y_low
    set x [expr {$x + $step}]
    column $x {MPhb {h VDD}} {MNhb {h_x VSS}}
    set x [expr {$x + $step}]
    output h $x
    jumper h $x
    return $x
}

# Delay segment: two slow stages, each with its restoring inverter
# Columns and slots alternate at half the pitch, and each node's cap sits
# at its slot, the slow nodes' below the row. Returns the tap's slot.
proc segment {tap side input pitch} {
    set step [expr {$pitch / 2.0}]
    set x $input
    set nodes [list ${tap}_s ${tap}_m ${tap}_u $tap]
    set previous $input
    foreach stage {a b c d} node $nodes {
        set x [expr {$x + $step}]
        link $previous $x
        column $x [list MP$tap$stage [list VDD $node]] [list MN$tap$stage [list VSS $node]]
        set x [expr {$x + $step}]
        output $node $x
        if {$stage in {a c}} {
            cap C$tap$stage $x $side below
        } elseif {$stage eq "d" && [dict exists $::tap_loads $tap]} {
            cap C$tap$stage $x [dict get $::tap_loads $tap] above
        } else {
            cap C$tap$stage $x $::restore_load above
        }
        set previous $x
    }
    return $x
}

# Phase gate fed from the taps' tracks
# In the NOR the PMOS stack takes the early tap at VDD, in the NAND the NMOS
# stack takes the early tap at VSS, as in the schematic, and an inverter takes
# the early tap alone. Returns the slot of the gate's output.
proc phase_gate {gate true early late x} {
    set step 0.82
    set node ${true}_g
    set series ${true}_x
    if {$gate eq "inv"} {
        tap_input $early $x [expr {$x + $step}]
        set x [expr {$x + $step}]
        column $x [list MP$true [list $node VDD]] [list MN$true [list $node VSS]]
        set x [expr {$x + $step}]
        output $node $x
        return $x
    }
    if {$gate eq "nor"} {
        lassign [list $early $late] first second
        set pmos_a [list MP${true}a [list VDD $series]]
        set pmos_b [list MP${true}b [list $series $node]]
        set nmos_a [list MN${true}a [list $node VSS]]
        set nmos_b [list MN${true}b [list $node VSS]]
    } else {
        lassign [list $late $early] first second
        set pmos_a [list MP${true}a [list $node VDD]]
        set pmos_b [list MP${true}b [list $node VDD]]
        set nmos_a [list MN${true}a [list $node $series]]
        set nmos_b [list MN${true}b [list $series VSS]]
    }
    tap_input $first $x [expr {$x + $step}]
    set x [expr {$x + $step}]
    column $x $pmos_a $nmos_a
    set x [expr {$x + $step}]
    tap_input $second $x [expr {$x + $step}]
    set x [expr {$x + $step}]
    column $x $pmos_b $nmos_b
    series $series
    set x [expr {$x + $step}]
    output $node $x
    return $x
}

# Inverter fed from the slot at x, with its output at a new slot
proc driver {name net x} {
    set devices {}
    set widest 1

    # Alternate the output and the rail over the fingers
    foreach kind {pmos nmos} rail {VDD VSS} {
        lassign [size $kind $name] width fingers
        set pads {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend pads [expr {$i % 2 ? $rail : $net}]
        }
        lappend devices [list M[string toupper [string index $kind 0]]$name $pads]
        set widest [expr {max($widest, $fingers)}]
    }
    set step [expr {0.825 + ($widest - 1) * $::finger_pitch / 2.0}]
    set centre [expr {$x + $step}]
    link $x $centre
    column $centre {*}$devices
    set x [expr {$centre + $step}]
    output $net $x
    return $x
}

# Phase gate with its output driver and, if named, the complement through
# a predriver, whose input hops under the first driver on Metal3
proc phase {gate true complement early late x} {
    set gate_slot [phase_gate $gate $true $early $late $x]
    set x [driver ${true}o $true $gate_slot]
    lappend ::pins $true $x
    if {$complement eq ""} { return $x }

    set hop [expr {$x + 0.82}]
    via_stack $gate_slot $::y_mid 1 3
    via_stack $hop $::y_mid 1 3
    rect metal3 [expr {$gate_slot - 0.1}] [expr {$::y_hop - 0.1}] [expr {$gate_slot + 0.1}] $::y_mid
    rect metal3 [expr {$gate_slot - 0.1}] [expr {$::y_hop - 0.1}] [expr {$hop + 0.1}] [expr {$::y_hop + 0.1}]
    rect metal3 [expr {$hop - 0.1}] [expr {$::y_hop - 0.1}] [expr {$hop + 0.1}] $::y_mid
    set x [driver ${complement}i ${complement}_g $hop]
    set x [driver ${complement}o $complement $x]
    lappend ::pins $complement $x
    return $x
}

# Pitch of a segment's slots, set by the TopMetal1 of its slow caps
# A cap wider than 2 um has TopMetal1 0.4 um narrower than its side.
proc pitch {side} {
    set film [expr {max(1.64, $side - 0.4)}]
    return [expr {max(1.64, ($film + 1.64) / 2.0 + 0.05)}]
}

# Rails, ties and well of the current row from x1 to x2
proc supplies {x1 x2} {
    rect metal1 $x1 [expr {$::y_vss - 0.3}] $x2 [expr {$::y_vss + 0.3}]
    rect metal1 $x1 [expr {$::y_vdd - 0.3}] $x2 [expr {$::y_vdd + 0.3}]
    rect psd [expr {$x1 + 0.3}] [expr {$::y_vss - 0.2}] [expr {$x2 - 0.3}] [expr {$::y_vss + 0.2}]
    rect psc [expr {$x1 + 0.4}] [expr {$::y_vss - 0.08}] [expr {$x2 - 0.4}] [expr {$::y_vss + 0.08}]
    rect nwell $x1 [expr {$::y_gp - 0.09}] $x2 [expr {$::y_vdd + 0.5}]
    rect nsd [expr {$x1 + 0.3}] [expr {$::y_vdd - 0.2}] [expr {$x2 - 0.3}] [expr {$::y_vdd + 0.2}]
    rect nsc [expr {$x1 + 0.4}] [expr {$::y_vdd - 0.08}] [expr {$x2 - 0.4}] [expr {$::y_vdd + 0.08}]
}

# Bottom plates of the delay line's caps
# Plates below the row that come closer than 0.6 um are joined, and the
# plates above are joined along their top edge and taken down to the VSS
# rail at both ends.
proc plates {} {
    set plates [lsort -real -index 0 $::plates]
    foreach a [lrange $plates 0 end-1] b [lrange $plates 1 end] {
        lassign $a xa ha ba ta
        lassign $b xb hb bb tb
        if {$xb - $hb - ($xa + $ha) < 0.6} {
            rect metal5 [expr {$xa + $ha - 0.1}] [expr {max($ba, $bb)}] [expr {$xb - $hb + 0.1}] [expr {min($ta, $tb)}]
        }
    }
    set above [lsort -real -index 0 $::above]
    set band [lindex $above 0 2]
    set right [lindex $above end 1]
    rect metal5 0.1 [expr {$band - 0.4}] $right $band
    foreach x [list 0.3 [expr {$right + 0.6}]] {
        rect metal5 [expr {$x - 0.2}] $::y_vss [expr {$x + 0.2}] $band
        via_stack $x $::y_vss 1 5
    }
    set ::plates {}
    set ::above {}
}

# Draw the channel tracks and the runs to them
proc channel {} {
    set spans {}
    foreach net [array names ::tracks] {
        set xs [lsort -real $::tracks($net)]
        set low [expr {$net in {clk samp_en} ? 0.0 : [lindex $xs 0]}]
        lappend spans [list $net $low [lindex $xs end]]
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        if {$high - $low < 0.5} {
            set low [expr {$low - 0.25}]
            set high [expr {$high + 0.25}]
        }
        set index $::track_index($net)
        if {[info exists last($index)] && $last($index) + 1.0 > $low} {
            error "$net overlaps another net on track $index"
        }
        set last($index) $high
        set y [expr {$::channel + $index * $::channel_pitch}]
        set ::track_y($net) $y
        set left [expr {$net in {clk samp_en} ? 0.0 : $low - 0.15}]
        rect metal3 $left [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
    }

    # Land each run inside its 0.2 um track
    foreach item $::exits {
        lassign $item net x from
        set y $::track_y($net)
        rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$y + 0.15}]
        cut via2 $x $y 0.2
    }
    foreach item $::landings {
        lassign $item net x from
        set y $::track_y($net)
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $from
        cut via3 $x $y 0.2
    }
}

proc main {} {
    load cabhold_clkgen
    box values 0 0 0 0

    # Draw the delay line
    set_row 0.0
    set slot [hold_gate 0.6]
    foreach {tap side} $::segments {
        set slot [segment $tap $side $slot [pitch $side]]
        set taps($tap) $slot
        if {$tap ne "t5"} { jumper $tap $slot }
    }
    set delay_end $slot
    plates

    # Place the phase gates in the edge order, with trkb's t4 input over t4
    set_row $::phase_row
    set start [expr {$taps(t4) - 1.64}]
    set slot [expr {$start - 0.82}]
    foreach {gate true complement early late} {
        nor trkb trk h t4
        nor dis "" h t3
        inv gndp "" t2 ""
        nand dbl dblb t1 t6
        nand stp "" h t7
    } {
        set slot [phase $gate $true $complement $early $late [expr {$slot + 0.82}]]
    }
    set right [expr {max($slot, $delay_end) + 3.2}]

    # Take the outputs up to their pins
    set bus [expr {$::y_vdd + 0.9 + ([llength $::outputs] - 1) * $::bus_pitch}]
    foreach {net x} $::pins {
        set index [lsearch $::outputs $net]
        set y [expr {$bus - $index * $::bus_pitch}]
        via_stack $x $::y_mid 1 4
        rect metal4 [expr {$x - 0.15}] $::y_mid [expr {$x + 0.15}] [expr {$y + 0.15}]
        cut via3 $x $y 0.2
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        pin $net metal3 [expr {$right - 0.15}] $y [expr {$index + 3}]
    }

    # Add dblb's load over the bus
    # The same place over trk's slot is kept free for a cap of up to the
    # spare side, which would join trk's riser the way Cdblb joins dblb's.
    set dblb [dict get $::pins dblb]
    set trk [dict get $::pins trk]
    if {$dblb - $trk < ($::dblb_load + $::spare) / 2.0 + 1.64} { error "no room for a cap on trk" }
    set island [expr {$bus + 1.2}]
    set plate_bottom [expr {$island + 0.31 + $::island_gap}]
    foreach {name x side} [list Cdblb $dblb $::dblb_load Ctrk $trk $::spare] {
        cap $name $x $side above $::y_mid $island
        rect metal5 [expr {$x + 1.3}] $::y_vss [expr {$x + 1.7}] [expr {$plate_bottom + 0.2}]
        via_stack [expr {$x + 1.5}] $::y_vss 1 5
    }

    # Draw both rows' supplies and join them at the right edge
    supplies [expr {$start - 1.5}] $right
    set top_vss $::y_vss
    set top_vdd $::y_vdd
    set_row 0.0
    supplies 0 $right
    foreach {x low high} [list [expr {$right - 0.7}] $::y_vss $top_vss [expr {$right - 1.9}] $::y_vdd $top_vdd] {
        rect metal2 [expr {$x - 0.4}] [expr {$low - 0.3}] [expr {$x + 0.4}] [expr {$high + 0.3}]
        foreach y [list $low $high] {
            cut via1 [expr {$x - 0.21}] $y 0.2
            cut via1 [expr {$x + 0.21}] $y 0.2
        }
    }

    # Draw the output bars and h_x's run
    foreach net [array names ::bars] {
        set xs [lsort -real $::bars($net)]
        rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$::bar_y($net) - 0.1}] \
            [expr {[lindex $xs end] + 0.1}] [expr {$::bar_y($net) + 0.1}]
    }
    foreach net [array names ::lows] {
        set xs [lsort -real $::lows($net)]
        rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$::low_y($net) - 0.1}] \
            [expr {[lindex $xs end] + 0.1}] [expr {$::low_y($net) + 0.1}]
    }
    channel

    paint_cuts

    # Label the ports in the schematic's order
    pin clk metal3 0.1 $::track_y(clk) 1
    pin samp_en metal3 0.1 $::track_y(samp_en) 2
    pin VDD metal1 0.3 $::y_vdd 10
    pin VSS metal1 0.3 $::y_vss 11
}

write_block cabhold_clkgen main
