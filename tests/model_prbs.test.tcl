# Model PRBS checker tests

source [file join $root model tools model_prbs.tcl]

# Build a record of 20 samples per UI, delayed by a number of samples
proc record {bits delay level} {
    set samples [lrepeat $delay [expr {-$level}]]
    foreach bit $bits {
        for {set phase 0} {$phase < 20} {incr phase} {
            lappend samples [expr {$bit ? $level : -$level}]
        }
    }
    lappend samples {*}[lrepeat 200 [expr {-$level}]]
    return $samples
}

lassign [modelprbs::pattern 7] bits period
result "PRBS7 pattern holds settling, one period and a tail" \
    [expr {$period == 127 && [llength $bits] == 20 + 127 + 16 && [lrange $bits 20 26] eq {1 1 1 1 1 1 1}}]

# A clean record delayed by 1.3 UI
set samples [record $bits 26 0.5]
set found [modelprbs::count $samples $bits 20 20 127 6]
puts "  delayed: $found"
result "clean record has no errors" [expr {[dict get $found errors] == 0}]
near "delay found within the eye" [dict get $found delay] 0.8 1.75
near "opening of a clean record" [dict get $found opening] 0.999 1.001

# One bit flipped in the middle of the pattern
set flipped $samples
set index [expr {26 + 80 * 20 + 10}]
for {set offset -10} {$offset < 10} {incr offset} {
    lset flipped [expr {$index + $offset}] [expr {-[lindex $flipped [expr {$index + $offset}]]}]
}
set found [modelprbs::count $flipped $bits 20 20 127 6]
result "one flipped bit is one error" [expr {[dict get $found errors] == 1}] "(got $found)"
result "a closed eye has no positive opening" [expr {[dict get $found opening] <= 0}]

# An inverted output is never read with its polarity turned
set inverted {}
foreach value $samples {
    lappend inverted [expr {-$value}]
}
set found [modelprbs::count $inverted $bits 20 20 127 6]
result "inverted output counts errors" [expr {[dict get $found errors] > 50}] "(got $found)"

# A record too short for the longest delay fails
fails "short record fails" {modelprbs::count [lrange $samples 0 1000] $bits 20 20 127 6} "*record ends*"

# The command refuses a pattern it does not know
set code [catch {exec env MODEL_PRBS_PATTERN=9 tclsh [file join $root model tools model_prbs.tcl] -header x -netlist x \
    -dir [file join $scratch model_prbs] -corner tt -vdd 1.2 -range fast -ipp 20e-6 2>@1} message]
result "unknown pattern exits non-zero" [expr {$code == 1 && [string match "*PRBS9*" $message]}] "($message)"
