# Wiring capacitance tests

source [file join $root layout tools wiring.tcl]

# Sum each net's capacitors, with mixed units and both orders of a pair
set pairs [wiring::load [file join $cases wiring_core.spice]]
near "OUT total" [wiring::total $pairs out] 6.249 6.251
near "IN and GATE together, their own pair left out" [wiring::total $pairs {IN GATE}] 5.249 5.251
near "GATE alone" [wiring::total $pairs GATE] 6.499 6.501
near "coupling IN and GATE to OUT" [wiring::coupling $pairs {IN GATE} out] 1.749 1.751
near "coupling OUT to IN and GATE, other order" [wiring::coupling $pairs out {GATE IN}] 1.749 1.751
set rows [wiring::rows $pairs]
near "budget table has the OUT row first" [lindex $rows 1] 6.249 6.251

# Refuse damaged or missing netlists
fails "garbled capacitor fails" {wiring::load [file join $cases wiring_garbled.spice]} "*unreadable*"
fails "missing netlist fails" {wiring::load [file join $cases none.spice]} "*does not exist*"
fails "netlist without capacitors fails" {wiring::load [file join $cases overlap_unmarked.spice]} "*no capacitor*"
