# Routed netlist converter tests

source [file join $root tools ctrl_spice.tcl]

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
    [string match "*\n.subckt galia_ctrl PD RANGE PD_B FAST FAST_B SLOW SLOW_B DOUT_EN VDD VSS\n*" $spice]
result "seven cells" [expr {[llength [regexp -all -inline -line {^X} $spice]] == 7}]
# pin order from the kit's SPICE: nor2 is Y A B, buf is X A
result "nor2 in the kit's pin order" [string match "*\nX_2_ FAST range_b_0_ PD VDD VSS sg13g2_nor2_1\n*" $spice]
result "one-line instance" [string match "*\nX_3_ SLOW RANGE PD VDD VSS sg13g2_nor2_1\n*" $spice]
result "escaped names made plain" [string match "*\nXdout_en DOUT_EN PD_B VDD VSS sg13g2_buf_1\n*" $spice]
result "ends the subcircuit" [string match "*\n.ends galia_ctrl\n" $spice]

# The same cells back as Verilog over the kit's models
set verilog [ctrl_spice::to_verilog $spice galia_ctrl {PD RANGE}]
result "Verilog ports with directions" [string match "*module galia_ctrl (input wire PD, input wire RANGE, output wire PD_B,*" $verilog]
result "Verilog pins by name" [string match "*sg13g2_nor2_1 X_2_ (.Y(FAST), .A(range_b_0_), .B(PD));*" $verilog]
fails "supply on a signal fails" {ctrl_spice::to_verilog [string map {"PD_B VDD VSS sg13g2_buf_1" "PD_B VSS VSS sg13g2_buf_1"} $spice] galia_ctrl {PD RANGE}} "*VDD of Xdout_en is on VSS*"
fails "foreign line in the subcircuit fails" {ctrl_spice::to_verilog [string map {".ends" "R1 PD VSS 1k\n.ends"} $spice] galia_ctrl {PD RANGE}} "*not a kit cell*"
fails "missing subcircuit fails" {ctrl_spice::to_verilog $spice galia_other {PD RANGE}} "*no complete subcircuit*"

# Includes are followed, and -check compares the instances alone
set netlist [scratch_file ctrl.spice $spice]
set cells [scratch_file ctrl_cells.spice "* cells\n.include \"ctrl.spice\"\n"]
set routed_file [file join $cases ctrl_routed.v]
result "check passes on its own netlist through an include" [expr {![catch {ctrl_spice::check $routed_file $cells}]}]
scratch_file ctrl_other.spice [string map {"X_3_ SLOW RANGE PD" "X_3_ SLOW PD RANGE"} $spice]
fails "check fails on another netlist" {ctrl_spice::check $routed_file [file join $scratch ctrl_cells_other.spice]} "*does not exist*"
fails "check fails on a changed netlist" {ctrl_spice::check $routed_file [file join $scratch ctrl_other.spice]} "*not the netlist routed*"

# What the converter refuses
fails "unknown cell fails" {ctrl_spice::to_spice [string map {sg13g2_buf_1 nokit_buf_1} $routed]} "*nokit_buf_1*no subcircuit*"
fails "unconnected pin fails" {ctrl_spice::to_spice [string map {".B(PD),\n    .Y(FAST)" ".B(),\n    .Y(FAST)"} $routed]} "*pin B of _2_*not connected*"
fails "missing pin fails" {ctrl_spice::to_spice [string map {" .B(PD), .Y(SLOW)" " .Y(SLOW)"} $routed]} "*pin B of _3_*not connected*"
fails "unknown pin fails" {ctrl_spice::to_spice [string map {".A(FAST));" ".A(FAST), .Z(SLOW));"} $routed]} "*has no pin Z*"
fails "unparsed line fails" {ctrl_spice::to_spice [string map {" wire net1;" " assign net1 = PD;"} $routed]} "*not understood*assign*"
fails "port on no cell fails" {ctrl_spice::to_spice [string map {".A(PD_B),\n    .X(DOUT_EN)" ".A(PD_B),\n    .X(net1)"} $routed]} "*port DOUT_EN connects to no cell*"
fails "wrong ports fail" {ctrl_spice::to_spice [string map {"SLOW_B);" "SLOW_B, EXTRA);"} $routed]} "*not PD RANGE*"
fails "names that become one fail" {ctrl_spice::to_spice [string map {"sg13g2_inv_1 _5_" "sg13g2_inv_1 \\_4_ "} $routed]} "*would both become _4_*"
fails "missing endmodule fails" {ctrl_spice::to_spice [string map {endmodule {}} $routed]} "*no endmodule*"
