# Noise integrator tests

source [file join $root tools noise.tcl]

# Integrate a white density of 10 pA per root hertz
set figures [noise::figures [file join $cases noise_white.spectrum] 350e6]
puts "  white: $figures"
near "white noise to 350 MHz" [dict get $figures irn_na] 186.9 187.3
near "transimpedance from the two spectra" [dict get $figures ztia_kohm] 11.99 12.01
set figures [noise::figures [file join $cases noise_white.spectrum] 70e6]
near "white noise to 70 MHz" [dict get $figures irn_na] 83.58 83.74

# Integrate a density rising in proportion to frequency
set figures [noise::figures [file join $cases noise_fsquared.spectrum] 350e6]
puts "  rising: $figures"
near "f-squared noise to 350 MHz" [dict get $figures irn_na] 37.76 37.84

# Take the band from the range in signoff's environment, TURBO over RANGE
set saved [array get env]
array set env [list SIGNOFF_DIR $scratch SIGNOFF_FAST 1 SIGNOFF_TURBO 1]
file copy -force [file join $cases noise_white.spectrum] [file join $scratch noise.raw]
set code [catch {exec tclsh [file join $root tools noise.tcl] 2>@1} message]
result "TURBO integrates to 700 MHz" [expr {$code == 0 && [regexp {irn_na = 264\.[4-7]} $message] && [string match "*band_mhz = 700*" $message]}] "($message)"
set env(SIGNOFF_TURBO) 0
set code [catch {exec tclsh [file join $root tools noise.tcl] 2>@1} message]
result "FAST integrates to 350 MHz" [expr {$code == 0 && [string match "*band_mhz = 350*" $message]}] "($message)"
set env(SIGNOFF_FAST) 0
array unset env SIGNOFF_TURBO
set code [catch {exec tclsh [file join $root tools noise.tcl] 2>@1} message]
result "SLOW integrates to 70 MHz" [expr {$code == 0 && [string match "*band_mhz = 70" $message]}] "($message)"
array unset env SIGNOFF_*
array set env $saved

# Refuse damaged or short input
fails "garbled spectrum fails" {noise::figures [file join $cases noise_garbled.spectrum] 350e6} "*no number*"
fails "missing spectrum fails" {noise::figures [file join $cases none.spectrum] 350e6} "*does not exist*"
fails "band beyond the spectrum fails" {noise::figures [file join $cases noise_white.spectrum] 2e9} "*does not reach*"
set code [catch {exec tclsh [file join $root tools noise.tcl] -raw [file join $cases noise_garbled.spectrum] -band 350e6 2>@1} message]
result "integrator exits non-zero on a garbled file" [expr {$code == 1}] "($message)"
