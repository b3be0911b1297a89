#!/usr/bin/env tclsh
# Product code tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

set passed 0
set failed 0
set misses {}

# Record one result
proc result {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# Expect a value within a band
proc near {name value low high} {
    set ok [expr {[string is double -strict $value] && $value >= $low && $value <= $high}]
    result $name $ok "(got '$value', wanted $low to $high)"
}

# Expect a script to raise an error whose text matches pattern
proc fails {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    result $name [expr {$code == 1 && [string match -nocase $pattern $message]}] "(got code $code: $message)"
}

# Copy a case deck into a folder and simulate it there
proc simulate_case {case folder deck} {
    global cases
    file copy -force [file join $cases $case] [file join $folder $deck]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $case: $message"
    }
}

foreach file [lsort [glob -directory [file join $root tests] *.test.tcl]] {
    puts "== [file tail $file]"
    source $file
}

puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
