# Loop gain step tests

source [file join $root tools loopgain.tcl]

# Return the phase margin of a0 k / ((1 + s/p1)(1 + s/p2)) by bisection
proc expected_margin {a0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / hypot(1.0, $f / $p1) / hypot(1.0, $f / $p2)}]
        if {$magnitude > 1.0} { set low $f } else { set high $f }
    }
    set pi [expr {acos(-1)}]
    return [list [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}] $f]
}

# Simulate the two-pole case and run the step on it
proc simulate_loop {name a0 p1 p2} {
    global scratch
    set folder [file join $scratch loopgain $name]
    file mkdir $folder
    set channel [open [file join $folder loop_params.spice] w]
    puts $channel ".param a0=$a0 p1=$p1 p2=$p2"
    close $channel
    simulate_case loop_two_pole.spice $folder loop.spice
    return [loopgain::figures [file join $folder tian_v.raw] [file join $folder tian_i.raw]]
}

# Loaded two-pole loops with known margins (the probe sees 10 kOhm against 1 kOhm)
foreach {name a0 p1 p2} {wide 110 1e6 300e6 tight 1100 1e6 100e6} {
    set figures [simulate_loop $name $a0 $p1 $p2]
    lassign [expected_margin [expr {$a0 * 10.0 / 11.0}] $p1 $p2] margin crossing
    puts "  $name: $figures (expected [format %.2f $margin] degrees at [format %.2f [expr {$crossing / 1e6}]] MHz)"
    near "$name loop phase margin" [dict get $figures pm_deg] [expr {$margin - 0.5}] [expr {$margin + 0.5}]
    near "$name loop crossover" [dict get $figures ugf_mhz] [expr {$crossing / 1e6 * 0.99}] [expr {$crossing / 1e6 * 1.01}]
    near "$name loop gain at DC" [dict get $figures t0_db] [expr {20 * log10($a0 * 10.0 / 11.0) - 0.05}] [expr {20 * log10($a0 * 10.0 / 11.0) + 0.05}]
}

# A loop below 0 dB everywhere reports 180 degrees and its DC gain
set figures [simulate_loop low 0.5 1e6 100e6]
puts "  low: $figures"
near "loop below 0 dB reports 180 degrees" [dict get $figures pm_deg] 180 180
near "loop below 0 dB reports its DC gain" [dict get $figures t0_db] -6.90 -6.80
result "loop below 0 dB says so" [string match "*below 0 dB*" [dict get $figures note]]

# Build a loop gain from magnitude and phase points
proc synthetic {points} {
    set pi [expr {acos(-1)}]
    set frequencies {}
    set gains {}
    foreach {f magnitude phase} $points {
        lappend frequencies $f
        lappend gains [list [expr {$magnitude * cos($phase * $pi / 180)}] [expr {$magnitude * sin($phase * $pi / 180)}]]
    }
    return [list $frequencies $gains]
}

# Pick the worst of three crossings, in both orders
lassign [synthetic {1e5 20 0 1e6 10 -140 1e7 0.5 -140 1e8 2 -110 1e9 0.1 -110}] frequencies gains
set figures [loopgain::margin $frequencies $gains]
near "worst crossing first" [dict get $figures pm_deg] 39.99 40.01
near "crossover of the worst crossing first" [dict get $figures ugf_mhz] 1.0 10.0
lassign [synthetic {1e5 20 0 1e6 10 -110 1e7 0.5 -110 1e8 2 -140 1e9 0.1 -140}] frequencies gains
set figures [loopgain::margin $frequencies $gains]
near "worst crossing last" [dict get $figures pm_deg] 39.99 40.01
near "crossover of the worst crossing last" [dict get $figures ugf_mhz] 100.0 1000.0

# Closed-loop bandwidth of a 100 MHz single pole
set frequencies {}
set responses {}
for {set k 0} {$k <= 80} {incr k} {
    set f [expr {1e6 * pow(10, $k / 20.0)}]
    lappend frequencies $f
    lappend responses [response::ratio {7000.0 0.0} [list 1.0 [expr {$f / 100e6}]]]
}
lassign [loopgain::bandwidth $frequencies $responses] corner low
near "closed-loop bandwidth of one pole" [expr {$corner / 1e6}] 99 101
near "closed-loop transimpedance" $low 6999 7001

# Refuse damaged input
fails "missing loop run fails" {loopgain::figures [file join $scratch loopgain none.raw] [file join $scratch loopgain none.raw]} "*does not exist*"
set cut [file join $scratch loopgain truncated.raw]
set channel [open [file join $scratch loopgain wide tian_i.raw] rb]
set bytes [read $channel]
close $channel
set channel [open $cut wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] - 100}]]
close $channel
fails "truncated loop run fails" {loopgain::figures [file join $scratch loopgain wide tian_v.raw] $cut} "*truncated*"
