#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# generate.tcl   Writes the synthetic bench runs of the test cases
# ------------------------------------------------------------------------
# Usage: tclsh tests/cases/generate.tcl FOLDER
# Writes, under FOLDER, a folder of bench files for every case folder in
# tests/cases and the logic simulation logs. The expected results are not
# written here. They stay in the 'expect' file of each case folder.
# The logic_flow_* files in tests/cases are not generated. They are
# OpenROAD reports of one flow run, kept as written except for two slack
# lines edited in logic_flow_violated.rpt.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/generate.tcl FOLDER"
    exit 1
}

# FOLDER must be new or empty, because a file left there from an older
# run would be read as part of a case.
set target [file normalize [lindex $argv 0]]
if {[llength [glob -nocomplain -directory $target *]] > 0} {
    puts stderr "generate.tcl: $target is not empty"
    exit 1
}

set pi 3.14159265358979323846
set bias_names {i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q}

proc write_lines {path lines} {
    if {[catch {file mkdir [file dirname $path]; open $path w} handle]} {
        puts stderr "generate.tcl: cannot write $path: $handle"
        exit 1
    }
    puts $handle [join $lines "\n"]
    close $handle
}

proc row {values} {
    return [join [lmap value $values {format %.9e $value}] " "]
}

proc params {folder pairs} {
    set names [list index {*}[dict keys $pairs]]
    write_lines [file join $folder params.dat] [list [join $names " "] [row [list 0 {*}[dict values $pairs]]]]
}

proc operating_point {folder current} {
    global bias_names
    set values [lrepeat [llength $bias_names] $current]
    write_lines [file join $folder op.dat] [list "index [join $bias_names " "]" [row [list 0 {*}$values]]]
}

# ------------------------------------------------------------------------
# Receiver runs
# ------------------------------------------------------------------------
# Reset is released at 100 ns, the clock rises at 50 ns and every 100 ns
# after, and done rises 1 ns after the seventh rising edge past reset.
# offsets holds the I and Q differential DC before and after trim; a
# tone adds a 4 MHz differential tone from tone_start on. An optional
# settling pair {start tau} makes both outputs start at the offset start
# and settle exponentially to their offsets before trim.

proc receiver_run {folder options} {
    global pi bias_names
    set supply 1.2
    set stop [dict get $options stop]
    set dead [dict get $options dead]
    lassign [dict get $options offsets] before_i after_i before_q after_q
    set tone_amplitude [dict get $options tone]
    set tone_start [dict get $options tone_start]
    lassign {0 0} settle_start settle_tau
    if {[dict exists $options settling]} {
        lassign [dict get $options settling] settle_start settle_tau
    }

    set lines [list "time bb_ip bb_in bb_qp bb_qn i_supply clk rst_n done [join $bias_names " "]"]
    for {set step 0} {$step * 0.5e-9 <= $stop + 1e-15} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set clock [expr {fmod($time, 100e-9) >= 50e-9 ? $supply : 0.0}]
        set reset [expr {$time >= 100e-9 ? $supply : 0.0}]
        set done [expr {$time >= 751e-9 ? $supply : 0.0}]
        if {$dead} {
            set outputs [list $supply $supply $supply $supply]
            set current 0.0
            set supply_current 1e-6
        } else {
            set trimmed [expr {$time >= 751e-9}]
            set offset_i [expr {$trimmed ? $after_i : $before_i}]
            set offset_q [expr {$trimmed ? $after_q : $before_q}]
            if {$settle_tau > 0 && !$trimmed} {
                set decay [expr {exp(-$time / $settle_tau)}]
                set offset_i [expr {$offset_i + ($settle_start - $offset_i) * $decay}]
                set offset_q [expr {$offset_q + ($settle_start - $offset_q) * $decay}]
            }
            set tone_i 0.0
            set tone_q 0.0
            if {$tone_amplitude > 0 && $time >= $tone_start} {
                set tone_i [expr {$tone_amplitude * sin(2 * $pi * 4e6 * $time)}]
                set tone_q [expr {$tone_amplitude * cos(2 * $pi * 4e6 * $time)}]
            }
            set outputs [list [expr {0.9 + ($offset_i + $tone_i) / 2}] [expr {0.9 - ($offset_i + $tone_i) / 2}] \
                              [expr {0.9 + ($offset_q + $tone_q) / 2}] [expr {0.9 - ($offset_q + $tone_q) / 2}]]
            set current 50e-6
            set supply_current 12.5e-3
        }
        lappend lines [row [list $time {*}$outputs $supply_current $clock $reset $done {*}[lrepeat [llength $bias_names] $current]]]
    }
    write_lines [file join $folder run.dat] $lines
    operating_point $folder 50e-6
}

# Healthy trim: +20 mV to +2 mV on I, -30 mV to -1 mV on Q.
set folder [file join $target calib_trimmed]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0 tone_start 0}
params $folder {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 1.0e-6}

# Outputs that start at -40 mV and settle with tau 8 ns to +2.3 mV (I)
# and -3.1 mV (Q). From 60 ns to reset release both are within 0.02 mV.
set folder [file join $target calib_settling]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.0023 0.0011 -0.0031 -0.0007} tone 0 tone_start 0
    settling {-0.040 8e-9}}
params $folder {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 1.0e-6}

# The same run read from 15 ns, in the first settling. The mean would be
# 1.69 mV on I against 2.30 mV settled, and the halves of the window
# differ by 1.2 mV, so the window is refused.
set folder [file join $target calib_settling_early_window]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.0023 0.0011 -0.0031 -0.0007} tone 0 tone_start 0
    settling {-0.040 8e-9}}
params $folder {f_lo 2.181e9 t_before_from 15e-9 t_quiet 50e-9 t_trim_end 1.0e-6}

# Trim drift: the trimmed run above, then the die warmed with the codes
# held. The outputs settle with tau 8 ns from zero to +3.5 mV (I) and
# -2.5 mV (Q), a drift of +1.5 and -1.5 mV from the trimmed +2 and -1 mV.
proc warm_run {folder offsets supply_level current} {
    global bias_names
    lassign $offsets offset_i offset_q
    set lines [list "time bb_ip bb_in bb_qp bb_qn [join $bias_names " "]"]
    for {set step 0} {$step * 0.25e-9 <= 200e-9 + 1e-15} {incr step} {
        set time [expr {$step * 0.25e-9}]
        set settled [expr {1.0 - exp(-$time / 8e-9)}]
        set i [expr {$offset_i * $settled}]
        set q [expr {$offset_q * $settled}]
        lappend lines [row [list $time [expr {$supply_level + $i / 2}] [expr {$supply_level - $i / 2}] \
                                 [expr {$supply_level + $q / 2}] [expr {$supply_level - $q / 2}] \
                                 {*}[lrepeat [llength $bias_names] $current]]]
    }
    write_lines [file join $folder hot.dat] $lines
}

set drift_params {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 1.0e-6
    t_hot_from 60e-9 t_hot_to 200e-9 temp_hot 105}
set folder [file join $target calib_drift_warmed]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0 tone_start 0}
warm_run $folder {0.0035 -0.0025} 0.85 75e-6
params $folder $drift_params

# The warm die's outputs sit at the supply.
set folder [file join $target calib_drift_dead_warm]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0 tone_start 0}
warm_run $folder {0.0035 -0.0025} 1.2 75e-6
params $folder $drift_params

# The warm run is missing.
set folder [file join $target calib_drift_missing_warm]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0 tone_start 0}
params $folder $drift_params

# Trim with a 28 mV tone throughout: the residual is the mean over one
# whole 4 MHz period after done, so the tone drops out.
set folder [file join $target calib_tone_present]
receiver_run $folder {stop 1.1e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0.028 tone_start 0}
params $folder {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 1.1e-6 f_window 4e6}

# Dead bias: outputs at the supply, bias currents at zero, done still rises.
set folder [file join $target calib_dead_bias]
receiver_run $folder {stop 1.0e-6 dead 1 offsets {0 0 0 0} tone 0 tone_start 0}
params $folder {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 1.0e-6}

# Receive: a 28.18 mV tone over half of a 6.325 mV EMF is 19.0 dB, and
# 12.5 mA from 1.2 V is 15 mW.
set folder [file join $target receive_tone]
receiver_run $folder {stop 1.41e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0.028184 tone_start 0.85e-6}
params $folder {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 0.85e-6 t_tone_from 0.9e-6 f_bb 4e6 emf 6.325e-3}

# Garbled run file: a field cut in half.
set folder [file join $target calib_garbled]
receiver_run $folder {stop 1.0e-6 dead 0 offsets {0.020 0.002 -0.030 -0.001} tone 0 tone_start 0}
params $folder {f_lo 2.181e9 t_before_from 60e-9 t_quiet 50e-9 t_trim_end 1.0e-6}
set handle [open [file join $folder run.dat]]
set text [read $handle]
close $handle
set lines [split $text "\n"]
lset lines 300 [string range [lindex $lines 300] 0 40]
write_lines [file join $folder run.dat] $lines

# ------------------------------------------------------------------------
# Trim DAC transfers
# ------------------------------------------------------------------------
# Static sweep: 4 mV a code from -62 mV around 0.9 V, the step into code
# 16 shortened by 1 mV, and search lowering every code by 2 mV. order is
# ascending or descending, the row order of the file. Running LO: 0.95
# times the static levels, code 0 until 80 ns and code 31 after, each
# settling with tau 3 ns; scale -0.95 reverses it.

proc dac_running {folder scale} {
    global pi
    set lines [list "time bb_p bb_n"]
    set low [expr {-0.062 * $scale}]
    set high [expr {0.062 * $scale}]
    for {set step 0} {$step * 0.1e-9 <= 150e-9 + 1e-15} {incr step} {
        set time [expr {$step * 0.1e-9}]
        if {$time < 80e-9} {
            set level [expr {$low + 0.01 * exp(-$time / 3e-9)}]
        } else {
            set level [expr {$high + ($low - $high) * exp(-($time - 80e-9) / 3e-9)}]
        }
        set level [expr {$level + 2e-3 * sin(2 * $pi * 2.181e9 * $time)}]
        lappend lines [row [list $time [expr {0.9 + $level / 2}] [expr {0.9 - $level / 2}]]]
    }
    write_lines [file join $folder tran.dat] $lines
}

proc dac_run {folder order search_levels dead {scale 0.95} {t_high_from 120e-9}} {
    dac_running $folder $scale
    params $folder [list f_lo 2.181e9 t_low_from 50e-9 t_low_to 80e-9 t_high_from $t_high_from t_high_to 150e-9]
    set lines [list "index code search bb_p bb_n"]
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    if {$order eq "descending"} {
        set codes [lreverse $codes]
    }
    set row 0
    foreach search $search_levels {
        foreach code $codes {
            set difference [expr {-0.062 + 0.004 * $code - ($code == 16 ? 0.001 : 0.0) - ($search == 1 ? 0.002 : 0.0)}]
            set common [expr {$dead ? 1.2 : 0.9}]
            lappend lines [row [list $row $code $search [expr {$common + $difference / 2}] [expr {$common - $difference / 2}]]]
            incr row
        }
    }
    write_lines [file join $folder dac.dat] $lines
}

set folder [file join $target dac_transfer_carry]
dac_run $folder ascending {0 1} 0

set folder [file join $target dac_transfer_descending]
dac_run $folder descending {0 1} 0

# Outputs at the supply: the bias is dead.
set folder [file join $target dac_transfer_dead]
dac_run $folder ascending {0 1} 1

# The running LO reverses the transfer of the static sweep.
set folder [file join $target dac_transfer_reversed_running]
dac_run $folder ascending {0 1} 0 -0.95

# The window at code 31 opens at 85 ns, while the output still settles.
set folder [file join $target dac_transfer_unsettled]
dac_run $folder ascending {0 1} 0 0.95 85e-9

# A search level that is neither low nor high.
set folder [file join $target dac_transfer_half_search]
dac_run $folder ascending {0 0.5} 0

# The run stopped after 40 of its 64 rows.
set folder [file join $target dac_transfer_short]
dac_run $folder ascending {0 1} 0
set handle [open [file join $folder dac.dat]]
set lines [lrange [split [string trim [read $handle]] "\n"] 0 40]
close $handle
write_lines [file join $folder dac.dat] $lines

# A field cut in half.
set folder [file join $target dac_transfer_garbled]
dac_run $folder ascending {0 1} 0
set handle [open [file join $folder dac.dat]]
set lines [split [read $handle] "\n"]
close $handle
lset lines 20 [string range [lindex $lines 20] 0 30]
write_lines [file join $folder dac.dat] $lines

# No static sweep, then no running-LO run.
file mkdir [file join $target dac_transfer_missing]

set folder [file join $target dac_transfer_missing_run]
dac_run $folder ascending {0 1} 0
file delete [file join $folder tran.dat]

# ------------------------------------------------------------------------
# Start-up runs
# ------------------------------------------------------------------------
# A 1 us and a 100 us ramp to 1.2 V. Currents rise with tau 0.2 us from
# 1 us on the short ramp (0.971 us after 1.14 V) and from 96 us on the
# long one (0.921 us after 95 us crossing at 1.14 V: 1.921 us).

proc startup_ramp {path ramp start stop dead} {
    global bias_names
    set lines [list "time vdd [join $bias_names " "]"]
    set step [expr {$stop / 4000.0}]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * $step}]
        set supply [expr {min(1.2, 1.2 * $time / $ramp)}]
        if {$dead || $time < $start} {
            set current 0.0
        } else {
            set current [expr {50e-6 * (1.0 - exp(-($time - $start) / 0.2e-6))}]
        }
        lappend lines [row [list $time $supply {*}[lrepeat [llength $bias_names] $current]]]
    }
    write_lines $path $lines
}

set folder [file join $target startup_healthy]
operating_point $folder 50e-6
startup_ramp [file join $folder ramp_1us.dat] 1e-6 1e-6 4e-6 0
startup_ramp [file join $folder ramp_100us.dat] 100e-6 96e-6 104e-6 0

set folder [file join $target startup_dead]
operating_point $folder 50e-6
startup_ramp [file join $folder ramp_1us.dat] 1e-6 1e-6 4e-6 1
startup_ramp [file join $folder ramp_100us.dat] 100e-6 96e-6 104e-6 1

# Healthy on the fast ramp, dead on the slow one: the bench still fails.
set folder [file join $target startup_dead_slow_ramp]
operating_point $folder 50e-6
startup_ramp [file join $folder ramp_1us.dat] 1e-6 1e-6 4e-6 0
startup_ramp [file join $folder ramp_100us.dat] 100e-6 96e-6 104e-6 1

# The slow ramp's file is missing: an input error, not a failed circuit.
set folder [file join $target startup_missing_ramp]
operating_point $folder 50e-6
startup_ramp [file join $folder ramp_1us.dat] 1e-6 1e-6 4e-6 0

# ------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------
# The inverted resonance T = -4 / (1 + jx) keeps |1 + T| at 1 or more, so
# a distance alone reads 60 degrees, yet it encircles -1.

set folder [file join $target loop_inverted_resonance]
set lines [list "frequency t t"]
for {set index 0} {$index <= 600} {incr index} {
    set frequency [expr {10e6 * pow(3000.0, $index / 600.0)}]
    set x [expr {$frequency / 2.185e9}]
    set scale [expr {1.0 + $x * $x}]
    lappend lines [row [list $frequency [expr {-4.0 / $scale}] [expr {4.0 * $x / $scale}]]]
}
write_lines [file join $folder loop.dat] $lines

# ------------------------------------------------------------------------
# LNA two-tone runs
# ------------------------------------------------------------------------
# Uniform 100 ps samples from 100 to 601 ns, so every bin of the 0.5 us
# window is exact. The tank carries the tones with a gain of 4.5 over
# EMF/2 and a product at 2.182 GHz set for an IIP3 of +3 dBm. The product
# at 2.188 GHz is 0.8 of it. A linear tank has no products, so they sit in
# the rounding floor.

proc two_tone_level {path emf products} {
    global pi
    set available [expr {10.0 * log10(pow($emf / 2.0, 2) / 100.0 / 1e-3)}]
    set tone [expr {4.5 * $emf / 2.0}]
    set product [expr {$products ? $tone * pow(10.0, -(3.0 - $available) / 10.0) : 0.0}]
    set lines [list "time vemf vtank"]
    for {set index 0} {$index <= 5010} {incr index} {
        set time [expr {100e-9 + $index * 100e-12}]
        set source [expr {$emf * (sin(2 * $pi * 2.184e9 * $time) + sin(2 * $pi * 2.186e9 * $time))}]
        set tank [expr {1.19 - $tone * (sin(2 * $pi * 2.184e9 * $time) + sin(2 * $pi * 2.186e9 * $time))
                        + $product * sin(2 * $pi * 2.182e9 * $time + 0.3)
                        + 0.8 * $product * sin(2 * $pi * 2.188e9 * $time - 0.4)}]
        lappend lines [row [list $time $source $tank]]
    }
    write_lines $path $lines
}

set folder [file join $target lna_iip3_cubic]
foreach level {1 2 3} emf {0.02 0.04 0.08} {
    two_tone_level [file join $folder level$level.dat] $emf 1
}

set folder [file join $target lna_iip3_linear]
foreach level {1 2} emf {0.02 0.04} {
    two_tone_level [file join $folder level$level.dat] $emf 0
}

set folder [file join $target lna_iip3_one_level]
two_tone_level [file join $folder level1.dat] 0.02 1

# ------------------------------------------------------------------------
# Two-tone runs
# ------------------------------------------------------------------------
# The frequency plan is scaled down to keep the files small: LO at 40 MHz,
# tones at 46 and 48 MHz, so the IF tones fall at 6 and 8 MHz and the IM3
# products at 4 and 10 MHz. The runs last 1.1 us and the window is the
# last 1 us. A level of one tone on 50 ohm is 10 log10(a^2 / 0.1 mW).

proc two_tone_params {folder {f_lo 40e6} {window 1e-6}} {
    params $folder [list f_lo $f_lo f_one 46e6 f_two 48e6 t_window $window]
}

# spectrum: frequency and amplitude pairs at baseband, plus an LO ripple.
proc baseband {time spectrum} {
    global pi
    set value [expr {0.3 + 1e-3 * sin(2 * $pi * 80e6 * $time)}]
    foreach {frequency amplitude} $spectrum {
        set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $time + 0.1 * $frequency / 1e6)}]
    }
    return $value
}

proc rf_pair {time amplitude} {
    global pi
    return [expr {$amplitude * (sin(2 * $pi * 46e6 * $time) + sin(2 * $pi * 48e6 * $time + 0.3))}]
}

proc mixer_two_tone_run {folder amplitude spectrum} {
    set lines [list "time vrf vbb"]
    for {set step 0} {$step <= 2200} {incr step} {
        set time [expr {$step * 0.5e-9}]
        lappend lines [row [list $time [rf_pair $time $amplitude] [baseband $time $spectrum]]]
    }
    write_lines [file join $folder iip3.dat] $lines
}

# 0.1 V a tone at the rf pin (-10 dBm), tones 0.2 and 0.15 V, products 1 and
# 2 mV, a 10 uV spur at 5 MHz: gain 3.52 dB, IM3 -37.50 dBc, IIP3 8.75 dBm,
# the larger product 46.02 dB above the floor. The swapped case puts the
# smaller tone and the larger product on the other side.
foreach {name spectrum} {
    mixer_iip3_two_tone {6e6 0.2 8e6 0.15 4e6 1e-3 10e6 2e-3 5e6 1e-5}
    mixer_iip3_swapped  {6e6 0.15 8e6 0.2 4e6 2e-3 10e6 1e-3 5e6 1e-5}
} {
    set folder [file join $target $name]
    mixer_two_tone_run $folder 0.1 $spectrum
    two_tone_params $folder
}

# The window asks for more than the run holds.
set folder [file join $target mixer_iip3_short]
mixer_two_tone_run $folder 0.1 {6e6 0.2 8e6 0.15 4e6 1e-3 10e6 2e-3}
two_tone_params $folder 40e6 2e-6

# An LO off the tone spacing would put products in the floor bins.
set folder [file join $target mixer_iip3_off_grid]
mixer_two_tone_run $folder 0.1 {6e6 0.2 8e6 0.15 4e6 1e-3 10e6 2e-3}
two_tone_params $folder 41e6

# Sweeps: each folder holds one run a corner and level. The second level
# is 6.02 dB up, the tones double, and the products grow by 8 (18.06 dB)
# unless a case says otherwise. ss_cold has products four times larger,
# so its IIP3 is 12.04 dB lower.
proc sweep_run {folder amplitude tones products floor} {
    lassign $tones first second
    lassign $products low high
    mixer_two_tone_run $folder $amplitude [list 6e6 $first 8e6 $second 4e6 $low 10e6 $high 5e6 $floor]
    two_tone_params $folder
}

set folder [file join $target iip3_sweep_valid]
sweep_run [file join $folder tt_tone_0.1] 0.1 {0.2 0.15} {1e-3 2e-3} 1e-5
sweep_run [file join $folder tt_tone_0.2] 0.2 {0.4 0.3} {8e-3 16e-3} 1e-5
sweep_run [file join $folder ss_cold_tone_0.1] 0.1 {0.2 0.15} {4e-3 8e-3} 1e-5
sweep_run [file join $folder ss_cold_tone_0.2] 0.2 {0.4 0.3} {32e-3 64e-3} 1e-5

# The products grow by only 12 dB for 6 dB, as a starved switch gives.
set folder [file join $target iip3_sweep_slope]
sweep_run [file join $folder tt_tone_0.1] 0.1 {0.2 0.15} {1e-3 2e-3} 1e-5
sweep_run [file join $folder tt_tone_0.2] 0.2 {0.4 0.3} {4e-3 8e-3} 1e-5

# The lower level's product lies only 12 dB above its floor.
set folder [file join $target iip3_sweep_floor]
sweep_run [file join $folder tt_tone_0.1] 0.1 {0.2 0.15} {1e-3 2e-3} 5e-4
sweep_run [file join $folder tt_tone_0.2] 0.2 {0.4 0.3} {8e-3 16e-3} 5e-4

# Whole chain: 20 mV of EMF a tone is 10 mV at a matched input, -30 dBm
# available. I has tones 0.1 and 0.08 V and products 0.1 and 0.2 mV; Q has
# tones 0.09 and 0.1 V and products 0.3 and 0.1 mV.
set folder [file join $target chain_iip3_two_tone]
set lines [list "time emf vbb_i vbb_q"]
for {set step 0} {$step <= 2200} {incr step} {
    set time [expr {$step * 0.5e-9}]
    lappend lines [row [list $time [rf_pair $time 0.02] [baseband $time {6e6 0.1 8e6 0.08 4e6 1e-4 10e6 2e-4}] \
                            [baseband $time {6e6 0.09 8e6 0.1 4e6 3e-4 10e6 1e-4}]]]
}
write_lines [file join $folder iip3.dat] $lines
two_tone_params $folder

# ------------------------------------------------------------------------
# Mixer diagnosis
# ------------------------------------------------------------------------
# At the rf pin 16 mV a tone. The pair's differential current has 40 uA
# tones and products of 40 and 80 nA at RF (44 and 50 MHz in the scaled
# plan); the output has tones of 30 and 28 mV and products of 0.3 and 0.1
# mV. The switch currents ripple at the LO's second harmonic: 100 +/- 50
# uA on one side and 90 +/- 85 uA on the other. The switch sources carry
# 1 and 2 mV at the tone spacing. The minimum is read from samples 0.5 ns
# apart, within 0.6 uA.

set folder [file join $target mixer_diagnosis_run]
set lines [list "time vrf vbb vcm pair switch_p switch_n v_gate_p v_gate_n v_vbg v_vbp v_sw_p v_sw_n"]
for {set step 0} {$step <= 2200} {incr step} {
    set time [expr {$step * 0.5e-9}]
    set spacing [expr {2 * $pi * 2e6 * $time}]
    set ripple [expr {sin(2 * $pi * 80e6 * $time)}]
    set pair [expr {4e-5 * (sin(2 * $pi * 46e6 * $time) + sin(2 * $pi * 48e6 * $time))
                    + 4e-8 * sin(2 * $pi * 44e6 * $time) + 8e-8 * sin(2 * $pi * 50e6 * $time + 1.0)}]
    lappend lines [row [list $time [rf_pair $time 0.016] [baseband $time {6e6 0.03 8e6 0.028 4e6 3e-4 10e6 1e-4}] \
                            [expr {0.9 + 1e-4 * sin($spacing)}] $pair \
                            [expr {100e-6 + 50e-6 * $ripple}] [expr {90e-6 + 85e-6 * $ripple}] \
                            [expr {0.7 + 2e-4 * sin($spacing)}] [expr {0.7 + 3e-4 * sin($spacing)}] \
                            [expr {0.7 + 1e-4 * sin($spacing)}] 0.45 \
                            [expr {0.5 + 1e-3 * sin($spacing)}] [expr {0.5 + 2e-3 * cos($spacing)}]]]
}
write_lines [file join $folder diagnosis.dat] $lines
two_tone_params $folder

# ------------------------------------------------------------------------
# Chain gain
# ------------------------------------------------------------------------
# Tones of 28.18 mV (I) and 20 mV (Q) over half of a 6.325 mV EMF: 19.0
# and 16.02 dB. 12.5 mA from 1.2 V is 15 mW.

proc chain_gain_run {folder level current} {
    global pi bias_names
    set lines [list "time bb_ip bb_in bb_qp bb_qn i_supply [join $bias_names " "]"]
    for {set step 0} {$step <= 1080} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set tone_i [expr {0.028184 * sin(2 * $pi * 4e6 * $time)}]
        set tone_q [expr {0.020 * cos(2 * $pi * 4e6 * $time)}]
        lappend lines [row [list $time [expr {$level + $tone_i / 2}] [expr {$level - $tone_i / 2}] \
                                [expr {$level + $tone_q / 2}] [expr {$level - $tone_q / 2}] 12.5e-3 \
                                {*}[lrepeat [llength $bias_names] $current]]]
    }
    write_lines [file join $folder run.dat] $lines
    operating_point $folder 50e-6
    params $folder {t_tone_from 0.04e-6 f_bb 4e6 emf 6.325e-3}
}

set folder [file join $target chain_gain_tone]
chain_gain_run $folder 0.9 50e-6

# Outputs 50 mV below the supply: a dead mixer.
set folder [file join $target chain_gain_dead]
chain_gain_run $folder 1.15 50e-6

# Bias currents at 20 uA against 50 uA at the .op.
set folder [file join $target chain_gain_starved]
chain_gain_run $folder 0.9 20e-6

# ------------------------------------------------------------------------
# Mixer operating point
# ------------------------------------------------------------------------
# The worst pair margin and the smallest switch pair sit in the Q mixer in
# one case and in the I mixer in the other.

proc mixer_bias_run {folder values} {
    set names {}
    foreach mixer {i q} {
        foreach name {gp_vds gp_vdss gp_ids gn_vds gn_vdss gn_ids s1_ids s2_ids s3_ids s4_ids} {
            lappend names ${mixer}_$name
        }
    }
    write_lines [file join $folder bias.dat] [list "index [join $names " "]" [row [list 0 {*}$values]]]
}

set folder [file join $target mixer_bias_worst_q]
mixer_bias_run $folder {0.35 0.2 4e-4 0.36 0.2 4e-4 80e-6 0 0 85e-6  0.34 0.22 4e-4 0.35 0.2 4e-4 0 70e-6 90e-6 1e-9}

set folder [file join $target mixer_bias_worst_i]
mixer_bias_run $folder {0.34 0.22 4e-4 0.35 0.2 4e-4 0 70e-6 90e-6 1e-9  0.35 0.2 4e-4 0.36 0.2 4e-4 80e-6 0 0 85e-6}

# A pair without current has a large margin, so it must fail on its own.
set folder [file join $target mixer_bias_dead_pair]
mixer_bias_run $folder {0.9 0.05 1e-9 0.9 0.05 1e-9 0 0 0 0  0.35 0.2 4e-4 0.36 0.2 4e-4 80e-6 0 0 85e-6}

file mkdir [file join $target mixer_bias_missing]

# ------------------------------------------------------------------------
# Mixer common-mode loop
# ------------------------------------------------------------------------
# A single pole, T = 4 / (1 + jx): |1 + T| falls to 1 at high frequency,
# so the margin is 2 asin(1/2), 60 degrees.

set folder [file join $target mixer_cm_loop_single_pole]
set lines [list "frequency t t"]
for {set index 0} {$index <= 600} {incr index} {
    set frequency [expr {1e4 * pow(1e6, $index / 600.0)}]
    set x [expr {$frequency / 1e6}]
    set scale [expr {1.0 + $x * $x}]
    lappend lines [row [list $frequency [expr {4.0 / $scale}] [expr {-4.0 * $x / $scale}]]]
}
write_lines [file join $folder loop.dat] $lines

# ------------------------------------------------------------------------
# Logic simulation logs
# ------------------------------------------------------------------------
# Logs of the logic bench and the reset test for model/logic_sim.tcl. They
# are files, not case folders, because they are read by that script's own
# readers.

set pass_run  "run  zero                 pass  offsets   +0.00   +0.00 mV  cmp +0.00 mV  codes 10000 10000  residual  -0.00  -0.00 mV  done in 7 cycles"
set fail_run  "run  span_top             fail  offsets  +65.60  +65.60 mV  cmp +0.00 mV  codes 11111 11111  residual +126.00 +126.00 mV  done in 7 cycles residual_i residual_q"
set late_run  "run  sweep_03             fail  offsets  -52.05  +53.75 mV  cmp +0.00 mV  codes 11101 00010  residual  -0.05  -0.25 mV  done in 9 cycles late_done"
set fail_note "check  reset_in_search      fail  outputs not at their reset values during reset"

write_lines [file join $target logic_bench_counts.log] \
    [list $pass_run $fail_run $late_run $fail_note "runs = 3 of 3" "failures = 3"]
write_lines [file join $target logic_bench_clean.log] \
    [list $pass_run $pass_run "runs = 2 of 2" "failures = 0"]
write_lines [file join $target logic_bench_missing_summary.log] \
    [list $pass_run $fail_run "runs = 2 of 2"]
write_lines [file join $target logic_bench_garbled.log] \
    [list $pass_run "run  span_top             fa" "runs = 2 of 2" "failures = 0"]
write_lines [file join $target logic_bench_short.log] \
    [list $pass_run $pass_run "runs = 2 of 3" "failures = 0"]
write_lines [file join $target logic_bench_miscount.log] \
    [list $pass_run $fail_run "runs = 2 of 2" "failures = 0"]
write_lines [file join $target logic_bench_time_out.log] \
    [list $pass_run "time-out: not every case finished"]

set reset_lines {}
foreach moment {reset_asserted reset_released} {
    foreach {output state value} {code_i known 10000 code_q known 10000 search unknown x done known 0} {
        lappend reset_lines [format "check  %-14s %-7s %-8s %s" $moment $output $state $value]
    }
}
write_lines [file join $target logic_reset_counts.log] \
    [list {*}$reset_lines "checks = 8" "unknown_outputs = 2"]
write_lines [file join $target logic_reset_missing.log] \
    [list {*}$reset_lines "checks = 8"]
write_lines [file join $target logic_reset_garbled.log] \
    [list {*}[lrange $reset_lines 0 6] "check  reset_released done    kn" "checks = 8" "unknown_outputs = 2"]

# ------------------------------------------------------------------------
# Chain noise estimate
# ------------------------------------------------------------------------
# s is the source's 4kTR at 290 K. The tank gains are 2 and 1 at the
# lower and upper sideband, the LNA adds s and s/4, and a 30 mV tone from
# 10 mV at the rf pin gives CG = 3. With 22.5 s at the output, F = 2.35.
# The outputs carry 20 mV of offset and a 12 MHz harmonic that whole
# periods of 4 MHz reject.

proc chain_noise_run {folder options} {
    global pi
    set source [expr {4 * 1.380649e-23 * 290 * 50}]
    set root [expr {sqrt($source)}]
    set level [dict get $options level]
    lassign [dict get $options sidebands] low high

    write_lines [file join $folder tank_noise.dat] [list "frequency s_tank s_input" \
        [row [list $low [expr {2 * $root}] $root]] [row [list $high [expr {0.5 * $root}] [expr {0.5 * $root}]]]]
    if {[dict get $options baseband]} {
        write_lines [file join $folder bb_noise.dat] [list "frequency s_bb" [row [list 4e6 [expr {sqrt(22.5) * $root}]]]]
    }
    set lines [list "time bb_p bb_n"]
    for {set step 0} {$step <= 900} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set signal [expr {0.030 * sin(2 * $pi * 4e6 * $time + 0.3) + 0.002 * sin(2 * $pi * 12e6 * $time)}]
        lappend lines [row [list $time [expr {$level + 0.010 + $signal / 2}] [expr {$level - 0.010 - $signal / 2}]]]
    }
    write_lines [file join $folder gain.dat] $lines
    params $folder {f_lo 2.181e9 f_bb 4e6 tone 10e-3 t_tone_from 0.2e-6}
}

set chain_noise_defaults {level 0.75 sidebands {2.177e9 2.185e9} baseband 1}

set folder [file join $target chain_noise_estimate]
chain_noise_run $folder $chain_noise_defaults

set folder [file join $target chain_noise_missing]
chain_noise_run $folder [dict replace $chain_noise_defaults baseband 0]

# A row cut short in the tank file
set folder [file join $target chain_noise_garbled]
chain_noise_run $folder $chain_noise_defaults
set handle [open [file join $folder tank_noise.dat]]
set text [read $handle]
close $handle
write_lines [file join $folder tank_noise.dat] [list [string trimright [string range $text 0 end-20]]]

# The tank read 4 MHz from the LO on one side only
set folder [file join $target chain_noise_sidebands]
chain_noise_run $folder [dict replace $chain_noise_defaults sidebands {2.181e9 2.185e9}]

# Outputs 50 mV below the supply: a dead mixer.
set folder [file join $target chain_noise_dead]
chain_noise_run $folder [dict replace $chain_noise_defaults level 1.15]
