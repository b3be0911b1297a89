#!/usr/bin/env tclsh
# Routed control netlist to SPICE

namespace eval ctrl_spice {
    variable kit_spice [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    # galia_ctrl's ports as galia_rx instances it
    # (a bus bit TRIM[3] is the node TRIM3)
    variable ports {PD RANGE TURBO TRIM3 TRIM2 TRIM1 TRIM0 PD_B FT FT_B SLOW SLOW_B TURB TURB_B DOUT_EN TR3 TR2 TR1 TR0}
    variable supplies {VDD VSS}
    # Cells without a SPICE subcircuit, dropped with a reason each. None today:
    # fill cells are empty subcircuits, and 6_final.v leaves physical-only
    # cells out.
    variable dropped {}
}

proc ctrl_spice::read_text {path} {
    if {![file exists $path]} { error "$path does not exist" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A SPICE file's text with its .include lines replaced by the files they name
# (relative to the including file), as signoff's $SIGNOFF_NETLIST includes cells
proc ctrl_spice::read_netlist {path {depth 0}} {
    if {$depth > 8} { error "$path: includes nested too deep" }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set name [file join [file dirname $path] $name]
            lappend lines [read_netlist $name [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# SPICE lines with their '+' continuations joined, comments left out
proc ctrl_spice::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# The kit's cells: name -> pin order of its .subckt
proc ctrl_spice::kit_pins {{path ""}} {
    variable kit_spice
    if {$path eq ""} { set path $kit_spice }
    set pins [dict create]
    foreach line [spice_lines [read_text $path]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name $rest
        }
    }
    if {![dict size $pins]} { error "$path has no subcircuit" }
    return $pins
}

# A Verilog name as a SPICE node or instance name; two names that would become
# one are an error
proc ctrl_spice::spice_name {name} {
    variable names
    variable buses
    if {![info exists buses]} { set buses [dict create] }
    set plain $name
    if {[string index $plain 0] eq "\\"} {
        # an escaped name is one net, even when it reads like a bus bit
        set plain [string range $plain 1 end]
    } elseif {[regexp {^(\w+)\[(\d+)\]$} $plain -> bus bit] && [dict exists $buses $bus]} {
        # a bit of a port bus is the port of that bit
        lassign [dict get $buses $bus] msb lsb
        if {$bit > max($msb, $lsb) || $bit < min($msb, $lsb)} {
            error "$name is outside the bus $bus\[$msb:$lsb\]"
        }
        set plain $bus$bit
    } elseif {[dict exists $buses $plain]} {
        error "bus $plain is connected without a bit"
    }
    set plain [regsub -all {[^A-Za-z0-9_]} $plain _]
    if {[dict exists $names $plain] && [dict get $names $plain] ne $name} {
        error "names [dict get $names $plain] and $name would both become $plain"
    }
    dict set names $plain $name
    return $plain
}

# Parse a flat gate-level module: returns a dict of module, ports and instances
# (each a list of cell, name and a dict pin -> net)
proc ctrl_spice::parse_verilog {text} {
    # comments out; escaped names keep their closing space
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set name {[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\\\S+ }
    variable buses [dict create]
    set module ""
    set ports {}
    set instances {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {$ended} { error "text after endmodule: '$statement'" }
        if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module list]} {
            foreach port [split $list ,] { lappend ports [string trim $port] }
        } elseif {[regexp {^(input|output|inout) \[\s*(\d+)\s*:\s*(\d+)\s*\] (\w+)$} $statement -> kind msb lsb bus]} {
            # port buses become one port a bit, most significant first
            set index [lsearch -exact $ports $bus]
            if {$index < 0} { error "bus $bus is not a port of the module" }
            set bits {}
            for {set bit $msb} {$msb >= $lsb ? $bit >= $lsb : $bit <= $lsb} {incr bit [expr {$msb >= $lsb ? -1 : 1}]} {
                lappend bits $bus$bit
            }
            set ports [lreplace $ports $index $index {*}$bits]
            dict set buses $bus [list $msb $lsb]
        } elseif {[regexp {^(input|output|inout|wire) (.*)$} $statement -> kind list]} {
            if {[regexp {\[\s*\d+\s*:\s*\d+\s*\]} $list]} { error "bus declaration not handled: '$statement'" }
        } elseif {[regexp "^(\\S+) ($name) ?\\((.*)\\)$" $statement -> cell instance body]} {
            set pins [dict create]
            foreach connection [split $body ,] {
                set connection [string trim $connection]
                if {![regexp "^\\.(\\w+) ?\\( ?($name)? ?\\)$" $connection -> pin net]} {
                    error "connection not understood in $instance: '$connection'"
                }
                dict set pins $pin [string trim $net]
            }
            lappend instances [list $cell [string trim $instance] $pins]
        } elseif {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
            set ended 1
            if {$rest ne ""} { error "text after endmodule: '$rest'" }
        } else {
            error "line not understood: '$statement'"
        }
    }
    if {$module eq ""} { error "no module" }
    if {!$ended} { error "module $module has no endmodule" }
    return [dict create module $module ports $ports instances $instances]
}

# Verilog text of a routed netlist -> SPICE text of one subcircuit
proc ctrl_spice::to_spice {text {source ""}} {
    variable ports
    variable supplies
    variable dropped
    variable names [dict create]
    set design [parse_verilog $text]
    set module [dict get $design module]
    if {[lsort [dict get $design ports]] ne [lsort $ports]} {
        error "module $module has ports [dict get $design ports], not $ports"
    }
    set kit [kit_pins]
    set lines {}
    set used [dict create]
    set count 0
    foreach instance [dict get $design instances] {
        lassign $instance cell name pins
        if {[dict exists $dropped $cell]} continue
        if {![dict exists $kit $cell]} { error "cell $cell ($name) has no subcircuit in the kit's SPICE" }
        set nodes {}
        foreach pin [dict get $kit $cell] {
            if {$pin in $supplies} {
                lappend nodes $pin
            } elseif {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                error "pin $pin of $name ($cell) is not connected"
            } else {
                set net [spice_name [dict get $pins $pin]]
                lappend nodes $net
                dict incr used $net
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $kit $cell]} { error "$cell has no pin $pin ($name)" }
        }
        lappend lines "X[spice_name $name] $nodes $cell"
        incr count
    }
    foreach port $ports {
        if {![dict exists $used $port]} { error "port $port connects to no cell" }
    }
    set head [list "* $module, routed by the stock ORFS flow (flow/)" \
        "* written by flow/tools/ctrl_spice.tcl[expr {$source eq "" ? "" : " from $source"}]: $count cells" \
        ".subckt $module $ports $supplies"]
    return [join [concat $head $lines [list ".ends $module"]] \n]\n
}

# The subcircuit NAME of a SPICE text as Verilog over the kit's cell models;
# the ports in inputs are inputs, the others outputs. buses (name -> {msb lsb})
# gathers bit ports such as TRIM3 back into the bus TRIM[3:0] of the RTL.
proc ctrl_spice::to_verilog {text name inputs {buses {}}} {
    variable supplies
    set kit [kit_pins]

    # name the Verilog bit of each bus node
    set bits [dict create]
    dict for {bus range} $buses {
        lassign $range msb lsb
        for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
            dict set bits $bus$bit "$bus\[$bit\]"
        }
    }

    set inside 0
    set body {}
    set ports {}
    foreach line [spice_lines $text] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            set words [regexp -all -inline {\S+} $line]
            set cell [lindex $words end]
            if {![regexp -nocase {^x} $line] || ![dict exists $kit $cell]} {
                error "line of $name not a kit cell: '$line'"
            }
            set nodes [lrange $words 1 end-1]
            set pins [dict get $kit $cell]
            if {[llength $nodes] != [llength $pins]} { error "$cell needs [llength $pins] nodes: '$line'" }
            set connections {}
            foreach pin $pins node $nodes {
                if {$pin in $supplies} {
                    if {$node ne $pin} { error "$pin of [lindex $words 0] is on $node" }
                } elseif {[dict exists $bits $node]} {
                    lappend connections ".$pin\([dict get $bits $node]\)"
                } else {
                    lappend connections ".$pin\($node\)"
                }
            }
            lappend body "    $cell [lindex $words 0] ([join $connections {, }]);"
        }
    }
    if {$inside != 2} { error "no complete subcircuit $name" }
    foreach input $inputs {
        if {$input ni $ports} { error "$name has no port $input" }
    }

    # declare each bus once, where its first bit stands among the ports
    dict for {bit verilog} $bits {
        if {$bit ni $ports} { error "$name has no port $bit of the bus [regsub {\[.*} $verilog {}]" }
    }
    set declarations {}
    set declared {}
    foreach port $ports {
        if {$port in $supplies} continue
        set direction [expr {$port in $inputs ? "input" : "output"}]
        if {[dict exists $bits $port]} {
            regexp {^(\w+)\[} [dict get $bits $port] -> bus
            if {$bus in $declared} continue
            lassign [dict get $buses $bus] msb lsb
            for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
                if {("$bus$bit" in $inputs) != ($port in $inputs)} {
                    error "bits of the bus $bus are both inputs and outputs"
                }
            }
            lappend declarations "$direction wire \[$msb:$lsb\] $bus"
            lappend declared $bus
        } else {
            lappend declarations "$direction wire $port"
        }
    }
    return "`timescale 1ns / 1ps\nmodule $name ([join $declarations {, }]);\n[join $body \n]\nendmodule\n"
}

# The instance lines of subcircuit NAME in a SPICE text, comments and blank
# lines left out
proc ctrl_spice::body {text name} {
    set inside 0
    set lines {}
    foreach line [spice_lines $text] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            lappend lines [regsub -all {\s+} $line " "]
        } elseif {$inside} {
            lappend lines [regsub -all {\s+} $line " "]
            if {[regexp -nocase {^\.ends} $line]} { return $lines }
        }
    }
    error "no complete subcircuit $name"
}

# Is the subcircuit galia_ctrl of a SPICE text the one that a routed netlist gives?
proc ctrl_spice::check {routed spice} {
    set built [body [to_spice [read_text $routed]] galia_ctrl]
    set given [body [read_netlist $spice] galia_ctrl]
    if {$built ne $given} {
        error "galia_ctrl in $spice is not the netlist routed in $routed"
    }
}

proc ctrl_spice::main {argv} {
    if {[lindex $argv 0] eq "-check" && [llength $argv] == 3} {
        # -check ROUTED.v NETLIST: fails unless NETLIST's galia_ctrl is ROUTED.v's
        if {[catch {check {*}[lrange $argv 1 end]} message]} {
            puts stderr "ctrl_spice: $message"
            exit 1
        }
        puts "# galia_ctrl in [lindex $argv 2] is the netlist routed in [lindex $argv 1]"
        return
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/tools/ctrl_spice.tcl ROUTED.v OUT.spice\n       tclsh flow/tools/ctrl_spice.tcl -check ROUTED.v NETLIST.spice"
        exit 2
    }
    lassign $argv routed target
    if {[catch {to_spice [read_text $routed] $routed} spice]} {
        puts stderr "ctrl_spice: $routed: $spice"
        exit 1
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $spice
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ctrl_spice::main $argv
}
