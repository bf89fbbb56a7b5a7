# ------------------------------------------------------------------------
# mixer.tcl   Layout of the double-balanced mixer
# ------------------------------------------------------------------------
# The devices sit in rows, each row one device width. Every source and
# drain stripe of a row is tied on Metal3 inside its device, and Metal4
# straps carry it to Metal3 buses below (sources) or above (drains and
# gates) the row. The buses end on Metal4 spines at both sides of the
# cell, the p-side nets at the left and the n-side nets at the right at
# mirrored places, except the switching nodes, which carry the RF current
# and are joined by risers inside the rows instead, and the degeneration
# resistor, which lies beside the gm pair. The MIM capacitors lie over the device rows, and their
# Metal5 and TopMetal1 bars run out to the spines.

source [file join [file dirname [info script]] common.tcl]
namespace import core::rect core::cut core::stack

core::start mixer

# ------------------------------------------------------------------------
# Array sizes
# ------------------------------------------------------------------------
# Units a side (or a switch) and units a cell of the array. The cell
# patterns follow from these, and every count must divide evenly.

set gm_units       30
set gm_cell         5
set tail_units     60
set tail_cell      15
set bleed_units    48
set bleed_cell     12
set quad_units     40
set quad_cell      20
set load_bars       2

# ------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------

set bus_width   0.6
set bus_space   0.4
set tie_height  1.35
set spine_width 0.8
set spine_pitch 1.6
set supply_width 2.0
set strap_width 0.5

# The switching nodes carry the RF current, so their buses are narrower
# and stand further from their neighbours than the rest. The 17 fF that
# the two nodes had between their buses cost 0.5 dB of conversion gain.
set quiet_nets  {sw_p sw_n}
set quiet_width 0.4
set quiet_space 1.6

set rfn sg13g2::sg13_lv_rfnmos
set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

# ------------------------------------------------------------------------
# Drawn shapes by net
# ------------------------------------------------------------------------
# Every wire from Metal3 up is kept with its net, and the script stops
# when two nets come closer than the spacing rule, before any check has
# to find it.

set wires {}

proc wire {net layer x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    if {$layer in {m3 m4 m5 m6}} {
        lappend wires [list $net $layer $x1 $y1 $x2 $y2]
    }
}

# True if two rectangles come closer than GAP; with a GAP of 0, if they
# overlap or touch
proc within {ax1 ay1 ax2 ay2 bx1 by1 bx2 by2 gap} {
    if {$gap > 0} {
        return [expr {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap && $ay1 < $by2 + $gap && $by1 < $ay2 + $gap}]
    }
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc check_wires {} {
    global wires
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] net layer ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other layer2 bx1 by1 bx2 by2
            if {$layer ne $layer2 || $net eq $other} continue
            if {[within $ax1 $ay1 $ax2 $ay2 $bx1 $by1 $bx2 $by2 0.22]} {
                error "$layer of $net ($ax1 $ay1 $ax2 $ay2) meets $other ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
}

# ------------------------------------------------------------------------
# Cell patterns
# ------------------------------------------------------------------------

# Two devices of CELLS cells each, interdigitated and mirrored about the
# centre so that both have the same centroid
proc pair_pattern {a b cells} {
    if {$cells % 2} {
        error "pair_pattern: $cells cells of each device do not mirror"
    }
    set half {}
    for {set k 0} {$k < $cells} {incr k} {
        lappend half [expr {$k % 2 ? $b : $a}]
    }
    return [concat $half [lreverse $half]]
}

# The switches of the p side (1 and 2) in the left half, mirrored about
# the half's centre as 1 2 2 1, and those of the n side (3 and 4) in the
# right half as 3 4 4 3. Each switching node then has Metal3 along one
# half of the row only, and the two nodes never run side by side.
proc quad_pattern {cells} {
    if {$cells % 2} {
        error "quad_pattern: $cells cells of each switch do not mirror"
    }
    set left {}
    set right {}
    for {set k 0} {$k < $cells / 2} {incr k} {
        set left  [concat $left 1 2 2 1]
        set right [concat $right 3 4 4 3]
    }
    return [concat $left $right]
}

# ------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------
# A cell is {name generator l nf drain gate source}. Sources sit on the
# even stripes and drains on the odd ones. A dummy has all three on one
# net and is tied to it as a whole.

proc margin {generator} {
    return [expr {[string match *rf* $generator] ? 1.23 : 0.97}]
}

proc ring_edge {generator} {
    return [expr {[string match *rf* $generator] ? 0.85 : 0.59}]
}

proc row_width {cells} {
    set total 0.0
    foreach cell $cells {
        lassign $cell name generator l nf
        set total [expr {$total + $nf * ($l + 0.38) + 2 * [margin $generator]}]
    }
    return $total
}

# Strap positions inside a device of half span SPAN at X
proc slots {x span} {
    if {$span < 1.5} {
        return [list [expr {$x - 0.33}] [expr {$x + 0.33}] 0.3]
    }
    set left  [expr {$x - $span + 0.45}]
    set count [expr {int((2 * $span - 0.9) / 1.2) + 1}]
    set pitch [expr {$count > 1 ? (2 * $span - 0.9) / ($count - 1) : 0}]
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$left + $k * $pitch}]
    }
    return [concat $list $::strap_width]
}

# Places the cells of a row centred on Y and ties their stripes on
# Metal3. Returns the straps as {net side x width y}, side -1 for down.
proc place_row {y w cells tie} {
    set x [expr {-[row_width $cells] / 2.0}]
    set ::boundaries {}
    set bar [expr {$y + $w / 2.0 + 0.22}]
    set straps {}

    foreach cell $cells {
        lassign $cell name generator l nf drain gate source
        set pitch [expr {$l + 0.38}]
        set span  [expr {$nf * $pitch / 2.0}]
        set edge  [margin $generator]
        set xc    [expr {$x + $span + $edge}]
        set x     [expr {$xc + $span + $edge}]
        lappend ::boundaries $x
        # Stripes of a long channel reach nearer to the joined gate bar,
        # so their vias cover 90% of the diffusion to keep Metal2 apart
        set s [expr {$w - 0.27}]
        if {[string match *rf* $generator]} {
            core::device $name $generator $xc $y w $w l $l nf $nf m 1
        } elseif {$l >= 0.5} {
            core::device $name $generator $xc $y w $w l $l nf $nf m 1 guard 1 conn_gates 1 viasrc 90 viadrn 90
            set s [expr {$w - 0.44}]
        } else {
            core::device $name $generator $xc $y w $w l $l nf $nf m 1 guard 1 conn_gates 1
        }
        set hv [expr {($s - 0.4) / 2.0 >= 0.2 ? min(($s - 0.4) / 2.0, 1.5) : 0.2}]
        set s_low  [expr {$y - $s / 2.0 + 0.05}]
        set s_high [expr {$s_low + $hv}]
        set d_high [expr {$y + $s / 2.0 - 0.05}]
        set d_low  [expr {$d_high - $hv}]
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$xc - $span + $k * $pitch}]
        }
        set left  [expr {[lindex $stripes 0] - 0.16}]
        set right [expr {[lindex $stripes end] + 0.16}]

        # Ring tie below the bottom side. Narrow necks join it to the ring,
        # because a wide Metal1 next to the gate bar would need 0.22 um.
        set ring [expr {$span + [ring_edge $generator]}]
        set tie_top [expr {$y - $w / 2.0 - 0.92}]
        rect m1 [expr {$xc - $ring}] [expr {$y - $w / 2.0 - 1.45}] [expr {$xc + $ring}] $tie_top
        set necks [expr {int($ring) + 1}]
        for {set k 0} {$k <= $necks} {incr k} {
            set neck [expr {$xc - $ring + 0.1 + $k * (2 * $ring - 0.2) / $necks}]
            rect m1 [expr {$neck - 0.1}] [expr {$tie_top - 0.05}] [expr {$neck + 0.1}] [expr {$y - $w / 2.0 - 0.55}]
        }
        cut via1 [expr {$xc - $ring + 0.06}] [expr {$y - $w / 2.0 - 1.39}] [expr {$xc + $ring - 0.06}] [expr {$tie_top - 0.06}]
        cut via2 [expr {$xc - $ring + 0.06}] [expr {$y - $w / 2.0 - 1.39}] [expr {$xc + $ring - 0.06}] [expr {$tie_top - 0.06}]

        set positions [lrange [slots $xc $span] 0 end-1]
        set width [lindex [slots $xc $span] end]

        # Dummy: every stripe and the gate on one Metal3 plate
        if {$drain eq $gate && $gate eq $source && $drain eq $tie} {
            foreach stripe $stripes {
                cut via2 [expr {$stripe - 0.1}] $s_low [expr {$stripe + 0.1}] $d_high
            }
            cut via2 [expr {$xc - $span + 0.06}] [expr {$bar - 0.1}] [expr {$xc + $span - 0.06}] [expr {$bar + 0.1}]
            wire $tie m3 $left $s_low $right [expr {$bar + 0.1}]
            lappend straps [list $tie -1 $xc $width $s_high]
            continue
        }

        # Source and drain bands
        set k 0
        foreach stripe $stripes {
            if {$k % 2 == 0} {
                cut via2 [expr {$stripe - 0.1}] $s_low [expr {$stripe + 0.1}] $s_high
            } else {
                cut via2 [expr {$stripe - 0.1}] $d_low [expr {$stripe + 0.1}] $d_high
            }
            incr k
        }
        wire $source m3 $left $s_low $right $s_high
        wire $drain  m3 $left $d_low $right $d_high

        # Gate bar on the top side
        cut via2 [expr {$xc - $span + 0.06}] [expr {$bar - 0.1}] [expr {$xc + $span - 0.06}] [expr {$bar + 0.1}]
        wire $gate m3 [expr {$xc - $span - 0.04}] [expr {$bar - 0.1}] [expr {$xc + $span + 0.04}] [expr {$bar + 0.1}]

        # Straps: sources down from every slot, the gate up from the last
        # slot and the drain up from the others
        foreach position $positions {
            lappend straps [list $source -1 $position $width $s_high]
        }
        set last [expr {[llength $positions] - 1}]
        lappend straps [list $gate 1 [lindex $positions $last] $width [expr {$bar - 0.1}]]
        for {set k 0} {$k < $last} {incr k} {
            lappend straps [list $drain 1 [lindex $positions $k] $width $d_low]
        }
    }
    return $straps
}

# ------------------------------------------------------------------------
# Buses and spines
# ------------------------------------------------------------------------

# Width of the bus of NET and its space from the bus of PREVIOUS
proc track {net previous} {
    global bus_width bus_space quiet_nets quiet_width quiet_space
    set width [expr {$net in $quiet_nets ? $quiet_width : $bus_width}]
    set space [expr {$net in $quiet_nets || $previous in $quiet_nets ? $quiet_space : $bus_space}]
    return [list $width $space]
}

set spines {}
set reach  {}

proc spine_at {net x width} {
    global spines
    dict lappend spines $net [list $x $width]
}

proc reach {net y1 y2} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        set y1 [expr {min($y1, $low)}]
        set y2 [expr {max($y2, $high)}]
    }
    dict set reach $net [list $y1 $y2]
}

# A Metal3 bus of NET from Y1 to Y2 over the straps XS and out to every
# spine of the net
proc bus {net y1 y2 xs} {
    global spines
    set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    set list [expr {[dict exists $spines $net] ? [dict get $spines $net] : {}}]
    foreach spine $list {
        lassign $spine x width
        set low  [expr {min($low, $x - $width / 2.0)}]
        set high [expr {max($high, $x + $width / 2.0)}]
        cut via3 [expr {$x - $width / 2.0 + 0.06}] [expr {$y1 + 0.06}] [expr {$x + $width / 2.0 - 0.06}] [expr {$y2 - 0.06}]
        reach $net $y1 $y2
    }
    wire $net m3 $low $y1 $high $y2
    dict set ::extents "$net,$y1" [list $low $high]
}

# True if a Metal4 rectangle of NET keeps the spacing to every other
# net's Metal4 drawn so far
proc m4_free {net x1 y1 x2 y2} {
    global wires
    foreach item $wires {
        lassign $item other layer bx1 by1 bx2 by2
        if {$layer ne "m4"} continue
        if {![within $x1 $y1 $x2 $y2 $bx1 $by1 $bx2 $by2 0.22]} continue
        # Another net within the spacing, or the same net near but apart,
        # which leaves a notch
        if {$other ne $net} {
            return 0
        }
        if {![within $x1 $y1 $x2 $y2 $bx1 $by1 $bx2 $by2 0.0]} {
            return 0
        }
    }
    return 1
}

# Straps from their Metal3 to the bus of their net
proc strap {net x width from y1 y2} {
    set low  [expr {min($from, $y1)}]
    set high [expr {max($from, $y2)}]
    wire $net m4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    if {$from < $y1} {
        set via_low $from
        set via_high [expr {$from + 0.2}]
    } else {
        set via_low [expr {$from - 0.2}]
        set via_high $from
    }
    cut via3 [expr {$x - $width / 2.0}] [expr {min($via_low, $via_high)}] [expr {$x + $width / 2.0}] [expr {max($via_low, $via_high)}]
    cut via3 [expr {$x - $width / 2.0}] [expr {$y1 + 0.06}] [expr {$x + $width / 2.0}] [expr {$y2 - 0.06}]
}

# Buses of a row: BELOW from the top down, ABOVE from the bottom up.
# EARLY are straps of the row beneath that rise to this row's BELOW
# buses; they are drawn first. A strap of a net in YIELD that would meet
# another net's Metal4 is left out, as each such device has several.
# Returns the lowest and highest y used.
proc buses {straps bottom top below above tie {early {}} {yield {}}} {
    global skipped
    global bus_width bus_space tie_height
    set tracks {}
    set y [expr {$bottom - $tie_height}]
    dict set tracks $tie [list $y $bottom]
    set previous {}
    foreach net $below {
        lassign [track $net $previous] width space
        set y2 [expr {$y - $space}]
        set y  [expr {$y2 - $width}]
        dict set tracks "$net,-1" [list $y $y2]
        set previous $net
    }
    set lowest $y
    set y $top
    set previous {}
    foreach net $above {
        lassign [track $net $previous] width space
        set y1 [expr {$y + $space}]
        set y  [expr {$y1 + $width}]
        dict set tracks "$net,1" [list $y1 $y]
        set previous $net
    }
    set highest $y

    set xs {}
    foreach item $early {
        lassign $item net side x width from
        set key "$net,-1"
        if {![dict exists $tracks $key]} {
            error "no bus for $net below the row"
        }
        lassign [dict get $tracks $key] y1 y2
        strap $net $x $width $from $y1 $y2
        dict lappend xs $key $x
    }
    foreach item $straps {
        lassign $item net side x width from
        if {$net eq $tie && $side == -1} {
            set key $tie
        } else {
            set key "$net,$side"
        }
        if {![dict exists $tracks $key]} {
            error "no bus for $net on side $side"
        }
        lassign [dict get $tracks $key] y1 y2
        if {$net in $yield} {
            set low  [expr {min($from, $y1)}]
            set high [expr {max($from, $y2)}]
            if {![m4_free $net [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high]} {
                incr skipped
                continue
            }
        }
        strap $net $x $width $from $y1 $y2
        dict lappend xs $key $x
    }
    set ::tracks $tracks
    dict for {key range} $tracks {
        set net [lindex [split $key ,] 0]
        set list [expr {[dict exists $xs $key] ? [dict get $xs $key] : {}}]
        if {$key eq $tie} {
            lappend list 0.0
        }
        bus $net {*}$range $list
    }
    return [list $lowest $highest]
}

# ------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------
# From the bottom: tails and reference mirrors (w = 4 um), the gm pair
# with its replicas (1.4 um), the switching quad (1 um), the PMOS bleed
# and mirrors (1 um), then the resistors.

set tail_row {}
lappend tail_row [list mnb   $nmos 0.25 4 ib  ib vss]
lappend tail_row [list mnq   $nmos 0.25 4 vbq ib vss]
lappend tail_row [list mcm   $nmos 0.5  2 vbd cm otail]
lappend tail_row [list mref  $nmos 0.5  2 vbp ref otail]
set k 0
foreach side [pair_pattern p n [expr {$tail_units / $tail_cell}]] {
    lappend tail_row [list tail$k $nmos 0.25 $tail_cell src_$side ng vss]
    incr k
}
lappend tail_row [list mnr   $nmos 0.25 4 x     ng vss]
lappend tail_row [list mota  $nmos 0.25 8 otail ng vss]

set gm_row {}
lappend gm_row [list mrep   $nmos 0.25 2 vbg vbg shift]
lappend gm_row [list gmdl   $rfn  0.25 2 vss vss vss]
set k 0
foreach side [pair_pattern p n [expr {$gm_units / $gm_cell}]] {
    lappend gm_row [list gm$k $rfn 0.25 $gm_cell sw_$side gate_$side src_$side]
    incr k
}
lappend gm_row [list gmdr   $rfn  0.25 2 vss vss vss]
lappend gm_row [list mnc    $nmos 0.25 2 ng  vbg x]

set switches {
    1 {bb_n lo_p sw_p}
    2 {bb_p lo_n sw_p}
    3 {bb_p lo_p sw_n}
    4 {bb_n lo_n sw_n}
}
set quad_row {}
set k 0
foreach switch [quad_pattern [expr {$quad_units / $quad_cell}]] {
    lassign [dict get $switches $switch] drain gate source
    lappend quad_row [list sw$k $nmos 0.13 $quad_cell $drain $gate $source]
    incr k
}

set bleed_row {}
lappend bleed_row [list mpq   $pmos 0.3 4 vbq vbq vdd]
lappend bleed_row [list mrepp $pmos 0.3 4 vbg vbq vdd]
lappend bleed_row [list mpt   $pmos 0.3 4 ng  vbq vdd]
# Each side's cells alternate feed, bleed, bleed, feed, so both halves
# keep the centroid
set k 0
set order {p {} n {}}
foreach side [pair_pattern p n [expr {$bleed_units / $bleed_cell}]] {
    set net [lindex {sw bb bb sw} [llength [dict get $order $side]]]
    dict lappend order $side $net
    lappend bleed_row [list bleed$k $pmos 0.3 $bleed_cell vdd vbp ${net}_$side]
    incr k
}
lappend bleed_row [list mpd   $pmos 0.3 4 vbd vbd vdd]
lappend bleed_row [list mpb   $pmos 0.3 4 vbp vbp vdd]

# Buses of each row, nearest first. The switching nodes sw_p and sw_n
# carry the RF current, so they have no spines: the gm pair's drains rise
# past the pair's gate buses to the buses below the quad, the feeds
# (drawn with sw as their source) have buses below their row, and risers
# between the quad's cells join the two. The output bleeds' buses lie
# nearest their row, so the risers stop short of their straps. Each row
# is {cells w tie below above carried}, where CARRIED are the nets whose
# rising straps end on the next row's buses below.
set rows [list \
    [list $tail_row  4.0 vss {otail} {src_p src_n ib vbq x otail vbd vbp ng cm ref} {}] \
    [list $gm_row    1.4 vss {src_p src_n shift x} {vbg ng gate_p gate_n} {sw_p sw_n}] \
    [list $quad_row  1.0 vss {sw_p sw_n} {bb_p bb_n lo_p lo_n} {}] \
    [list $bleed_row 1.0 vdd {bb_p bb_n sw_p sw_n} {vdd vbq vbg ng vbd vbp} {}]]

# ------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------
# The first four nets of each side are the differential ones, at mirrored
# places. The supplies have a spine on both sides.

set half 0.0
foreach row $rows {
    set half [expr {max($half, [row_width [lindex $row 0]] / 2.0)}]
}
set half [expr {$half + 2.0}]

set left_nets  {bb_p src_p gate_p cm ib vbq x shift otail vbg lo_p}
set right_nets {bb_n src_n gate_n ref ng vbd vbp lo_n}
set k 0
foreach net $left_nets {
    spine_at $net [expr {-$half - $k * $spine_pitch}] $spine_width
    incr k
}
set k 0
foreach net $right_nets {
    spine_at $net [expr {$half + $k * $spine_pitch}] $spine_width
    incr k
}
set outer [expr {$half + [llength $left_nets] * $spine_pitch + 1.0}]
foreach net {vdd vss} {
    spine_at $net [expr {-$outer}] $supply_width
    spine_at $net $outer $supply_width
    set outer [expr {$outer + $supply_width + 1.0}]
}
set edge $outer

# ------------------------------------------------------------------------
# Rows, bottom up
# ------------------------------------------------------------------------

set rs_room 6.5
set y 0.0
set carry {}
set skipped 0
set extents {}
set channels {}
foreach row $rows {
    lassign $row cells w tie below above carried
    set depth 0.0
    set previous {}
    foreach net $below {
        lassign [track $net $previous] width space
        set depth [expr {$depth + $width + $space}]
        set previous $net
    }
    set down [expr {$w / 2.0 + 0.67 + $tie_height + $depth}]
    set yc [expr {$y + $down}]
    set straps [place_row $yc $w $cells $tie]
    set own {}
    set next {}
    foreach item $straps {
        lassign $item net side
        if {$side == 1 && $net in $carried} {
            lappend next $item
        } else {
            lappend own $item
        }
    }
    lassign [buses $own [expr {$yc - $w / 2.0 - 0.67}] [expr {$yc + $w / 2.0 + 0.6}] $below $above $tie $carry {sw_p sw_n}] lowest highest
    lappend channels [list $tracks $boundaries]
    set carry $next
    set y [expr {$highest + 1.5}]
    # Room under the gm pair's buses for the degeneration resistor
    if {[llength $channels] == 1} {
        set rs_floor $y
        set y [expr {$y + $rs_room}]
    }
}

# Risers from the switching buses under the quad to those under the
# bleeds, in the gaps between the quad's cells: sw_p in the left half,
# where its switches are, and sw_n in the right half. A riser moves
# within its gap to keep clear of the Metal4 around it, and a gap with no
# clear place is passed over.
lassign [lindex $channels 2] quad_tracks quad_gaps
lassign [lindex $channels 3] bleed_tracks
foreach net {sw_p sw_n} sign {-1 1} {
    lassign [dict get $quad_tracks "$net,-1"] a1 a2
    lassign [dict get $bleed_tracks "$net,-1"] b1 b2
    set count 0
    foreach gap [lrange $quad_gaps 0 end-1] {
        if {$gap * $sign <= 0} continue
        set x {}
        foreach shift {0.0 -0.3 0.3 -0.6 0.6} {
            set try [expr {$gap + $shift}]
            if {[m4_free $net [expr {$try - 0.25}] $a1 [expr {$try + 0.25}] $b2]} {
                set x $try
                break
            }
        }
        if {$x eq {}} continue
        wire $net m4 [expr {$x - 0.25}] $a1 [expr {$x + 0.25}] $b2
        foreach {y1 y2} [list $a1 $a2 $b1 $b2] {
            cut via3 [expr {$x - 0.25}] [expr {$y1 + 0.06}] [expr {$x + 0.25}] [expr {$y2 - 0.06}]
            lassign [dict get $extents "$net,$y1"] low high
            if {$x - 0.5 < $low || $x + 0.5 > $high} {
                wire $net m3 [expr {min($low, $x - 0.5)}] $y1 [expr {max($high, $x + 0.5)}] $y2
            }
        }
        incr count
    }
    puts "mixer.tcl: $count risers of $net"
    if {$count < 2} {
        error "only $count risers of $net between the quad's cells"
    }
}
puts "mixer.tcl: $skipped switch straps left out where they met another net"

# ------------------------------------------------------------------------
# Degeneration resistor
# ------------------------------------------------------------------------
# R_S lies in the room under the gm pair's buses, at the centre of the
# pair, so the RF current of the pair's sources reaches it over a few
# microns of Metal2 and Metal3. In the resistor row it had about 135 ohm
# of wiring in series, through the spines at both sides of the cell.
# Its top head rises on Metal2 to the src_n bus; its bottom head turns
# left and rises beside the body to the src_p bus.

lassign [lindex $channels 1] gm_tracks
set rs_w 4.8
set rs_l 2.7
set rs_y [expr {$rs_floor + $rs_room / 2.0 - 0.75}]
lassign [core::device rs sg13g2::rppd 0.0 $rs_y w $rs_w l $rs_l m 1 bar 0 guard 0] rx1 ry1 rx2 ry2
set pad [expr {$rs_w / 2.0 - 0.07}]
set top [expr {$ry2 - 0.005}]
set bottom [expr {$ry1 + 0.005}]
rect m2 [expr {-$pad}] [expr {$top - 0.37}] $pad [expr {$top + 0.75}]
rect m2 [expr {-$pad}] [expr {$bottom - 0.75}] $pad [expr {$bottom + 0.37}]
lassign [dict get $gm_tracks "src_n,-1"] n1 n2
lassign [dict get $gm_tracks "src_p,-1"] p1 p2
# src_n: straight up from the top head
rect m2 -0.6 $top 0.6 $n2
cut via2 -0.5 [expr {$n1 + 0.06}] 0.5 [expr {$n2 - 0.06}]
# src_p: from the bottom head to the left of the body, then up
set side [expr {$rx1 - 1.2}]
rect m2 [expr {$side - 0.6}] [expr {$bottom - 0.75}] [expr {-$pad + 0.01}] [expr {$bottom + 0.37}]
rect m2 [expr {$side - 0.6}] [expr {$bottom - 0.75}] [expr {$side + 0.6}] $p2
cut via2 [expr {$side - 0.5}] [expr {$p1 + 0.06}] [expr {$side + 0.5}] [expr {$p2 - 0.06}]
foreach {net x y1 y2} [list src_n 0.0 $n1 $n2 src_p $side $p1 $p2] {
    lassign [dict get $extents "$net,$y1"] low high
    if {$x - 0.7 < $low || $x + 0.7 > $high} {
        wire $net m3 [expr {min($low, $x - 0.7)}] $y1 [expr {max($high, $x + 0.7)}] $y2
    }
}

# ------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------
# Each is {name generator w l bars top bottom}. A long rhigh is drawn as
# straight bars in series, joined head to head on Metal2, because the
# generator's bent rhigh leaves poly slivers at its bends. The chain
# starts at the bottom head of its first bar. The loads alternate, two
# bars each.

set resistors {}
lappend resistors [list rcmp  rhigh 0.5 210  6 cm    bb_p]
lappend resistors [list rtop  rhigh 0.5 40   2 ref   vdd]
lappend resistors [list rbp   rhigh 0.5 7    1 vbg   gate_p]
set k 0
foreach side [pair_pattern p n $load_bars] {
    lappend resistors [list rl$k rppd 1.0 13.2 1 vdd bb_$side]
    incr k
}
lappend resistors [list rshift rppd  1.0 12.5 1 shift vss]
lappend resistors [list rbn    rhigh 0.5 7    1 vbg   gate_n]
lappend resistors [list rbot   rhigh 0.5 60   3 ref   vss]
lappend resistors [list rcmn   rhigh 0.5 210  6 cm    bb_n]

proc resistor_width {w bars} {
    return [expr {($bars - 1) * ($w + 1.2) + $w}]
}
set total 0.0
set bottoms {}
foreach resistor $resistors {
    lassign $resistor name generator w l bars top bottom
    set total [expr {$total + [resistor_width $w $bars] + 3.0}]
    foreach net [expr {$bars % 2 ? [list $bottom] : [list $top $bottom]}] {
        if {$net ni $bottoms} { lappend bottoms $net }
    }
}
set x [expr {-$total / 2.0}]
set base [expr {$y + 1.0 + $tie_height + [llength $bottoms] * ($bus_width + $bus_space)}]
set straps {}
set tallest $base

# Metal2 head of a chain end, up to a Metal3 stub for its strap
proc head {net side hx hy half} {
    global straps
    set half [expr {max($half, 0.3)}]
    if {$side == 1} {
        rect m2 [expr {$hx - $half}] [expr {$hy - 0.37}] [expr {$hx + $half}] [expr {$hy + 0.75}]
        cut via2 [expr {$hx - 0.2}] [expr {$hy + 0.2}] [expr {$hx + 0.2}] [expr {$hy + 0.65}]
        wire $net m3 [expr {$hx - 0.3}] [expr {$hy + 0.15}] [expr {$hx + 0.3}] [expr {$hy + 0.75}]
        lappend straps [list $net 1 $hx 0.5 [expr {$hy + 0.15}]]
    } else {
        rect m2 [expr {$hx - $half}] [expr {$hy - 0.75}] [expr {$hx + $half}] [expr {$hy + 0.37}]
        cut via2 [expr {$hx - 0.2}] [expr {$hy - 0.65}] [expr {$hx + 0.2}] [expr {$hy - 0.2}]
        wire $net m3 [expr {$hx - 0.3}] [expr {$hy - 0.75}] [expr {$hx + 0.3}] [expr {$hy - 0.15}]
        lappend straps [list $net -1 $hx 0.5 [expr {$hy - 0.15}]]
    }
}

foreach resistor $resistors {
    lassign $resistor name generator w l bars top bottom
    set pitch [expr {$w + 1.2}]
    set first [expr {$x + 1.5 + $w / 2.0}]
    set x [expr {$x + [resistor_width $w $bars] + 3.0}]
    set pad [expr {$w / 2.0 - 0.07}]
    set length [expr {$l / $bars}]
    for {set k 0} {$k < $bars} {incr k} {
        set bx [expr {$first + $k * $pitch}]
        set cell [expr {$bars > 1 ? "$name$k" : $name}]
        lassign [core::device $cell sg13g2::$generator $bx 0 w $w l $length m 1 bar 0 guard 0] x1 y1 x2 y2
        # Bottom edge on the base line
        select cell $cell
        move to ${x1}um ${base}um
        select clear
        set high [expr {$y2 - $y1 + $base - 0.005}]
        set low  [expr {$base + 0.005}]
        set tallest [expr {max($tallest, $high + 0.005)}]
        if {$k == 0} {
            head $bottom -1 $bx $low $pad
        }
        if {$k < $bars - 1} {
            set joint [expr {$k % 2 ? $low + 0.185 : $high - 0.185}]
            rect m2 [expr {$bx - $pad}] [expr {$joint - 0.185}] [expr {$bx + $pitch + $pad}] [expr {$joint + 0.185}]
        } elseif {$bars % 2} {
            head $top 1 $bx $high $pad
        } else {
            head $top -1 $bx $low $pad
        }
    }
}

# Resistor buses, by the side of their heads
set below {}
set above {}
foreach item $straps {
    lassign $item net side
    if {$side == -1 && $net ni $below} { lappend below $net }
    if {$side == 1 && $net ni $above} { lappend above $net }
}
set tie [lindex $below 0]
lassign [buses $straps [expr {$base - 1.0}] [expr {$tallest + 0.6}] [lrange $below 1 end] $above $tie] lowest highest
set top_of_rows $highest

# ------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------
# Two columns over the device rows. Each plate's bar runs out on its own
# layer to the spine of its net: the bottom plates' Metal5 bar along the
# top edge, the top plates' TopMetal1 bar along the bottom edge. Each
# unit is {name side size top bottom}.

set capacitors {
    {cifp  -1 26    bb_p  vdd}
    {ccm   -1 20    cm    vss}
    {cin0  -1 26    gate_p rf}
    {cin1  -1 26    gate_p rf}
    {cin2  -1 26    gate_p rf}
    {cifn   1 26    bb_n  vdd}
    {cgnd0  1 25.38 gate_n vss}
    {cgnd1  1 25.38 gate_n vss}
}

proc spine_of {net side} {
    global spines
    foreach spine [dict get $spines $net] {
        lassign $spine x width
        if {$x * $side > 0} {
            return $spine
        }
    }
    error "no spine of $net on side $side"
}

set column_x 17.0
set rf_bars {}
set cap_y [dict create -1 4.0 1 4.0]
foreach capacitor $capacitors {
    lassign $capacitor name side size top bottom
    set y1 [dict get $cap_y $side]
    set xc [expr {$side * $column_x}]
    set yc [expr {$y1 + 2.5 + $size / 2.0}]
    lassign [core::device $name sg13g2::cap_cmim $xc $yc w $size l $size] cx1 cy1 cx2 cy2
    # A unit whose bottom plate is rf has its TopMetal1 bar above it, so
    # the next unit keeps 1.64 um of TopMetal1 space from that bar
    dict set cap_y $side [expr {$cy2 + ($bottom eq "rf" ? 7.0 : 4.0)}]

    # Tabs as the generator draws them between units of a column: the
    # bottom plate's Metal5 at the top edge, the top plate's TopMetal1
    # across the MIM edge at the bottom edge
    rect m5 [expr {$xc - 0.5}] [expr {$cy2 - 0.1}] [expr {$xc + 0.5}] [expr {$cy2 + 0.9}]
    rect m6 [expr {$xc - 0.82}] [expr {$cy1 - 0.9}] [expr {$xc + 0.82}] [expr {$cy1 + 0.9}]
    set m5_bar [list [expr {$cy2 + 0.8}] [expr {$cy2 + 1.8}]]
    set m6_bar [list [expr {$cy1 - 2.5}] [expr {$cy1 - 0.86}]]

    foreach {net layer range} [list $bottom m5 $m5_bar $top m6 $m6_bar] {
        lassign $range low high
        # The input's bottom plates rise to TopMetal1 above each unit and
        # run out there, clear of the switching buses that a Metal5 bar
        # would cross
        if {$net eq "rf"} {
            set low  [expr {$cy2 + 2.2}]
            set high [expr {$cy2 + 4.4}]
            rect m5 [expr {$xc - 1.5}] [expr {$cy2 - 0.1}] [expr {$xc + 1.5}] $high
            core::stack m5 m6 [expr {$xc - 1.5}] $low [expr {$xc + 1.5}] $high
            wire rf m6 [expr {-$edge}] $low [expr {$xc + 1.5}] $high
            lappend rf_bars $low $high
            continue
        }
        lassign [spine_of $net $side] sx width
        set far [expr {$sx + $side * 1.2}]
        wire $net $layer [expr {min($xc, $far) - ($side < 0 ? 0 : 0.82)}] $low [expr {max($xc, $far) + ($side < 0 ? 0.82 : 0)}] $high
        if {$layer eq "m6"} {
            rect m5 [expr {$sx - 1.2}] $low [expr {$sx + 1.2}] $high
            cut via5 [expr {$sx - 0.85}] [expr {$low + 0.35}] [expr {$sx + 0.85}] [expr {$high - 0.35}]
        }
        rect m4 [expr {$sx - $width / 2.0}] $low [expr {$sx + $width / 2.0}] $high
        cut via4 [expr {$sx - $width / 2.0 + 0.06}] [expr {$low + 0.06}] [expr {$sx + $width / 2.0 - 0.06}] [expr {$high - 0.06}]
        reach $net $low $high
    }
}

# The rf bars meet on TopMetal1 at the cell's left edge, where the port
# is
set rf_low  [tcl::mathfunc::min {*}$rf_bars]
set rf_high [tcl::mathfunc::max {*}$rf_bars]
wire rf m6 [expr {-$edge}] $rf_low [expr {-$edge + 2.0}] $rf_high
core::pin rf m6 [expr {-$edge}] $rf_low [expr {-$edge + 2.0}] [expr {$rf_low + 2.2}]

# ------------------------------------------------------------------------
# Spines and ports
# ------------------------------------------------------------------------

dict for {net list} $spines {
    if {![dict exists $reach $net]} {
        error "spine of $net meets nothing"
    }
    lassign [dict get $reach $net] low high
    foreach spine $list {
        lassign $spine x width
        wire $net m4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    }
}

foreach net {lo_p lo_n bb_p bb_n ib vdd vss} {
    lassign [lindex [dict get $spines $net] 0] x width
    lassign [dict get $reach $net] low high
    core::pin $net m4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] [expr {$low + 2.0}]
}

check_wires
core::finish mixer
