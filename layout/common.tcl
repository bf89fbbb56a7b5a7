# ------------------------------------------------------------------------
# common.tcl   Placement and wiring procedures of the layout scripts
# ------------------------------------------------------------------------
# Coordinates are in microns. Every kit device is placed by its
# generator and then moved so that the centre of its bounding box lands
# on the point asked for. The generators themselves place a new cell with
# its lower-left corner at the cursor box.

namespace eval core {
    variable boxes {}
    variable metals {m1 m2 m3 m4 m5 m6 m7}
    variable cuts   {via1 via2 via3 via4 via5 via6}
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

# ------------------------------------------------------------------------
# RF MOS arrays
# ------------------------------------------------------------------------
# The kit's RF generators draw ROWS rows of NF fingers inside one guard
# ring. Each source and drain is a vertical Metal2 stripe, and each row
# has a Metal2 gate bar above and below its fingers. The geometry below
# follows from the generator's rules; the bounding box is checked against
# it, so a change in the generator stops the script instead of shifting
# every strap.

proc core::mos {name generator x y w l nf rows} {
    set pitch [expr {$l + 0.38}]
    set span  [expr {$nf * $pitch / 2.0}]
    set step  [expr {$w + 0.94}]
    lassign [core::device $name $generator $x $y w $w l $l nf $nf m $rows] x1 y1 x2 y2

    set height [expr {($rows - 1) * $step + $w + 2.1}]
    if {abs(($x2 - $x1) - 2 * ($span + 1.23)) > 0.02 || abs(($y2 - $y1) - $height) > 0.02} {
        error "$name: generator drew [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, expected [expr {2 * ($span + 1.23)}] x $height um"
    }

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x - $span + $k * $pitch}]
    }
    set centres {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend centres [expr {$y - ($rows - 1) * $step / 2.0 + $r * $step}]
    }
    return [dict create x $x y $y w $w pitch $pitch span $span step $step \
                stripes $stripes rows $centres reach [expr {$w / 2.0 - 0.135}] \
                bar [expr {$w / 2.0 + 0.22}] ring [expr {$span + 0.95}] \
                top [expr {$y2 - 0.28}] bottom [expr {$y1 + 0.28}]]
}

# Via2 on every stripe of PARITY (0 even, 1 odd, 2 all) of row ROW,
# between Y1 and Y2, under a Metal3 band that covers them
proc core::band {device row parity y1 y2} {
    set centre [lindex [dict get $device rows] $row]
    set reach  [dict get $device reach]
    set low    [expr {max($y1 + 0.04, $centre - $reach + 0.05)}]
    set high   [expr {min($y2 - 0.04, $centre + $reach - 0.05)}]
    set x      [dict get $device x]
    set span   [dict get $device span]
    rect m3 [expr {$x - $span - 0.15}] $y1 [expr {$x + $span + 0.15}] $y2
    set k 0
    foreach stripe [dict get $device stripes] {
        if {$parity == 2 || $k % 2 == $parity} {
            cut via2 [expr {$stripe - 0.1}] $low [expr {$stripe + 0.1}] $high
        }
        incr k
    }
}

# Via2 along the gate bar of row ROW on SIDE (1 above, -1 below)
proc core::gate_bar {device row side} {
    set y [expr {[lindex [dict get $device rows] $row] + $side * [dict get $device bar]}]
    set x [dict get $device x]
    set span [dict get $device span]
    cut via2 [expr {$x - $span + 0.06}] [expr {$y - 0.1}] [expr {$x + $span - 0.06}] [expr {$y + 0.1}]
    return $y
}

# ------------------------------------------------------------------------
# Wires and vias
# ------------------------------------------------------------------------

proc core::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via area; Magic fills it with cuts at the kit's pitch
proc core::cut {via x1 y1 x2 y2} {
    rect $via $x1 $y1 $x2 $y2
}

# Metal on every level from FROM to TO over the area, with the cuts
# between them. TopMetal1 must enclose TopVia1 by 0.42 um, more than the
# cut border that Magic leaves, so that cut area is drawn smaller.
proc core::stack {from to x1 y1 x2 y2} {
    variable metals
    variable cuts
    set first [lsearch $metals $from]
    set last  [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $first} {$level < $last} {incr level} {
        set inset [dict get {0 0.06 1 0.06 2 0.06 3 0.06 4 0.35 5 0} $level]
        cut [lindex $cuts $level] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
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

namespace eval core {
    namespace export rect cut stack
}
