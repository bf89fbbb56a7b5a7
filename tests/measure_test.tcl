#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# measure_test.tcl   Known-answer tests of the bench measurements
# ------------------------------------------------------------------------
# Usage: tclsh tests/measure_test.tcl
# Ends with the line 'N passed, N failed'. Cases listed in tests/misses
# are known misses: they run and print, and do not count as failures.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts post.tcl]
source [file join $here .. scripts samples.tcl]
source [file join $here .. scripts chain_noise.tcl]
source [file join $here .. flow run.tcl]

source [file join $here .. model logic_sim.tcl]

set passed 0
set failed 0
set missed 0
set known_misses {}
if {[file readable [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*([\w.]+)} $line -> name]} {
            lappend known_misses $name
        }
    }
    close $handle
}
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

# Synthetic bench runs
# The runs are written afresh on every test, so a case never reads the
# files of an older generator. A failed generator is reported below.
set generated [file join $scratch cases]
file delete -force $generated
set generator_error ""
if {[catch {exec [info nameofexecutable] [file join $here cases generate.tcl] $generated} message]} {
    set generator_error "generate.tcl failed: $message"
}

# ------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------

proc report {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        incr missed
        puts "miss  $name  (listed in tests/misses) $detail"
    } else {
        incr failed
        puts "FAIL  $name  $detail"
    }
}

proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } elseif {![string is double -strict $value]} {
        report $name 0 "got '$value', not a number"
    } elseif {abs($value - $expected) > $tolerance} {
        report $name 0 "got $value, expected $expected +/- $tolerance"
    } else {
        report $name 1 ""
    }
}

# A broken input: a plain error, never the code of a failed circuit.
proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} message options]} {
        set circuit [expr {[dict get $options -errorcode] eq {MEASURE CIRCUIT}}]
        report $name [expr {!$circuit && [string match -nocase *$pattern* $message]}] "error was: $message (circuit code: $circuit)"
    } else {
        report $name 0 "returned $message instead of failing"
    }
}

# A circuit that did not do what is measured: the code {MEASURE CIRCUIT}.
proc circuit_fails {name script pattern} {
    if {[catch {uplevel 1 $script} message options]} {
        set circuit [expr {[dict get $options -errorcode] eq {MEASURE CIRCUIT}}]
        report $name [expr {$circuit && [string match -nocase *$pattern* $message]}] "error was: $message (circuit code: $circuit)"
    } else {
        report $name 0 "returned $message instead of failing"
    }
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc write_table {path names rows} {
    set text [join $names " "]\n
    foreach row $rows {
        append text [join [lmap value $row {format %.9e $value}] " "]\n
    }
    return [write_file $path $text]
}

set pi 3.14159265358979323846

# ------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------

set path [write_file $scratch/complex.dat " frequency zin zin other\n 1e9 50 -10 3\n 2e9 40 5 4\n"]
set table [measure::read_table $path]
near read.complex_real {lindex [lindex [measure::column $table zin] 1] 0} 40 0
near read.complex_imag {lindex [lindex [measure::column $table zin] 0] 1} -10 0
near read.real_column {lindex [measure::column $table other] 1} 4 0
fails read.missing_file {measure::read_table $scratch/none.dat} missing
fails read.garbled_number {measure::read_table [write_file $scratch/bad.dat "a b\n1 2\n3 x4\n"]} "not a number"
fails read.short_row {measure::read_table [write_file $scratch/short.dat "a b\n1 2\n3\n"]} fields
fails read.header_only {measure::read_table [write_file $scratch/empty.dat "a b\n"]} "no data"
fails read.nan_value {measure::read_table [write_file $scratch/nan.dat "a b\n1 nan\n"]} "not a number"
fails read.absent_column {measure::column $table zout} "no column"

# ------------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------------
# 100 and 25 ohm both give |gamma| = 1/3, -9.54 dB; 50 + j50 gives 0.447.

near s11.double_resistance {measure::s11_db {{100 0}}} -9.542 0.01
near s11.half_resistance {measure::s11_db {{25 0}}} -9.542 0.01
near s11.reactive {measure::s11_db {{50 50}}} -6.990 0.01
near s11.worst_last {measure::s11_db {{52 0} {100 0}}} -9.542 0.01
near s11.worst_first {measure::s11_db {{100 0} {52 0}}} -9.542 0.01
fails s11.empty {measure::s11_db {}} "no impedance"

# ------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------

# The densities are the added noise only: as much as the source gives
# F = 2, half of it in power F = 1.5, three times it F = 4.

set source_density [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
near nf.added_equal {measure::nf_db [list $source_density]} 3.0103 1e-3
near nf.added_half {measure::nf_db [list [expr {$source_density * sqrt(0.5)}]]} 1.7609 1e-3
near nf.tiny {measure::nf_db [list 1e-15]} 0 1e-6
near nf.worst_last {measure::nf_db [list $source_density [expr {$source_density * sqrt(3)}]]} 6.0206 1e-3
near nf.worst_first {measure::nf_db [list [expr {$source_density * sqrt(3)}] $source_density]} 6.0206 1e-3
fails nf.zero_density {measure::nf_db {0}} "not positive"
fails nf.empty {measure::nf_db {}} "no noise"

# Chain estimate, with s the source's 4kTR. The lower sideband has a tank
# gain of 2 and the LNA adds s, the upper a gain of 1 and s/4, so
# N_source = 45 s, N_lna = 38.25 s and N_mix = 22.5 s at CG = 3:
# F = 2.35. One sideband alone would give 5.74 dB, twice the CG 2.96 dB.

set root_source $source_density
set chain_tank [list [expr {2 * $root_source}] [expr {0.5 * $root_source}]]
set chain_input [list $root_source [expr {0.5 * $root_source}]]
set chain_bb [expr {sqrt(22.5) * $root_source}]
near chain_nf.both_sidebands {dict get [measure::chain_noise_figure 3 $chain_tank $chain_input $chain_bb] nf_db} 3.7107 1e-3
near chain_nf.sidebands_swapped {
    dict get [measure::chain_noise_figure 3 [lreverse $chain_tank] [lreverse $chain_input] $chain_bb] nf_db
} 3.7107 1e-3
near chain_nf.lna_part {dict get [measure::chain_noise_figure 3 $chain_tank $chain_input $chain_bb] lna_part_db} 2.6717 1e-3
near chain_nf.mixer_part {dict get [measure::chain_noise_figure 3 $chain_tank $chain_input $chain_bb] mixer_part_db} 1.7609 1e-3
near chain_nf.double_gain {dict get [measure::chain_noise_figure 6 $chain_tank $chain_input $chain_bb] nf_db} 2.9557 1e-3
fails chain_nf.uneven_lists {measure::chain_noise_figure 3 $chain_tank [lrange $chain_input 0 0] $chain_bb} "one tank and one input"
fails chain_nf.zero_gain {measure::chain_noise_figure 0 $chain_tank $chain_input $chain_bb} "not a positive"
fails chain_nf.garbled {measure::chain_noise_figure 3 $chain_tank [list $root_source x1] $chain_bb} "not a positive"

# ------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------
# 0.1 V on 50 ohm is -10 dBm. Wanted tones 1.0 and 0.5, products 0.005 and
# 0.01: the worse pair is 0.5 against 0.01, 34 dB, so IIP3 = P_in + 17 dB.

near iip3.dbm {measure::dbm 0.1} -10.0 1e-9
near iip3.worst_last {measure::iip3_dbm -30.0 {1.0 0.5} {0.005 0.01}} -13.0103 1e-3
near iip3.worst_first {measure::iip3_dbm -30.0 {0.5 1.0} {0.01 0.005}} -13.0103 1e-3
fails iip3.zero_product {measure::iip3_dbm -30.0 {1.0 0.5} {0.0 0.01}} "not positive"
fails iip3.no_products {measure::iip3_dbm -30.0 {1.0 0.5} {}} "IM3"

# A cubic sweep with IIP3 at +2 dBm: each 6.02 dB step doubles the wanted
# tones (0.9 and 1.0 at -30 dBm) and multiplies the products by 8. The
# larger product, 5.68e-4, stands first or last.

proc sweep_level {pin fundamentals products {floor 1e-9}} {
    return [dict create pin_dbm $pin fundamentals $fundamentals products $products floor $floor]
}

proc cubic_sweep {{top_growth 8.0} {first_floor 1e-9} {order {0 1}}} {
    set larger [expr {0.9 / pow(10.0, 3.2)}]
    set levels {}
    for {set index 0} {$index < 3} {incr index} {
        set scale [expr {pow(2.0, $index)}]
        set cube [expr {$index < 2 ? pow(8.0, $index) : 64.0 * $top_growth / 8.0}]
        set products [list [expr {$larger * $cube}] [expr {0.5 * $larger * $cube}]]
        lappend levels [sweep_level [expr {-30.0 + 6.0206 * $index}] \
                            [list [expr {0.9 * $scale}] $scale] \
                            [lmap position $order {lindex $products $position}] \
                            [expr {$index == 0 ? $first_floor : 1e-9}]]
    }
    return $levels
}

near intercept.cubic {dict get [measure::intercept [cubic_sweep]] iip3_dbm} 2.0 1e-3
near intercept.descending {dict get [measure::intercept [lreverse [cubic_sweep]]] iip3_dbm} 2.0 1e-3
near intercept.larger_last {dict get [measure::intercept [cubic_sweep 8.0 1e-9 {1 0}]] iip3_dbm} 2.0 1e-3
near intercept.growth_listed {lindex [dict get [lindex [dict get [measure::intercept [cubic_sweep]] levels] 0] growth_db]} 18.062 1e-3

# A top step that grows 0.4 dB too fast still counts, and its lower IIP3
# is the figure; one that grows 24 dB does not count.
near intercept.lowest_counts {dict get [measure::intercept [cubic_sweep [expr {8.0 * pow(10.0, 0.4 / 20.0)}]]] iip3_dbm} 1.8 1e-3
near intercept.lowest_counts_descending {dict get [measure::intercept [lreverse [cubic_sweep [expr {8.0 * pow(10.0, 0.4 / 20.0)}]]]] iip3_dbm} 1.8 1e-3
near intercept.fast_step_dropped {dict get [measure::intercept [cubic_sweep 16.0]] iip3_dbm} 2.0 1e-3
near intercept.fast_step_flagged {dict get [lindex [dict get [measure::intercept [cubic_sweep 16.0]] levels] 2] valid} 0 0

# Two levels whose lower product stands only 14 dB above its floor.
circuit_fails intercept.near_floor {measure::intercept [lrange [cubic_sweep 8.0 [expr {0.9 / pow(10.0, 3.2) / 5.0}]] 0 1]} "no level"
circuit_fails intercept.slope_two {measure::intercept [list [sweep_level -30.0 {0.9 1.0} {1e-3 5e-4}] [sweep_level -23.98 {1.8 2.0} {4e-3 2e-3}]]} "no level"
fails intercept.one_level {measure::intercept [lrange [cubic_sweep] 0 0]} "two levels"
fails intercept.zero_product {measure::intercept [list [sweep_level -30.0 {0.9 1.0} {0 5e-4}] [sweep_level -23.98 {1.8 2.0} {4e-3 2e-3}]]} "not positive"
fails intercept.product_count {measure::intercept [list [sweep_level -30.0 {0.9 1.0} {1e-3}] [sweep_level -23.98 {1.8 2.0} {8e-3 4e-3}]]} "different numbers"
fails intercept.three_db_step {measure::intercept [list [sweep_level -30.0 {0.9 1.0} {1e-3 5e-4}] [sweep_level -27.0 {1.27 1.41} {2.8e-3 1.4e-3}]]} "6 dB apart"
fails intercept.no_floor {measure::intercept [list [dict create pin_dbm -30.0 fundamentals {1.0} products {1e-3}] [sweep_level -24.0 {2.0} {8e-3}]]} "no floor"

# False products: on uniform 7.16 ps steps the DFT of clean tones leaves
# almost nothing on the product bins. Steps set as a truncation-error
# control sets them, in proportion to the third derivative to the power
# -1/3, from 2.4 to 7.16 ps, leave about -90 dBc.

proc two_tone_times {uneven} {
    global pi
    set times {}
    set time 100e-9
    while {$time < 601e-9} {
        lappend times $time
        set third [expr {abs(cos(2 * $pi * 2.184e9 * $time) + cos(2 * $pi * 2.186e9 * $time)) / 2.0}]
        set step [expr {$uneven ? min(7.16e-12, 2.4e-12 / pow(max($third, 1e-3), 1.0 / 3.0)) : 7.16e-12}]
        set time [expr {$time + $step}]
    }
    return $times
}

set tones {2.184e9 0.05 2.186e9 0.05}
near false.uniform_steps {lindex [measure::false_products [two_tone_times 0] $tones {2.182e9} 100e-9 0.5e-6] 0} 0 1e-8
near false.following_steps {lindex [measure::false_products [two_tone_times 1] $tones {2.188e9} 100e-9 0.5e-6] 0} 1.6e-6 0.5e-6
fails false.short_run {measure::false_products [lrange [two_tone_times 0] 0 1000] $tones {2.182e9} 100e-9 0.5e-6} outside

# ------------------------------------------------------------------------
# Two-tone spectra and intercepts
# ------------------------------------------------------------------------
# LO 40 MHz, tones 46 and 48 MHz at 0.1 V: IF tones of 0.2 and 0.15 V at 6
# and 8 MHz, products of 1 and 2 mV at 4 and 10 MHz, a 10 uV spur at 7 MHz.

proc two_tone_trace {spectrum} {
    global pi
    set times {}
    set input {}
    set output {}
    for {set step 0} {$step <= 2200} {incr step} {
        set time [expr {$step * 0.5e-9}]
        lappend times $time
        lappend input [expr {0.1 * (sin(2 * $pi * 46e6 * $time) + sin(2 * $pi * 48e6 * $time))}]
        set value 0.6
        foreach {frequency amplitude} $spectrum {
            set value [expr {$value + $amplitude * cos(2 * $pi * $frequency * $time + 0.2)}]
        }
        lappend output $value
    }
    return [list $times $input $output]
}

lassign [two_tone_trace {6e6 0.2 8e6 0.15 4e6 1e-3 10e6 2e-3 7e6 1e-5}] times input output
set spectrum [measure::two_tone $times $input $output 40e6 46e6 48e6 0.1e-6 1e-6]
near two_tone.input {dict get $spectrum input} 0.1 1e-4
near two_tone.wanted_low {lindex [dict get $spectrum wanted] 0} 0.2 2e-4
near two_tone.wanted_high {lindex [dict get $spectrum wanted] 1} 0.15 2e-4
near two_tone.product_low {lindex [dict get $spectrum products] 0} 1e-3 2e-6
near two_tone.product_high {lindex [dict get $spectrum products] 1} 2e-3 2e-6
near two_tone.floor {dict get $spectrum floor} 1e-5 1e-6
fails two_tone.odd_window {measure::two_tone $times $input $output 40e6 46e6 48e6 0.1e-6 0.5e-6} "even number"
fails two_tone.off_grid {measure::two_tone $times $input $output 41e6 46e6 48e6 0.1e-6 1e-6} "whole multiple"
fails two_tone.equal_tones {measure::two_tone $times $input $output 40e6 46e6 46e6 0.1e-6 1e-6} equal
fails bin.fraction_of_period {measure::bin_amplitude $times $output 6.5e6 0.1e-6 0.3e-6} "whole number"

# Two levels 6 dB apart with the product growing 18 dB; the IIP3 is the
# lower level's, whatever the order of the runs.
set lower {pin_dbm -30.0 iip3_dbm 5.0 product 1e-5 floor 1e-7}
set upper {pin_dbm -24.0 iip3_dbm 5.1 product 7.94e-5 floor 1e-7}
near pair_intercept.rising {dict get [measure::pair_intercept [list $lower $upper]] iip3_dbm} 5.0 0
near pair_intercept.falling {dict get [measure::pair_intercept [list $upper $lower]] iip3_dbm} 5.0 0
near pair_intercept.growth {dict get [measure::pair_intercept [list $lower $upper]] growth_db} 17.997 0.01
set third {pin_dbm -18.0 iip3_dbm 9.0 product 2e-4 floor 1e-7}
near pair_intercept.first_valid_pair {dict get [measure::pair_intercept [list $third $lower $upper]] iip3_dbm} 5.0 0
circuit_fails pair_intercept.compressed_pair {measure::pair_intercept [list $upper $third]} grows
circuit_fails pair_intercept.near_floor {measure::pair_intercept [list [dict replace $lower floor 2e-6] $upper]} floor
circuit_fails pair_intercept.step_too_small {measure::pair_intercept [list $lower [dict replace $upper pin_dbm -25.0]]} apart
fails pair_intercept.one_run {measure::pair_intercept [list $lower]} "two levels"
fails pair_intercept.missing_key {measure::pair_intercept [list [dict remove $lower floor] $upper]} "no floor"

# Complex amplitude of 0.3 cos(wt + 0.5) at 4 MHz, the phase kept.
set times {}
set values {}
for {set step 0} {$step <= 1000} {incr step} {
    lappend times [expr {$step * 1e-9}]
    lappend values [expr {0.3 * cos(2 * $pi * 4e6 * $step * 1e-9 + 0.5)}]
}
near phasor.real {lindex [measure::tone_phasor $times $values 4e6 0 2] 0} [expr {0.3 * cos(0.5)}] 1e-6
near phasor.imaginary {lindex [measure::tone_phasor $times $values 4e6 0 2] 1} [expr {0.3 * sin(0.5)}] 1e-6

# ------------------------------------------------------------------------
# Mute attenuation
# ------------------------------------------------------------------------
# Gain 4.5 unmuted; muted 0.045 (40 dB) at one point and 0.09 (34 dB) at
# the other, in both orders. A muted gain above the unmuted one gives a
# negative figure, so a swapped pair cannot pass.

set f {2.17e9 2.20e9}
near mute.worst_last {measure::attenuation_db $f {{4.5 0} {0 4.5}} $f {{0.045 0} {0 0.09}}} 33.979 1e-3
near mute.worst_first {measure::attenuation_db $f {{0 4.5} {4.5 0}} $f {{0.09 0} {0 0.045}}} 33.979 1e-3
near mute.swapped {measure::attenuation_db $f {{0.045 0} {0.09 0}} $f {{4.5 0} {4.5 0}}} -39.999 1e-3
fails mute.unequal {measure::attenuation_db $f {{4.5 0}} $f {{0.045 0} {0.09 0}}} "same length"
fails mute.other_frequencies {measure::attenuation_db $f {{4.5 0} {4.5 0}} {2.17e9 2.21e9} {{0.045 0} {0.09 0}}} "differ in frequency"
fails mute.zero_muted {measure::attenuation_db $f {{4.5 0} {4.5 0}} $f {{0 0} {0.09 0}}} "zero"

# ------------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------------

proc sweep {function {low 1e-3} {high 1e3} {points 2000}} {
    set frequencies {}
    set returns {}
    for {set index 0} {$index < $points} {incr index} {
        set x [expr {$low * pow($high / $low, $index / double($points - 1))}]
        lappend frequencies $x
        lappend returns [$function $x]
    }
    return [list $frequencies $returns]
}

# Unit magnitude, lag rising to 135 degrees and back: margin exactly 45.
proc unit_circle {x} {
    set lag [expr {135.0 * exp(-pow(log10($x), 2)) * 3.14159265358979 / 180.0}]
    return [list [expr {cos($lag)}] [expr {-sin($lag)}]]
}

# Fixed 135 degree lag, magnitude through 1 to 3: the ray misses -1 by
# sin 45 degrees, so the margin is 2 asin(0.3536) = 41.41, below the
# classical 45 at the crossing.
proc crossing_ray {x} {
    set magnitude [expr {3.0 * exp(-pow(log10($x), 2))}]
    set lag [expr {135.0 * 3.14159265358979 / 180.0}]
    return [list [expr {$magnitude * cos($lag)}] [expr {-$magnitude * sin($lag)}]]
}

# Matched stage, T = 0.74 / (1 + jx): never crosses 1, min |1 + T| = 1.
proc matched_stage {x} {
    return [measure::cdiv {0.74 0} [list 1.0 $x]]
}

# Inverted resonance, T = -4 / (1 + jx): |1 + T| >= 1, yet it encircles.
proc inverted_resonance {x} {
    return [measure::cdiv {-4 0} [list 1.0 $x]]
}

proc far_loop {x} {
    return [measure::cdiv {1.5 0} [list 1.0 $x]]
}

lassign [sweep unit_circle] frequencies returns
near loop.unit_circle_margin {dict get [measure::stability $frequencies $returns] margin_deg} 45.0 0.05
lassign [sweep crossing_ray] frequencies returns
near loop.crossing_margin {dict get [measure::stability $frequencies $returns] margin_deg} 41.41 0.05
near loop.crossing_peak {dict get [measure::stability $frequencies $returns] peak_mag} 3.0 0.01
lassign [sweep matched_stage] frequencies returns
near loop.no_crossing_margin {dict get [measure::stability $frequencies $returns] margin_deg} 60.0 0.1
near loop.no_crossing_peak {dict get [measure::stability $frequencies $returns] peak_mag} 0.74 0.001
lassign [sweep inverted_resonance] frequencies returns
circuit_fails loop.inverted_resonance {measure::stability $frequencies $returns} encircles
lassign [sweep far_loop 1e-3 0.3 200] frequencies returns
near loop.far_from_minus_one {dict get [measure::stability $frequencies $returns] margin_deg} 180.0 0
lassign [sweep inverted_resonance 1e-3 1e3 3] frequencies returns
fails loop.coarse_sweep {measure::stability $frequencies $returns} coarse
fails loop.unequal_lists {measure::stability {1 2 3} {{0 0} {0 0}}} matching
fails loop.falling_frequency {measure::stability {1 3 2} {{0 0} {0 0} {0 0}}} rise

# ------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------
# Supply ramps to 1.2 V in 1 us, so it reaches 1.14 V at 0.95 us. A current
# starting at 1 us with tau 0.2 us is within 1% at 1.921 us: 0.971 us.

proc startup_run {taus {dead {}}} {
    set times {}
    set supply {}
    set currents {}
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend supply [expr {min(1.2, 1.2 * $time / 1e-6)}]
        foreach {name tau} $taus {
            if {$name in $dead || $time < 1e-6} {
                dict lappend currents $name 0.0
            } else {
                dict lappend currents $name [expr {50e-6 * (1.0 - exp(-($time - 1e-6) / $tau))}]
            }
        }
    }
    return [list $times $supply $currents]
}

set targets {a 50e-6 b 50e-6}
lassign [startup_run {a 0.2e-6 b 0.1e-6}] times supply currents
near startup.slow_first {measure::settle_time $times $supply $currents $targets} 0.971e-6 2e-9
lassign [startup_run {a 0.1e-6 b 0.2e-6}] times supply currents
near startup.slow_last {measure::settle_time $times $supply $currents $targets} 0.971e-6 2e-9
lassign [startup_run {a 0.2e-6 b 0.1e-6} b] times supply currents
circuit_fails startup.dead_mirror {measure::settle_time $times $supply $currents $targets} "never enters"
fails startup.low_supply {measure::settle_time $times [lmap value $supply {expr {$value * 0.9}}] $currents $targets} "never reaches"
fails startup.dead_target {measure::settle_time $times $supply $currents {a 0 b 50e-6}} "not a running"
fails startup.missing_target {measure::settle_time $times $supply $currents {a 50e-6}} "no operating-point"

# ------------------------------------------------------------------------
# Waveform windows
# ------------------------------------------------------------------------
# A 3 mV tone at 4 MHz on 0.9 V, with LO ripple and an 8 MHz spur, sampled
# with uneven steps.

set times {}
set tone {}
set time 0.0
set step 0
while {$time < 1.2e-6} {
    lappend times $time
    lappend tone [expr {0.9 + 3e-3 * sin(2 * $pi * 4e6 * $time + 0.7) + 1e-3 * cos(2 * $pi * 8e6 * $time)
                        + 2e-3 * sin(2 * $pi * 2.181e9 * $time)}]
    set time [expr {$time + ([incr step] % 3 + 1) * 4e-12}]
}
near window.tone_amplitude {measure::tone_amplitude $times $tone 4e6 0.3e-6 2} 3e-3 3e-6
near window.spur_amplitude {measure::tone_amplitude $times $tone 8e6 0.3e-6 2} 1e-3 3e-6
near window.mean {measure::mean $times $tone 0.3e-6 0.8e-6} 0.9 2e-6
fails window.outside_run {measure::tone_amplitude $times $tone 4e6 1.0e-6 2} outside
near window.whole_periods {lindex [measure::whole_periods 0.0 1.0e-9 0.3e-9] 1} 0.9e-9 1e-15

# Offset before trim: 2 mV plus LO ripple, settling from -40 mV with tau
# 8 ns, rising or falling. From 60 ns the halves differ by 0.03 mV; from
# 15 ns by 1.2 mV, in either direction.
proc settling {start final} {
    global pi
    set times {}
    set values {}
    for {set step 0} {$step <= 50000} {incr step} {
        set time [expr {$step * 2e-12}]
        lappend times $time
        lappend values [expr {$final + ($start - $final) * exp(-$time / 8e-9) + 1e-3 * sin(2 * $pi * 2.181e9 * $time)}]
    }
    return [list $times $values]
}
set lo_period [expr {1 / 2.181e9}]
lassign [settling -0.040 0.002] times values
near settled.rising {measure::settled_mean $times $values 60e-9 100e-9 $lo_period 0.2e-3} 0.002 0.03e-3
fails settled.rising_early {measure::settled_mean $times $values 15e-9 100e-9 $lo_period 0.2e-3} settles
lassign [settling 0.040 -0.002] times values
near settled.falling {measure::settled_mean $times $values 60e-9 100e-9 $lo_period 0.2e-3} -0.002 0.03e-3
fails settled.falling_early {measure::settled_mean $times $values 15e-9 100e-9 $lo_period 0.2e-3} settles
fails settled.one_period {measure::settled_mean $times $values 60e-9 60.8e-9 $lo_period 0.2e-3} "two periods"

# ------------------------------------------------------------------------
# Logic events
# ------------------------------------------------------------------------
# Clock high from 50 ns in each 100 ns period; reset released at 20 ns;
# done rising just after the seventh rising edge.

set times {}
set clock {}
set reset {}
set done {}
for {set step 0} {$step <= 10000} {incr step} {
    set time [expr {$step * 0.1e-9}]
    lappend times $time
    set phase [expr {fmod($time, 100e-9)}]
    lappend clock [expr {$phase >= 50e-9 ? 1.2 : 0.0}]
    lappend reset [expr {$time >= 20e-9 ? 1.2 : 0.0}]
    lappend done [expr {$time >= 651e-9 ? 1.2 : 0.0}]
}
set edges [measure::crossings $times $clock 0.6 rise]
near events.first_rise {lindex $edges 0} 50e-9 0.1e-9
near events.first_fall {lindex [measure::crossings $times $clock 0.6 fall] 0} 100e-9 0.1e-9
set release [lindex [measure::crossings $times $reset 0.6 rise] 0]
set done_rise [lindex [measure::crossings $times $done 0.6 rise] 0]
near events.cycles {measure::settle_cycles $edges $release $done_rise} 7 0
fails events.done_before_reset {measure::settle_cycles $edges $done_rise $release} "before reset"

# ------------------------------------------------------------------------
# Trim DAC transfer
# ------------------------------------------------------------------------
# 4 mV a code from -62 mV; a dip at one code shortens the step into it by
# 1 mV and lengthens the next, so the mean step stays 4 mV.

proc transfer {{dip {}} {sign 1}} {
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        set level [expr {$sign * (-0.062 + 0.004 * $code)}]
        if {$code == $dip} {
            set level [expr {$level - 0.001}]
        }
        lappend levels $level
    }
    return $levels
}
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}

set result [measure::dac_transfer $codes [transfer 16]]
near dac.step {dict get $result step} 0.004 1e-12
near dac.span {dict get $result span} 0.124 1e-12
near dac.carry_step {dict get $result min_step} 0.003 1e-12
near dac.carry_lsb {dict get $result min_step_lsb} 0.75 1e-9
near dac.carry_code {dict get $result min_code} 16 0
near dac.largest_step {dict get $result max_step} 0.005 1e-12
near dac.largest_lsb {dict get $result max_step_lsb} 1.25 1e-9
near dac.dip_first {dict get [measure::dac_transfer $codes [transfer 1]] min_code} 1 0
near dac.dip_last {dict get [measure::dac_transfer $codes [transfer 30]] min_code} 30 0
near dac.dip_last_value {dict get [measure::dac_transfer $codes [transfer 30]] min_step} 0.003 1e-12

# Rows in another order give the same transfer.
set shuffled [lsort -command {apply {{a b} {expr {(($a * 7) % 32) - (($b * 7) % 32)}}}} $codes]
set levels [transfer 16]
near dac.shuffled_rows {dict get [measure::dac_transfer $shuffled [lmap code $shuffled {lindex $levels $code}]] min_step} 0.003 1e-12

# Codes 15 and 16 out of order, and a reversed DAC, give negative steps.
set swapped [lreplace $levels 15 16 [lindex $levels 16] [lindex $levels 15]]
near dac.swapped_codes {dict get [measure::dac_transfer $codes $swapped] min_step_lsb} -0.75 1e-9
set result [measure::dac_transfer $codes [transfer {} -1]]
near dac.reversed_step {dict get $result step} -0.004 1e-12
near dac.reversed_lsb {dict get $result min_step_lsb} -1.0 1e-9

fails dac.missing_code {measure::dac_transfer [lrange $codes 0 30] [lrange $levels 0 30]} "32 codes"
fails dac.repeated_code {measure::dac_transfer [lreplace $codes 31 31 30] $levels} twice
fails dac.fractional_code {measure::dac_transfer [lreplace $codes 3 3 3.5] $levels} "whole number"
fails dac.code_out_of_range {measure::dac_transfer [lreplace $codes 31 31 32] $levels} "whole number"
circuit_fails dac.flat {measure::dac_transfer $codes [lrepeat 32 0.01]} "does not move"

# The running LO at 0.95 times the static span scales every step; a
# running span of the other sign, or none, is a failed circuit.
set static [measure::dac_transfer $codes [transfer 16]]
set result [measure::running_transfer $static -0.0589 0.0589]
near dac.running_step {dict get $result step} 0.0038 1e-12
near dac.running_min_step {dict get $result min_step} 0.00285 1e-12
near dac.running_lsb {dict get $result min_step_lsb} 0.75 1e-9
circuit_fails dac.running_reversed {measure::running_transfer $static 0.0589 -0.0589} sign
circuit_fails dac.running_flat {measure::running_transfer $static 0.01 0.01} sign

# Search lowers every code by 2 mV.
set lowered [lmap level $levels {expr {$level - 0.002}}]
near dac.search_shift {measure::search_shift $codes $levels $shuffled [lmap code $shuffled {lindex $lowered $code}]} -0.002 1e-12
fails dac.search_other_codes {measure::search_shift $codes $levels [lrange $codes 0 30] [lrange $lowered 0 30]} "different codes"
fails dac.search_unknown_code {measure::search_shift [lrange $codes 0 30] [lrange $levels 0 30] [lrange $codes 1 31] [lrange $lowered 1 31]} "no level"

# ------------------------------------------------------------------------
# Figures of many runs
# ------------------------------------------------------------------------
# 1, 2, 3 and 4 have mean 2.5 and sample sigma sqrt(5/3) = 1.291.

near spread.mean {lindex [measure::mean_sigma {1 2 3 4}] 0} 2.5 1e-12
near spread.sigma {lindex [measure::mean_sigma {1 2 3 4}] 1} 1.29099 1e-5
near spread.sigma_reversed {lindex [measure::mean_sigma {4 3 2 1}] 1} 1.29099 1e-5
fails spread.one_value {measure::mean_sigma {1}} "at least two"

set path [write_file $scratch/post.log "residual_mv = 1.5\nresidual_mv = -0.25\nsettle_cycles = 7\n"]
near figures.first {lindex [dict get [measure::read_figures $path] residual_mv] 0} 1.5 0
near figures.second {lindex [dict get [measure::read_figures $path] residual_mv] 1} -0.25 0
fails figures.missing {measure::read_figures $scratch/none.log} missing
fails figures.garbled {measure::read_figures [write_file $scratch/bad.log "residual_mv = 1.5\nresidual_mv 2\n"]} "not a figure"
fails figures.word {measure::read_figures [write_file $scratch/word.log "residual_mv = high\n"]} "not a figure"

# Three samples, written out of order, of a bench that prints a residual
# for I and Q and one offset before trim. Sample 10 sorts last.
proc sample_folder {top name text} {
    file mkdir [file join $top $name]
    write_file [file join $top $name post.log] $text
    write_file [file join $top $name run.log] "Circuit\ncode_i = 12\ncode_q = 19\n"
}
set top $scratch/samples
file delete -force $top
sample_folder $top ss_hot_sample_10 "offset_before_i_mv = 3\nresidual_mv = 1\nresidual_mv = 4\n"
sample_folder $top ss_hot_sample_2 "offset_before_i_mv = -1\nresidual_mv = 3\nresidual_mv = 2\n"
sample_folder $top ss_hot_sample_1 "offset_before_i_mv = 1\nresidual_mv = 2\nresidual_mv = 0\n"

proc summary {arguments} {
    set samples::out [open $::scratch/samples.out w]
    set status [catch {samples::main $arguments} message]
    close $samples::out
    set samples::out stdout
    set handle [open $::scratch/samples.out]
    set text [read $handle]
    close $handle
    return [list $status $message $text]
}
proc summary_value {text label column} {
    foreach line [split $text "\n"] {
        if {[string trim [string range $line 0 33]] eq $label
                && [regexp {mean\s+(\S+)\s+sigma\s+(\S+)\s+largest magnitude\s+(\S+)} $line -> mean sigma largest]} {
            return [set $column]
        }
    }
    error "no line '$label'"
}
lassign [summary [list $top offset_before_i_mv residual_mv]] status message text
near samples.offset_mean {summary_value $text offset_before_i_mv mean} 1.0 1e-3
near samples.offset_sigma {summary_value $text offset_before_i_mv sigma} 2.0 1e-3
near samples.residual_i_mean {summary_value $text "residual_mv (I)" mean} 2.0 1e-3
near samples.residual_q_largest {summary_value $text "residual_mv (Q)" largest} 4.0 1e-3
near samples.residual_pooled_sigma {summary_value $text residual_mv sigma} 1.414 1e-3
near samples.order {expr {[string first ss_hot_sample_2 $text] < [string first ss_hot_sample_10 $text]}} 1 0
near samples.codes {regexp {ss_hot_sample_1 .* 12 +19} $text} 1 0

sample_folder $top ss_hot_sample_3 "offset_before_i_mv = failed\nresidual_mv = failed\n"
lassign [summary [list $top offset_before_i_mv residual_mv]] status message text
near samples.failed_sample {expr {$status == 1 && [string match "*1 of 4*" $message] && [string match "*ss_hot_sample_3: the circuit failed*" $text]}} 1 0
file delete [file join $top ss_hot_sample_3 post.log]
lassign [summary [list $top offset_before_i_mv residual_mv]] status message text
near samples.missing_figures {expr {$status == 1 && [string match "*ss_hot_sample_3: no figures*" $text]}} 1 0
file delete -force [file join $top ss_hot_sample_3]
lassign [summary [list $top offset_before_q_mv]] status message text
near samples.absent_figure {expr {$status == 1 && [string match "*prints no offset_before_q_mv*" $message]}} 1 0
lassign [summary [list $scratch/none offset_before_i_mv]] status message text
near samples.no_folder {expr {$status == 1 && [string match "*no sample folders*" $message]}} 1 0

# ------------------------------------------------------------------------
# Dead-circuit guards
# ------------------------------------------------------------------------

near guard.live_outputs {measure::check_outputs {p n} {0.9 0.91} 1.2; expr 1} 1 0
circuit_fails guard.output_at_supply {measure::check_outputs {p n} {0.9 1.15} 1.2} dead
circuit_fails guard.output_at_supply_first {measure::check_outputs {p n} {1.15 0.9} 1.2} dead
circuit_fails guard.half_current {measure::check_currents {a 20e-6 b 50e-6} {a 50e-6 b 50e-6}} "bias current a"
near guard.live_currents {measure::check_currents {a 45e-6} {a 50e-6}; expr 1} 1 0

# ------------------------------------------------------------------------
# Finger merge of an extracted cell
# ------------------------------------------------------------------------
# Two fingers in one row and one in the next row up, on one gate node.
# The two in a row become one device with m=2, and their two 1 ohm drain
# wires one wire of 0.5 ohm.

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set merge [file join $here .. layout merge_fingers.py]

proc finger {name x} {
    return "$name a__label1xt$x g__label2xt0 s__label3xt$x s__label3xt$x sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=5u l=0.13u pre_layout=0 rfmode=1\n"
}
set netlist "* cell, extracted by Magic\n.subckt cell a g s\n"
append netlist [finger X0 0] [finger X1 1] [finger X2 2]
foreach x {0 1 2} {
    append netlist "Rw$x a a__label1xt$x 1\nRw[expr {$x + 3}] s s__label3xt$x 1\n"
}
append netlist "Rw6 g g__label2xt0 1\n.ends cell\n"
set positions ""
foreach {x place} {0 {0 0} 1 {10000 0} 2 {0 1600}} {
    append positions "rnode \"label1x.t$x\" 0 1 $place 0\n"
}
write_file $scratch/merge/cell.spice $netlist
write_file $scratch/merge/cell.res.ext $positions

proc merged {python merge folder args} {
    exec $python $merge {*}$args $folder/cell.spice $folder/cell.res.ext $folder/merged.spice
    set handle [open $folder/merged.spice]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}

set lines [merged $python $merge $scratch/merge]
set devices [lsearch -all -inline -regexp $lines {^XF}]
near merge.device_count {llength $devices} 2 0
near merge.row_fingers {llength [lsearch -all -inline -regexp $devices { m=2$}]} 1 0
near merge.next_row {llength [lsearch -all -inline -regexp $devices { m=1$}]} 1 0
near merge.parallel_wire {
    lindex [lsearch -inline -regexp $lines {^Rw\d+ a a__label1xt0 }] 3
} 0.5 1e-9
near merge.next_row_wire {
    lindex [lsearch -inline -regexp $lines {^Rw\d+ a a__label1xt2 }] 3
} 1 1e-9

# The same two fingers of the first row with a gate node each, as the
# poly of a gate bar gives: merged only across their gates.
set split [string map {"X1 a__label1xt1 g__label2xt0" "X1 a__label1xt1 g__label2xt1"
                       "Rw6 g g__label2xt0 1\n" "Rw6 g g__label2xt0 1\nRw7 g g__label2xt1 1\n"} $netlist]
write_file $scratch/merge_gates/cell.spice $split
write_file $scratch/merge_gates/cell.res.ext $positions
set lines [merged $python $merge $scratch/merge_gates]
near merge.own_gates {llength [lsearch -all -inline -regexp $lines {^XF}]} 3 0
set lines [merged $python $merge $scratch/merge_gates --gates]
near merge.joined_gates {llength [lsearch -all -inline -regexp $lines {^XF}]} 2 0
near merge.joined_gate_wire {
    lindex [lsearch -inline -regexp $lines {^Rw\d+ g g__label2xt0 }] 3
} 0.5 1e-9

write_file $scratch/merge_ng/cell.spice [string map {w=5u "ng=2 w=5u"} $netlist]
write_file $scratch/merge_ng/cell.res.ext $positions
fails merge.multi_finger {merged $python $merge $scratch/merge_ng} "not a single finger"

# ------------------------------------------------------------------------
# Wire reduction of a merged extraction
# ------------------------------------------------------------------------
# Wire nodes that are no port, device terminal or bare-named piece go by
# the star-mesh transform, their capacitance to their nearest neighbour.

set reduce [file join $here .. layout reduce_wires.py]

proc reduced {python reduce folder text args} {
    write_file $folder/in.spice $text
    exec $python $reduce {*}$args $folder/in.spice $folder/out.spice
    set handle [open $folder/out.spice]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}

# {a b} of the wire between a and b, in either order, or {} if none
proc wire {lines a b} {
    foreach line $lines {
        if {[regexp {^Rw\d+ (\S+) (\S+) (\S+)$} $line -> one two ohms] && [lsort [list $one $two]] eq [lsort [list $a $b]]} {
            return $ohms
        }
    }
    return {}
}

proc total {lines letter} {
    set sum 0.0
    foreach line [lsearch -all -inline -regexp $lines "^${letter}w"] {
        set sum [expr {$sum + [lindex $line 3]}]
    }
    return $sum
}

# A series chain from the port a to a device's drain, 1 + 2 + 3 ohm, with
# 1 and 2 fF on its inner nodes: one wire of 6 ohm and 3 fF.
set chain "* cell, extracted by Magic\n.subckt cell a b\nX0 a__t9 b b b sg13_lv_nmos w=1u l=0.13u\n"
append chain "Rw0 a a__n1 1\nRw1 a__n1 a__n2 2\nRw2 a__n2 a__t9 3\nCw0 a__n1 b 1f\nCw1 a__n2 b 2f\n.ends cell\n"
set lines [reduced $python $reduce $scratch/reduce_chain $chain]
near reduce.chain_wires {llength [lsearch -all -inline -regexp $lines {^Rw}]} 1 0
near reduce.chain_ohms {wire $lines a a__t9} 6 1e-9
near reduce.chain_farads {total $lines C} 3e-15 1e-21

# A star of 1, 2 and 3 ohm between three ports: the mesh of 11/3, 11/2
# and 11 ohm.
set star "* cell\n.subckt cell x y z\nRw0 x x__n0 1\nRw1 x__n0 y 2\nRw2 x__n0 z 3\nCw0 x__n0 0 1f\n.ends cell\n"
set lines [reduced $python $reduce $scratch/reduce_star $star]
near reduce.star_xy {wire $lines x y} [expr {11.0 / 3}] 1e-5
near reduce.star_xz {wire $lines x z} 5.5 1e-5
near reduce.star_yz {wire $lines y z} 11 1e-5
near reduce.star_centre {llength [lsearch -all -inline -regexp $lines {x__n0}]} 0 0

# A device's terminal and a port within a chain stay; the stub beyond the
# port and the node between port and terminal go.
set kept "* cell\n.subckt cell p g\nX0 p__t1 g p__t1 0 sg13_lv_nmos w=1u l=0.13u\n"
append kept "Rw0 p__n0 p 1\nRw1 p p__n1 1\nRw2 p__n1 p__t1 1\nRw3 p__t1 p__n2 1\nCw0 p__n0 g 1f\nCw1 p__n2 g 1f\n.ends cell\n"
set lines [reduced $python $reduce $scratch/reduce_kept $kept]
near reduce.terminal_kept {wire $lines p p__t1} 2 1e-9
near reduce.port_and_terminal_only {llength [lsearch -all -inline -regexp $lines {^[RC]w.*__n}]} 0 0
near reduce.device_unchanged {llength [lsearch -all -inline -exact $lines "X0 p__t1 g p__t1 0 sg13_lv_nmos w=1u l=0.13u"]} 1 0

# With --bodies a MOS body alone on its node moves to the nearest node;
# without, it stays on its own.
set body "* cell\n.subckt cell d s\nX0 d s s s__b1 sg13_lv_nmos w=1u l=0.13u\nRw0 s s__b1 1\n.ends cell\n"
set lines [reduced $python $reduce $scratch/reduce_body $body]
near reduce.body_stays {wire $lines s s__b1} 1 1e-9
set lines [reduced $python $reduce $scratch/reduce_body $body --bodies]
near reduce.body_moved {llength [lsearch -all -inline -exact $lines "X0 d s s s sg13_lv_nmos w=1u l=0.13u"]} 1 0

fails reduce.missing_file {exec $python $reduce $scratch/reduce_none/in.spice $scratch/reduce_none/out.spice} "cannot read"
fails reduce.garbled_value {reduced $python $reduce $scratch/reduce_garbled [string map {"3\nCw0" "3x\nCw0"} $chain]} "cannot read the value '3x'"
fails reduce.no_subckt {reduced $python $reduce $scratch/reduce_nosub "Rw0 a b 1\n"} "outside the .subckt"

# ------------------------------------------------------------------------
# Model fit
# ------------------------------------------------------------------------
# Block runs are made up from the fit's own equations, scaled down in
# frequency: levels 3 dB apart, each 0.5 us window after 100 ns and 30 ns
# gaps, stepped in the order given. The LNA case reads at RF, the tones at
# 44 and 48 MHz from one EMF, y = G (x + a3 x^3) with x half the EMF, on
# a tank at 1.19 V. The mixer case has its LO at 400 MHz, tones at 412
# and 416 MHz on its pin, and a 20 MHz pole on its output.

source [file join $here .. model fit.tcl]

# Amplitude of the level in force at time. The level steps just after
# the end of a window, as the decks' sources do.
proc level_at {amplitudes time} {
    set index [expr {int(floor(($time - 100e-9) / 530e-9 + 1e-9))}]
    set index [expr {max(0, min($index, [llength $amplitudes] - 1))}]
    if {$time > 100e-9 + $index * 530e-9 + 500e-9 + 1e-12} {
        set index [expr {min($index + 1, [llength $amplitudes] - 1)}]
    }
    return [lindex $amplitudes $index]
}

proc fit_params {path names values} {
    write_table $path [list index {*}$names] [list [list 0 {*}$values]]
}

# Options: levels (dBm available a tone, in time order), exponent (3 is a
# cubic, 2 gives products that grow 2 dB per dB), noise (a 46 MHz line on
# the floor bins) and bend, a level above which the products grow extra
# dB per dB more.
proc lna_run {folder gain a3 {options {}}} {
    global pi
    set options [dict merge {levels {-42 -39 -36 -33} exponent 3 noise 0.0 bend {} extra 0.0 phase 0.0} $options]
    set emfs [lmap dbm [dict get $options levels] {expr {2.0 * sqrt(2.0 * 50.0 * pow(10.0, $dbm / 10.0) * 1e-3)}}]
    set exponent [dict get $options exponent]
    set bend [dict get $options bend]
    set last [expr {int(round((100e-9 + [llength $emfs] * 530e-9 - 30e-9) / 1e-9)) + 10}]
    set rows {}
    for {set step 0} {$step <= $last} {incr step} {
        set time [expr {$step * 1e-9}]
        set emf [level_at $emfs $time]
        set one [expr {2.0 * $pi * 44e6 * $time}]
        set two [expr {2.0 * $pi * 48e6 * $time}]
        set x [expr {0.5 * $emf * (cos($one) + cos($two))}]
        set y [expr {$gain * ($x + $a3 * $x * $x * $x)}]
        set shift [expr {[dict get $options phase] * $pi / 180.0}]
        if {$exponent != 3 || $bend ne {} || $shift != 0.0} {
            # Products of amplitude 3/4 a3 A^exponent in place of the
            # cubic's, turned by phase (deg) against it
            set amplitude [expr {0.5 * $emf}]
            set product [expr {0.75 * $a3 * pow($amplitude, $exponent)}]
            if {$bend ne {}} {
                set knee [expr {sqrt(2.0 * 50.0 * pow(10.0, $bend / 10.0) * 1e-3)}]
                set product [expr {$product * pow(max(1.0, $amplitude / $knee), [dict get $options extra])}]
            }
            set y [expr {$gain * ($amplitude * (1.0 + 2.25 * $a3 * $amplitude * $amplitude) * (cos($one) + cos($two))
                                  + $product * (cos(2 * $one - $two + $shift) + cos(2 * $two - $one + $shift)))}]
        }
        set y [expr {$y + [dict get $options noise] * cos(2.0 * $pi * 46e6 * $time)}]
        lappend rows [list $time [expr {$emf * (cos($one) + cos($two))}] [expr {1.19 + $y}]]
    }
    write_table $folder/lna_fit.dat {time vemf vtank} $rows
    fit_params $folder/lna_fit_params.dat {f_one f_two t_settle t_gap t_window levels} \
        [list 44e6 48e6 100e-9 30e-9 500e-9 [llength $emfs]]
    return $folder
}

# The output is made from phasors: the cubic's tones and products, each
# through the pole, as the model's equations give them at baseband. Above
# bend (dBm) the products grow extra dB per dB more.
proc mixer_run {folder gain a3 pole {options {}}} {
    global pi
    set options [dict merge {levels {-35 -32 -29 -26} bend {} extra 0.0} $options]
    set pins [lmap dbm [dict get $options levels] {expr {sqrt(2.0 * 50.0 * pow(10.0, $dbm / 10.0) * 1e-3)}}]
    set knee [expr {[dict get $options bend] eq {} ? inf : sqrt(2.0 * 50.0 * pow(10.0, [dict get $options bend] / 10.0) * 1e-3)}]
    set last [expr {int(round((100e-9 + [llength $pins] * 530e-9 - 30e-9) / 0.1e-9)) + 100}]
    set rows {}
    for {set step 0} {$step <= $last} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set amplitude [level_at $pins $time]
        set rf [expr {$amplitude * (cos(2.0 * $pi * 412e6 * $time) + cos(2.0 * $pi * 416e6 * $time))}]
        set tone [expr {$gain * $amplitude * (1.0 + 2.25 * $a3 * $amplitude * $amplitude)}]
        set product [expr {$gain * 0.75 * $a3 * pow($amplitude, 3) * pow(max(1.0, $amplitude / $knee), [dict get $options extra])}]
        set bb 0.002
        foreach {frequency size} [list 12e6 $tone 16e6 $tone 8e6 $product 20e6 $product] {
            lassign [fit::pole_response $frequency $pole] re im
            set bb [expr {$bb + $size * ($re * cos(2.0 * $pi * $frequency * $time) - $im * sin(2.0 * $pi * $frequency * $time))}]
        }
        lappend rows [list $time $rf $bb]
    }
    write_table $folder/mixer_fit.dat {time vrf vbb} $rows
    fit_params $folder/mixer_fit_params.dat {f_lo f_one f_two t_settle t_gap t_window levels} \
        [list 400e6 412e6 416e6 100e-9 30e-9 500e-9 [llength $pins]]
    return $folder
}

set lna_folder [lna_run $scratch/fit_lna 4.5 -2.0]
set lna_fit [fit::cubic [fit::lna_levels $lna_folder]]
near fit.lna_a3 {expr {[dict get $lna_fit a3] / -2.0}} 1.0 0.01
near fit.lna_gain {expr {[dict get $lna_fit gain] / 4.5}} 1.0 0.01
near fit.lna_iip3 {dict get $lna_fit iip3_v} [expr {sqrt(4.0 / 6.0)}] 0.005
near fit.lna_levels_descending {
    expr {[dict get [fit::cubic [lreverse [fit::lna_levels $lna_folder]]] a3] / -2.0}
} 1.0 0.01
set lna_rows_levels [fit::lna_levels $lna_folder]
set lna_rows [fit::level_figures $lna_rows_levels]
near fit.level_gain {dict get [lindex $lna_rows 0] gain_db} [expr {20.0 * log10(4.5)}] 0.01
near fit.level_iip3 {dict get [lindex $lna_rows 0] iip3_dbm} [measure::dbm [expr {sqrt(4.0 / 6.0)}]] 0.01
near fit.level_order {dict get [lindex [fit::level_figures [lreverse [fit::lna_levels $lna_folder]]] 0] pin_dbm} -42.0 0.01
circuit_fails fit.lna_expansive {fit::cubic [fit::lna_levels [lna_run $scratch/fit_expansive 4.5 2.0]]} compressive
circuit_fails fit.lna_slope_two {fit::cubic [fit::lna_levels [lna_run $scratch/fit_slope 4.5 -2.0 {exponent 2}]]} "grows 12."
# A product in quadrature is fitted by its size as compressive; one
# within 45 deg of the expansive phase fails, whichever way it turns.
set quadrature [fit::cubic [fit::lna_levels [lna_run $scratch/fit_quadrature 4.5 -2.0 {phase 95.0}]]]
near fit.lna_quadrature_a3 {expr {[dict get $quadrature a3] / -2.0}} 1.0 0.01
near fit.lna_quadrature_phase {dict get [lindex [fit::level_figures [fit::lna_levels $scratch/fit_quadrature]] 0] phase_deg} -85.0 0.1
near fit.lna_quadrature_other_side {
    expr {[dict get [fit::cubic [fit::lna_levels [lna_run $scratch/fit_quadrature_other 4.5 -2.0 {phase -95.0}]]] a3] / -2.0}
} 1.0 0.01
near fit.lna_compressive_phase {expr {abs([dict get [lindex [fit::level_figures $lna_rows_levels] 0] phase_deg])}} 180.0 0.1
circuit_fails fit.lna_near_expansive {fit::cubic [fit::lna_levels [lna_run $scratch/fit_near_expansive 4.5 -2.0 {phase 140.0}]]} compressive
circuit_fails fit.lna_near_expansive_other_side {fit::cubic [fit::lna_levels [lna_run $scratch/fit_near_expansive_other 4.5 -2.0 {phase -140.0}]]} compressive
circuit_fails fit.lna_floor {fit::cubic [fit::lna_levels [lna_run $scratch/fit_floor 4.5 -2.0 {noise 1e-6}]]} floor

# Pair choice. Nine levels from -45 to -21 dBm: from -30 dBm up the
# products grow 1 dB per dB more, so the pairs that end at -27 dBm and
# above grow 21 to 24 dB. A 46 MHz line of 10 nV puts the product at -45
# dBm (38.0 nV) 11.6 dB above the floor. The pair of -36 and -30 dBm
# must be chosen, and the lowest pair fails on its floor.
set stepped {levels {-45 -42 -39 -36 -33 -30 -27 -24 -21} bend -30 extra 1.0 noise 1e-8}
set rising [fit::lna_levels [lna_run $scratch/fit_pairs 4.5 -2.0 $stepped]]
set falling [fit::lna_levels [lna_run $scratch/fit_pairs_falling 4.5 -2.0 \
                                  [dict replace $stepped levels [lreverse [dict get $stepped levels]]]]]
set pair_fit [fit::cubic $rising]
near fit.pair_top_dropped {dict get $pair_fit to_dbm} -30.0 0.01
near fit.pair_top_dropped_from {dict get $pair_fit from_dbm} -36.0 0.01
near fit.pair_a3 {expr {[dict get $pair_fit a3] / -2.0}} 1.0 0.01
near fit.pair_growth {dict get [lindex [fit::pairs $rising] 3] growth_db} 18.0 0.01
near fit.pair_top_growth {dict get [lindex [fit::pairs $rising] end] growth_db} 24.0 0.01
near fit.pair_top_invalid {dict get [lindex [fit::pairs $rising] end] valid} 0 0
near fit.pair_floor_margin {dict get [lindex [fit::pairs $rising] 0] margin_db} 11.59 0.02
near fit.pair_floor_invalid {dict get [lindex [fit::pairs $rising] 0] valid} 0 0
near fit.pair_falling {dict get [fit::cubic $falling] to_dbm} -30.0 0.01
near fit.pair_falling_a3 {expr {[dict get [fit::cubic $falling] a3] / [dict get $pair_fit a3]}} 1.0 1e-3
near fit.pair_reversed_list {dict get [fit::cubic [lreverse $rising]] to_dbm} -30.0 0.01

# A floor line of 75 nV puts the pair of -36 and -30 dBm 21.1 dB clear,
# valid but short of the 23 dB asked for a choice, and leaves no pair.
set crowded [fit::lna_levels [lna_run $scratch/fit_crowded 4.5 -2.0 [dict replace $stepped noise 7.5e-8]]]
near fit.pair_crowded_valid {dict get [lindex [fit::pairs $crowded] 3] valid} 1 0
circuit_fails fit.pair_crowded {fit::cubic $crowded} "21.1 dB above the floor, short of 23.0"
circuit_fails fit.pair_none {fit::cubic [fit::lna_levels [lna_run $scratch/fit_bent 4.5 -2.0 {levels {-33 -30 -27 -24} bend -36 extra 2.0}]]} \
    "no pair of levels counts"
fails fit.pair_no_step {fit::cubic [lrange $rising 0 1]} "6 dB apart"

set mixer_fit [fit::mixer [fit::mixer_levels [mixer_run $scratch/fit_mixer 2.0 -1.0 20e6]]]
near fit.mixer_a3 {expr {[dict get $mixer_fit a3] / -1.0}} 1.0 0.01
near fit.mixer_gain {expr {[dict get $mixer_fit gain] / 2.0}} 1.0 0.01
near fit.mixer_pole {expr {[dict get $mixer_fit pole_hz] / 20e6}} 1.0 0.01

# The mixer's pair that ends at -26 dBm grows 21 dB, so the fit takes -35
# and -29 dBm, falling or rising.
set mixer_bent [mixer_run $scratch/fit_mixer_bent 2.0 -1.0 20e6 {levels {-26 -29 -32 -35} bend -29 extra 1.0}]
near fit.mixer_pair {dict get [fit::mixer [fit::mixer_levels $mixer_bent]] to_dbm} -29.0 0.01
near fit.mixer_pair_a3 {expr {[dict get [fit::mixer [fit::mixer_levels $mixer_bent]] a3] / -1.0}} 1.0 0.01

near fit.pole_known {fit::pole_hz 12e6 16e6 [expr {sqrt((1.0 + 0.36) / (1.0 + 0.64))}]} 20e6 1e3
circuit_fails fit.pole_rising {fit::pole_hz 12e6 16e6 1.01} "no pole"
circuit_fails fit.pole_too_steep {fit::pole_hz 12e6 16e6 0.7} "faster"
near fit.stepped_pole {measure::cabs [fit::stepped_response 4e6 15e6 7.164e-12]} [measure::cabs [fit::pole_response 4e6 15e6]] 1e-6

file delete $lna_folder/lna_fit.dat
fails fit.missing_run {fit::lna_levels $lna_folder} missing
write_file $scratch/fit_garbled/lna_fit.dat "time vemf vtank\n0 1 1.19\n1e-9 x 1.19\n"
file copy -force $scratch/fit_lna/lna_fit_params.dat $scratch/fit_garbled/lna_fit_params.dat
fails fit.garbled_run {fit::lna_levels $scratch/fit_garbled} "not a number"
write_file $scratch/fit_short/lna_fit.dat "time vemf vtank\n0 1 1.19\n1e-9 1 1.19\n"
file copy -force $scratch/fit_lna/lna_fit_params.dat $scratch/fit_short/lna_fit_params.dat
fails fit.short_run {fit::lna_levels $scratch/fit_short} "before its window"
fails fit.one_level {fit::cubic [lrange [fit::lna_levels [lna_run $scratch/fit_lna 4.5 -2.0]] 0 0]} "two levels"
file delete $scratch/fit_short/lna_fit_params.dat
fails fit.missing_params {fit::lna_levels $scratch/fit_short} missing
write_file $scratch/fit_short/lna_fit_params.dat "index f_one f_two t_settle t_gap t_window levels\n0 44e6 48e6 100e-9 30e-9 500e-9 many\n"
fails fit.garbled_params {fit::lna_levels $scratch/fit_short} "not a number"

# Chain run: 4 MHz outputs of 0.1 and 0.9 of the 6.325 and 63.25 mV EMF,
# I 1 dB under Q, on offsets of 2 and -3 mV, each level read over one
# period from 0.1 and 0.4 us. drift adds a ramp to the I offset.
proc chain_run {folder {level 0.7} {drift 0.0}} {
    global pi bias_names
    set rows {}
    for {set step 0} {$step <= 560} {incr step} {
        set time [expr {0.099e-6 + $step * 1e-9}]
        set scale [expr {$time < 0.355e-6 ? 0.1 * 6.325e-3 : 0.9 * 63.25e-3}]
        set tone [expr {$scale * sin(2.0 * $pi * 4e6 * $time)}]
        set i [expr {pow(10.0, -1.0 / 20.0) * $tone + 2e-3 + $drift * $time}]
        set q [expr {$tone - 3e-3}]
        lappend rows [list $time [expr {$level + $i / 2}] [expr {$level - $i / 2}] [expr {$level + $q / 2}] [expr {$level - $q / 2}] \
                          50e-6 50e-6 50e-6 50e-6 50e-6 50e-6 50e-6]
    }
    write_table $folder/chain.dat {time bb_ip bb_in bb_qp bb_qn i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q} $rows
    fit_params $folder/chain_params.dat {f_bb t_window t_low_from t_high_from emf_low emf_high} {4e6 0.25e-6 0.1e-6 0.4e-6 6.325e-3 63.25e-3}
    return $folder
}
set operating {i_lna 50e-6 i_mix_i 50e-6 i_mix_q 50e-6 i_dac_i 50e-6 i_dac_q 50e-6 i_cmp_i 50e-6 i_cmp_q 50e-6}
set chain [fit::chain [chain_run $scratch/fit_chain] $operating 1.2]
near chain.low_i {lindex [dict get $chain gains low] 0} [expr {20.0 * log10(0.2) - 1.0}] 0.01
near chain.low_q {lindex [dict get $chain gains low] 1} [expr {20.0 * log10(0.2)}] 0.01
near chain.high_i {lindex [dict get $chain gains high] 0} [expr {20.0 * log10(1.8) - 1.0}] 0.01
near chain.high_q {lindex [dict get $chain gains high] 1} [expr {20.0 * log10(1.8)}] 0.01
near chain.offset_i {lindex [dict get $chain offsets] 0} 2e-3 1e-6
near chain.offset_q {lindex [dict get $chain offsets] 1} -3e-3 1e-6

# A drift of 1 mV/us moves the offset 0.25 mV over the window, more than
# the 0.2 mV allowed; 0.5 mV/us moves it 0.125 mV.
fails chain.drifting_offset {fit::chain [chain_run $scratch/fit_chain_drift 0.7 1e3] $operating 1.2} "drifts by 0.00025"
near chain.slow_drift {lindex [dict get [fit::chain [chain_run $scratch/fit_chain_drift 0.7 500.0] $operating 1.2] offsets] 0} \
    [expr {2e-3 + 500.0 * 0.225e-6}] 1e-6
circuit_fails chain.dead_outputs {fit::chain [chain_run $scratch/fit_chain_dead 1.15] $operating 1.2} dead
circuit_fails chain.starved {fit::chain [chain_run $scratch/fit_chain] [dict replace $operating i_mix_q 200e-6] 1.2} "i_mix_q"
file delete $scratch/fit_chain_dead/chain_params.dat
fails chain.missing_params {fit::chain $scratch/fit_chain_dead $operating 1.2} missing
fit_params $scratch/fit_chain/chain_params.dat {f_bb t_window t_low_from t_high_from emf_low emf_high} {4e6 0.3e-6 0.1e-6 0.4e-6 6.325e-3 63.25e-3}
fails chain.part_period {fit::chain $scratch/fit_chain $operating 1.2} "whole periods"
fit_params $scratch/fit_chain/chain_params.dat {f_bb t_window t_low_from t_high_from emf_low emf_high} {4e6 0.25e-6 0.1e-6 0.5e-6 6.325e-3 63.25e-3}
fails chain.late_window {fit::chain $scratch/fit_chain $operating 1.2} "not its high window"

# Model runs: one bin of the LO scaled by the step, 2181 x 64 steps a
# repeat. A tone of 0.1 V at bin 4 on an EMF of 20 mV is 20 dB. The
# two-tone levels are those of a cubic with IIP3 at -10 dBm available:
# 0.1 V at bins 3 and 5 with products at bins 1 and 7 of A^3 / A_ip3^2.
set step 7.164e-12
set bin [fit::model_bin $step]
proc model_run {path spectrum count} {
    global pi step bin
    set rows {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {(41868 + $index) * $step}]
        set i 0.01
        foreach {bins amplitude} $spectrum {
            set i [expr {$i + $amplitude * cos(2.0 * $pi * $bins * $bin * $time + 0.3)}]
        }
        lappend rows [list $time $i [expr {-$i}]]
    }
    write_table $path {time bb_i bb_q} $rows
    return $path
}
near model.gain {lindex [fit::model_gain [model_run $scratch/model_gain.dat {4 0.1} 69792] 0.02 4 $step] 0} 20.0 1e-3
near model.gain_q {lindex [fit::model_gain $scratch/model_gain.dat 0.02 4 $step] 1} 20.0 1e-3
fails model.short_gain {fit::model_gain [model_run $scratch/model_short.dat {4 0.1} 6000] 0.02 4 $step} "two periods"

set intercept_v [expr {sqrt(2.0 * 50.0 * 1e-4)}]
set model_levels {}
foreach dbm {-46 -40 -34} {
    set half [expr {sqrt(2.0 * 50.0 * pow(10.0, $dbm / 10.0) * 1e-3)}]
    set product [expr {pow($half, 3) / pow($intercept_v, 2)}]
    model_run $scratch/model_two_tone.dat [list 3 $half 5 $half 1 $product 7 $product 2 1e-12] 139584
    lappend model_levels [fit::model_two_tone $scratch/model_two_tone.dat [expr {2.0 * $half}] $step]
}
near model.two_tone_iip3 {dict get [measure::intercept $model_levels] iip3_dbm} -10.0 0.01
fails model.short_two_tone {fit::model_two_tone [model_run $scratch/model_short.dat {3 0.1} 6000] 0.02 $step} "whole repeat"

# Parameter files
set parameters {LNA_GAIN 4.5 LNA_A3 -2.0 STEP_PS 7.164}
fit::write_params $scratch/fit.params $parameters
near params.round_trip {dict get [fit::read_parameters $scratch/fit.params] LNA_A3} -2.0 0
fails params.garbled {fit::read_parameters [write_file $scratch/bad.params "LNA_GAIN 4.5\nLNA_A3 minus\n"]} "not a parameter"
fails params.missing {fit::read_parameters $scratch/none.params} missing

# ------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------
# Reports of one run of the flow. Slow: setup 68.763 and 8.876 ns, hold
# 0.464 and 0.346 ns. Fast: setup 9.476 ns, hold 0.086 ns. The violated
# copy of the slow report has -1.250 ns of setup in its first path group
# and -0.020 ns of hold in its second. The route log counts 90, 7, 1 and
# then 0 violations.

set cases [file join $here cases]
set slow [measure::read_text $cases/logic_flow_slow.rpt]
set fast [measure::read_text $cases/logic_flow_fast.rpt]
set violated [measure::read_text $cases/logic_flow_violated.rpt]
set route [measure::read_text $cases/logic_flow_route.log]

near flow.slow_setup {dict get [flow::corner_slack $slow slow] setup} 8.876 0
near flow.slow_hold {dict get [flow::corner_slack $slow slow] hold} 0.346 0
near flow.fast_hold {dict get [flow::corner_slack $fast fast] hold} 0.086 0
near flow.worst_setup {dict get [flow::worst_slack [list slow $slow fast $fast]] setup} 8.876 0
near flow.worst_setup_reversed {dict get [flow::worst_slack [list fast $fast slow $slow]] setup} 8.876 0
near flow.worst_hold {dict get [flow::worst_slack [list slow $slow fast $fast]] hold} 0.086 0
near flow.worst_hold_reversed {dict get [flow::worst_slack [list fast $fast slow $slow]] hold} 0.086 0
near flow.violated_setup {dict get [flow::corner_slack $violated slow] setup} -1.25 0
near flow.violated_hold {dict get [flow::corner_slack $violated slow] hold} -0.02 0
near flow.violated_worst_hold {dict get [flow::worst_slack [list fast $fast slow $violated]] hold} -0.02 0

# A slack that rounds to zero and is marked violated stays negative.
near flow.violated_zero {
    dict get [flow::corner_slack [string map {"0.346   slack (MET)" "-0.000   slack (VIOLATED)"} $slow] slow] hold
} -0.001 0

set hold_start [string first "== hold" $slow]
fails flow.missing_hold {flow::corner_slack [string range $slow 0 [expr {$hold_start - 1}]] slow} "no 'hold' section"
fails flow.missing_end {flow::corner_slack [string map {"== end" ""} $slow] slow} "no 'end' section"
fails flow.other_corner {flow::corner_slack $slow fast} "written for corner 'slow'"
fails flow.garbled_slack {flow::corner_slack [string map {"8.876   slack" "8.87x   slack"} $slow] slow} "unreadable slack"
fails flow.wrong_verdict {flow::corner_slack [string map {"8.876   slack (MET)" "8.876   slack (VIOLATED)"} $slow] slow} "marked VIOLATED"
fails flow.no_paths {flow::corner_slack [regsub {== setup\n.*?== hold} $slow "== setup\nNo paths found.\n== hold"] slow} "no paths"
fails flow.empty_section {flow::corner_slack [regsub {(== hold\n).*?(== end)} $slow {\1\2}] slow} "no slack line"
fails flow.unconstrained {
    flow::corner_slack [string map {"== checks\n" "== checks\nThere is 1 input port missing set_input_delay.\n"} $slow] slow
} "check_setup found"
fails flow.warning {flow::corner_slack "\[WARNING STA-0337\] port 'cmp' not found.\n$slow" slow} "reported"
fails flow.no_reports {flow::worst_slack {}} "no timing report"

near flow.route_final {flow::route_violations $route} 0 0
near flow.route_final_three {flow::route_violations [string map {"Number of violations = 0." "Number of violations = 3."} $route]} 3 0
near flow.route_rerun {
    flow::route_violations "$route\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO DRT-0198\] Complete detail routing.\n"
} 2 0
fails flow.route_rerun_cut {flow::route_violations "$route\[INFO DRT-0199\]   Number of violations = 2.\n"} "did not complete"
fails flow.route_incomplete {flow::route_violations [string map {"Complete detail routing" ""} $route]} "did not complete"
fails flow.route_garbled {flow::route_violations [string map {"Number of violations = 0." "Number of violations = none."} $route]} "unreadable"
fails flow.route_empty {flow::route_violations ""} "no violation count"

set timing_files [list slow $cases/logic_flow_slow.rpt fast $cases/logic_flow_fast.rpt]
near flow.figures_hold {dict get [flow::figures $cases/logic_flow_route.log $timing_files] hold_slack_ns} 0.086 0
near flow.figures_route {dict get [flow::figures $cases/logic_flow_route.log $timing_files] route_violations} 0 0
fails flow.figures_no_route_log {flow::figures $scratch/none.log $timing_files} "missing file"
fails flow.figures_no_report {flow::figures $cases/logic_flow_route.log [list slow $scratch/none.rpt]} "missing file"

# ------------------------------------------------------------------------
# Logic simulation logs
# ------------------------------------------------------------------------
# Three failed runs and a failed check give 3 failures, the sense of each
# verdict word. Two unknown outputs of eight give unknown_outputs = 2.

proc logic_log {name} {
    global generated
    set handle [open [file join $generated $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

near logic.bench_counts {logic_sim::read_bench [logic_log logic_bench_counts]} 3 0
near logic.bench_clean {logic_sim::read_bench [logic_log logic_bench_clean]} 0 0
fails logic.bench_missing_summary {logic_sim::read_bench [logic_log logic_bench_missing_summary]} "no 'failures' summary"
fails logic.bench_garbled {logic_sim::read_bench [logic_log logic_bench_garbled]} "unparsed line"
fails logic.bench_short {logic_sim::read_bench [logic_log logic_bench_short]} "printed 2 of 3"
fails logic.bench_miscount {logic_sim::read_bench [logic_log logic_bench_miscount]} "lines show 1"
fails logic.bench_time_out {logic_sim::read_bench [logic_log logic_bench_time_out]} "timed out"
fails logic.bench_empty {logic_sim::read_bench ""} "summary"
near logic.reset_counts {logic_sim::read_reset [logic_log logic_reset_counts]} 2 0
fails logic.reset_missing {logic_sim::read_reset [logic_log logic_reset_missing]} "no 'unknown_outputs' summary"
fails logic.reset_garbled {logic_sim::read_reset [logic_log logic_reset_garbled]} "unparsed line"
fails logic.reset_empty {logic_sim::read_reset ""} "summary"
file mkdir [file join $scratch logic]
fails logic.missing_source {
    logic_sim::simulate [file join $scratch logic] calib_tb model/absent_tb.sv
} "compiling calib_tb failed"

# ------------------------------------------------------------------------
# Chain noise decks
# ------------------------------------------------------------------------
# A divider that runs cleanly, one that ngspice rejects, and one whose
# .control fails after the netlist was read. Relative includes are taken
# from the deck's folder.

set noise_folder [file join $scratch chain_noise]
file mkdir $noise_folder
set noise_header [write_file $noise_folder/header.spice ".param vdd=1.2\n"]
set noise_cells [write_file $noise_folder/cells.spice "* no cells\n"]
write_file $noise_folder/decks/divider.inc "R2 mid 0 1k\n"
set clean_deck [write_file $noise_folder/decks/clean.spice \
    "Divider\n.include divider.inc\nV1 top 0 {vdd}\nR1 top mid 1k\n.control\nset wr_singlescale\nset wr_vecnames\nop\nwrdata mid.dat v(mid)\n.endc\n.end\n"]
set rejected_deck [write_file $noise_folder/decks/rejected.spice \
    "Rejected\nV1 top 0 1\nQ1 top mid 0 no_such_model\n.control\nop\n.endc\n.end\n"]
set control_deck [write_file $noise_folder/decks/control.spice \
    "Control\nV1 top 0 1\nR1 top 0 1k\n.control\nop\nlet x = no_such_vector\n.endc\n.end\n"]
near chain_noise.clean_deck {
    chain_noise::simulate $clean_deck $noise_folder $noise_header $noise_cells
    lindex [measure::column [measure::read_table $noise_folder/mid.dat] v(mid)] 0
} 0.6 1e-6
fails chain_noise.rejected_deck {chain_noise::simulate $rejected_deck $noise_folder $noise_header $noise_cells} "ngspice failed"
fails chain_noise.control_error {chain_noise::simulate $control_deck $noise_folder $noise_header $noise_cells} "ngspice failed"
fails chain_noise.missing_deck {chain_noise::simulate $noise_folder/decks/none.spice $noise_folder $noise_header $noise_cells} "missing"

# ------------------------------------------------------------------------
# Bench cases
# ------------------------------------------------------------------------
# Each folder in tests/cases holds an 'expect' file, and the folder of
# the same name that generate.tcl writes holds the files of the run. The
# expect file names the bench, then gives figure, value and tolerance
# triples, 'fails' and a word that the input error must contain, or
# 'failed' and a word that the reason for a failed circuit must contain
# (every figure then reads 'failed').

if {$generator_error ne ""} {
    report case.generate 0 $generator_error
}

set ::env(SIGNOFF_VDD) 1.2
set folders [lsort -unique [lmap path [concat [glob -nocomplain -type d [file join $here cases *]] \
                                              [glob -nocomplain -type d [file join $generated *]]] {file tail $path}]]
foreach folder $folders {
    set name case.$folder
    set case [file join $generated $folder]
    set expect_file [file join $here cases $folder expect]
    if {![file isdirectory $case]} {
        report $name 0 "generate.tcl wrote no folder $folder"
        continue
    }
    if {![file isfile $expect_file]} {
        report $name 0 "tests/cases/$folder has no expect file"
        continue
    }
    set handle [open $expect_file]
    set expect [read $handle]
    close $handle
    set bench [lindex $expect 0]
    set post::out [open [file join $scratch case.out] w]
    set post::err [open [file join $scratch case.err] w]
    set status [catch {post::main [list $bench $case]} message]
    close $post::out
    close $post::err
    set post::out stdout
    set post::err stderr
    if {[lindex $expect 1] eq "fails"} {
        report $name [expr {$status != 0 && [string match -nocase "*[lindex $expect 2]*" $message]}] "error was: $message"
        continue
    }
    if {[lindex $expect 1] eq "failed"} {
        # The circuit fails: every figure of the bench reads 'failed', the
        # reason goes to stderr, and the post itself ends normally.
        set printed [string trim [read [set handle [open [file join $scratch case.out]]]]][close $handle]
        set reason [read [set handle [open [file join $scratch case.err]]]][close $handle]
        set wanted [join [lmap figure [dict get $post::figures $bench] {string cat "$figure = failed"}] "\n"]
        set ok [expr {!$status && $printed eq $wanted && [string match -nocase "*[lindex $expect 2]*" $reason]}]
        report $name $ok "status $status, printed '$printed', reason '$reason' $message"
        continue
    }
    if {$status} {
        report $name 0 "error: $message"
        continue
    }
    set handle [open [file join $scratch case.out]]
    set printed [read $handle]
    close $handle
    # The n-th expected value of a figure is held to its n-th printed value.
    set ok 1
    set seen {}
    foreach {figure value tolerance} [lrange $expect 1 end] {
        set found [lmap {whole number} [regexp -all -inline -line "^$figure = (\\S+)" $printed] {set number}]
        set index [expr {[dict exists $seen $figure] ? [dict get $seen $figure] : 0}]
        dict set seen $figure [expr {$index + 1}]
        if {$index >= [llength $found]} {
            set ok 0
            append detail " $figure missing;"
            continue
        }
        set number [lindex $found $index]
        if {abs($number - $value) > $tolerance} {
            set ok 0
            append detail " $figure = $number, expected $value;"
        }
    }
    report $name $ok [expr {[info exists detail] ? $detail : ""}]
    unset -nocomplain detail
}

if {$missed} {
    puts "$missed known misses listed in tests/misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
