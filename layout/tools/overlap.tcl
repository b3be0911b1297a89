#!/usr/bin/env tclsh
# Gate overlap of the extracted core

namespace eval overlap {}

# Copy an extracted netlist with every MOS back on the kit's pre_layout=1. Magic
# extracts no gate overlap or contact-to-gate capacitance in this kit, and
# pre_layout=0 removes the model's share of it, so with 0 that capacitance
# would be counted nowhere. Returns the number of devices changed.
proc overlap::keep {source target} {
    if {![file exists $source]} {
        error "$source does not exist"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt } $text]} {
        error "$source holds no subcircuit"
    }
    set count [regsub -all -line {^(X\S*\s.*\msg13_(?:lv|hv)_[np]mos\M.*\s)pre_layout=0(\s|$)} $text {\1pre_layout=1\2} text]
    set devices [regexp -all -line {\msg13_(?:lv|hv)_[np]mos\M} $text]
    if {$count == 0 || $count != $devices} {
        error "$source: $count of $devices MOS devices carry pre_layout=0"
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $count
}

proc overlap::main {arguments} {
    if {[llength $arguments] != 2} {
        error "give the extracted netlist and the file to write"
    }
    lassign $arguments source target
    set count [overlap::keep $source $target]
    puts "overlap: $count devices of $source kept on pre_layout=1 in $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {overlap::main $argv} message]} {
        puts stderr "overlap: error: $message"
        exit 1
    }
}
