#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# logic_sim.tcl   Logic bench and reset test of calib_fsm
# ------------------------------------------------------------------------
# Usage: tclsh model/logic_sim.tcl
# The figures are printed only when both simulations compiled, ran and
# were read in full. Anything else ends the script with exit 1.

namespace eval logic_sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # calib_fsm carries no timescale and takes the model's, so the model
    # is compiled first.
    variable sources {model/fatrix_model.sv rtl/calib_fsm.sv}
    variable benches {
        calib_tb model/calib_tb.sv
        reset_tb model/reset_tb.sv
    }
}

# ------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------

# Lines of the bench: 'run NAME pass|fail ...', 'check NAME fail ...',
# then 'runs = N of M' and 'failures = N'.
proc logic_sim::read_bench {text} {
    set run_lines 0
    set failed_lines 0
    set summary {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^run\s+\S+\s+(pass|fail)(\s|$)} $line -> verdict]} {
            incr run_lines
            if {$verdict eq "fail"} {
                incr failed_lines
            }
        } elseif {[regexp {^check\s+\S+\s+fail(\s|$)} $line]} {
            incr failed_lines
        } elseif {[regexp {^runs = (\d+) of (\d+)$} $line -> runs expected]} {
            summary_once summary runs $runs "runs"
            dict set summary expected $expected
        } elseif {[regexp {^failures = (\d+)$} $line -> failures]} {
            summary_once summary failures $failures "failures"
        } elseif {[string match time-out* $line]} {
            error "logic bench timed out: $line"
        } else {
            error "unparsed line in the logic bench log: $line"
        }
    }

    foreach key {runs failures} {
        if {![dict exists $summary $key]} {
            error "logic bench log has no '$key' summary"
        }
    }
    set runs [dict get $summary runs]
    set expected [dict get $summary expected]
    if {$expected == 0 || $runs != $expected || $run_lines != $expected} {
        error "logic bench finished $runs runs and printed $run_lines of $expected"
    }
    if {[dict get $summary failures] != $failed_lines} {
        error "logic bench summary says [dict get $summary failures] failures, its lines show $failed_lines"
    }
    return $failed_lines
}

# Lines of the reset test: 'check MOMENT OUTPUT known|unknown VALUE', then
# 'checks = N' and 'unknown_outputs = N'.
proc logic_sim::read_reset {text} {
    set check_lines 0
    set unknown_lines 0
    set summary {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^check\s+\S+\s+(code_i|code_q|search|done)\s+(known|unknown)\s+[01xz]+$} $line -> output state]} {
            incr check_lines
            if {$state eq "unknown"} {
                incr unknown_lines
            }
        } elseif {[regexp {^checks = (\d+)$} $line -> checks]} {
            summary_once summary checks $checks "checks"
        } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> unknown]} {
            summary_once summary unknown $unknown "unknown_outputs"
        } else {
            error "unparsed line in the reset test log: $line"
        }
    }

    foreach {key label} {checks checks unknown unknown_outputs} {
        if {![dict exists $summary $key]} {
            error "reset test log has no '$label' summary"
        }
    }
    if {[dict get $summary checks] == 0 || [dict get $summary checks] != $check_lines} {
        error "reset test summary says [dict get $summary checks] checks, its lines show $check_lines"
    }
    if {[dict get $summary unknown] != $unknown_lines} {
        error "reset test summary says [dict get $summary unknown] unknown outputs, its lines show $unknown_lines"
    }
    return $unknown_lines
}

proc logic_sim::summary_once {name key value label} {
    upvar 1 $name summary
    if {[dict exists $summary $key]} {
        error "summary line '$label' printed twice"
    }
    dict set summary $key $value
}

# ------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------

# Any compiler message fails the build, because Icarus reports a construct
# that it ignores ('sorry') as a message with a zero exit status.
proc logic_sim::simulate {folder top bench} {
    variable root
    variable sources
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]

    file delete -force $image $log
    set paths [lmap source [list {*}$sources $bench] {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$paths 2>@1} message]} {
        error "compiling $top failed: $message"
    }
    if {[string trim $message] ne ""} {
        error "compiling $top gave messages: $message"
    }

    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "simulating $top failed: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

proc logic_sim::main {} {
    variable root
    variable benches
    global env

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic_sim]
    }
    file mkdir $folder

    set logs {}
    foreach {top bench} $benches {
        dict set logs $top [simulate $folder $top $bench]
    }
    set failures [read_bench [dict get $logs calib_tb]]
    set unknown [read_reset [dict get $logs reset_tb]]

    foreach top [dict keys $logs] {
        foreach line [split [dict get $logs $top] "\n"] {
            if {[regexp {^(run|check)\s} $line]} {
                puts $line
            }
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_sim::main} message]} {
        puts stderr "logic_sim: $message"
        exit 1
    }
}
