# ------------------------------------------------------------------------
# common.tcl   Placement and wiring procedures of the layout scripts
# ------------------------------------------------------------------------
# Coordinates are in microns. Every kit device is placed by its
# generator and then moved so that the centre of its bounding box lands
# on the point asked for. The generators themselves place a new cell with
# its lower-left corner at the cursor box.

namespace eval core {
    variable boxes {}
}

proc core::start {cell} {
    drc off
    snap internal
    cellname rename (UNNAMED) $cell
    load $cell
}

# Kit device NAME from GENERATOR (such as sg13g2::sg13_lv_rfnmos), centred
# at X Y, with the generator's own parameters
proc core::device {name generator x y args} {
    variable boxes
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select cell $name
    dict set boxes $name [box values]
    select clear
    return [dict get $boxes $name]
}

proc core::bbox {name} {
    variable boxes
    return [dict get $boxes $name]
}

proc core::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port label on metal, in the top cell
proc core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Writes CELL.gds in the working folder
proc core::finish {cell} {
    select top cell
    writeall force
    gds write $cell.gds
    quit -noprompt
}
