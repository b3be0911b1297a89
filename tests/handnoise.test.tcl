# Hand noise model tests

source [file join $root doc tools handnoise.tcl]

# Check each term on round inputs worked out by hand: at 300 K, 4kT is
# 1.65678e-20 J, so 1 kOhm and B = 1/0.56 GHz give 4kT/R I2 B = 1.65678e-14 A^2
set terms [handnoise::terms 1e-3 1e-18 1e3 0 [expr {1e9 / 0.56}] 1.0 300.0]
puts "  feedback alone: $terms"
near "feedback term, 4kT/R_F I2 B" [expr {[dict get $terms feedback] * 1e9}] 128.70 128.77

# 4kT gamma/g_m (2 pi C_T)^2 I3 B^3 with B^3 = 1/0.087 (1e27), 1 mS and
# 1 pF: 1.65678e-17 x 3.94784e-23 x 1e27 = 6.54065e-13 A^2
set terms [handnoise::terms 1e-3 1e-12 1e30 0 [expr {pow(1e27 / 0.087, 1.0 / 3.0)}] 1.0 300.0]
near "channel term, 4kT gamma/g_m (2 pi C_T)^2 I3 B^3" [expr {[dict get $terms channel] * 1e9}] 808.7 808.8
near "channel term dominates total" [expr {[dict get $terms total] / [dict get $terms channel]}] 1.0 1.0001

# 2 q I_dark I2 B with 1 uA and I2 B = 1 GHz: 3.20435e-16 A^2
set terms [handnoise::terms 1e-3 1e-15 1e30 1e-6 [expr {1e9 / 0.56}] 1.0 300.0]
near "dark term, 2 q I_dark I2 B" [expr {[dict get $terms dark] * 1e9}] 17.90 17.91

# Gamma and bit rate scale the channel term as sqrt(gamma) and B^1.5
set one [dict get [handnoise::terms 5e-3 300e-15 7e3 1e-9 500e6 1.0 300.0] channel]
set two [dict get [handnoise::terms 5e-3 300e-15 7e3 1e-9 500e6 2.0 300.0] channel]
near "channel term grows as sqrt(gamma)" [expr {$two / $one}] 1.4142 1.4143
set slow [dict get [handnoise::terms 5e-3 300e-15 7e3 1e-9 100e6 1.0 300.0] channel]
near "channel term grows as B^1.5" [expr {$one / $slow}] 11.180 11.181
set turbo [handnoise::terms 5e-3 300e-15 7e3 1e-9 1e9 1.0 300.0]
near "TURBO channel term against FAST, 2^1.5" [expr {[dict get $turbo channel] / $one}] 2.8284 2.8285

# TURBO at tt from the datasheet's case: 7.2999 mS, 327.284 fF, 1.5436 kOhm,
# 1 nA, 1 Gb/s, 300.15 K give 28.90, 77.55 and 0.4236 nA, 82.76 nA in all
set turbo [handnoise::terms 7.29995e-3 327.284e-15 1543.63 1e-9 1e9 1.0 300.15]
near "TURBO channel term at tt" [expr {[dict get $turbo channel] * 1e9}] 28.89 28.91
near "TURBO feedback term at tt" [expr {[dict get $turbo feedback] * 1e9}] 77.54 77.56
near "TURBO dark term at tt" [expr {[dict get $turbo dark] * 1e9}] 0.4235 0.4237
near "TURBO total at tt" [expr {[dict get $turbo total] * 1e9}] 82.75 82.77

# Sensitivity of 2 Q i_n at Q = 7.04
near "sensitivity of 100 nA rms" [expr {[handnoise::sensitivity 100e-9 7.04] * 1e6}] 1.4079 1.4081

# Refuse missing or unphysical inputs
fails "zero g_m fails" {handnoise::terms 0 1e-12 1e3 0 1e9 1.0 300.0} "*g_m must be*"
fails "garbled C_T fails" {handnoise::terms 1e-3 abc 1e3 0 1e9 1.0 300.0} "*C_T must be*"
fails "negative dark current fails" {handnoise::terms 1e-3 1e-12 1e3 -1e-9 1e9 1.0 300.0} "*I_dark must be*"
fails "empty noise for the sensitivity fails" {handnoise::sensitivity "" 7.04} "*must be a positive*"
