#!/usr/bin/env tclsh
# Input-referred noise integrator

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools raw.tcl]

namespace eval noise {}

# Integrate a power spectral density over [low, high], taking each segment as
# a power law between its end points, which is exact for white and f^n noise.
proc noise::integrate {frequencies densities low high} {
    set total 0.0
    set covered 0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            s1 [lrange $densities 0 end-1] s2 [lrange $densities 1 end] {
        if {$f2 <= $f1} {
            error "frequencies do not rise at [format %g $f1] Hz"
        }
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        if {$b <= $a} {
            continue
        }
        set covered 1
        if {$s1 <= 0 || $s2 <= 0} {
            set total [expr {$total + ($s1 + $s2) / 2.0 * ($b - $a)}]
            continue
        }
        set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
        set scale [expr {$s1 / pow($f1, $slope)}]
        if {abs($slope + 1.0) < 1e-9} {
            set total [expr {$total + $scale * log($b / $a)}]
        } else {
            set total [expr {$total + $scale / ($slope + 1.0) * (pow($b, $slope + 1.0) - pow($a, $slope + 1.0))}]
        }
    }
    if {!$covered || [lindex $frequencies end] < $high} {
        error "spectrum from [format %g [lindex $frequencies 0]] to [format %g [lindex $frequencies end]] Hz does not reach [format %g $high] Hz"
    }
    return $total
}

# Read a .noise spectrum and return its figures as a dict.
proc noise::figures {path high} {
    set plot [raw::plot [raw::read $path] "Noise Spectral Density*" $path]
    set frequencies [raw::vector $plot frequency $path]
    set input [raw::vector $plot inoise_spectrum $path]
    set output [raw::vector $plot onoise_spectrum $path]

    set densities {}
    foreach value $input {
        lappend densities [expr {$value * $value}]
    }
    set power [noise::integrate $frequencies $densities [lindex $frequencies 0] $high]
    set gain [expr {[lindex $output 0] / [lindex $input 0]}]
    return [dict create irn_na [format %.3f [expr {sqrt($power) * 1e9}]] \
        ztia_kohm [format %.3f [expr {$gain / 1e3}]] band_mhz [format %g [expr {$high / 1e6}]]]
}

# Command line
proc noise::main {arguments} {
    set options [dict create -raw "" -band ""]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        dict set options -raw [file join $::env(SIGNOFF_DIR) noise.raw]
    }
    if {[info exists ::env(SIGNOFF_FAST)]} {
        dict set options -band [expr {$::env(SIGNOFF_FAST) ? 350e6 : 70e6}]
    }
    # TURBO overrides RANGE, as in the receiver
    if {[info exists ::env(SIGNOFF_TURBO)] && $::env(SIGNOFF_TURBO)} {
        dict set options -band 700e6
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (use -raw, -band)"
        }
        dict set options $key $value
    }
    if {[dict get $options -raw] eq "" || ![string is double -strict [dict get $options -band]]} {
        error "give -raw FILE and -band HZ"
    }
    puts "noise: integrating [dict get $options -raw] to [format %g [dict get $options -band]] Hz"
    dict for {name value} [noise::figures [dict get $options -raw] [dict get $options -band]] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} message]} {
        puts stderr "noise: error: $message"
        exit 1
    }
}
