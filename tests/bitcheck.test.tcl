# Bit checker tests

source [file join $root tools bitcheck.tcl]

# Write a synthetic record of a range (fast unless given) and simulate it
proc make_record {folder args} {
    set options [dict merge {flip -1 invert 0 stuck_ns 0 ref 0.48 range fast} $args]
    file mkdir $folder
    set plan [prbs7::plan [dict get $options range]]
    set ui [dict get $plan ui_ns]
    set release [dict get $plan release_ns]
    set bits [prbs7::sequence $plan]
    if {[dict get $options flip] >= 0} {
        set index [dict get $options flip]
        lset bits $index [expr {1 - [lindex $bits $index]}]
    }

    # Output is 1.3 UI late with 0.1 UI edges, TIA output 0.4 UI late
    set dout {}
    set out {}
    set level 0
    set previous 0
    set index 0
    foreach bit $bits {
        set t [expr {$release + ($index + 1.3) * $ui}]
        set value [expr {[dict get $options invert] ? 1 - $bit : $bit}]
        if {$t < $release + [dict get $options stuck_ns]} {
            set value 1
        }
        if {$value != $level} {
            lappend dout [format %.4fn $t] [expr {1.2 * $level}] [format %.4fn [expr {$t + 0.1 * $ui}]] [expr {1.2 * $value}]
            set level $value
        }
        set t [expr {$release + ($index + 0.4) * $ui}]
        if {$bit != $previous} {
            lappend out [format %.4fn $t] [expr {0.55 - 0.14 * $previous}] [format %.4fn [expr {$t + 0.2 * $ui}]] [expr {0.55 - 0.14 * $bit}]
            set previous $bit
        }
        incr index
    }
    set stop [expr {$release + ($index + 12) * $ui}]
    set channel [open [file join $folder pattern.spice] w]
    puts $channel "* synthetic record"
    puts $channel ".tran [expr {10 * $ui}]p ${stop}n"
    puts $channel "vdout dout 0 pwl(0 0 $dout)"
    puts $channel "vout out 0 pwl(0 0.55 $out)"
    puts $channel "vref ref 0 [dict get $options ref]"
    close $channel
    simulate_case bitcheck_record.spice $folder record.spice
    return [file join $folder record.raw]
}

# Check a clean record
set record [make_record [file join $scratch bitcheck clean]]
set figures [bitcheck::check $record fast 1.2 tia_out tia_ref]
puts "  clean: $figures"
near "known pattern gives no error" [dict get $figures errors] 0 0
near "eye width of a clean record" [dict get $figures eye_width_ui] 0.98 1.0
near "eye height at a centred threshold" [dict get $figures eye_height_mv] 139 141
near "latency found" [dict get $figures latency_ui] 1.8 1.9
near "recovery after a one at mid-edge" [dict get $figures recovery_ui] 0.49 0.51
near "onset of a one at mid-edge" [dict get $figures onset_ui] 0.49 0.51

# Check a single flipped bit in the PRBS part
set record [make_record [file join $scratch bitcheck flipped] flip 210]
set figures [bitcheck::check $record fast 1.2 tia_out tia_ref]
puts "  flipped: $figures"
near "one flipped bit is one error" [dict get $figures errors] 1 1

# Check that inverted polarity is not accepted
set record [make_record [file join $scratch bitcheck inverted] invert 1]
set figures [bitcheck::check $record fast 1.2 tia_out tia_ref]
puts "  inverted: $figures"
near "inverted polarity counts as errors" [dict get $figures errors] 60 1000

# Check an off-centre threshold
set record [make_record [file join $scratch bitcheck offset] ref 0.50]
set figures [bitcheck::check $record fast 1.2 tia_out tia_ref]
near "eye height with the threshold 20 mV high" [dict get $figures eye_height_mv] 99 101
near "recovery later with the threshold high" [dict get $figures recovery_ui] 0.52 0.54
near "onset earlier with the threshold high" [dict get $figures onset_ui] 0.46 0.48

# Check wake-up of an output stuck at one (zeros 151 to 157 are lost when it sticks to 320 ns)
set record [make_record [file join $scratch bitcheck stuck250] stuck_ns 250]
set figures [bitcheck::check $record fast 1.2 tia_out tia_ref]
puts "  stuck to 250 ns: $figures"
near "stuck output inside the window leaves no error" [dict get $figures errors] 0 0
near "wake-up at the first correct zero" [dict get $figures wake_ns] 249.9 250.1
set record [make_record [file join $scratch bitcheck stuck320] stuck_ns 320]
set figures [bitcheck::check $record fast 1.2 tia_out tia_ref]
puts "  stuck to 320 ns: $figures"
near "stuck output past the window is errors" [dict get $figures errors] 4 4
near "late wake-up is past the window" [dict get $figures wake_ns] 300.1 340

# Check a TURBO record in its own range, in the fast one, and through the
# command line's environment, which picks TURBO over RANGE as the receiver does
set record [make_record [file join $scratch bitcheck turbo] range turbo]
set figures [bitcheck::check $record turbo 1.2 tia_out tia_ref]
puts "  turbo: $figures"
near "TURBO pattern gives no error" [dict get $figures errors] 0 0
near "TURBO eye width" [dict get $figures eye_width_ui] 0.98 1.0
near "TURBO latency in its own UI" [dict get $figures latency_ui] 1.8 1.9
fails "TURBO record read as FAST fails" {bitcheck::check $record fast 1.2 tia_out tia_ref} "*before the last bit*"
set saved [array get env]
array set env [list SIGNOFF_DIR [file dirname $record] SIGNOFF_FAST 1 SIGNOFF_TURBO 1 SIGNOFF_VDD 1.2]
file copy -force $record [file join [file dirname $record] prbs.raw]
set code [catch {exec tclsh [file join $root tools bitcheck.tcl] 2>@1} message]
result "command line takes TURBO over RANGE" [expr {$code == 0 && [string match "*(turbo range)*errors = 0*" $message]}] "($message)"
set env(SIGNOFF_TURBO) 0
set code [catch {exec tclsh [file join $root tools bitcheck.tcl] 2>@1} message]
result "command line reads TURBO low as FAST" [expr {$code == 1 && [string match "*(fast range)*before the last bit*" $message]}] "($message)"
array unset env SIGNOFF_*
array set env $saved

# Check defective files
set clean [file join $scratch bitcheck clean record.raw]
set cut [file join $scratch bitcheck truncated.raw]
set channel [open $clean rb]
set bytes [read $channel]
close $channel
set channel [open $cut wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel
fails "truncated raw file fails" {bitcheck::check $cut fast 1.2 tia_out tia_ref} "*truncated*"
set garbled [file join $scratch bitcheck garbled.raw]
set channel [open $garbled wb]
puts -nonewline $channel [regsub {No\. Points: *\d+} $bytes {No. Points: many}]
close $channel
fails "garbled raw header fails" {bitcheck::check $garbled fast 1.2 tia_out tia_ref} "*no variable or point count*"
fails "missing raw file fails" {bitcheck::check [file join $scratch bitcheck none.raw] fast 1.2 tia_out tia_ref} "*does not exist*"
set code [catch {exec tclsh [file join $root tools bitcheck.tcl] -raw $cut -range fast -vdd 1.2 2>@1} message]
result "checker exits non-zero on a truncated file" [expr {$code == 1 && [string match "*truncated*" $message]}] "($message)"
