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

# ctrl_routed.v is the 6_final.v that make ctrl wrote at commit 1b9b5e5,
# copied unchanged under a title line
set routed [ctrl_spice::read_text [file join $cases ctrl_routed.v]]
set spice [ctrl_spice::to_spice $routed]
result "ports in galia_rx's order" \
    [string match "*\n.subckt galia_ctrl PD RANGE TURBO TRIM3 TRIM2 TRIM1 TRIM0 PD_B FT FT_B SLOW SLOW_B TURB TURB_B DOUT_EN TR3 TR2 TR1 TR0 VDD VSS\n*" $spice]
result "32 cells" [expr {[llength [regexp -all -inline -line {^X} $spice]] == 32}]
# pin order from the kit's SPICE: nor2 is Y A B, nor3 Y A B C, or2 X A B, buf X A
result "nor2 in the kit's pin order" [string match "*\nX_09_ net9 net29 _00_ VDD VSS sg13g2_nor2_1\n*" $spice]
result "nor3 in the kit's pin order" [string match "*\nX_04_ net11 net2 net1 net7 VDD VSS sg13g2_nor3_2\n*" $spice]
result "or2 in the kit's pin order" [string match "*\nX_10_ net10 net29 _00_ VDD VSS sg13g2_or2_1\n*" $spice]
result "output buffer on a port" [string match "*\nXplace21 FT net9 VDD VSS sg13g2_buf_8\n*" $spice]
result "ends the subcircuit" [string match "*\n.ends galia_ctrl\n" $spice]

# Instances on one line and comments give the same netlist
set joined [string map [list "\n    ." " ."] $routed]
result "instances on one line" [string match "* sg13g2_nor2_1 _08_ (.A(net2), .B(net7), .Y(_00_));*" $joined]
result "instances on one line give the same netlist" \
    [expr {[ctrl_spice::body [ctrl_spice::to_spice $joined] galia_ctrl] eq [ctrl_spice::body $spice galia_ctrl]}]
set commented [string map [list " sg13g2_inv_1 _01_" " // PD_B and DOUT_EN\n /* from PD */ sg13g2_inv_1 _01_"] $routed]
result "comments give the same netlist" \
    [expr {[ctrl_spice::body [ctrl_spice::to_spice $commented] galia_ctrl] eq [ctrl_spice::body $spice galia_ctrl]}]
set escaped [ctrl_spice::to_spice [string map [list "sg13g2_buf_8 place25 " "sg13g2_buf_8 \\dout.en "] $routed]]
result "escaped names made plain" [string match "*\nXdout_en DOUT_EN net8 VDD VSS sg13g2_buf_8\n*" $escaped]

# Port buses become one port a bit, named by the bit's index
result "bus bits as ports, lowest bit" \
    [expr {[string match "*\nXinput3 net3 TRIM0 VDD VSS sg13g2_buf_1\n*" $spice] && [string match "*\nXoutput14 TR0 net13 VDD VSS sg13g2_buf_1\n*" $spice]}]
result "bus bits as ports, highest bit" \
    [expr {[string match "*\nXinput6 net6 TRIM3 VDD VSS sg13g2_buf_1\n*" $spice] && [string match "*\nXoutput17 TR3 net16 VDD VSS sg13g2_buf_1\n*" $spice]}]
set design [ctrl_spice::parse_verilog $routed]
result "a \[3:0\] bus in its module's order, highest bit first" \
    [string match "* TURB_B TR3 TR2 TR1 TR0 TRIM3 TRIM2 TRIM1 TRIM0" [dict get $design ports]] "([dict get $design ports])"
set ascending [string map {"input \[3:0\] TRIM;" "input \[0:3\] TRIM;"} $routed]
set design [ctrl_spice::parse_verilog $ascending]
result "a \[0:3\] bus in its module's order, lowest bit first" \
    [string match "* TRIM0 TRIM1 TRIM2 TRIM3" [dict get $design ports]] "([dict get $design ports])"
result "a \[0:3\] bus gives the same netlist" \
    [expr {[ctrl_spice::body [ctrl_spice::to_spice $ascending] galia_ctrl] eq [ctrl_spice::body $spice galia_ctrl]}]

# An escaped wire whose name reads as a bit stays one net of its own
set bitlike [regsub -all {\mnet2\M} $routed "\\\\range_b\[0\] "]
result "bit of a non-port wire left as it was" \
    [string match "*\nXinput2 range_b_0_ RANGE VDD VSS sg13g2_buf_1\n*" [ctrl_spice::to_spice $bitlike]]
set escaped [ctrl_spice::to_spice [string map {"\\range_b\[0\] " "\\TRIM\[1\] "} $bitlike]]
result "escaped name that reads as a port bit stays its own net" \
    [string match "*\nXinput2 TRIM_1_ RANGE VDD VSS sg13g2_buf_1\n*" $escaped]
fails "bus declared that is not a port fails" \
    {ctrl_spice::to_spice [string map {" wire net1;" " input \[3:0\] EXTRA;\n wire net1;"} $routed]} "*bus EXTRA is not a port*"
fails "wire bus fails" \
    {ctrl_spice::to_spice [string map {" wire net1;" " wire \[1:0\] pair;\n wire net1;"} $routed]} "*bus declaration not handled*"
fails "bit outside its bus fails" {ctrl_spice::to_spice [string map {".A(TRIM\[2\])" ".A(TRIM\[4\])"} $routed]} {*TRIM\[4\] is outside the bus TRIM\[3:0\]*}
fails "bus without a bit fails" {ctrl_spice::to_spice [string map {".A(TRIM\[2\])" ".A(TRIM)"} $routed]} "*bus TRIM is connected without a bit*"
fails "bus bit on no cell fails" {ctrl_spice::to_spice [string map {".A(TRIM\[2\])" ".A(net1)"} $routed]} "*port TRIM2 connects to no cell*"

# The same cells back as Verilog over the kit's models, the buses gathered
set inputs {PD RANGE TURBO TRIM3 TRIM2 TRIM1 TRIM0}
set buses {TRIM {3 0} TR {3 0}}
set verilog [ctrl_spice::to_verilog $spice galia_ctrl $inputs $buses]
result "Verilog ports with directions" [string match {*module galia_ctrl (input wire PD, input wire RANGE, input wire TURBO, input wire \[3:0\] TRIM, output wire PD_B, output wire FT,*, output wire DOUT_EN, output wire \[3:0\] TR);*} $verilog]
result "Verilog pins by name" [string match "*sg13g2_nor2_1 X_09_ (.Y(net9), .A(net29), .B(_00_));*" $verilog]
result "Verilog bus bits by index" \
    [expr {[string match {*sg13g2_buf_1 Xoutput17 (.X(TR\[3\]), .A(net16));*} $verilog] && [string match {*sg13g2_buf_1 Xinput6 (.X(net6), .A(TRIM\[3\]));*} $verilog]}]
result "Verilog without buses keeps bit ports" \
    [string match "*input wire TRIM3, input wire TRIM2,*.A(TRIM3)*" [ctrl_spice::to_verilog $spice galia_ctrl $inputs]]
fails "bus bit that is no port fails" {ctrl_spice::to_verilog $spice galia_ctrl $inputs {TRIM {4 0}}} "*no port TRIM4 of the bus TRIM*"
fails "bus of inputs and outputs fails" {ctrl_spice::to_verilog $spice galia_ctrl {PD RANGE TRIM3 TRIM2} $buses} "*bus TRIM are both inputs and outputs*"
fails "supply on a signal fails" {ctrl_spice::to_verilog [string map {"DOUT_EN net8 VDD VSS sg13g2_buf_8" "DOUT_EN net8 VSS VSS sg13g2_buf_8"} $spice] galia_ctrl $inputs $buses} "*VDD of Xplace25 is on VSS*"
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
puts "  running the reset test on the case's gates"
set figures [reset_test ctrl_reset_gates $verilog]
result "reset test on the case's gates: nothing unknown or wrong" [expr {$figures eq {0 0}}] "(unknown and wrong: $figures)"
set leaking [string map {"X_03_ net13 net29 net3 VDD VSS sg13g2_nor2b_1" "X_03_ net13 net3 VDD VSS sg13g2_buf_1"} $spice]
set figures [reset_test ctrl_reset_leaking [ctrl_spice::to_verilog $leaking galia_ctrl $inputs $buses]]
# TR0 is then unknown at 108 of the 216 steps (TRIM undriven, unknown and 1x0z) and 1 at 36 (code 15)
result "reset test counts TR0 following TRIM0" [expr {$figures eq {108 36}}] "(unknown and wrong: $figures)"
set enabled [string map {"X_01_ net8 net29 VDD VSS sg13g2_inv_1" "X_01_ net8 net7 VDD VSS sg13g2_inv_1"} $spice]
set figures [reset_test ctrl_reset_enabled [ctrl_spice::to_verilog $enabled galia_ctrl $inputs $buses]]
# PD_B and DOUT_EN then follow TURBO inverted: unknown at 2 x 144 steps, 1 at 2 x 36 (TURBO 0)
result "reset test counts DOUT_EN and PD_B following TURBO" [expr {$figures eq {288 72}}] "(unknown and wrong: $figures)"

# Includes are followed, and -check compares the instances alone
set netlist [scratch_file ctrl.spice $spice]
set cells [scratch_file ctrl_cells.spice "* cells\n.include \"ctrl.spice\"\n"]
set routed_file [file join $cases ctrl_routed.v]
result "check passes on its own netlist through an include" [expr {![catch {ctrl_spice::check $routed_file $cells}]}]
scratch_file ctrl_other.spice [string map {"X_04_ net11 net2 net1 net7" "X_04_ net11 net1 net2 net7"} $spice]
fails "check fails on another netlist" {ctrl_spice::check $routed_file [file join $scratch ctrl_cells_other.spice]} "*does not exist*"
fails "check fails on a changed netlist" {ctrl_spice::check $routed_file [file join $scratch ctrl_other.spice]} "*not the netlist routed*"
scratch_file ctrl_swapped.spice [string map {"Xinput3 net3 TRIM0" "Xinput3 net3 TRIM1" "Xinput4 net4 TRIM1" "Xinput4 net4 TRIM0"} $spice]
fails "check fails on swapped trim bits" {ctrl_spice::check $routed_file [file join $scratch ctrl_swapped.spice]} "*not the netlist routed*"

# What the converter refuses
fails "unknown cell fails" {ctrl_spice::to_spice [string map {sg13g2_buf_1 nokit_buf_1} $routed]} "*nokit_buf_1*no subcircuit*"
fails "unconnected pin fails" {ctrl_spice::to_spice [string map {".B(_00_),\n    .Y(net9)" ".B(),\n    .Y(net9)"} $routed]} "*pin B of _09_*not connected*"
fails "missing pin fails" {ctrl_spice::to_spice [string map {"(.A(net2),\n    .B(net7),\n    .Y(_00_))" "(.A(net2),\n    .Y(_00_))"} $routed]} "*pin B of _08_*not connected*"
fails "unknown pin fails" {ctrl_spice::to_spice [string map {".X(TURB));" ".X(TURB), .Z(SLOW));"} $routed]} "*has no pin Z*"
fails "unparsed line fails" {ctrl_spice::to_spice [string map {" wire net1;" " assign net1 = PD;"} $routed]} "*not understood*assign*"
fails "port on no cell fails" {ctrl_spice::to_spice [string map {".X(DOUT_EN));" ".X(net1));"} $routed]} "*port DOUT_EN connects to no cell*"
fails "wrong ports fail" {ctrl_spice::to_spice [string map {"TRIM);" "TRIM, EXTRA);"} $routed]} "*not PD RANGE TURBO TRIM3*"
fails "names that become one fail" {ctrl_spice::to_spice [string map {"sg13g2_inv_8 _05_" "sg13g2_inv_8 \\_04_ "} $routed]} "*would both become _04_*"
fails "missing endmodule fails" {ctrl_spice::to_spice [string map {endmodule {}} $routed]} "*no endmodule*"
