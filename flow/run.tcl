#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run.tcl   Stock flow and two-corner timing of calib_fsm
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval flow {
    variable work    build/flow
    variable config  flow/config.mk
    variable sdc     flow/calib_fsm.sdc
    variable timing  flow/timing.tcl
    variable corners {slow fast}
    variable cores   2
    variable out     stdout
}

# ------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------

# Sections of a timing report
proc flow::sections {text} {
    set sections {}
    set name {}
    foreach line [split $text "\n"] {
        if {[regexp {^== (\S+)(?: (\S+))?\s*$} $line -> name argument]} {
            if {[dict exists $sections $name]} {
                error "section '$name' appears twice"
            }
            dict set sections $name {}
            if {$name eq "corner"} {
                dict set sections corner $argument
            }
            continue
        }
        if {[regexp {^(\[(WARNING|ERROR)|Warning:|Error:)} $line]} {
            error "the timing session reported '$line'"
        }
        if {$name ne {} && $name ne "corner"} {
            dict lappend sections $name $line
        }
    }
    return $sections
}

# Worst slack of a report_checks section. A violation that rounds to
# zero is kept negative, so its row fails.
proc flow::section_slack {section lines} {
    set worst {}
    foreach line $lines {
        if {[string match "*No paths found*" $line]} {
            error "$section: no paths found"
        }
        if {![string match "*slack*" $line]} {
            continue
        }
        if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "$section: unreadable slack line '[string trim $line]'"
        }
        if {($verdict eq "MET" && $value < 0) || ($verdict eq "VIOLATED" && $value > 0)} {
            error "$section: slack $value marked $verdict"
        }
        if {$verdict eq "VIOLATED" && $value == 0} {
            set value -0.001
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "$section: no slack line"
    }
    return $worst
}

# Setup and hold slack of one corner
proc flow::corner_slack {text corner} {
    set sections [sections $text]
    foreach name {corner checks setup hold end} {
        if {![dict exists $sections $name]} {
            error "$corner report: no '$name' section"
        }
    }
    if {[dict get $sections corner] ne $corner} {
        error "$corner report: written for corner '[dict get $sections corner]'"
    }
    foreach line [dict get $sections checks] {
        if {[string trim $line] ne {}} {
            error "$corner report: check_setup found '[string trim $line]'"
        }
    }
    return [dict create \
        setup [section_slack "$corner setup" [dict get $sections setup]] \
        hold  [section_slack "$corner hold" [dict get $sections hold]]]
}

# Worst slack over the corners
proc flow::worst_slack {reports} {
    if {[dict size $reports] == 0} {
        error "no timing report"
    }
    set worst {}
    dict for {corner text} $reports {
        dict for {check value} [corner_slack $text $corner] {
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# ------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------
# The router prints a count after each pass. The count that stands is the
# last one ahead of the last 'Complete detail routing', because antenna
# repair can run the router again.

proc flow::route_violations {text} {
    set count {}
    set complete 0
    foreach line [split $text "\n"] {
        if {[string match "*Number of violations*" $line]} {
            if {![regexp {DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> count]} {
                error "unreadable violation count '[string trim $line]'"
            }
            set complete 0
        } elseif {[string match "*DRT-0198*Complete detail routing*" $line]} {
            set complete 1
        }
    }
    if {$count eq {}} {
        error "the route log has no violation count"
    }
    if {!$complete} {
        error "detailed routing did not complete"
    }
    return $count
}

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

# Figures of the bench
proc flow::figures {route_log timing_files} {
    set reports {}
    dict for {corner path} $timing_files {
        dict set reports $corner [measure::read_text $path]
    }
    set worst [worst_slack $reports]
    return [dict create \
        route_violations [route_violations [measure::read_text $route_log]] \
        setup_slack_ns   [dict get $worst setup] \
        hold_slack_ns    [dict get $worst hold]]
}

# Cell count, area and utilisation
proc flow::summary {report_log} {
    set text [measure::read_text $report_log]
    if {![regexp -line {^\s*Total\s+(\d+)\s} $text -> total]
            || ![regexp -line {^\s*Fill cell\s+(\d+)\s} $text -> fill]
            || ![regexp -line {^Design area (\S+) um\^2 (\S+)% utilization} $text -> area utilisation]} {
        error "no cell count or design area in $report_log"
    }
    return "[expr {$total - $fill}] cells, $area um^2, $utilisation% utilisation"
}

# ------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------

# One make call of the stock flow
proc flow::orfs {log args} {
    variable work
    variable config
    variable cores
    global env
    set command [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config \
                     WORK_HOME=$work NUM_CORES=$cores {*}$args]
    if {[catch {exec {*}$command >& $log}]} {
        error "'[join $command]' failed, see $log"
    }
}

# Flow variable as make resolves it
proc flow::setting {name} {
    variable work
    set log $work/setting.log
    orfs $log print-$name
    set text [measure::read_text $log]
    if {![regexp -line "^$name: (.*)$" $text -> value]} {
        error "the flow did not print $name"
    }
    return [string trim $value]
}

proc flow::main {} {
    variable work
    variable sdc
    variable timing
    variable corners
    variable out
    global env

    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    file delete -force $work
    file mkdir $work

    # Stock flow
    orfs $work/flow.log
    set results [setting RESULTS_DIR]
    set logs    [setting LOG_DIR]

    # Timing, one corner a session
    set timing_files {}
    foreach corner $corners {
        set liberty [setting [string toupper $corner]_LIB_FILES]
        set report $work/timing_$corner.rpt
        set env(FLOW_CORNER)  $corner
        set env(FLOW_LIBERTY) $liberty
        set env(FLOW_RESULTS) $results
        set env(FLOW_SDC)     $sdc
        if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $timing >& $report}]} {
            error "timing at $corner failed, see $report"
        }
        dict set timing_files $corner $report
    }

    # Every figure is read before the first is printed
    set figures [figures $logs/5_2_route.log $timing_files]
    set summary [summary $logs/6_report.log]
    puts $out "calib_fsm: $summary"
    dict for {name value} $figures {
        puts $out "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}
