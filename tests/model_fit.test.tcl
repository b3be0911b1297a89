# Model fit tests

source [file join $root model tools model_fit.tcl]
set folder [file join $scratch model_fit]
file mkdir $folder

# Fit a second-order section of Q = 0.8 and one pole, both from ngspice
simulate_case model_fit_sections.spice $folder sections.spice
lassign [modelfit::ac [file join $folder sections.raw] section] frequencies section
set figures [fit::second_order $frequencies $section 800e6]
puts "  second order: $figures"
near "section Q recovered within 2%" [dict get $figures q] 0.784 0.816
near "section f_n recovered" [expr {[dict get $figures fn] / 1e6}] 498.26 508.33
near "section Z_T recovered" [expr {[dict get $figures zt] / 1e3}] 6.99 7.01
lassign [modelfit::ac [file join $folder sections.raw] pole] frequencies pole
set figures [fit::one_pole $frequencies $pole 1.5e9]
puts "  one pole: $figures"
near "pole gain recovered" [dict get $figures gain] 3.99 4.01
near "pole frequency recovered" [expr {[dict get $figures fp] / 1e6}] 990 1010

# Widen the band of a stage that is flat over it: flat to 80 MHz, then a
# pole at 700 MHz
set flatFrequencies {}
set flat {}
for {set decade 0} {$decade <= 40} {incr decade} {
    set f [expr {1e6 * pow(10.0, $decade / 10.0)}]
    lappend flatFrequencies $f
    if {$f <= 80e6} {
        lappend flat {4.0 0.0}
    } else {
        lappend flat [response::ratio {4.0 0.0} [list 1.0 [expr {$f / 700e6}]]]
    }
}
set figures [fit::one_pole $flatFrequencies $flat 80e6]
puts "  flat stage: $figures"
near "pole of a stage flat over the band" [expr {[dict get $figures fp] / 1e6}] 630 770

# Fit the limit of a tanh transfer
set inputs {}
set outputs {}
for {set step -100} {$step <= 100} {incr step} {
    lappend inputs [expr {$step * 2e-3}]
    lappend outputs [expr {0.25 * tanh(3.5 * $step * 2e-3 / 0.25)}]
}
set figures [fit::limit $inputs $outputs 3.5]
near "tanh limit recovered" [dict get $figures limit] 0.2499 0.2501

# Refuse garbled or unfit input
fails "garbled response fails" {
    lassign [modelfit::ac [file join $cases model_fit_garbled.ac] section] frequencies section
    fit::second_order $frequencies $section 1e9
} "*does not fit a second-order section*"
fails "one pole refuses a second-order section" {fit::one_pole $frequencies $section 1e9 0.01} "*does not fit one pole*"
fails "garbled DC transfer fails" {fit::limit {0 1 2} {0 x 2} 1.0} "*no number*"
fails "falling frequencies fail" {fit::second_order {1e6 1e5 1e7} {{1 0} {1 0} {1 0}} 1e9} "*does not rise*"
set code [catch {exec env -u SIGNOFF_HEADER tclsh [file join $root model tools model_fit.tcl] 2>@1} message]
result "fit exits non-zero outside signoff without options" [expr {$code == 1 && [string match "*no value for*" $message]}] "($message)"

# Read a command line as model_fit and model_prbs do: the environment over
# the defaults and the arguments over both, so any two swapped lose a value
set ::env(GALIA_TEST_B) environment-b
set ::env(GALIA_TEST_C) environment-c
set options [modelfit::options {-a default-a -b default-b -c default-c -d ""} {-b GALIA_TEST_B -c GALIA_TEST_C} {-c argument-c} {-d}]
result "defaults, environment and arguments in order" [expr {$options eq {-a default-a -b environment-b -c argument-c -d {}}}] "(got $options)"
fails "missing value names its option" {modelfit::options {-a "" -b x} {} {}} "no value for -a *"
fails "unknown option lists the known ones" {modelfit::options {-a 1 -b 2} {} {-z 3}} "unknown option '-z' (use -a, -b)"
unset ::env(GALIA_TEST_B) ::env(GALIA_TEST_C)
result "range given as 1.0 is fast" [expr {[modelfit::range 1.0] eq "fast"}]
result "range given as 0 is slow" [expr {[modelfit::range 0] eq "slow"}]
result "range named slow stays slow" [expr {[modelfit::range slow] eq "slow"}]
result "turbo given as 1.0 overrides fast" [expr {[modelfit::range 1.0 1.0] eq "turbo"}]
result "turbo given as 1 overrides slow" [expr {[modelfit::range 0 1] eq "turbo"}]
result "turbo given as 0 leaves fast" [expr {[modelfit::range 1 0.0] eq "fast"}]
result "range named turbo stays turbo" [expr {[modelfit::range turbo] eq "turbo"}]
fails "range of 2 fails" {modelfit::range 2} "range '2' is neither fast (1) nor slow (0) nor turbo"
fails "turbo of 2 fails" {modelfit::range 1 2} "turbo '2' is neither 1 nor 0"
fails "turbo that is no number fails" {modelfit::range 1 yes} "turbo 'yes' is neither 1 nor 0"

# Range inputs of the fit's decks: TURBO high in TURBO alone, RANGE low in SLOW alone
set sources [lrange [modelfit::supplies turbo] 1 2]
result "TURBO decks drive RANGE and TURBO high" [expr {$sources eq {{vrange range 0 {vdd}} {vturbo turbo 0 {vdd}}}}] "(got $sources)"
set sources [lrange [modelfit::supplies fast] 1 2]
result "FAST decks drive RANGE high and TURBO low" [expr {$sources eq {{vrange range 0 {vdd}} {vturbo turbo 0 0}}}] "(got $sources)"
set sources [lrange [modelfit::supplies slow] 1 2]
result "SLOW decks drive RANGE and TURBO low" [expr {$sources eq {{vrange range 0 0} {vturbo turbo 0 0}}}] "(got $sources)"
set sources [modelfit::model_inputs turbo 1.2]
result "the model in TURBO has FAST, TURBO and EN high" [expr {$sources eq {{vfast fast 0 1.2} {vturbo turbo 0 1.2} {ven en 0 1.2}}}] "(got $sources)"
set sources [modelfit::model_inputs slow 1.2]
result "the model in SLOW has FAST and TURBO low" [expr {$sources eq {{vfast fast 0 0} {vturbo turbo 0 0} {ven en 0 1.2}}}] "(got $sources)"

# Drive each TRIM bit of the fit's decks from the code, most significant first
modelfit::set_trim 12.0
set sources [lrange [modelfit::supplies fast] 4 end]
result "code 12 drives TRIM3 and TRIM2 high" [expr {$sources eq {{vtrim3 trim3 0 {vdd}} {vtrim2 trim2 0 {vdd}} {vtrim1 trim1 0 0} {vtrim0 trim0 0 0}}}] "(got $sources)"
modelfit::set_trim 3
set sources [lrange [modelfit::supplies slow] 4 end]
result "code 3 drives TRIM1 and TRIM0 high" [expr {$sources eq {{vtrim3 trim3 0 0} {vtrim2 trim2 0 0} {vtrim1 trim1 0 {vdd}} {vtrim0 trim0 0 {vdd}}}}] "(got $sources)"
fails "code 16 fails" {modelfit::set_trim 16} "trim code '16' is not a whole number from 0 to 15"
fails "code 2.5 fails" {modelfit::set_trim 2.5} "trim code '2.5' is not a whole number from 0 to 15"
modelfit::set_trim 8

# Run the compiled model with round parameters
set osdi [file join $root build model galia_rx.osdi]
result "compiled model present (make model)" [file exists $osdi]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nosdi $osdi"
close $channel
simulate_case model_rx.spice $folder model_rx.spice

# FAST: 1 kOhm, gain 2 and 2, Q = 0.8 at 100 MHz
lassign [modelfit::ac [file join $folder model_fast.raw] response] frequencies response
set figures [fit::second_order $frequencies $response 150e6]
puts "  model FAST: $figures"
near "model FAST Q" [dict get $figures q] 0.799 0.801
near "model FAST f_n, less the PA poles' phase at 100 GHz" [expr {[dict get $figures fn] / 1e6}] 99.7 100.3
near "model FAST gain" [dict get $figures zt] 3999 4001

# SLOW: 10 kOhm, Q = 0.6 at 20 MHz
lassign [modelfit::ac [file join $folder model_slow.raw] response] frequencies response
set figures [fit::second_order $frequencies $response 30e6]
puts "  model SLOW: $figures"
near "model SLOW Q" [dict get $figures q] 0.599 0.601
near "model SLOW gain" [dict get $figures zt] 9999 10001

# TURBO over either range: 500 Ohm, gain 3 and 1, Q = 0.7 at 300 MHz,
# PA poles at 1 THz
foreach over {slow fast} {
    lassign [modelfit::ac [file join $folder model_turbo_$over.raw] response] frequencies response
    set figures [fit::second_order $frequencies $response 450e6]
    puts "  model TURBO over [string toupper $over]: $figures"
    near "model TURBO Q over [string toupper $over]" [dict get $figures q] 0.699 0.701
    near "model TURBO f_n over [string toupper $over]" [expr {[dict get $figures fn] / 1e6}] 299 301
    near "model TURBO gain over [string toupper $over]" [dict get $figures zt] 1499 1501
}

# TURBO's threshold at 10 uA: the output crosses zero there, rising
set plot [raw::plot [raw::read [file join $folder model_turbo_dc.raw]] "DC*" model_turbo_dc.raw]
set crossing none
set previous ""
foreach current [raw::vector $plot i-sweep model_turbo_dc.raw] level [raw::vector $plot response model_turbo_dc.raw] {
    if {$previous ne "" && [lindex $previous 1] < 0 && $level >= 0} {
        lassign $previous before below
        set crossing [expr {1e6 * ($before + ($current - $before) * $below / ($below - $level))}]
    }
    set previous [list $current $level]
}
near "model TURBO output crosses zero rising at its threshold" $crossing 9.95 10.05

# DC transfer: threshold at 5 uA, limits of every stage
set plot [raw::plot [raw::read [file join $folder model_dc.raw]] "DC*" model_dc.raw]
set currents [raw::vector $plot i-sweep model_dc.raw]
set levels [raw::vector $plot response model_dc.raw]
set index 0
foreach current $currents {
    if {abs($current - 5e-6) < 1e-9} {
        break
    }
    incr index
}
near "model output zero at the threshold, to ngspice's voltage tolerance" [expr {abs([lindex $levels $index])}] 0 1e-5
set expected [expr {0.3 * tanh(2 * 0.5 * tanh(2 * 0.5 * tanh(1e3 * (1e-3 - 5e-6) / 0.5) / 0.5) / 0.3)}]
near "model output at 1 mA" [lindex $levels end] [expr {$expected - 1e-6}] [expr {$expected + 1e-6}]

# EN low holds the output at its negative limit
set log [open [file join $folder ngspice.log]]
set text [read $log]
close $log
regexp -line {^disabled = (\S+)} $text -> disabled
regexp -line {^level = (\S+)} $text -> level
near "EN low output at -V_P" [expr {[info exists disabled] ? $disabled : "none"}] -0.3001 -0.2999
near "output common mode" [expr {[info exists level] ? $level : "none"}] 0.5999 0.6001
regexp -line {^turbo_disabled = (\S+)} $text -> disabled
regexp -line {^turbo_level = (\S+)} $text -> level
near "EN low output in TURBO at its own -V_P" [expr {[info exists disabled] ? $disabled : "none"}] -0.4001 -0.3999
near "output common mode in TURBO" [expr {[info exists level] ? $level : "none"}] 0.6999 0.7001

# Settle on a long pulse while a file source sets a breakpoint every 0.2 ns;
# the model once stopped here on a timestep too small
set channel [open [file join $folder wobble.txt] w]
for {set index 0} {$index <= 1000} {incr index} {
    puts $channel [format "%.6e %.6e" [expr {$index * 0.2e-9}] [expr {1e-6 * sin($index * 2.3999)}]]
}
close $channel
set code [catch {simulate_case model_rx_tran.spice $folder model_rx_tran.spice} message]
set log [open [file join $folder ngspice.log]]
set text [read $log]
close $log
result "model transient settles on a long pulse" [expr {$code == 0 && ![regexp -nocase {too small|aborted} $text]}] "($message)"
set high none
set low none
regexp -line {^high = (\S+)} $text -> high
regexp -line {^low = (\S+)} $text -> low
near "output high at the end of the pulse" $high 0.7 0.8
near "output low after the pulse" $low -0.8 -0.7
