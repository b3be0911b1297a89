#!/usr/bin/env tclsh
# Bench runner for design work

set root [file dirname [file dirname [file normalize [info script]]]]

# Read options
set options [dict create -bench prbs -corner tt -temp 27 -vdd 1.2 -passives "" -folder "" -param {}]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "runbench: unknown option '$key'"
        exit 2
    }
    if {$key eq "-param"} {
        dict lappend options -param {*}[split $value ,]
    } else {
        dict set options $key $value
    }
}
set bench [dict get $options -bench]
set corner [dict get $options -corner]
set passives [dict get $options -passives]
if {$passives eq ""} {
    set passives [dict get {tt typ ss wcs ff bcs sf typ fs typ} $corner]
}
set deck [file join $root bench $bench.spice]
if {![file exists $deck]} {
    puts stderr "runbench: no bench $deck"
    exit 2
}
set folder [dict get $options -folder]
if {$folder eq ""} {
    set folder [file join $root build sim $bench-$corner-[dict get $options -temp]C-[dict get $options -vdd]V]
}
file mkdir $folder

# Write the start-up file that finds the kit and the project
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
foreach model {psp103 r3_cmc} {
    puts $channel "osdi $kit/libs.tech/ngspice/osdi/$model.osdi"
}
puts $channel "setcs sourcepath = ( \$sourcepath $root $kit/libs.ref/sg13g2_stdcell/spice )"
close $channel

# Write the deck: corner, parameters, leaf netlists, then the bench body
set models $kit/libs.tech/ngspice/models
set lines [list "* $bench at $corner, $passives passives, [dict get $options -temp] C, [dict get $options -vdd] V"]
lappend lines ".lib $models/cornerMOSlv.lib mos_$corner"
lappend lines ".lib $models/cornerRES.lib res_$passives"
lappend lines ".lib $models/cornerCAP.lib cap_$passives"
lappend lines ".temp [dict get $options -temp]" ".param vdd=[dict get $options -vdd]"
foreach assignment [dict get $options -param] {
    lappend lines ".param $assignment"
}
lappend lines ".include sg13g2_stdcell.spice"
foreach netlist [lsort [glob -directory [file join $root build xschem] *.spice]] {
    lappend lines ".include $netlist"
}
# the control logic as routed (make ctrl)
lappend lines ".include [file join $root build ctrl galia_ctrl.spice]"
set channel [open $deck]
set body [lrange [split [read $channel] \n] 1 end]
close $channel
set channel [open [file join $folder deck.spice] w]
puts $channel [join [concat $lines $body] \n]
close $channel

# Run ngspice in the folder
puts "runbench: $bench at $corner in $folder"
set here [pwd]
cd $folder
set status [catch {exec ngspice -b deck.spice > ngspice.log 2>@1} message]
cd $here
set log [file join $folder ngspice.log]
set channel [open $log]
set text [read $channel]
close $channel
if {$status || [regexp -line -nocase {^\s*(error|.*timestep too small|.*simulation\(s\) aborted)} $text match]} {
    puts stderr "runbench: ngspice failed, see $log"
    exit 1
}
foreach line [split $text \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
