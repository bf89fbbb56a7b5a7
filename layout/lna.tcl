# ------------------------------------------------------------------------
# lna.tcl   Layout of the LNA core without its tank inductor
# ------------------------------------------------------------------------
# Layers by net: the tank (out) rises to TopMetal1, the ground (vss) of
# the input source and of the tank MOS capacitor is TopMetal1 as well,
# and TopMetal2 carries vss to the capacitors and devices at the edge.
# Every device row has Metal3 bands over its stripes, the source band
# below the drain band, and Metal4 plates over the bands.

source [file join [file dirname [info script]] common.tcl]
namespace import core::rect core::cut core::stack

core::start lna

# ------------------------------------------------------------------------
# Tank MOS capacitor size
# ------------------------------------------------------------------------
# Two-finger units of 3 x 0.2 um, as XMct in ip/lna.spice. Any count
# draws; the rows beyond the sixth hold what is left.

set tank_units 400
set tank_rows  6

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------

set rfn sg13g2::sg13_lv_rfnmos
set rfp sg13g2::sg13_lv_rfpmos

set input   [core::mos m1  $rfn   0.0    0.0 5 0.13 80 1]
set cascode [core::mos m2  $rfn   0.0    8.0 5 0.13 80 1]
set steer   [core::mos m3  $rfn -30.4    0.0 5 0.13 20 1]
set shunt   [core::mos m5  $rfp -35.78   8.0 5 0.13 40 1]
set invp    [core::mos mip $rfp -64.0    9.0 4 0.13  2 1]
set invn    [core::mos min $rfn -64.0    0.0 2 0.13  1 1]
set replica [core::mos mr  $rfn -35.0   -7.4 2.3 0.13 1 1]

# Tank capacitor rows, from the bottom up
set per_row [expr {int(ceil($tank_units / double($tank_rows)))}]
set full    [expr {$tank_units / $per_row}]
set rest    [expr {$tank_units - $full * $per_row}]
set tank_left 22.35
set tank_bottom -7.12
set span [expr {$per_row * 2 * 0.58 / 2.0}]
set main_height [expr {($full - 1) * 3.94 + 4.54}]
set tank [list [core::mos mct $rfn [expr {$tank_left + $span + 0.95}] \
                   [expr {$tank_bottom + $main_height / 2.0}] 3 0.2 [expr {2 * $per_row}] $full]]
if {$rest > 0} {
    set rest_span [expr {$rest * 0.58}]
    lappend tank [core::mos mcr $rfn [expr {$tank_left + $rest_span + 0.95}] \
                      [expr {$tank_bottom + $main_height + 0.5 + 2.27}] 3 0.2 [expr {2 * $rest}] 1]
}
set tank_right [expr {$tank_left + 2 * ($span + 0.95)}]
set tank_top   [dict get [lindex $tank end] top]

# Resistors, heads at the top (r1) and bottom (r2)
core::device rf    sg13g2::rppd  -27.5 -9.35 w 4 l 3.9 m 1 bar 0 guard 0
core::device rbias sg13g2::rhigh -31.0 -9.0 w 1 l 7.4 m 1 bar 0 guard 0

# ------------------------------------------------------------------------
# Input device and steering device, row A
# ------------------------------------------------------------------------
# Sources on the even stripes, on both sides of every drain. The source
# band is widened at the right to meet the guard ring tie.

core::band $input 0 0 -2.32 -0.12
core::band $input 0 1  0.12  2.32
rect m3 20.55 -2.32 21.95 -0.12
core::gate_bar $input 0 1
core::gate_bar $input 0 -1
rect m3 -23.85  2.57 20.55  3.6

core::band $steer 0 1 -2.32 -0.12
core::band $steer 0 0  0.12  2.32
core::gate_bar $steer 0 1
core::gate_bar $steer 0 -1
rect m3 -38.0  2.57 -25.15  3.6
rect m3 -38.0 -3.6  -25.15 -2.57

# ------------------------------------------------------------------------
# Cascode and tank shunt, row B
# ------------------------------------------------------------------------
# Both gates are the cascode gate, so one pair of straps serves them.

core::band $cascode 0 0 5.68 7.88
core::band $cascode 0 1 8.12 10.32
core::band $shunt   0 0 5.68 7.88
core::band $shunt   0 1 8.12 10.32
foreach device [list $cascode $shunt] {
    core::gate_bar $device 0 1
    core::gate_bar $device 0 -1
}
rect m3 -49.5  4.4  20.55  5.43
rect m3 -49.5 10.57 20.55 11.6
rect m3 -49.5  4.4 -48.4  11.6

# ------------------------------------------------------------------------
# Metal4 plates of rows A and B
# ------------------------------------------------------------------------

# Source of the input device: a bar over its source band on Metal4 and
# Metal5, under the vss TopMetal1
rect m4 -20.55 -2.32 23.15 -0.42
rect m5 -20.55 -2.32 23.15 -0.42
cut via3 -20.45 -2.26 21.85 -0.48
cut via4 -20.49 -2.26 23.09 -0.48
cut via5 -20.2  -1.97 22.8  -0.77

# Gate of the input device: plates on Metal3 to Metal5 below the source
# bar, fed straight from the input coupling capacitor below them
rect m3 -23.85 -9.2  20.55 -2.57
rect m4 -20.55 -9.5  20.55 -2.62
rect m5 -20.55 -12.7 20.55 -2.92
cut via3 -20.49 -9.14 20.49 -2.68
cut via4 -20.49 -9.44 20.49 -2.98

# Drain of the input device, source of the cascode and steering device
rect m4 -20.55  0.42 20.55  7.58
rect m4 -35.65  0.42 -20.55  2.32
cut via3 -20.45  0.48 20.45  2.26
cut via3 -20.45  5.74 20.45  7.52
cut via3 -35.55  0.48 -25.25  2.26

# Tank node at the cascode and shunt drains
rect m4 -46.13  8.42 20.55 12.2
cut via3 -20.45  8.48 20.45 10.26
cut via3 -46.03  8.48 -25.53 10.26

# Supply at the steering and shunt devices
rect m4 -58.0 -2.32 -25.15 -0.42
cut via3 -35.55 -2.26 -25.25 -0.48
rect m4 -58.0  5.68 -25.43  7.58
cut via3 -46.03  5.74 -25.53  7.52

# ------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------
# The NMOS rings are joined in Metal1 across the gaps and tied to the
# input source band at the right of row A. The PMOS rings are tied to
# the supply. A tie widens a ring to 0.3 um at most, because a wider
# Metal1 needs 0.22 um to the gate ring inside it.

proc ring_tie {inner side y1 y2 top} {
    set outer [expr {$inner + $side * 0.3}]
    set via   [expr {$inner + $side * 0.15}]
    set far   [expr {$inner + $side * 0.86}]
    rect m1 [expr {min($inner, $outer)}] $y1 [expr {max($inner, $outer)}] $y2
    cut via1 [expr {$via - 0.1}] [expr {$y1 + 0.06}] [expr {$via + 0.1}] [expr {$y2 - 0.06}]
    stack m2 $top [expr {min($inner, $far)}] $y1 [expr {max($inner, $far)}] $y2
}

rect m1 -24.45 -1.4  -21.25 -1.12
rect m1 -24.45  1.12 -21.25  1.4
rect m1  21.25 -1.9   22.45 -1.62
rect m1  21.25  1.62  22.45  1.9
rect m1  21.25  7.8   22.45  8.08
rect m1 -35.14 -5.58 -34.86 -3.17
ring_tie  21.09  1 -2.2 -0.6 m3
ring_tie -46.67 -1  5.9  7.5 m4

# ------------------------------------------------------------------------
# Tank MOS capacitor
# ------------------------------------------------------------------------
# Metal3 bands run along each row: vss over the stripes, the tank node
# over each pair of gate bars. Metal4 and Metal5 columns cross them,
# alternately vss and tank, and TopMetal1 fingers over the columns join
# the tank bar above and the vss bar below.

set out_bands {}
set vss_bands {}
set band_left  [expr {$tank_left + 0.8}]
set band_right [expr {$band_left + 2 * $span + 0.3}]
foreach block $tank {
    set centres [dict get $block rows]
    set count [llength $centres]
    set block_left  [expr {[dict get $block x] - [dict get $block span] - 0.15}]
    set block_right [expr {[dict get $block x] + [dict get $block span] + 0.15}]
    for {set r 0} {$r < $count} {incr r} {
        set yc [lindex $centres $r]
        core::band $block $r 2 [expr {$yc - 1.05}] [expr {$yc + 1.05}]
        lappend vss_bands [list $block_left [expr {$yc - 1.05}] $block_right [expr {$yc + 1.05}]]
        core::gate_bar $block $r 1
        core::gate_bar $block $r -1
        if {$r == 0} {
            lappend out_bands [list $block_left [expr {$yc - 2.3}] $block_right [expr {$yc - 1.62}]]
        }
        set high [expr {$r == $count - 1 ? $yc + 2.3 : $yc + 2.32}]
        lappend out_bands [list $block_left [expr {$yc + 1.62}] $block_right $high]
    }
}
foreach band $out_bands {
    rect m3 {*}$band
}
set column_low  [lindex $out_bands 0 1]
set column_high [lindex $out_bands end 3]

# Columns at a 4 um pitch, the first one vss so that it joins the input
# source plate
set columns [expr {int(($band_right - $band_left + 0.5) / 4.0)}]
set tank_fingers_right 0
for {set c 0} {$c < $columns} {incr c} {
    set x1 [expr {$band_left + 4.0 * $c}]
    set x2 [expr {$x1 + 3.5}]
    set xc [expr {$x1 + 1.75}]
    if {$c % 2 == 0} {
        set bands $vss_bands
    } else {
        set bands $out_bands
    }
    rect m4 $x1 $column_low $x2 $column_high
    rect m5 $x1 $column_low $x2 $column_high
    cut via4 [expr {$x1 + 0.06}] [expr {$column_low + 0.06}] [expr {$x2 - 0.06}] [expr {$column_high - 0.06}]
    foreach band $bands {
        lassign $band bx1 by1 bx2 by2
        set left  [expr {max($x1, $bx1) + 0.06}]
        set right [expr {min($x2, $bx2) - 0.06}]
        if {$right - $left > 0.3} {
            cut via3 $left [expr {$by1 + 0.06}] $right [expr {$by2 - 0.06}]
        }
    }
    if {$c % 2 == 0} {
        set low  [expr {$column_low - 4.0}]
        set high [expr {$column_high - 1.14}]
        set via_low  [expr {$column_low + 0.35}]
        set via_high [expr {$high - 0.35}]
    } else {
        set low  [expr {$column_low + 1.14}]
        set high [expr {$column_high + 4.0}]
        set via_low  [expr {$low + 0.35}]
        set via_high [expr {$column_high - 0.35}]
    }
    rect m6 [expr {$xc - 1.18}] $low [expr {$xc + 1.18}] $high
    cut via5 [expr {$xc - 0.76}] $via_low [expr {$xc + 0.76}] $via_high
    if {$c % 2 == 1} {
        cut via6 [expr {$xc - 1.18}] $low [expr {$xc + 1.18}] $high
    }
    set tank_fingers_right [expr {$xc + 1.18}]
}

# ------------------------------------------------------------------------
# TopMetal1 of the tank node and of vss
# ------------------------------------------------------------------------
# The input source plate and the tank vss bar form one TopMetal1 shape,
# as do the cascode drain plate and the tank bar. The tank node and vss
# ports sit where the two meet the capacitor.

set out_low  [expr {$column_high + 0.5}]
set out_high [expr {$column_high + 4.0}]
set vss_low  [expr {$column_low - 4.0}]
set vss_high [expr {$column_low - 0.5}]

rect m6 -20.55 $vss_low [expr {$band_left + 2.93}] -0.42
rect m6 -20.55 $vss_low $tank_fingers_right $vss_high

stack m4 m6 -46.13 8.42 20.55 12.2
rect m6 -20.55 8.42 21.9 $out_high
rect m6 -20.55 $out_low $tank_fingers_right $out_high

# TopMetal2 over the whole tank node, on every finger and bar below it
rect m7 -20.55 8.42 $tank_fingers_right $out_high
rect m7 $band_left [expr {$column_low + 1.14}] $tank_fingers_right $out_high
cut via6 -20.55 8.42 21.9 $out_high
cut via6 -20.55 $out_low $tank_fingers_right $out_high

# ------------------------------------------------------------------------
# Gate bias, replica and feedback resistor
# ------------------------------------------------------------------------
# The gate column runs down the gap between the steering and input
# devices to the bottom plate of the input coupling capacitor.

rect m3 -23.85 -9.2 -21.85 3.6
rect m3 -32.5  -6.8 -21.85 -4.8
rect m3 -29.4  -7.45 -25.6  -6.8
cut via2 -29.3  -7.345 -25.7  -6.975
cut via2 -31.4  -5.245 -30.6  -4.875

# Replica: source on the left stripe, drain and gate on the bias node.
# The bias node leaves on Metal2 for the bypass capacitor at the top.
cut via2 -35.355 -8.37 -35.155 -6.43
cut via3 -35.355 -8.37 -35.155 -6.43
rect m4 -40.0 -8.43 -35.155 -6.37
stack m4 m7 -40.0 -9.0 -36.5 -5.5
cut via2 -34.845 -8.37 -34.645 -6.43
core::gate_bar $replica 0 1
core::gate_bar $replica 0 -1
rect m2 -35.255 -6.13 -34.745 -5.73
rect m2 -35.255 -9.07 -34.745 -8.67
rect m3 -35.4 -6.18 -33.6 -5.88
rect m3 -35.4 -8.92 -33.6 -8.62
rect m3 -34.845 -8.92 -33.6 -5.88
rect m3 -34.0 -13.3 -30.5 -8.62
cut via2 -31.4 -13.125 -30.6 -12.755
rect m3 -51.3 -10.6 -34.0 -9.8
cut via2 -51.3 -10.6 -50.7 -9.8

# Feedback resistor foot, on Metal2 towards its capacitor
rect m2 -84.0 -12.1 -29.0 -11.355

# ------------------------------------------------------------------------
# Mute inverter
# ------------------------------------------------------------------------

foreach stripe {-64.51 -63.49} {
    cut via2 [expr {$stripe - 0.1}] 7.2 [expr {$stripe + 0.1}] 10.8
    cut via3 [expr {$stripe - 0.1}] 7.26 [expr {$stripe + 0.1}] 10.74
}
cut via2 -64.1 7.2 -63.9 10.8
rect m3 -64.1 4.6 -63.9 10.8
core::gate_bar $invp 0 1
rect m3 -68.0 11.07 -63.3 11.6
rect m4 -64.7 7.2 -52.0 10.8
ring_tie -62.8 1 7.4 10.6 m4

cut via2 -64.355 -0.82 -64.155 0.82
cut via3 -64.355 -0.76 -64.155 0.76
cut via2 -63.845 -0.82 -63.645 0.82
rect m3 -63.845 -0.82 -63.645 4.6
core::gate_bar $invn 0 -1
rect m2 -64.255  1.12 -63.745  1.52
rect m2 -64.255 -1.52 -63.745 -1.12
rect m3 -68.0 -1.6 -63.6 -1.07
rect m4 -74.0 -0.82 -64.155 0.82
ring_tie -64.945 -1 -0.6 0.6 m4

# Cascode gate line and mute line
rect m3 -64.1 4.6 -48.4 5.3
rect m3 -68.0 -4.4 -67.0 11.6
rect m3 -68.0 -4.4 -36.9 -3.6
rect m3 -38.0 -4.4 -36.9 3.6

# ------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------
# Units of at most 30 um, as the generator allows. The generator joins
# the units of a column only, through tabs at the centre of each unit,
# so a bar along the top or bottom edge joins the columns: TopMetal1 for
# the top plates, Metal5 for the bottom plates. A TopMetal1 bar keeps
# 1.64 um from the plates and a Metal5 bar 0.6 um, so short necks carry
# the tabs out to them.

proc mim {name x y w nx ny} {
    lassign [core::device $name sg13g2::cap_cmim $x $y w $w l $w nx $nx ny $ny] x1 y1 x2 y2
    set pitch [expr {$w + 1.8}]
    set tabs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend tabs [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
    }
    return [dict create tabs $tabs top $y2 bottom $y1]
}

# Bar of LAYER (m5 or m6) along EDGE (top or bottom); returns its rect
proc mim_bar {cap layer edge} {
    set tabs [dict get $cap tabs]
    if {$layer eq "m6"} {
        lassign {0.82 0.54 2.18} half near far
    } else {
        lassign {0.5 0.3 1.3} half near far
    }
    if {$edge eq "top"} {
        set base [dict get $cap top]
        set neck [list [expr {$base - 0.1}] [expr {$base + $near + 0.06}]]
        set band [list [expr {$base + $near}] [expr {$base + $far}]]
    } else {
        set base [dict get $cap bottom]
        set neck [list [expr {$base - $near - 0.06}] [expr {$base + 0.1}]]
        set band [list [expr {$base - $far}] [expr {$base - $near}]]
    }
    foreach tab $tabs {
        rect $layer [expr {$tab - $half}] [lindex $neck 0] [expr {$tab + $half}] [lindex $neck 1]
    }
    set bar [list [expr {[lindex $tabs 0] - $half}] [lindex $band 0] [expr {[lindex $tabs end] + $half}] [lindex $band 1]]
    rect $layer {*}$bar
    return $bar
}

set ct_bottom [expr {$column_high + 5.0}]
set cin   [mim cin      0.0   -82.5 26    5 5]
set ct    [mim ct       0.0 [expr {$ct_bottom + 23.22}] 21.42 2 2]
set ccasc [mim ccasc  -59.525 [expr {$column_high + 6.5 + 34.695}] 21.33 3 3]
set cf    [mim cf     -96.7   -39.8 25    2 2]
set cbias [mim cbias -116.02 [expr {$column_high + 6.5 + 21.8}] 20 2 2]

# Input coupling: rf_in on the top plates, the gate on the bottom plates,
# whose bar is widened on Metal4 and Metal5 into the gate plates
set gate_bar  [mim_bar $cin m5 top]
set rf_in_bar [mim_bar $cin m6 bottom]
lassign $gate_bar x1 y1 x2
rect m5 $x1 $y1 $x2 -10.1
rect m4 $x1 $y1 $x2 -10.1
cut via4 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] -10.16

# Tank capacitor: top plates from the tank node, bottom plates on the
# supply bar that runs below them
foreach tab [dict get $ct tabs] {
    rect m6 [expr {$tab - 0.82}] [expr {$out_high - 0.1}] [expr {$tab + 0.82}] [expr {$ct_bottom + 0.2}]
}
rect m5 -58.0 [expr {$column_high + 2.3}] 12.715 [expr {$ct_bottom + 0.3}]

# Cascode gate capacitor: top plates from the cascode gate line, bottom
# plates from the vss line in TopMetal2
set casc_bar [mim_bar $ccasc m6 bottom]
rect m3 -49.5 11.6 -48.4 15.5
stack m3 m6 -50.0 15.5 -46.5 18.9
rect m6 -50.0 15.5 -46.5 [lindex $casc_bar 3]
set casc_vss [mim_bar $ccasc m5 top]
stack m5 m7 -101.0 [lindex $casc_vss 1] -96.0 [expr {[lindex $casc_vss 1] + 4.0}]
rect m5 -101.0 [lindex $casc_vss 1] [lindex $casc_vss 0] [lindex $casc_vss 3]

# Feedback capacitor: bottom plates from the feedback resistor foot,
# top plates to the fb port
mim_bar $cf m5 top
set fb_bar [mim_bar $cf m6 bottom]
stack m2 m5 -84.0 -11.9 -81.5 -10.4

# Replica bypass: top plates from the bias node, bottom plates from vss
set ib_bar [mim_bar $cbias m6 bottom]
set ib_low [expr {[lindex $ib_bar 1] - 4.0}]
rect m2 -51.3 -10.6 -50.7 [expr {$ib_low + 0.6}]
rect m2 -110.0 $ib_low -50.7 [expr {$ib_low + 0.6}]
stack m2 m6 -112.0 $ib_low -108.0 [lindex $ib_bar 3]
set bias_vss [mim_bar $cbias m5 top]
stack m5 m7 -101.0 [expr {[lindex $bias_vss 1] + 0.7}] -96.0 [expr {[lindex $bias_vss 1] + 4.7}]
rect m5 [lindex $bias_vss 2] [lindex $bias_vss 1] -96.0 [lindex $bias_vss 3]

# ------------------------------------------------------------------------
# Supply column and vss lines
# ------------------------------------------------------------------------

stack m4 m5 -58.0 -2.32 -52.0 [expr {$column_high + 5.3}]
stack m4 m6 -58.0 -2.32 -52.0 18.0
stack m4 m7 -78.0 -2.0 -74.0 2.0
stack m6 m7 -20.55 -6.0 -5.0 -2.0
rect m7 -101.0 -6.0 -5.0 -2.0
rect m7 -101.0 -6.0 -96.0 [expr {[lindex $casc_vss 1] + 4.0}]

# ------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------

core::pin rf_in m6  -0.82 [lindex $rf_in_bar 1] 0.82 [lindex $rf_in_bar 3]
core::pin out   m7  38.0 16.0 42.0 20.0
core::pin fb    m6 -110.92 [lindex $fb_bar 1] -109.28 [lindex $fb_bar 3]
core::pin mute  m3 -38.0 -1.0 -36.9 1.0
core::pin ib    m3 -34.0 -13.3 -30.5 -12.5
core::pin vdd   m5  -2.0 [expr {$column_high + 2.45}] 2.0 [expr {$ct_bottom + 0.15}]
core::pin vss   m6  18.0 $vss_low 21.0 $vss_high

core::finish lna
