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
# TURBO overrides RANGE, so its point holds RANGE high as its rows do.
set lines [list "corner,range,temp,[join $names ,]"]
foreach corner [dict get [limits::read [file join $root signoff galia.toml]] corners] {
    foreach {range fast turbo} {fast 1 "" slow 0 "" turbo 1 1} {
        set name [dict get $corner name]
        set run [file join $folder $name-$range]
        set at [list --at fast=$fast]
        if {$turbo ne ""} {
            lappend at --at turbo=$turbo
        }
        puts "operating: signoff sim tia_op at $name, $range"
        set here [pwd]
        cd $root
        set status [catch {exec signoff sim signoff/galia.toml tia_op --corner $name {*}$at \
            --schematic --samples 0 -j 1 --out $run 2>@1} output]
        cd $here
        if {$status} {
            puts stderr "operating: signoff sim at $name $range failed: $output"
            exit 1
        }

        # Require signoff's line of this point, then read the figures from
        # the run's log, where ngspice prints them to six digits
        set printed ""
        set printed_turbo ""
        regexp -line "^tia_op $name fast=(\\S+)(?: turbo=(\\S+))?: " $output -> printed printed_turbo
        set point [expr {[string is double -strict $printed] && $printed == $fast}]
        if {$turbo eq ""} {
            set point [expr {$point && $printed_turbo eq ""}]
        } else {
            set point [expr {$point && [string is double -strict $printed_turbo] && $printed_turbo == $turbo}]
        }
        if {!$point} {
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
}

# Name the run by the commit it was made at
set channel [open [file join $folder figures.csv] w]
puts $channel [join $lines \n]
close $channel
set channel [open [file join $folder run_name] w]
puts $channel "doc/tools/operating.tcl at commit [provenance::describe $state]"
close $channel
puts "operating: [expr {[llength $lines] - 1}] operating points in [file join $folder figures.csv]"
