#!/usr/bin/env tclsh
# TIA operating points for the hand noise model

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools limits.tcl]
source [file join $root tools provenance.tcl]

set folder [file join $root build datasheet operating]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-folder"} {
    set folder [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "operating: use -folder FOLDER"
    exit 2
}
set names {threshold_ua rf_kohm gm_us gds_us cgg_ff id_ua}
file mkdir $folder

# Take the tree's commit before the runs; the datasheet's own outputs are no input
set state [provenance::state $root {doc/datasheet.md doc/datasheet_*.png doc/datasheet_plots.tsv}]

# Run the bench through signoff at every corner of the limits, every range.
# It reads device parameters by instance name (@n...[gm]), and signoff
# renumbers the devices of an extracted core, so it runs on the schematic.
# TURBO overrides RANGE, so its point holds RANGE high as its rows do. The
# points are independent one-thread runs, so as many run at once as the
# machine has cores (OPERATING_JOBS sets another number).
set points {}
foreach corner [dict get [limits::read [file join $root signoff galia.toml]] corners] {
    foreach {range fast turbo} {fast 1 "" slow 0 "" turbo 1 1} {
        lappend points [list $corner $range $fast $turbo]
    }
}
if {[info exists ::env(OPERATING_JOBS)]} {
    set jobs $::env(OPERATING_JOBS)
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "operating: the number of jobs '$jobs' is no positive integer"
    exit 2
}

# Start one run; the pipe carries its output and, when closed, its status
proc start {root folder point} {
    lassign $point corner range fast turbo
    set name [dict get $corner name]
    set at [list --at fast=$fast]
    if {$turbo ne ""} {
        lappend at --at turbo=$turbo
    }
    puts "operating: signoff sim tia_op at $name, $range"
    set here [pwd]
    cd $root
    set command [list signoff sim signoff/galia.toml tia_op --corner $name {*}$at \
        --schematic --samples 0 -j 1 --out [file join $folder $name-$range]]
    set channel [open |[concat $command [list 2>@1]] r]
    cd $here
    return $channel
}

# Wait for one run and return its status and output
proc finish {channel} {
    set output [read $channel]
    set status [catch {close $channel} message]
    if {$status} {
        append output "\n$message"
    }
    return [list $status [string trimright $output]]
}

set results [dict create]
for {set first 0} {$first < [llength $points]} {incr first $jobs} {
    set batch [lrange $points $first [expr {$first + $jobs - 1}]]
    set channels {}
    foreach point $batch {
        lappend channels [start $root $folder $point]
    }
    foreach point $batch channel $channels {
        dict set results $point [finish $channel]
    }
}

set lines [list "corner,range,temp,[join $names ,]"]
foreach point $points {
    lassign $point corner range fast turbo
    set name [dict get $corner name]
    set run [file join $folder $name-$range]
    lassign [dict get $results $point] status output
    if {$status} {
        puts stderr "operating: signoff sim at $name $range failed: $output"
        exit 1
    }

    # Require signoff's line of this point, then read the figures from
    # the run's log, where ngspice prints them to six digits
    set printed ""
    set printed_turbo ""
    regexp -line "^tia_op $name fast=(\\S+)(?: turbo=(\\S+))?: " $output -> printed printed_turbo
    set seen [expr {[string is double -strict $printed] && $printed == $fast}]
    if {$turbo eq ""} {
        set seen [expr {$seen && $printed_turbo eq ""}]
    } else {
        set seen [expr {$seen && [string is double -strict $printed_turbo] && $printed_turbo == $turbo}]
    }
    if {!$seen} {
        puts stderr "operating: signoff printed no figures of tia_op at $name $range:\n$output"
        exit 1
    }
    set logs [glob -nocomplain -directory [file join $run spec tia_op] -types f */run.log]
    if {[llength $logs] != 1} {
        puts stderr "operating: expected one run log under $run/spec/tia_op, found [llength $logs]"
        exit 1
    }
    set log [lindex $logs 0]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set row [list $name $range [dict get $corner temp]]
    foreach key $names {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            puts stderr "operating: $name $range printed no number for $key, see $log"
            exit 1
        }
        lappend row [dict get $figures $key]
    }
    lappend lines [join $row ,]
}

# Name the run by the commit it was made at
set channel [open [file join $folder figures.csv] w]
puts $channel [join $lines \n]
close $channel
set channel [open [file join $folder run_name] w]
puts $channel "doc/tools/operating.tcl at commit [provenance::describe $state]"
close $channel
puts "operating: [expr {[llength $lines] - 1}] operating points in [file join $folder figures.csv]"
