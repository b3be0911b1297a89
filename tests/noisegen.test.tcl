# Noise current generator tests

source [file join $root model tools noisegen.tcl]

# Fit a white density of 10 pA per root hertz
set fit [noisegen::spectrum [file join $cases noise_white.spectrum] 1e6 1e9]
puts "  white: $fit"
near "white density recovered" [expr {[dict get $fit white] / 1e-22}] 0.999 1.001
near "no rising part in white noise" [expr {[dict get $fit rise] * 1e18 * 1e18 / 1e-22}] 0 1e-6

# Fit a density rising in proportion to frequency
set fit [noisegen::spectrum [file join $cases noise_fsquared.spectrum] 1e6 1e9]
puts "  rising: $fit"
near "fitted shape of rising noise" [expr {[dict get $fit rms_shape] / [dict get $fit rms_spectrum]}] 0.99 1.01
near "drawn rms equals the spectrum's" [expr {[dict get $fit rms_fit] / [dict get $fit rms_spectrum]}] 0.9999 1.0001

# Draw white samples, 0.1 ns apart, and compare their variance
set values [noisegen::samples 1e-22 0 1e-10 100000 7]
set sum 0.0
foreach value $values { set sum [expr {$sum + $value * $value}] }
near "white samples carry white/(2 step)" [expr {$sum / [llength $values] / 5e-13}] 0.98 1.02

# Draw the rising part alone; a difference of two draws doubles the variance
set values [noisegen::samples 0 1e-40 1e-10 100000 7]
set sum 0.0
foreach value $values { set sum [expr {$sum + $value * $value}] }
set expected [expr {2.0 * 1e-40 / 2e-10 / pow(6.283185307179586e-10, 2)}]
near "rising samples carry their variance" [expr {$sum / [llength $values] / $expected}] 0.98 1.02

# Repeat for one seed, differ for another
result "one seed repeats" [expr {[noisegen::samples 1e-22 1e-40 1e-10 50 3] eq [noisegen::samples 1e-22 1e-40 1e-10 50 3]}]
result "another seed differs" [expr {[noisegen::samples 1e-22 1e-40 1e-10 50 3] ne [noisegen::samples 1e-22 1e-40 1e-10 50 4]}]

# Refuse damaged or short input
fails "garbled spectrum fails" {noisegen::spectrum [file join $cases noise_garbled.spectrum] 1e6 1e9} "*no number*"
fails "band with too few points fails" {noisegen::spectrum [file join $cases noise_white.spectrum] 1.01e6 1.02e6} "*spectrum points*"
set code [catch {exec tclsh [file join $root model tools noisegen.tcl] -raw [file join $cases noise_garbled.spectrum] -high 1e9 -step 1e-10 -stop 1e-8 -out [file join $scratch garbled.noise] 2>@1} message]
result "generator exits non-zero on a garbled file" [expr {$code == 1}] "($message)"

# PRBS15 for the model's long patterns: a full period, balanced, and periodic
source [file join $root tools prbs7.tcl]
set bits [prbs7::bits15 32867]
set ones 0
foreach bit [lrange $bits 0 32766] { incr ones $bit }
result "PRBS15 period holds 16384 ones" [expr {$ones == 16384}] "(got $ones)"
result "PRBS15 repeats after 32767 bits" [expr {[lrange $bits 32767 end] eq [lrange $bits 0 99]}]
