#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# model_bench.tcl   Block runs, model fit and model figures
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] fit.tcl]

namespace eval bench {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable cpu    {}
    variable figure_format "%s = %.6g"
    # Model runs: EMF peak of one tone
    variable gain_emfs      {6.325e-3 63.25e-3}
    variable two_tone_emfs  {3.170e-3 6.325e-3 12.62e-3}
    variable settle_steps   41868
}

proc bench::figure {name value} {
    variable figure_format
    puts [format $figure_format $name $value]
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------
# Every deck starts with signoff's header and netlist and the kit's
# standard cells, which the netlist of a command bench does not carry.
# The corner's parameters are repeated at the end, so they win over a
# bench's defaults, as in signoff's own decks.

proc bench::preamble {title} {
    set cells [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} {
        error "the kit's standard cells $cells are missing"
    }
    return [list $title ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" ".include $cells"]
}

proc bench::corner_params {} {
    return [lsearch -all -inline -regexp [split [measure::read_text [env SIGNOFF_HEADER]] "\n"] {^\.param\s}]
}

# A deck of the project's own benches: the kit's and the cells' includes
# give way to the netlist, and relative paths are made absolute.
proc bench::from_bench {source target} {
    set cells [regexp -all -inline -line {^\.subckt\s+(\S+)} [measure::read_text [env SIGNOFF_NETLIST]]]
    set cells [lmap {line name} $cells {string tolower $name}]
    set lines [split [measure::read_text $source] "\n"]
    set deck [preamble [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {[file tail [file dirname $path]] eq "ip" && [string tolower [file rootname [file tail $path]]] in $cells} {
                continue
            }
            set line ".include [file normalize [file join [file dirname $source] $path]]"
        } elseif {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        lappend deck $line
    }
    write_deck $target $deck
}

# A deck from a fragment in model/.
proc bench::from_fragment {title source target} {
    set deck [preamble $title]
    lappend deck ".include [file normalize $source]"
    write_deck $target $deck
}

proc bench::write_deck {target lines} {
    lappend lines {*}[corner_params] .end
    set handle [open $target w]
    puts $handle [join $lines "\n"]
    close $handle
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
# Each run has its own folder. A non-zero exit, an error line in the log
# or a missing data file fails the bench.

proc bench::timed {part folder log command} {
    set times [file join $folder cpu.txt]
    set status [catch {exec -ignorestderr /usr/bin/time -f "%U %S" -o $times {*}$command >& $log} message]
    record_cpu $part $times $message
    if {$status} {
        error "$part failed: $message (log $log)"
    }
}

proc bench::record_cpu {part times message} {
    variable cpu
    if {![file readable $times]} {
        error "$part: no CPU time was recorded ($message)"
    }
    lassign [regexp -all -inline {[0-9.]+} [lindex [split [string trim [measure::read_text $times]] "\n"] end]] user system
    dict set cpu $part [expr {$user + $system}]
}

# A run started in the background, so that the block and chain runs go
# side by side, each on one thread. Its CPU time and exit status are read
# when it is finished.
proc bench::start {part deck} {
    set folder [file dirname $deck]
    file delete [file join $folder cpu.txt]
    set here [pwd]
    cd $folder
    set status [catch {open |[list /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b [file tail $deck] >& run.log] w} channel]
    cd $here
    if {$status} {
        error "$part: ngspice could not be started ($channel)"
    }
    return $channel
}

proc bench::finish {part deck channel} {
    set folder [file dirname $deck]
    set log [file join $folder run.log]
    set status [catch {close $channel} message]
    record_cpu $part [file join $folder cpu.txt] $message
    if {$status} {
        error "$part failed: $message (log $log)"
    }
    foreach line [split [measure::read_text $log] "\n"] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|aborted|no such vector} $line]} {
            error "$part: ngspice reports '[string trim $line]' (log $log)"
        }
    }
}

proc bench::post {part bench folder} {
    variable root
    set output [file join $folder figures.txt]
    set status [catch {exec tclsh [file join $root scripts post.tcl] $bench $folder > $output 2>@1} message]
    if {$status} {
        error "$part: post.tcl $bench failed: $message"
    }
    set figures [measure::read_figures $output]
    return $figures
}

proc bench::first {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name among [dict keys $figures]"
    }
    return [lindex [dict get $figures $name] 0]
}

# ------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------

proc bench::compile_model {folder parameters} {
    variable root
    set flags [dict values [dict map {name value} $parameters {format "-Pmodel_tb.%s=%.12g" $name $value}]]
    set log [file join $folder iverilog.log]
    timed model_compile $folder $log [list iverilog -g2012 -o [file join $folder model_tb.vvp] {*}$flags \
                                          [file join $root model fatrix_model.sv] [file join $root model model_tb.sv]]
}

# One model run: EMF peak of each tone, tone bins above the LO, and the
# number of steps recorded after the settling.
proc bench::run_model {folder name emf bins steps} {
    variable settle_steps
    set output [file join $folder $name.dat]
    set arguments [list +emf=$emf +bins=[lindex $bins 0] +from=$settle_steps \
                       +to=[expr {$settle_steps + $steps}] +out=$output]
    if {[llength $bins] > 1} {
        lappend arguments +bins2=[lindex $bins 1]
    }
    timed model_$name $folder [file join $folder $name.log] [list vvp -n [file join $folder model_tb.vvp] {*}$arguments]
    return $output
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

proc bench::main {} {
    variable root
    variable cpu
    variable gain_emfs
    variable two_tone_emfs
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST

    # Decks
    set decks {}
    foreach bench {lna_mute dac_transfer} {
        file mkdir [file join $dir $bench]
        from_bench [file join $root benches $bench.spice] [file join $dir $bench run.sp]
        dict set decks $bench [file join $dir $bench run.sp]
    }
    foreach {part title source} {
        mixer_fit "Fatrix model fit, mixer two-tone level steps"          mixer_fit.spice
        lna_fit   "Fatrix model fit, LNA two-tone level steps"            lna_fit.spice
        chain     "Fatrix model check, receiver at -40 then -20 dBm"      chain_steps.spice
    } {
        file mkdir [file join $dir $part]
        from_fragment $title [file join $root model $source] [file join $dir $part run.sp]
        dict set decks $part [file join $dir $part run.sp]
    }

    # Runs, the longest first, all side by side
    set channels {}
    foreach part {lna_fit chain mixer_fit dac_transfer lna_mute} {
        dict set channels $part [start $part [dict get $decks $part]]
    }
    set failures {}
    dict for {part channel} $channels {
        if {[catch {finish $part [dict get $decks $part] $channel} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }

    # Mute and trim step from their own benches
    set mute_db [first [post lna_mute lna_mute [file join $dir lna_mute]] mute_db]
    set step_mv [first [post dac_transfer dac_transfer [file join $dir dac_transfer]] step_mv]
    figure mute_db $mute_db
    figure dac_step_mv $step_mv

    # Block fits
    # Both blocks' levels and pairs are printed before either fit, so a
    # fit that finds no pair still shows every level's figures.
    set mixer_levels [fit::mixer_levels [file join $dir mixer_fit]]
    set lna_levels [fit::lna_levels [file join $dir lna_fit]]
    level_figures mixer $mixer_levels
    level_figures lna $lna_levels
    set mixer [fit::mixer $mixer_levels]
    fit_figures mixer $mixer
    set lna [fit::cubic $lna_levels]
    fit_figures lna $lna

    # Transistor chain
    source [file join $root scripts post.tcl]
    set chain [fit::chain [file join $dir chain] [post::operating_currents [file join $dir chain]] $vdd]

    set parameters [fit::parameters $lna $mixer $chain $mute_db $step_mv]
    fit::write_params [file join $dir fit.params] $parameters
    figure offset_i_mv [expr {[dict get $parameters OFFSET_I_V] * 1e3}]
    figure offset_q_mv [expr {[dict get $parameters OFFSET_Q_V] * 1e3}]

    # Model runs
    set model [file join $dir model]
    file mkdir $model
    compile_model $model $parameters
    set step [expr {[dict get $parameters STEP_PS] * 1e-12}]
    set model_gains {}
    foreach emf $gain_emfs name {gain_40 gain_20} {
        set path [run_model $model $name $emf 4 [expr {2181 * 64 / 2}]]
        dict set model_gains $name [fit::model_gain $path $emf 4 $step]
    }
    set levels {}
    foreach emf $two_tone_emfs index {1 2 3} {
        set path [run_model $model two_tone_$index $emf {3 5} [expr {2181 * 64}]]
        lappend levels [fit::model_two_tone $path $emf $step]
    }
    set intercept [measure::intercept $levels]

    # Figures
    set errors {}
    foreach name {gain_40 gain_20} level {low high} {
        foreach model_db [dict get $model_gains $name] chain_db [dict get $chain gains $level] {
            lappend errors [expr {abs($model_db - $chain_db)}]
        }
    }
    figure iip3_dbm [dict get $intercept iip3_dbm]
    figure cg_error_db [tcl::mathfunc::max {*}$errors]
    foreach name {40 20} level {low high} {
        foreach value [dict get $model_gains gain_$name] {
            figure cg_model_${name}_db $value
        }
        foreach value [dict get $chain gains $level] {
            figure cg_chain_${name}_db $value
        }
    }
    foreach level [dict get $intercept levels] {
        figure model_pin_dbm [dict get $level pin_dbm]
        figure model_level_iip3_dbm [dict get $level iip3_dbm]
    }
    report_cpu
}

# The mixer's phase is left out: its output pole is known only after its
# fit, which divides the pole out.
proc bench::level_figures {block levels} {
    foreach row [fit::level_figures $levels] {
        if {$block eq "mixer"} {
            dict unset row phase_deg
        }
        dict for {name value} $row {
            figure ${block}_level_$name $value
        }
    }
    foreach pair [fit::pairs $levels] {
        foreach name {from_dbm to_dbm growth_db margin_db valid} {
            figure ${block}_pair_$name [dict get $pair $name]
        }
    }
}

proc bench::fit_figures {block result} {
    figure ${block}_gain_db [expr {20.0 * log10([dict get $result gain])}]
    figure ${block}_a3 [dict get $result a3]
    figure ${block}_iip3_dbm [measure::dbm [dict get $result iip3_v]]
    if {[dict exists $result pole_hz]} {
        figure ${block}_pole_mhz [expr {[dict get $result pole_hz] * 1e-6}]
    }
    figure ${block}_fit_from_dbm [dict get $result from_dbm]
    figure ${block}_fit_to_dbm [dict get $result to_dbm]
    figure ${block}_fit_level_dbm [dict get $result level_dbm]
}

proc bench::report_cpu {} {
    variable cpu
    set model 0.0
    set total 0.0
    dict for {part seconds} $cpu {
        set total [expr {$total + $seconds}]
        if {[string match model_* $part]} {
            set model [expr {$model + $seconds}]
        } else {
            figure cpu_${part}_s $seconds
        }
    }
    figure cpu_model_s $model
    figure cpu_total_s $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        bench::report_cpu
        puts stderr "model_bench.tcl: $message"
        exit 1
    }
}
