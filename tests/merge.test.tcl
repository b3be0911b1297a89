# Parallel copy merge tests

source [file join $root layout tools merge.tcl]

# Read a written netlist's lines
proc merge_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

# Merge copies in both drain and source orders, keep lookalikes, drop dummies
set target [file join $scratch merge_core.spice]
set counts [merge::parallel [file join $cases merge_core.spice] $target]
result "15 devices before, 9 after" [expr {[dict get $counts before] == 15 && [dict get $counts after] == 9}] "(got $counts)"
result "7 copies merged into 3 devices" [expr {[dict get $counts copies] == 7 && [dict get $counts merged] == 3}] "(got $counts)"
result "two rail-tied dummies dropped" [expr {[dict get $counts dummies] == 2}] "(got $counts)"
set lines [merge_lines $target]
result "three NMOS copies as one, swapped areas on the right side" \
    [expr {"X0 OUT GATE VSS VSS sg13_lv_nmos ad=0.3p pd=1.5u as=0.7p ps=3.5u w=2u l=0.3u pre_layout=1 m=3" in $lines}]
result "two PMOS copies as one" \
    [expr {"X6 OUT GATE VDD VDD sg13_lv_pmos ad=1.2p pd=6u as=1.4p ps=7u w=5u l=0.2u pre_layout=1 m=2" in $lines}]
foreach name {X1 X2 X7 X8 X9 X14} {
    result "$name gone" [expr {[lsearch -glob $lines "$name *"] < 0}]
}
foreach name {X3 X4 X5 X10 X11 X13} {
    result "$name kept alone" [expr {[lsearch -glob $lines "$name *"] >= 0 && [lsearch -glob $lines "$name *m=*"] < 0}]
}
result "copies with the kit's own junctions merged in one order only" \
    [expr {"X12 IN BIAS OUT VSS sg13_lv_nmos w=1u l=0.13u ng=2 pre_layout=1 m=2" in $lines}]
result "resistor and capacitor unchanged" \
    [expr {"X15 IN OUT VSS rppd l=17u w=0.5u" in $lines && "C0 IN OUT 1.2e-15" in $lines}]

# Weigh copies that already carry m
set weighted [file join $scratch merge_weighted.spice]
set channel [open $weighted w]
puts $channel ".subckt core OUT GATE VSS"
puts $channel "X0 OUT GATE VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.3u m=3"
puts $channel "X1 VSS GATE OUT VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.3u"
puts $channel ".ends"
close $channel
merge::parallel $weighted $target
result "m-weighted mean of copies with m" \
    [expr {"X0 OUT GATE VSS VSS sg13_lv_nmos ad=1.25p pd=5u as=1.75p ps=7u w=2u l=0.3u m=4" in [merge_lines $target]}]

# Refuse what it cannot read
fails "device with three nets fails" {merge::parallel [file join $cases merge_garbled.spice] $target} "*line 4*four nets*"
fails "size that is no number fails" {merge::parallel [file join $cases merge_unit.spice] $target} "*unreadable number '0.3um'*"
fails "unknown element fails" {merge::parallel [file join $cases merge_element.spice] $target} "*cannot read*D0*"
fails "missing netlist fails" {merge::parallel [file join $cases none.spice] $target} "*does not exist*"
fails "file that is no netlist fails" {merge::parallel [file join $cases noise_white.spectrum] $target} "*line 1: cannot read*"
set bare [file join $scratch merge_bare.spice]
set channel [open $bare w]
puts $channel "X0 OUT GATE VSS VSS sg13_lv_nmos w=2u l=0.3u"
close $channel
fails "netlist with no subcircuit fails" {merge::parallel $bare $target} "*no subcircuit*"
set channel [open $bare w]
puts $channel ".subckt core IN OUT VSS\nX0 IN OUT VSS rppd l=17u w=0.5u\n.ends"
close $channel
fails "netlist without kit MOS fails" {merge::parallel $bare $target} "*no kit MOS*"
