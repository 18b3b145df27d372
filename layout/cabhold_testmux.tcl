# cabhold_testmux layout

source [file join [file dirname [info script]] draw.tcl]

# Side P is drawn at ::mirror -1 and side N at +1, in local x measured
# outward from the centre line, so both held nodes see the same devices,
# wires and neighbours.

# Set the floorplan
set half_width 3.2
set height 4.7
set y_vss 0.3
set y_vdd 4.4
set y_nmos 1.6
set y_pmos 3.0
set y_low 1.0
set y_high 3.75
set x_pass 0.8
set x_inverter 2.0
set x_select [expr {$x_inverter + 0.7}]
set x_cap [expr {$x_inverter - 0.255}]
set y_cap 2.0
set y_island 4.0
set ::origin $half_width

# Place a single-finger PMOS with no gate contact by the centre of its channel
proc bare_pmos {name w x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift [expr {[global_x $x] - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}

# Run Metal1 from a source or drain contact to a via pad, or into a rail
proc stub {x y_contact y_end {via 1}} {
    rect metal1 [expr {$x - 0.13}] $y_contact [expr {$x + 0.13}] $y_end
    if {$via} { via_stack $x $y_end 1 2 }
}

# Draw one side, the select inverter with its cap and the transmission gate
proc half {side} {
    global y_nmos y_pmos y_low y_high x_pass x_inverter x_select x_cap y_cap y_island \
        height y_vss y_vdd
    set ::mirror [expr {$side eq "p" ? -1 : 1}]

    # Place the transmission gate, tin inside and the held node outside.
    # The kit's contacts sit 0.255 um from the channel centre, and 0.285 um
    # on the 0.15 um NMOS, whose diffusion widens under them.
    mos_at nmos MN$side 0.15 0.13 $x_pass $y_nmos top
    mos_at pmos MP$side 0.3 0.13 $x_pass $y_pmos bottom
    stub [expr {$x_pass - 0.285}] $y_nmos $y_low
    stub [expr {$x_pass + 0.285}] $y_nmos $y_low
    stub [expr {$x_pass - 0.255}] $y_pmos $y_high
    stub [expr {$x_pass + 0.255}] $y_pmos $y_high
    rect metal2 [expr {$x_pass - 0.415}] [expr {$y_low - 0.15}] [expr {$x_pass - 0.125}] [expr {$y_high + 0.15}]
    rect metal2 [expr {$x_pass + 0.125}] 0.0 [expr {$x_pass + 0.415}] [expr {$y_high + 0.15}]

    # Join tin on the centre line and take it to the top edge
    rect metal2 0.0 [expr {$y_high - 0.13}] [expr {$x_pass - 0.255}] [expr {$y_high + 0.13}]
    rect metal2 -0.13 [expr {$y_high - 0.13}] 0.13 $height

    # Place the select inverter on one poly line
    mos_at nmos MIN$side 0.3 0.13 $x_inverter $y_nmos top
    bare_pmos MIP$side 0.6 $x_inverter $y_pmos
    rect poly [expr {$x_inverter - 0.065}] [expr {$y_nmos + 0.37}] [expr {$x_inverter + 0.065}] [expr {$y_pmos - 0.4}]
    stub [expr {$x_inverter - 0.255}] $y_nmos $y_low
    stub [expr {$x_inverter + 0.255}] $y_nmos $y_vss 0
    stub [expr {$x_inverter - 0.255}] $y_pmos $y_high
    stub [expr {$x_inverter + 0.255}] $y_pmos $y_vdd 0

    # Route the inverted select to the PMOS gate and up to the cap
    set y_gate [expr {$y_pmos - 0.37}]
    rect metal1 [expr {$x_pass - 0.13}] [expr {$y_gate - 0.08}] [expr {$x_inverter - 0.255}] [expr {$y_gate + 0.08}]
    via_stack [expr {$x_inverter - 0.255}] $y_gate 1 2
    rect metal2 [expr {$x_cap - 0.13}] [expr {$y_low - 0.15}] [expr {$x_cap + 0.13}] [expr {$y_island + 0.15}]

    # Route the select to the NMOS gates and up to the top edge
    set y_gate [expr {$y_nmos + 0.37}]
    rect metal1 [expr {$x_pass - 0.13}] [expr {$y_gate - 0.08}] $x_select [expr {$y_gate + 0.08}]
    via_stack $x_select $y_gate 1 3
    rect metal3 [expr {$x_select - 0.1}] $y_gate [expr {$x_select + 0.1}] $height

    # Slow the inverted select with the MIM. Its top plate leaves on a
    # TopMetal1 tab to a Metal5 island, and its plate ties to the VSS rail.
    mim_at CS$side $x_cap $y_cap 1.3
    rect metal6 [expr {$x_cap - 0.82}] $y_cap [expr {$x_cap + 0.82}] [expr {$y_island + 0.7}]
    pad metal5 $x_cap $y_island 1.0
    cut via5 $x_cap $y_island 0.62
    via_stack $x_cap $y_island 2 5
    set x_tie [expr {$x_cap + 1.0}]
    rect metal5 [expr {$x_tie - 0.2}] 0.15 [expr {$x_tie + 0.2}] [expr {$y_cap - 1.0}]
    via_stack $x_tie $y_vss 1 5

    # Label the side's pins
    pin hold$side metal2 [expr {$x_pass + 0.27}] 0.15 [expr {$side eq "p" ? 1 : 2}]
    pin sel$side metal3 $x_select [expr {$height - 0.15}] [expr {$side eq "p" ? 3 : 4}]
}

write_block cabhold_testmux {
    load cabhold_testmux
    half p
    half n

    # Draw the rails, the substrate tie and the well
    set ::mirror 1
    set x0 [expr {-$half_width}]
    set x1 $half_width
    rect metal1 $x0 [expr {$y_vss - 0.3}] $x1 [expr {$y_vss + 0.3}]
    rect metal1 $x0 [expr {$y_vdd - 0.3}] $x1 [expr {$y_vdd + 0.3}]
    rect psd [expr {$x0 + 0.3}] 0.1 [expr {$x1 - 0.3}] 0.5
    rect psc [expr {$x0 + 0.4}] 0.22 [expr {$x1 - 0.4}] 0.38
    rect nwell $x0 2.25 $x1 $height
    rect nsd [expr {$x0 + 0.3}] 4.12 [expr {$x1 - 0.3}] 4.46
    rect nsc [expr {$x0 + 0.4}] 4.21 [expr {$x1 - 0.4}] 4.37
    paint_cuts

    # Label the shared pins
    pin tin metal2 0.0 [expr {$height - 0.15}] 5
    pin VDD metal1 [expr {$x0 + 0.3}] $y_vdd 6
    pin VSS metal1 [expr {$x0 + 0.3}] $y_vss 7
}
