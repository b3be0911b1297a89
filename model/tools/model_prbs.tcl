#!/usr/bin/env tclsh
# Receiver model on PRBS with the receiver's noise

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools prbs7.tcl]
source [file join $root model tools model_fit.tcl]
source [file join $root model tools noisegen.tcl]

namespace eval modelprbs {
    variable ui {fast 2e-9 slow 10e-9}
    variable band {fast 350e6 slow 70e6}
    variable settleBits 20
    variable tailBits 16
    variable phases 20
    variable noisePerBit 10
    variable longestDelay 6
}

# .noise of the whole receiver at the threshold current, to PA2's output
proc modelprbs::noise_bench {folder range options threshold} {
    set lines [modelfit::head "GALIA model PRBS, receiver noise, $range" $options 0]
    lappend lines {*}[modelfit::supplies $range] {*}[modelfit::fixture 0]
    lappend lines "iinput vdd in dc [format %.6e $threshold] ac 1"
    lappend lines {*}[split {
        .control
        noise v(xrx.xopen.outp2, xrx.xopen.outn2) iinput dec 20 100k 3g
        setplot noise1
        write noise.raw inoise_spectrum onoise_spectrum
        .endc
        .end} \n]
    modelfit::simulate $folder noise_$range [modelfit::trim $lines]
    return [file join $folder noise.raw]
}

# The bit pattern: dark for the settling bits, one period, then the start of
# the next period so that the last bits see their usual neighbours
proc modelprbs::pattern {length} {
    variable settleBits
    variable tailBits
    set period [expr {$length == 15 ? [prbs7::bits15 32767] : [prbs7::bits 127]}]
    set bits [lrepeat $settleBits 0]
    lappend bits {*}$period {*}[lrange $period 0 [expr {$tailBits - 1}]]
    return [list $bits [llength $period]]
}

# Write the pattern as a PWL source of 0 to 1 V, edges of 0.1 UI
proc modelprbs::stimulus {path bits ui} {
    set points {0 0}
    set level 0
    set index 0
    foreach bit $bits {
        if {$bit != $level} {
            set time [expr {$index * $ui}]
            lappend points [format %.5e $time] $level [format %.5e [expr {$time + 0.1 * $ui}]] $bit
            set level $bit
        }
        incr index
    }
    set channel [open $path w]
    puts $channel "* PRBS pattern, written by model/tools/model_prbs.tcl"
    prbs7::pwl $channel vpattern {pattern 0} $points
    close $channel
}

# Run the compiled model on the pattern and the noise current. Returns the
# differential output on a grid of phases points per UI from time 0.
proc modelprbs::model_run {folder name parameterFile range vdd ipp ui bitCount} {
    variable phases
    variable noisePerBit
    set stop [expr {$bitCount * $ui}]
    set lines [list "* GALIA model PRBS, the model, $range" \
        ".include [file normalize $parameterFile]" \
        ".include stimulus.spice" \
        "vdd vdd 0 $vdd" \
        {*}[modelfit::model_inputs $range $vdd] \
        "gsignal 0 in pattern 0 [format %.6e $ipp]" \
        "anoise %v(\[noise\]) noisesource" \
        ".model noisesource filesource (file=\"noise.txt\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        "gnoise 0 in noise 0 1" \
        "nrx in fast turbo en outp outn vdd 0 galia_rx_fit" \
        ".save v(outp) v(outn)" \
        ".control" \
        [format "tran %.6e %.6e 0 %.6e" [expr {$ui / $phases}] $stop [expr {$ui / $noisePerBit}]] \
        "let out = v(outp) - v(outn)" \
        "linearize out" \
        "write $name.raw out" \
        ".endc" \
        ".end"]
    modelfit::simulate $folder $name $lines
    set path [file join $folder $name.raw]
    set plot [raw::plot [raw::read $path] "Transient*" $path]
    set times [raw::vector $plot time $path]
    set out [raw::vector $plot out $path]
    set step [expr {$ui / $phases}]
    if {[llength $out] < $bitCount * $phases || abs([lindex $times 1] - $step) > 1e-3 * $step} {
        error "$name.raw holds [llength $out] points, not a grid of [format %g $step] s to [format %g $stop] s"
    }
    return $out
}

# Slice samples of the differential output at zero and count errors against
# the pattern's bits from first to first + count - 1. Every delay from 0 to
# longest UI in steps of 1/phases UI is tried; the delay with the fewest
# errors wins, the widest opening breaking ties. The polarity is never
# inverted. Returns a dict of errors, delay in UI and the inner eye opening
# (the lowest one less the highest zero, negative when closed).
proc modelprbs::count {samples bits phases first count longest} {
    set best ""
    set total [llength $samples]
    for {set delay 0} {$delay <= $longest * $phases} {incr delay} {
        set errors 0
        set lowestOne ""
        set highestZero ""
        for {set index $first} {$index < $first + $count} {incr index} {
            set position [expr {$index * $phases + $phases / 2 + $delay}]
            if {$position >= $total} {
                error "record ends before bit $index at delay [expr {double($delay) / $phases}] UI"
            }
            set value [lindex $samples $position]
            if {[lindex $bits $index]} {
                if {$value <= 0} {
                    incr errors
                }
                if {$lowestOne eq "" || $value < $lowestOne} {
                    set lowestOne $value
                }
            } else {
                if {$value > 0} {
                    incr errors
                }
                if {$highestZero eq "" || $value > $highestZero} {
                    set highestZero $value
                }
            }
        }
        if {$lowestOne eq "" || $highestZero eq ""} {
            error "the pattern holds no one or no zero"
        }
        set opening [expr {$lowestOne - $highestZero}]
        if {$best eq "" || $errors < [dict get $best errors]
                || ($errors == [dict get $best errors] && $opening > [dict get $best opening])} {
            set best [dict create errors $errors delay [expr {double($delay) / $phases}] opening $opening]
        }
    }
    return $best
}

# Fit, noise, then the pattern at ipp and, with halving steps, the search
# for the smallest error-free current
proc modelprbs::run {options} {
    variable ui
    variable band
    variable phases
    variable noisePerBit
    variable settleBits
    variable longestDelay
    set folder [file normalize [dict get $options -dir]]
    file mkdir $folder
    set range [dict get $options -range]
    set step [dict get $ui $range]

    # model parameters from the block benches
    set fitOptions [dict create -header [dict get $options -header] -netlist [dict get $options -netlist] \
        -dir [file join $folder fit] -corner [dict get $options -corner] -vdd [dict get $options -vdd] \
        -range $range -out [file join $folder galia_rx_params.spice] -osdi [dict get $options -osdi] \
        -compare 0 -span 1.0]
    set fit [modelfit::run $fitOptions]
    set threshold [expr {[dict get $fit ith_ua] * 1e-6}]
    foreach key {-header -netlist} {
        dict set options $key [file normalize [dict get $options $key]]
    }

    # receiver noise at the threshold, fitted and drawn as a current
    set noiseFolder [file join $folder noise]
    file mkdir $noiseFolder
    modelfit::spiceinit $noiseFolder [dict get $options -osdi]
    set raw [modelprbs::noise_bench $noiseFolder $range $options $threshold]
    set high [expr {3 * [dict get $band $range]}]
    set spectrum [noisegen::spectrum $raw 1e6 $high]
    lassign [modelprbs::pattern [dict get $options -pattern]] bits period
    set sampleStep [expr {$step / $noisePerBit}]
    set sampleCount [expr {[llength $bits] * $noisePerBit + 1}]
    set runFolder [file join $folder run]
    file mkdir $runFolder
    modelfit::spiceinit $runFolder [dict get $options -osdi]
    puts [format "model_prbs: %s noise from %s, white %.4g A2/Hz, rise %.4g A2/Hz3, %.2f nA rms to %g MHz (spectrum %.2f nA)" \
        $range $raw [dict get $spectrum white] [dict get $spectrum rise] [expr {[dict get $spectrum rms_fit] * 1e9}] \
        [expr {$high / 1e6}] [expr {[dict get $spectrum rms_spectrum] * 1e9}]]
    noisegen::write [file join $runFolder noise.txt] $sampleStep \
        [noisegen::samples [dict get $spectrum white] [dict get $spectrum rise] $sampleStep $sampleCount [dict get $options -seed]] \
        [list "Input noise current, generated by model/tools/model_prbs.tcl through model/tools/noisegen.tcl" \
            "seed [dict get $options -seed], step [format %g $sampleStep] s"]
    modelprbs::stimulus [file join $runFolder stimulus.spice] $bits $step

    # pattern at the row's current
    set parameters [file join $folder galia_rx_params.spice]
    set length [dict get $options -pattern]
    set ipp [dict get $options -ipp]
    set samples [modelprbs::model_run $runFolder model $parameters $range [dict get $options -vdd] $ipp $step [llength $bits]]
    set result [modelprbs::count $samples $bits $phases $settleBits $period $longestDelay]
    puts [format "model_prbs: PRBS%d at %.3f uA p-p, %d errors in %d bits, delay %.2f UI, opening %.1f mV" \
        $length [expr {$ipp * 1e6}] [dict get $result errors] $period [dict get $result delay] \
        [expr {[dict get $result opening] * 1e3}]]
    set figures [dict create errors [dict get $result errors] \
        eye_height_mv [format %.2f [expr {[dict get $result opening] * 1e3}]] \
        noise_na [format %.3f [expr {[dict get $spectrum rms_fit] * 1e9}]] \
        delay_ui [format %.2f [dict get $result delay]] \
        ith_ua [dict get $fit ith_ua]]

    # halving steps between no current and ipp, each a whole pattern
    set steps [dict get $options -search]
    if {$steps > 0} {
        if {[dict get $result errors] > 0} {
            puts "model_prbs: no search, the pattern fails at its own current"
        } else {
            set passing $ipp
            set failing 0.0
            for {set index 1} {$index <= $steps} {incr index} {
                set current [expr {($passing + $failing) / 2}]
                set samples [modelprbs::model_run $runFolder search$index $parameters $range [dict get $options -vdd] $current $step [llength $bits]]
                set trial [modelprbs::count $samples $bits $phases $settleBits $period $longestDelay]
                puts [format "model_prbs: step %d, PRBS%d at %.4f uA p-p, %d errors" \
                    $index $length [expr {$current * 1e6}] [dict get $trial errors]]
                if {[dict get $trial errors] == 0} {
                    set passing $current
                } else {
                    set failing $current
                }
            }
            dict set figures smallest_ua [format %.4f [expr {$passing * 1e6}]]
            dict set figures largest_failing_ua [format %.4f [expr {$failing * 1e6}]]
        }
    }
    return $figures
}

# Command line; signoff's environment gives the defaults
proc modelprbs::main {arguments} {
    set root $::modelfit::root
    set options [modelfit::options \
        [dict create -header "" -netlist "" -dir "" -corner "" -vdd "" -range "" -ipp "" -trim 8 \
            -pattern 7 -search 0 -seed 1 -osdi [file join $root build model galia_rx.osdi]] \
        [dict create -header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -dir SIGNOFF_DIR \
            -corner SIGNOFF_CORNER -vdd SIGNOFF_VDD -range SIGNOFF_FAST -ipp SIGNOFF_IPP -trim SIGNOFF_TRIM \
            -pattern MODEL_PRBS_PATTERN -search MODEL_PRBS_SEARCH] \
        $arguments]
    modelfit::set_trim [dict get $options -trim]
    dict set options -range [modelfit::range [dict get $options -range]]
    if {![dict exists $modelprbs::ui [dict get $options -range]]} {
        error "range [dict get $options -range] has no PRBS run here (fast or slow)"
    }
    if {[dict get $options -pattern] ni {7 15}} {
        error "pattern PRBS[dict get $options -pattern] is neither PRBS7 nor PRBS15"
    }
    foreach key {-vdd -ipp} {
        if {![string is double -strict [dict get $options $key]] || [dict get $options $key] <= 0} {
            error "$key '[dict get $options $key]' is no positive number"
        }
    }
    foreach key {-search -seed} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            error "$key '[dict get $options $key]' is no count"
        }
    }
    set figures [modelprbs::run $options]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelprbs::main $argv} message]} {
        puts stderr "model_prbs: error: $message"
        exit 1
    }
}
