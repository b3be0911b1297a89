#!/usr/bin/env tclsh
# PRBS7 bit checker

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools raw.tcl]
source [file join $root tools prbs7.tcl]

namespace eval bitcheck {
    variable longestLag 8
    variable phaseSteps 40
}

# Interpolate a sampled waveform at time t (times ascending).
proc bitcheck::at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Return the times at which a waveform crosses level, after time from.
proc bitcheck::crossings {times values level from} {
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach t $times v $values {
        if {$t > $from && (($previousValue - $level) * ($v - $level) < 0)} {
            lappend found [expr {$previousTime + ($level - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return $found
}

# Return {mean spread} of crossing phases in UI, on the circle.
proc bitcheck::phase {crossings origin ui} {
    set pi [expr {acos(-1)}]
    set sumCos 0.0
    set sumSin 0.0
    foreach t $crossings {
        set angle [expr {2 * $pi * ($t - $origin) / $ui}]
        set sumCos [expr {$sumCos + cos($angle)}]
        set sumSin [expr {$sumSin + sin($angle)}]
    }
    set mean [expr {atan2($sumSin, $sumCos) / (2 * $pi)}]
    set low 0.0
    set high 0.0
    foreach t $crossings {
        set offset [expr {($t - $origin) / $ui - $mean}]
        set offset [expr {$offset - floor($offset + 0.5)}]
        set low [expr {min($low, $offset)}]
        set high [expr {max($high, $offset)}]
    }
    return [list [expr {$mean - floor($mean)}] [expr {$high - $low}]]
}

# Check one record. Returns a dict of figures.
proc bitcheck::check {path range vdd outName refName} {
    variable longestLag
    variable phaseSteps

    set plan [prbs7::plan $range]
    set ui [dict get $plan ui_ns]
    set release [dict get $plan release_ns]
    set window [dict get $plan window_ns]
    set sent [prbs7::sequence $plan]
    set count [llength $sent]

    set plot [raw::plot [raw::read $path] "Transient*" $path]
    set times {}
    foreach t [raw::vector $plot time $path] {
        lappend times [expr {$t * 1e9}]
    }
    set dout [raw::vector $plot v(dout) $path]
    set out [raw::vector $plot $outName $path]
    set ref [raw::vector $plot $refName $path]

    # Need the whole pattern plus the longest latency
    set last [expr {$release + ($count + 1) * $ui}]
    if {[lindex $times end] < $last} {
        error "record ends at [format %.1f [lindex $times end]] ns, before the last bit at [format %.1f $last] ns"
    }

    # Find the eye centre from the output crossings after the window
    set start [expr {$release + $window}]
    set edges [bitcheck::crossings $times $dout [expr {$vdd / 2.0}] $start]
    if {[llength $edges] >= 2} {
        lassign [bitcheck::phase $edges $release $ui] crossing spread
        set centre [expr {$crossing + 0.5}]
        set eyeWidth [expr {max(0.0, 1.0 - $spread)}]
    } else {
        set centre 0.5
        set eyeWidth 0.0
    }

    # Sample every bit at the eye centre, allowing for latency
    set received {}
    for {set index 0} {$index < $count + $longestLag + 1} {incr index} {
        set t [expr {$release + ($index + $centre) * $ui}]
        lappend received [expr {[bitcheck::at $times $dout $t] > $vdd / 2.0 ? 1 : 0}]
    }

    # Pick the latency with the fewest errors after the window, never inverting
    set best -1
    set fewest $count
    for {set lag 0} {$lag <= $longestLag} {incr lag} {
        set wrong 0
        for {set index 0} {$index < $count} {incr index} {
            if {$release + $index * $ui >= $start && [lindex $received [expr {$index + $lag}]] != [lindex $sent $index]} {
                incr wrong
            }
        }
        if {$wrong < $fewest || $best < 0} {
            set fewest $wrong
            set best $lag
        }
    }

    # Find the first correct zero after the last wrong bit
    set lastWrong -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $received [expr {$index + $best}]] != [lindex $sent $index]} {
            set lastWrong $index
        }
    }
    set wake [expr {$count * $ui}]
    for {set index [expr {$lastWrong + 1}]} {$index < $count} {incr index} {
        if {[lindex $sent $index] == 0} {
            set wake [expr {$index * $ui}]
            break
        }
    }

    # Measure the opening at the threshold, at the best phase of the TIA output
    set height ""
    for {set step 0} {$step < $phaseSteps} {incr step} {
        for {set lag 0} {$lag <= 1} {incr lag} {
            set ones ""
            set zeros ""
            for {set index 0} {$index < $count} {incr index} {
                if {$release + $index * $ui < $start} {
                    continue
                }
                set t [expr {$release + ($index + $lag + double($step) / $phaseSteps) * $ui}]
                set margin [expr {[bitcheck::at $times $ref $t] - [bitcheck::at $times $out $t]}]
                if {[lindex $sent $index]} {
                    set ones [expr {$ones eq "" ? $margin : min($ones, $margin)}]
                } else {
                    set zeros [expr {$zeros eq "" ? -$margin : min($zeros, -$margin)}]
                }
            }
            set opening [expr {2.0 * min($ones, $zeros)}]
            if {$height eq "" || $opening > $height} {
                set height $opening
            }
        }
    }

    # Time the TIA output's crossings of the reference after each edge of the light
    set recovery 0.0
    set onset 0.0
    set difference {}
    foreach t $times o $out r $ref {
        lappend difference [expr {$o - $r}]
    }
    for {set index 0} {$index < $count - 1} {incr index} {
        set edge [expr {$release + ($index + 1) * $ui}]
        set bit [lindex $sent $index]
        if {$edge - $ui < $start || $bit == [lindex $sent [expr {$index + 1}]]} {
            continue
        }
        set crossing [lindex [bitcheck::crossings $times $difference 0.0 $edge] 0]
        # an output that never crosses again counts to the end of the record
        if {$crossing eq ""} {
            set crossing [lindex $times end]
        }
        set delay [expr {($crossing - $edge) / $ui}]
        if {$bit} {
            set recovery [expr {max($recovery, $delay)}]
        } else {
            set onset [expr {max($onset, $delay)}]
        }
    }

    return [dict create errors $fewest wake_ns [format %.2f $wake] \
        eye_width_ui [format %.3f $eyeWidth] eye_height_mv [format %.2f [expr {$height * 1000.0}]] \
        latency_ui [format %.2f [expr {$best + $centre}]] \
        recovery_ui [format %.3f $recovery] onset_ui [format %.3f $onset]]
}

# Command line
proc bitcheck::main {arguments} {
    set options [dict create -raw "" -range "" -vdd "" -out "tia_out" -ref "tia_ref"]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        dict set options -raw [file join $::env(SIGNOFF_DIR) prbs.raw]
    }
    if {[info exists ::env(SIGNOFF_FAST)]} {
        dict set options -range [expr {$::env(SIGNOFF_FAST) ? "fast" : "slow"}]
    }
    # TURBO overrides RANGE, as in the receiver
    if {[info exists ::env(SIGNOFF_TURBO)] && $::env(SIGNOFF_TURBO)} {
        dict set options -range turbo
    }
    if {[info exists ::env(SIGNOFF_VDD)]} {
        dict set options -vdd $::env(SIGNOFF_VDD)
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (use -raw, -range, -vdd, -out, -ref)"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "option $key is not given"
        }
    }
    if {![string is double -strict [dict get $options -vdd]]} {
        error "supply '[dict get $options -vdd]' is no number"
    }
    puts "bitcheck: reading [dict get $options -raw] ([dict get $options -range] range)"
    set figures [bitcheck::check [dict get $options -raw] [dict get $options -range] \
        [dict get $options -vdd] [dict get $options -out] [dict get $options -ref]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bitcheck::main $argv} message]} {
        puts stderr "bitcheck: error: $message"
        exit 1
    }
}
