#!/usr/bin/env tclsh
# GALIA datasheet generator

package require sha256

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools limits.tcl]
source [file join $root tools provenance.tcl]
source [file join $root layout tools wiring.tcl]
source [file join $root doc tools handnoise.tcl]

namespace eval datasheet {
    variable q 7.04
    variable gamma 1.0
    variable photodiode_ff 217.0
    variable well_ff 12.0
    variable dark_a 1e-9
    variable ranges {fast slow turbo}
    variable bitrates {fast 500e6 slow 100e6 turbo 1e9}
    variable bands {fast 350e6 slow 70e6 turbo 700e6}
    variable minimum_ua {fast 20 slow 4 turbo 40}
    variable commits {}
    variable mixed ""
}

# Format a figure with four significant digits
proc datasheet::number {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        return $text
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return [expr {$text eq "-0" ? "0" : $text}]
}

# Read values.csv into a list of dicts, refusing any line it cannot place
proc datasheet::values {path specs corners} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set known [dict create]
    foreach spec $specs {
        dict set known [dict get $spec name] $spec
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $known $row]} {
            error "$path line $number: row '$row' is not in the configuration"
        }
        if {![string is double -strict $value]} {
            error "$path line $number: value '$value' of $row is not a number"
        }
        set words [split $where " "]
        set corner [lindex $words 0]
        if {$corner ni $corners} {
            error "$path line $number: corner '$corner' of $row is not in the configuration"
        }
        set parameters [dict create]
        set sample ""
        for {set index 1} {$index < [llength $words]} {incr index} {
            set word [lindex $words $index]
            if {$word eq "sample"} {
                incr index
                set sample [lindex $words $index]
                if {![string is integer -strict $sample]} {
                    error "$path line $number: unparsed sample in '$where'"
                }
            } elseif {[regexp {^(\w+)=(\S+)$} $word -> key parameter]} {
                dict set parameters $key $parameter
            } else {
                error "$path line $number: unparsed point '$where'"
            }
        }

        # signoff sim with --at can print a row at a point outside its own
        # at-table, so a range that the row never holds is refused here. A
        # row whose at-table has no turbo runs at the benches' turbo = 0.
        foreach key {fast turbo} {
            set allowed [limits::at_values [dict get $known $row] $key]
            if {![dict exists $parameters $key]} {
                if {[llength $allowed] > 0} {
                    error "$path line $number: $row printed without $key, which its at-table sets"
                }
                continue
            }
            set level [dict get $parameters $key]
            if {![string is double -strict $level]} {
                error "$path line $number: $key '$level' of $row is not a number"
            }
            if {[llength $allowed] == 0} {
                if {$key eq "fast"} {
                    continue
                }
                set allowed 0
            }
            set found 0
            foreach candidate $allowed {
                if {[string is double -strict $candidate] && $candidate == $level} {
                    set found 1
                }
            }
            if {!$found} {
                error "$path line $number: $row at $key=$level, outside its own at-table"
            }
        }
        set range [datasheet::range $parameters]
        lappend result [dict create row $row corner $corner range $range sample $sample \
            parameters $parameters value $value unit $unit]
    }
    return $result
}

# Name the range of a point; TURBO overrides RANGE, as in the receiver
proc datasheet::range {parameters} {
    if {[dict exists $parameters turbo] && [dict get $parameters turbo] != 0} {
        return TURBO
    }
    if {[dict exists $parameters fast]} {
        return [expr {[dict get $parameters fast] != 0 ? "FAST" : "SLOW"}]
    }
    return ""
}

# Tell the extracted core from the schematic one by the cells each bench was given
proc datasheet::core {folder} {
    set files [glob -nocomplain -directory [file join $folder spec] */*/cells.spice]
    if {[llength $files] == 0} {
        error "$folder holds no bench run with its cells.spice"
    }
    set kinds {}
    foreach path $files {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\* galia_core, extracted} $text]} {
            lappend kinds extracted
        } elseif {[regexp -line {^\.subckt galia_core } $text]} {
            lappend kinds schematic
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] == 0} {
        error "no bench run in $folder holds galia_core"
    }
    if {[llength $kinds] != 1} {
        error "$folder mixes the extracted and the schematic core"
    }
    return [lindex $kinds 0]
}

# Name a run: given, left in the folder as run_name, or from its report and
# the commit it was run at. A commit that the given name states must be the
# one recorded beside the run.
proc datasheet::run_name {which options} {
    variable commits
    set folder [dict get $options -$which]
    set given [dict get $options -$which-run]
    set commit [expr {[dict exists $commits $which] ? [dict get $commits $which] : ""}]
    set recorded [provenance::recorded $folder]
    foreach name [list $given [datasheet::left_name $folder]] {
        if {$name eq ""} {
            continue
        }
        foreach {-> stated} [regexp -all -inline {commit ([0-9a-f]{7,40})\M} $name] {
            if {$recorded ne "" && [string first $stated $recorded] != 0} {
                error "the run in [datasheet::relative $folder] is named '$name', but it records commit [string range $recorded 0 6]"
            }
        }
        return $name
    }
    set report [file join $folder report.json]
    if {![file exists $report]} {
        return "`signoff sim` in [datasheet::relative $folder], not a sign-off run"
    }
    set date [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    if {$commit ne ""} {
        return "`signoff run` in [datasheet::relative $folder] of $date at commit [string range $commit 0 6]"
    }

    # Without a record, compare the committed sources that the report lists
    # with this tree, which must then hold nothing uncommitted; generated
    # netlists carry the path of the checkout that wrote them, so they are
    # left out
    set state [provenance::state $::root {doc/datasheet.md}]
    if {[catch {provenance::require_clean $state "a run named by this tree's commit" [dict get $options -allow-dirty]} message]} {
        error "$message, or record the run's commit, or give -allow-dirty 1"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    set tracked [split [exec git -C $::root ls-files] \n]
    set changed 0
    set count 0
    if {[regexp {"inputs"\s*:\s*\{([^\}]*)\}} $text -> inputs]} {
        foreach {-> file hash} [regexp -all -inline {"([^"]+)"\s*:\s*"([0-9a-f]+)"} $inputs] {
            if {$file ni $tracked && [string match build/* $file]} {
                continue
            }
            incr count
            set path [file join $::root $file]
            if {![file exists $path] || [sha2::sha256 -hex -filename $path] ne $hash} {
                incr changed
            }
        }
    }
    set at [provenance::describe $state]
    if {$count == 0} {
        return "`signoff run` in [datasheet::relative $folder] of $date, whose report lists no source input"
    }
    if {$changed == 0} {
        return "`signoff run` in [datasheet::relative $folder] of $date, whose $count source inputs match commit $at"
    }
    return "`signoff run` in [datasheet::relative $folder] of $date, $changed of whose $count source inputs differ from commit $at"
}

# Read the name left in a run's folder as run_name, or ""
proc datasheet::left_name {folder} {
    return [provenance::note $folder run_name]
}

# Name a file by its path inside the project, never by an absolute path
proc datasheet::relative {path} {
    return [provenance::project_path $path $::root]
}

# Read a run's verdict, if it has a report
proc datasheet::verdict {folder} {
    set report [file join $folder report.json]
    if {![file exists $report]} {
        return ""
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    if {![regexp {"verdict"\s*:\s*"(\w+)"} $text -> verdict]} {
        error "$report has no verdict"
    }
    return $verdict
}

proc datasheet::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]"
    } elseif {[dict exists $spec max]} {
        set text "at most [dict get $spec max]"
    } else {
        set text "none"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Sort a row into a table by the bench of its figure
proc datasheet::kind {spec} {
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {[string match model* $bench]} {
        return model
    }
    if {[string match ctrl* $bench]} {
        return logic
    }
    return circuit
}

# Write one table: min, typical and max by range for every row of a kind
proc datasheet::table {specs values kind source pending} {
    set lines [list "| Row | Range | Min | Typical (tt) | Max | Unit | Limit | Figure |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach spec $specs {
        if {[datasheet::kind $spec] ne $kind} {
            continue
        }
        set name [dict get $spec name]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set mine [lsearch -all -inline -index 1 -exact [lmap value $values {list $value [dict get $value row]}] $name]
        if {[llength $mine] == 0} {
            set key "galia:spec:$name"
            if {![dict exists $pending $key]} {
                error "row $name has no value in the run and no reason on signoff/pending"
            }
            lappend lines "| `$name` [dict get $spec about] | | not run | | | $unit | [datasheet::limit_text $spec] | [dict get $pending $key] |"
            continue
        }
        set figure $source
        if {[dict get $spec figure] eq "noise.irn_na"} {
            set figure "estimate from .noise, $source"
        }
        foreach range {FAST SLOW TURBO ""} {
            set all {}
            set typical {}
            foreach pair $mine {
                set value [lindex $pair 0]
                if {[dict get $value range] ne $range} {
                    continue
                }
                lappend all [dict get $value value]
                if {[dict get $value corner] eq "tt"} {
                    lappend typical [dict get $value value]
                }
            }
            if {[llength $all] == 0} {
                continue
            }
            set all [lsort -real $all]
            set typical [lsort -real -unique $typical]
            if {[llength $typical] == 0} {
                set typical_text "not at tt"
            } elseif {[llength $typical] == 1} {
                set typical_text [datasheet::number [lindex $typical 0]]
            } else {
                set typical_text "[datasheet::number [lindex $typical 0]] to [datasheet::number [lindex $typical end]]"
            }
            lappend lines "| `$name` [dict get $spec about] | $range | [datasheet::number [lindex $all 0]] | $typical_text | [datasheet::number [lindex $all end]] | $unit | [datasheet::limit_text $spec] | $figure |"
        }
    }
    return $lines
}

# Write one source's results with its run, or why it was not run
proc datasheet::results {which options specs corners pending} {
    set folder [dict get $options -$which]
    if {$folder eq "" || ![file exists [file join $folder spec values.csv]]} {
        # The datasheet stands on the run that -from names, so without it
        # there is nothing to write; the other run is optional
        if {$which eq [dict get $options -from]} {
            set command [dict get {
                extracted "`signoff run signoff/galia.toml`"
                schematic "`make signoff-schematic`"
            } $which]
            set where [expr {$folder eq "" ? "was given" : "in [datasheet::relative $folder] (no spec/values.csv)"}]
            error "no sign-off run of the whole receiver with the $which core $where; $command makes one"
        }
        set reason [dict get {
            extracted "no run with the extracted core was given, so this datasheet stands on the schematic core; `signoff run signoff/galia.toml` makes one in build/signoff/galia"
            schematic "no run with the schematic core was given; it is not part of CI, to keep CI within 30 minutes on 8 cores, and `make signoff-schematic` makes one in build/signoff/galia-schematic"
        } $which]
        if {$folder ne ""} {
            set reason "[datasheet::relative $folder] holds no spec/values.csv, so $reason"
        }
        return [list "Not run: $reason."]
    }
    set core [datasheet::core $folder]
    if {$core ne $which} {
        error "[datasheet::relative $folder] was given as the $which run but simulated the $core core"
    }
    set values [datasheet::values [file join $folder spec values.csv] $specs $corners]
    set name [datasheet::run_name $which $options]
    set verdict [datasheet::verdict $folder]
    set heading "From $name"
    if {$verdict ne ""} {
        append heading " (verdict $verdict)"
    }
    append heading ", with the core $which and every other block a schematic."
    variable mixed
    if {$which eq "schematic" && $mixed ne ""} {
        append heading " $mixed"
    }
    return [concat [list $heading ""] [datasheet::table $specs $values circuit $which $pending]]
}

# Read the operating points that doc/tools/operating.tcl leaves
proc datasheet::operating {folder} {
    set path [file join $folder figures.csv]
    if {![file exists $path]} {
        error "$path does not exist; make datasheet-operating makes it"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set points [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: unparsed line '$line'"
        }
        set point [dict create]
        foreach key $header field $fields {
            if {$key ni {corner range} && ![string is double -strict $field]} {
                error "$path: $key '$field' is not a number"
            }
            dict set point $key $field
        }
        dict set points "[dict get $point corner] [dict get $point range]" $point
    }
    set name [datasheet::left_name $folder]
    if {$name eq ""} {
        error "[file join $folder run_name] names no run; make datasheet-operating writes it"
    }
    return [list $points $name]
}

# Compare the sensitivity from .noise with the hand model, by corner and range
proc datasheet::noise {options specs corners pending} {
    variable q
    variable gamma
    variable photodiode_ff
    variable well_ff
    variable dark_a
    variable ranges
    variable bitrates
    variable bands
    variable minimum_ua

    lassign [datasheet::operating [dict get $options -operating]] points operating_name
    if {[string match "*uncommitted*" $operating_name] && ![dict get $options -allow-dirty]} {
        error "the operating points come from '$operating_name'; make datasheet-operating in a tree without uncommitted changes, or give -allow-dirty 1"
    }

    # Count the wiring on IN and GATE of the core that the .noise run simulated
    set from [dict get $options -from]
    if {$from eq "extracted"} {
        set wiring_ff [wiring::total [wiring::load [dict get $options -netlist]] {IN GATE}]
        set wiring "[datasheet::number $wiring_ff] fF of extracted wiring on IN and GATE (`[datasheet::relative [dict get $options -netlist]]`)"
    } else {
        set wiring_ff 0.0
        set wiring "no wiring on IN and GATE, which the schematic core does not carry"
    }

    # .noise figures of the run that the datasheet stands on
    set folder [dict get $options -$from]
    set irn [dict create]
    set noise_name [datasheet::run_name $from $options]
    foreach value [datasheet::values [file join $folder spec values.csv] $specs $corners] {
        set spec [lsearch -inline -index 1 [lmap s $specs {list $s [dict get $s name]}] [dict get $value row]]
        if {[dict get [lindex $spec 0] figure] ne "noise.irn_na"} {
            continue
        }
        set key "[dict get $value corner] [string tolower [dict get $value range]]"
        if {![dict exists $irn $key]} {
            dict set irn $key [dict get $value value]
        }
    }

    set plan [list "| Range | Bit rate | Noise band | Minimum input |" "|---|---|---|---|"]
    foreach range $ranges {
        lappend plan [format "| %s | %s Mb/s | %s MHz | %s uA p-p |" [string toupper $range] \
            [datasheet::number [expr {[dict get $bitrates $range] / 1e6}]] \
            [datasheet::number [expr {[dict get $bands $range] / 1e6}]] [dict get $minimum_ua $range]]
    }
    set inputs [list "| Corner | Range | g_m | C_gg | C_T | R_F | B | T |" "|---|---|---|---|---|---|---|---|"]
    set compare [list "| Corner | Range | Channel | Feedback | Dark | Hand total | .noise | Ratio | Sensitivity, hand | Sensitivity, .noise | Minimum input |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        foreach range $ranges {
            if {![dict exists $points "$corner $range"]} {
                error "no operating point at $corner $range"
            }
            set point [dict get $points "$corner $range"]
            set gm [expr {[dict get $point gm_us] * 1e-6}]
            set ct_ff [expr {$photodiode_ff + [dict get $point cgg_ff] + $wiring_ff + $well_ff}]
            set rf [expr {[dict get $point rf_kohm] * 1e3}]
            set bitrate [dict get $bitrates $range]
            set kelvin [expr {[dict get $point temp] + 273.15}]
            set terms [handnoise::terms $gm [expr {$ct_ff * 1e-15}] $rf $dark_a $bitrate $gamma $kelvin]
            set label [string toupper $range]
            lappend inputs [format "| %s | %s | %s mS | %s fF | %s fF | %s kOhm | %s Mb/s | %s K |" $corner $label \
                [datasheet::number [expr {$gm * 1e3}]] [datasheet::number [dict get $point cgg_ff]] \
                [datasheet::number $ct_ff] [datasheet::number [dict get $point rf_kohm]] \
                [datasheet::number [expr {$bitrate / 1e6}]] [datasheet::number $kelvin]]
            set hand_na [expr {[dict get $terms total] * 1e9}]
            set hand_sensitivity [datasheet::number [expr {[handnoise::sensitivity [dict get $terms total] $q] * 1e6}]]
            if {[dict exists $irn "$corner $range"]} {
                set measured [dict get $irn "$corner $range"]
                set measured_text [datasheet::number $measured]
                set ratio [datasheet::number [expr {$measured / $hand_na}]]
                set sensitivity [datasheet::number [expr {[handnoise::sensitivity [expr {$measured * 1e-9}] $q] * 1e6}]]
            } else {
                set measured_text "not run"
                set ratio ""
                set sensitivity ""
            }
            lappend compare [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" $corner $label \
                [datasheet::number [expr {[dict get $terms channel] * 1e9}]] \
                [datasheet::number [expr {[dict get $terms feedback] * 1e9}]] \
                [datasheet::number [expr {[dict get $terms dark] * 1e9}]] \
                [datasheet::number $hand_na] $measured_text $ratio $hand_sensitivity $sensitivity \
                [dict get $minimum_ua $range]]
        }
    }
    return [dict create plan $plan inputs $inputs compare $compare operating $operating_name noise $noise_name \
        wiring $wiring]
}

# Write the model or logic rows from the run that the datasheet stands on
proc datasheet::other {kind options specs corners pending} {
    set from [dict get $options -from]
    set folder [dict get $options -$from]
    set values [datasheet::values [file join $folder spec values.csv] $specs $corners]
    set name [datasheet::run_name $from $options]
    if {[lsearch -exact [lmap spec $specs {datasheet::kind $spec}] $kind] < 0} {
        return [list "The configuration has no row of this kind yet."]
    }
    return [concat [list "From $name, with the core $from." ""] [datasheet::table $specs $values $kind $kind $pending]]
}

# Name a file by its path from the folder of the document that links it
proc datasheet::link {path document} {
    set to [file split [file normalize $path]]
    set from [file split [file dirname [file normalize $document]]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] - 1
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

# Place the plots with the captions that doc/tools/datasheet_plots.tcl left;
# each file is named from the folder of the captions
proc datasheet::plots {path document} {
    if {![file exists $path]} {
        return [list "No plot has been made; `make datasheet-plots` makes them."]
    }
    set folder [file dirname [file normalize $path]]
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields file title caption
        set image [file join $folder $file]
        if {![file exists $image]} {
            error "$path names $file, which is not in [provenance::display $folder $::root]"
        }
        lappend lines "!\[$title\]([datasheet::link $image $document])" "" $caption ""
    }
    close $channel
    return [lrange $lines 0 end-1]
}

proc datasheet::main {arguments} {
    variable commits
    variable mixed
    set options [dict create \
        -extracted [file join $::root build signoff galia] -extracted-run "" -extracted-commit "" \
        -schematic [file join $::root build signoff galia-schematic] -schematic-run "" -schematic-commit "" \
        -operating [file join $::root build datasheet operating] \
        -netlist [file join $::root build magic galia_core.spice] \
        -plots [file join $::root doc datasheet_plots.tsv] \
        -config [file join $::root signoff galia.toml] \
        -pending [file join $::root signoff pending] \
        -source [file join $::root doc datasheet.src.md] \
        -output [file join $::root doc datasheet.md] \
        -from extracted -allow-dirty 0 -allow-mixed-commits 0]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (use [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    foreach key {-allow-dirty -allow-mixed-commits} {
        if {![string is boolean -strict [dict get $options $key]]} {
            error "$key takes 0 or 1, not '[dict get $options $key]'"
        }
    }
    if {[dict get $options -from] ni {extracted schematic}} {
        error "-from takes extracted or schematic, not '[dict get $options -from]'"
    }

    # Take the commit of each run, and refuse to set runs of two commits
    # side by side unless told to, and then say so in the text
    set present {}
    foreach which {extracted schematic} {
        set folder [dict get $options -$which]
        if {$folder eq "" || ![file exists [file join $folder spec values.csv]]} {
            continue
        }
        lappend present $which
        set given [dict get $options -$which-commit]
        if {$given ne "" || [provenance::recorded $folder] ne ""} {
            dict set commits $which [provenance::run_commit $folder $given $which]
        }
    }
    set mixed ""
    if {[llength $present] == 2} {
        foreach which $present {
            if {![dict exists $commits $which]} {
                provenance::run_commit [dict get $options -$which] "" $which
            }
        }
        set differ [provenance::differ [list extracted [dict get $commits extracted] schematic [dict get $commits schematic]]]
        if {$differ ne ""} {
            if {![dict get $options -allow-mixed-commits]} {
                error "$differ: the two columns would differ by the changes between those commits as well as by the core; make both runs at one commit, or give -allow-mixed-commits 1"
            }
            set mixed "This run and the extracted one come from different commits ([string range [dict get $commits schematic] 0 6] and [string range [dict get $commits extracted] 0 6]), so the two tables differ by the changes between those commits as well as by the core."
            puts "datasheet: $differ, allowed by -allow-mixed-commits"
        }
    }

    set configuration [limits::read [dict get $options -config] $::root]
    set specs [dict get $configuration specs]
    set corners [lmap corner [dict get $configuration corners] {dict get $corner name}]
    set pending [limits::pending [dict get $options -pending]]

    puts "datasheet: extracted run [provenance::display [dict get $options -extracted] $::root]"
    set extracted [datasheet::results extracted $options $specs $corners $pending]
    puts "datasheet: schematic run [provenance::display [dict get $options -schematic] $::root]"
    set schematic [datasheet::results schematic $options $specs $corners $pending]
    set model [datasheet::other model $options $specs $corners $pending]
    set logic [datasheet::other logic $options $specs $corners $pending]
    puts "datasheet: hand noise model from [provenance::display [dict get $options -operating] $::root]"
    set noise [datasheet::noise $options $specs $corners $pending]
    set plots [datasheet::plots [dict get $options -plots] [dict get $options -output]]

    set blocks [dict create \
        results-extracted $extracted results-schematic $schematic results-model $model results-logic $logic \
        noise-ranges [dict get $noise plan] noise-inputs [dict get $noise inputs] \
        noise-compare [dict get $noise compare] plots $plots]
    set words [dict create \
        operating-run [dict get $noise operating] noise-run [dict get $noise noise] \
        noise-core [dict get $options -from] wiring [dict get $noise wiring] \
        q $datasheet::q gamma [datasheet::number $datasheet::gamma] well-ff [datasheet::number $datasheet::well_ff]]

    # Fill the source's placeholders, a block on its own line or a word within one
    set channel [open [dict get $options -source]]
    set source [split [read $channel] \n]
    close $channel
    set output [list \
        "<!-- generated by doc/tools/datasheet.tcl from doc/datasheet.src.md; make datasheet rewrites it, so edit the source -->" ""]
    set placed {}
    foreach line $source {
        if {[regexp {^@([\w-]+)@$} $line -> key]} {
            if {![dict exists $blocks $key]} {
                error "[dict get $options -source]: unknown block @$key@"
            }
            set output [concat $output [dict get $blocks $key]]
            lappend placed $key
            continue
        }
        foreach key [regexp -all -inline {@[\w-]+@} $line] {
            set word [string trim $key @]
            if {![dict exists $words $word]} {
                error "[dict get $options -source]: unknown placeholder $key"
            }
            set line [string map [list $key [dict get $words $word]] $line]
        }
        lappend output $line
    }

    # Refuse a source that leaves a table out, such as the TURBO rows' noise
    # plan, rather than write a datasheet without it
    foreach key [dict keys $blocks] {
        if {$key ni $placed} {
            error "[dict get $options -source] has no block @$key@"
        }
    }

    # Refuse a document that names a file by an absolute path
    set text [join $output \n]
    set absolute [provenance::absolute_path $text]
    if {$absolute ne ""} {
        error "the datasheet would name $absolute, an absolute path; files are named by their path inside the project"
    }
    set channel [open [dict get $options -output] w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote [provenance::display [dict get $options -output] $::root]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: error: $message"
        exit 1
    }
}
