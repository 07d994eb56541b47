# humtrim and humtrim32 core layout: an array for each code file, the precharge row with its keepers and the
# replica column
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/humtrim_core.tcl
# with HUMTRIM_CODES (code files of 16 or 32 words) and HUMTRIM_OUT (output folder) in the environment.
#
# All three cells of a macro share one origin, the centre of cell (row 0, column 0), so its core is the three
# placed at 0 0. In humtrim, columns sit at x = 0.9 * bit and the replica pair at columns 16 and 17. humtrim32
# has 32 columns, two words side by side in each row; the word-line strap's contacts and a substrate strap take
# two column places after column 15, and the strap's far contacts one more before the replica pair. Two rows
# share a source row, so a pair of rows takes 1.44 um and the dummy row is row -1 below row 0. Every bitline
# has a metal 2 shield half a pitch to each side, on VSS in the array and the replica and on VDDV in the
# precharge row.

source [file join [file dirname [info script]] drawing.tcl]

# cell grid (um)
set pitch 0.9
set pair 1.44
set twin 0.44
set contact_offset 0.22
set rows 16

# Word-line poly contacts are staggered, because the gates of a pair are too close for two pads side by side.
set contact_even -1.5
set contact_odd -2.1

# substrate straps, array and core edges
set strap_left -0.9
set array_top [expr {7 * $pair + 0.94}]

# precharge row
set precharge_y 11.945

# Margin-read keeper gate length. The keeper stays one finger of 0.42 um to fit the column pitch, and the row
# grows upwards with its length.
set keeper_length 0.35

# detector: rails and input contact height
set detector_vss 5.725
set detector_vddv 10.5
set detector_input 7.7
set detector_nfet_top 7.2
set detector_pfet_top 10.025

# Implants grow from each cell's own diffusion. The array's n+ implant is taken up to the replica column's and
# the dummy row's by a mask hint, because a gap between them would be narrower than the implant spacing.
# Each cell gets a hint of one rectangle, because Magic 8.3.629 drops the second rectangle of a hint in some cells.
proc mask_hints {layer rectangles} {
    set values {}
    foreach value $rectangles {
        lappend values [expr {round($value / 0.005)}]
    }
    property MASKHINTS_$layer $values
}

# row r belongs to pair r/2; Tcl rounds down, so row -1 is the upper row of pair -1
proc row_y {row} {
    global pair twin
    return [expr {($row / 2) * $pair + ($row % 2) * $twin}]
}

proc drain_y {row} {
    global contact_offset
    if {$row % 2} {
        return [expr {[row_y $row] + $contact_offset}]
    }
    return [expr {[row_y $row] - $contact_offset}]
}

proc source_y {row} {
    global pair twin
    return [expr {($row / 2) * $pair + $twin / 2}]
}

proc column_x {column} {
    global pitch strap_column columns
    set place $column
    if {$strap_column ne ""} {
        if {$column >= $strap_column} {
            incr place 2
        }
        if {$column >= $columns} {
            incr place
        }
    }
    return [expr {$place * $pitch}]
}

# Grid of one macro, from its word count. A 32-column row is too wide for the taps at its ends alone: the
# array's middle columns would be more than 15 um from a substrate tap (LU.2), so humtrim32 has a strap in the
# place of a column between columns 15 and 16, in the array, the dummy row and the precharge row. humtrim32's
# word lines are strapped in metal 3 (see word_line_strap), which takes a second column place left of the
# substrate strap and one more between the last column and the replica pair, for the strap's contacts. The
# substrate strap keeps the right one, so that column 31 stays within 15 um of it.
proc macro_size {words} {
    global macro columns ways strap_column strap_middle pitch strap_contacts
    global array_right strap_right load_tie detector_gates
    set ways [expr {$words / 16}]
    set columns [expr {16 * $ways}]
    if {$ways == 1} {
        set macro humtrim
        set strap_column ""
        set strap_middle ""
        set strap_contacts {}
    } else {
        set macro humtrim$words
        set strap_column 16
        set strap_middle [expr {($strap_column + 1) * $pitch}]
        set strap_contacts [list [expr {$strap_column * $pitch}] [expr {[column_x [expr {$columns - 1}]] + $pitch}]]
    }
    set outer [column_x [expr {$columns + 1}]]
    set array_right [expr {[column_x [expr {$columns - 1}]] + $pitch / 2.0}]
    set strap_right [expr {$outer + 1.5}]

    # replica load gates, tied to VSS at the right of the pair
    set load_tie [expr {$outer + 0.8}]

    # detector: gate x of each inverter
    set detector_gates [list [expr {$outer + 2.7}] [expr {$outer + 4.2}] [expr {$outer + 5.7}]]
}

# turned a quarter so the gate runs across, drain up or down
proc place_row {cell x y up} {
    if {$up} {
        getcell $cell child 0 0 parent [um $x] [um $y] 90
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y] 270
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc tap {diffusion contact x y} {
    square $diffusion $x $y 0.205
    square $contact $x $y 0.085
    paint_box locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

proc ptap {x y} {
    tap psubdiff psubdiffcont $x $y
}

proc ntap {x y} {
    tap nsubdiff nsubdiffcont $x $y
}

# poly pad with its contact, li and a metal 1 pad
proc poly_contact {x y} {
    paint_box poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square polycont $x $y 0.085
    paint_box locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# contacted drain up to a bitline on metal 2
proc drain_to_bitline {x y} {
    square mcon $x $y 0.085
    paint_box metal1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

# a programmed 1: the drain keeps its diffusion and loses its contact and li pad
proc open_drain {x y} {
    erase_box ndiffc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box ndiff [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    erase_box locali [expr {$x - 0.23}] [expr {$y - 0.085}] [expr {$x + 0.23}] [expr {$y + 0.085}]
}

# poly between the gates of columns first..last
proc gate_line {y first last} {
    for {set column $first} {$column < $last} {incr column} {
        paint_box poly [expr {[column_x $column] + 0.3}] [expr {$y - 0.075}] \
            [expr {[column_x [expr {$column + 1}]] - 0.3}] [expr {$y + 0.075}]
    }
}

# word line from its contact at the left through the gates of columns first..last
proc word_line {y contact_x first last} {
    paint_box poly $contact_x [expr {$y - 0.075}] [expr {[column_x $first] - 0.3}] [expr {$y + 0.075}]
    gate_line $y $first $last
    poly_contact $contact_x $y
}

# Word-line lag. Poly is about 290 Ohm a column, and each column loads the line with a cell gate (about 0.8 fF)
# and about 0.5 fF of poly and metal over it, so the far end lags the near end by R C N (N + 1) / 2 at most
# (Elmore), about 0.7 of that at half rail for the driver's edge:
#   humtrim, 16 columns (the dummy row 17): Elmore 51 ps, about 37 ps at half rail. The decoder bench, whose
#     poly is at the kit's high sheet resistance (321 Ohm a column), gives 41 ps at ss, 44 ps at tt, 46 ps at ff.
#   humtrim32, 32 columns and the strap (the dummy row 34): Elmore about 210 ps, about 150 ps at half rail. The
#     decoder bench gives 154 ps at ss.
# humtrim's lines stay poly. humtrim32's lines and its dummy row are strapped in metal 3, contacted at the near
# end, in the middle beside the substrate strap and at the far end before the replica pair, so no point is more
# than eight columns of poly from a contact: about a sixteenth of the lag, 10 ps.
#
# A pair's two rows are only 0.44 um apart, so the straps sit 0.1 um away from their rows, outwards from the
# pair's source row, and the middle and far contacts step the same way off the line, into the gap between pairs,
# to stay clear of the source rows on metal 1.
proc word_line_strap {row near_x} {
    global strap_contacts
    if {![llength $strap_contacts]} {
        return
    }
    set y [row_y $row]
    set side [expr {$row % 2 ? 1 : -1}]
    set strap_y [expr {$y + 0.1 * $side}]
    set pad_y [expr {$y + 0.21 * $side}]
    set contacts [list [list $near_x $y]]
    foreach x $strap_contacts {
        paint_box poly [expr {$x - 0.165}] [expr {min($y, $pad_y) - 0.075}] [expr {$x + 0.165}] [expr {max($y, $pad_y) + 0.075}]
        poly_contact $x $pad_y
        lappend contacts [list $x $pad_y]
    }
    foreach contact $contacts {
        lassign $contact x contact_y
        square via1 $x $contact_y 0.13
        paint_box metal1 [expr {$x - 0.165}] [expr {$contact_y - 0.13}] [expr {$x + 0.165}] [expr {$contact_y + 0.13}]
        paint_box metal2 [expr {$x - 0.165}] [expr {$contact_y - 0.13}] [expr {$x + 0.165}] [expr {$contact_y + 0.13}]
        paint_box metal2 [expr {$x - 0.14}] [expr {min($contact_y, $strap_y) - 0.185}] [expr {$x + 0.14}] \
            [expr {max($contact_y, $strap_y) + 0.185}]
        square via2 $x $strap_y 0.14
    }
    paint_box metal3 [expr {$near_x - 0.165}] [expr {$strap_y - 0.165}] [expr {[lindex $strap_contacts end] + 0.165}] \
        [expr {$strap_y + 0.165}]
}

# source row on metal 1, one contact a column
proc source_row {y first last x0 x1} {
    for {set column $first} {$column <= $last} {incr column} {
        square mcon [column_x $column] $y 0.085
    }
    paint_box metal1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}

# taps in the gaps between pairs, on a metal 1 strap
proc strap {x first_gap last_gap} {
    global pair
    for {set gap $first_gap} {$gap <= $last_gap} {incr gap} {
        ptap $x [expr {$gap * $pair + 0.94}]
    }
    paint_box metal1 [expr {$x - 0.17}] [expr {$first_gap * $pair + 0.735}] \
        [expr {$x + 0.17}] [expr {$last_gap * $pair + 1.145}]
}

# Shields sit half a pitch either side of each bitline. Positions are rounded to the nanometre, so a shield that
# two neighbours share is drawn once.
proc shield_positions {first last} {
    global pitch
    set positions {}
    for {set column $first} {$column <= $last} {incr column} {
        foreach side {-0.5 0.5} {
            lappend positions [format %.3f [expr {[column_x $column] + $side * $pitch}]]
        }
    }
    return [lsort -real -unique $positions]
}

# metal 2 shield from y0 to y1, with a via and its metal 2 pad onto the metal 1 rail at each tie height
proc shield {x y0 y1 ties} {
    paint_box metal2 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] $y1
    foreach y $ties {
        paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        square via1 $x $y 0.13
    }
}

proc read_code {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set words {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set content [string trim [lindex [split [string map {// \x01} $line] \x01] 0]]
        if {$content eq ""} {
            continue
        }
        if {![regexp {^[0-9A-Fa-f]{4}$} $content]} {
            error "$path:$number: '$content' is not one word of four hex digits"
        }
        lappend words [expr {"0x$content"}]
    }
    if {[llength $words] ni {16 32}} {
        error "$path: [llength $words] words, 16 or 32 needed"
    }
    return $words
}

# Bit c of row r is the cell in column c. A row holds one word, or in humtrim32 the words 2r and 2r + 1 with
# bit i of each in columns 2i and 2i + 1.
proc code_rows {words} {
    global rows ways columns
    set patterns {}
    for {set row 0} {$row < $rows} {incr row} {
        set pattern 0
        for {set column 0} {$column < $columns} {incr column} {
            set word [lindex $words [expr {$row * $ways + $column % $ways}]]
            set bit [expr {($word >> ($column / $ways)) & 1}]
            set pattern [expr {$pattern | ($bit << $column)}]
        }
        lappend patterns $pattern
    }
    return $patterns
}

proc array_cell {name words nfet out} {
    global macro columns rows strap_left strap_middle array_right array_top contact_even contact_odd strap_contacts
    set cell ${macro}_array_$name

    load ${cell}_tiles
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place_row $nfet [column_x $column] [row_y $row] [expr {$row % 2}]
        }
    }
    flatten $cell
    load $cell

    # code: a 0 is contacted to its bitline, a 1 floats
    set words [code_rows $words]
    for {set row 0} {$row < $rows} {incr row} {
        set word [lindex $words $row]
        for {set column 0} {$column < $columns} {incr column} {
            if {($word >> $column) & 1} {
                open_drain [column_x $column] [drain_y $row]
            } else {
                drain_to_bitline [column_x $column] [drain_y $row]
            }
        }
    }

    for {set row 0} {$row < $rows} {incr row} {
        set contact [expr {$row % 2 ? $contact_odd : $contact_even}]
        word_line [row_y $row] $contact 0 [expr {$columns - 1}]
        if {[llength $strap_contacts]} {
            # on to the far contact
            set y [row_y $row]
            paint_box poly [expr {[column_x [expr {$columns - 1}]] + 0.3}] [expr {$y - 0.075}] \
                [lindex $strap_contacts end] [expr {$y + 0.075}]
        }
        word_line_strap $row $contact
        pin WL$row metal1 [expr {$contact - 0.145}] [expr {[row_y $row] - 0.145}] \
            [expr {$contact + 0.145}] [expr {[row_y $row] + 0.145}]
    }

    # In humtrim the shield between the last column and the replica pair is drawn here and in the replica, so that
    # each cell's own extraction sees it; humtrim32's far strap contacts part the two. The source rows run on under
    # its vias, over the replica's own rows.
    set ties {}
    for {set row 0} {$row < $rows} {incr row 2} {
        source_row [source_y $row] 0 [expr {$columns - 1}] [expr {$strap_left - 0.17}] [expr {$array_right + 0.2}]
        lappend ties [source_y $row]
    }
    # no tap in the top gap, where its p+ implant would come too close to the precharge row's
    strap $strap_left -1 6
    paint_box metal1 [expr {$strap_left - 0.17}] 9.5 [expr {$strap_left + 0.17}] $array_top
    if {$strap_middle eq ""} {
        mask_hints NSDM [list -0.335 -0.51 [expr {[column_x $columns] - 0.335}] 11.01]
    } else {
        # the left half meets the dummy row by the replica's hint
        strap $strap_middle -1 6
        mask_hints NSDM [list [expr {$strap_middle + 0.565}] -0.51 [expr {[column_x $columns] - 0.335}] 11.01]
    }
    pin VSS metal1 [expr {$strap_left - 0.17}] [expr {$array_top - 0.2}] [expr {$strap_left + 0.17}] [expr {$array_top + 0.2}]

    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        paint_box metal2 [expr {$x - 0.13}] [expr {[drain_y 0] - 0.16}] [expr {$x + 0.13}] $array_top
        pin BL$column metal2 [expr {$x - 0.13}] [expr {$array_top - 0.26}] [expr {$x + 0.13}] $array_top
    }

    # bitline shields on VSS
    foreach x [shield_positions 0 [expr {$columns - 1}]] {
        shield $x [expr {[drain_y 0] - 0.16}] $array_top $ties
    }

    return [write_cell $cell $out]
}

# Each keeper stands on its column's precharge pfet and shares its source diffusion. The well is tapped at both
# ends of the row, left of column 0 and above the replica pair, which has no keepers, and in humtrim32 also at
# the middle strap.
proc precharge_cell {pfet keeper out} {
    global macro columns array_top precharge_y keeper_length contact_even strap_left strap_middle
    set cell ${macro}_precharge
    set bitlines [expr {$columns + 2}]
    set drain [expr {$precharge_y - 0.22}]
    set source [expr {$precharge_y + 0.22}]
    # diffusion contacts are 0.145 from the gate edge
    set keeper_y [expr {$source + $keeper_length / 2.0 + 0.145}]
    set keeper_drain [expr {$keeper_y + $keeper_length / 2.0 + 0.145}]
    # A short keeper would bring the taps within poly.5 of the KEEP_N line, so they never sit lower than this.
    set tap_y [expr {max($keeper_drain, $keeper_y + 0.335)}]
    set right [column_x [expr {$bitlines - 1}]]
    set replica [column_x $columns]

    load ${cell}_tiles
    for {set column 0} {$column < $bitlines} {incr column} {
        place_row $pfet [column_x $column] $precharge_y 0
    }
    for {set column 0} {$column < $columns} {incr column} {
        place_row $keeper [column_x $column] $keeper_y 1
    }
    flatten $cell
    load $cell

    paint_box nwell [expr {$strap_left - 0.4}] 11.4 [expr {$right + 0.6}] [expr {$tap_y + 0.385}]

    word_line $precharge_y $contact_even 0 [expr {$bitlines - 1}]
    pin PRE_N metal1 [expr {$contact_even - 0.145}] [expr {$precharge_y - 0.145}] \
        [expr {$contact_even + 0.145}] [expr {$precharge_y + 0.145}]
    word_line $keeper_y $contact_even 0 [expr {$columns - 1}]
    pin KEEP_N metal1 [expr {$contact_even - 0.145}] [expr {$keeper_y - 0.145}] \
        [expr {$contact_even + 0.145}] [expr {$keeper_y + 0.145}]

    # drains up to the bitlines, the replica pair joined on metal 1
    for {set column 0} {$column < $bitlines} {incr column} {
        set x [column_x $column]
        drain_to_bitline $x $drain
        if {$column < $columns} {
            drain_to_bitline $x $keeper_drain
            paint_box metal2 [expr {$x - 0.13}] $array_top [expr {$x + 0.13}] [expr {$keeper_drain + 0.16}]
            pin BL$column metal2 [expr {$x - 0.13}] $array_top [expr {$x + 0.13}] [expr {$array_top + 0.26}]
        } else {
            paint_box metal2 [expr {$x - 0.13}] $array_top [expr {$x + 0.13}] [expr {$drain + 0.16}]
        }
    }
    paint_box metal1 [expr {$replica - 0.17}] [expr {$drain - 0.13}] [expr {$right + 0.17}] [expr {$drain + 0.13}]
    pin RBL metal2 [expr {$replica - 0.13}] $array_top [expr {$replica + 0.13}] [expr {$array_top + 0.26}]

    # sources on one VDDV rail, with the well taps at the keepers' drain height or above
    for {set column 0} {$column < $bitlines} {incr column} {
        square mcon [column_x $column] $source 0.085
    }
    paint_box metal1 [expr {$strap_left - 0.145}] [expr {$source - 0.145}] [expr {$right + 0.65}] [expr {$source + 0.145}]
    ntap $strap_left $tap_y
    paint_box metal1 [expr {$strap_left - 0.145}] $source [expr {$strap_left + 0.145}] $tap_y
    if {$strap_middle ne ""} {
        ntap $strap_middle $tap_y
        paint_box metal1 [expr {$strap_middle - 0.145}] $source [expr {$strap_middle + 0.145}] $tap_y
    }
    ntap $replica $tap_y
    ntap $right $tap_y
    paint_box metal1 [expr {$replica - 0.145}] $source [expr {$right + 0.145}] [expr {$tap_y + 0.145}]
    pin VDDV metal1 -0.4 [expr {$source - 0.145}] 0.4 [expr {$source + 0.145}]

    # Bitline shields go on VDDV, the only rail in this row. Those beside a data bitline run up past the keepers
    # with it, and the replica pair's own stop at the rail.
    set data_shields [shield_positions 0 [expr {$columns - 1}]]
    foreach x [shield_positions 0 [expr {$bitlines - 1}]] {
        if {$x in $data_shields} {
            shield $x $array_top [expr {$keeper_drain + 0.16}] [list $source]
        } else {
            shield $x $array_top [expr {$source + 0.16}] [list $source]
        }
    }

    return [write_cell $cell $out]
}

# one inverter of the detector: gate at x, nfet and pfet with their source on the left, output on the right
proc inverter {x nfet nfet_w nfet_contact pfet pfet_w} {
    global detector_vss detector_vddv detector_input detector_nfet_top detector_pfet_top
    set nfet_y [expr {$detector_nfet_top - $nfet_w / 2.0}]
    set pfet_y [expr {$detector_pfet_top - $pfet_w / 2.0}]
    place $nfet $x $nfet_y
    place $pfet $x $pfet_y
    set pfet_bottom [expr {$detector_pfet_top - $pfet_w}]

    # gate from nfet to pfet, input contact on the source side
    paint_box poly [expr {$x - 0.075}] [expr {$detector_nfet_top + 0.05}] [expr {$x + 0.075}] [expr {$pfet_bottom - 0.05}]
    set input [expr {$x - 0.25}]
    paint_box poly [expr {$input - 0.165}] [expr {$detector_input - 0.135}] $x [expr {$detector_input + 0.135}]
    square polycont $input $detector_input 0.085
    paint_box locali [expr {$input - 0.165}] [expr {$detector_input - 0.085}] [expr {$input + 0.165}] [expr {$detector_input + 0.085}]
    square mcon $input $detector_input 0.085
    paint_box metal1 [expr {$input - 0.16}] [expr {$detector_input - 0.145}] [expr {$input + 0.16}] [expr {$detector_input + 0.145}]

    # sources to the rails on li
    paint_box locali [expr {$x - $nfet_contact - 0.085}] $detector_vss [expr {$x - $nfet_contact + 0.085}] $nfet_y
    paint_box locali [expr {$x - 0.305}] $pfet_y [expr {$x - 0.135}] $detector_vddv

    # output on metal 1, from the nfet drain to the pfet drain
    square mcon [expr {$x + $nfet_contact}] $nfet_y 0.085
    square mcon [expr {$x + 0.22}] [expr {$pfet_bottom + 0.2}] 0.085
    paint_box metal1 [expr {$x + 0.075}] [expr {$nfet_y - 0.145}] [expr {$x + $nfet_contact + 0.145}] [expr {$pfet_bottom + 0.345}]
    return [list [expr {$x + 0.075}] [expr {$x + $nfet_contact + 0.145}]]
}

proc replica_cell {nfet detector_cells out} {
    global macro ways columns rows strap_left strap_middle strap_column strap_right array_right array_top contact_even load_tie
    global detector_gates detector_vss detector_vddv detector_input
    set cell ${macro}_replica
    set active $columns
    set outer [expr {$columns + 1}]

    load ${cell}_tiles
    for {set column 0} {$column < $columns + 2} {incr column} {
        place_row $nfet [column_x $column] [row_y -1] 1
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach column [list $active $outer] {
            place_row $nfet [column_x $column] [row_y $row] [expr {$row % 2}]
        }
    }
    lassign $detector_cells sense_n sense_p buffer_n buffer_p driver_n driver_p
    lassign $detector_gates sense_x buffer_x driver_x
    set outputs [list \
        [inverter $sense_x $sense_n 0.42 0.395 $sense_p 1.68] \
        [inverter $buffer_x $buffer_n 0.42 0.22 $buffer_p 0.84] \
        [inverter $driver_x $driver_n 1.0 0.22 $driver_p 2.0]]
    flatten $cell
    load $cell

    # dummy row: drains left open under the data columns, the active cell at its far end
    for {set column 0} {$column < $columns} {incr column} {
        open_drain [column_x $column] [drain_y -1]
    }
    word_line [row_y -1] $contact_even 0 $active
    word_line_strap -1 $contact_even
    pin DWL metal1 [expr {$contact_even - 0.145}] [expr {[row_y -1] - 0.145}] \
        [expr {$contact_even + 0.145}] [expr {[row_y -1] + 0.145}]

    # replica pair: every drain on its column's bitline, every gate but the active one on VSS
    foreach column [list $active $outer] {
        set x [column_x $column]
        for {set row -1} {$row < $rows} {incr row} {
            drain_to_bitline $x [drain_y $row]
        }
        paint_box metal2 [expr {$x - 0.13}] [expr {[drain_y -1] - 0.16}] [expr {$x + 0.13}] $array_top
    }
    for {set row 0} {$row < $rows} {incr row 2} {
        set lower [row_y $row]
        set upper [row_y [expr {$row + 1}]]
        foreach y [list $lower $upper] {
            gate_line $y $active $outer
            paint_box poly [expr {[column_x $outer] + 0.3}] [expr {$y - 0.075}] $load_tie [expr {$y + 0.075}]
        }
        paint_box poly [expr {$load_tie - 0.165}] [expr {$lower - 0.075}] [expr {$load_tie + 0.165}] [expr {$upper + 0.075}]
        poly_contact $load_tie [source_y $row]
    }
    set y [row_y -1]
    paint_box poly [expr {[column_x $outer] + 0.3}] [expr {$y - 0.075}] $load_tie [expr {$y + 0.075}]
    paint_box poly [expr {$load_tie - 0.165}] [source_y -1] [expr {$load_tie + 0.165}] [expr {$y + 0.075}]
    poly_contact $load_tie [source_y -1]

    # sources and substrate
    for {set row 0} {$row < $rows} {incr row 2} {
        source_row [source_y $row] $active $outer [expr {$array_right - 0.2}] [expr {$strap_right + 0.17}]
    }
    source_row [source_y -1] 0 $outer [expr {$strap_left - 0.17}] [expr {$strap_right + 0.17}]
    ptap $strap_left -1.75
    paint_box metal1 [expr {$strap_left - 0.17}] -1.955 [expr {$strap_left + 0.17}] [source_y -1]
    if {$strap_middle ne ""} {
        ptap $strap_middle -1.75
        paint_box metal1 [expr {$strap_middle - 0.17}] -1.955 [expr {$strap_middle + 0.17}] [source_y -1]

        # dummy row's implant up to that of the array's left half, whose hint covers only the right half
        mask_hints NSDM [list -0.335 -0.51 [expr {[column_x [expr {$strap_column - 1}]] + 0.335}] -0.49]
    }
    ptap $strap_right -1.75
    strap $strap_right -1 7
    paint_box metal1 [expr {$strap_right - 0.17}] -1.955 [expr {$strap_right + 0.17}] 0
    pin VSS metal1 [expr {$strap_right - 0.17}] [expr {$array_top - 0.2}] [expr {$strap_right + 0.17}] [expr {$array_top + 0.2}]

    # RBL: the pair joined at the top and down to the detector input
    set x [column_x $active]
    set input [expr {$sense_x - 0.25}]
    if {$ways == 1} {
        paint_box metal2 [expr {$x - 0.13}] [expr {$array_top - 0.26}] [expr {$input + 0.13}] $array_top
    } else {
        # humtrim32's detector sees RBL through the column mux, so its input is a port of its own (RSB)
        paint_box metal2 [expr {$x - 0.13}] [expr {$array_top - 0.26}] [expr {[column_x $outer] + 0.13}] $array_top
    }
    paint_box metal2 [expr {$input - 0.13}] [expr {$detector_input - 0.16}] [expr {$input + 0.13}] $array_top
    square via1 $input $detector_input 0.13
    pin RBL metal2 [expr {$x - 0.13}] [expr {$array_top - 0.26}] [expr {$x + 0.13}] $array_top
    if {$ways > 1} {
        pin RSB metal2 [expr {$input - 0.13}] [expr {$array_top - 0.26}] [expr {$input + 0.13}] $array_top
    }

    # Both bitlines of the pair are shielded on each side as a data bitline is, so that the pair and a data bitline
    # gain ground capacitance in the same proportion. Shields under the RBL join stop a metal 2 space short of it.
    if {$ways == 1} {
        set join_right [expr {$input + 0.13}]
    } else {
        set join_right [expr {[column_x $outer] + 0.13}]
    }
    set ties [list [source_y -1]]
    for {set row 0} {$row < $rows} {incr row 2} {
        lappend ties [source_y $row]
    }
    foreach shield_x [shield_positions $active $outer] {
        set top $array_top
        if {$shield_x + 0.07 + 0.14 > $x - 0.13 && $shield_x - 0.07 - 0.14 < $join_right} {
            set top [expr {$array_top - 0.4}]
        }
        shield $shield_x [expr {[source_y -1] - 0.16}] $top $ties
    }

    # detector: inverter outputs to the next inputs, rails with their taps
    set left [expr {$sense_x - 0.7}]
    set right [expr {$driver_x + 0.6}]
    foreach from [lrange $outputs 0 1] to [list $buffer_x $driver_x] {
        paint_box metal1 [lindex $from 0] [expr {$detector_input - 0.145}] [expr {$to - 0.25}] [expr {$detector_input + 0.145}]
    }
    lassign [lindex $outputs 2] x0 x1
    pin RDONE metal1 $x0 [expr {$detector_input - 0.145}] $x1 [expr {$detector_input + 0.145}]

    paint_box psubdiff $left [expr {$detector_vss - 0.205}] $right [expr {$detector_vss + 0.205}]
    paint_box locali $left [expr {$detector_vss - 0.085}] $right [expr {$detector_vss + 0.085}]
    paint_box nwell $left 7.845 $right [expr {$detector_vddv + 0.385}]
    paint_box nsubdiff [expr {$left + 0.18}] [expr {$detector_vddv - 0.205}] [expr {$right - 0.18}] [expr {$detector_vddv + 0.205}]
    paint_box locali [expr {$left + 0.18}] [expr {$detector_vddv - 0.085}] [expr {$right - 0.18}] [expr {$detector_vddv + 0.085}]
    for {set x [expr {$left + 0.4}]} {$x < $right - 0.3} {set x [expr {$x + 0.5}]} {
        square psubdiffcont $x $detector_vss 0.085
        square mcon $x $detector_vss 0.085
        square nsubdiffcont $x $detector_vddv 0.085
        square mcon $x $detector_vddv 0.085
    }
    paint_box metal1 [expr {$strap_right - 0.17}] [expr {$detector_vss - 0.205}] $right [expr {$detector_vss + 0.205}]
    paint_box metal1 $left [expr {$detector_vddv - 0.205}] $right [expr {$detector_vddv + 0.205}]
    pin VDDV metal1 $left [expr {$detector_vddv - 0.205}] [expr {$left + 0.4}] [expr {$detector_vddv + 0.205}]

    return [write_cell $cell $out]
}

proc main {} {
    global env keeper_length
    set out $env(HUMTRIM_OUT)
    file mkdir $out
    drc off
    snap internal

    set common {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    set nfet [device_cell humtrim_scratch sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 {*}$common]
    set pfet [device_cell humtrim_scratch sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 {*}$common]
    set keeper [device_cell humtrim_scratch sky130_fd_pr__pfet_01v8 w 0.42 l $keeper_length {*}$common]
    set detector {}
    foreach {type w l} {
        nfet_01v8 0.42 0.5  pfet_01v8 1.68 0.15
        nfet_01v8 0.42 0.15 pfet_01v8 0.84 0.15
        nfet_01v8 1.0 0.15  pfet_01v8 2.0 0.15
    } {
        lappend detector [device_cell humtrim_scratch sky130_fd_pr__$type w $w l $l {*}$common]
    }

    set errors 0
    foreach path $env(HUMTRIM_CODES) {
        set name [file rootname [file tail $path]]
        set words [read_code $path]
        macro_size [llength $words]
        incr errors [array_cell $name $words $nfet $out]
    }
    foreach words {16 32} {
        macro_size $words
        incr errors [precharge_cell $pfet $keeper $out]
        incr errors [replica_cell $nfet $detector $out]
    }
    if {$errors} {
        error "$errors drc errors"
    }
}

if {[catch {main} message]} {
    puts stderr "humtrim_core: $message"
    exit 1
}
quit -noprompt
