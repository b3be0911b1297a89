#!/usr/bin/env tclsh
# Control logic bench around the receiver model

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here prbs7.tcl]
source [file join $here bitcheck.tcl]

namespace eval ctrl_bench {
    variable settle 300.0
    variable ui {1 2.0 0 10.0}
    variable swing {1 20e-6 0 4e-6}
}

# Control steps: time (ns), PD, RANGE. Each PD and RANGE transition comes
# once with the receiver on and once in power-down, in both ranges.
proc ctrl_bench::steps {} {
    return {
        0    1 1
        300  0 1
        1000 0 0
        2300 1 0
        2700 1 1
        3000 0 1
        3700 0 0
        5000 0 1
        5700 1 1
        6000 1 0
        6300 0 0
        7600 0 0
    }
}

# Data segments: the transmitter restarts PRBS7 at each step, at the rate of
# the range that the step selects. Returns {start stop range} triples.
proc ctrl_bench::segments {} {
    set segments {}
    set previous ""
    foreach {time pd range} [ctrl_bench::steps] {
        if {$previous ne ""} {
            lassign $previous start last_range
            lappend segments [list $start $time $last_range]
        }
        set previous [list $time $range]
    }
    return $segments
}

# The checks: {kind start stop range segment_start}. A power-down check
# starts 10 ns after PD rises or RANGE moves under it; a data check starts
# the settling time after PD falls or RANGE moves.
proc ctrl_bench::checks {} {
    variable settle
    set checks {}
    set steps [ctrl_bench::steps]
    set count [expr {[llength $steps] / 3}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $steps [expr {3 * $index}] [expr {3 * $index + 2}]] time pd range
        set stop [lindex $steps [expr {3 * ($index + 1)}]]
        if {$pd} {
            lappend checks [list low [expr {$time + 10.0}] $stop $range $time]
        } else {
            lappend checks [list bits [expr {$time + $settle}] $stop $range $time]
        }
    }
    return $checks
}

# Write the PD and RANGE sources and the photocurrent, with edges of 0.1 UI
proc ctrl_bench::stimulus {path vdd} {
    variable ui
    variable swing
    set edge 0.5
    set pd_points [list 0 [expr {[lindex [ctrl_bench::steps] 1] * $vdd}]]
    set range_points [list 0 [expr {[lindex [ctrl_bench::steps] 2] * $vdd}]]
    foreach {time pd range} [lrange [ctrl_bench::steps] 3 end] {
        lappend pd_points [format %gn $time] [lindex $pd_points end] [format %gn [expr {$time + $edge}]] [expr {$pd * $vdd}]
        lappend range_points [format %gn $time] [lindex $range_points end] [format %gn [expr {$time + $edge}]] [expr {$range * $vdd}]
    }

    set current {0 0}
    set level 0
    foreach segment [ctrl_bench::segments] {
        lassign $segment start stop range
        set step [dict get $ui $range]
        set high [dict get $swing $range]
        set rise [expr {0.1 * $step}]
        set count [expr {int(($stop - $start) / $step)}]
        set index 0
        foreach bit [prbs7::bits $count] {
            set time [expr {$start + $index * $step}]
            set value [expr {$bit * $high}]
            if {$value != $level} {
                lappend current [format %.4fn $time] $level [format %.4fn [expr {$time + $rise}]] $value
                set level $value
            }
            incr index
        }
    }
    set stop [lindex [ctrl_bench::steps] end-2]
    lappend current [format %gn $stop] $level

    set channel [open $path w]
    puts $channel "* Control bench stimulus, written by tools/ctrl_bench.tcl"
    puts $channel ".tran 0.05n [format %g $stop]n"
    foreach {name nodes points} [list vpd {pd 0} $pd_points vrange {range 0} $range_points isignal {0 in} $current] {
        prbs7::pwl $channel $name $nodes $points
    }
    close $channel
}

# Best delay of a received record against a segment's bits: sample each bit
# at its centre plus the delay, for delays up to 5 UI, and keep the fewest
# errors. Returns {errors bits delay_ns}.
proc ctrl_bench::align {times dout vdd start stop range segment_start} {
    variable ui
    set step [dict get $ui $range]
    set sent [prbs7::bits [expr {int(($stop - $segment_start) / $step) + 1}]]
    set first [expr {int(ceil(($start - $segment_start) / $step))}]
    set last [expr {int(floor(($stop - $segment_start) / $step)) - 6}]
    if {$last <= $first} {
        error "check from $start to $stop ns holds no whole bit"
    }
    set best ""
    for {set tenth 0} {$tenth <= 50} {incr tenth} {
        set delay [expr {$tenth * $step / 10.0}]
        set errors 0
        for {set index $first} {$index <= $last} {incr index} {
            set t [expr {($segment_start + ($index + 0.5) * $step + $delay) * 1e-9}]
            set bit [expr {[bitcheck::at $times $dout $t] > $vdd / 2.0 ? 1 : 0}]
            if {$bit != [lindex $sent $index]} {
                incr errors
            }
        }
        if {$best eq "" || $errors < [lindex $best 0]} {
            set best [list $errors [expr {$last - $first + 1}] $delay]
        }
    }
    return $best
}

# Judge a record: every check passes or counts as a failure
proc ctrl_bench::check {path vdd} {
    set plot [raw::plot [raw::read $path] "Transient*" $path]
    set times [raw::vector $plot time $path]
    set dout [raw::vector $plot v(dout) $path]
    set failures 0
    set count 0
    foreach check [ctrl_bench::checks] {
        lassign $check kind start stop range segment_start
        set name [format "%s %s from %g ns" [expr {$range ? "FAST" : "SLOW"}] $kind $start]
        incr count
        if {$kind eq "low"} {
            set highest 0.0
            foreach t $times v $dout {
                if {$t >= $start * 1e-9 && $t <= $stop * 1e-9} {
                    set highest [expr {max($highest, $v)}]
                }
            }
            set ok [expr {$highest < $vdd / 2.0}]
            puts [format "ctrl_bench: %-28s %s, DOUT at most %.3f V" $name [expr {$ok ? "pass" : "FAIL"}] $highest]
        } else {
            lassign [ctrl_bench::align $times $dout $vdd $start $stop $range $segment_start] errors bits delay
            set ok [expr {$errors == 0}]
            puts [format "ctrl_bench: %-28s %s, %d errors in %d bits, delay %.1f ns" $name [expr {$ok ? "pass" : "FAIL"}] $errors $bits $delay]
        }
        if {!$ok} {
            incr failures
        }
    }
    return [dict create failures $failures checks $count]
}
