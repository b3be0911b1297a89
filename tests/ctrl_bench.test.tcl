# Control bench plan tests

source [file join $root flow tools ctrl_bench.tcl]

# Every transition of PD, RANGE and TURBO, with the other two at each level
set names {PD RANGE TURBO}
set seen {}
set previous ""
foreach {time pd range turbo trim} [ctrl_bench::steps] {
    set levels [list $pd $range $turbo]
    if {$previous ne ""} {
        foreach name $names index {0 1 2} {
            set old [lindex $previous $index]
            set new [lindex $levels $index]
            if {$old != $new} {
                set others {}
                foreach other $names level $levels {
                    if {$other ne $name} { lappend others "$other $level" }
                }
                lappend seen "$name $old>$new [join $others { }]"
            }
        }
    }
    set previous $levels
}
set wanted {}
foreach name $names index {0 1 2} {
    set others [lreplace $names $index $index]
    foreach move {0>1 1>0} {
        foreach first {0 1} {
            foreach second {0 1} {
                lappend wanted "$name $move [lindex $others 0] $first [lindex $others 1] $second"
            }
        }
    }
}
result "24 transitions wanted" [expr {[llength $wanted] == 24}]
foreach transition $wanted {
    result "steps hold $transition" [expr {$transition in $seen}] "(steps give $seen)"
}
result "one input moves at a time, or TRIM with it" [expr {[llength $seen] == 24}] "([llength $seen] moves)"

# TURBO overrides RANGE
result "TURBO with RANGE low selects TURBO" [expr {[ctrl_bench::range 0 1] eq "turbo"}]
result "TURBO with RANGE high selects TURBO" [expr {[ctrl_bench::range 1 1] eq "turbo"}]
result "RANGE alone selects FAST or SLOW" [expr {[ctrl_bench::range 1 0] eq "fast" && [ctrl_bench::range 0 0] eq "slow"}]

# A DOUT check and a TR check after every step, power-down ones while PD is asserted
set checks [ctrl_bench::checks]
set steps [expr {[llength [ctrl_bench::steps]] / 5}]
result "one DOUT check a step" [expr {[llength $checks] == $steps - 1}] "([llength $checks] checks)"
result "one TR check a step" [expr {[llength [ctrl_bench::line_checks]] == $steps - 1}] "([llength [ctrl_bench::line_checks]] checks)"
set kinds {}
foreach check $checks { lappend kinds [lindex $check 0] }
result "both kinds of check" [expr {"low" in $kinds && "bits" in $kinds}] "($kinds)"

# Data checks start 300 ns after PD falls or the range changes, at the step
# when RANGE moves under TURBO or TRIM moves alone
set starts {}
foreach check $checks step [lrange [ctrl_bench::plan] 0 end-1] {
    lassign $check kind start
    if {$kind eq "bits"} {
        lappend starts [list [lindex $step 0] [expr {$start - [lindex $step 0]}] [lindex $step 4]]
    }
}
set restarts 0
set continued 0
foreach entry $starts {
    lassign $entry time delay data
    if {$data && $delay == 300} { incr restarts }
    if {!$data && $delay == 0} { incr continued }
}
result "data checks from 300 ns after a restart" [expr {$restarts + $continued == [llength $starts]}] "($starts)"
result "RANGE under TURBO is checked from the step" [expr {"5500 0 0" in $starts && "5750 0 0" in $starts}] "($starts)"

# Codes 0, 8 and 15 receive in every range
set received {}
foreach check $checks {
    lassign $check kind start stop range segment_start trim
    if {$kind eq "bits"} { lappend received "$trim [string toupper $range]" }
}
foreach case {"0 FAST" "0 SLOW" "0 TURBO" "8 FAST" "8 SLOW" "8 TURBO" "15 FAST" "15 SLOW" "15 TURBO"} {
    result "bits checked at code $case" [expr {$case in $received}] "($received)"
}

# TR is 0 in power-down, and TRIM moves both in power-down and while receiving
set moves {}
set previous ""
foreach {time pd range turbo trim} [ctrl_bench::steps] {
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
foreach name {vpd vrange vturbo vtrim3 vtrim2 vtrim1 vtrim0 isignal .tran} {
    result "stimulus holds $name" [regexp -line "^[string map {. \\.} $name] " $text]
}
result "stimulus starts at code 8" \
    [expr {[regexp {vtrim3 trim3 0 pwl\(\n\+ 0 1.2 } $text] && [regexp {vtrim0 trim0 0 pwl\(\n\+ 0 0.0 } $text]}]
result "stimulus runs to the last step" [regexp -line {^\.tran 0\.05n 12250n$} $text]
set turbo [string map {"\n+" ""} [lindex [regexp -inline {vturbo turbo 0 pwl\([^)]*\)} $text] 0]]
result "TURBO source rises at 3250 ns" [regexp { 3250n 0\.0 3250\.5n 1\.2 3550n 1\.2 } $turbo] "($turbo)"

# The photocurrent: 40 uA at 1 ns a bit in TURBO, 20 uA at 2 ns in FAST, 4 uA at 10 ns in SLOW
regexp {isignal 0 in pwl\(\n(.*?)\)} $text -> points
set points [regexp -all -inline {\S+} [string map {+ " "} $points]]
proc levels_between {points from to} {
    set seen {}
    foreach {time value} $points {
        set t [string trimright $time n]
        if {$t >= $from && $t < $to} { lappend seen $value }
    }
    return [lsort -unique -real $seen]
}
proc two_levels {levels high} {
    return [expr {[llength $levels] == 2 && [lindex $levels 0] == 0 && abs([lindex $levels 1] - $high) < 1e-12}]
}
proc edges_between {points from to} {
    set times {}
    foreach {time value} $points {
        set t [string trimright $time n]
        if {$t >= $from && $t < $to} { lappend times $t }
    }
    return $times
}
result "TURBO swing 40 uA" [two_levels [levels_between $points 3550 4350] 40e-6] "([levels_between $points 3550 4350])"
result "FAST swing 20 uA" [two_levels [levels_between $points 300 950] 20e-6] "([levels_between $points 300 950])"
result "SLOW swing 4 uA" [two_levels [levels_between $points 1550 2650] 4e-6] "([levels_between $points 1550 2650])"
set edges [edges_between $points 3550 4350]
set whole 1
foreach {rise settled} $edges {
    set bits [expr {($rise - 3550) / 1.0}]
    if {abs($bits - round($bits)) > 1e-6 || abs($settled - $rise - 0.1) > 1e-6} { set whole 0 }
}
result "TURBO edges on a 1 ns grid, 0.1 ns long" $whole "([lrange $edges 0 9])"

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

# A right record on a 0.5 ns grid: DOUT the segment's PRBS7 1 ns late and
# low in power-down, each TR line its bit of the code 1 ns after each step
proc right_record {} {
    set plan [ctrl_bench::plan]
    set vectors [dict create time {} v(dout) {} v(tr3) {} v(tr2) {} v(tr1) {} v(tr0) {}]
    set bits [prbs7::bits 2000]
    set next 0
    set late ""
    set lagging 0
    for {set tick 0} {$tick <= 2 * [lindex $plan end 0]} {incr tick} {
        set t [expr {$tick / 2.0}]
        while {$next < [llength $plan] && [lindex $plan $next 0] <= $t} {
            set now [lindex $plan $next]
            if {[lindex $now 4]} { set segment_start [lindex $now 0] }
            incr next
        }
        while {$lagging < [llength $plan] && [lindex $plan $lagging 0] <= $t - 1} {
            set late [lindex $plan $lagging]
            incr lagging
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

# The step in force at time t (s), or "" before the first
proc step_at {t} {
    set found ""
    foreach step [ctrl_bench::plan] {
        if {[lindex $step 0] * 1e-9 <= $t} { set found $step }
    }
    return $found
}

# Judge a changed record; returns the failures
proc judge {name vectors} {
    global scratch
    return [dict get [ctrl_bench::check [write_record [file join $scratch $name.raw] $vectors] 1.2] failures]
}

set right [right_record]
set figures [ctrl_bench::check [write_record [file join $scratch ctrl_right.raw] $right] 1.2]
result "a right record passes every check" [expr {[dict get $figures failures] == 0}] "($figures)"
result "a right record has 60 checks" [expr {[dict get $figures checks] == 60}] "($figures)"

# TR1 stuck low fails at the eight steps that receive with codes 15, 10 or 6
set stuck $right
dict set stuck v(tr1) [lrepeat [llength [dict get $right v(tr1)]] 0.0]
set failures [judge ctrl_stuck $stuck]
result "TR1 stuck low fails eight checks" [expr {$failures == 8}] "($failures failures)"

# The record with one vector rewritten point by point; command takes the
# time (s) and the value and returns the new value
proc altered {record vector command} {
    set values {}
    foreach t [dict get $record time] value [dict get $record $vector] {
        lappend values [{*}$command $t $value]
    }
    dict set record $vector $values
    return $record
}

# TR3 following TRIM3 in power-down fails at the eleven power-down steps
# with codes 8, 15 or 10
set leaking [altered $right v(tr3) {apply {{t value} {
    set step [step_at [expr {$t - 1e-9}]]
    expr {$step ne "" && [lindex $step 1] ? 1.2 * ([lindex $step 3] >> 3) : $value}
}}}]
set failures [judge ctrl_leaking $leaking]
result "TR3 high in power-down fails eleven checks" [expr {$failures == 11}] "($failures failures)"

# DOUT high through one power-down window fails one check
set enabled [altered $right v(dout) {apply {{t value} {
    expr {$t >= 11.1e-6 && $t <= 11.3e-6 ? 1.2 : $value}
}}}]
set failures [judge ctrl_enabled $enabled]
result "DOUT high in power-down fails one check" [expr {$failures == 1}] "($failures failures)"

# DOUT held low wherever TURBO is selected fails the eight TURBO checks
set disabled [altered $right v(dout) {apply {{t value} {
    expr {[lindex [step_at $t] 2] eq "turbo" ? 0.0 : $value}
}}}]
set failures [judge ctrl_turbo_low $disabled]
result "DOUT low in TURBO fails eight checks" [expr {$failures == 8}] "($failures failures)"

# TURBO's bits at FAST's rate, 2 ns a bit from the segment's start, fail the
# eight TURBO checks
set sent [prbs7::bits 2000]
set slower [altered $right v(dout) {apply {{t value} {
    set step [step_at $t]
    if {[lindex $step 2] ne "turbo" || [lindex $step 1]} {
        return $value
    }
    foreach candidate [ctrl_bench::plan] {
        if {[lindex $candidate 4] && [lindex $candidate 0] * 1e-9 <= $t} { set start [lindex $candidate 0] }
    }
    set index [expr {int(floor(($t * 1e9 - 1 - $start) / 2.0))}]
    expr {$index >= 0 ? 1.2 * [lindex $::sent $index] : 0.0}
}}}]
set failures [judge ctrl_turbo_slower $slower]
result "TURBO at FAST's rate fails eight checks" [expr {$failures == 8}] "($failures failures)"

# DOUT still wrong 310 ns after the release into TURBO at 3550 ns fails that check alone
set late_wake [altered $right v(dout) {apply {{t value} {
    expr {$t > 3.5502e-6 && $t < 3.86e-6 ? 1.2 - $value : $value}
}}}]
set failures [judge ctrl_late_wake $late_wake]
result "DOUT wrong 310 ns after release fails one check" [expr {$failures == 1}] "($failures failures)"

# Refuse a record without DOUT or a TR line, or one that ends early
fails "record without DOUT fails" {ctrl_bench::check [file join $cases noise_white.spectrum] 1.2} "*Transient*"
set missing [dict remove $right v(tr2)]
fails "record without TR2 fails" {judge ctrl_missing $missing} "*no vector v(tr2)*"
set short [dict create]
dict for {name values} $right {
    dict set short $name [lrange $values 0 14000]
}
fails "record that ends early fails" {judge ctrl_short $short} "*record ends at 7000 ns*"
