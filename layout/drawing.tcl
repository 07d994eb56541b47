# Drawing helpers shared by the layout scripts: boxes in um, pins, and one kit device cell for each set of
# generator parameters.

proc um {value} {
    return [format %.3fum $value]
}

# corners in either order
proc paint_box {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc erase_box {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    erase $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Two equal instances at the scratch origin would be refused, so an equal request gets the cell made before.
set devices {}
proc device_cell {scratch type args} {
    global devices
    set key [list $type {*}$args]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    load $scratch
    box 0 0 0 0
    set instance device[dict size $devices]
    magic::gencell sky130::$type $instance {*}$args
    set cell [instance list celldef $instance]
    dict set devices $key $cell
    return $cell
}

# full DRC, then GDS; a cell with errors is still written so that it can be looked at
proc write_cell {cell out} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: $errors drc errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lindex $boxes 0]"
    }
    gds write [file join $out $cell.gds]
    return $errors
}
