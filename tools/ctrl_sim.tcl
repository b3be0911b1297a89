#!/usr/bin/env tclsh
# Benches of the control logic, run in steps; each prints its figures as
# "name = number". A step that can't run stops the script with a non-zero exit.
#
#   1. reset test (Icarus): bench/galia_ctrl_reset_tb.sv on rtl/galia_ctrl.sv,
#      and on galia_ctrl as the receiver simulates it (the routed netlist in
#      $SIGNOFF_NETLIST, outside signoff build/ctrl/galia_ctrl.spice) over the
#      kit's cell models: unknown_outputs, powerdown_errors
#   2. (to come) the ngspice bench with d_cosim around the receiver model:
#      failures
#
# Usage: tclsh tools/ctrl_sim.tcl   (works in $SIGNOFF_DIR, else build/ctrl/sim)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ctrl_spice.tcl]
set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/ctrl/sim"}]]
set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : "$root/build/ctrl/galia_ctrl.spice"}]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
file mkdir $work

proc fail {message} {
    puts stderr "ctrl_sim: $message"
    exit 1
}

# Compile and run one testbench in Icarus; returns what it printed
proc icarus {name sources} {
    global work
    set binary [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $binary {*}$sources 2>@1} message]} {
        fail "iverilog on $name: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        fail "vvp on $name: $output"
    }
    return $output
}

# The figure NAME that a run printed, exactly once
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} { fail "no single '$name = N' in:\n$output" }
    return [lindex $values 1]
}

# Step 1: the reset test on the RTL and on the receiver's netlist of the block
proc reset_test {} {
    global root work netlist kit
    set gates [file join $work galia_ctrl_gates.v]
    if {[catch {ctrl_spice::to_verilog [ctrl_spice::read_netlist $netlist] galia_ctrl {PD RANGE}} verilog]} {
        fail "galia_ctrl in $netlist: $verilog"
    }
    set channel [open $gates w]
    puts -nonewline $channel $verilog
    close $channel
    set bench [file join $root bench galia_ctrl_reset_tb.sv]
    set unknown 0
    set wrong 0
    foreach {name sources} [list rtl [list [file join $root rtl galia_ctrl.sv]] \
            netlist [list $gates $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v]] {
        set output [icarus reset_$name [concat [list $bench] $sources]]
        puts "# reset test on the $name:"
        foreach line [split $output \n] {
            if {[string match "# *" $line]} { puts "#   [string range $line 2 end]" }
        }
        incr unknown [figure $output unknown_outputs]
        incr wrong [figure $output powerdown_errors]
    }
    puts "unknown_outputs = $unknown"
    puts "powerdown_errors = $wrong"
}

# Step 2, the bench with d_cosim around the receiver model (ctrl_bench), comes
# here as a proc of its own that prints failures; add it to this list
foreach step {reset_test} {
    $step
}
