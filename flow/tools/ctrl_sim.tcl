#!/usr/bin/env tclsh
# Control logic benches

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow tools ctrl_spice.tcl]
source [file join $root flow tools ctrl_bench.tcl]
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
    # TRIM3 to TRIM0 and TR3 to TR0 gathered into the buses of the RTL
    if {[catch {ctrl_spice::to_verilog [ctrl_spice::read_netlist $netlist] galia_ctrl \
            {PD RANGE TURBO TRIM3 TRIM2 TRIM1 TRIM0} {TRIM {3 0} TR {3 0}}} verilog]} {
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

# Step 2: the RTL in Icarus through d_cosim, around the receiver model with
# its parameters fitted at this corner, through every transition of PD, RANGE
# and TURBO and the TRIM codes of the plan
proc around_model {} {
    global root work netlist env
    set folder [file join $work model]
    file mkdir $folder
    set header [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]
    if {$header eq "" || ![file exists $header]} {
        fail "no SIGNOFF_HEADER for the model fit (run under signoff)"
    }
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]

    # fit the model from the block benches
    set parameters [file join $folder model_params.spice]
    if {[catch {exec tclsh [file join $root model tools model_fit.tcl] -header $header -netlist $netlist \
            -dir [file join $folder fit] -corner $corner -vdd $vdd -range fast -out $parameters -compare 0 2>@1} output]} {
        fail "model fit: $output"
    }

    # compile the logic, write the stimulus and the start-up file
    set binary [file join $folder galia_ctrl_cosim.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $binary [file join $root bench galia_ctrl_cosim.sv] \
            [file join $root rtl galia_ctrl.sv] 2>@1} message]} {
        fail "iverilog on the d_cosim wrapper: $message"
    }
    ctrl_bench::stimulus [file join $folder ctrl_stimulus.spice] $vdd
    set osdi [file join $root build model galia_rx.osdi]
    if {![file exists $osdi]} {
        fail "no compiled model $osdi (make model)"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nosdi $osdi"
    close $channel
    file copy -force [file join $root bench ctrl_cosim.spice] [file join $folder ctrl_cosim.spice]

    # run and judge
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b ctrl_cosim.spice > ctrl_cosim.log 2>@1} message]
    cd $here
    if {$status} {
        fail "ngspice on the control bench: $message (see $folder/ctrl_cosim.log)"
    }
    if {[catch {ctrl_bench::check [file join $folder ctrl.raw] $vdd} figures]} {
        fail "control bench record: $figures"
    }
    puts "failures = [dict get $figures failures]"
    puts "checks = [dict get $figures checks]"
}

foreach step {reset_test around_model} {
    $step
}
