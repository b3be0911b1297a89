#!/usr/bin/env tclsh
# Run provenance

package require sha256

namespace eval provenance {}

# Find the checkout of the project that holds a path: the nearest folder
# above it with .git and signoff/galia.toml, or "" if there is none
proc provenance::checkout {path} {
    set folder [file normalize $path]
    while {1} {
        if {[file exists [file join $folder .git]] && [file isfile [file join $folder signoff galia.toml]]} {
            return $folder
        }
        set parent [file dirname $folder]
        if {$parent eq $folder} {
            return ""
        }
        set folder $parent
    }
}

# Name a file by its path inside the project: below the nearest checkout
# of the project that holds it (this one, or a CI clone, say), or below
# root. A path outside every checkout has no such name, so it fails rather
# than print an absolute path.
proc provenance::project_path {path root} {
    set path [file normalize $path]
    set root [file normalize $root]
    foreach base [list [provenance::checkout $path] $root] {
        if {$base eq ""} {
            continue
        }
        if {$path eq $base} {
            return .
        }
        if {[string first $base/ $path] == 0} {
            return [string range $path [string length $base/] end]
        }
    }
    error "$path lies outside every checkout of the project, so it has no path inside the project; give a file inside a checkout"
}

# Name a path for progress messages: inside the project where it can be,
# as given otherwise
proc provenance::display {path root} {
    if {[catch {provenance::project_path $path $root} name]} {
        return $path
    }
    return $name
}

# Return the first absolute path in a text, or "" if it holds none
proc provenance::absolute_path {text} {
    if {[regexp {(?:^|[\s`'"(\[<=])(/[\w.+-]+/[^\s`'")\]>,;]*)} $text -> path]} {
        return [string trimright $path .:]
    }
    return ""
}

# Read the commit of a tree and what it holds beyond that commit: changed
# tracked files and untracked files that git does not ignore, except the
# caller's own outputs (glob patterns of paths inside the project)
proc provenance::state {root {outputs {}}} {
    if {[catch {exec git -C $root rev-parse HEAD} commit]} {
        error "$root is not a git checkout: $commit"
    }
    if {![regexp {^[0-9a-f]{40}$} $commit]} {
        error "git gave '$commit' as the commit of $root"
    }
    set changes {}
    foreach line [split [exec git -C $root status --porcelain --untracked-files=normal] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set path [lindex [split [string range $line 3 end] " "] end]
        set own 0
        foreach pattern $outputs {
            if {[string match $pattern $path]} {
                set own 1
            }
        }
        if {!$own} {
            lappend changes [string trim $line]
        }
    }
    return [dict create commit $commit short [string range $commit 0 6] changes $changes]
}

# Describe a tree's commit for a caption, marked where it holds changes
proc provenance::describe {state} {
    set text [dict get $state short]
    if {[llength [dict get $state changes]] > 0} {
        append text " with uncommitted changes"
    }
    return $text
}

# Fail on a tree with uncommitted changes, unless allowed, naming them
proc provenance::require_clean {state what {allow 0}} {
    set changes [dict get $state changes]
    if {[llength $changes] == 0 || $allow} {
        return
    }
    set shown [lrange $changes 0 9]
    if {[llength $changes] > 10} {
        lappend shown "and [expr {[llength $changes] - 10}] more"
    }
    error "the tree at commit [dict get $state short] has uncommitted changes ([join $shown {; }]), so $what would not name the files that made it; commit them first"
}

# Read a short record left in a run's folder, trimmed, or "" if it has none
proc provenance::note {folder name} {
    set path [file join $folder $name]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# Read the commit recorded beside a run, or "" if it has none
proc provenance::recorded {folder} {
    set path [file join $folder commit]
    if {![file exists $path]} {
        return ""
    }
    set text [provenance::note $folder commit]
    if {![regexp {^[0-9a-f]{40}$} $text]} {
        error "$path holds '$text', not a commit"
    }
    return $text
}

# Take a run's commit from its record or from the name given for it; they
# must agree where both exist, and one must exist
proc provenance::run_commit {folder given label} {
    set recorded [provenance::recorded $folder]
    if {$given ne ""} {
        if {![regexp {^[0-9a-f]{7,40}$} $given]} {
            error "the commit given for the $label run, '$given', is not a commit"
        }
        if {$recorded ne "" && [string first $given $recorded] != 0} {
            error "the $label run records commit [string range $recorded 0 6], but commit $given was given for it"
        }
        return [expr {$recorded ne "" ? $recorded : $given}]
    }
    if {$recorded eq ""} {
        error "the $label run ($folder) has no record of its commit; signoff keeps none, so `tclsh tools/provenance.tcl record FOLDER` writes one right after the run, or name the commit it was run at"
    }
    return $recorded
}

# Check that runs come from one commit; commits is a list of label and
# commit, short or whole. Return "" when they agree, else what differs.
proc provenance::differ {commits} {
    set first ""
    foreach {label commit} $commits {
        if {$first eq ""} {
            lassign [list $label $commit] first_label first
            continue
        }
        set length [expr {min([string length $first], [string length $commit])}]
        if {[string range $first 0 $length-1] ne [string range $commit 0 $length-1]} {
            set parts {}
            foreach {label commit} $commits {
                lappend parts "the $label run at commit [string range $commit 0 6]"
            }
            return [join $parts ", "]
        }
    }
    return ""
}

# Record the commit of a run just made: the tree must still be at that
# commit without changes, and every committed file that the run's report
# lists as an input must hash as the report says
proc provenance::record {folder root {expected ""}} {
    set report [file join $folder report.json]
    if {![file exists $report]} {
        error "$folder holds no report.json, so it is no signoff run"
    }
    set state [provenance::state $root]
    provenance::require_clean $state "a record of the run in $folder"
    set commit [dict get $state commit]
    if {$expected ne "" && [string first $expected $commit] != 0} {
        error "the tree moved from commit $expected to [dict get $state short] during the run in $folder; run it again"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    set tracked [split [exec git -C $root ls-files] \n]
    set checked 0
    if {[regexp {"inputs"\s*:\s*\{([^\}]*)\}} $text -> inputs]} {
        foreach {-> file hash} [regexp -all -inline {"([^"]+)"\s*:\s*"([0-9a-f]+)"} $inputs] {
            if {$file ni $tracked} {
                continue
            }
            incr checked
            if {[sha2::sha256 -hex -filename [file join $root $file]] ne $hash} {
                error "$file differs from the one that the run in $folder read"
            }
        }
    }
    set channel [open [file join $folder commit] w]
    puts $channel $commit
    close $channel
    return [list $commit $checked]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set usage "usage: provenance.tcl clean | commit | record FOLDER... \[-expect COMMIT\]"
    set status [catch {
        switch -- [lindex $argv 0] {
            clean {
                provenance::require_clean [provenance::state $root] "a run made now"
                puts "provenance: tree clean at commit [dict get [provenance::state $root] short]"
            }
            commit {
                set state [provenance::state $root]
                provenance::require_clean $state "a run made now"
                puts [dict get $state commit]
            }
            record {
                set folders [lrange $argv 1 end]
                set expected ""
                if {[set index [lsearch -exact $folders -expect]] >= 0} {
                    set expected [lindex $folders $index+1]
                    set folders [lreplace $folders $index $index+1]
                }
                if {[llength $folders] == 0} {
                    error $usage
                }
                foreach folder $folders {
                    lassign [provenance::record $folder $root $expected] commit checked
                    puts "provenance: [provenance::display $folder $root] at commit [string range $commit 0 6], $checked committed inputs of its report checked"
                }
            }
            default {
                error $usage
            }
        }
    } message]
    if {$status} {
        puts stderr "provenance: error: $message"
        exit 1
    }
}
