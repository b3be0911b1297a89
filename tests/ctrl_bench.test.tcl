# Control bench plan tests

source [file join $root tools ctrl_bench.tcl]

# Every PD and RANGE transition, with the other input at each level
set seen {}
set previous ""
foreach {time pd range} [ctrl_bench::steps] {
    if {$previous ne ""} {
        lassign $previous old_pd old_range
        if {$pd != $old_pd} { lappend seen "PD $old_pd>$pd RANGE $range" }
        if {$range != $old_range} { lappend seen "RANGE $old_range>$range PD $pd" }
    }
    set previous [list $pd $range]
}
foreach transition {"PD 0>1 RANGE 0" "PD 0>1 RANGE 1" "PD 1>0 RANGE 0" "PD 1>0 RANGE 1"
        "RANGE 0>1 PD 0" "RANGE 0>1 PD 1" "RANGE 1>0 PD 0" "RANGE 1>0 PD 1"} {
    result "steps hold $transition" [expr {$transition in $seen}] "(steps give $seen)"
}

# A check after every step, power-down ones while PD is asserted
set checks [ctrl_bench::checks]
result "one check a step" [expr {[llength $checks] == [llength [ctrl_bench::steps]] / 3 - 1}] "([llength $checks] checks)"
set kinds {}
foreach check $checks { lappend kinds [lindex $check 0] }
result "both kinds of check" [expr {"low" in $kinds && "bits" in $kinds}] "($kinds)"

# The stimulus file holds the three sources and the run length
set path [file join $scratch ctrl_stimulus.spice]
ctrl_bench::stimulus $path 1.2
set channel [open $path]
set text [read $channel]
close $channel
foreach name {vpd vrange isignal .tran} {
    result "stimulus holds $name" [regexp -line "^[string map {. \\.} $name] " $text]
}

# Refuse a record without DOUT
fails "record without DOUT fails" {ctrl_bench::check [file join $cases noise_white.spectrum] 1.2} "*Transient*"
