#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# post.tcl   Bench figures from a run folder
# ------------------------------------------------------------------------
# Usage: tclsh scripts/post.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled input ends the
# script with an error, so the run has no figure.

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {
    variable bias_names {i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q}
    variable out stdout
}

proc post::figure {name value} {
    variable out
    puts $out [format "%s = %.6g" $name $value]
}

proc post::table {folder name} {
    return [measure::read_table [file join $folder $name]]
}

# Scalars that a deck writes to params.dat, one column each.
proc post::params {folder} {
    set table [table $folder params.dat]
    set values {}
    dict for {name column} $table {
        dict set values $name [lindex $column 0]
    }
    return $values
}

proc post::param {values name} {
    if {![dict exists $values $name]} {
        error "params.dat has no '$name'"
    }
    return [dict get $values $name]
}

proc post::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# ------------------------------------------------------------------------
# Small-signal benches
# ------------------------------------------------------------------------

proc post::input_match {folder} {
    set table [table $folder zin.dat]
    figure s11_db [measure::s11_db [measure::column $table zin]]
}

proc post::lna_noise {folder} {
    set table [table $folder noise.dat]
    figure nf_db [measure::nf_db [measure::column $table inoise_spectrum]]
}

proc post::chain_noise {folder} {
    set table [table $folder noise.dat]
    figure nf_db [measure::nf_db [measure::column $table inoise_spectrum]]
}

proc post::lna_loop {folder} {
    set table [table $folder loop.dat]
    set result [measure::stability [measure::column $table frequency] [measure::column $table t]]
    figure phase_margin_deg [dict get $result margin_deg]
    figure t_peak [dict get $result peak_mag]
}

# ------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------

proc post::operating_currents {folder} {
    variable bias_names
    set table [table $folder op.dat]
    set targets {}
    foreach name $bias_names {
        dict set targets $name [lindex [measure::column $table $name] 0]
    }
    return $targets
}

proc post::startup {folder} {
    variable bias_names
    set targets [operating_currents $folder]
    foreach ramp {ramp_1us ramp_100us} {
        set table [table $folder $ramp.dat]
        set currents {}
        foreach name $bias_names {
            dict set currents $name [measure::column $table $name]
        }
        set seconds [measure::settle_time [measure::column $table time] [measure::column $table vdd] $currents $targets]
        figure settle_us [expr {$seconds * 1e6}]
    }
}

# ------------------------------------------------------------------------
# Whole receiver
# ------------------------------------------------------------------------
# Both transient benches write run.dat (time, the four baseband outputs,
# supply current, clock, reset, done, bias currents) and params.dat.

proc post::receiver {folder} {
    variable bias_names
    set run [table $folder run.dat]
    set values [params $folder]
    set times [measure::column $run time]
    set vdd [supply]
    set half [expr {$vdd / 2.0}]

    set release [lindex [measure::crossings $times [measure::column $run rst_n] $half rise] 0]
    if {$release eq {}} {
        error "reset is never released"
    }
    set done [measure::first_after [measure::crossings $times [measure::column $run done] $half rise] $release]
    if {$done eq {}} {
        error "done never rises"
    }
    set edges [measure::crossings $times [measure::column $run clk] $half rise]

    set period [expr {1.0 / [param $values f_lo]}]
    set start [expr {$done + [param $values t_quiet]}]
    lassign [measure::whole_periods $start [param $values t_trim_end] $period] from to

    set outputs {bb_ip bb_in bb_qp bb_qn}
    set levels {}
    foreach name $outputs {
        lappend levels [measure::mean $times [measure::column $run $name] $from $to]
    }
    measure::check_outputs $outputs $levels $vdd

    set running {}
    foreach name $bias_names {
        dict set running $name [measure::mean $times [measure::column $run $name] $from $to]
    }
    measure::check_currents $running [operating_currents $folder]

    return [dict create run $run values $values times $times release $release done $done edges $edges \
                from $from to $to levels $levels period $period vdd $vdd]
}

proc post::differential {run positive negative} {
    set result {}
    foreach p [measure::column $run $positive] n [measure::column $run $negative] {
        lappend result [expr {$p - $n}]
    }
    return $result
}

# Offset before trim, in reset at mid-scale, and after done; returns the
# offsets after trim.
proc post::offsets {state} {
    dict with state {}
    lassign [measure::whole_periods [param $values t_before_from] $release $period] before_from before_to
    set after_offsets {}
    foreach channel {i q} {
        set difference [differential $run bb_${channel}p bb_${channel}n]
        set before [measure::mean $times $difference $before_from $before_to]
        set after [measure::mean $times $difference $from $to]
        figure offset_before_${channel}_mv [expr {$before * 1e3}]
        figure offset_after_${channel}_mv [expr {$after * 1e3}]
        lappend after_offsets $after
    }
    return $after_offsets
}

proc post::calib {folder} {
    set state [receiver $folder]
    figure settle_cycles [measure::settle_cycles [dict get $state edges] [dict get $state release] [dict get $state done]]
    foreach offset [offsets $state] {
        figure residual_mv [expr {abs($offset) * 1e3}]
    }
}

proc post::receive {folder} {
    set state [receiver $folder]
    offsets $state
    dict with state {}
    figure settle_cycles [measure::settle_cycles $edges $release $done]

    set supply_current [measure::mean $times [measure::column $run i_supply] $from $to]
    figure pdc_mw [expr {$supply_current * $vdd * 1e3}]

    set frequency [param $values f_bb]
    set reference [expr {[param $values emf] / 2.0}]
    set tone_from [param $values t_tone_from]
    foreach channel {i q} {
        set difference [differential $run bb_${channel}p bb_${channel}n]
        set amplitude [measure::tone_amplitude $times $difference $frequency $tone_from 2]
        figure cg_db [expr {20.0 * log10($amplitude / $reference)}]
    }
}

# ------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------

proc post::main {arguments} {
    set benches {input_match lna_noise chain_noise lna_loop startup calib receive}
    if {[llength $arguments] < 1 || [lindex $arguments 0] ni $benches} {
        error "usage: post.tcl BENCH \[FOLDER\], BENCH one of: $benches"
    }
    set bench [lindex $arguments 0]
    if {[llength $arguments] > 1} {
        set folder [lindex $arguments 1]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder given and SIGNOFF_DIR is not set"
    }
    $bench $folder
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post.tcl: $message"
        exit 1
    }
}
