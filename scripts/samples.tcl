#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# samples.tcl   Figures of every mismatch sample of a bench
# ------------------------------------------------------------------------
# Usage: tclsh scripts/samples.tcl FOLDER FIGURE...
# FOLDER holds one run folder a sample, as signoff sim leaves them. Each
# sample's figures are printed in a row, with the final codes from the
# deck's log, then the mean, sigma (n - 1) and largest magnitude of each
# figure over the samples. A figure printed twice in a run is the I then
# the Q channel. A run without figures, or whose circuit failed, is listed
# and makes the script exit 1.

source [file join [file dirname [info script]] measure.tcl]

namespace eval samples {
    variable out stdout
}

proc samples::sample_number {folder} {
    if {![regexp {sample_(\d+)$} [file tail $folder] -> number]} {
        return -1
    }
    return $number
}

proc samples::codes {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        return {- -}
    }
    set text [measure::read_text $path]
    set codes {}
    foreach channel {i q} {
        if {[regexp -line "^code_$channel = (\\S+)\$" $text -> code]} {
            lappend codes [expr {int($code)}]
        } else {
            lappend codes -
        }
    }
    return $codes
}

proc samples::main {arguments} {
    variable out
    if {[llength $arguments] < 2} {
        error "usage: samples.tcl FOLDER FIGURE..."
    }
    set names [lassign $arguments top]
    set folders [glob -nocomplain -type d [file join $top *sample_*]]
    if {[llength $folders] == 0} {
        error "no sample folders in $top"
    }
    set folders [lsort -command {apply {{a b} {expr {[samples::sample_number $a] - [samples::sample_number $b]}}}} $folders]
    puts $out [format "%-28s %s  code_i code_q" sample [join [lmap name $names {format %20s $name}] " "]]

    # One row a sample
    set collected {}
    set broken {}
    foreach folder $folders {
        set sample [file tail $folder]
        set path [file join $folder post.log]
        if {![file readable $path]} {
            lappend broken "$sample: no figures ($path is missing)"
            continue
        }
        if {[regexp -line {^\w+ = failed$} [measure::read_text $path]]} {
            lappend broken "$sample: the circuit failed"
            continue
        }
        set figures [measure::read_figures $path]
        set cells {}
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "$sample prints no $name"
            }
            set values [dict get $figures $name]
            dict lappend collected $name $values
            lappend cells [join [lmap value $values {format %.3f $value}] " "]
        }
        puts $out [format "%-28s %s  %6s %6s" $sample [join [lmap cell $cells {format %20s $cell}] " "] {*}[codes $folder]]
    }

    # Statistics over the samples. Figures printed twice a run are also
    # taken channel by channel.
    puts $out ""
    foreach name $names {
        if {![dict exists $collected $name]} {
            continue
        }
        set runs [dict get $collected $name]
        set groups [list $name [concat {*}$runs]]
        if {[lsearch -not -exact [lmap values $runs {llength $values}] 2] < 0} {
            lappend groups "$name (I)" [lmap values $runs {lindex $values 0}]
            lappend groups "$name (Q)" [lmap values $runs {lindex $values 1}]
        }
        foreach {label values} $groups {
            if {[llength $values] < 2} {
                continue
            }
            lassign [measure::mean_sigma $values] mean sigma
            set largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
            puts $out [format "%-34s mean %9.3f  sigma %8.3f  largest magnitude %8.3f  (%d values)" \
                           $label $mean $sigma $largest [llength $values]]
        }
    }
    if {[llength $broken] > 0} {
        puts $out ""
        foreach line $broken {
            puts $out $line
        }
        error "[llength $broken] of [llength $folders] samples have no figures"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {samples::main $argv} message]} {
        puts stderr "samples.tcl: $message"
        exit 1
    }
}
