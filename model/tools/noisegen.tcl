#!/usr/bin/env tclsh
# Seeded input noise current from a .noise spectrum

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools raw.tcl]
source [file join $root tools noise.tcl]

namespace eval noisegen {}

# Fit S(f) = white + rise f^2 to a one-sided density over [low, high]. The
# error is taken relative to S, so the flat part and the rising part weigh
# alike. Returns {white rise}.
proc noisegen::fit {frequencies densities low high} {
    set s00 0.0; set s01 0.0; set s11 0.0; set t0 0.0; set t1 0.0
    set count 0
    foreach f $frequencies s $densities {
        if {$f < $low || $f > $high} {
            continue
        }
        if {$s <= 0} {
            error "density [format %g $s] at [format %g $f] Hz is not positive"
        }
        set x [expr {$f * $f / $s}]
        set y [expr {1.0 / $s}]
        set s00 [expr {$s00 + $y * $y}]
        set s01 [expr {$s01 + $y * $x}]
        set s11 [expr {$s11 + $x * $x}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $x}]
        incr count
    }
    if {$count < 3} {
        error "only $count spectrum points between [format %g $low] and [format %g $high] Hz"
    }
    set det [expr {$s00 * $s11 - $s01 * $s01}]
    set white [expr {($t0 * $s11 - $t1 * $s01) / $det}]
    set rise [expr {($s00 * $t1 - $s01 * $t0) / $det}]

    # a negative term means the spectrum is not of this shape; keep the other
    if {$white < 0 || $rise < 0} {
        set white [expr {max($white, 0.0)}]
        set rise [expr {max($rise, 0.0)}]
    }
    return [list $white $rise]
}

# Read a .noise raw file and fit its input-referred density over the band
proc noisegen::spectrum {path low high} {
    set plot [raw::plot [raw::read $path] "Noise Spectral Density*" $path]
    set frequencies [raw::vector $plot frequency $path]
    set densities {}
    foreach value [raw::vector $plot inoise_spectrum $path] {
        lappend densities [expr {$value * $value}]
    }
    lassign [noisegen::fit $frequencies $densities $low $high] white rise
    set fitted {}
    foreach f $frequencies {
        lappend fitted [expr {$white + $rise * $f * $f}]
    }
    set measured [noise::integrate $frequencies $densities $low $high]
    set model [noise::integrate $frequencies $fitted $low $high]

    # scale the shape so the draw carries the spectrum's whole power in the
    # band, since the two terms miss the hump of the loop's response
    set scale [expr {$measured / $model}]
    return [dict create white [expr {$white * $scale}] rise [expr {$rise * $scale}] scale $scale \
        rms_spectrum [expr {sqrt($measured)}] rms_fit [expr {sqrt($model * $scale)}] rms_shape [expr {sqrt($model)}]]
}

# Standard normal samples from Tcl's seeded generator, by Box-Muller
proc noisegen::normals {count} {
    set values {}
    while {[llength $values] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend values [expr {$r * cos(6.283185307179586 * $u2)}] [expr {$r * sin(6.283185307179586 * $u2)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Samples of a current whose one-sided density is white + rise f^2 up to the
# Nyquist frequency of step (s). The white part is a Gaussian sequence; the
# rising part is the difference of a second one, scaled by 1/(2 pi step).
proc noisegen::samples {white rise step count seed} {
    expr {srand($seed)}
    set white_sigma [expr {sqrt($white / (2.0 * $step))}]
    set rise_sigma [expr {sqrt($rise / (2.0 * $step)) / (6.283185307179586 * $step)}]
    set first [noisegen::normals $count]
    set second [noisegen::normals [expr {$count + 1}]]
    set values {}
    set previous [lindex $second 0]
    foreach a $first b [lrange $second 1 end] {
        lappend values [expr {$white_sigma * $a + $rise_sigma * ($b - $previous)}]
        set previous $b
    }
    return $values
}

# Write samples as a two-column file for XSPICE's filesource, times in s
proc noisegen::write {path step values {header ""}} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    set index 0
    foreach value $values {
        puts $channel [format "%.6e %.6e" [expr {$index * $step}] $value]
        incr index
    }
    close $channel
}

# Command line
proc noisegen::main {arguments} {
    set options [dict create -raw "" -low 1e6 -high "" -step "" -stop "" -seed 1 -out ""]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (use [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    foreach key {-raw -high -step -stop -out} {
        if {[dict get $options $key] eq ""} {
            error "missing $key"
        }
    }
    foreach key {-low -high -step -stop -seed} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key '[dict get $options $key]' is no number"
        }
    }
    set step [dict get $options -step]
    set count [expr {int(ceil([dict get $options -stop] / $step)) + 1}]
    puts "noisegen: fitting [dict get $options -raw] from [dict get $options -low] to [dict get $options -high] Hz"
    set fit [noisegen::spectrum [dict get $options -raw] [dict get $options -low] [dict get $options -high]]
    puts [format "noisegen: white %.4g A2/Hz, rise %.4g A2/Hz3, %.2f nA rms in the band (shape %.2f nA, scaled by %.3f in power)" \
        [dict get $fit white] [dict get $fit rise] [expr {[dict get $fit rms_spectrum] * 1e9}] \
        [expr {[dict get $fit rms_shape] * 1e9}] [dict get $fit scale]]
    set values [noisegen::samples [dict get $fit white] [dict get $fit rise] $step $count [dict get $options -seed]]
    noisegen::write [dict get $options -out] $step $values [list \
        "Input noise current, generated by model/tools/noisegen.tcl from [file tail [dict get $options -raw]]" \
        "seed [dict get $options -seed], step [format %g $step] s, white [format %.4g [dict get $fit white]] A2/Hz, rise [format %.4g [dict get $fit rise]] A2/Hz3"]
    puts "noisegen: wrote $count samples to [dict get $options -out]"
    return $fit
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noisegen::main $argv} message]} {
        puts stderr "noisegen: $message"
        exit 1
    }
}
