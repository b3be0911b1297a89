# ngspice raw file reader

namespace eval raw {}

# Read every plot of a raw file, binary or ASCII. Returns a list of plot dicts
# with keys name, complex, names (vector names in order) and data (name -> list;
# complex values are {re im} pairs). Any defect raises an error.
proc raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set position 0
    set total [string length $bytes]
    while {$position < $total} {
        # skip blank lines between plots
        if {[regexp -start $position {\A[\s]*\Z} $bytes]} {
            break
        }
        lassign [raw::header $bytes $position $path] plot position
        lassign [raw::values $bytes $position $plot $path] plot position
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# Parse one plot header starting at position. Returns {plot position-of-data}.
proc raw::header {bytes position path} {
    set plot [dict create name "" complex 0 names {} points -1 variables -1 format ""]
    set inVariables 0
    while {1} {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            error "raw file $path: header ends before its data"
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {$line eq "Binary:" || $line eq "Values:"} {
            dict set plot format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {$inVariables} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 3 && [string is integer -strict [lindex $fields 0]]} {
                dict lappend plot names [lindex $fields 1]
                continue
            }
            set inVariables 0
        }
        switch -regexp -matchvar match -- $line {
            {^Plotname:\s*(.*)$} { dict set plot name [lindex $match 1] }
            {^Flags:\s*(.*)$} { dict set plot complex [expr {[string first complex [lindex $match 1]] >= 0}] }
            {^No\. Variables:\s*(\d+)\s*$} { dict set plot variables [lindex $match 1] }
            {^No\. Points:\s*(\d+)\s*$} { dict set plot points [lindex $match 1] }
            {^Variables:} { set inVariables 1 }
        }
    }

    set count [llength [dict get $plot names]]
    if {[dict get $plot variables] < 1 || [dict get $plot points] < 0} {
        error "raw file $path: header has no variable or point count"
    }
    if {$count != [dict get $plot variables]} {
        error "raw file $path: header lists $count variables, not [dict get $plot variables]"
    }
    return [list $plot $position]
}

# Read the values of one plot. Returns {plot position-after-data}.
proc raw::values {bytes position plot path} {
    set names [dict get $plot names]
    set count [llength $names]
    set points [dict get $plot points]
    set complex [dict get $plot complex]
    set width [expr {$complex ? 2 : 1}]
    if {[dict get $plot format] eq "binary"} {
        set size [expr {8 * $width * $count * $points}]
        if {$position + $size > [string length $bytes]} {
            error "raw file $path is truncated: [dict get $plot name] needs $size bytes of data"
        }
        binary scan $bytes @${position}q[expr {$width * $count * $points}] numbers
        set position [expr {$position + $size}]
        set index 0
        for {set column 0} {$column < $count} {incr column} {
            set vector($column) {}
        }
        for {set point 0} {$point < $points} {incr point} {
            for {set column 0} {$column < $count} {incr column} {
                if {$complex} {
                    lappend vector($column) [lrange $numbers $index [expr {$index + 1}]]
                } else {
                    lappend vector($column) [lindex $numbers $index]
                }
                incr index $width
            }
        }
        set columns {}
        for {set column 0} {$column < $count} {incr column} {
            lappend columns $vector($column)
        }
    } else {
        lassign [raw::ascii $bytes $position $count $points $complex $path] columns position
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    dict set plot data $data
    return [list $plot $position]
}

# Read ASCII values: an index line opens each point, one value per line.
proc raw::ascii {bytes position count points complex path} {
    for {set column 0} {$column < $count} {incr column} {
        set vector($column) {}
    }
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < $count} {incr column} {
            set end [string first "\n" $bytes $position]
            if {$end < 0} {
                set end [string length $bytes]
            }
            set fields [regexp -all -inline {\S+} [string range $bytes $position [expr {$end - 1}]]]
            set position [expr {$end + 1}]
            if {$column == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                    error "raw file $path is truncated or garbled at point $point"
                }
                set fields [lrange $fields 1 end]
            }
            if {[llength $fields] != 1} {
                error "raw file $path is truncated or garbled at point $point"
            }
            set text [lindex $fields 0]
            if {$complex} {
                set parts [split $text ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
                        || ![string is double -strict [lindex $parts 1]]} {
                    error "raw file $path: '$text' is no complex number"
                }
                set value $parts
            } else {
                if {![string is double -strict $text]} {
                    error "raw file $path: '$text' is no number"
                }
                set value $text
            }
            lappend vector($column) $value
        }
    }
    set columns {}
    for {set column 0} {$column < $count} {incr column} {
        lappend columns $vector($column)
    }
    return [list $columns $position]
}

# Return the plot whose name matches pattern, or the only plot.
proc raw::plot {plots pattern path} {
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot name]]} {
            return $plot
        }
    }
    error "raw file $path has no plot named like '$pattern'"
}

# Return one vector of a plot by name, case-insensitive.
# A vector made with let is written as v(NAME) or i(NAME), so those forms are accepted too.
proc raw::vector {plot name path} {
    foreach wanted [list $name "v($name)" "i($name)"] {
        dict for {key values} [dict get $plot data] {
            if {[string equal -nocase $key $wanted]} {
                return $values
            }
        }
    }
    error "raw file $path: plot '[dict get $plot name]' has no vector $name"
}
