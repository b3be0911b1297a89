# Complex frequency responses

namespace eval response {}

# Product and quotient of {re im} pairs; a zero divisor raises message
proc response::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc response::ratio {a b {message "zero response"}} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error $message
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc response::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Unwrapped phase in degrees, from the first point on
proc response::phases {responses} {
    set pi [expr {acos(-1)}]
    set phases {}
    set previous ""
    foreach value $responses {
        set phase [expr {atan2([lindex $value 1], [lindex $value 0]) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Frequency at which the magnitude first falls 3 dB below the first point,
# interpolated in log frequency and log magnitude; what names the response
# in the error
proc response::corner {frequencies responses {what "response"}} {
    set limit [expr {[response::magnitude [lindex $responses 0]] / sqrt(2.0)}]
    for {set index 1} {$index < [llength $responses]} {incr index} {
        set m2 [response::magnitude [lindex $responses $index]]
        if {$m2 < $limit} {
            set m1 [response::magnitude [lindex $responses [expr {$index - 1}]]]
            set f1 [lindex $frequencies [expr {$index - 1}]]
            set f2 [lindex $frequencies $index]
            return [expr {$f1 * pow($f2 / $f1, log($m1 / $limit) / log($m1 / $m2))}]
        }
    }
    error "the $what does not fall 3 dB by [format %g [lindex $frequencies end]] Hz"
}
