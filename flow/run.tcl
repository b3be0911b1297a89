#!/usr/bin/env tclsh
# Control logic through the stock ORFS flow

# The density and coverage rules of the KLayout deck judge a whole chip after
# its fill, so their markers are printed apart as density_violations.

set flow [file dirname [file normalize [info script]]]
set work [file normalize [expr {$argc ? [lindex $argv 0] : "build/flow"}]]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { puts stderr "run.tcl: $name is not set"; exit 1 }
}
file mkdir $work
cd $work
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow/config.mk NUM_CORES=$cores]

# The stock flow to 6_final, then its KLayout DRC, logged in the work folder
foreach target {finish drc} {
    if {[catch {exec {*}$make $target >& $work/make_$target.log} message]} {
        puts stderr "run.tcl: make $target failed ($message); see $work/make_$target.log"
        exit 1
    }
}
set results $work/results/ihp-sg13g2/galia_ctrl/base
set reports $work/reports/ihp-sg13g2/galia_ctrl/base

proc slurp {path} {
    if {![file exists $path]} { puts stderr "run.tcl: the flow wrote no $path"; exit 1 }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Violations: router DRC entries, antenna nets, KLayout DRC markers
set route [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
set found [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} \
    [slurp $work/logs/ihp-sg13g2/galia_ctrl/base/5_2_route.log]]
if {![llength $found]} { puts stderr "run.tcl: no antenna count in 5_2_route.log"; exit 1 }
set antenna [lindex $found end]
set drc [slurp $reports/6_drc.lyrdb]
set density {}
foreach {-> name about} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $drc] {
    if {[regexp {density|coverage ratio} $about]} { lappend density '$name' }
}
set klayout 0
set chip 0
foreach {-> category} [regexp -all -inline {<item>.*?<category>([^<]*)</category>} $drc] {
    if {$category in $density} { incr chip } else { incr klayout }
}
if {$klayout + $chip != [regexp -all {<value>} $drc]} {
    puts stderr "run.tcl: 6_drc.lyrdb has markers outside items"; exit 1
}

# Timing: one openroad session for each corner, with that corner's Liberty alone
set sta {
    read_liberty $::env(LIB)
    read_db $::env(RESULTS)/6_final.odb
    read_sdc $::env(RESULTS)/6_final.sdc
    read_spef $::env(RESULTS)/6_final.spef
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    foreach port [get_ports -filter "direction == output"] {
        if {![llength [find_timing_paths -to $port]]} { error "no timed path to [get_name $port]" }
    }
    puts "slack [sta::worst_slack_cmd max] [sta::worst_slack_cmd min]"
}
set script [open $work/sta.tcl w]
puts $script $sta
close $script
set setup Inf
set hold Inf
foreach corner {slow fast} {
    # the same Liberty files as the flow's CORNERS
    set corner_libs [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$corner_libs: (\\S+) *$" [exec {*}$make print-$corner_libs] -> lib]} {
        puts stderr "run.tcl: the flow names no single file in $corner_libs"; exit 1
    }
    set env(LIB) $lib
    set env(RESULTS) $results
    if {[catch {exec openroad -no_init -exit $work/sta.tcl 2>@1} log]
            || ![regexp -line {^slack (\S+) (\S+)$} $log -> max min]} {
        puts stderr "run.tcl: timing at $corner failed:\n$log"; exit 1
    }
    # openroad times in seconds
    set setup [expr {min($setup, $max * 1e9)}]
    set hold [expr {min($hold, $min * 1e9)}]
    puts "# $corner ([file tail $lib]): setup [format %.4f [expr {$max * 1e9}]] ns, hold [format %.4f [expr {$min * 1e9}]] ns"
}

puts "# violations: $route from the router, $antenna antenna nets, $klayout from KLayout's DRC"
puts "violations = [expr {$route + $antenna + $klayout}]"
puts "density_violations = $chip"
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
