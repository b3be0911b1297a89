#!/usr/bin/env tclsh
# Wiring capacitance of the extracted core

namespace eval wiring {}

# Read the capacitors of an extracted netlist into a dict of net pairs, the
# pair's two names in sorted order, values in fF
proc wiring::load {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set pairs [dict create]
    set count 0
    foreach line $lines {
        if {![regexp {^[Cc]\S*\s} $line]} {
            continue
        }
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]
                || ![regexp {^([0-9.eE+-]+)(f|a|p)?$} $value -> number prefix]
                || ![string is double -strict $number]} {
            error "$path: unreadable capacitor line '$line'"
        }
        set scale [dict get {"" 1e15 f 1.0 a 1e-3 p 1e3} $prefix]
        set key [lsort [list $a $b]]
        dict incr pairs $key 0
        dict set pairs $key [expr {[dict get $pairs $key] + $number * $scale}]
        incr count
    }
    if {$count == 0} {
        error "$path holds no capacitor"
    }
    return $pairs
}

# Total capacitance of a group of nets to everything outside the group
proc wiring::total {pairs nets} {
    set sum 0.0
    dict for {key value} $pairs {
        lassign $key a b
        if {($a in $nets) != ($b in $nets)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Coupling between two groups of nets
proc wiring::coupling {pairs first second} {
    set sum 0.0
    dict for {key value} $pairs {
        lassign $key a b
        if {($a in $first && $b in $second) || ($b in $first && $a in $second)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Rows of the budget table: what, figure, budget
proc wiring::rows {pairs} {
    set rows {}
    foreach {what nets budget} {
        "OUT, the TIA output" out 15
        "IN and GATE together" {IN GATE} 10
        "replica output" rout 15
        "REF" ref 15
        "OUTP" OUTP 10
        "OUTN" OUTN 10
    } {
        lappend rows $what [wiring::total $pairs $nets] $budget
    }
    lappend rows "coupling from IN and GATE to OUT" [wiring::coupling $pairs {IN GATE} out] 1
    lappend rows "coupling from RIN and RGATE to the replica output" [wiring::coupling $pairs {RIN RGATE} rout] 1
    return $rows
}

proc wiring::main {arguments} {
    if {[llength $arguments] != 1} {
        error "give the extracted netlist"
    }
    set path [lindex $arguments 0]
    puts "wiring: reading $path"
    foreach {what value budget} [wiring::rows [wiring::load $path]] {
        puts [format "%-52s %7.2f fF (budget %g fF)" $what $value $budget]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr "wiring: error: $message"
        exit 1
    }
}
