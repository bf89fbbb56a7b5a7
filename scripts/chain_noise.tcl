#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# chain_noise.tcl   Chain noise estimate, noise and gain decks
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

namespace eval chain_noise {
    variable decks {benches/chain_noise.spice benches/chain_noise_gain.spice}
}

proc chain_noise::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The deck's title line is kept, the corner's header and the cells follow
# it, and relative includes are resolved from the deck's own folder.
proc chain_noise::assemble {source header netlist} {
    if {![file readable $source]} {
        error "deck $source is missing"
    }
    set lines [split [measure::read_text $source] "\n"]
    set folder [file dirname [file normalize $source]]
    set text [lindex $lines 0]\n
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file normalize [file join $folder $path]]\""
        }
        append text $line\n
    }
    return $text
}

# The decks write their data files into the run folder, so ngspice runs
# there. It can end with status 0 after an error in .control, so the log
# is read as well.
proc chain_noise::simulate {source folder header netlist} {
    set name [file rootname [file tail $source]]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts -nonewline $handle [assemble $source $header $netlist]
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log}]
    cd $here
    set errors [regexp -all -inline -line -nocase {^.*(?:\merror\M|timestep too small|aborted).*$} [measure::read_text $log]]
    if {$failed || [llength $errors]} {
        error "ngspice failed on $name ([join [lrange $errors 0 2] {; }]), see $log"
    }
}

proc chain_noise::main {} {
    variable decks
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    foreach deck $decks {
        simulate $deck $folder $header $netlist
    }
    post::main [list chain_noise $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain_noise::main} message]} {
        puts stderr "chain_noise.tcl: $message"
        exit 1
    }
}
