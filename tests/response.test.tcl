# Frequency response helper tests

source [file join $root tools response.tcl]
source [file join $root tools loopgain.tcl]
source [file join $root model tools fit.tcl]

# Divide in the given order: (3 + 4j) / (1 + 2j) = 2.2 - 0.4j, swapped 0.44 + 0.08j
lassign [response::ratio {3.0 4.0} {1.0 2.0}] re im
near "quotient, real part" $re 2.1999 2.2001
near "quotient, imaginary part" $im -0.4001 -0.3999
lassign [response::product {3.0 4.0} {1.0 -2.0}] re im
near "product, real part" $re 10.9999 11.0001
near "product, imaginary part" $im -2.0001 -1.9999
near "magnitude" [response::magnitude {3.0 -4.0}] 4.9999 5.0001
fails "zero divisor raises the default message" {response::ratio {1.0 0.0} {0.0 0.0}} "zero response"
fails "zero divisor raises the caller's message" {response::ratio {1.0 0.0} {0.0 0.0} "nothing here"} "nothing here"

# Unwrap through -180 degrees: 170, then 190 rather than -170, then 270
# rather than -90
set phases [response::phases [list {-0.9848 0.1736} {-0.9848 -0.1736} {0.0 -1.0}]]
near "first phase as it stands" [lindex $phases 0] 169.99 170.01
near "second phase carried past 180" [lindex $phases 1] 189.99 190.01
near "third phase carried a turn on" [lindex $phases 2] 269.99 270.01

# A pole at 100 MHz over frequencies that differ from the responses in both
# size and order, so swapping them cannot pass; both callers read it
set frequencies {}
set responses {}
for {set k 0} {$k <= 60} {incr k} {
    set f [expr {1e6 * pow(10, $k / 20.0)}]
    lappend frequencies $f
    lappend responses [response::ratio {2500.0 0.0} [list 1.0 [expr {$f / 100e6}]]]
}
near "corner of one pole" [expr {[response::corner $frequencies $responses] / 1e6}] 99 101
fails "corner with frequencies and responses swapped fails" {response::corner $responses $frequencies} "*"
fails "corner beyond the band names the response" {response::corner [lrange $frequencies 0 10] [lrange $responses 0 10] "stage"} "the stage does not fall 3 dB by*"
lassign [loopgain::bandwidth $frequencies $responses] corner low
near "loop-gain step reads the same corner" [expr {$corner / 1e6}] 99 101
near "loop-gain step reads the magnitude at 1 MHz" $low 2499.87 2499.88
fails "loop-gain step names the closed-loop response" {loopgain::bandwidth [lrange $frequencies 0 10] [lrange $responses 0 10]} "the closed-loop response does not fall*"
set figures [fit::one_pole $frequencies $responses 50e6]
near "model fit reads the same pole" [expr {[dict get $figures fp] / 1e6}] 99 101
near "model fit reads the same gain" [dict get $figures gain] 2499 2501
