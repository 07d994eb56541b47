# humtrim power-down header: PD buffer, soft-start gate driver, header pfet, rail decap and output clamps
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/humtrim_header.tcl
# with HUMTRIM_OUT (output folder) in the environment.
#
# A strip for the macro's bottom edge, origin at its lower left corner. From the left: the clamps in a column with
# their D pins on the left edge, the driver's long nfet standing upright, the PD buffer and the driver's pfet, the
# header pfet under the VDDV rail, then the decap of 13 fingers of 20/5. VSS runs along the bottom, VDDV along the
# top of the header and decap, and above it VDD (left) and a second VSS rail (decap), so that no point of the
# decap's 20 um fingers is more than 15 um from a substrate tap.

source [file join [file dirname [info script]] drawing.tcl]

# rails (um)
set vss_top 1.0
set vddv_bottom 22.16
set vddv_top 23.2
set upper_rail 23.6
set upper_tap 24.1
set cell_top 24.75

# clamps
set clamp_x 1.4
set clamp_first 3.0
set clamp_pitch 0.9
set clamp_gate_y 17.3

# soft-start nfet, upright; its gate contact faces the buffer's output
set driver_n_x 3.6
set driver_n_y 10.5
set driver_n_length 13
set driver_gate_y 15.5

# PD buffer (nfet below, pfet above, one gate) and the driver pfet
set buffer_x 5.5
set buffer_n_y 15.5
set pfet_y 20.4
set pd_contact_y 18.0
set pd_pin_y 21.5
set driver_p_x 7.5
set pd_bar_y 19.4

# header pfet and the well holding every pfet
set header_x 11.0
set header_fingers 4
set header_finger_w 4
set header_length 0.5
set diffusion_top 22.0
set well_left 4.7
set well_bottom 17.0

# decap, left diffusion edge
set decap_left 14.0
set decap_fingers 13
set decap_w 20
set decap_l 5

# header_gate on metal 2 from the clamps to the header
set gate_bus_y 17.3

proc place {cell x y {orientation 0}} {
    getcell $cell child 0 0 parent [um $x] [um $y] $orientation
}

# one kit device cell for each set of parameters
proc tap {diffusion contact x y} {
    square $diffusion $x $y 0.205
    square $contact $x $y 0.085
    paint_box locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# tap strip along x under a rail, one contact every half micron
proc tap_strip {diffusion contact x0 x1 y} {
    paint_box $diffusion $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    paint_box locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    for {set x [expr {$x0 + 0.25}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.5}]} {
        square $contact $x $y 0.085
        square mcon $x $y 0.085
    }
}

# poly pad with its contact, li and a metal 1 pad
proc poly_contact {x y} {
    paint_box poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square polycont $x $y 0.085
    paint_box locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# metal 1 to metal 2
proc via {x y} {
    paint_box metal1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc metal2_line {x0 y0 x1 y1} {
    paint_box metal2 [expr {min($x0, $x1) - 0.13}] [expr {min($y0, $y1) - 0.14}] \
        [expr {max($x0, $x1) + 0.13}] [expr {max($y0, $y1) + 0.14}]
}

proc header_cell {out} {
    global vss_top vddv_bottom vddv_top upper_rail upper_tap cell_top
    global clamp_x clamp_first clamp_pitch clamp_gate_y
    global driver_n_x driver_n_y driver_n_length driver_gate_y
    global buffer_x buffer_n_y pfet_y pd_contact_y pd_pin_y driver_p_x pd_bar_y
    global header_x header_fingers header_finger_w header_length diffusion_top well_left well_bottom
    global decap_left decap_fingers decap_w decap_l gate_bus_y
    set cell humtrim_header

    set common {guard 0}
    set small {nf 1 topc 0 botc 0}
    set clamp [device_cell humtrim_header_scratch sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 {*}$small {*}$common]
    set driver_n [device_cell humtrim_header_scratch sky130_fd_pr__nfet_01v8 w 0.42 l $driver_n_length \
        {*}$small {*}$common]
    set buffer_p [device_cell humtrim_header_scratch sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 {*}$small {*}$common]
    set driver_p [device_cell humtrim_header_scratch sky130_fd_pr__pfet_01v8 w 1 l 0.5 {*}$small {*}$common]
    set header [device_cell humtrim_header_scratch sky130_fd_pr__pfet_01v8 w $header_finger_w l $header_length \
        {*}$small {*}$common]
    set decap [device_cell humtrim_header_scratch sky130_fd_pr__nfet_01v8 w $decap_w l $decap_l \
        nf $decap_fingers topc 1 botc 0 {*}$common]

    # The decap, drawn without its lower row of gate contacts, sits 0.155 um lower than its origin.
    set header_pitch [expr {$header_length + 0.29}]
    set header_half [expr {($header_fingers * $header_pitch + 0.29) / 2.0}]
    set header_y [expr {$diffusion_top - $header_finger_w / 2.0}]
    set header_bottom [expr {$diffusion_top - $header_finger_w}]
    set decap_pitch [expr {$decap_l + 0.29}]
    set decap_half [expr {($decap_fingers * $decap_pitch + 0.29) / 2.0}]
    set decap_x [expr {$decap_left + $decap_half}]
    set decap_y [expr {$diffusion_top - $decap_w / 2.0 + 0.155}]
    set decap_bottom [expr {$diffusion_top - $decap_w}]
    set decap_right [expr {$decap_left + 2 * $decap_half}]
    set strap_x [expr {$decap_right + 1.25}]
    set right [expr {$strap_x + 0.75}]

    load ${cell}_tiles
    for {set bit 0} {$bit < 16} {incr bit} {
        place $clamp $clamp_x [expr {$clamp_first + $bit * $clamp_pitch}]
    }
    place $driver_n $driver_n_x $driver_n_y 90
    place $clamp $buffer_x $buffer_n_y
    place $buffer_p $buffer_x $pfet_y
    place $driver_p $driver_p_x $pfet_y
    # The header's fingers are single devices that share their sources and drains by overlapping. The kit's
    # multi-finger cell would move its gate contacts to both ends at short lengths, onto the VDDV rail.
    for {set finger 0} {$finger < $header_fingers} {incr finger} {
        place $header [expr {$header_x + ($finger - ($header_fingers - 1) / 2.0) * $header_pitch}] $header_y
    }
    place $decap $decap_x $decap_y
    flatten $cell
    load $cell

    # rails, with their taps
    paint_box metal1 0 0 $right $vss_top
    tap_strip psubdiff psubdiffcont 0.3 [expr {$right - 0.3}] 0.5
    paint_box nwell $well_left $well_bottom [expr {$header_x + $header_half + 0.18}] $cell_top
    paint_box metal1 0 $upper_rail [expr {$header_x + $header_half + 0.1}] [expr {$upper_rail + 1.0}]
    tap_strip nsubdiff nsubdiffcont [expr {$well_left + 0.3}] [expr {$header_x + $header_half - 0.1}] $upper_tap
    paint_box metal1 [expr {$decap_left - 0.4}] $upper_rail $right [expr {$upper_rail + 1.0}]
    tap_strip psubdiff psubdiffcont $decap_left [expr {$strap_x - 0.6}] $upper_tap
    paint_box metal1 [expr {$header_x - $header_half}] $vddv_bottom [expr {$decap_right + 0.25}] $vddv_top

    # VSS strap at the right end, joining both VSS rails
    paint_box metal1 [expr {$strap_x - 0.5}] 0 $right [expr {$upper_rail + 1.0}]
    for {set y 2.0} {$y < $upper_rail - 0.5} {set y [expr {$y + 2.0}]} {
        tap psubdiff psubdiffcont $strap_x $y
    }

    # clamps: a gate line on header_gate, drains out to the D pins, sources to a VSS strap with its taps
    set last [expr {$clamp_first + 15 * $clamp_pitch}]
    paint_box poly [expr {$clamp_x - 0.075}] $clamp_first [expr {$clamp_x + 0.075}] $clamp_gate_y
    poly_contact $clamp_x $clamp_gate_y
    via $clamp_x $clamp_gate_y
    for {set bit 0} {$bit < 16} {incr bit} {
        set y [expr {$clamp_first + $bit * $clamp_pitch}]
        paint_box metal1 0 [expr {$y - 0.13}] [expr {$clamp_x - 0.105}] [expr {$y + 0.13}]
        pin D$bit metal1 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
    }
    paint_box metal1 [expr {$clamp_x + 0.105}] 0 [expr {$clamp_x + 1.25}] [expr {$last + 0.21}]
    for {set y [expr {$clamp_first - 0.45}]} {$y <= $last} {set y [expr {$y + 1.8}]} {
        tap psubdiff psubdiffcont [expr {$clamp_x + 0.9}] $y
    }

    # soft-start nfet: source down to VSS, drain up onto header_gate, gate contact on its right
    set half [expr {$driver_n_length / 2.0 + 0.145}]
    paint_box metal1 [expr {$driver_n_x - 0.21}] 0 [expr {$driver_n_x + 0.21}] [expr {$driver_n_y - $half + 0.115}]
    via $driver_n_x [expr {$driver_n_y + $half}]
    metal2_line $driver_n_x $gate_bus_y $driver_n_x [expr {$driver_n_y + $half}]
    set driver_contact [expr {$driver_n_x + 0.75}]
    paint_box poly [expr {$driver_n_x + 0.3}] [expr {$driver_gate_y - 0.135}] $driver_contact [expr {$driver_gate_y + 0.135}]
    poly_contact $driver_contact $driver_gate_y

    # PD buffer, drains on the left, sources on the right
    set pfet_contact 0.395
    paint_box poly [expr {$buffer_x - 0.075}] $buffer_n_y [expr {$buffer_x + 0.075}] $pfet_y
    paint_box poly $buffer_x [expr {$pd_contact_y - 0.135}] [expr {$buffer_x + 0.25}] [expr {$pd_contact_y + 0.135}]
    poly_contact [expr {$buffer_x + 0.25}] $pd_contact_y
    via [expr {$buffer_x + 0.25}] $pd_contact_y
    metal2_line [expr {$buffer_x + 0.25}] $pd_contact_y [expr {$buffer_x + 0.25}] $pd_pin_y
    paint_box metal2 0 [expr {$pd_pin_y - 0.14}] [expr {$buffer_x + 0.38}] [expr {$pd_pin_y + 0.14}]
    pin PD metal2 0 [expr {$pd_pin_y - 0.14}] 0.3 [expr {$pd_pin_y + 0.14}]
    paint_box metal1 [expr {$buffer_x + 0.105}] 0 [expr {$buffer_x + 0.335}] $buffer_n_y
    paint_box metal1 [expr {$buffer_x + $pfet_contact - 0.115}] $pfet_y [expr {$buffer_x + $pfet_contact + 0.115}] $upper_rail

    # pd_bar: buffer drains to the driver's two gates
    paint_box metal1 [expr {$buffer_x - $pfet_contact - 0.115}] [expr {$buffer_n_y - 0.21}] \
        [expr {$buffer_x - 0.105}] [expr {$pfet_y + 0.21}]
    paint_box metal1 $driver_contact [expr {$driver_gate_y - 0.145}] [expr {$buffer_x - 0.105}] [expr {$driver_gate_y + 0.145}]
    paint_box poly [expr {$driver_p_x - 0.25}] [expr {$pd_bar_y - 0.135}] [expr {$driver_p_x + 0.25}] $pfet_y
    poly_contact $driver_p_x $pd_bar_y
    paint_box metal1 [expr {$buffer_x - 0.3}] [expr {$pd_bar_y - 0.145}] $driver_p_x [expr {$pd_bar_y + 0.145}]

    # driver pfet: source up to VDD, drain down onto header_gate
    paint_box metal1 [expr {$driver_p_x - $pfet_contact - 0.115}] $pfet_y [expr {$driver_p_x - $pfet_contact + 0.115}] $upper_rail
    via [expr {$driver_p_x + $pfet_contact}] $pfet_y
    metal2_line [expr {$driver_p_x + $pfet_contact}] $gate_bus_y [expr {$driver_p_x + $pfet_contact}] $pfet_y

    # Header gates joined by a poly bar below the fingers, with a contact under each finger, so that the drawing
    # holds at any finger length.
    set gate_row [expr {$header_bottom - 0.37}]
    set first_gate [expr {$header_x - $header_half + 0.29 + $header_length / 2.0}]
    set last_gate [expr {$first_gate + ($header_fingers - 1) * $header_pitch}]
    paint_box poly [expr {$first_gate - 0.2}] [expr {$header_bottom - 0.57}] [expr {$last_gate + 0.2}] [expr {$header_bottom - 0.13}]
    paint_box locali [expr {$first_gate - 0.165}] [expr {$gate_row - 0.085}] [expr {$last_gate + 0.165}] [expr {$gate_row + 0.085}]
    for {set finger 0} {$finger < $header_fingers} {incr finger} {
        set x [expr {$first_gate + $finger * $header_pitch}]
        square polycont $x $gate_row 0.085
        square mcon $x $gate_row 0.085
    }
    set bar_left [expr {$header_x - $header_half - 0.6}]
    paint_box metal1 $bar_left [expr {$gate_row - 0.145}] [expr {$last_gate + 0.145}] [expr {$gate_row + 0.145}]
    via $bar_left $gate_row
    metal2_line $clamp_x $gate_bus_y $bar_left $gate_bus_y
    metal2_line $bar_left $gate_bus_y $bar_left $gate_row

    # header fingers: even strips up into VDDV, odd strips to VDD on metal 2
    for {set strip 0} {$strip <= $header_fingers} {incr strip} {
        set x [expr {$header_x - $header_half + 0.145 + $strip * $header_pitch}]
        if {$strip % 2 == 0} {
            paint_box metal1 [expr {$x - 0.115}] $header_bottom [expr {$x + 0.115}] $vddv_bottom
        } else {
            foreach y [list [expr {$header_bottom + 1.0}] [expr {$diffusion_top - 1.0}]] {
                via $x $y
            }
            via $x $upper_tap
            metal2_line $x [expr {$header_bottom + 1.0}] $x $upper_tap
        }
    }

    # decap: every source and drain down to VSS, the gate contacts under the VDDV rail
    for {set strip 0} {$strip <= $decap_fingers} {incr strip} {
        set x [expr {$decap_left + 0.145 + $strip * $decap_pitch}]
        paint_box metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] $decap_bottom
    }

    pin VSS metal1 [expr {$strap_x - 0.5}] 0 $right $vss_top
    pin VDD metal1 0 $upper_rail 1.0 [expr {$upper_rail + 1.0}]
    pin VDDV metal1 [expr {$decap_right - 0.75}] $vddv_bottom [expr {$decap_right + 0.25}] $vddv_top

    return [write_cell $cell $out]
}

proc main {} {
    global env
    set out $env(HUMTRIM_OUT)
    file mkdir $out
    drc off
    snap internal

    if {[header_cell $out]} {
        error "drc errors"
    }
}

if {[catch {main} message]} {
    puts stderr "humtrim_header: $message"
    exit 1
}
quit -noprompt
