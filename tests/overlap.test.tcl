# Gate overlap step tests

source [file join $root layout tools overlap.tcl]

# Set every MOS back on pre_layout=1 and leave the rest alone
set target [file join $scratch overlap_core.spice]
set count [overlap::keep [file join $cases overlap_core.spice] $target]
result "two MOS devices changed" [expr {$count == 2}] "(got $count)"
set channel [open $target]
set text [read $channel]
close $channel
result "no pre_layout=0 left" [expr {[string first "pre_layout=0" $text] < 0}]
result "resistor and capacitor unchanged" [expr {[string match "*X1 IN OUT VSS rppd l=17u w=0.5u*C0 IN OUT 1.2e-15*" $text]}]
result "sizes unchanged" [expr {[regexp {X0 OUT IN VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=1} $text]}]

# Refuse a netlist that is not all marked, or not there
fails "unmarked device fails" {overlap::keep [file join $cases overlap_unmarked.spice] $target} "*1 of 2*"
fails "missing netlist fails" {overlap::keep [file join $cases none.spice] $target} "*does not exist*"
fails "netlist with no subcircuit fails" {overlap::keep [file join $cases noise_white.spectrum] $target} "*no subcircuit*"
