# humtrim and humtrim32 read control: humtrim_ctrl and humtrim32_ctrl
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/humtrim_ctrl.tcl
# with HUMTRIM_OUT (output folder) in the environment.
#
# Each cell is two rows of device columns, an nfet below and a pfet above, between a VSS rail at the bottom of the
# row and a VDDV rail at its top. The address flops (and humtrim32's column flop) fill the bottom row, the clock
# pair, the margin flop and the read logic the top one. A terminal reaches its net on a short metal 2 lane, and
# the lanes of a net are joined by a metal 3 track packed over the row's own devices wherever it fits. Only the
# clock pair's outputs cross between the rows, on metal 2 lanes left of the first column, and WLEN, which drops
# through a free lane of the bottom row to its pin.
#
# CLK, A, MR and PD enter on metal 3 at the left edge, the address lines and WLEN leave on metal 2 at the bottom
# towards the decoder, and PRE_N, KEEP_N, SAE, SEL0, SEL1, RDONE and DWL meet the right edge on metal 3. The
# SAE and KEEP_N gates stand at the right end next to DWL's pin.

source [file join [file dirname [info script]] drawing.tcl]

# row geometry (um)
set vss_y 0.24
set vddv_y 6.47
set rail_half 0.24
set n_top 2.4
set p_bottom 3.95
set n_gate_y 2.8
set p_gate_y 3.55
set nwell_bottom 3.2
set nwell_top 6.89
set n_max 1.5
set p_max 2.0

# lanes and tracks
set lane_space 0.42
set lane_half 0.07
set track_pitch 0.7
set long_pitch 0.7
set track_half 0.17
set first_track 0.55
set track_slots 9
set track_centre 3.35
set long_span 30

proc contact_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}


# ---- columns -------------------------------------------------------------------------------

# A column is a dict with keys n and p, each a device {w l gate left right} or empty. The script may swap a
# device's left and right to keep each lane on one net.
set columns {}

# Devices wider than a row allows are drawn as equal fingers, side by side in columns of their own; an nfet and a
# pfet share the first columns.
proc column {n p} {
    global n_max p_max
    set fingers {}
    foreach device [list $n $p] limit [list $n_max $p_max] {
        if {$device eq ""} {
            lappend fingers 0
        } else {
            lappend fingers [expr {int(ceil([lindex $device 0] / $limit - 1e-9))}]
        }
    }
    set count [tcl::mathfunc::max {*}$fingers]
    for {set i 0} {$i < $count} {incr i} {
        set pair {}
        foreach device [list $n $p] k $fingers {
            if {$i < $k} {
                lset device 0 [format %.2f [expr {[lindex $device 0] / $k}]]
                lappend pair $device
            } else {
                lappend pair {}
            }
        }
        dict lappend ::columns $::part [dict create n [lindex $pair 0] p [lindex $pair 1]]
    }
}

proc nfet {w gate a b {l 0.15}} {
    return [list $w $l $gate $a $b]
}

proc pfet {w gate a b {l 0.15}} {
    return [list $w $l $gate $a $b]
}

proc inv {a y wn wp {l 0.15}} {
    column [nfet $wn $a VSS $y $l] [pfet $wp $a VDDV $y $l]
}

proc pass {a y on off {w 0.42}} {
    column [nfet $w $on $a $y] [pfet $w $off $a $y]
}


# ---- placement -------------------------------------------------------------------------------

# Net that a lane must carry for a terminal: empty where the terminal reaches its own rail on local interconnect.
proc lane_net {row net} {
    if {($row eq "n" && $net eq "VSS") || ($row eq "p" && $net eq "VDDV")} {
        return ""
    }
    return $net
}

# Orientation of one column: a list {n_flip p_flip}, or empty if every one puts two nets on a lane.
proc orient {n p} {
    foreach n_flip {0 1} {
        foreach p_flip {0 1} {
            set ok 1
            foreach side {0 1} {
                set nets {}
                if {$n ne ""} {
                    set net [lane_net n [lindex $n [expr {3 + ($side ^ $n_flip)}]]]
                    if {$net ne ""} {
                        lappend nets $net
                    }
                }
                if {$p ne ""} {
                    set net [lane_net p [lindex $p [expr {3 + ($side ^ $p_flip)}]]]
                    if {$net ne ""} {
                        lappend nets $net
                    }
                }
                if {[llength [lsort -unique $nets]] > 1} {
                    set ok 0
                }
            }
            if {$ok} {
                return [list $n_flip $p_flip]
            }
        }
    }
    return {}
}

# A column that can't share its lanes, or whose devices differ in length, is split into two.
proc split_columns {columns} {
    set result {}
    foreach column $columns {
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n ne "" && $p ne "" && ([orient $n $p] eq "" || [lindex $n 1] != [lindex $p 1])} {
            lappend result [dict create n $n p {}] [dict create n {} p $p]
        } else {
            lappend result $column
        }
    }
    return $result
}

# Lanes of a column, relative to its gate: a list of {offset row net y} for every terminal and gate contact.
proc column_lanes {column} {
    global n_top p_bottom n_gate_y p_gate_y lane_space
    set n [dict get $column n]
    set p [dict get $column p]
    lassign [orient $n $p] n_flip p_flip
    set l [lindex [expr {$n ne "" ? $n : $p}] 1]
    set d [contact_offset $l]
    set lanes {}
    set shared [expr {$n ne "" && $p ne "" && [lindex $n 2] eq [lindex $p 2]}]
    if {$n ne ""} {
        lassign $n w l gate a b
        if {$n_flip} {
            lassign [list $b $a] a b
        }
        set y [expr {$n_top - $w / 2.0}]
        lappend lanes [list [expr {-$d - $lane_space}] gate $gate $n_gate_y]
        lappend lanes [list [expr {-$d}] n $a $y] [list $d n $b $y]
    }
    if {$p ne ""} {
        lassign $p w l gate a b
        if {$p_flip} {
            lassign [list $b $a] a b
        }
        set y [expr {$p_bottom + $w / 2.0}]
        if {!$shared} {
            lappend lanes [list [expr {$d + $lane_space}] gate $gate $p_gate_y]
        }
        lappend lanes [list [expr {-$d}] p $a $y] [list $d p $b $y]
    }
    return $lanes
}

proc column_extent {column} {
    set offsets {}
    foreach lane [column_lanes $column] {
        lappend offsets [lindex $lane 0]
    }
    return [list [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets]]
}

# Gate x of every column: its leftmost lane one lane space from the previous column's rightmost, and its
# diffusion at least 0.3 um from the last one in the same row.
proc place_columns {columns left_margin {gap ""}} {
    global lane_space
    set xs {}
    set right_lane [expr {$left_margin - $lane_space}]
    set edges {n -100 p -100}
    foreach column $columns {
        lassign [column_extent $column] low high
        # a free lane at the gap, for a wire passing through the row
        if {$gap ne "" && $right_lane + $lane_space + $high - $low > $gap - $lane_space} {
            set gap [expr {max($gap, $right_lane + $lane_space)}]
            set right_lane $gap
            lappend gaps $gap
            set gap ""
        }
        set x [expr {$right_lane + $lane_space - $low}]
        foreach row {n p} {
            set device [dict get $column $row]
            if {$device ne ""} {
                set x [expr {max($x, [dict get $edges $row] + 0.3 + [lindex $device 1] / 2.0 + 0.29)}]
            }
        }
        foreach row {n p} {
            set device [dict get $column $row]
            if {$device ne ""} {
                dict set edges $row [expr {$x + [lindex $device 1] / 2.0 + 0.29}]
            }
        }
        lappend xs $x
        set right_lane [expr {$x + $high}]
    }
    if {[info exists gaps]} {
        return [list $xs $right_lane [lindex $gaps 0]]
    }
    return [list $xs $right_lane $gap]
}

# ---- drawing ---------------------------------------------------------------------------------

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# terminal contact up to metal 1 and a via to its lane
proc terminal_via {x y} {
    square mcon $x $y 0.085
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via1_pad $x $y
}

proc via1_pad {x y} {
    square via1 $x $y 0.13
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# poly pad with its contact, li and metal 1, and a via to its lane
proc gate_contact {x y} {
    paint_box poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square polycont $x $y 0.085
    paint_box locali [expr {$x - 0.175}] [expr {$y - 0.095}] [expr {$x + 0.175}] [expr {$y + 0.095}]
    terminal_via $x $y
}

proc track_via {x y} {
    square via2 $x $y 0.14
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

# Two via pads on one lane closer than a metal 2 space would leave a notch beside the narrow lane, so the gap
# between them is filled to the pads' width.
proc fill_between_pads {x ys} {
    set ys [lsort -real -unique $ys]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$high - $low < 0.75} {
            paint_box metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
        }
    }
}

# substrate and well taps under a rail, one contact every half micron
proc tap_strip {diffusion contact y x0 x1} {
    paint_box $diffusion $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    paint_box locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.25} {set x [expr {$x + 0.5}]} {
        square $contact $x $y 0.085
        square mcon $x $y 0.085
    }
}

proc nearer {centre a b} {
    set difference [expr {abs($a - $centre) - abs($b - $centre)}]
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

# Left-edge packing: nets sorted by their left end, each on the lowest track free there.
proc assign_tracks {spans} {
    global track_half
    set order [lsort -real -index 1 $spans]
    set ends {}
    set tracks {}
    foreach span $order {
        lassign $span net x0 x1
        set chosen -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.3 + 2 * $track_half < $x0} {
                set chosen $i
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        dict set tracks $net $chosen
    }
    return [list $tracks [llength $ends]]
}

# Track height of each net: packed tracks in the order of the slots given, the tracks with the most lanes first.
proc stack_tracks {spans lanes slots} {
    if {$spans eq ""} {
        return {}
    }
    lassign [assign_tracks $spans] tracks count
    set weights [lrepeat $count 0]
    dict for {net track} $tracks {
        lset weights $track [expr {[lindex $weights $track] + [llength [dict get $lanes $net]]}]
    }
    set heights {}
    foreach track [lsort -integer -decreasing -indices $weights] slot [lrange $slots 0 [expr {$count - 1}]] {
        dict set heights $track $slot
    }
    set result {}
    dict for {net track} $tracks {
        dict set result $net [dict get $heights $track]
    }
    return $result
}

# gates, rails on local interconnect and terminal vias of one row; returns the lanes each net needs
proc row_devices {placed xs y0} {
    global vss_y vddv_y n_top p_bottom n_gate_y p_gate_y
    set lanes {}
    foreach column $placed x $xs {
        set n [dict get $column n]
        set p [dict get $column p]
        set l [lindex [expr {$n ne "" ? $n : $p}] 1]
        set half [expr {$l / 2.0}]
        if {$n ne "" && $p ne "" && [lindex $n 2] eq [lindex $p 2]} {
            paint_box poly [expr {$x - $half}] [expr {$y0 + $n_top}] [expr {$x + $half}] [expr {$y0 + $p_bottom}]
        } else {
            if {$n ne ""} {
                paint_box poly [expr {$x - $half}] [expr {$y0 + $n_top}] [expr {$x + $half}] [expr {$y0 + $n_gate_y + 0.075}]
            }
            if {$p ne ""} {
                paint_box poly [expr {$x - $half}] [expr {$y0 + $p_gate_y - 0.075}] [expr {$x + $half}] [expr {$y0 + $p_bottom}]
            }
        }
        foreach lane [column_lanes $column] {
            lassign $lane offset row net y
            set lane_x [expr {$x + $offset}]
            set y [expr {$y0 + $y}]
            if {$row eq "gate"} {
                set jog [expr {$offset < 0 ? $lane_x + 0.165 : $lane_x - 0.165}]
                paint_box poly [expr {min($jog, $x)}] [expr {$y - 0.075}] [expr {max($jog, $x)}] [expr {$y + 0.075}]
                gate_contact $lane_x $y
                dict lappend lanes $net [list $lane_x $y]
            } elseif {$row eq "n" && $net eq "VSS"} {
                paint_box locali [expr {$lane_x - 0.085}] [expr {$y0 + $vss_y}] [expr {$lane_x + 0.085}] $y
            } elseif {$row eq "p" && $net eq "VDDV"} {
                paint_box locali [expr {$lane_x - 0.085}] $y [expr {$lane_x + 0.085}] [expr {$y0 + $vddv_y}]
            } else {
                terminal_via $lane_x $y
                dict lappend lanes $net [list $lane_x $y]
            }
        }
    }
    return $lanes
}

# rails with their taps and well
proc row_rails {y0 width} {
    global vss_y vddv_y rail_half nwell_bottom nwell_top
    foreach y [list $vss_y $vddv_y] {
        paint_box metal1 0 [expr {$y0 + $y - $rail_half}] $width [expr {$y0 + $y + $rail_half}]
    }
    tap_strip psubdiff psubdiffcont [expr {$y0 + $vss_y}] 0 $width
    tap_strip nsubdiff nsubdiffcont [expr {$y0 + $vddv_y}] 0 $width
    paint_box nwell -0.2 [expr {$y0 + $nwell_bottom}] [expr {$width + 0.2}] [expr {$y0 + $nwell_top}]
}

# Tracks of one row and the lanes up or down to them; returns the track height of each net and the row's top.
# Long nets and pin nets get tracks above the row, so that they pass over no local net's track; local nets stay
# in the row's own height, the busiest nearest the gates.
proc row_tracks {lanes y0 width left_spans right_spans bottom_pins labels} {
    global vss_y vddv_y lane_half track_pitch long_pitch track_half first_track track_slots track_centre long_span nwell_top

    # a rail that a lane carries from the other device row is joined where the lane crosses it
    foreach rail {VSS VDDV} y [list [expr {$y0 + $vss_y}] [expr {$y0 + $vddv_y}]] {
        if {[dict exists $lanes $rail]} {
            foreach point [dict get $lanes $rail] {
                set x [lindex $point 0]
                via1_pad $x $y
                paint_box metal2 [expr {$x - $lane_half}] [expr {min($y, [lindex $point 1])}] \
                    [expr {$x + $lane_half}] [expr {max($y, [lindex $point 1])}]
            }
            dict unset lanes $rail
        }
    }

    set local {}
    set long {}
    dict for {net points} $lanes {
        set xs_net [lsort -unique -real [lmap point $points {lindex $point 0}]]
        set x0 [expr {[lindex $xs_net 0] - 0.2}]
        set x1 [expr {[lindex $xs_net end] + 0.2}]
        if {$net in $left_spans} {
            set x0 0
        }
        if {$net in $right_spans} {
            set x1 $width
        }
        if {$net in $left_spans || $net in $right_spans || $x1 - $x0 > $long_span} {
            lappend long [list $net $x0 $x1]
        } elseif {[llength $xs_net] > 1} {
            lappend local [list $net $x0 $x1]
        }
    }
    set slots {}
    for {set i 0} {$i < $track_slots} {incr i} {
        lappend slots [expr {$y0 + $first_track + $i * $track_pitch}]
    }
    set slots [lsort -command [list nearer [expr {$y0 + $track_centre}]] $slots]
    for {set i 1} {$i < 30} {incr i} {
        lappend slots [expr {$y0 + $nwell_top + $i * $long_pitch}]
    }
    set track_ys [stack_tracks [concat $local $long] $lanes $slots]
    set top [expr {$y0 + $nwell_top + 0.11}]
    if {$track_ys ne ""} {
        set top [expr {max($top, [tcl::mathfunc::max {*}[dict values $track_ys]] + $track_half + 0.3)}]
    }

    # lanes from their terminals to their track, or down to the bottom edge for the decoder's inputs
    dict for {net points} $lanes {
        set track_y ""
        if {[dict exists $track_ys $net]} {
            set track_y [dict get $track_ys $net]
        }
        foreach x [lsort -unique -real [lmap point $points {lindex $point 0}]] {
            set ys [lmap point $points {expr {[lindex $point 0] == $x ? [lindex $point 1] : [continue]}}]
            if {$track_y ne ""} {
                lappend ys $track_y
                track_via $x $track_y
            }
            if {$net in $bottom_pins} {
                lappend ys 0
            }
            paint_box metal2 [expr {$x - $lane_half}] [tcl::mathfunc::min {*}$ys] \
                [expr {$x + $lane_half}] [tcl::mathfunc::max {*}$ys]
            fill_between_pads $x $ys
            if {$net in $bottom_pins} {
                pin $net metal2 [expr {$x - $lane_half}] 0 [expr {$x + $lane_half}] 0.4
            }
        }
    }
    foreach span [concat $local $long] {
        lassign $span net x0 x1
        set y [dict get $track_ys $net]
        paint_box metal3 $x0 [expr {$y - $track_half}] $x1 [expr {$y + $track_half}]
        if {$net in $labels && $x0 == 0} {
            pin $net metal3 0 [expr {$y - $track_half}] 0.5 [expr {$y + $track_half}]
        }
        if {$net in $labels && $x1 == $width} {
            pin $net metal3 [expr {$width - 0.5}] [expr {$y - $track_half}] $width [expr {$y + $track_half}]
        }
    }
    return [list $track_ys $top]
}

# Two rows: the address flops below, and the margin flop with the read logic above. CLK passes between the rows
# on a lane left of the first column, WLEN goes down through a free lane of the bottom row below its driver, and
# the rails of the two rows are joined right of the last column.

# ---- netlist ---------------------------------------------------------------------------------

# sizes shared with spice/humtrim_ctrl.sp and spice/humtrim32_ctrl.sp
proc flop {name d ck ckb t b} {
    inv $d ${name}_d_bar 0.42 0.84
    pass ${name}_d_bar ${name}_master $ckb $ck
    inv ${name}_master ${name}_master_bar 1.68 3.36
    inv ${name}_master_bar ${name}_master_hold 0.42 0.84
    pass ${name}_master_hold ${name}_master $ck $ckb
    pass ${name}_master_bar ${name}_slave $ck $ckb 1.26
    inv ${name}_slave ${name}_q 1.26 2.52
    inv ${name}_q ${name}_slave_hold 0.42 0.84
    pass ${name}_slave_hold ${name}_slave $ckb $ck
    inv ${name}_q $t 1.68 3.36
    inv ${name}_slave $b 0.84 1.68
}

# RD flop, D tied high: NAND master and NOR slave cleared together
proc read_flop {ck ckb clear clear_bar q} {
    pass VDDV rd_master $ckb $ck
    column [nfet 2.52 rd_master rd_master_bar rd_master_mid] [pfet 0.84 rd_master rd_master_bar VDDV]
    column [nfet 2.52 $clear_bar rd_master_mid VSS] [pfet 0.84 $clear_bar rd_master_bar VDDV]
    inv rd_master_bar rd_master_hold 0.42 0.84
    pass rd_master_hold rd_master $ck $ckb
    pass rd_master_bar rd_slave $ck $ckb 1.26
    column [nfet 0.84 rd_slave $q VSS] [pfet 6.72 rd_slave $q rd_slave_mid]
    column [nfet 0.84 $clear $q VSS] [pfet 6.72 $clear rd_slave_mid VDDV]
    inv $q rd_slave_hold 0.42 0.84
    pass rd_slave_hold rd_slave $ckb $ck
}

proc control_netlist {words} {
    global columns part
    set columns {}

    if {$words == 16} {
        set address {A0 A1 A2 A3}
    } else {
        set address {A1 A2 A3 A4}
    }
    # humtrim32's column flop stands last in the bottom row, next to its select pins
    set part bottom
    foreach a $address bit {0 1 2 3} {
        flop address$bit $a ck ckb AT$bit AB$bit
    }
    if {$words == 32} {
        flop column A0 ck ckb SEL1 SEL0
    }

    set part top
    inv CLK ckb 2.52 5.04
    inv ckb ck 3.78 7.56
    flop margin MR ck ckb margin margin_bar

    read_flop ck ckb clear clear_bar rd

    # PRE_N = RD or DWL or SAE
    column [nfet 3.36 rd precharge_bar VSS] [pfet 1.26 rd precharge_mid1 VDDV]
    column [nfet 0.84 DWL precharge_bar VSS] [pfet 1.26 DWL precharge_mid2 precharge_mid1]
    column [nfet 0.84 SAE precharge_bar VSS] [pfet 1.26 SAE precharge_bar precharge_mid2]
    inv precharge_bar PRE_N 2.52 10

    # WLEN = RD and PRE_N
    column [nfet 3.36 rd enable_mid VSS] [pfet 0.84 rd enable_bar VDDV]
    column [nfet 3.36 PRE_N enable_bar enable_mid] [pfet 0.84 PRE_N enable_bar VDDV]
    inv enable_bar WLEN 3.36 6.72

    # RDONE held back by two long-channel inverters, then the clear NOR with PD
    inv RDONE done_bar 0.42 0.42 0.5
    inv done_bar done_late 0.42 0.42 0.5
    column [nfet 0.84 done_late clear_bar VSS] [pfet 1.68 done_late clear_mid VDDV]
    column [nfet 0.84 PD clear_bar VSS] [pfet 1.68 PD clear_bar clear_mid]
    inv clear_bar clear 0.84 1.68

    # SAE = RDONE and DWL
    column [nfet 1.26 RDONE strobe_bar strobe_mid] [pfet 0.84 RDONE strobe_bar VDDV]
    column [nfet 1.26 DWL strobe_mid VSS] [pfet 0.84 DWL strobe_bar VDDV]
    inv strobe_bar SAE 2 4

    # KEEP_N = not (MR and DWL), DWL next to the output
    column [nfet 1.26 DWL KEEP_N keep_mid] [pfet 1.68 DWL KEEP_N VDDV]
    column [nfet 1.26 margin keep_mid VSS] [pfet 1.68 margin KEEP_N VDDV]
}

# ---- the cell --------------------------------------------------------------------------------

proc kit_device {type w l} {
    return [device_cell humtrim_ctrl_scratch sky130_fd_pr__$type w $w l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 \
        viadrn 0 viagate 0]
}

# Two rows: the address flops below, the clock pair, margin flop and read logic above. The nets of both rows pass
# between them on metal 2 lanes left of the first column, WLEN goes down through a free lane of the bottom row
# below its driver, and the rails of the two rows are joined right of the last column.
proc control_cell {cell words out} {
    global columns n_top p_bottom vss_y vddv_y rail_half lane_half lane_space

    control_netlist $words
    set top_placed [split_columns [dict get $columns top]]
    set bottom_placed [split_columns [dict get $columns bottom]]

    # nets that both rows use, each on a lane of its own left of the columns
    set top_nets {}
    foreach column $top_placed {
        foreach lane [column_lanes $column] {
            lappend top_nets [lindex $lane 2]
        }
    }
    set crossing {}
    foreach column $bottom_placed {
        foreach lane [column_lanes $column] {
            set net [lindex $lane 2]
            if {$net in $top_nets && $net ni {VSS VDDV} && $net ni $crossing} {
                lappend crossing $net
            }
        }
    }
    set cross_x {}
    set x 0.45
    foreach net $crossing {
        dict set cross_x $net $x
        set x [expr {$x + $lane_space}]
    }
    set margin_left [expr {$x + 0.9}]
    set margin_right 1.35

    # The top row is placed first: WLEN passes down through the bottom row at a free lane below its driver.
    lassign [place_columns $top_placed $margin_left] xs right_lane
    set top_row [list $top_placed $xs $right_lane]
    foreach column $top_placed x $xs {
        foreach lane [column_lanes $column] {
            if {[lindex $lane 2] eq "WLEN" && ![info exists wlen_x]} {
                set wlen_x [expr {$x + [lindex $lane 0]}]
            }
        }
    }
    lassign [place_columns $bottom_placed $margin_left $wlen_x] xs right_lane wlen_x
    set rows [list [list $bottom_placed $xs $right_lane] $top_row]
    set width [expr {max([lindex $rows 0 2], [lindex $rows 1 2]) + $margin_right}]

    set input_pins {CLK A0 A1 A2 A3 A4 MR PD}
    set bottom_left [lsort -unique [concat $crossing [lsearch -all -inline -regexp $input_pins {^A}]]]
    set top_left [lsort -unique [concat $crossing {CLK MR PD}]]
    set bottom_right [expr {$words == 32 ? {SEL0 SEL1} : {}}]
    set top_right {KEEP_N SAE PRE_N RDONE DWL}
    set address_pins {AT0 AT1 AT2 AT3 AB0 AB1 AB2 AB3}

    # kit cells, all made before the tiles are loaded
    set tiles {}
    foreach row $rows part {0 1} {
        lassign $row placed xs
        foreach column $placed x $xs {
            foreach side {n p} type {nfet_01v8 pfet_01v8} {
                set device [dict get $column $side]
                if {$device ne ""} {
                    lassign $device w l
                    set y [expr {$side eq "n" ? $n_top - $w / 2.0 : $p_bottom + $w / 2.0}]
                    lappend tiles [list [kit_device $type $w $l] $x $y $part]
                }
            }
        }
    }
    load ${cell}_tiles

    # bottom row first, for its height
    foreach tile $tiles {
        lassign $tile device x y part
        if {$part == 0} {
            place $device $x $y
        }
    }
    lassign [lindex $rows 0] placed xs
    set bottom_lanes [row_devices $placed $xs 0]
    row_rails 0 $width
    set labels [lsearch -all -inline -regexp [concat $bottom_left $bottom_right] {^(A|SEL)}]
    lassign [row_tracks $bottom_lanes 0 $width $bottom_left $bottom_right $address_pins $labels] bottom_tracks top_y
    set top_y [expr {round($top_y / 0.01) * 0.01}]

    # top row
    foreach tile $tiles {
        lassign $tile device x y part
        if {$part == 1} {
            place $device $x [expr {$top_y + $y}]
        }
    }
    lassign [lindex $rows 1] placed xs
    set top_lanes [row_devices $placed $xs $top_y]
    dict lappend top_lanes WLEN [list $wlen_x [expr {$top_y + $vss_y}]]
    row_rails $top_y $width
    set labels [lsearch -all -inline -not -regexp [concat $top_left $top_right] {^[a-z]}]
    lassign [row_tracks $top_lanes $top_y $width $top_left $top_right {} $labels] top_tracks height

    # crossing nets between the rows, and WLEN from the top row down to its pin
    dict for {net x} $cross_x {
        set low [dict get $bottom_tracks $net]
        set high [dict get $top_tracks $net]
        paint_box metal2 [expr {$x - $lane_half}] $low [expr {$x + $lane_half}] $high
        track_via $x $low
        track_via $x $high
    }
    paint_box metal2 [expr {$wlen_x - $lane_half}] 0 [expr {$wlen_x + $lane_half}] [expr {$top_y + $vss_y}]
    pin WLEN metal2 [expr {$wlen_x - $lane_half}] 0 [expr {$wlen_x + $lane_half}] 0.4

    # rails of the two rows joined
    foreach rail {VSS VDDV} y [list $vss_y $vddv_y] x [list [expr {$width - 0.45}] [expr {$width - 0.89}]] {
        via1_pad $x $y
        via1_pad $x [expr {$top_y + $y}]
        paint_box metal2 [expr {$x - $lane_half}] $y [expr {$x + $lane_half}] [expr {$top_y + $y}]
        pin $rail metal1 0 [expr {$y - $rail_half}] 0.5 [expr {$y + $rail_half}]
    }
    flatten $cell
    load $cell

    puts "$cell: [llength [lindex $rows 0 0]] + [llength [lindex $rows 1 0]] columns,\
        [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
    return [write_cell $cell $out]
}

proc main {} {
    global env
    set out $env(HUMTRIM_OUT)
    file mkdir $out
    drc off
    snap internal

    set errors 0
    incr errors [control_cell humtrim_ctrl 16 $out]
    incr errors [control_cell humtrim32_ctrl 32 $out]
    if {$errors} {
        error "$errors drc errors"
    }
}

if {[catch {main} message]} {
    puts stderr "humtrim_ctrl: $message"
    exit 1
}
quit -noprompt
