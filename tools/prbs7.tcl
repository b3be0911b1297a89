# PRBS7 pattern and receiver stimulus plan

namespace eval prbs7 {}

# Return count bits of a maximal LFSR of the given order, x^order +
# x^(order-1) + 1, from the all-ones seed
proc prbs7::lfsr {order count} {
    set mask [expr {(1 << $order) - 1}]
    set state $mask
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {($state >> ($order - 1)) & 1}]
        set feedback [expr {(($state >> ($order - 1)) ^ ($state >> ($order - 2))) & 1}]
        set state [expr {(($state << 1) | $feedback) & $mask}]
    }
    return $bits
}

# Return count bits of PRBS7
proc prbs7::bits {count} {
    return [prbs7::lfsr 7 $count]
}

# Return count bits of PRBS15, for the model's long patterns
proc prbs7::bits15 {count} {
    return [prbs7::lfsr 15 $count]
}

# Write one PWL source of time and value pairs, six pairs a line
proc prbs7::pwl {channel name nodes points} {
    puts -nonewline $channel "$name $nodes pwl("
    set column 0
    foreach {time value} $points {
        if {$column % 6 == 0} {
            puts -nonewline $channel "\n+"
        }
        puts -nonewline $channel " $time $value"
        incr column
    }
    puts $channel " )"
}

# Return the stimulus plan of a range as a dict. Times are in ns from PD
# release. Alternating bits run from release to 20 ns past the wake-up
# window, so a receiver stuck at either level at the window's end shows as
# errors before the PRBS7 period, which opens with seven ones, follows. The
# alternating bits set most of a run's time steps, since every one of them
# is an edge, so they end there and not later.
proc prbs7::plan {range} {
    switch -- $range {
        turbo { set ui 1.0 }
        fast { set ui 2.0 }
        slow { set ui 10.0 }
        default { error "unknown range '$range' (turbo, fast or slow)" }
    }
    set window 300.0
    set preamble [expr {int(round(320.0 / $ui))}]
    return [dict create range $range ui_ns $ui release_ns 5.0 window_ns $window \
        preamble_bits $preamble prbs_bits 127 edge_ui 0.125]
}

# Return the whole transmitted sequence of a plan: preamble, then PRBS7.
proc prbs7::sequence {plan} {
    set bits {}
    for {set index 0} {$index < [dict get $plan preamble_bits]} {incr index} {
        lappend bits [expr {($index + 1) % 2}]
    }
    return [concat $bits [prbs7::bits [dict get $plan prbs_bits]]]
}
