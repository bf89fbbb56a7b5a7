# ------------------------------------------------------------------------
# measure.tcl   Figures from ngspice data files
# ------------------------------------------------------------------------

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable pi        3.14159265358979323846
}

# Two kinds of error leave a measure. A broken input (a missing file, a
# garbled row, lists that do not match) is a plain error: the run has no
# figure and cannot be judged. A circuit that did not do what is measured
# (a dead bias, a current that never settles, a loop that encircles -1)
# raises an error with the code {MEASURE CIRCUIT}: the run was read in
# full, and its figure is a failure.

proc measure::circuit_failed {message} {
    return -code error -errorcode {MEASURE CIRCUIT} $message
}

# ------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Files come from wrdata with wr_singlescale and wr_vecnames set. A complex
# vector fills two columns under one name, read back as {re im} pairs.

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "data file $path is missing"
    }
    set lines [lsearch -all -inline -not -regexp [split [read_text $path] "\n"] {^\s*$}]
    if {[llength $lines] < 2} {
        error "data file $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]

    set columns {}
    set order {}
    for {set index 0} {$index < $width} {incr index} {
        set name [lindex $names $index]
        if {$index + 1 < $width && [lindex $names [expr {$index + 1}]] eq $name} {
            lappend order [list $name complex $index]
            incr index
        } else {
            lappend order [list $name real $index]
        }
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "data file $path, row $row: [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "data file $path, row $row: '$field' is not a number"
            }
        }
        foreach entry $order {
            lassign $entry name kind index
            if {$kind eq "complex"} {
                dict lappend columns $name [list [lindex $fields $index] [lindex $fields [expr {$index + 1}]]]
            } else {
                dict lappend columns $name [lindex $fields $index]
            }
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' among: [dict keys $table]"
    }
    return [dict get $table $name]
}

# Scalars that a deck writes with its run, one column each, as a dict of
# their first values.
proc measure::read_params {path} {
    set values {}
    dict for {name column} [read_table $path] {
        dict set values $name [lindex $column 0]
    }
    return $values
}

proc measure::param {values name} {
    if {![dict exists $values $name]} {
        error "the run's parameters have no '$name'"
    }
    return [dict get $values $name]
}

# ------------------------------------------------------------------------
# Complex helpers
# ------------------------------------------------------------------------

proc measure::cabs {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

# ------------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------------

proc measure::s11_db {impedances {reference 50.0}} {
    if {[llength $impedances] == 0} {
        error "no impedance points"
    }
    set worst -inf
    foreach z $impedances {
        lassign $z re im
        set gamma [cabs [cdiv [list [expr {$re - $reference}] $im] [list [expr {$re + $reference}] $im]]]
        if {$gamma <= 0.0} {
            set value -300.0
        } else {
            set value [expr {20.0 * log10($gamma)}]
        }
        set worst [expr {max($worst, $value)}]
    }
    return $worst
}

# ------------------------------------------------------------------------
# Mute attenuation
# ------------------------------------------------------------------------
# Gains at the same frequencies with the mute off and on; the figure is
# the smallest ratio over the band, in dB.

proc measure::attenuation_db {frequencies_on gains_on frequencies_off gains_off} {
    set count [llength $gains_on]
    if {$count == 0 || [llength $gains_off] != $count
            || [llength $frequencies_on] != $count || [llength $frequencies_off] != $count} {
        error "attenuation needs two sweeps of the same length"
    }
    set worst inf
    foreach f_on $frequencies_on f_off $frequencies_off on $gains_on off $gains_off {
        if {abs($f_on - $f_off) > 1e-6 * abs($f_on)} {
            error "the sweeps differ in frequency: $f_on and $f_off"
        }
        set off_magnitude [cabs $off]
        if {$off_magnitude <= 0.0} {
            error "the muted gain at $f_on is zero"
        }
        set worst [expr {min($worst, 20.0 * log10([cabs $on] / $off_magnitude))}]
    }
    return $worst
}

# ------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------
# With both tones at pin_dbm, IIP3 = P_in + (P_fund - P_IM3)/2. The worse
# case is taken: the smaller wanted tone against the larger IM3 product.

proc measure::dbm {amplitude {resistance 50.0}} {
    if {$amplitude <= 0.0} {
        error "amplitude $amplitude is not positive"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

proc measure::iip3_dbm {pin_dbm fundamentals products} {
    if {[llength $fundamentals] == 0 || [llength $products] == 0} {
        error "iip3 needs the wanted tones and the IM3 products"
    }
    foreach amplitude [concat $fundamentals $products] {
        if {$amplitude <= 0.0} {
            error "amplitude $amplitude is not positive"
        }
    }
    set fundamental [tcl::mathfunc::min {*}$fundamentals]
    set product [tcl::mathfunc::max {*}$products]
    return [expr {$pin_dbm + 10.0 * log10($fundamental / $product)}]
}

# A power sweep: each level is a dict of pin_dbm, fundamentals, products
# (the IM3 products in the same order at every level) and floor, the
# largest amplitude at bins where nothing is expected. A level's IIP3
# counts only where its larger product grows by 3 dB per dB, within
# tolerance, over a step of about 6 dB to a neighbouring level, and lies
# margin dB above the floor at both ends of that step. The figure is the
# lowest IIP3 that counts. The result also holds each level's IIP3 and
# the growth of its larger product to the next level up.

proc measure::intercept {levels {tolerance 0.5} {margin 20.0}} {
    if {[llength $levels] < 2} {
        error "the intercept needs two levels or more"
    }
    set width {}
    foreach level $levels {
        foreach key {pin_dbm fundamentals products floor} {
            if {![dict exists $level $key]} {
                error "a level has no $key"
            }
        }
        if {$width eq {}} {
            set width [llength [dict get $level products]]
        } elseif {[llength [dict get $level products]] != $width} {
            error "the levels hold different numbers of products"
        }
        foreach amplitude [concat [dict get $level fundamentals] [dict get $level products] [dict get $level floor]] {
            if {$amplitude <= 0.0} {
                error "amplitude $amplitude is not positive"
            }
        }
    }
    set levels [lsort -command {apply {{a b} {
        expr {[dict get $a pin_dbm] < [dict get $b pin_dbm] ? -1 : 1}
    }}} $levels]

    set count [llength $levels]
    set valid [lrepeat $count 0]
    set growths [lrepeat $count {}]
    for {set index 0} {$index < $count - 1} {incr index} {
        set low [lindex $levels $index]
        set high [lindex $levels [expr {$index + 1}]]
        set step [expr {[dict get $high pin_dbm] - [dict get $low pin_dbm]}]
        if {$step < 5.0 || $step > 7.0} {
            error "levels [dict get $low pin_dbm] and [dict get $high pin_dbm] dBm are not 6 dB apart"
        }
        foreach end [list $index [expr {$index + 1}]] {
            set products [dict get [lindex $levels $end] products]
            set larger [lsearch -exact $products [tcl::mathfunc::max {*}$products]]
            set before [lindex [dict get $low products] $larger]
            set after [lindex [dict get $high products] $larger]
            set growth [expr {20.0 * log10($after / $before)}]
            if {$end == $index} {
                lset growths $index $growth
            }
            if {abs($growth - 3.0 * $step) <= $tolerance
                    && $before >= [dict get $low floor] * pow(10.0, $margin / 20.0)
                    && $after >= [dict get $high floor] * pow(10.0, $margin / 20.0)} {
                lset valid $end 1
            }
        }
    }

    set figure {}
    set results {}
    foreach level $levels ok $valid growth $growths {
        set value [iip3_dbm [dict get $level pin_dbm] [dict get $level fundamentals] [dict get $level products]]
        lappend results [dict create pin_dbm [dict get $level pin_dbm] iip3_dbm $value valid $ok growth_db $growth]
        if {$ok && ($figure eq {} || $value < $figure)} {
            set figure $value
        }
    }
    if {$figure eq {}} {
        circuit_failed "no level has a product that grows by 3 dB per dB and stands $margin dB above the floor"
    }
    return [dict create iip3_dbm $figure levels $results]
}

# The DFT's own false products: clean tones, a list of frequency and
# amplitude pairs, on a run's time points, read at the product bins over
# the window. A step that follows the envelope puts false products there.

proc measure::false_products {times tones products from window} {
    variable pi
    set clean [lmap time $times {
        set value 0.0
        foreach {frequency amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
        }
        set value
    }]
    return [lmap frequency $products {
        tone_amplitude $times $clean $frequency $from [expr {round($frequency * $window)}]
    }]
}

# ------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------
# inoise is referred to the source EMF and holds only the noise that the
# circuit adds, because the bench's port resistor is noiseless. F is one
# plus its ratio to the source resistor's 4kTR at 290 K.

proc measure::nf_db {densities {resistance 50.0} {kelvin 290.0}} {
    variable boltzmann
    if {[llength $densities] == 0} {
        error "no noise points"
    }
    set source [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set worst -inf
    foreach density $densities {
        if {$density <= 0.0} {
            error "noise density $density is not positive"
        }
        set worst [expr {max($worst, 10.0 * log10(1.0 + $density * $density / $source))}]
    }
    return $worst
}

# Zero-IF chain estimate. Every density is referred to the baseband
# output, where both sidebands f_LO +/- f_IF land on f_IF:
#
#   N_source = CG^2 sum(|H_k|^2) 4kTR      H_k = S_tank,k / S_input,k
#   N_lna    = CG^2 sum(S_tank,k^2)
#   F        = 1 + (N_lna + S_bb^2) / N_source
#
# tank and input hold the tank node's output and input-referred densities
# (V/rtHz) at the sidebands k, bb the mixer's own output density and cg
# the conversion gain from tank to output (V/V).
proc measure::chain_noise_figure {cg tank input bb {resistance 50.0} {kelvin 290.0}} {
    variable boltzmann
    if {[llength $tank] == 0 || [llength $tank] != [llength $input]} {
        error "chain noise needs one tank and one input density a sideband, got [llength $tank] and [llength $input]"
    }
    foreach value [list $cg $bb {*}$tank {*}$input] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "chain noise input '$value' is not a positive number"
        }
    }
    set source [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set gains 0.0
    set lna 0.0
    foreach output $tank density $input {
        set gains [expr {$gains + ($output / $density) ** 2}]
        set lna [expr {$lna + $output ** 2}]
    }
    set gain_squared [expr {$cg * $cg}]
    set source_noise [expr {$gain_squared * $gains * $source}]
    set lna_noise [expr {$gain_squared * $lna}]
    set mixer_noise [expr {$bb * $bb}]
    return [dict create \
                nf_db         [expr {10.0 * log10(1.0 + ($lna_noise + $mixer_noise) / $source_noise)}] \
                lna_part_db   [expr {10.0 * log10(1.0 + $lna_noise / $source_noise)}] \
                mixer_part_db [expr {10.0 * log10(1.0 + $mixer_noise / $source_noise)}]]
}

# ------------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------------
# The margin is 2 asin(min |1 + T| / 2), 180 where T stays 2 or more from
# -1. A small distance alone misses a loop that encircles -1, so the net
# turn of 1 + T is counted too. For a real circuit the sweep and its mirror
# image close the contour, and the count is the net turn over pi. A count
# other than zero, or one too far from a whole number, gives no value.

proc measure::stability {frequencies returns} {
    variable pi
    if {[llength $returns] < 3 || [llength $returns] != [llength $frequencies]} {
        error "stability needs matching frequency and return ratio lists of 3 points or more"
    }
    set previous_frequency -inf
    foreach frequency $frequencies {
        if {$frequency <= $previous_frequency} {
            error "frequencies do not rise at $frequency"
        }
        set previous_frequency $frequency
    }

    set nearest inf
    set peak 0.0
    set turn 0.0
    set previous {}
    foreach t $returns {
        lassign $t re im
        set distance [expr {hypot(1.0 + $re, $im)}]
        set nearest [expr {min($nearest, $distance)}]
        set peak [expr {max($peak, hypot($re, $im))}]
        if {$distance == 0.0} {
            circuit_failed "T passes through -1"
        }
        set angle [expr {atan2($im, 1.0 + $re)}]
        if {$previous ne {}} {
            set step [expr {$angle - $previous}]
            while {$step > $pi} { set step [expr {$step - 2.0 * $pi}] }
            while {$step <= -$pi} { set step [expr {$step + 2.0 * $pi}] }
            if {abs($step) > $pi / 2.0} {
                error "the sweep is too coarse to follow 1 + T (a step of [format %.0f [expr {$step * 180.0 / $pi}]] degrees)"
            }
            set turn [expr {$turn + $step}]
        }
        set previous $angle
    }

    set count [expr {$turn / $pi}]
    set whole [expr {round($count)}]
    if {abs($count - $whole) > 0.25} {
        error "the encirclement count [format %.2f $count] is undecided; the sweep ends must lie near the real axis"
    }
    if {$whole != 0} {
        circuit_failed "T encircles -1 (count $whole), so the closed loop is unstable"
    }

    if {$nearest >= 2.0} {
        set margin 180.0
    } else {
        set margin [expr {2.0 * asin($nearest / 2.0) * 180.0 / $pi}]
    }
    return [dict create margin_deg $margin peak_mag $peak min_distance $nearest encirclements $whole]
}

# ------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------
# Time from the supply first reaching the threshold until every current
# stays within tolerance of its operating-point value. A current that is
# outside the band at the end of the run has no settling time.

proc measure::settle_time {times supply currents targets {threshold 1.14} {tolerance 0.01}} {
    set count [llength $times]
    if {$count < 2 || [llength $supply] != $count} {
        error "settle_time needs matching time and supply lists"
    }
    set start {}
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $supply $index] >= $threshold} {
            set start [lindex $times $index]
            break
        }
    }
    if {$start eq {}} {
        error "the supply never reaches $threshold V"
    }

    set settled $start
    dict for {name values} $currents {
        if {![dict exists $targets $name]} {
            error "no operating-point value for $name"
        }
        set target [dict get $targets $name]
        if {$target <= 0.0} {
            error "the operating-point value of $name is $target, not a running current"
        }
        if {[llength $values] != $count} {
            error "current $name has [llength $values] points, expected $count"
        }
        set last_out {}
        for {set index 0} {$index < $count} {incr index} {
            if {abs([lindex $values $index] - $target) > $tolerance * $target} {
                set last_out $index
            }
        }
        if {$last_out eq [expr {$count - 1}]} {
            circuit_failed "$name never enters the band: [lindex $values end] against $target"
        }
        if {$last_out ne {}} {
            set settled [expr {max($settled, [lindex $times [expr {$last_out + 1}]])}]
        }
    }
    return [expr {$settled - $start}]
}

# ------------------------------------------------------------------------
# Waveform windows
# ------------------------------------------------------------------------
# Transient steps are uneven, so integrals use the trapezoid rule with
# exact window ends by linear interpolation.

proc measure::interpolate {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Samples inside (from, to) with the interpolated ends added.
proc measure::window {times values from to} {
    if {$to <= $from} {
        error "window from $from to $to is empty"
    }
    set window_times [list $from]
    set window_values [list [interpolate $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $to
    lappend window_values [interpolate $times $values $to]
    return [list $window_times $window_values]
}

proc measure::mean {times values from to} {
    lassign [window $times $values $from $to] window_times window_values
    set sum 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($to - $from)}]
}

# Amplitude of the component at frequency over a whole number of periods.
proc measure::tone_amplitude {times values frequency from {periods 2}} {
    return [cabs [tone_phasor $times $values $frequency $from $periods]]
}

# Complex amplitude {re im} of the component at frequency, A exp(j phi)
# for A cos(wt + phi), over a whole number of periods from 'from'.
proc measure::tone_phasor {times values frequency from {periods 2}} {
    variable pi
    if {$frequency <= 0.0 || $periods < 1} {
        error "tone_amplitude needs a positive frequency and at least one period"
    }
    set to [expr {$from + $periods / double($frequency)}]
    lassign [window $times $values $from $to] window_times window_values
    set omega [expr {2.0 * $pi * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set step [expr {$t1 - $t0}]
        set in_phase [expr {$in_phase + 0.5 * $step * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set quadrature [expr {$quadrature + 0.5 * $step * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
    }
    set span [expr {$to - $from}]
    return [list [expr {2.0 * $in_phase / $span}] [expr {-2.0 * $quadrature / $span}]]
}

# Amplitude at frequency over the window from, from + span, which must hold
# a whole number of its periods.
proc measure::bin_amplitude {times values frequency from span} {
    return [cabs [bin_phasor $times $values $frequency $from $span]]
}

proc measure::bin_phasor {times values frequency from span} {
    set periods [expr {$frequency * $span}]
    if {$frequency <= 0.0 || round($periods) < 1 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "$frequency Hz is not a whole number of periods in $span s"
    }
    return [tone_phasor $times $values $frequency $from [expr {round($periods)}]]
}

# Window that starts at from and holds a whole number of periods.
proc measure::whole_periods {from last period} {
    set count [expr {int(floor(($last - $from) / $period + 1e-9))}]
    if {$count < 1} {
        error "less than one period between $from and $last"
    }
    return [list $from [expr {$from + $count * $period}]]
}

# Mean over whole periods from 'from' to 'last', read only where the
# waveform has stopped moving: the means of the two halves may differ by
# at most tolerance, otherwise the window still holds a settling output.
proc measure::settled_mean {times values from last period tolerance} {
    lassign [whole_periods $from $last $period] from to
    set count [expr {round(($to - $from) / $period)}]
    if {$count < 2} {
        error "a settled mean needs at least two periods between $from and $last"
    }
    set middle [expr {$from + ($count / 2) * $period}]
    set first [mean $times $values $from $middle]
    set second [mean $times $values $middle $to]
    if {abs($second - $first) > $tolerance} {
        error [format "the waveform still settles from %.4g to %.4g s: its halves differ by %.3g against %.3g" \
                   $from $to [expr {$second - $first}] $tolerance]
    }
    return [mean $times $values $from $to]
}

# ------------------------------------------------------------------------
# Logic events
# ------------------------------------------------------------------------

# Times at which a logic waveform crosses half the supply in one direction.
proc measure::crossings {times values level direction} {
    set found {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc measure::first_after {events time} {
    foreach event $events {
        if {$event > $time} {
            return $event
        }
    }
    return {}
}

# Rising clock edges from reset release up to and including the one that
# raised done.
proc measure::settle_cycles {clock_edges reset_release done_rise} {
    if {$done_rise <= $reset_release} {
        error "done rose before reset was released"
    }
    set count 0
    foreach edge $clock_edges {
        if {$edge > $reset_release && $edge <= $done_rise} {
            incr count
        }
    }
    if {$count == 0} {
        error "no clock edge between reset release and done"
    }
    return $count
}

# ------------------------------------------------------------------------
# Trim DAC transfer
# ------------------------------------------------------------------------
# levels holds the differential output at each code of codes, in any
# order; every code from 0 to 31 must be there exactly once. The steps
# keep their sign, so a reversed DAC or two codes out of order show as a
# negative step. min_step_lsb and max_step_lsb are the smallest and
# largest step over the size of the mean step.

proc measure::dac_transfer {codes levels {count 32}} {
    if {[llength $codes] != $count || [llength $levels] != $count} {
        error "the transfer needs $count codes and $count levels, got [llength $codes] and [llength $levels]"
    }
    set by_code {}
    foreach code $codes level $levels {
        if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code >= $count} {
            error "code '$code' is not a whole number from 0 to [expr {$count - 1}]"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $by_code $code]} {
            error "code $code appears twice"
        }
        dict set by_code $code $level
    }

    set span [expr {[dict get $by_code [expr {$count - 1}]] - [dict get $by_code 0]}]
    set step [expr {$span / ($count - 1)}]
    if {$step == 0.0} {
        circuit_failed "the output does not move from code 0 to code [expr {$count - 1}]"
    }
    set min_step inf
    set max_step -inf
    set min_code {}
    for {set code 1} {$code < $count} {incr code} {
        set difference [expr {[dict get $by_code $code] - [dict get $by_code [expr {$code - 1}]]}]
        if {$difference < $min_step} {
            set min_step $difference
            set min_code $code
        }
        set max_step [expr {max($max_step, $difference)}]
    }
    return [dict create step $step span $span min_step $min_step max_step $max_step min_code $min_code \
                min_step_lsb [expr {$min_step / abs($step)}] max_step_lsb [expr {$max_step / abs($step)}]]
}

# The static sweep gives the shape of the transfer and a run with the LO
# running gives its scale, from its levels at the lowest and highest code.
# The static steps are scaled by the ratio of the spans, so the step
# ratios are those of the static sweep.
proc measure::running_transfer {static low high {count 32}} {
    set span [expr {$high - $low}]
    set static_span [dict get $static span]
    if {$span * $static_span <= 0.0} {
        circuit_failed [format "the running span %.4g V and the static span %.4g V differ in sign" $span $static_span]
    }
    set scale [expr {$span / $static_span}]
    return [dict create step [expr {$span / ($count - 1)}] span $span scale $scale \
                min_step [expr {[dict get $static min_step] * $scale}] min_step_lsb [dict get $static min_step_lsb] \
                max_step_lsb [dict get $static max_step_lsb]]
}

# Mean shift of the output when search is raised, over the codes of both
# transfers.
proc measure::search_shift {codes_low levels_low codes_high levels_high} {
    if {[llength $codes_low] == 0 || [llength $codes_low] != [llength $levels_low]
            || [llength $codes_high] != [llength $levels_high]} {
        error "search_shift needs matching code and level lists"
    }
    set low {}
    foreach code $codes_low level $levels_low {
        dict set low $code $level
    }
    set sum 0.0
    set count 0
    foreach code $codes_high level $levels_high {
        if {![dict exists $low $code]} {
            error "code $code has no level with search low"
        }
        set sum [expr {$sum + $level - [dict get $low $code]}]
        incr count
    }
    if {$count != [dict size $low]} {
        error "the transfers with search low and high hold different codes"
    }
    return [expr {$sum / $count}]
}

# ------------------------------------------------------------------------
# Figures of many runs
# ------------------------------------------------------------------------

# Figures printed by a post script, 'name = number' a line, as a dict of
# lists in the printed order. Any other line is garbled.
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "figure file $path is missing"
    }
    set figures {}
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "figure file $path: '$line' is not a figure"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# Mean and sample standard deviation (n - 1).
proc measure::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a mean and sigma need at least two values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# ------------------------------------------------------------------------
# Dead-circuit guards
# ------------------------------------------------------------------------

proc measure::check_outputs {names levels supply {guard 0.1}} {
    foreach name $names level $levels {
        if {$level > $supply - $guard} {
            circuit_failed "output $name sits at [format %.3f $level] V, within $guard V of the supply, so the circuit is dead"
        }
    }
}

proc measure::check_currents {running targets} {
    dict for {name target} $targets {
        if {![dict exists $running $name]} {
            error "no running value of bias current $name"
        }
        set value [dict get $running $name]
        if {$target <= 0.0} {
            error "the operating-point value of $name is $target, not a running current"
        }
        if {$value < 0.5 * $target} {
            circuit_failed "bias current $name is $value against $target at the operating point, so the circuit is dead"
        }
    }
}

# ------------------------------------------------------------------------
# Two-tone spectra
# ------------------------------------------------------------------------
# The LO and both tones are whole multiples of the tone spacing, so every
# signal of the run repeats once per spacing period, and every mixing
# product lies on a multiple of the spacing. In a window of an even number
# of such periods the bins at odd multiples of half the spacing therefore
# hold only what has not settled and the numerical noise: the run's floor.

proc measure::whole_multiple {value unit} {
    set ratio [expr {$value / $unit}]
    return [expr {abs($ratio - round($ratio)) <= 1e-6}]
}

# Returns a dict: input (the first tone's amplitude on the input trace),
# wanted (output at both IF tones), products (output at 2 IF1 - IF2 and
# 2 IF2 - IF1) and floor (largest odd half-spacing bin from half a spacing
# below the lower product to half a spacing above the higher one). With
# f_lo at zero the output is read at RF.
proc measure::two_tone {times input output f_lo f_one f_two from span} {
    set spacing [expr {abs($f_two - $f_one)}]
    if {$spacing <= 0.0} {
        error "the two tones are equal"
    }
    foreach frequency [list $f_lo $f_one $f_two] {
        if {$frequency < 0.0 || ![whole_multiple $frequency $spacing]} {
            error "$frequency Hz is not a whole multiple of the tone spacing $spacing Hz"
        }
    }
    set half_periods [expr {$span * $spacing / 2.0}]
    if {round($half_periods) < 1 || abs($half_periods - round($half_periods)) > 1e-6} {
        error "the window of $span s does not hold an even number of spacing periods"
    }
    set if_one [expr {abs($f_one - $f_lo)}]
    set if_two [expr {abs($f_two - $f_lo)}]
    set low [expr {abs(2.0 * $if_one - $if_two)}]
    set high [expr {abs(2.0 * $if_two - $if_one)}]
    foreach frequency [list $if_one $if_two $low $high] {
        if {$frequency < 0.5 * $spacing} {
            error "a tone or product falls at DC (IF $if_one and $if_two Hz)"
        }
    }

    set wanted [list [bin_amplitude $times $output $if_one $from $span] [bin_amplitude $times $output $if_two $from $span]]
    set products [list [bin_amplitude $times $output $low $from $span] [bin_amplitude $times $output $high $from $span]]
    set floor 0.0
    for {set bin [expr {min($low, $high) - 0.5 * $spacing}]} {$bin <= max($low, $high) + 0.5 * $spacing} {set bin [expr {$bin + $spacing}]} {
        set floor [expr {max($floor, [bin_amplitude $times $output $bin $from $span])}]
    }
    return [dict create input [bin_amplitude $times $input $f_one $from $span] \
                wanted $wanted products $products floor $floor]
}

# Runs of one channel at rising levels, each a dict with pin_dbm, iip3_dbm,
# product (the larger IM3 product) and floor. A pair of neighbouring levels
# counts where the step is 6 dB within 0.5 dB, the larger product grows by
# three times the step within 0.5 dB, and it lies 20 dB above the floor in
# both runs. Returns the lowest such pair: its IIP3 (at the lower level),
# both levels and the growth.
proc measure::pair_intercept {runs {step 6.0} {tolerance 0.5} {margin_db 20.0}} {
    if {[llength $runs] < 2} {
        error "an intercept needs runs at two levels or more"
    }
    set sorted [lsort -real -index 1 [lmap run $runs {list $run [dict get $run pin_dbm]}]]
    set runs [lmap entry $sorted {lindex $entry 0}]
    set reasons {}
    foreach lower [lrange $runs 0 end-1] upper [lrange $runs 1 end] {
        foreach run [list $lower $upper] {
            foreach key {pin_dbm iip3_dbm product floor} {
                if {![dict exists $run $key]} {
                    error "a run has no $key"
                }
            }
            if {[dict get $run product] <= 0.0 || [dict get $run floor] < 0.0} {
                error "a run has a product or floor that is not positive"
            }
        }
        set levels [format "%.1f and %.1f dBm" [dict get $lower pin_dbm] [dict get $upper pin_dbm]]
        set delta [expr {[dict get $upper pin_dbm] - [dict get $lower pin_dbm]}]
        if {abs($delta - $step) > $tolerance} {
            lappend reasons "$levels are [format %.2f $delta] dB apart"
            continue
        }
        set growth [expr {20.0 * log10([dict get $upper product] / [dict get $lower product])}]
        if {abs($growth - 3.0 * $delta) > $tolerance} {
            lappend reasons "$levels: the product grows [format %.2f $growth] dB for [format %.2f $delta] dB"
            continue
        }
        set clear 1
        foreach run [list $lower $upper] {
            set floor [dict get $run floor]
            if {$floor > 0.0 && 20.0 * log10([dict get $run product] / $floor) < $margin_db} {
                set clear 0
            }
        }
        if {!$clear} {
            lappend reasons "$levels: a product lies less than $margin_db dB above the floor"
            continue
        }
        return [dict create iip3_dbm [dict get $lower iip3_dbm] lower_dbm [dict get $lower pin_dbm] \
                    upper_dbm [dict get $upper pin_dbm] growth_db $growth]
    }
    circuit_failed "no pair of levels gives an IIP3: [join $reasons {; }]"
}
