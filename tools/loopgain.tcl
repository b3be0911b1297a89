#!/usr/bin/env tclsh
# Loop gain from Tian's probe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools raw.tcl]
source [file join $root tools response.tcl]

namespace eval loopgain {}

# Combine the two injections. The probe's voltage source has its plus side on
# y (amplifier input) and its minus side on x (return side); the current source
# injects into x. Tv = -v(x)/v(y) from the voltage run and Ti = i_x/i_y from the
# current run, where i_y = -i(probe) flows into y; T = (Tv Ti - 1)/(Tv + Ti + 2).
proc loopgain::combine {xs ys currents} {
    set zero "division by zero in the loop gain"
    set gains {}
    foreach x $xs y $ys current $currents {
        lassign $x xr xi
        lassign $current cr ci
        set tv [response::ratio [list [expr {-$xr}] [expr {-$xi}]] $y $zero]
        set ti [response::ratio [list [expr {1.0 + $cr}] $ci] [list [expr {-$cr}] [expr {-$ci}]] $zero]
        lassign [response::product $tv $ti] pr pi
        lassign $tv vr vi
        lassign $ti ir ii
        lappend gains [response::ratio [list [expr {$pr - 1.0}] $pi] [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]] $zero]
    }
    return $gains
}

# Phase margin of a loop gain over frequency. Returns a dict with pm_deg (the
# worst over every 0 dB crossing), ugf_mhz (at that crossing), t0_db and note.
proc loopgain::margin {frequencies gains} {
    set first [lindex $gains 0]
    lassign $first re0 im0
    set t0 [response::magnitude $first]
    if {$t0 <= 0} {
        error "loop gain is zero at [format %g [lindex $frequencies 0]] Hz"
    }
    set t0db [expr {20.0 * log10($t0)}]
    if {$re0 <= 0} {
        return [dict create pm_deg 0.0 ugf_mhz 0.0 t0_db [format %.3f $t0db] \
            note "the loop gain is not positive at the lowest frequency, so the feedback is not negative there"]
    }

    # Unwrap the phase from the lowest frequency
    set phases [response::phases $gains]

    # Visit every crossing of 0 dB, interpolating in log frequency
    set worst ""
    set crossing 0.0
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set m1 [expr {20.0 * log10([response::magnitude [lindex $gains [expr {$index - 1}]]])}]
        set m2 [expr {20.0 * log10([response::magnitude [lindex $gains $index]])}]
        if {($m1 >= 0) == ($m2 >= 0)} {
            continue
        }
        set share [expr {$m1 / ($m1 - $m2)}]
        set f1 [lindex $frequencies [expr {$index - 1}]]
        set f2 [lindex $frequencies $index]
        set frequency [expr {$f1 * pow($f2 / $f1, $share)}]
        set phase [expr {[lindex $phases [expr {$index - 1}]] + $share * ([lindex $phases $index] - [lindex $phases [expr {$index - 1}]])}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
            set crossing $frequency
        }
    }

    if {$worst eq ""} {
        if {$t0db < 0} {
            return [dict create pm_deg 180.0 ugf_mhz 0.0 t0_db [format %.3f $t0db] \
                note "the loop gain stays below 0 dB at every frequency, so the phase margin is reported as 180 degrees"]
        }
        error "the loop gain is still above 0 dB at [format %g [lindex $frequencies end]] Hz"
    }
    return [dict create pm_deg [format %.2f $worst] ugf_mhz [format %.3f [expr {$crossing / 1e6}]] \
        t0_db [format %.3f $t0db] note ""]
}

# Closed-loop -3 dB frequency and low-frequency magnitude of a response
proc loopgain::bandwidth {frequencies responses} {
    return [list [response::corner $frequencies $responses "closed-loop response"] \
        [response::magnitude [lindex $responses 0]]]
}

# Read the two runs and return every figure.
proc loopgain::figures {voltageRun currentRun} {
    set plot [raw::plot [raw::read $voltageRun] "AC Analysis" $voltageRun]
    set frequencies {}
    foreach value [raw::vector $plot frequency $voltageRun] {
        lappend frequencies [expr {[llength $value] == 2 ? [lindex $value 0] : $value}]
    }
    set xs [raw::vector $plot loop_x $voltageRun]
    set ys [raw::vector $plot loop_y $voltageRun]

    set plot [raw::plot [raw::read $currentRun] "AC Analysis" $currentRun]
    set currents [raw::vector $plot loop_i $currentRun]
    set outputs [raw::vector $plot tia_out $currentRun]
    if {[llength $currents] != [llength $frequencies]} {
        error "the two runs have different frequency points"
    }

    set figures [loopgain::margin $frequencies [loopgain::combine $xs $ys $currents]]
    lassign [loopgain::bandwidth $frequencies $outputs] corner transimpedance
    dict set figures bw_mhz [format %.3f [expr {$corner / 1e6}]]
    dict set figures zt_kohm [format %.3f [expr {$transimpedance / 1e3}]]
    return $figures
}

# Command line
proc loopgain::main {arguments} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set options [dict create -voltage [file join $folder tian_v.raw] -current [file join $folder tian_i.raw]]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (use -voltage, -current)"
        }
        dict set options $key $value
    }
    puts "loopgain: reading [dict get $options -voltage] and [dict get $options -current]"
    set figures [loopgain::figures [dict get $options -voltage] [dict get $options -current]]
    if {[dict get $figures note] ne ""} {
        puts "loopgain: note: [dict get $figures note]"
    }
    dict unset figures note
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loopgain::main $argv} message]} {
        puts stderr "loopgain: error: $message"
        exit 1
    }
}
