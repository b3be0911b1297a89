# Least-squares fits of stage responses

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools response.tcl]

namespace eval fit {}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular normal equations"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc fit::cost {residuals} {
    set sum 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt on a command that maps a parameter list to residuals.
# Returns {parameters cost}. Stopping is by iteration count only: a fit that
# has not settled within the count raises an error.
proc fit::levenberg {model parameters {iterations 200}} {
    set residuals [{*}$model $parameters]
    set cost [fit::cost $residuals]
    set count [llength $parameters]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Jacobian by forward differences
        set columns {}
        for {set k 0} {$k < $count} {incr k} {
            set step [expr {1e-7 * max(1.0, abs([lindex $parameters $k]))}]
            set shifted $parameters
            lset shifted $k [expr {[lindex $parameters $k] + $step}]
            set column {}
            foreach moved [{*}$model $shifted] value $residuals {
                lappend column [expr {($moved - $value) / $step}]
            }
            lappend columns $column
        }

        # normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        # raise the damping until a step lowers the cost
        set accepted 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal + $damping * max($diagonal, 1e-30)}]
            }
            set trial {}
            foreach value $parameters change [fit::solve $damped $gradient] {
                lappend trial [expr {$value + $change}]
            }
            set trialResiduals [{*}$model $trial]
            set trialCost [fit::cost $trialResiduals]
            if {$trialCost < $cost} {
                set accepted 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$accepted} {
            return [list $parameters $cost]
        }
        set gain [expr {($cost - $trialCost) / max($cost, 1e-300)}]
        set parameters $trial
        set residuals $trialResiduals
        set cost $trialCost
        set damping [expr {max($damping / 10.0, 1e-9)}]
        if {$gain < 1e-12} {
            return [list $parameters $cost]
        }
    }
    error "the fit did not settle in $iterations iterations"
}

# Residuals of a model response against data: log magnitude of their ratio
# in nepers, and with phase set its angle in radians
proc fit::log_residuals {models data phase} {
    set residuals {}
    foreach model $models value $data {
        set quotient [response::ratio $model $value]
        lappend residuals [expr {log([response::magnitude $quotient])}]
        if {$phase} {
            lappend residuals [expr {atan2([lindex $quotient 1], [lindex $quotient 0])}]
        }
    }
    return $residuals
}

# Z_T / (1 - (f/f_n)^2 + j f/(f_n Q)) at each frequency
proc fit::second_order_response {frequencies zt fn q} {
    set values {}
    foreach f $frequencies {
        set x [expr {$f / $fn}]
        lappend values [response::ratio [list $zt 0.0] [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]]
    }
    return $values
}

# A / (1 + j f/f_P) at each frequency
proc fit::one_pole_response {frequencies gain fp} {
    set values {}
    foreach f $frequencies {
        lappend values [response::ratio [list $gain 0.0] [list 1.0 [expr {$f / $fp}]]]
    }
    return $values
}

proc fit::second_order_residuals {frequencies data parameters} {
    lassign $parameters logZt logFn logQ
    return [fit::log_residuals [fit::second_order_response $frequencies [expr {exp($logZt)}] [expr {exp($logFn)}] [expr {exp($logQ)}]] $data 1]
}

proc fit::one_pole_residuals {frequencies data parameters} {
    lassign $parameters logGain logFp
    return [fit::log_residuals [fit::one_pole_response $frequencies [expr {exp($logGain)}] [expr {exp($logFp)}]] $data 0]
}

# Check frequencies and complex values for length, order and number
proc fit::check_response {frequencies responses} {
    if {[llength $frequencies] != [llength $responses]} {
        error "[llength $frequencies] frequencies against [llength $responses] responses"
    }
    set previous 0.0
    foreach f $frequencies value $responses {
        if {![string is double -strict $f] || $f <= $previous} {
            error "frequency '$f' is no number or does not rise"
        }
        if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "response '$value' at [format %g $f] Hz is no complex number"
        }
        set previous $f
    }
}

# Frequency at which the unwrapped phase first falls through a level, in log frequency
proc fit::phase_crossing {frequencies responses level} {
    set phases [response::phases $responses]
    for {set index 1} {$index < [llength $phases]} {incr index} {
        set p1 [lindex $phases [expr {$index - 1}]]
        set p2 [lindex $phases $index]
        if {$p1 > $level && $p2 <= $level} {
            set f1 [lindex $frequencies [expr {$index - 1}]]
            set f2 [lindex $frequencies $index]
            return [expr {$f1 * pow($f2 / $f1, ($p1 - $level) / ($p1 - $p2))}]
        }
    }
    error "the phase never falls through $level degrees"
}

# Points up to a frequency
proc fit::band {frequencies responses high} {
    set kept {}
    set values {}
    foreach f $frequencies value $responses {
        if {$f <= $high} {
            lappend kept $f
            lappend values $value
        }
    }
    return [list $kept $values]
}

# Fit a second-order section to the magnitude and phase of a response up to
# the frequency high. Returns a dict with zt, fn, q and rms (log error).
proc fit::second_order {frequencies responses high {worst 0.05}} {
    fit::check_response $frequencies $responses
    set fn [fit::phase_crossing $frequencies $responses -90.0]
    lassign [fit::band $frequencies $responses $high] kept values
    if {[llength $kept] < 6} {
        error "only [llength $kept] points in the band of the fit"
    }

    # start from the -90 degree point, where |H| = Z_T Q
    set zt [response::magnitude [lindex $values 0]]
    set q [expr {min(max([response::magnitude [fit::interpolate $frequencies $responses $fn]] / $zt, 0.2), 5.0)}]
    lassign [fit::levenberg [list fit::second_order_residuals $kept $values] \
        [list [expr {log($zt)}] [expr {log($fn)}] [expr {log($q)}]]] parameters cost
    set rms [expr {sqrt($cost / (2.0 * [llength $kept]))}]
    if {$rms > $worst} {
        error "the response does not fit a second-order section (rms log error [format %.3f $rms], limit $worst)"
    }
    lassign $parameters logZt logFn logQ
    return [dict create zt [expr {exp($logZt)}] fn [expr {exp($logFn)}] q [expr {exp($logQ)}] \
        rms $rms points [llength $kept]]
}

# Response interpolated in log frequency at one frequency
proc fit::interpolate {frequencies responses frequency} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f2 [lindex $frequencies $index]
        if {$f2 >= $frequency} {
            set f1 [lindex $frequencies [expr {$index - 1}]]
            set share [expr {log($frequency / $f1) / log($f2 / $f1)}]
            lassign [lindex $responses [expr {$index - 1}]] r1 i1
            lassign [lindex $responses $index] r2 i2
            return [list [expr {$r1 + $share * ($r2 - $r1)}] [expr {$i1 + $share * ($i2 - $i1)}]]
        }
    }
    error "no response at [format %g $frequency] Hz"
}

# Fit one pole to the magnitude of a response up to the frequency high.
# A post-amplifier's phase also carries its higher poles, which one pole
# cannot follow, so phase is left out and the fit keeps the magnitude that
# sets the bandwidth. Returns a dict with gain, fp and rms.
proc fit::one_pole {frequencies responses high {worst 0.05}} {
    fit::check_response $frequencies $responses

    # A stage that stays flat over the band shows no pole there, so the band
    # is widened to the stage's own -1 dB point
    set gain [response::magnitude [lindex $responses 0]]
    foreach f $frequencies value $responses {
        if {[response::magnitude $value] < 0.891 * $gain} {
            set high [expr {max($high, $f)}]
            break
        }
    }
    lassign [fit::band $frequencies $responses $high] kept values
    if {[llength $kept] < 4} {
        error "only [llength $kept] points in the band of the fit"
    }
    set gain [response::magnitude [lindex $values 0]]
    lassign [fit::levenberg [list fit::one_pole_residuals $kept $values] \
        [list [expr {log($gain)}] [expr {log($high)}]]] parameters cost
    set rms [expr {sqrt($cost / [llength $kept])}]
    if {$rms > $worst} {
        error "the response does not fit one pole (rms log error [format %.3f $rms], limit $worst)"
    }
    lassign $parameters logGain logFp
    if {$logFp > log(100.0 * $high)} {
        error "the fitted pole at [format %g [expr {exp(min($logFp, 700.0))}]] Hz lies far beyond the band to [format %g $high] Hz"
    }
    return [dict create gain [expr {exp($logGain)}] fp [expr {exp($logFp)}] rms $rms points [llength $kept]]
}

proc fit::limit_residuals {inputs outputs gain parameters} {
    set limit [expr {exp([lindex $parameters 0])}]
    set residuals {}
    foreach u $inputs y $outputs {
        lappend residuals [expr {$limit * tanh($gain * $u / $limit) - $y}]
    }
    return $residuals
}

# Fit the limit V of y = V tanh(gain u / V) to a DC transfer. Returns a dict
# with limit and rms (as a share of the largest output).
proc fit::limit {inputs outputs gain {worst 0.1}} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "a DC transfer needs matching inputs and outputs, at least 3"
    }
    set largest 0.0
    foreach u $inputs y $outputs {
        if {![string is double -strict $u] || ![string is double -strict $y]} {
            error "DC transfer point '$u $y' is no number"
        }
        set largest [expr {max($largest, abs($y))}]
    }
    if {$largest == 0} {
        error "the DC transfer is zero throughout"
    }
    lassign [fit::levenberg [list fit::limit_residuals $inputs $outputs $gain] [list [expr {log($largest)}]]] parameters cost
    set rms [expr {sqrt($cost / [llength $inputs]) / $largest}]
    if {$rms > $worst} {
        error "the DC transfer does not fit a tanh limiter (rms error [format %.3f $rms] of its largest output, limit $worst)"
    }
    return [dict create limit [expr {exp([lindex $parameters 0])}] rms $rms]
}
