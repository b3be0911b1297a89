# Control bench plan tests

source [file join $root flow tools ctrl_bench.tcl]

# Every PD and RANGE transition, with the other input at each level
set seen {}
set previous ""
foreach {time pd range trim} [ctrl_bench::steps] {
    if {$previous ne ""} {
        lassign $previous old_pd old_range
        if {$pd != $old_pd} { lappend seen "PD $old_pd>$pd RANGE $range" }
        if {$range != $old_range} { lappend seen "RANGE $old_range>$range PD $pd" }
    }
    set previous [list $pd $range]
}
foreach transition {"PD 0>1 RANGE 0" "PD 0>1 RANGE 1" "PD 1>0 RANGE 0" "PD 1>0 RANGE 1"
        "RANGE 0>1 PD 0" "RANGE 0>1 PD 1" "RANGE 1>0 PD 0" "RANGE 1>0 PD 1"} {
    result "steps hold $transition" [expr {$transition in $seen}] "(steps give $seen)"
}

# A DOUT check and a TR check after every step, power-down ones while PD is asserted
set checks [ctrl_bench::checks]
set steps [expr {[llength [ctrl_bench::steps]] / 4}]
result "one DOUT check a step" [expr {[llength $checks] == $steps - 1}] "([llength $checks] checks)"
result "one TR check a step" [expr {[llength [ctrl_bench::line_checks]] == $steps - 1}] "([llength [ctrl_bench::line_checks]] checks)"
set kinds {}
foreach check $checks { lappend kinds [lindex $check 0] }
result "both kinds of check" [expr {"low" in $kinds && "bits" in $kinds}] "($kinds)"

# Codes 0, 8 and 15 receive in both ranges
set received {}
foreach check $checks {
    lassign $check kind start stop range segment_start trim
    if {$kind eq "bits"} { lappend received "$trim [expr {$range ? "FAST" : "SLOW"}]" }
}
foreach case {"0 FAST" "0 SLOW" "8 FAST" "8 SLOW" "15 FAST" "15 SLOW"} {
    result "bits checked at code $case" [expr {$case in $received}] "($received)"
}

# TR is 0 in power-down, and TRIM moves both in power-down and while receiving
set moves {}
set previous ""
foreach {time pd range trim} [ctrl_bench::steps] {
    if {$previous ne "" && $trim != $previous} { lappend moves $pd }
    set previous $trim
}
result "TRIM moves in power-down and while receiving" [expr {0 in $moves && 1 in $moves}] "(PD at each move: $moves)"
set high_codes {}
foreach check [ctrl_bench::line_checks] step [lrange [ctrl_bench::plan] 0 end-1] {
    if {[lindex $step 1]} { lappend high_codes [lindex $check 2] }
}
result "TR checked 0 while PD is high" [expr {[lsort -unique $high_codes] eq {0}}] "($high_codes)"

# The TR checks tell every pair of lines apart, so two swapped lines fail
set apart 1
foreach {high low} {3 2 3 1 3 0 2 1 2 0 1 0} {
    set told 0
    foreach check [ctrl_bench::line_checks] {
        set code [lindex $check 2]
        if {(($code >> $high) & 1) != (($code >> $low) & 1)} { set told 1 }
    }
    if {!$told} { set apart 0 }
}
result "TR checks tell every pair of lines apart" $apart

# The stimulus file holds the sources and the run length, TRIM at code 8 first
set path [file join $scratch ctrl_stimulus.spice]
ctrl_bench::stimulus $path 1.2
set channel [open $path]
set text [read $channel]
close $channel
foreach name {vpd vrange vtrim3 vtrim2 vtrim1 vtrim0 isignal .tran} {
    result "stimulus holds $name" [regexp -line "^[string map {. \\.} $name] " $text]
}
result "stimulus starts at code 8" \
    [expr {[regexp {vtrim3 trim3 0 pwl\(\n\+ 0 1.2 } $text] && [regexp {vtrim0 trim0 0 pwl\(\n\+ 0 0.0 } $text]}]

# Write a binary raw record of a transient: vectors is a list of name, values
proc write_record {path vectors} {
    set names [dict keys $vectors]
    set points [llength [lindex $vectors 1]]
    set channel [open $path wb]
    puts $channel "Title: control bench case\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\tvoltage"
        incr index
    }
    puts $channel "Binary:"
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            puts -nonewline $channel [binary format q [lindex [dict get $vectors $name] $point]]
        }
    }
    close $channel
    return $path
}

# A right record on a 1 ns grid: DOUT the segment's PRBS7 1 ns late and low
# in power-down, each TR line its bit of the code 1 ns after each step
proc right_record {} {
    set plan [ctrl_bench::plan]
    set vectors [dict create time {} v(dout) {} v(tr3) {} v(tr2) {} v(tr1) {} v(tr0) {}]
    set bits [prbs7::bits 800]
    for {set t 0} {$t <= [lindex $plan end 0]} {incr t} {
        set now ""
        set late ""
        foreach step $plan {
            if {[lindex $step 0] <= $t} { set now $step }
            if {[lindex $step 0] <= $t - 1} { set late $step }
            if {[lindex $step 4] && [lindex $step 0] <= $t} { set segment_start [lindex $step 0] }
        }
        lassign $now time pd range trim
        set index [expr {int(floor(($t - 1 - $segment_start) / [dict get $ctrl_bench::ui $range]))}]
        set level [expr {!$pd && $index >= 0 ? [lindex $bits $index] : 0}]
        dict lappend vectors time [expr {$t * 1e-9}]
        dict lappend vectors v(dout) [expr {1.2 * $level}]
        set code [expr {$late eq "" || [lindex $late 1] ? 0 : [lindex $late 3]}]
        foreach line {tr3 tr2 tr1 tr0} bit {3 2 1 0} {
            dict lappend vectors v($line) [expr {1.2 * (($code >> $bit) & 1)}]
        }
    }
    return $vectors
}

# Judge a changed record; returns the failures
proc judge {name vectors} {
    global scratch
    return [dict get [ctrl_bench::check [write_record [file join $scratch $name.raw] $vectors] 1.2] failures]
}

set right [right_record]
set figures [ctrl_bench::check [write_record [file join $scratch ctrl_right.raw] $right] 1.2]
result "a right record passes every check" [expr {[dict get $figures failures] == 0}] "($figures)"
result "a right record has 26 checks" [expr {[dict get $figures checks] == 26}] "($figures)"

# TR1 stuck low fails at codes 10, 6 and twice at 15
set stuck $right
dict set stuck v(tr1) [lrepeat [llength [dict get $right v(tr1)]] 0.0]
set failures [judge ctrl_stuck $stuck]
result "TR1 stuck low fails four checks" [expr {$failures == 4}] "($failures failures)"

# TR3 following TRIM3 in power-down fails at code 8, 10 and twice at 15
set leaking $right
set values {}
foreach t [dict get $right time] value [dict get $right v(tr3)] {
    set step ""
    foreach candidate [ctrl_bench::plan] {
        if {[lindex $candidate 0] * 1e-9 <= $t - 1e-9} { set step $candidate }
    }
    lappend values [expr {$step ne "" && [lindex $step 1] ? 1.2 * ([lindex $step 3] >> 3) : $value}]
}
dict set leaking v(tr3) $values
set failures [judge ctrl_leaking $leaking]
result "TR3 high in power-down fails four checks" [expr {$failures == 4}] "($failures failures)"

# DOUT high through one power-down window fails one check
set enabled $right
set values {}
foreach t [dict get $right time] value [dict get $right v(dout)] {
    lappend values [expr {$t >= 5.75e-6 && $t <= 5.9e-6 ? 1.2 : $value}]
}
dict set enabled v(dout) $values
set failures [judge ctrl_enabled $enabled]
result "DOUT high in power-down fails one check" [expr {$failures == 1}] "($failures failures)"

# Refuse a record without DOUT or a TR line, or one that ends early
fails "record without DOUT fails" {ctrl_bench::check [file join $cases noise_white.spectrum] 1.2} "*Transient*"
set missing [dict remove $right v(tr2)]
fails "record without TR2 fails" {judge ctrl_missing $missing} "*no vector v(tr2)*"
set short [dict create]
dict for {name values} $right {
    dict set short $name [lrange $values 0 7000]
}
fails "record that ends early fails" {judge ctrl_short $short} "*record ends at 7000 ns*"
