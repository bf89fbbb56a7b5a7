# ------------------------------------------------------------------------
# fit.tcl   Model parameters from the block runs
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval fit {
    variable pi           3.14159265358979323846
    variable step_db      6.0
    variable tolerance_db 0.5
    variable margin_db    20.0
    # The model steps 64 times an LO period, rounded to the 1 fs precision
    # of its timescale.
    variable f_lo         2.181e9
    variable step_ps      [expr {round(1e15 / 2.181e9 / 64.0) / 1000.0}]
}

# ------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::conj {a} {
    lassign $a re im
    return [list $re [expr {-$im}]]
}

# ------------------------------------------------------------------------
# Output poles
# ------------------------------------------------------------------------

# Response of a first-order pole at frequency.
proc fit::pole_response {frequency pole} {
    return [measure::cdiv {1.0 0.0} [list 1.0 [expr {$frequency / $pole}]]]
}

# The model's pole as it is stepped, y += (1 - exp(-2 pi f_p T)) (x - y),
# at frequency.
proc fit::stepped_response {frequency pole step} {
    variable pi
    set alpha [expr {1.0 - exp(-2.0 * $pi * $pole * $step)}]
    set angle [expr {2.0 * $pi * $frequency * $step}]
    set denominator [list [expr {1.0 - (1.0 - $alpha) * cos($angle)}] [expr {(1.0 - $alpha) * sin($angle)}]]
    return [measure::cdiv [list $alpha 0.0] $denominator]
}

# Pole of a first-order low-pass whose gain at f_two over its gain at
# f_one is ratio. A ratio of 1 or more has no pole, and one at or below
# f_one / f_two falls faster than any single pole.
proc fit::pole_hz {f_one f_two ratio} {
    if {$f_one <= 0.0 || $f_two <= $f_one} {
        error "the pole needs two rising frequencies, got $f_one and $f_two Hz"
    }
    if {$ratio >= 1.0} {
        measure::circuit_failed [format "the output does not fall from %.4g to %.4g Hz (ratio %.6f), so it has no pole" $f_one $f_two $ratio]
    }
    if {$ratio <= $f_one / $f_two} {
        measure::circuit_failed [format "the output falls faster than one pole from %.4g to %.4g Hz (ratio %.6f)" $f_one $f_two $ratio]
    }
    return [expr {sqrt(($f_one * $f_one - $ratio * $ratio * $f_two * $f_two) / ($ratio * $ratio - 1.0))}]
}

# ------------------------------------------------------------------------
# Two-tone spectra
# ------------------------------------------------------------------------
# As measure::two_tone, with complex amplitudes. The LO (0 to read at RF)
# and both tones are whole multiples of the tone spacing, and the window
# holds an even number of spacing periods, so the odd half-spacing bins
# hold only the run's floor. Both traces lose their window mean first:
# the window's ends do not fall on the time points, and a large DC level
# would leak into every bin. The floor also takes the false products that
# the DFT finds in clean tones on the run's own time points, which appear
# where the simulator's step follows the envelope.

proc fit::spectrum {times input output f_lo f_one f_two from span} {
    set spacing [expr {$f_two - $f_one}]
    if {$f_one <= $f_lo || $spacing <= 0.0} {
        error "the tones must lie above the LO and rise: $f_lo, $f_one and $f_two Hz"
    }
    foreach frequency [list $f_lo $f_one $f_two] {
        if {![measure::whole_multiple $frequency $spacing]} {
            error "$frequency Hz is not a whole multiple of the tone spacing $spacing Hz"
        }
    }
    set half_periods [expr {$span * $spacing / 2.0}]
    if {round($half_periods) < 1 || abs($half_periods - round($half_periods)) > 1e-6} {
        error "the window of $span s does not hold an even number of spacing periods"
    }
    set if_one [expr {$f_one - $f_lo}]
    set if_two [expr {$f_two - $f_lo}]
    set low [expr {2.0 * $if_one - $if_two}]
    set high [expr {2.0 * $if_two - $if_one}]
    if {$low < 0.5 * $spacing} {
        error "the lower product falls at or below DC (IF $if_one and $if_two Hz)"
    }

    set to [expr {$from + $span}]
    lassign [measure::window $times $input $from $to] window_times input
    set output [lindex [measure::window $times $output $from $to] 1]
    set traces {}
    foreach trace [list $input $output] {
        set level [measure::mean $window_times $trace $from $to]
        lappend traces [lmap value $trace {expr {$value - $level}}]
    }
    lassign $traces input output

    set inputs [lmap frequency [list $f_one $f_two] {measure::bin_phasor $window_times $input $frequency $from $span}]
    set tones [lmap frequency [list $if_one $if_two] {measure::bin_phasor $window_times $output $frequency $from $span}]
    set products [lmap frequency [list $low $high] {measure::bin_phasor $window_times $output $frequency $from $span}]
    set floor 0.0
    for {set bin [expr {$low - 0.5 * $spacing}]} {$bin <= $high + 0.5 * $spacing} {set bin [expr {$bin + $spacing}]} {
        set floor [expr {max($floor, [measure::bin_amplitude $window_times $output $bin $from $span])}]
    }
    set clean [list $if_one [measure::cabs [lindex $tones 0]] $if_two [measure::cabs [lindex $tones 1]]]
    foreach false [measure::false_products $window_times $clean [list $low $high] $from $span] {
        set floor [expr {max($floor, $false)}]
    }
    return [dict create inputs $inputs tones $tones products $products floor $floor \
                frequencies [list $if_one $if_two $low $high]]
}

# ------------------------------------------------------------------------
# Third-order fit
# ------------------------------------------------------------------------
# y = G (x + a3 x^3) with two tones of amplitude A gives G A (1 + 9/4 a3
# A^2) at each tone and G 3/4 a3 A^3 at each IM3 product, whose phase is
# that of the tones, 2 phi_1 - phi_2 for the lower one. P conj(T1)^2 T2 is
# therefore real, with the sign of a3, whatever the delays and the LO
# phase.
#
# Each level is a dict: pin_dbm (the level by which steps are counted),
# amplitude (A, the model's input amplitude of one tone), tones and
# products (complex, as measured) and floor. responses holds the complex
# gain of an output pole at the two tones and the two products, which is
# divided out before the fit; 1 where there is none.
#
# The fit takes one pair of levels 6 dB apart (within 0.5 dB), the
# highest over which the lower level's larger product grows three times
# the step within 0.5 dB and stands 20 dB above the floor at both ends,
# with 3 dB to spare. a3 is the larger |a3| of the pair's two levels, the
# lower IIP3. G comes from the lowest level, less its compression.

proc fit::level_a3 {level responses} {
    set amplitude [dict get $level amplitude]
    set tones [lmap tone [dict get $level tones] response [lrange $responses 0 1] {measure::cdiv $tone $response}]
    set products [lmap product [dict get $level products] response [lrange $responses 2 3] {measure::cdiv $product $response}]
    lassign $tones tone_one tone_two
    lassign $products lower upper
    set tone [tcl::mathfunc::min [measure::cabs $tone_one] [measure::cabs $tone_two]]
    if {[measure::cabs $lower] >= [measure::cabs $upper]} {
        set product $lower
        set phase [cmul $lower [cmul [conj $tone_one] [cmul [conj $tone_one] $tone_two]]]
    } else {
        set product $upper
        set phase [cmul $upper [cmul [conj $tone_two] [cmul [conj $tone_two] $tone_one]]]
    }
    set ratio [expr {[measure::cabs $product] / $tone}]
    # The product's phase against the cubic's, 2 phi_1 - phi_2: 180 deg
    # for a compressive cubic, 0 for an expansive one. A product in
    # quadrature (the LNA's at ff_cold, 78 to 87 deg) comes from a
    # reactive nonlinearity, which a real cubic cannot hold; it is fitted
    # by its size as compressive, so that in the model it adds in phase
    # to the mixer's compressive product, the lower chain IIP3. Only a
    # product within 45 deg of the expansive phase fails the fit.
    lassign $phase in_phase quadrature
    set compressive [expr {$in_phase < 0.0 || abs($quadrature) > $in_phase}]
    set phase_deg [expr {atan2($quadrature, $in_phase) * 45.0 / atan(1.0)}]
    if {$compressive} {
        set a3 [expr {-$ratio / ($amplitude * $amplitude * (0.75 + 2.25 * $ratio))}]
    } elseif {$ratio < 1.0 / 3.0} {
        set a3 [expr {$ratio / ($amplitude * $amplitude * (0.75 - 2.25 * $ratio))}]
    } else {
        set a3 inf
    }
    return [dict create a3 $a3 tones $tones compressive $compressive phase_deg $phase_deg]
}

proc fit::check_levels {levels} {
    if {[llength $levels] < 2} {
        error "a third-order fit needs two levels or more"
    }
    foreach level $levels {
        foreach key {pin_dbm amplitude tones products floor} {
            if {![dict exists $level $key]} {
                error "a level has no $key"
            }
        }
        if {[llength [dict get $level tones]] != 2 || [llength [dict get $level products]] != 2} {
            error "a level needs two tones and two products"
        }
        if {[dict get $level amplitude] <= 0.0 || [dict get $level floor] <= 0.0} {
            error "a level's amplitude or floor is not positive"
        }
        foreach value [concat [dict get $level tones] [dict get $level products]] {
            if {[measure::cabs $value] <= 0.0} {
                error "a tone or product is zero"
            }
        }
    }
}

proc fit::rising {levels} {
    return [lmap entry [lsort -real -index 1 [lmap level $levels {list $level [dict get $level pin_dbm]}]] {lindex $entry 0}]
}

# Every pair of levels 6 dB apart, lowest first. Each is a dict: low and
# high (indices into the rising levels), from_dbm, to_dbm, growth_db of
# the lower level's larger product, margin_db (its smaller height above
# the floor at the two ends) and valid (the IIP3 definition is met).
proc fit::pairs {levels} {
    variable step_db
    variable tolerance_db
    variable margin_db
    check_levels $levels
    set levels [rising $levels]
    set count [llength $levels]
    set pairs {}
    for {set low 0} {$low < $count} {incr low} {
        for {set high [expr {$low + 1}]} {$high < $count} {incr high} {
            set lower [lindex $levels $low]
            set upper [lindex $levels $high]
            set step [expr {[dict get $upper pin_dbm] - [dict get $lower pin_dbm]}]
            if {abs($step - $step_db) > $tolerance_db} {
                continue
            }
            set products [lmap value [dict get $lower products] {measure::cabs $value}]
            set larger [expr {[lindex $products 0] >= [lindex $products 1] ? 0 : 1}]
            set before [lindex $products $larger]
            set after [measure::cabs [lindex [dict get $upper products] $larger]]
            set growth [expr {20.0 * log10($after / $before)}]
            set margin [expr {min(20.0 * log10($before / [dict get $lower floor]),
                                  20.0 * log10($after / [dict get $upper floor]))}]
            set valid [expr {abs($growth - 3.0 * $step) <= $tolerance_db && $margin >= $margin_db}]
            lappend pairs [dict create low $low high $high from_dbm [dict get $lower pin_dbm] \
                               to_dbm [dict get $upper pin_dbm] growth_db $growth margin_db $margin valid $valid]
        }
    }
    return $pairs
}

# The highest valid pair whose product clears the floor by choice_db more
# than the definition asks. The floor moves by a few dB from run to run
# and corner to corner, so a pair chosen at the edge of the 20 dB would
# drop out on a rerun.
proc fit::choose {pairs {choice_db 3.0}} {
    variable step_db
    variable margin_db
    if {![llength $pairs]} {
        error [format "no two levels lie %g dB apart" $step_db]
    }
    set chosen {}
    set reasons {}
    foreach pair $pairs {
        set name [format "%.1f to %.1f dBm" [dict get $pair from_dbm] [dict get $pair to_dbm]]
        set step [expr {[dict get $pair to_dbm] - [dict get $pair from_dbm]}]
        if {![dict get $pair valid]} {
            lappend reasons [format "%s: the product grows %.2f dB for %.2f dB and stands %.1f dB above the floor" \
                                 $name [dict get $pair growth_db] $step [dict get $pair margin_db]]
        } elseif {[dict get $pair margin_db] < $margin_db + $choice_db} {
            lappend reasons [format "%s: the product stands %.1f dB above the floor, short of %.1f dB" \
                                 $name [dict get $pair margin_db] [expr {$margin_db + $choice_db}]]
        } elseif {$chosen eq {} || [dict get $pair to_dbm] > [dict get $chosen to_dbm]
                  || ([dict get $pair to_dbm] == [dict get $chosen to_dbm] && [dict get $pair from_dbm] > [dict get $chosen from_dbm])} {
            set chosen $pair
        }
    }
    if {$chosen eq {}} {
        measure::circuit_failed "no pair of levels counts for the fit: [join $reasons {; }]"
    }
    return $chosen
}

proc fit::cubic {levels {responses {{1 0} {1 0} {1 0} {1 0}}}} {
    if {[llength $responses] != 4} {
        error "the responses need the two tones and the two products"
    }
    set pair [choose [pairs $levels]]
    set levels [rising $levels]

    set a3 {}
    foreach index [list [dict get $pair low] [dict get $pair high]] {
        set level [lindex $levels $index]
        set found [level_a3 $level $responses]
        if {![dict get $found compressive]} {
            measure::circuit_failed [format "the fit at %.1f dBm is not compressive (a3 = %.4g)" \
                                         [dict get $level pin_dbm] [dict get $found a3]]
        }
        if {$a3 eq {} || [dict get $found a3] < $a3} {
            set a3 [dict get $found a3]
            set chosen [dict get $level pin_dbm]
        }
    }

    set lowest [lindex $levels 0]
    set amplitude [dict get $lowest amplitude]
    set tones [dict get [level_a3 $lowest $responses] tones]
    set inputs [expr {[dict exists $lowest inputs] ? [dict get $lowest inputs] : [list $amplitude $amplitude]}]
    set gains [lmap tone $tones input $inputs {expr {[measure::cabs $tone] / $input}}]
    set gain [expr {([lindex $gains 0] + [lindex $gains 1]) / 2.0 / (1.0 + 2.25 * $a3 * $amplitude * $amplitude)}]
    return [dict create gain $gain a3 $a3 level_dbm $chosen iip3_v [expr {sqrt(4.0 / (3.0 * abs($a3)))}] \
                from_dbm [dict get $pair from_dbm] to_dbm [dict get $pair to_dbm]]
}

# Each level as a two-tone run reads it: the gain of the smaller tone, the
# larger product against it, its height above the floor, the IIP3 at
# that level alone, in the level's own dBm, and the larger product's
# phase against the cubic's after responses are divided out (180 deg
# compressive, 0 expansive).
proc fit::level_figures {levels {responses {{1 0} {1 0} {1 0} {1 0}}}} {
    set rows {}
    foreach level [rising $levels] {
        set tones [lmap tone [dict get $level tones] {measure::cabs $tone}]
        set products [lmap product [dict get $level products] {measure::cabs $product}]
        set tone [tcl::mathfunc::min {*}$tones]
        set product [tcl::mathfunc::max {*}$products]
        lappend rows [dict create pin_dbm [dict get $level pin_dbm] \
                          gain_db [expr {20.0 * log10($tone / [dict get $level amplitude])}] \
                          im3_dbc [expr {20.0 * log10($product / $tone)}] \
                          floor_margin_db [expr {20.0 * log10($product / [dict get $level floor])}] \
                          iip3_dbm [measure::iip3_dbm [dict get $level pin_dbm] $tones $products] \
                          phase_deg [dict get [level_a3 $level $responses] phase_deg]]
    }
    return $rows
}

# ------------------------------------------------------------------------
# Stepped runs
# ------------------------------------------------------------------------
# A block run steps its tones through 'levels' levels in one transient
# and writes the traces from the first window on. Window k starts at
# t_settle + k (t_window + t_gap).

proc fit::windows {values} {
    foreach name {t_settle t_gap t_window levels} {
        if {![dict exists $values $name]} {
            error "the run's parameters have no $name"
        }
    }
    set count [expr {int(round([dict get $values levels]))}]
    if {$count < 2} {
        error "a stepped run needs two levels or more"
    }
    set starts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend starts [expr {[dict get $values t_settle] + $index * ([dict get $values t_window] + [dict get $values t_gap])}]
    }
    return $starts
}

# Levels of a stepped run, one a window, from the input and output traces
# named in columns. The input tones are divided by divisor to give the
# model's input amplitude.
proc fit::stepped_levels {block path columns values f_lo divisor} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    lassign [lmap name $columns {measure::column $table $name}] input output
    set span [measure::param $values t_window]
    set levels {}
    foreach from [windows $values] {
        if {$from + $span > [lindex $times end] * (1.0 + 1e-9)} {
            error "the $block run ends at [lindex $times end] s, before its window at $from s is complete"
        }
        set spectrum [spectrum $times $input $output $f_lo [measure::param $values f_one] [measure::param $values f_two] $from $span]
        set inputs [lmap phasor [dict get $spectrum inputs] {expr {[measure::cabs $phasor] / $divisor}}]
        lappend levels [dict create pin_dbm [measure::dbm [lindex $inputs 0]] amplitude [lindex $inputs 0] \
                            inputs $inputs tones [dict get $spectrum tones] products [dict get $spectrum products] \
                            floor [dict get $spectrum floor] frequencies [dict get $spectrum frequencies]]
    }
    return $levels
}

# LNA: source EMF to tank, read at RF. The model's input is half the EMF,
# and P_in is the available power of one tone.
proc fit::lna_levels {folder} {
    set values [measure::read_params [file join $folder lna_fit_params.dat]]
    return [stepped_levels LNA [file join $folder lna_fit.dat] {vemf vtank} $values 0.0 2.0]
}

# Mixer: voltage at the rf pin to the differential output. The pole comes
# from the two IF tones of the lowest level, and its response is divided
# out of the tones and products before the fit.
proc fit::mixer_levels {folder} {
    set values [measure::read_params [file join $folder mixer_fit_params.dat]]
    return [stepped_levels mixer [file join $folder mixer_fit.dat] {vrf vbb} $values [measure::param $values f_lo] 1.0]
}

proc fit::mixer {levels} {
    set lowest [lindex [lsort -real -index 1 [lmap level $levels {list $level [dict get $level pin_dbm]}]] 0 0]
    lassign [dict get $lowest frequencies] if_one if_two
    lassign [dict get $lowest inputs] input_one input_two
    lassign [dict get $lowest tones] tone_one tone_two
    set ratio [expr {([measure::cabs $tone_two] / $input_two) / ([measure::cabs $tone_one] / $input_one)}]
    set pole [pole_hz $if_one $if_two $ratio]
    set responses [lmap frequency [dict get $lowest frequencies] {pole_response $frequency $pole}]
    return [dict merge [cubic $levels $responses] [dict create pole_hz $pole]]
}

# ------------------------------------------------------------------------
# Transistor chain at two levels
# ------------------------------------------------------------------------
# One run at a fixed mid-scale code with the level stepped. Each window
# holds whole periods of the 4 MHz output (t_window). The gain is that of
# receive.cg_db, I then Q, and the offset at code 10000 is the mean of the
# lower level's window. The dead-circuit guards of the receiver benches
# hold in both windows.

proc fit::integral {times values} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return $sum
}

# Mean of a window of whole periods of a tone, read only where it has
# settled. A straight line, the tone and the mean are fitted together over
# the window, and the line may move by at most tolerance from end to end.
# About the window's centre only the line and the tone's sine are not
# orthogonal, so a 2 x 2 system gives both.
proc fit::settled_offset {times values frequency from periods tolerance} {
    variable pi
    set span [expr {$periods / double($frequency)}]
    set centre [expr {$from + $span / 2.0}]
    lassign [measure::window $times $values $from [expr {$from + $span}]] window_times window_values
    set omega [expr {2.0 * $pi * $frequency}]
    set lines [lmap time $window_times {expr {($time - $centre) / $span}}]
    set sines [lmap time $window_times {expr {sin($omega * ($time - $centre))}}]
    set line_line [integral $window_times [lmap line $lines {expr {$line * $line}}]]
    set line_sine [integral $window_times [lmap line $lines sine $sines {expr {$line * $sine}}]]
    set sine_sine [integral $window_times [lmap sine $sines {expr {$sine * $sine}}]]
    set line_value [integral $window_times [lmap line $lines value $window_values {expr {$line * $value}}]]
    set sine_value [integral $window_times [lmap sine $sines value $window_values {expr {$sine * $value}}]]
    set determinant [expr {$line_line * $sine_sine - $line_sine * $line_sine}]
    set drift [expr {($line_value * $sine_sine - $sine_value * $line_sine) / $determinant}]
    if {abs($drift) > $tolerance} {
        error [format "the waveform still settles from %.4g to %.4g s: it drifts by %.3g against %.3g" \
                   $from [expr {$from + $span}] $drift $tolerance]
    }
    return [measure::mean $times $values $from [expr {$from + $span}]]
}

proc fit::chain {folder operating vdd} {
    set values [measure::read_params [file join $folder chain_params.dat]]
    set run [measure::read_table [file join $folder chain.dat]]
    set times [measure::column $run time]
    set frequency [measure::param $values f_bb]
    set periods [expr {[measure::param $values t_window] * $frequency}]
    if {$periods < 0.5 || abs($periods - round($periods)) > 1e-6} {
        error "the chain run's window of [measure::param $values t_window] s does not hold whole periods at $frequency Hz"
    }
    set periods [expr {int(round($periods))}]
    set span [expr {$periods / $frequency}]
    set outputs {bb_ip bb_in bb_qp bb_qn}
    set differences {}
    foreach channel {i q} {
        dict set differences $channel [lmap p [measure::column $run bb_${channel}p] n [measure::column $run bb_${channel}n] {expr {$p - $n}}]
    }

    set gains {}
    foreach level {low high} {
        set from [measure::param $values t_${level}_from]
        set to [expr {$from + $span}]
        if {$from < [lindex $times 0] || $to > [lindex $times end] * (1.0 + 1e-9)} {
            error "the chain run holds [lindex $times 0] to [lindex $times end] s, not its $level window"
        }
        set levels [lmap name $outputs {measure::mean $times [measure::column $run $name] $from $to}]
        measure::check_outputs $outputs $levels $vdd
        set running {}
        dict for {name target} $operating {
            dict set running $name [measure::mean $times [measure::column $run $name] $from $to]
        }
        measure::check_currents $running $operating
        set reference [expr {[measure::param $values emf_$level] / 2.0}]
        foreach channel {i q} {
            set amplitude [measure::tone_amplitude $times [dict get $differences $channel] $frequency $from $periods]
            dict lappend gains $level [expr {20.0 * log10($amplitude / $reference)}]
        }
    }

    set from [measure::param $values t_low_from]
    set offsets [lmap channel {i q} {settled_offset $times [dict get $differences $channel] $frequency $from $periods 0.2e-3}]
    return [dict create gains $gains offsets $offsets \
                emf [list [measure::param $values emf_low] [measure::param $values emf_high]]]
}

# ------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------
# The model's runs are sampled once a step, with the LO at 64 steps and
# every tone on a 1 MHz bin of the LO scaled by the step: f_bin = 1 /
# (2181 x 64 x step). With the LO 2181 bins up, the two-tone run's tones
# at 3 and 5 bins above it give IF tones at bins 3 and 5 and IM3 products
# at bins 1 and 7. The model has no even-order term, so bins 2, 4, 6 and
# 8 hold only its floor.

proc fit::model_bin {step} {
    return [expr {1.0 / (2181.0 * 64.0 * $step)}]
}

# Gain of one model run, 20 log of the output at 'bins' over half the
# EMF, over two periods, for I then Q.
proc fit::model_gain {path emf bins step} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set frequency [expr {$bins * [model_bin $step]}]
    set from [lindex $times 0]
    if {$from + 2.0 / $frequency > [lindex $times end] * (1.0 + 1e-9)} {
        error "model run $path holds less than two periods at $frequency Hz"
    }
    return [lmap channel {bb_i bb_q} {
        expr {20.0 * log10([measure::tone_amplitude $times [measure::column $table $channel] $frequency $from 2] / ($emf / 2.0))}
    }]
}

# One two-tone level of the model: pin_dbm is the available power of one
# tone, and the level holds the I output's tones, products and floor as
# measure::intercept takes them.
proc fit::model_two_tone {path emf step} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set bin [model_bin $step]
    set from [lindex $times 0]
    set span [expr {1.0 / $bin}]
    if {$from + $span > [lindex $times end] * (1.0 + 1e-9)} {
        error "model run $path holds less than one whole repeat of its tones"
    }
    set output [measure::column $table bb_i]
    set amplitudes {}
    foreach bins {3 5 1 7 2 4 6 8} {
        lappend amplitudes [measure::bin_amplitude $times $output [expr {$bins * $bin}] $from $span]
    }
    return [dict create pin_dbm [measure::dbm [expr {$emf / 2.0}]] fundamentals [lrange $amplitudes 0 1] \
                products [lrange $amplitudes 2 3] floor [tcl::mathfunc::max {*}[lrange $amplitudes 4 end]]]
}

# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
# The LNA run reads the tank at the tones, where the model's own LNA pole
# also acts, so its gain is divided out. The comparator has no mismatch
# in a corner run, and its offset is zero.

proc fit::parameters {lna mixer chain mute_db step_mv} {
    variable step_ps
    variable f_lo
    set step [expr {$step_ps * 1e-12}]
    set lna_pole 20e9
    set centre [expr {$f_lo * 2185.0 / 2181.0}]
    set lna_gain [expr {[dict get $lna gain] / [measure::cabs [stepped_response $centre $lna_pole $step]]}]
    lassign [dict get $chain offsets] offset_i offset_q
    return [dict create \
                LNA_GAIN     $lna_gain \
                LNA_A3       [dict get $lna a3] \
                LNA_POLE_HZ  $lna_pole \
                LNA_MUTE_DB  $mute_db \
                MIX_GAIN     [dict get $mixer gain] \
                MIX_A3       [dict get $mixer a3] \
                MIX_POLE_HZ  [dict get $mixer pole_hz] \
                OFFSET_I_V   $offset_i \
                OFFSET_Q_V   $offset_q \
                DAC_STEP_V   [expr {$step_mv * 1e-3}] \
                CMP_OFFSET_V 0.0 \
                STEP_PS      $step_ps]
}

proc fit::write_params {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%-13s %.9g" $name $value]
    }
    close $handle
}

proc fit::read_parameters {path} {
    set parameters {}
    foreach line [split [measure::read_text $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Z][A-Z0-9_]*)\s+(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "parameter file $path: '$line' is not a parameter"
        }
        dict set parameters $name $value
    }
    return $parameters
}
