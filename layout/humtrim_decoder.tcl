# humtrim row decoder, used by humtrim and humtrim32
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/humtrim_decoder.tcl
# with HUMTRIM_OUT (output folder) in the environment.
#
# The decoder is drawn in the core's coordinates and is placed at 0 0 with the core, so its right edge lies at
# x = -2.6 and each WL pin (metal 2) sits at its row's height, left of the array's word-line contacts at -1.5 (even
# rows, and the dummy row) and -2.1 (odd rows).
#
# Every gate is a slice turned a quarter: pfets on one side in a well stripe, nfets on the other, gates running
# across both, VDDV and VSS on metal 1 rails over tap stripes at the column's edges. Row r's NAND2 and driver sit in
# column r mod 4 with the driver's output row at row r's height, so a column holds a slice every 2.88 um. Row
# -1 (the dummy row) falls in column 3 below row 3. The predecoders sit above the drivers in the same columns,
# their outputs coming down on metal 3. Metal 2 carries the word lines to the right edge, so every other metal 2
# in the driver columns lies in the gaps between word lines.

source [file join [file dirname [info script]] drawing.tcl]

set left -25.0
set right -2.6
set pair 1.44
set twin 0.44

# column geometry, from the column's VDDV edge
set vddv_x 0.25
set pfet_right 2.10
set gap_x 2.50
set nfet_left 2.90
set well_right 2.42
set pad_x {2.50 4.56 5.11}
set vss_x 5.65

# heights of predecoder outputs, buses and rails; bus lines are 0.45 um apart
set bus_y 11.0
set dummy_out 15.35
set high_out 18.7
set low_out 22.05
set address_y 23.6
set top 27.8
set strip_bottom -3.45
set strip_top 22.65
set vss_bar -4.15
set vddv_bar 23.0

# Column c's x at an offset from its VDDV edge. Odd columns are mirrored, so neighbours share a tap stripe:
# columns 0 and 1 their VSS stripe, 1 and 2 their VDDV stripe.
proc cx {column offset} {
    global left
    set base [expr {$left + 10.8 * ($column / 2)}]
    if {$column % 2} {
        return [expr {$base + 11.3 - $offset}]
    }
    return [expr {$base + $offset}]
}

# Metal 3 slots across a column. In the driver rows slots 0 to 3 carry HIGH0..3, 4 LOW and 5 DUMMY. Above them
# the address lines take the slots that are free there, and 6 and 7 hold pins.
proc slot_x {column slot} {
    return [cx $column [expr {0.6 + 0.65 * $slot}]]
}

# the array's row heights: rows 2k and 2k + 1 at 1.44k and 1.44k + 0.44, row -1 at -1.0
proc row_y {row} {
    global pair twin
    return [expr {($row / 2) * $pair + ($row % 2) * $twin}]
}

proc device {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y] 90
}

# poly pad with its contact and li; metal 1 over an mcon when asked
proc poly_pad {x y metal} {
    paint_box poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square polycont $x $y 0.085
    paint_box locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    if {$metal} {
        square mcon $x $y 0.085
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.145}]
    }
}

proc li_row {x0 x1 y} {
    paint_box locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# metal 1 and metal 2 run on past the via sideways
proc via1_at {x y} {
    square via1 $x $y 0.13
    paint_box metal1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    square via2 $x $y 0.14
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
}

# Metal 2 from x0 to x1 at y, with a via 2 at x1 on a metal 3 slot. A slot may hold two lines, one above the
# other: the address lines are kept apart by their tag.
proc to_slot {x0 y column slot {tag ""}} {
    global slot_lines
    set x1 [slot_x $column $slot]
    paint_box metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    via2_at $x1 $y
    dict lappend slot_lines [list $column $slot $tag] $y
}

# metal 2 from x0 to a rail at x1, with a via 1 down to it
proc to_rail {x0 y x1} {
    paint_box metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    via1_at $x1 $y
}

# One gate slice: a NAND of k inputs and, when inverter is not empty, an inverter above it whose output row is at
# y_out. NAND row i lies at y_out - 1.0 - 0.44 (k - i), gate i between rows i and i + 1. The nfets run from VSS
# (row 0) up to Y (row k); the pfets alternate Y and VDDV down from row k. Gate k - 1 takes input A, next to Y.
# In mode "devices" the transistors are placed, in mode "wires" the rest is painted and the input pads are
# returned, gate 0 first.
proc gate_slice {mode column y_out k nand_p nand_n inverter} {
    global vddv_x pfet_right gap_x nfet_left pad_x vss_x cells
    set vddv [cx $column $vddv_x]
    set vss [cx $column $vss_x]
    set p_right [cx $column $pfet_right]
    set n_left [cx $column $nfet_left]
    set gap [cx $column $gap_x]
    set p_centre [cx $column [expr {$pfet_right - $nand_p / 2.0}]]
    set n_centre [cx $column [expr {$nfet_left + $nand_n / 2.0}]]
    set y_row [expr {$y_out - 1.0 - 0.44 * $k}]

    if {$mode eq "devices"} {
        for {set gate 0} {$gate < $k} {incr gate} {
            set y [expr {$y_row + 0.22 + 0.44 * $gate}]
            device [dict get $cells p$nand_p] $p_centre $y
            device [dict get $cells n$nand_n] $n_centre $y
        }
        if {$inverter ne ""} {
            lassign $inverter inverter_p inverter_n
            foreach y [list [expr {$y_out - 0.22}] [expr {$y_out + 0.22}]] {
                device [dict get $cells p$inverter_p] [cx $column [expr {$pfet_right - $inverter_p / 2.0}]] $y
                device [dict get $cells n$inverter_n] [cx $column [expr {$nfet_left + $inverter_n / 2.0}]] $y
            }
        }
        return
    }

    # gates across the well edge
    for {set gate 0} {$gate < $k} {incr gate} {
        set y [expr {$y_row + 0.22 + 0.44 * $gate}]
        paint_box poly $p_right [expr {$y - 0.075}] $n_left [expr {$y + 0.075}]
    }

    # NAND rows
    set jumper {}
    for {set row 0} {$row <= $k} {incr row} {
        set y [expr {$y_row + 0.44 * $row}]
        if {$row == $k} {
            li_row $p_centre $n_centre $y
        } elseif {$row == 0} {
            li_row $n_centre $vss $y
        }
        if {($k - $row) % 2} {
            li_row $vddv $p_centre $y
        } else {
            square mcon $p_centre $y 0.085
            lappend jumper $y
        }
    }
    paint_box metal1 [expr {$p_centre - 0.13}] [expr {[lindex $jumper 0] - 0.145}] \
        [expr {$p_centre + 0.13}] [expr {[lindex $jumper end] + 0.145}]

    # input pads: gate 0 in the gap, the others right of the nfets
    set pads {}
    for {set gate 0} {$gate < $k} {incr gate} {
        set y [expr {$y_row + 0.22 + 0.44 * $gate}]
        set x [cx $column [lindex $pad_x $gate]]
        if {$gate > 0} {
            paint_box poly $n_left [expr {$y - 0.075}] $x [expr {$y + 0.075}]
        }
        poly_pad $x $y 1
        lappend pads [list $x $y]
    }

    if {$inverter ne ""} {
        lassign $inverter inverter_p inverter_n
        set ip [cx $column [expr {$pfet_right - $inverter_p / 2.0}]]
        set in [cx $column [expr {$nfet_left + $inverter_n / 2.0}]]
        foreach y [list [expr {$y_out - 0.22}] [expr {$y_out + 0.22}]] {
            paint_box poly $p_right [expr {$y - 0.075}] $n_left [expr {$y + 0.075}]
        }
        foreach y [list [expr {$y_out - 0.44}] [expr {$y_out + 0.44}]] {
            li_row $vddv $ip $y
            li_row $in $vss $y
        }
        li_row $ip $in $y_out

        # input from Y in the gap, on a poly bar joining both gates
        set input_y [expr {$y_out - 0.78}]
        poly_pad $gap $input_y 0
        paint_box locali [expr {$gap - 0.165}] [expr {$y_out - 1.0}] [expr {$gap + 0.165}] $input_y
        paint_box poly [expr {$gap - 0.075}] $input_y [expr {$gap + 0.075}] [expr {$y_out + 0.295}]

        # output up to metal 2
        square mcon $gap $y_out 0.085
        via1_at $gap $y_out
    }
    return $pads
}

# continuous taps and rails of a column
proc column_rails {column} {
    global vddv_x vss_x well_right strip_bottom strip_top vss_bar vddv_bar
    set vddv [cx $column $vddv_x]
    set vss [cx $column $vss_x]
    paint_box nwell [cx $column -0.16] [expr {$strip_bottom - 0.25}] [cx $column $well_right] [expr {$strip_top + 0.25}]
    paint_box nsubdiff [expr {$vddv - 0.205}] $strip_bottom [expr {$vddv + 0.205}] $strip_top
    paint_box psubdiff [expr {$vss - 0.205}] $strip_bottom [expr {$vss + 0.205}] $strip_top
    foreach x [list $vddv $vss] {
        paint_box locali [expr {$x - 0.085}] $strip_bottom [expr {$x + 0.085}] $strip_top
    }
    for {set y [expr {$strip_bottom + 0.2}]} {$y < $strip_top - 0.15} {set y [expr {$y + 0.5}]} {
        square nsubdiffcont $vddv $y 0.085
        square psubdiffcont $vss $y 0.085
        square mcon $vddv $y 0.085
        square mcon $vss $y 0.085
    }
    paint_box metal1 [expr {$vddv - 0.17}] [expr {$strip_bottom - 0.15}] [expr {$vddv + 0.17}] [expr {$vddv_bar + 0.3}]
    paint_box metal1 [expr {$vss - 0.17}] $vss_bar [expr {$vss + 0.17}] [expr {$strip_top + 0.05}]
}

# The address lines and the predecoders' inputs, gate 0 first. The schematic's NAND3 takes WLEN, A1 and A0 on
# inputs A, B and C, so gate 2 gets WLEN.
proc low_inputs {column} {
    set a1 [expr {$column & 2 ? "AT1" : "AB1"}]
    set a0 [expr {$column & 1 ? "AT0" : "AB0"}]
    return [list $a0 $a1 WLEN]
}

proc high_inputs {column} {
    set a3 [expr {$column & 2 ? "AT3" : "AB3"}]
    set a2 [expr {$column & 1 ? "AT2" : "AB2"}]
    return [list $a2 $a3]
}

proc main {} {
    global env cells slot_lines left right bus_y address_y top vddv_x vss_x gap_x
    global dummy_out high_out low_out vss_bar vddv_bar strip_bottom
    set out $env(HUMTRIM_OUT)
    file mkdir $out
    drc off
    snap internal
    set cell humtrim_decoder

    set common {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    set cells {}
    foreach w {0.84 1.26} {
        dict set cells p$w [device_cell decoder_scratch sky130_fd_pr__pfet_01v8 w $w l 0.15 {*}$common]
    }
    foreach w {0.42 0.63 0.84 1.26} {
        dict set cells n$w [device_cell decoder_scratch sky130_fd_pr__nfet_01v8 w $w l 0.15 {*}$common]
    }

    # Slices: name, column, output height, NAND inputs, NAND widths, inverter finger widths. The driver and the
    # predriver are both 2.52/1.26, drawn as two fingers.
    set driver {1.26 0.63}
    set predriver $driver
    set slices {}
    for {set row -1} {$row < 16} {incr row} {
        lappend slices [list row$row [expr {$row % 4}] [row_y $row] 2 0.84 1.26 $driver]
    }
    for {set column 0} {$column < 4} {incr column} {
        lappend slices [list low$column $column $low_out 3 0.84 1.26 $predriver]
        lappend slices [list high$column $column $high_out 2 0.84 1.26 $predriver]
        if {$column < 3} {
            lappend slices [list load$column $column $dummy_out 2 0.84 1.26 {}]
        } else {
            lappend slices [list dummy $column $dummy_out 3 0.84 1.26 $predriver]
        }
    }

    load ${cell}_tiles
    foreach slice $slices {
        gate_slice devices {*}[lrange $slice 1 end]
    }
    flatten $cell
    load $cell

    set slot_lines {}
    set pads {}
    for {set column 0} {$column < 4} {incr column} {
        column_rails $column
    }
    foreach slice $slices {
        dict set pads [lindex $slice 0] [gate_slice wires {*}[lrange $slice 1 end]]
    }

    # Word lines: each driver reaches the right edge on the same metal 2 run, from left of column 0's outputs, so
    # the drivers of columns 1 to 3 carry a stub to the left that matches the run of column 0's.
    set wire_left [cx 0 2.2]
    for {set row -1} {$row < 16} {incr row} {
        set y [row_y $row]
        paint_box metal2 $wire_left [expr {$y - 0.07}] $right [expr {$y + 0.07}]
        set name [expr {$row < 0 ? "DWL" : "WL$row"}]
        pin $name metal2 [expr {$right - 0.4}] [expr {$y - 0.07}] $right [expr {$y + 0.07}]
    }

    # Row inputs. Metal 2 in the driver columns stays midway between word lines: 0.5 and 1.94 below an even row,
    # 0.94 and 2.38 below an odd one.
    for {set row -1} {$row < 16} {incr row} {
        set column [expr {$row % 4}]
        set high [expr {$row / 4}]
        set y [row_y $row]
        lassign [dict get $pads row$row] b a
        if {$row % 2} {
            set a_y [expr {$y - 0.94}]
            set b_y [expr {$y - 2.38}]
        } else {
            set a_y [expr {$y - 0.5}]
            set b_y [expr {$y - 1.94}]
        }
        foreach pad [list $a $b] to [list $a_y $b_y] {
            lassign $pad x from
            paint_box metal1 [expr {$x - 0.165}] $from [expr {$x + 0.165}] $to
            via1_at $x $to
        }
        if {$row < 0} {
            to_slot [lindex $a 0] $a_y $column 5
            to_rail [lindex $b 0] $b_y [cx $column $vddv_x]
        } else {
            to_slot [lindex $a 0] $a_y $column 4
            to_slot [lindex $b 0] $b_y $column $high
        }
    }

    # predecoders: inputs on a via over each pad, outputs from the gap
    set address_slots {}
    for {set column 0} {$column < 4} {incr column} {
        set gap [cx $column $gap_x]
        set free [expr {($column + 3) % 4}]

        set slots [list $column 5 $free]
        foreach pad [dict get $pads low$column] name [low_inputs $column] slot $slots {
            lassign $pad x y
            via1_at $x $y
            to_slot $x $y $column $slot address
            dict set address_slots [list $column $slot] $name
        }
        to_slot $gap $low_out $column 4

        set slots [list [expr {($column + 2) % 4}] [expr {($column + 1) % 4}]]
        foreach pad [dict get $pads high$column] name [high_inputs $column] slot $slots {
            lassign $pad x y
            via1_at $x $y
            to_slot $x $y $column $slot address
            dict set address_slots [list $column $slot] $name
        }
        to_slot $gap $high_out $column $column

        if {$column < 3} {
            # dummy-line load: A on DUMMY, B on VSS
            lassign [dict get $pads load$column] b a
            lassign $a x y
            via1_at $x $y
            to_slot $x $y $column 5
            lassign $b x y
            via1_at $x $y
            to_rail $x $y [cx $column $vss_x]
        } else {
            # dummy predecoder: A on WLEN, B and C on VDDV
            lassign [dict get $pads dummy] c b a
            lassign $a x y
            via1_at $x $y
            to_slot $x $y $column $free address
            foreach pad [list $b $c] {
                lassign $pad x y
                via1_at $x $y
                to_rail $x $y [cx $column $vddv_x]
            }
            to_slot $gap $dummy_out $column 5
        }
    }

    # HIGH and DUMMY buses between the predecoders and the drivers
    set buses {}
    for {set line 0} {$line < 5} {incr line} {
        set y [expr {$bus_y + 0.45 * $line}]
        set slot [expr {$line < 4 ? $line : 5}]
        for {set column 0} {$column < 4} {incr column} {
            via2_at [slot_x $column $slot] $y
            dict lappend slot_lines [list $column $slot ""] $y
        }
        set xs {}
        for {set column 0} {$column < 4} {incr column} {
            lappend xs [slot_x $column $slot]
        }
        paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {$y - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] [expr {$y + 0.14}]
    }

    # address buses along the top, each pin on a metal 3 stub to the top edge
    set names {WLEN AB0 AT0 AB1 AT1 AB2 AT2 AB3 AT3}
    set pin_slots {{0 4} {0 6} {0 7} {1 4} {1 6} {1 7} {2 4} {2 6} {2 7}}
    foreach name $names pin_slot $pin_slots {
        set y [expr {$address_y + 0.45 * [lsearch $names $name]}]
        set xs {}
        dict for {key value} $address_slots {
            if {$value eq $name} {
                lassign $key column slot
                via2_at [slot_x $column $slot] $y
                dict lappend slot_lines [list $column $slot address] $y
                lappend xs [slot_x $column $slot]
            }
        }
        lassign $pin_slot column slot
        set x [slot_x $column $slot]
        lappend xs $x
        via2_at $x $y
        paint_box metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] $top
        pin $name metal3 [expr {$x - 0.17}] [expr {$top - 0.34}] [expr {$x + 0.17}] $top
        paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {$y - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] [expr {$y + 0.14}]
    }

    # metal 3 slots, each from its lowest via to its highest
    dict for {key ys} $slot_lines {
        lassign $key column slot
        set x [slot_x $column $slot]
        paint_box metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
            [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    }

    # rails joined: VSS along the bottom, VDDV along the top
    paint_box metal1 [expr {[cx 0 $vss_x] - 0.17}] $vss_bar [expr {[cx 3 $vss_x] + 0.17}] [expr {$vss_bar + 0.3}]
    paint_box metal1 [expr {[cx 0 $vddv_x] - 0.17}] $vddv_bar [expr {[cx 3 $vddv_x] + 0.17}] [expr {$vddv_bar + 0.3}]
    pin VSS metal1 [expr {[cx 0 $vss_x] - 0.17}] $vss_bar [expr {[cx 0 $vss_x] + 0.17}] [expr {$vss_bar + 0.3}]
    pin VDDV metal1 [expr {[cx 0 $vddv_x] - 0.17}] $vddv_bar [expr {[cx 0 $vddv_x] + 0.17}] [expr {$vddv_bar + 0.3}]

    set errors [write_cell $cell $out]
    if {$errors} {
        error "$errors drc errors"
    }
}

if {[catch {main} message]} {
    puts stderr "humtrim_decoder: $message"
    exit 1
}
quit -noprompt
