# Routed netlist converter tests

source [file join $root flow tools ctrl_spice.tcl]

# Write text into the scratch folder and return its path
proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set routed [ctrl_spice::read_text [file join $cases ctrl_routed.v]]
set spice [ctrl_spice::to_spice $routed]
result "ports in galia_rx's order" \
    [string match "*\n.subckt galia_ctrl PD RANGE TRIM3 TRIM2 TRIM1 TRIM0 PD_B FAST FAST_B SLOW SLOW_B DOUT_EN TR3 TR2 TR1 TR0 VDD VSS\n*" $spice]
result "eleven cells" [expr {[llength [regexp -all -inline -line {^X} $spice]] == 11}]
# pin order from the kit's SPICE: nor2 is Y A B, nor2b is Y A B_N, buf is X A
result "nor2 in the kit's pin order" [string match "*\nX_2_ FAST range_b_0_ PD VDD VSS sg13g2_nor2_1\n*" $spice]
result "one-line instance" [string match "*\nX_3_ SLOW RANGE PD VDD VSS sg13g2_nor2_1\n*" $spice]
result "escaped names made plain" [string match "*\nXdout_en DOUT_EN PD_B VDD VSS sg13g2_buf_1\n*" $spice]
result "ends the subcircuit" [string match "*\n.ends galia_ctrl\n" $spice]

# Port buses become one port a bit, named by the bit's index
result "bus bits as ports, lowest bit" [string match "*\nX_6_ TR0 PD TRIM0 VDD VSS sg13g2_nor2b_1\n*" $spice]
result "bus bits as ports, highest bit" [string match "*\nX_9_ TR3 PD TRIM3 VDD VSS sg13g2_nor2b_1\n*" $spice]
set design [ctrl_spice::parse_verilog $routed]
result "a \[3:0\] bus in its module's order, highest bit first" \
    [string match "* SLOW_B TR3 TR2 TR1 TR0 TRIM3 TRIM2 TRIM1 TRIM0" [dict get $design ports]] "([dict get $design ports])"
set ascending [string map {"input \[3:0\] TRIM;" "input \[0:3\] TRIM;"} $routed]
set design [ctrl_spice::parse_verilog $ascending]
result "a \[0:3\] bus in its module's order, lowest bit first" \
    [string match "* TRIM0 TRIM1 TRIM2 TRIM3" [dict get $design ports]] "([dict get $design ports])"
result "a \[0:3\] bus gives the same netlist" \
    [expr {[ctrl_spice::body [ctrl_spice::to_spice $ascending] galia_ctrl] eq [ctrl_spice::body $spice galia_ctrl]}]
result "bit of a non-port wire left as it was" [string match "*\nX_1_ range_b_0_ RANGE VDD VSS sg13g2_inv_1\n*" $spice]
set escaped [ctrl_spice::to_spice [string map {"\\range_b\[0\] " "\\TRIM\[1\] "} $routed]]
result "escaped name that reads as a port bit stays its own net" \
    [string match "*\nX_1_ TRIM_1_ RANGE VDD VSS sg13g2_inv_1\n*" $escaped]
fails "bus declared that is not a port fails" \
    {ctrl_spice::to_spice [string map {" wire net1;" " input \[3:0\] EXTRA;\n wire net1;"} $routed]} "*bus EXTRA is not a port*"
fails "wire bus fails" \
    {ctrl_spice::to_spice [string map {" wire net1;" " wire \[1:0\] pair;\n wire net1;"} $routed]} "*bus declaration not handled*"
fails "bit outside its bus fails" {ctrl_spice::to_spice [string map {".B_N(TRIM\[2\])" ".B_N(TRIM\[4\])"} $routed]} {*TRIM\[4\] is outside the bus TRIM\[3:0\]*}
fails "bus without a bit fails" {ctrl_spice::to_spice [string map {".B_N(TRIM\[2\])" ".B_N(TRIM)"} $routed]} "*bus TRIM is connected without a bit*"
fails "bus bit on no cell fails" {ctrl_spice::to_spice [string map {".B_N(TRIM\[2\])" ".B_N(net1)"} $routed]} "*port TRIM2 connects to no cell*"

# The same cells back as Verilog over the kit's models, the buses gathered
set inputs {PD RANGE TRIM3 TRIM2 TRIM1 TRIM0}
set buses {TRIM {3 0} TR {3 0}}
set verilog [ctrl_spice::to_verilog $spice galia_ctrl $inputs $buses]
result "Verilog ports with directions" [string match {*module galia_ctrl (input wire PD, input wire RANGE, input wire \[3:0\] TRIM, output wire PD_B,*, output wire \[3:0\] TR);*} $verilog]
result "Verilog pins by name" [string match "*sg13g2_nor2_1 X_2_ (.Y(FAST), .A(range_b_0_), .B(PD));*" $verilog]
result "Verilog bus bits by index" [string match {*sg13g2_nor2b_1 X_9_ (.Y(TR\[3\]), .A(PD), .B_N(TRIM\[3\]));*} $verilog]
result "Verilog without buses keeps bit ports" \
    [string match "*input wire TRIM3, input wire TRIM2,*.B_N(TRIM3)*" [ctrl_spice::to_verilog $spice galia_ctrl $inputs]]
fails "bus bit that is no port fails" {ctrl_spice::to_verilog $spice galia_ctrl $inputs {TRIM {4 0}}} "*no port TRIM4 of the bus TRIM*"
fails "bus of inputs and outputs fails" {ctrl_spice::to_verilog $spice galia_ctrl {PD RANGE TRIM3 TRIM2} $buses} "*bus TRIM are both inputs and outputs*"
fails "supply on a signal fails" {ctrl_spice::to_verilog [string map {"PD_B VDD VSS sg13g2_buf_1" "PD_B VSS VSS sg13g2_buf_1"} $spice] galia_ctrl $inputs $buses} "*VDD of Xdout_en is on VSS*"
fails "foreign line in the subcircuit fails" {ctrl_spice::to_verilog [string map {".ends" "R1 PD VSS 1k\n.ends"} $spice] galia_ctrl $inputs $buses} "*not a kit cell*"
fails "missing subcircuit fails" {ctrl_spice::to_verilog $spice galia_other $inputs $buses} "*no complete subcircuit*"
fails "missing input fails" {ctrl_spice::to_verilog $spice galia_ctrl {PD RANGE TRIM4} $buses} "*no port TRIM4*"

# Run the reset test on these gates, and on gates whose TR0 follows TRIM0 in power-down
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
proc reset_test {name verilog} {
    global root scratch kit
    set gates [scratch_file $name.v $verilog]
    set binary [file join $scratch $name.vvp]
    exec iverilog -g2012 -o $binary [file join $root bench galia_ctrl_reset_tb.sv] $gates \
        $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v 2>@1
    set output [exec vvp -n $binary 2>@1]
    if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]
            || ![regexp -line {^powerdown_errors = (\d+)$} $output -> wrong]} {
        error "reset test printed no figures:\n$output"
    }
    return [list $unknown $wrong]
}
set figures [reset_test ctrl_reset_gates $verilog]
result "reset test on the case's gates: nothing unknown or wrong" [expr {$figures eq {0 0}}] "(unknown and wrong: $figures)"
set leaking [string map {"TR0 PD TRIM0 VDD VSS sg13g2_nor2b_1" "TR0 TRIM0 VDD VSS sg13g2_buf_1"} $spice]
set figures [reset_test ctrl_reset_leaking [ctrl_spice::to_verilog $leaking galia_ctrl $inputs $buses]]
# TR0 is then unknown at 18 of the 36 steps (TRIM undriven, unknown and 1x0z) and 1 at 6 (code 15)
result "reset test counts TR0 following TRIM0" [expr {$figures eq {18 6}}] "(unknown and wrong: $figures)"

# Includes are followed, and -check compares the instances alone
set netlist [scratch_file ctrl.spice $spice]
set cells [scratch_file ctrl_cells.spice "* cells\n.include \"ctrl.spice\"\n"]
set routed_file [file join $cases ctrl_routed.v]
result "check passes on its own netlist through an include" [expr {![catch {ctrl_spice::check $routed_file $cells}]}]
scratch_file ctrl_other.spice [string map {"X_3_ SLOW RANGE PD" "X_3_ SLOW PD RANGE"} $spice]
fails "check fails on another netlist" {ctrl_spice::check $routed_file [file join $scratch ctrl_cells_other.spice]} "*does not exist*"
fails "check fails on a changed netlist" {ctrl_spice::check $routed_file [file join $scratch ctrl_other.spice]} "*not the netlist routed*"
scratch_file ctrl_swapped.spice [string map {"X_6_ TR0 PD TRIM0" "X_6_ TR0 PD TRIM1" "X_7_ TR1 PD TRIM1" "X_7_ TR1 PD TRIM0"} $spice]
fails "check fails on swapped trim bits" {ctrl_spice::check $routed_file [file join $scratch ctrl_swapped.spice]} "*not the netlist routed*"

# What the converter refuses
fails "unknown cell fails" {ctrl_spice::to_spice [string map {sg13g2_buf_1 nokit_buf_1} $routed]} "*nokit_buf_1*no subcircuit*"
fails "unconnected pin fails" {ctrl_spice::to_spice [string map {".B(PD),\n    .Y(FAST)" ".B(),\n    .Y(FAST)"} $routed]} "*pin B of _2_*not connected*"
fails "missing pin fails" {ctrl_spice::to_spice [string map {" .B(PD), .Y(SLOW)" " .Y(SLOW)"} $routed]} "*pin B of _3_*not connected*"
fails "unknown pin fails" {ctrl_spice::to_spice [string map {".A(FAST));" ".A(FAST), .Z(SLOW));"} $routed]} "*has no pin Z*"
fails "unparsed line fails" {ctrl_spice::to_spice [string map {" wire net1;" " assign net1 = PD;"} $routed]} "*not understood*assign*"
fails "port on no cell fails" {ctrl_spice::to_spice [string map {".A(PD_B),\n    .X(DOUT_EN)" ".A(PD_B),\n    .X(net1)"} $routed]} "*port DOUT_EN connects to no cell*"
fails "wrong ports fail" {ctrl_spice::to_spice [string map {"TRIM);" "TRIM, EXTRA);"} $routed]} "*not PD RANGE TRIM3*"
fails "names that become one fail" {ctrl_spice::to_spice [string map {"sg13g2_inv_1 _5_" "sg13g2_inv_1 \\_4_ "} $routed]} "*would both become _4_*"
fails "missing endmodule fails" {ctrl_spice::to_spice [string map {endmodule {}} $routed]} "*no endmodule*"
