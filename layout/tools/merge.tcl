#!/usr/bin/env tclsh
# Parallel copies of the extracted core

namespace eval merge {
    variable areas {ad as pd ps}
}

# Read a SPICE number with an optional scale suffix
proc merge::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> value suffix]} {
        error "unreadable number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# Write an area in p (square metres) or a length in u (metres)
proc merge::format_value {name value} {
    if {$value == 0} {
        return 0
    }
    if {$name in {ad as}} {
        return [format %.12gp [expr {$value / 1e-12}]]
    }
    return [format %.12gu [expr {$value / 1e-6}]]
}

# Join continuation lines and number the logical lines from 1
proc merge::lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line]} {
            if {[llength $result] == 0} {
                error "line $number: continuation with nothing before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# One size of a device; a missing junction size is the kit's default of
# zero, a missing m is 1
proc merge::size {parameters key} {
    if {[dict exists $parameters $key]} {
        return [merge::number [dict get $parameters $key]]
    }
    return [expr {$key eq "m" ? 1.0 : 0.0}]
}

# Split a kit MOS line into its name, nets, model and parameters
proc merge::device {line} {
    set tokens [regexp -all -inline {\S+} $line]
    if {[llength $tokens] < 6} {
        error "too few fields"
    }
    lassign $tokens name drain gate source bulk model
    if {![regexp -nocase {^sg13_(?:lv|hv)_[np]mos$} $model]} {
        error "wanted four nets and a kit MOS model, found '$model' in the model's place"
    }
    set parameters [dict create]
    foreach token [lrange $tokens 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key value]} {
            error "unreadable parameter '$token'"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "parameter $key given twice"
        }
        merge::number $value
        dict set parameters $key $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key"
        }
    }
    set count [merge::size $parameters m]
    if {$count < 1 || $count != round($count)} {
        error "m must be a whole number of at least 1"
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
        model $model parameters $parameters]
}

# Key of the copies that one instance can stand for. Drain and source go in
# sorted order, except where as is zero: the kit then computes all four
# junction sizes itself, unequal for an even ng, so orientation must agree.
proc merge::key {device} {
    variable areas
    set sizes {}
    dict for {name value} [dict get $device parameters] {
        if {$name ni $areas && $name ne "m"} {
            lappend sizes $name=$value
        }
    }
    set ends [list [dict get $device drain] [dict get $device source]]
    set zero [expr {[merge::size [dict get $device parameters] as] <= 1e-50}]
    if {!$zero} {
        set ends [lsort $ends]
    }
    return [list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
        $ends $zero [lsort $sizes]]
}

# One instance for a group of copies: m is the sum of theirs, and each
# junction size the m-weighted mean of the copies' sizes on the first copy's
# drain and source, so a swapped copy gives its as to the drain side
proc merge::combine {copies} {
    set first [lindex $copies 0]
    set drain [dict get $first drain]
    set total 0
    foreach key {ad as pd ps} {
        set sum($key) 0.0
    }
    foreach copy $copies {
        set parameters [dict get $copy parameters]
        set count [expr {round([merge::size $parameters m])}]
        incr total $count
        set swapped [expr {[dict get $copy drain] ne $drain}]
        foreach key {ad as pd ps} other {as ad ps pd} {
            set from [expr {$swapped ? $other : $key}]
            set sum($key) [expr {$sum($key) + $count * [merge::size $parameters $from]}]
        }
    }
    set parameters [dict get $first parameters]
    foreach key {ad as pd ps} {
        set value [expr {$sum($key) / $total}]
        if {$value != 0 || [dict exists $parameters $key]} {
            dict set parameters $key [merge::format_value $key $value]
        }
    }
    dict set parameters m $total
    set fields [list [dict get $first name] $drain [dict get $first gate] \
        [dict get $first source] [dict get $first bulk] [dict get $first model]]
    dict for {name value} $parameters {
        if {$name eq "m" && $total == 1} {
            continue
        }
        lappend fields $name=$value
    }
    return [join $fields " "]
}

# Rewrite an extracted netlist with each group of parallel kit MOS copies as
# one instance and without the dummies tied wholly to one rail. A device
# across two rails stays, because its leakage is supply current. Returns a
# dict of the counts.
proc merge::parallel {source target {rails {VDD VSS}}} {
    if {![file exists $source]} {
        error "$source does not exist"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    set lines [merge::lines $text]

    # read every line, and group the kit's MOS
    set entries {}
    set groups [dict create]
    set subcircuits 0
    set before 0
    set dummies 0
    foreach entry $lines {
        lassign $entry number line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {\**} $trimmed]} {
            lappend entries [list text $line]
            continue
        }
        set word [string tolower [lindex [regexp -inline {\S+} $trimmed] 0]]
        if {$word eq ".subckt"} {
            incr subcircuits
            lappend entries [list text $line]
            continue
        }
        if {$word in {.ends .end}} {
            lappend entries [list text $line]
            continue
        }
        if {[regexp -nocase {\msg13_(?:lv|hv)_[np]mos\M} $trimmed]} {
            if {![regexp -nocase {^x} $trimmed]} {
                error "$source line $number: kit MOS not on an X line"
            }
            if {[catch {merge::device $trimmed} device]} {
                error "$source line $number: $device"
            }
            incr before
            set nets [list [dict get $device drain] [dict get $device gate] \
                [dict get $device source] [dict get $device bulk]]
            if {[llength [lsort -unique $nets]] == 1 && [lindex $nets 0] in $rails} {
                incr dummies
                continue
            }
            set key [merge::key $device]
            if {![dict exists $groups $key]} {
                lappend entries [list group $key]
            }
            dict lappend groups $key $device
            continue
        }
        if {[regexp -nocase {^[xcr]\S*\s+\S+\s+\S+} $trimmed]} {
            lappend entries [list text $line]
            continue
        }
        error "$source line $number: cannot read '$trimmed'"
    }
    if {$subcircuits == 0} {
        error "$source holds no subcircuit"
    }
    if {$before == 0} {
        error "$source holds no kit MOS device"
    }

    # write the groups where their first copy stood
    set output {}
    set copies 0
    set merged 0
    foreach entry $entries {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend output $value
            if {[string match -nocase .subckt* [string trim $value]]} {
                set header [lindex $output end]
                set output [lreplace $output end end \
                    "* parallel MOS copies merged and rail-tied dummies dropped (layout/tools/merge.tcl)" $header]
            }
            continue
        }
        set group [dict get $groups $value]
        if {[llength $group] > 1} {
            incr copies [llength $group]
            incr merged
        }
        lappend output [merge::combine $group]
    }
    set after [dict size $groups]
    set channel [open $target w]
    puts -nonewline $channel [join $output \n]
    close $channel
    return [dict create before $before after $after copies $copies merged $merged dummies $dummies]
}

proc merge::main {arguments} {
    set rails {VDD VSS}
    if {[lindex $arguments 0] eq "-rails"} {
        set rails [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        error "give \[-rails \"VDD VSS\"\] the netlist and the file to write"
    }
    lassign $arguments source target
    set counts [merge::parallel $source $target $rails]
    dict with counts {
        puts "merge: $source has $before kit MOS devices, $target has $after"
        puts "merge: $copies parallel copies merged into $merged devices"
        puts "merge: $dummies dummies tied wholly to one rail ([join $rails {, }]) dropped"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge: error: $message"
        exit 1
    }
}
