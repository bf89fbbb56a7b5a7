#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# post.tcl   Bench figures from a run folder
# ------------------------------------------------------------------------
# Usage: tclsh scripts/post.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled input ends the
# script with an error (exit 1), so the run cannot be judged. A run that
# was read in full but shows the circuit failing (measure.tcl's code
# {MEASURE CIRCUIT}) prints each of the bench's figures as 'name = failed',
# the form of an ngspice measure that found nothing, gives the reason on
# stderr and exits 0, so the row fails on that run.

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {
    variable bias_names {i_lna i_mix_i i_mix_q i_dac_i i_dac_q i_cmp_i i_cmp_q}
    variable out stdout
    # The figures that each bench's rows read
    variable figures {
        input_match {s11_db}
        lna_noise   {nf_db}
        lna_mute    {mute_db}
        mixer_iip3  {pin_dbm gain_db im3_dbc iip3_dbm}
        lna_iip3    {pin_dbm gain_db im3_dbc floor_dbc growth_db iip3_level_dbm iip3_dbm}
        chain_noise {nf_db}
        lna_loop    {phase_margin_deg}
        startup     {settle_us}
        calib       {residual_mv settle_cycles}
        calib_tone  {residual_mv settle_cycles}
        supply_ramp {settle_us release_after_supply_us settle_cycles residual_mv}
        receive     {cg_db pdc_mw settle_cycles}
        dac_transfer {step_mv min_step_lsb max_step_lsb}
        calib_drift {settle_cycles residual_cold_mv residual_hot_mv drift_mv}
    }
    variable err stderr
    # The offset before trim is wanted to 1/20 of the 4 mV step.
    variable settled_mv 0.2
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

proc post::lna_mute {folder} {
    set on [table $folder gain_on.dat]
    set off [table $folder gain_off.dat]
    figure mute_db [measure::attenuation_db [measure::column $on frequency] [measure::column $on gain] \
                        [measure::column $off frequency] [measure::column $off gain]]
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

# Mixer two-tone run: tones at 2.184 and 2.186 GHz, IF tones at 3 and
# 5 MHz, IM3 products at 1 and 7 MHz, over the 1 us after the first sample.
proc post::mixer_iip3 {folder} {
    set table [table $folder iip3.dat]
    set times [measure::column $table time]
    set from [lindex $times 0]
    set rf [measure::column $table vrf]
    set bb [measure::column $table vbb]
    set pin [measure::tone_amplitude $times $rf 2.184e9 $from 2184]
    set wanted [list [measure::tone_amplitude $times $bb 3e6 $from 3] [measure::tone_amplitude $times $bb 5e6 $from 5]]
    set products [list [measure::tone_amplitude $times $bb 1e6 $from 1] [measure::tone_amplitude $times $bb 7e6 $from 7]]
    set pin_dbm [measure::dbm $pin]
    figure pin_dbm $pin_dbm
    figure gain_db [expr {20.0 * log10([tcl::mathfunc::min {*}$wanted] / $pin)}]
    figure im3_dbc [expr {20.0 * log10([tcl::mathfunc::max {*}$products] / [tcl::mathfunc::min {*}$wanted])}]
    figure iip3_dbm [measure::iip3_dbm $pin_dbm $wanted $products]
}

# LNA two-tone run: one file a level, holding the source EMF and the tank
# voltage from the first sample on. Tones at 2.184 and 2.186 GHz, products
# at 2.182 and 2.188 GHz, all on the 2 MHz bins of the 0.5 us window. P_in
# is the available power of one tone, (EMF/2)^2/(2 x 50 ohm).
#
# The floor is the larger of two readings. The tank is read at 2.170 and
# 2.200 GHz, where only products of order 15 fall. Where the simulator's
# step follows the 2 MHz envelope, the DFT of clean tones on the run's own
# time points shows false products on the product bins, and those are
# read too.
proc post::lna_iip3 {folder} {
    set window 0.5e-6
    set files [lsort [glob -nocomplain -directory $folder level*.dat]]
    if {[llength $files] < 2} {
        error "lna_iip3 needs two level files or more, found [llength $files]"
    }

    set levels {}
    set shown {}
    foreach path $files {
        set table [table $folder [file tail $path]]
        set times [measure::column $table time]
        set from [lindex $times 0]
        set emf [measure::tone_amplitude $times [measure::column $table vemf] 2.184e9 $from 1092]

        # The window's ends do not fall on the time points, so the tank's
        # 1.19 V leaks about 1e-8 V into every bin. Its mean is taken off.
        set tank [measure::column $table vtank]
        set level [measure::mean $times $tank $from [expr {$from + $window}]]
        set tank [lmap value $tank {expr {$value - $level}}]
        set bins {}
        foreach frequency {2.184e9 2.186e9 2.182e9 2.188e9 2.170e9 2.200e9} {
            lappend bins [measure::tone_amplitude $times $tank $frequency $from [expr {round($frequency * $window)}]]
        }
        lassign $bins tone_low tone_high product_low product_high floor_low floor_high
        set tones [list $tone_low $tone_high]
        set products [list $product_low $product_high]

        set false [measure::false_products $times [list 2.184e9 $tone_low 2.186e9 $tone_high] {2.182e9 2.188e9} $from $window]
        set floor [tcl::mathfunc::max $floor_low $floor_high {*}$false]
        set pin_dbm [measure::dbm [expr {$emf / 2.0}]]
        set wanted [tcl::mathfunc::min {*}$tones]
        lappend levels [dict create pin_dbm $pin_dbm fundamentals $tones products $products floor $floor]
        lappend shown [list $pin_dbm [expr {20.0 * log10($wanted / ($emf / 2.0))}] \
                           [expr {20.0 * log10([tcl::mathfunc::max {*}$products] / $wanted)}] \
                           [expr {20.0 * log10($floor / $wanted)}]]
    }
    set result [measure::intercept $levels]

    foreach level [lsort -real -index 0 $shown] {
        lassign $level pin_dbm gain_db im3_dbc floor_dbc
        figure pin_dbm $pin_dbm
        figure gain_db $gain_db
        figure im3_dbc $im3_dbc
        figure floor_dbc $floor_dbc
    }
    foreach level [dict get $result levels] {
        if {[dict get $level growth_db] ne {}} {
            figure growth_db [dict get $level growth_db]
        }
        figure iip3_level_dbm [dict get $level iip3_dbm]
    }
    figure iip3_dbm [dict get $result iip3_dbm]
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
    set found {}
    foreach ramp {ramp_1us ramp_100us} {
        set table [table $folder $ramp.dat]
        set currents {}
        foreach name $bias_names {
            dict set currents $name [measure::column $table $name]
        }
        lappend found [measure::settle_time [measure::column $table time] [measure::column $table vdd] $currents $targets]
    }
    foreach seconds $found {
        figure settle_us [expr {$seconds * 1e6}]
    }
}

# ------------------------------------------------------------------------
# Trim DAC transfer
# ------------------------------------------------------------------------
# dac.dat holds one operating point a row: code, search (0 or 1) and the
# two outputs. tran.dat holds the run with the LO running, at code 0 and
# then code 31, with search low. The step, span and smallest step in mV
# are those of the running LO; the ratios come from the static sweep.

proc post::dac_transfer {folder} {
    variable settled_mv
    set table [table $folder dac.dat]
    set positive [measure::column $table bb_p]
    set negative [measure::column $table bb_n]
    set levels {}
    foreach column [list $positive $negative] {
        lappend levels [expr {[tcl::mathop::+ {*}$column] / [llength $column]}]
    }
    measure::check_outputs {bb_p bb_n} $levels [supply]

    # Static sweep
    set transfers {0 {} 1 {}}
    foreach code [measure::column $table code] search [measure::column $table search] p $positive n $negative {
        if {$search != 0 && $search != 1} {
            error "search is '$search', not 0 or 1"
        }
        dict lappend transfers [expr {int($search)}] [list $code [expr {$p - $n}]]
    }
    set static {}
    set lists {}
    foreach search {0 1} {
        set rows [dict get $transfers $search]
        set codes [lmap row $rows {lindex $row 0}]
        set differences [lmap row $rows {lindex $row 1}]
        dict set static $search [measure::dac_transfer $codes $differences]
        lappend lists $codes $differences
    }
    set shift [measure::search_shift {*}$lists]

    # Running LO
    set run [table $folder tran.dat]
    set values [params $folder]
    set times [measure::column $run time]
    set difference [differential $run bb_p bb_n]
    set period [expr {1.0 / [param $values f_lo]}]
    set tolerance [expr {$settled_mv * 1e-3}]
    set low [measure::settled_mean $times $difference [param $values t_low_from] [param $values t_low_to] $period $tolerance]
    set high [measure::settled_mean $times $difference [param $values t_high_from] [param $values t_high_to] $period $tolerance]
    set running [measure::running_transfer [dict get $static 0] $low $high]
    set scale [dict get $running scale]

    figure step_mv [expr {[dict get $running step] * 1e3}]
    figure span_mv [expr {[dict get $running span] * 1e3}]
    figure static_step_mv [expr {[dict get $static 0 step] * 1e3}]
    foreach search {0 1} {
        figure min_step_mv [expr {[dict get $static $search min_step] * $scale * 1e3}]
        figure min_step_lsb [dict get $static $search min_step_lsb]
        figure min_step_code [dict get $static $search min_code]
        figure max_step_lsb [dict get $static $search max_step_lsb]
    }
    figure half_step_mv [expr {$shift * $scale * 1e3}]
    figure half_step_lsb [expr {$shift / abs([dict get $static 0 step])}]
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
        measure::circuit_failed "done never rises"
    }
    set edges [measure::crossings $times [measure::column $run clk] $half rise]

    # The window after done holds whole LO periods, or whole periods of
    # f_window where a deck gives it (a tone on the RF input).
    set period [expr {1.0 / [param $values f_lo]}]
    set window_period $period
    if {[dict exists $values f_window]} {
        set window_period [expr {1.0 / [param $values f_window]}]
    }
    set start [expr {$done + [param $values t_quiet]}]
    lassign [measure::whole_periods $start [param $values t_trim_end] $window_period] from to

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

# Offset before trim, in reset at code 10000 with search low, and after
# done; returns the offsets after trim. The window before trim runs from
# t_before_from to reset release and must hold a settled output.
proc post::offsets {state} {
    variable settled_mv
    dict with state {}
    set before_from [param $values t_before_from]
    set after_offsets {}
    foreach channel {i q} {
        set difference [differential $run bb_${channel}p bb_${channel}n]
        set before [measure::settled_mean $times $difference $before_from $release $period [expr {$settled_mv * 1e-3}]]
        set after [measure::mean $times $difference $from $to]
        figure offset_before_${channel}_mv [expr {$before * 1e3}]
        figure offset_after_${channel}_mv [expr {$after * 1e3}]
        lappend after_offsets $after
    }
    return $after_offsets
}

# Residual offsets after done, I then Q, for the benches that have no
# quiet window before reset release.
proc post::residuals {state} {
    dict with state {}
    set result {}
    foreach channel {i q} {
        lappend result [measure::mean $times [differential $run bb_${channel}p bb_${channel}n] $from $to]
    }
    return $result
}

proc post::calib {folder} {
    set state [receiver $folder]
    figure settle_cycles [measure::settle_cycles [dict get $state edges] [dict get $state release] [dict get $state done]]
    foreach offset [offsets $state] {
        figure residual_mv [expr {abs($offset) * 1e3}]
    }
}

# Calibration with a tone on the RF input throughout: the residual is the
# mean over whole tone periods after done.
proc post::calib_tone {folder} {
    set state [receiver $folder]
    dict with state {}
    figure settle_cycles [measure::settle_cycles $edges $release $done]
    foreach offset [residuals $state] {
        figure residual_mv [expr {abs($offset) * 1e3}]
    }
}

# Power-up from a supply ramp: the bias settling of the whole receiver, the
# reset release after vdd reaches 1.14 V, and the trim that follows.
proc post::supply_ramp {folder} {
    variable bias_names
    set state [receiver $folder]
    dict with state {}
    set currents {}
    foreach name $bias_names {
        dict set currents $name [measure::column $run $name]
    }
    set supply_column [measure::column $run vdd]
    set seconds [measure::settle_time $times $supply_column $currents [operating_currents $folder]]
    figure settle_us [expr {$seconds * 1e6}]
    set powered [lindex [measure::crossings $times $supply_column 1.14 rise] 0]
    if {$powered eq {}} {
        error "vdd never reaches 1.14 V"
    }
    figure release_after_supply_us [expr {($release - $powered) * 1e6}]
    figure settle_cycles [measure::settle_cycles $edges $release $done]
    foreach offset [residuals $state] {
        figure residual_mv [expr {abs($offset) * 1e3}]
    }
}

# Trim at the run's corner, then the same die at temp_hot with the codes
# held: the residual there and its drift from the trimmed residual. The
# warm run is checked before anything is printed, so a dead die prints
# only failed figures.
proc post::calib_drift {folder} {
    variable bias_names
    variable settled_mv
    set state [receiver $folder]
    dict with state {}

    set warm [table $folder hot.dat]
    set warm_times [measure::column $warm time]
    set warm_from [param $values t_hot_from]
    set warm_to [param $values t_hot_to]
    set outputs {bb_ip bb_in bb_qp bb_qn}
    set levels {}
    foreach name $outputs {
        lappend levels [measure::mean $warm_times [measure::column $warm $name] $warm_from $warm_to]
    }
    measure::check_outputs $outputs $levels $vdd
    set running {}
    foreach name $bias_names {
        dict set running $name [measure::mean $warm_times [measure::column $warm $name] $warm_from $warm_to]
    }
    measure::check_currents $running [operating_currents $folder]
    set warm_offsets {}
    foreach channel {i q} {
        lappend warm_offsets [measure::settled_mean $warm_times [differential $warm bb_${channel}p bb_${channel}n] \
                                  $warm_from $warm_to $period [expr {$settled_mv * 1e-3}]]
    }

    figure settle_cycles [measure::settle_cycles $edges $release $done]
    set trimmed [offsets $state]
    figure temp_hot_c [param $values temp_hot]
    foreach offset $trimmed hot $warm_offsets {
        figure residual_cold_mv [expr {abs($offset) * 1e3}]
        figure residual_hot_mv [expr {abs($hot) * 1e3}]
        figure drift_mv [expr {($hot - $offset) * 1e3}]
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
    variable figures
    variable out
    variable err
    set benches [dict keys $figures]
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
    if {[catch {$bench $folder} message options]} {
        if {[dict get $options -errorcode] ne {MEASURE CIRCUIT}} {
            return -code error -errorcode [dict get $options -errorcode] $message
        }
        puts $err "post.tcl: the circuit failed: $message"
        foreach name [dict get $figures $bench] {
            puts $out "$name = failed"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post.tcl: $message"
        exit 1
    }
}
