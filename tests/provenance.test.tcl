# Run provenance tests

source [file join $root tools provenance.tcl]
set tool [file join $root tools provenance.tcl]
set place [file join $scratch provenance]
file delete -force $place
file mkdir $place

# Make a small checkout of the project in a folder, with one commit
proc provenance_checkout {folder} {
    file mkdir [file join $folder signoff] [file join $folder bench] [file join $folder tools]
    foreach {file text} {signoff/galia.toml "# case configuration\n" bench/levels.spice "* case bench\n.end\n"} {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    file copy [file join $::root tools provenance.tcl] [file join $folder tools provenance.tcl]
    set channel [open [file join $folder .gitignore] w]
    puts $channel build/
    close $channel
    exec git -C $folder init -q
    exec git -C $folder add -A
    exec git -C $folder -c user.name=case -c user.email=case@example.invalid commit -q -m case
    return [exec git -C $folder rev-parse HEAD]
}

# Write a run's report with the inputs it read
proc provenance_run {folder inputs} {
    file mkdir $folder
    set pairs {}
    foreach {file hash} $inputs {
        lappend pairs "\"$file\": \"$hash\""
    }
    set channel [open [file join $folder report.json] w]
    puts $channel "{\n \"name\": \"galia\",\n \"verdict\": \"PASS\",\n \"inputs\": {[join $pairs {, }]}\n}"
    close $channel
}

# Name files by their path inside the project
set checkout [file join $place checkout]
set commit [provenance_checkout $checkout]
result "path below the tree" [expr {[provenance::project_path [file join $root build magic galia_core.spice] $root] eq "build/magic/galia_core.spice"}]
result "path below another checkout" [expr {[provenance::project_path [file join $checkout build magic galia_core.spice] $root] eq "build/magic/galia_core.spice"}]
set outside [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] galia-provenance-[pid]]
fails "path outside every checkout fails" {provenance::project_path [file join $outside galia_core.spice] $root} "*outside every checkout*"
result "absolute path found in a caption" [expr {[provenance::absolute_path "netlist (`/home/ci/main/build/x.spice`) here"] eq "/home/ci/main/build/x.spice"}]
result "units and ratios are no paths" [expr {[provenance::absolute_path "500 Mb/s, pA/sqrt(Hz), build/magic/a.spice"] eq ""}]

# Tell a clean tree from one with changes, apart from the caller's outputs
set state [provenance::state $checkout]
result "clean checkout at its commit" [expr {[dict get $state commit] eq $commit && [dict get $state changes] eq ""}]
set channel [open [file join $checkout stray.txt] w]
puts $channel stray
close $channel
result "untracked file counts as a change" [expr {[llength [dict get [provenance::state $checkout] changes]] == 1}]
result "own output is no change" [expr {[dict get [provenance::state $checkout {stray.*}] changes] eq ""}]
fails "tree with changes refused" {provenance::require_clean [provenance::state $checkout] "the plots"} "*uncommitted changes (?? stray.txt)*"
result "tree with changes allowed when told" [expr {[catch {provenance::require_clean [provenance::state $checkout] "the plots" 1}] == 0}]
result "description marks the changes" [expr {[provenance::describe [provenance::state $checkout]] eq "[string range $commit 0 6] with uncommitted changes"}]
file delete [file join $checkout stray.txt]

# Record the commit beside a run whose committed input matches
set bench [file join $checkout bench levels.spice]
set hash [sha2::sha256 -hex -filename $bench]
set run [file join $checkout build signoff galia]
provenance_run $run [list bench/levels.spice $hash build/xschem/galia_pa.spice [string repeat 0 64]]
set code [catch {exec tclsh [file join $checkout tools provenance.tcl] record $run -expect [string range $commit 0 6] 2>@1} message]
puts "  $message"
result "record written on a clean tree" [expr {$code == 0 && [provenance::recorded $run] eq $commit}] "($message)"
result "record checks the committed input only" [string match "*1 committed inputs*" $message] "($message)"

# Refuse a record that could name the wrong files
file delete [file join $run commit]
set code [catch {exec tclsh [file join $checkout tools provenance.tcl] record $run -expect [string repeat f 40] 2>@1} message]
result "record after the tree moved fails" [expr {$code == 1 && [string match "*moved from commit*" $message]}] "($message)"
provenance_run $run [list bench/levels.spice [string repeat a 64]]
fails "record of a changed input fails" {provenance::record $run $checkout} "*bench/levels.spice differs*"
set channel [open $bench a]
puts $channel "* changed"
close $channel
provenance_run $run [list bench/levels.spice $hash]
fails "record on a tree with changes fails" {provenance::record $run $checkout} "*uncommitted changes*"
exec git -C $checkout checkout -q -- bench/levels.spice
file delete -force [file join $run report.json]
fails "record of a folder without a report fails" {provenance::record $run $checkout} "*no report.json*"
result "no record left by the refusals" [expr {![file exists [file join $run commit]]}]

# Read a run's commit from its record or from the name given for it
set first [string repeat 1 40]
set second [string repeat 2 40]
file mkdir [file join $place one] [file join $place two] [file join $place none] [file join $place garbled]
foreach {folder text} [list one $first two $second garbled "not a commit"] {
    set channel [open [file join $place $folder commit] w]
    puts $channel $text
    close $channel
}
result "recorded commit read" [expr {[provenance::run_commit [file join $place one] "" extracted] eq $first}]
result "given commit stands in for a record" [expr {[provenance::run_commit [file join $place none] 3333333 schematic] eq "3333333"}]
fails "run without a record fails" {provenance::run_commit [file join $place none] "" schematic} "*schematic run*has no record of its commit*"
fails "garbled record fails" {provenance::run_commit [file join $place garbled] "" extracted} "*not a commit*"
fails "given commit against the record fails" {provenance::run_commit [file join $place one] 2222222 extracted} "*records commit 1111111, but commit 2222222*"
fails "given word that is no commit fails" {provenance::run_commit [file join $place none] "the CI run" extracted} "*is not a commit*"

# Tell runs of one commit from runs of two, in both orders
result "one commit, short and whole" [expr {[provenance::differ [list extracted $first schematic 1111111]] eq ""}]
result "two commits named" [expr {[provenance::differ [list extracted $first schematic $second]] eq "the extracted run at commit 1111111, the schematic run at commit 2222222"}]
result "two commits named, other order" [expr {[provenance::differ [list extracted $second schematic $first]] eq "the extracted run at commit 2222222, the schematic run at commit 1111111"}]
result "third run of another commit found" [expr {[provenance::differ [list extracted $first schematic $first core $second]] ne ""}]

# Refuse an empty commit record, but read a missing one as none
set empty [file join $::root build tests provenance_empty]
file mkdir $empty
close [open [file join $empty commit] w]
result "empty commit record fails" [catch {provenance::recorded $empty}]
file delete [file join $empty commit]
result "missing commit record reads as none" [expr {[provenance::recorded $empty] eq ""}]
