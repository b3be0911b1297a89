# Corners and rows of a sign-off configuration

namespace eval limits {}

# Read the [[corner]] and [[spec]] tables of a configuration and of the files
# it includes. Values are kept as written, strings without their quotes, and
# inline tables and lists as their raw text.
proc limits::read {path {root ""}} {
    if {$root eq ""} {
        set root [file dirname [file dirname [file normalize $path]]]
    }
    if {![file exists $path]} {
        error "configuration $path does not exist"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create corners {} specs {}]
    set table ""
    set entry {}
    set included {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]?\]$} $line -> name]} {
            if {$table in {corner spec}} {
                dict lappend result ${table}s $entry
            }
            set table $name
            set entry {}
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: unreadable line '$line'"
        }
        regsub {\s+#[^"\]\}]*$} $value "" value
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        if {$table eq "" && $key eq "include"} {
            lappend included $value
        }
        dict set entry $key $value
    }

    # Put the included rows first, as signoff prints them
    set merged [dict create corners {} specs {}]
    foreach file $included {
        set inner [limits::read [file join $root $file] $root]
        foreach kind {corners specs} {
            dict set merged $kind [concat [dict get $merged $kind] [dict get $inner $kind]]
        }
    }
    foreach kind {corners specs} {
        dict set merged $kind [concat [dict get $merged $kind] [dict get $result $kind]]
    }
    return $merged
}

# Return the values that a row's at-table gives a parameter, or {} if none
proc limits::at_values {spec parameter} {
    if {![dict exists $spec at]} {
        return {}
    }
    set at [dict get $spec at]
    if {[regexp "\\m$parameter\\s*=\\s*\\\[(\[^\\\]\]*)\\\]" $at -> list]} {
        return [regexp -all -inline {[^,\s]+} $list]
    }
    if {[regexp "\\m$parameter\\s*=\\s*(\[^,\\s\\\}\]+)" $at -> value]} {
        return [list $value]
    }
    return {}
}

# Read a pending list into a dict of key and reason
proc limits::pending {path} {
    set reasons [dict create]
    if {![file exists $path]} {
        return $reasons
    }
    set channel [open $path]
    foreach line [split [::read $channel] \n] {
        if {[regexp {^(\S+)\s+(.+)$} [string trim $line] -> key reason]} {
            dict set reasons $key $reason
        }
    }
    close $channel
    return $reasons
}
