# PRBS7 pattern and receiver stimulus plan

namespace eval prbs7 {}

# Return count bits of PRBS7 (x^7 + x^6 + 1) from the all-ones seed.
proc prbs7::bits {count} {
    set state 0x7f
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {($state >> 6) & 1}]
        set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $feedback) & 0x7f}]
    }
    return $bits
}

# Return count bits of PRBS15 (x^15 + x^14 + 1) from the all-ones seed, for
# the model's long patterns.
proc prbs7::bits15 {count} {
    set state 0x7fff
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {($state >> 14) & 1}]
        set feedback [expr {(($state >> 14) ^ ($state >> 13)) & 1}]
        set state [expr {(($state << 1) | $feedback) & 0x7fff}]
    }
    return $bits
}

# Return the stimulus plan of a range as a dict. Times are in ns from PD
# release. Alternating bits run from release to well past the wake-up window,
# so a receiver stuck at either level during wake-up shows as errors, and one
# PRBS7 period follows.
proc prbs7::plan {range} {
    switch -- $range {
        fast { set ui 2.0 }
        slow { set ui 10.0 }
        default { error "unknown range '$range' (fast or slow)" }
    }
    set window 300.0
    set preamble [expr {int(round(400.0 / $ui))}]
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
