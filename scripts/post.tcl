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
        mixer_iip3  {pin_dbm gain_db im3_dbc floor_margin_db iip3_dbm}
        lna_iip3    {pin_dbm gain_db im3_dbc floor_dbc growth_db iip3_level_dbm iip3_dbm}
        chain_iip3  {pin_dbm gain_db im3_dbc floor_margin_db iip3_dbm}
        iip3_sweep  {iip3_dbm}
        mixer_diagnosis {pin_dbm out_im3_dbc pair_im3_dbc out_iip3_dbm pair_iip3_dbm signal_peak_ua switch_mean_ua switch_min_ua sw_envelope_mv}
        mixer_bias  {pair_margin_v switch_ua}
        chain_gain  {cg_db pdc_mw}
        chain_noise {nf_db}
        lna_loop    {phase_margin_deg}
        mixer_cm_loop {phase_margin_deg}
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

proc post::params {folder} {
    return [measure::read_params [file join $folder params.dat]]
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

# Chain noise estimate from three runs: tank_noise.dat (the tank at both
# sidebands, LO frozen), bb_noise.dat (the I outputs at f_bb, LO frozen)
# and gain.dat (one mixer with the LO running and a tone of amplitude tone
# at its rf pin). The conversion gain is read over one period of f_bb.
# lna_gain_db is the tank over half the EMF at the upper sideband, where
# the chain's test tone lies.
proc post::chain_noise {folder} {
    set values [params $folder]
    set f_lo [measure::param $values f_lo]
    set f_bb [measure::param $values f_bb]

    set tank [table $folder tank_noise.dat]
    set wanted [list [expr {$f_lo - $f_bb}] [expr {$f_lo + $f_bb}]]
    set found [measure::column $tank frequency]
    if {[llength $found] != 2 || [lsort -real $found] ne $found
        || abs([lindex $found 0] - [lindex $wanted 0]) > 1.0 || abs([lindex $found 1] - [lindex $wanted 1]) > 1.0} {
        error "tank_noise.dat holds $found Hz, not the sidebands $wanted Hz"
    }
    set baseband [table $folder bb_noise.dat]
    set found [measure::column $baseband frequency]
    if {[llength $found] != 1 || abs([lindex $found 0] - $f_bb) > 1.0} {
        error "bb_noise.dat holds $found Hz, not $f_bb Hz"
    }

    set run [table $folder gain.dat]
    set times [measure::column $run time]
    set from [measure::param $values t_tone_from]
    set to [expr {$from + 1.0 / $f_bb}]
    set outputs {bb_p bb_n}
    set levels [lmap name $outputs {measure::mean $times [measure::column $run $name] $from $to}]
    measure::check_outputs $outputs $levels [supply]
    set amplitude [measure::tone_amplitude $times [differential $run bb_p bb_n] $f_bb $from 1]
    set cg [expr {$amplitude / [measure::param $values tone]}]

    set tank_densities [measure::column $tank s_tank]
    set input_densities [measure::column $tank s_input]
    set bb_density [lindex [measure::column $baseband s_bb] 0]
    set result [measure::chain_noise_figure $cg $tank_densities $input_densities $bb_density]
    figure nf_db [dict get $result nf_db]
    figure lna_part_db [dict get $result lna_part_db]
    figure mixer_part_db [dict get $result mixer_part_db]
    figure cg_db [expr {20.0 * log10($cg)}]
    figure lna_gain_db [expr {20.0 * log10(2.0 * [lindex $tank_densities 1] / [lindex $input_densities 1])}]
    figure mixer_noise_nv [expr {$bb_density * 1e9}]
}

# The mixer's common-mode loop writes its return ratio as the LNA's does.
proc post::mixer_cm_loop {folder} {
    lna_loop $folder
}

proc post::lna_loop {folder} {
    set table [table $folder loop.dat]
    set result [measure::stability [measure::column $table frequency] [measure::column $table t]]
    figure phase_margin_deg [dict get $result margin_deg]
    figure t_peak [dict get $result peak_mag]
}

# ------------------------------------------------------------------------
# Two-tone runs
# ------------------------------------------------------------------------
# A two-tone deck writes params.dat (f_lo, f_one, f_two, t_window) and a
# data file whose last t_window holds whole spacing periods. The window is
# taken back from the last sample.

proc post::two_tone_window {folder file} {
    set values [params $folder]
    set table [table $folder $file]
    set times [measure::column $table time]
    set span [measure::param $values t_window]
    set from [expr {[lindex $times end] - $span}]
    if {$from < [lindex $times 0]} {
        error "$file holds less than the $span s window"
    }
    return [dict create values $values table $table times $times from $from span $span]
}

proc post::spectrum {window input output {f_lo {}}} {
    dict with window {}
    if {$f_lo eq {}} {
        set f_lo [measure::param $values f_lo]
    }
    return [measure::two_tone $times $input $output $f_lo [measure::param $values f_one] [measure::param $values f_two] $from $span]
}

# Figures of one two-tone spectrum; pin_dbm is given in dBm.
proc post::two_tone_figures {pin_dbm amplitude_in spectrum} {
    set wanted [dict get $spectrum wanted]
    set products [dict get $spectrum products]
    set floor [dict get $spectrum floor]
    set smallest [tcl::mathfunc::min {*}$wanted]
    set product [tcl::mathfunc::max {*}$products]
    if {$smallest <= 0.0 || $product <= 0.0} {
        measure::circuit_failed "no output at the IF tones or products"
    }
    set margin [expr {$floor > 0.0 ? 20.0 * log10($product / $floor) : 300.0}]
    return [dict create pin_dbm $pin_dbm gain_db [expr {20.0 * log10($smallest / $amplitude_in)}] \
                im3_dbc [expr {20.0 * log10($product / $smallest)}] floor_margin_db $margin \
                iip3_dbm [measure::iip3_dbm $pin_dbm $wanted $products] product $product floor $floor]
}

proc post::print_two_tone {result} {
    foreach name {pin_dbm gain_db im3_dbc floor_margin_db iip3_dbm} {
        figure $name [dict get $result $name]
    }
}

# Mixer alone: the input level is the power of one tone on 50 ohm at the
# rf pin, and the gain is taken from that voltage.
proc post::mixer_two_tone {folder} {
    set window [two_tone_window $folder iip3.dat]
    set table [dict get $window table]
    set spectrum [spectrum $window [measure::column $table vrf] [measure::column $table vbb]]
    set amplitude [dict get $spectrum input]
    return [list [two_tone_figures [measure::dbm $amplitude] $amplitude $spectrum]]
}

# Whole chain: the input level is the available power of one tone from the
# 50 ohm source, and the gain is taken over half the EMF. I, then Q.
proc post::chain_two_tone {folder} {
    set window [two_tone_window $folder iip3.dat]
    set table [dict get $window table]
    set emf [measure::column $table emf]
    set results {}
    foreach channel {i q} {
        set spectrum [spectrum $window $emf [measure::column $table vbb_$channel]]
        set half [expr {[dict get $spectrum input] / 2.0}]
        lappend results [two_tone_figures [measure::dbm $half] $half $spectrum]
    }
    return $results
}

proc post::mixer_iip3 {folder} {
    foreach result [mixer_two_tone $folder] {
        print_two_tone $result
    }
}

proc post::chain_iip3 {folder} {
    foreach result [chain_two_tone $folder] {
        print_two_tone $result
    }
}

# A level sweep: FOLDER holds one run folder a corner and level, named
# CORNER_tone_LEVEL as signoff names them. Each channel of each corner gets
# the IIP3 of measure::pair_intercept, and the corner's figure is its worst
# channel. A corner without a valid pair of levels fails the sweep, after
# the corners that have one are printed.
proc post::iip3_sweep {folder} {
    variable err
    variable out
    set runs {}
    foreach run [lsort [glob -nocomplain -type d [file join $folder *]]] {
        if {![regexp {^(.+)_tone_[^/]+$} [file tail $run] -> corner]} {
            continue
        }
        if {[file exists [file join $run iip3.dat]] && [file exists [file join $run params.dat]]} {
            set header [gets [set handle [open [file join $run iip3.dat]]]][close $handle]
            set results [expr {[string match *emf* $header] ? [chain_two_tone $run] : [mixer_two_tone $run]}]
        } else {
            error "run folder $run has no iip3.dat and params.dat"
        }
        dict lappend runs $corner $results
    }
    if {[dict size $runs] == 0} {
        error "no two-tone runs in $folder"
    }
    set failed {}
    dict for {corner levels} $runs {
        set worst {}
        set channels [llength [lindex $levels 0]]
        for {set channel 0} {$channel < $channels} {incr channel} {
            set series [lmap level $levels {lindex $level $channel}]
            foreach result [lsort -real -index 1 [lmap result $series {list $result [dict get $result pin_dbm]}]] {
                set result [lindex $result 0]
                puts $err [format "%s channel %d: P_in %.2f dBm, gain %.2f dB, IM3 %.1f dBc, %.1f dB above the floor, IIP3 %.2f dBm" \
                               $corner $channel [dict get $result pin_dbm] [dict get $result gain_db] \
                               [dict get $result im3_dbc] [dict get $result floor_margin_db] [dict get $result iip3_dbm]]
            }
            if {[catch {measure::pair_intercept $series} found options]} {
                if {[dict get $options -errorcode] ne {MEASURE CIRCUIT}} {
                    return -code error $found
                }
                lappend failed "$corner channel $channel: $found"
                set worst failed
                break
            }
            if {$worst eq {} || [dict get $found iip3_dbm] < $worst} {
                set worst [dict get $found iip3_dbm]
            }
        }
        if {$worst ne "failed"} {
            figure $corner.iip3_dbm $worst
        }
    }
    if {[llength $failed]} {
        measure::circuit_failed [join $failed "\n"]
    }
}

# ------------------------------------------------------------------------
# Mixer diagnosis
# ------------------------------------------------------------------------
# IM3 of the gm pair's differential drain current at RF against IM3 at the
# output, the peak signal current and the switch current of each side, and
# the envelope at the tone spacing on the switch sources.

proc post::mixer_diagnosis {folder} {
    set window [two_tone_window $folder diagnosis.dat]
    set table [dict get $window table]
    set times [dict get $window times]
    set from [dict get $window from]
    set span [dict get $window span]
    set values [dict get $window values]
    set vrf [measure::column $table vrf]

    set output [spectrum $window $vrf [measure::column $table vbb]]
    set amplitude [dict get $output input]
    set pin_dbm [measure::dbm $amplitude]
    set out [two_tone_figures $pin_dbm $amplitude $output]
    set pair_spectrum [spectrum $window $vrf [measure::column $table pair] 0.0]
    set pair [two_tone_figures $pin_dbm $amplitude $pair_spectrum]
    figure pin_dbm $pin_dbm
    figure out_im3_dbc [dict get $out im3_dbc]
    figure pair_im3_dbc [dict get $pair im3_dbc]
    figure out_iip3_dbm [dict get $out iip3_dbm]
    figure pair_iip3_dbm [dict get $pair iip3_dbm]

    # Each side carries half the differential current, and the two tones
    # add in phase once a spacing period, so the peak signal current of a
    # side equals one tone's differential amplitude.
    figure signal_peak_ua [expr {[tcl::mathfunc::max {*}[dict get $pair_spectrum wanted]] * 1e6}]

    set means {}
    set minima {}
    foreach side {switch_p switch_n} {
        set current [measure::column $table $side]
        lappend means [measure::mean $times $current $from [expr {$from + $span}]]
        lappend minima [tcl::mathfunc::min {*}[lindex [measure::window $times $current $from [expr {$from + $span}]] 1]]
    }
    figure switch_mean_ua [expr {[tcl::mathfunc::min {*}$means] * 1e6}]
    figure switch_min_ua [expr {[tcl::mathfunc::min {*}$minima] * 1e6}]

    set spacing [expr {abs([measure::param $values f_two] - [measure::param $values f_one])}]
    set envelopes {}
    foreach node {v_sw_p v_sw_n} {
        lappend envelopes [measure::bin_amplitude $times [measure::column $table $node] $spacing $from $span]
    }
    figure sw_envelope_mv [expr {[tcl::mathfunc::max {*}$envelopes] * 1e3}]
    foreach node {v_gate_p v_gate_n v_vbg v_vbp vcm} {
        figure envelope_${node}_mv [expr {[measure::bin_amplitude $times [measure::column $table $node] $spacing $from $span] * 1e3}]
    }
    figure floor_v [dict get $out floor]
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
    set period [expr {1.0 / [measure::param $values f_lo]}]
    set tolerance [expr {$settled_mv * 1e-3}]
    set low [measure::settled_mean $times $difference [measure::param $values t_low_from] [measure::param $values t_low_to] $period $tolerance]
    set high [measure::settled_mean $times $difference [measure::param $values t_high_from] [measure::param $values t_high_to] $period $tolerance]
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
    set period [expr {1.0 / [measure::param $values f_lo]}]
    set window_period $period
    if {[dict exists $values f_window]} {
        set window_period [expr {1.0 / [measure::param $values f_window]}]
    }
    set start [expr {$done + [measure::param $values t_quiet]}]
    lassign [measure::whole_periods $start [measure::param $values t_trim_end] $window_period] from to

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
    set before_from [measure::param $values t_before_from]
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
    set warm_from [measure::param $values t_hot_from]
    set warm_to [measure::param $values t_hot_to]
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
    figure temp_hot_c [measure::param $values temp_hot]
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

    set frequency [measure::param $values f_bb]
    set reference [expr {[measure::param $values emf] / 2.0}]
    set tone_from [measure::param $values t_tone_from]
    # One period of the baseband tone (receive.spice ends just after it)
    foreach channel {i q} {
        set difference [differential $run bb_${channel}p bb_${channel}n]
        set amplitude [measure::tone_amplitude $times $difference $frequency $tone_from 1]
        figure cg_db [expr {20.0 * log10($amplitude / $reference)}]
    }
}

# ------------------------------------------------------------------------
# Chain gain and mixer operating point
# ------------------------------------------------------------------------

# Receiver at a fixed code with a tone: run.dat holds the four outputs,
# the supply current and the bias currents, params.dat the tone window.
# The dead-circuit guards of the receiver benches apply to the tone window.
proc post::chain_gain {folder} {
    variable bias_names
    set run [table $folder run.dat]
    set values [params $folder]
    set times [measure::column $run time]
    set vdd [supply]
    set frequency [measure::param $values f_bb]
    set from [measure::param $values t_tone_from]
    set to [expr {$from + 2.0 / $frequency}]

    set outputs {bb_ip bb_in bb_qp bb_qn}
    set levels [lmap name $outputs {measure::mean $times [measure::column $run $name] $from $to}]
    measure::check_outputs $outputs $levels $vdd
    set running {}
    foreach name $bias_names {
        dict set running $name [measure::mean $times [measure::column $run $name] $from $to]
    }
    measure::check_currents $running [operating_currents $folder]

    set reference [expr {[measure::param $values emf] / 2.0}]
    foreach channel {i q} {
        set difference [differential $run bb_${channel}p bb_${channel}n]
        set amplitude [measure::tone_amplitude $times $difference $frequency $from 2]
        figure cg_db [expr {20.0 * log10($amplitude / $reference)}]
    }
    set supply_current [measure::mean $times [measure::column $run i_supply] $from $to]
    figure pdc_mw [expr {$supply_current * $vdd * 1e3}]
}

# Both mixers at the .op with the LO held: the smallest vds - vdsat of the
# four gm devices and the smallest DC current of the four switch pairs.
proc post::mixer_bias {folder} {
    set table [table $folder bias.dat]
    set margins {}
    set currents {}
    foreach mixer {i q} {
        foreach device {gp gn} {
            if {[lindex [measure::column $table ${mixer}_${device}_ids] 0] < 1e-6} {
                measure::circuit_failed "gm device $device of mixer $mixer carries no current"
            }
            lappend margins [expr {[lindex [measure::column $table ${mixer}_${device}_vds] 0]
                                   - [lindex [measure::column $table ${mixer}_${device}_vdss] 0]}]
        }
        foreach {first second} {s1 s2 s3 s4} {
            lappend currents [expr {[lindex [measure::column $table ${mixer}_${first}_ids] 0]
                                    + [lindex [measure::column $table ${mixer}_${second}_ids] 0]}]
        }
    }
    figure pair_margin_v [tcl::mathfunc::min {*}$margins]
    figure switch_ua [expr {[tcl::mathfunc::min {*}$currents] * 1e6}]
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
