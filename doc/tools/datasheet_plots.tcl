#!/usr/bin/env tclsh
# Datasheet plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools raw.tcl]
source [file join $root tools response.tcl]
source [file join $root tools loopgain.tcl]
source [file join $root tools prbs7.tcl]
source [file join $root tools provenance.tcl]

set options [dict create -folder [file join $root build datasheet plots] -output [file join $root doc] \
    -cores 2 -samples 20 -rerun 1 -schematic 0 -allow-dirty 0]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "datasheet_plots: unknown option '$key' (use [join [dict keys $options] {, }])"
        exit 2
    }
    dict set options $key $value
}
foreach key {-allow-dirty -schematic} {
    if {![string is boolean -strict [dict get $options $key]]} {
        puts stderr "datasheet_plots: $key takes 0 or 1"
        exit 2
    }
}
set folder [file normalize [dict get $options -folder]]
set doc [file normalize [dict get $options -output]]

# Name the runs by the commit they are made at, and refuse a tree with
# uncommitted changes, apart from this script's own outputs, unless told to;
# such plots then say so in every caption
set outputs {doc/datasheet_*.png doc/datasheet_plots.tsv}
if {[catch {
    set state [provenance::state $root $outputs]
    provenance::require_clean $state "the committed plots" [dict get $options -allow-dirty]
} message]} {
    puts stderr "datasheet_plots: $message, or give -allow-dirty 1 to mark every caption"
    exit 1
}
set commit [dict get $state commit]
if {[llength [dict get $state changes]] > 0} {
    append commit " with uncommitted changes"
    puts "datasheet_plots: the tree has uncommitted changes; every caption says so"
}
file mkdir $folder $doc

# Run one bench at tt through signoff into its own folder. signoff sim exits
# 1 here because --at also puts the rows of the other range at these points,
# so each run is judged by the files that it leaves instead. A parameter
# left out takes every value that the bench's rows give it, so the FAST and
# SLOW runs set turbo = 0.
proc simulate {name bench arguments} {
    global folder options root
    set out [file join $folder $name]
    if {[dict get $options -rerun] || ![file isdirectory [file join $out spec $bench]]} {
        puts "datasheet_plots: signoff sim $bench [join $arguments]"
        set command [list signoff sim signoff/galia.toml $bench --corner tt -j [dict get $options -cores] --out $out {*}$arguments]
        if {[dict get $options -schematic]} {
            lappend command --schematic
        }
        set here [pwd]
        cd $root
        catch {exec {*}$command > [file join $folder $name.log] 2>@1}
        cd $here
        set channel [open [file join $out commit] w]
        puts $channel $::commit
        close $channel
    }
    if {![file exists [file join $out commit]]} {
        error "$out has no record of its commit; rerun it"
    }
    set channel [open [file join $out commit]]
    set made [string trim [read $channel]]
    close $channel

    # Keep every plot of one set to the tree that makes the set
    if {$made ne $::commit} {
        error "$out was made at commit '$made', not at this tree's '$::commit'; rerun it with -rerun 1"
    }
    set ::made [string range $made 0 6][string range $made 40 end]
    return [file join $out spec $bench]
}

# Return the folder of one point of a run, with its core
proc point {runs pattern} {
    set matches [glob -nocomplain -directory $runs -types d $pattern]
    if {[llength $matches] != 1} {
        error "expected one run folder $pattern in $runs, found [llength $matches]"
    }
    set path [lindex $matches 0]
    set channel [open [file join $path cells.spice]]
    set cells [read $channel]
    close $channel
    set core [expr {[regexp -line {^\* galia_core, extracted} $cells] ? "extracted" : "schematic"}]
    return [list $path $core]
}

# Read the figures that a run printed as name = number
proc printed {path} {
    set channel [open [file join $path run.log]]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*error} $text line]} {
        error "$path/run.log reports '$line'"
    }
    foreach name {post.log} {
        if {[file exists [file join $path $name]]} {
            set channel [open [file join $path $name]]
            append text \n [read $channel]
            close $channel
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures key path} {
    if {![dict exists $figures $key]} {
        error "$path printed no $key"
    }
    return [dict get $figures $key]
}

proc write_data {name lines} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# Name a file by its path from a folder
proc relative {path folder} {
    set to [file split [file normalize $path]]
    set from [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] - 1
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    return [join [concat [lrepeat [expr {[llength $from] - $common}] ..] [lrange $to $common end]] /]
}

# Draw one plot with gnuplot, small enough for the repository
proc draw {name script} {
    global folder doc root
    set path [file join $folder $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 560,340 font 'DejaVu Sans,8'"
    puts $channel "set output '[file join $doc $name.png]'"
    puts $channel $script
    close $channel
    set here [pwd]
    cd $folder
    if {[catch {exec gnuplot $path 2>@1} message]} {
        cd $here
        error "gnuplot failed on $name: $message"
    }
    cd $here
    set path [file join $doc $name.png]
    set size [file size $path]
    puts "datasheet_plots: [provenance::display $path $root], [expr {$size / 1024}] kB"
    if {$size > 60 * 1024} {
        error "[provenance::display $path $root] is $size bytes, above the 60 kB that the repository takes"
    }
}

if {[catch {exec gnuplot --version} version]} {
    puts stderr "datasheet_plots: gnuplot is not installed (Debian package gnuplot-nox)"
    exit 1
}
set captions {}

# Read the TIA output, its reference and DOUT of one PRBS run
proc waveforms {path} {
    set plot [raw::plot [raw::read [file join $path prbs.raw]] "Transient*" $path]
    return [dict create times [raw::vector $plot time $path] out [raw::vector $plot tia_out $path] \
        ref [raw::vector $plot tia_ref $path] dout [raw::vector $plot v(dout) $path]]
}

# Fold a range's TIA output over two UI, with the crossings of its reference
# at 0.5 and 1.5 UI, from the end of the wake-up window
proc eye {name range waves path} {
    set times [dict get $waves times]
    set out [dict get $waves out]
    set ref [dict get $waves ref]
    set plan [prbs7::plan $range]
    set ui [dict get $plan ui_ns]
    set release [dict get $plan release_ns]
    set start [expr {$release + [dict get $plan window_ns]}]

    # Find the phase of the crossings
    set sines 0.0
    set cosines 0.0
    set pi [expr {acos(-1)}]
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] a1 [lrange $out 0 end-1] a2 [lrange $out 1 end] \
            r1 [lrange $ref 0 end-1] r2 [lrange $ref 1 end] {
        set t1 [expr {$t1 * 1e9}]
        if {$t1 < $start} {
            continue
        }
        set d1 [expr {$a1 - $r1}]
        set d2 [expr {$a2 - $r2}]
        if {($d1 < 0) != ($d2 < 0)} {
            set t [expr {$t1 + ($t2 * 1e9 - $t1) * $d1 / ($d1 - $d2)}]
            set angle [expr {2.0 * $pi * ($t - $release) / $ui}]
            set sines [expr {$sines + sin($angle)}]
            set cosines [expr {$cosines + cos($angle)}]
        }
    }
    if {$sines == 0.0 && $cosines == 0.0} {
        error "the TIA output never crosses its reference in $path"
    }
    set phase [expr {atan2($sines, $cosines) / (2.0 * $pi) * $ui}]

    # Fold the record
    set lines {}
    set previous ""
    set reference_sum 0.0
    set count 0
    foreach t $times a $out r $ref {
        set t [expr {$t * 1e9}]
        if {$t < $start} {
            continue
        }
        set folded [expr {fmod($t - $release - $phase + 0.5 * $ui, 2.0 * $ui)}]
        if {$previous ne "" && $folded < $previous} {
            lappend lines ""
        }
        set previous $folded
        lappend lines [format "%.4f %.2f" [expr {$folded / $ui}] [expr {$a * 1e3}]]
        set reference_sum [expr {$reference_sum + $r}]
        incr count
    }
    write_data $name.dat $lines
    set reference_mv [expr {$reference_sum / $count * 1e3}]
    draw $name [format {
set xlabel "time (UI of %g ns)"
set ylabel "TIA output (mV)"
set xrange [0:2]
set grid
set bmargin 5
set key below horizontal
plot '%s.dat' with lines lc rgb '#1f4e99' lw 0.6 title "TIA output", \
     %.2f with lines lc rgb '#c0392b' dt 2 lw 1.5 title "reference, mean"
} $ui $name $reference_mv]
}

# Eye and wake-up of FAST at 20 uA
set runs [simulate prbs prbs {--samples 0 --at fast=1 --at turbo=0 --at ipp=2e-5 --at vdd=1.2}]
lassign [point $runs tt_fast_1*_ipp_2e-05*_turbo_0*] path core
set figures [printed $path]
set wake [figure $figures wake_ns $path]
set waves [waveforms $path]
eye datasheet_eye_fast fast $waves $path
set eye_caption "FAST eye of the TIA output against the replica reference at 20 uA p-p, folded over the PRBS7 period that follows the wake-up window. `signoff sim` of the prbs bench at tt, 1.2 V, 27 C, at commit $made, $core core, the other blocks schematics."
set times [dict get $waves times]
set out [dict get $waves out]
set ref [dict get $waves ref]
set dout [dict get $waves dout]
set plan [prbs7::plan fast]
set release [dict get $plan release_ns]

# Wake-up from PD release
set stop [expr {$release + max(60.0, 2.0 * $wake + 20.0)}]
set lines {}
foreach t $times a $out r $ref d $dout {
    set t [expr {$t * 1e9}]
    if {$t > $stop} {
        break
    }
    lappend lines [format "%.4f %.2f %.2f %.4f" $t [expr {$a * 1e3}] [expr {$r * 1e3}] $d]
}
write_data wakeup.dat $lines
draw datasheet_wakeup [format {
set multiplot layout 2,1
set lmargin 10
set grid
set xrange [0:%.1f]
set arrow 1 from %.2f, graph 0 to %.2f, graph 1 nohead lc rgb '#555555' dt 3
set arrow 2 from %.2f, graph 0 to %.2f, graph 1 nohead lc rgb '#c0392b' dt 2
set ylabel "DOUT (V)"
set format x ""
set key off
plot 'wakeup.dat' using 1:4 with lines lc rgb '#1f4e99' lw 1
set format x "%%g"
set xlabel "time (ns), PD released at %.0f ns, correct from %.0f ns"
set ylabel "TIA (mV)"
set key bottom right
plot 'wakeup.dat' using 1:2 with lines lc rgb '#1f4e99' lw 1 title "output", \
     'wakeup.dat' using 1:3 with lines lc rgb '#c0392b' lw 1.2 title "reference"
unset multiplot
} $stop $release $release [expr {$release + $wake}] [expr {$release + $wake}] $release [expr {$release + $wake}]]
set wake_caption "FAST wake-up at 20 uA p-p from PD release (grey) to the start of the bits that stay correct (red, wake_ns = [format %g $wake] ns against the specification's 300 ns). The reference starts from VDD, where power-down leaves it. Same run as the eye: `signoff sim` of the prbs bench at tt, commit $made, $core core."

# Eye of TURBO at 40 uA, from its own run; TURBO overrides RANGE, which
# stays high as in the TURBO rows
set runs [simulate prbs_turbo prbs {--samples 0 --at fast=1 --at turbo=1 --at ipp=4e-5 --at vdd=1.2}]
lassign [point $runs tt_fast_1*_ipp_4e-05*_turbo_1*] path core
set errors [figure [printed $path] errors $path]
eye datasheet_eye_turbo turbo [waveforms $path] $path
set turbo_caption "TURBO eye of the TIA output against the replica reference at 40 uA p-p and 1 Gb/s, folded over the PRBS7 period that follows the wake-up window, with [format %g $errors] bit errors on DOUT. `signoff sim` of the prbs bench at tt, 1.2 V, 27 C, with TURBO and RANGE high, at commit $made, $core core, the other blocks schematics."

# TIA loop gain and phase, both ranges
set runs [simulate loop tia_loop {--samples 0 --at fast=1,0 --at turbo=0 --at idc=0}]
set margins {}
foreach fast {1 0} {
    lassign [point $runs tt_fast_${fast}*_idc_0*_turbo_0*] path core
    set plot [raw::plot [raw::read [file join $path tian_v.raw]] "AC Analysis" $path]
    set frequencies {}
    foreach value [raw::vector $plot frequency $path] {
        lappend frequencies [lindex $value 0]
    }
    set xs [raw::vector $plot loop_x $path]
    set ys [raw::vector $plot loop_y $path]
    set currents [raw::vector [raw::plot [raw::read [file join $path tian_i.raw]] "AC Analysis" $path] loop_i $path]
    set gains [loopgain::combine $xs $ys $currents]
    dict set margins $fast [loopgain::margin $frequencies $gains]
    set lines {}
    foreach frequency $frequencies gain $gains phase [response::phases $gains] {
        lappend lines [format "%.6g %.3f %.3f" $frequency [expr {20.0 * log10([response::magnitude $gain])}] $phase]
    }
    write_data loop_$fast.dat $lines
}
draw datasheet_loop {
set multiplot layout 2,1
set lmargin 10
set logscale x
set grid
set xrange [1e5:1e11]
set format x ""
set ylabel "|T| (dB)"
set key top right
plot 'loop_1.dat' using 1:2 with lines lc rgb '#1f4e99' lw 1.2 title "FAST", \
     'loop_0.dat' using 1:2 with lines lc rgb '#27864a' lw 1.2 title "SLOW", \
     0 with lines lc rgb '#555555' dt 3 notitle
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set key off
plot 'loop_1.dat' using 1:3 with lines lc rgb '#1f4e99' lw 1.2, \
     'loop_0.dat' using 1:3 with lines lc rgb '#27864a' lw 1.2, \
     -180 with lines lc rgb '#555555' dt 3
unset multiplot
}
set loop_caption "TIA loop gain T from Tian's probe between IN and GATE at zero DC input: phase margin [dict get $margins 1 pm_deg] degrees at [format %.0f [dict get $margins 1 ugf_mhz]] MHz in FAST and [dict get $margins 0 pm_deg] degrees at [format %.0f [dict get $margins 0 ugf_mhz]] MHz in SLOW. `signoff sim` of the tia_loop bench at tt, commit $made, $core core."

# Input-referred noise density, both ranges
set runs [simulate noise noise {--samples 0 --at fast=1,0 --at turbo=0}]
set totals {}
foreach fast {1 0} {
    lassign [point $runs "tt_fast_${fast}{,.0}_turbo_0{,.0}"] path core
    dict set totals $fast [figure [printed $path] irn_na $path]
    set plot [raw::plot [raw::read [file join $path noise.raw]] "Noise Spectral Density*" $path]
    set lines {}
    foreach frequency [raw::vector $plot frequency $path] density [raw::vector $plot inoise_spectrum $path] {
        lappend lines [format "%.6g %.6g" $frequency [expr {$density * 1e12}]]
    }
    write_data noise_$fast.dat $lines
}
draw datasheet_noise {
set logscale xy
set grid
set xrange [1e3:2e10]
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "input-referred noise (pA/sqrt(Hz))"
set arrow 1 from 350e6, graph 0 to 350e6, graph 1 nohead lc rgb '#1f4e99' dt 3
set arrow 2 from 70e6, graph 0 to 70e6, graph 1 nohead lc rgb '#27864a' dt 3
set key top left
plot 'noise_1.dat' with lines lc rgb '#1f4e99' lw 1.2 title "FAST", \
     'noise_0.dat' with lines lc rgb '#27864a' lw 1.2 title "SLOW"
}
set noise_caption "Input-referred noise current density at the threshold current, from .noise to PA2's output (an estimate, because ngspice devices are silent in transient). Integrated to 350 MHz (FAST) and 70 MHz (SLOW), dotted, it gives [dict get $totals 1] nA and [dict get $totals 0] nA rms. `signoff sim` of the noise bench at tt, commit $made, $core core."

# Threshold current over the mismatch samples
set runs [simulate threshold levels [list --samples [dict get $options -samples] --at fast=1,0 --at turbo=0]]
set summary {}
foreach fast {1 0} {
    lassign [point $runs "tt_fast_${fast}{,.0}_turbo_0{,.0}"] path core
    set nominal [figure [printed $path] crossing_ua $path]
    set lines {}
    set values {}
    for {set sample 1} {$sample <= [dict get $options -samples]} {incr sample} {
        lassign [point $runs "tt_fast_${fast}{,.0}_turbo_0{,.0}_sample_$sample"] path core
        set value [figure [printed $path] crossing_ua $path]
        lappend values $value
        lappend lines "$sample $value"
    }
    write_data threshold_$fast.dat $lines
    set values [lsort -real $values]
    dict set summary $fast [list $nominal [lindex $values 0] [lindex $values end]]
}
draw datasheet_threshold {
set multiplot layout 1,2
set grid
set xlabel "mismatch sample"
set xrange [0:21]
set ylabel "threshold current (uA)"
set title "FAST" font ",9"
set yrange [7.5:12.5]
plot 'threshold_1.dat' with points pt 7 ps 0.6 lc rgb '#1f4e99' notitle, \
     10 with lines lc rgb '#555555' dt 3 notitle, 8 with lines lc rgb '#c0392b' dt 2 notitle, 12 with lines lc rgb '#c0392b' dt 2 notitle
set title "SLOW" font ",9"
set yrange [1.5:2.5]
set ylabel ""
plot 'threshold_0.dat' with points pt 7 ps 0.6 lc rgb '#27864a' notitle, \
     2 with lines lc rgb '#555555' dt 3 notitle, 1.6 with lines lc rgb '#c0392b' dt 2 notitle, 2.4 with lines lc rgb '#c0392b' dt 2 notitle
unset multiplot
}
lassign [dict get $summary 1] nominal low high
set threshold_caption "Input current at which the TIA output crosses the reference, over [dict get $options -samples] mismatch samples (fixed seeds 1 to [dict get $options -samples]), with the nominal 10 uA and 2 uA (grey) and the project's limits of plus or minus 20 % (red). FAST: [format %.3g $nominal] uA without mismatch, [format %.3g $low] to [format %.3g $high] uA over the samples."
lassign [dict get $summary 0] nominal low high
append threshold_caption " SLOW: [format %.3g $nominal] uA, [format %.3g $low] to [format %.3g $high] uA. `signoff sim` of the levels bench at tt with --samples [dict get $options -samples], commit $made, $core core."

# Write the captions that make datasheet reads; the layout picture is
# named from the captions' folder, since make layout-plot keeps it in doc/
set layout [file join $root doc galia_core_layout.png]
set channel [open [file join $doc datasheet_plots.tsv] w]
puts $channel "# generated by doc/tools/datasheet_plots.tcl (make datasheet-plots); file, title and caption, tab-separated"
foreach {file title caption} [list \
        datasheet_eye_fast.png "FAST eye at 20 uA" $eye_caption \
        datasheet_eye_turbo.png "TURBO eye at 40 uA" $turbo_caption \
        datasheet_wakeup.png "Wake-up" $wake_caption \
        datasheet_loop.png "TIA loop gain" $loop_caption \
        datasheet_noise.png "Input-referred noise" $noise_caption \
        datasheet_threshold.png "Threshold under mismatch" $threshold_caption \
        [relative $layout $doc] "Core layout" "The drawn core from `make layout-plot`: feedback sets at the bottom, then the metal5 buses, the resistor array, the inverter rows and PA1. KLayout's Python module draws the GDS that `make layout` writes."] {
    puts $channel [join [list $file $title $caption] \t]
}
close $channel
puts "datasheet_plots: captions in [provenance::display [file join $doc datasheet_plots.tsv] $root]"
