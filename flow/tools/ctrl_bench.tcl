#!/usr/bin/env tclsh
# Control logic bench around the receiver model

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools raw.tcl]
source [file join $root tools prbs7.tcl]
source [file join $root tools bitcheck.tcl]

namespace eval ctrl_bench {
    variable settle 300.0
    variable ui {turbo 1.0 fast 2.0 slow 10.0}
    variable swing {turbo 40e-6 fast 20e-6 slow 4e-6}
    # DOUT in power-down and the TR lines are judged from this long after
    # each step, well beyond the bridges' 1 ns
    variable logic_delay 10.0
    variable lines {tr3 tr2 tr1 tr0}
}

# Control steps: time (ns), PD, RANGE, TURBO, TRIM code. Each transition of
# PD, RANGE and TURBO comes once with the other two at each of their levels,
# 24 in all. Codes 8, 0 and 15 each receive in every range, and 10 and 6
# tell every pair of TR lines apart. TRIM moves alone while receiving, and
# with RANGE or TURBO both in power-down and while receiving.
proc ctrl_bench::steps {} {
    return {
        0     1 1 0 8
        300   0 1 0 8
        950   1 1 0 8
        1250  1 0 0 0
        1550  0 0 0 0
        2250  0 0 0 8
        2650  1 0 0 8
        2950  1 1 0 8
        3250  1 1 1 8
        3550  0 1 1 8
        4100  0 1 1 15
        4350  1 1 1 15
        4650  1 0 1 15
        4950  0 0 1 15
        5500  0 1 1 0
        5750  0 0 1 0
        6000  0 0 0 0
        6700  0 0 0 15
        7100  0 1 0 15
        7750  0 1 0 0
        8050  0 1 1 0
        8600  0 1 1 10
        8850  0 1 0 10
        9500  0 0 0 6
        10200 0 0 1 6
        10750 1 0 1 6
        11050 1 0 0 10
        11350 1 0 1 10
        11650 1 1 1 10
        11950 1 1 0 8
        12250 1 1 0 8
    }
}

# The range that RANGE and TURBO select; TURBO overrides RANGE
proc ctrl_bench::range {range turbo} {
    return [expr {$turbo ? "turbo" : ($range ? "fast" : "slow")}]
}

# The steps as {time pd range trim data}, range named as ctrl_bench::range
# gives it, with data 1 where PD or the selected range changes (or at the
# start), so the transmitter restarts there
proc ctrl_bench::plan {} {
    set plan {}
    set previous ""
    foreach {time pd range turbo trim} [ctrl_bench::steps] {
        set selected [ctrl_bench::range $range $turbo]
        set data [expr {$previous eq "" || $pd != [lindex $previous 0] || $selected ne [lindex $previous 1]}]
        lappend plan [list $time $pd $selected $trim $data]
        set previous [list $pd $selected]
    }
    return $plan
}

# Data segments: the transmitter restarts PRBS7 at each step of PD or of the
# selected range, at the rate of that range. Returns {start stop range}
# triples.
proc ctrl_bench::segments {} {
    set plan [ctrl_bench::plan]
    set starts {}
    foreach step $plan {
        lassign $step time pd range trim data
        if {$data} {
            lappend starts [list $time $range]
        }
    }
    set end [lindex $plan end 0]
    set segments {}
    foreach this $starts next [lrange $starts 1 end] {
        lassign $this start range
        set stop [expr {$next eq "" ? $end : [lindex $next 0]}]
        if {$stop > $start} {
            lappend segments [list $start $stop $range]
        }
    }
    return $segments
}

# The DOUT checks, one a step: {kind start stop range segment_start trim}.
# A power-down check starts 10 ns after its step; a data check starts the
# settling time after PD falls or the selected range changes, and at the
# step itself when only TRIM moves or RANGE moves under TURBO, since the
# receiver then goes on in the same range (the model has no trim input).
proc ctrl_bench::checks {} {
    variable settle
    variable logic_delay
    set checks {}
    set plan [ctrl_bench::plan]
    set segment_start 0
    for {set index 0} {$index < [llength $plan] - 1} {incr index} {
        lassign [lindex $plan $index] time pd range trim data
        set stop [lindex $plan [expr {$index + 1}] 0]
        if {$data} {
            set segment_start $time
        }
        if {$pd} {
            lappend checks [list low [expr {$time + $logic_delay}] $stop $range $segment_start $trim]
        } else {
            set start [expr {max($time, $segment_start + $settle)}]
            lappend checks [list bits $start $stop $range $segment_start $trim]
        }
    }
    return $checks
}

# The TR checks, one a step: {start stop code}, the code TRIM while PD is
# low and 0 while it is high
proc ctrl_bench::line_checks {} {
    variable logic_delay
    set checks {}
    set plan [ctrl_bench::plan]
    for {set index 0} {$index < [llength $plan] - 1} {incr index} {
        lassign [lindex $plan $index] time pd range trim
        set stop [lindex $plan [expr {$index + 1}] 0]
        lappend checks [list [expr {$time + $logic_delay}] $stop [expr {$pd ? 0 : $trim}]]
    }
    return $checks
}

# Write the PD, RANGE, TURBO and TRIM sources and the photocurrent, with
# edges of 0.1 UI
proc ctrl_bench::stimulus {path vdd} {
    variable ui
    variable swing
    set edge 0.5
    set steps [ctrl_bench::steps]
    lassign $steps first_time first_pd first_range first_turbo first_trim
    set sources [dict create vpd [list pd [list 0 [expr {$first_pd * $vdd}]]] \
        vrange [list range [list 0 [expr {$first_range * $vdd}]]] \
        vturbo [list turbo [list 0 [expr {$first_turbo * $vdd}]]]]
    foreach bit {3 2 1 0} {
        dict set sources vtrim$bit [list trim$bit [list 0 [expr {(($first_trim >> $bit) & 1) * $vdd}]]]
    }
    foreach {time pd range turbo trim} [lrange $steps 5 end] {
        set levels [dict create vpd $pd vrange $range vturbo $turbo]
        foreach bit {3 2 1 0} {
            dict set levels vtrim$bit [expr {($trim >> $bit) & 1}]
        }
        dict for {name level} $levels {
            lassign [dict get $sources $name] node points
            lappend points [format %gn $time] [lindex $points end] [format %gn [expr {$time + $edge}]] [expr {$level * $vdd}]
            dict set sources $name [list $node $points]
        }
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
    set stop [lindex $steps end-4]
    lappend current [format %gn $stop] $level

    set channel [open $path w]
    puts $channel "* Control bench stimulus, written by flow/tools/ctrl_bench.tcl"
    puts $channel ".tran 0.05n [format %g $stop]n"
    dict for {name source} $sources {
        lassign $source node points
        prbs7::pwl $channel $name [list $node 0] $points
    }
    prbs7::pwl $channel isignal {0 in} $current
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
                # this delay can no longer beat the best one
                if {$best ne "" && $errors >= [lindex $best 0]} {
                    break
                }
            }
        }
        if {$best eq "" || $errors < [lindex $best 0]} {
            set best [list $errors [expr {$last - $first + 1}] $delay]
        }
    }
    return $best
}

# Lowest and highest of a record from start to stop (ns); a record that
# ends before stop or holds no sample there is an error
proc ctrl_bench::extremes {times values start stop} {
    if {[lindex $times end] < $stop * 1e-9 * (1 - 1e-9)} {
        error "record ends at [format %g [expr {[lindex $times end] * 1e9}]] ns, before $stop ns"
    }
    set lowest Inf
    set highest -Inf
    foreach t $times v $values {
        if {$t >= $start * 1e-9 && $t <= $stop * 1e-9} {
            set lowest [expr {min($lowest, $v)}]
            set highest [expr {max($highest, $v)}]
        }
    }
    if {$lowest == Inf} {
        error "record holds no sample from $start to $stop ns"
    }
    return [list $lowest $highest]
}

# Judge the DOUT checks of a record; returns {failures checks}
proc ctrl_bench::check_dout {times dout vdd} {
    set failures 0
    set count 0
    foreach check [ctrl_bench::checks] {
        lassign $check kind start stop range segment_start trim
        set name [format "%s %s, code %d, from %g ns" [string toupper $range] $kind $trim $start]
        incr count
        if {$kind eq "low"} {
            set highest [lindex [ctrl_bench::extremes $times $dout $start $stop] 1]
            set ok [expr {$highest < $vdd / 2.0}]
            puts [format "ctrl_bench: %-36s %s, DOUT at most %.3f V" $name [expr {$ok ? "pass" : "FAIL"}] $highest]
        } else {
            lassign [ctrl_bench::align $times $dout $vdd $start $stop $range $segment_start] errors bits delay
            set ok [expr {$errors == 0}]
            puts [format "ctrl_bench: %-36s %s, %d errors in %d bits, delay %.1f ns" $name [expr {$ok ? "pass" : "FAIL"}] $errors $bits $delay]
        }
        if {!$ok} {
            incr failures
        }
    }
    return [list $failures $count]
}

# Judge the TR checks of a record (records: tr3 to tr0 -> values); each line
# must stay on one side of VDD/2 over the whole window, on the code's side.
# Returns {failures checks}.
proc ctrl_bench::check_lines {times records vdd} {
    variable lines
    set failures 0
    set count 0
    foreach check [ctrl_bench::line_checks] {
        lassign $check start stop code
        incr count
        set read ""
        set ok 1
        foreach line $lines bit {3 2 1 0} {
            lassign [ctrl_bench::extremes $times [dict get $records $line] $start $stop] lowest highest
            if {$lowest > $vdd / 2.0} {
                set level 1
            } elseif {$highest < $vdd / 2.0} {
                set level 0
            } else {
                set level x
            }
            append read $level
            if {$level ne (($code >> $bit) & 1)} {
                set ok 0
            }
        }
        set name [format "TR code %d from %g ns" $code $start]
        puts [format "ctrl_bench: %-36s %s, TR3..TR0 read %s" $name [expr {$ok ? "pass" : "FAIL"}] $read]
        if {!$ok} {
            incr failures
        }
    }
    return [list $failures $count]
}

# Judge a record: every check passes or counts as a failure
proc ctrl_bench::check {path vdd} {
    variable lines
    set plot [raw::plot [raw::read $path] "Transient*" $path]
    set times [raw::vector $plot time $path]
    set dout [raw::vector $plot v(dout) $path]
    set records [dict create]
    foreach line $lines {
        dict set records $line [raw::vector $plot v($line) $path]
    }
    lassign [ctrl_bench::check_dout $times $dout $vdd] dout_failures dout_checks
    lassign [ctrl_bench::check_lines $times $records $vdd] line_failures line_checks
    return [dict create failures [expr {$dout_failures + $line_failures}] \
        checks [expr {$dout_checks + $line_checks}]]
}
