#!/usr/bin/env tclsh
# Receiver model fit from block benches

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools raw.tcl]
source [file join $root tools response.tcl]
source [file join $root tools loopgain.tcl]
source [file join $root model tools fit.tcl]

namespace eval modelfit {
    variable root $::root
    variable ranges {fast slow turbo}
    variable parameters {zt fn q vt ith a1 fp1 vp1 a2 fp2 vp2 vcm}
    variable trim 8
}

# Run one deck in the run folder; any ngspice error fails the fit
proc modelfit::simulate {folder name lines} {
    set channel [open [file join $folder $name.spice] w]
    puts $channel [join $lines \n]
    close $channel
    puts "model_fit: simulating $name"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.spice > $name.log 2>@1} message]
    cd $here
    set channel [open [file join $folder $name.log]]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line -nocase {^\s*(error|.*timestep too small|.*simulation\(s\) aborted|.*meas.*failed)} $text line]} {
        error "ngspice failed on $name ([string trim [expr {$status ? $message : $line}]]), see [file join $folder $name.log]"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# Start-up file of the run folder: one thread, the kit's compact models and the receiver model
proc modelfit::spiceinit {folder osdi} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $kit $model.osdi]
        if {![file exists $path]} {
            error "the kit has no $path"
        }
        lappend lines "osdi $path"
    }
    if {![file exists $osdi]} {
        error "no compiled model $osdi (make model)"
    }
    lappend lines "osdi [file normalize $osdi]"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# The receiver's wiring from spice/galia_rx.spice. Its include of the
# schematic core is dropped, because the core comes from the netlist that
# the run is given.
proc modelfit::receiver {} {
    variable root
    set channel [open [file join $root spice galia_rx.spice]]
    set lines {}
    foreach line [lrange [split [read $channel] \n] 1 end] {
        if {![string match -nocase ".include*" [string trim $line]]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Common head of the transistor decks. With klu 1 KLU solves the deck: with
# the default solver the operating point at the threshold, where the buffer
# stands at its trip point, failed to converge at ss_cold for one netlist
# order and passed for another (GALIA design failures, Benches). A deck with
# .noise keeps the default, because KLU breaks .noise.
proc modelfit::head {title options {klu 1}} {
    variable root
    set lines [list "* $title" \
        ".include [dict get $options -header]" \
        ".include [dict get $options -netlist]" \
        ".include [file join $root spice photodiode.spice]"]
    if {$klu} {
        lappend lines ".options klu"
    }
    return $lines
}

# Supplies, range inputs and trim code, powered up; TURBO overrides RANGE,
# which stays high there
proc modelfit::supplies {range} {
    variable trim
    set lines [list "vdd vdd 0 {vdd}" \
        "vrange range 0 [expr {$range eq "slow" ? 0 : "{vdd}"}]" \
        "vturbo turbo 0 [expr {$range eq "turbo" ? "{vdd}" : 0}]" \
        "vpd pd 0 0"]
    foreach bit {3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($trim >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    return $lines
}

# Receiver fed by the photodiode, DOUT loaded as in the benches
proc modelfit::fixture {signal} {
    return [concat [modelfit::receiver] [list \
        "xpd vdd in signal galia_photodiode" \
        "vsignal signal 0 dc $signal ac 1" \
        "xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx" \
        "xload doutload dout vdd 0 sg13g2_buf_1" \
        "cload dout 0 20f"]]
}

# TIA and PA1 as they sit in the receiver: DC transfer from 0 to 200 uA,
# the threshold crossing, then AC at the threshold
proc modelfit::tia_bench {folder range options} {
    set lines [modelfit::head "GALIA model fit, TIA and PA1, $range" $options]
    lappend lines {*}[modelfit::supplies $range] {*}[modelfit::fixture 0]
    lappend lines {*}[split {
        .control
        dc vsignal 0 200 0.1
        let tia_out = v(xrx.xopen.xcore.out)
        let reference = v(xrx.xopen.xcore.ref)
        let pa1_out = v(xrx.xopen.outp1) - v(xrx.xopen.outn1)
        write tia_dc.raw tia_out reference pa1_out
        let crossing = tia_out - reference
        meas dc threshold when crossing=0
        echo "threshold_ua = $&threshold"
        alter vsignal dc = $&threshold
        op
        let pa1_cm = (v(xrx.xopen.outp1) + v(xrx.xopen.outn1)) / 2
        let rin_v = v(xrx.rin)
        let ibpa1_v = v(xrx.xopen.ibpa1)
        echo "pa1_cm = $&pa1_cm"
        echo "rin_v = $&rin_v"
        echo "ibpa1_v = $&ibpa1_v"
        let pa1_level = v(xrx.xopen.outp1) - v(xrx.xopen.outn1)
        let pa2_level = v(xrx.xopen.outp2) - v(xrx.xopen.outn2)
        echo "pa1_level = $&pa1_level"
        echo "pa2_level = $&pa2_level"
        ac dec 40 1meg 20g
        let tia_out = v(xrx.xopen.xcore.out)
        let pa1_in = v(xrx.xopen.xcore.ref) - v(xrx.xopen.xcore.out)
        let pa1_out = v(xrx.xopen.outp1) - v(xrx.xopen.outn1)
        write tia_ac.raw tia_out pa1_in pa1_out
        .endc
        .end} \n]
    set values [modelfit::simulate $folder tia_$range [modelfit::trim $lines]]
    foreach key {threshold_ua pa1_cm rin_v ibpa1_v} {
        if {![dict exists $values $key]} {
            error "tia_$range printed no $key"
        }
    }
    return $values
}

# PA2 alone, driven differentially at PA1's output level, loaded by the
# buffer; bias, generator and control wired as in the receiver
proc modelfit::pa2_bench {folder range options levels} {
    set lines [modelfit::head "GALIA model fit, PA2, $range" $options]
    lappend lines {*}[modelfit::supplies $range] {*}[list \
        "xctrl pd range turbo trim3 trim2 trim1 trim0 pd_b ft ft_b slow slow_b turb turb_b dout_en tr3 tr2 tr1 tr0 vdd 0 galia_ctrl" \
        "xbias pd pd_b ft ft_b turb turb_b tr3 tr2 tr1 tr0 ibvg irep ibpa1 ibpa2 ibbuf vdd 0 galia_bias" \
        "xvgen ibvg vgf vgs vgt pd_b vdd 0 galia_vgen" \
        "vrep irep 0 [dict get $levels rin_v]" \
        "vpa1 ibpa1 0 [dict get $levels ibpa1_v]" \
        "vcm cm 0 [dict get $levels pa1_cm]" \
        "einp inp cm difference 0 0.5" \
        "einn inn cm difference 0 -0.5" \
        "vdifference difference 0 dc 0 ac 1" \
        "xwpa1p inp 0 cparasitic c=8f" \
        "xwpa1n inn 0 cparasitic c=8f" \
        "xpa2 inp inn outp2 outn2 ibpa2 ft_b turb_b vdd 0 pa2_tail galia_pa" \
        "xbuf outp2 outn2 dout dout_en turb ibbuf vdd 0 galia_buf" \
        "xwbias2 ibpa2 0 cparasitic c=10f" \
        "xwbias3 ibbuf 0 cparasitic c=10f" \
        "xwpa2p outp2 0 cparasitic c=11f" \
        "xwpa2n outn2 0 cparasitic c=11f" \
        "xload doutload dout vdd 0 sg13g2_buf_1" \
        "cload dout 0 20f"]
    lappend lines {*}[split {
        .control
        dc vdifference -0.4 0.4 0.002
        let pa2_in = v(difference)
        let pa2_out = v(outp2) - v(outn2)
        write pa2_dc.raw pa2_in pa2_out
        op
        let pa2_cm = (v(outp2) + v(outn2)) / 2
        echo "pa2_cm = $&pa2_cm"
        ac dec 40 1meg 20g
        let pa2_out = v(outp2) - v(outn2)
        write pa2_ac.raw pa2_out
        .endc
        .end} \n]
    set values [modelfit::simulate $folder pa2_$range [modelfit::trim $lines]]
    if {![dict exists $values pa2_cm]} {
        error "pa2_$range printed no pa2_cm"
    }
    return $values
}

# Whole receiver from the photodiode to PA2's differential output, at the
# threshold (in amperes)
proc modelfit::receiver_bench {folder range options threshold} {
    set lines [modelfit::head "GALIA model fit, whole receiver, $range" $options]
    lappend lines {*}[modelfit::supplies $range] {*}[modelfit::fixture [expr {$threshold * 1e6}]]
    lappend lines {*}[split {
        .control
        ac dec 40 1meg 20g
        let receiver_out = v(xrx.xopen.outp2) - v(xrx.xopen.outn2)
        write receiver_ac.raw receiver_out
        .endc
        .end} \n]
    modelfit::simulate $folder receiver_$range [modelfit::trim $lines]
}

# The compiled model with the fitted parameters, at the threshold
proc modelfit::model_bench {folder range parameterFile vdd threshold} {
    set lines [list "* GALIA model fit, the model, $range" \
        ".include [file normalize $parameterFile]" \
        "vdd vdd 0 $vdd" \
        {*}[modelfit::model_inputs $range $vdd] \
        "iin 0 in dc $threshold ac 1" \
        "nrx in fast turbo en outp outn vdd 0 galia_rx_fit"]
    lappend lines {*}[split {
        .control
        ac dec 40 1meg 20g
        let model_out = v(outp) - v(outn)
        write model_ac.raw model_out
        .endc
        .end} \n]
    modelfit::simulate $folder model_$range [modelfit::trim $lines]
}

# Range and enable sources of the model, as the control logic drives them:
# FAST high in FAST and TURBO, TURBO high in TURBO alone
proc modelfit::model_inputs {range vdd} {
    return [list "vfast fast 0 [expr {$range eq "slow" ? 0 : $vdd}]" \
        "vturbo turbo 0 [expr {$range eq "turbo" ? $vdd : 0}]" \
        "ven en 0 $vdd"]
}

proc modelfit::trim {lines} {
    set trimmed {}
    foreach line $lines {
        lappend trimmed [string trim $line]
    }
    return $trimmed
}

# Frequencies and one complex vector of an AC raw file
proc modelfit::ac {path name} {
    set plot [raw::plot [raw::read $path] "AC Analysis" $path]
    set frequencies {}
    foreach value [raw::vector $plot frequency $path] {
        lappend frequencies [expr {[llength $value] == 2 ? [lindex $value 0] : $value}]
    }
    return [list $frequencies [raw::vector $plot $name $path]]
}

# Scale complex values
proc modelfit::scale {values factor} {
    set scaled {}
    foreach value $values {
        lappend scaled [list [expr {[lindex $value 0] * $factor}] [expr {[lindex $value 1] * $factor}]]
    }
    return $scaled
}

# Fit one range from its block benches. Returns a dict of the model's parameters.
proc modelfit::fit_range {folder range options} {
    set levels [modelfit::tia_bench $folder $range $options]
    set threshold [expr {[dict get $levels threshold_ua] * 1e-6}]

    # TIA with photodiode and PA1 as load; the output falls for light
    lassign [modelfit::ac [file join $folder tia_ac.raw] tia_out] frequencies tia
    set tia [modelfit::scale $tia -1e6]
    set band [expr {[dict get $options -span] * [response::corner $frequencies $tia]}]
    set section [fit::second_order $frequencies $tia $band]
    set zt [dict get $section zt]

    # TIA DC transfer around the threshold
    set plot [raw::plot [raw::read [file join $folder tia_dc.raw]] "DC*" tia_dc.raw]
    set sweep [raw::vector $plot v-sweep tia_dc.raw]
    set out [raw::vector $plot tia_out tia_dc.raw]
    set reference [raw::vector $plot reference tia_dc.raw]
    set pa1 [raw::vector $plot pa1_out tia_dc.raw]
    set inputs {}
    set outputs {}
    foreach microamps $sweep level $out ref $reference {
        lappend inputs [expr {$microamps * 1e-6 - $threshold}]
        lappend outputs [expr {$ref - $level}]
    }
    # The SLOW TIA compresses logarithmically above about 10 uA, which a tanh
    # follows only to about 12% of the excursion at ff_hot, so this limiter
    # is held to 20% and the post-amplifiers' to 10%.
    set tiaLimit [fit::limit $inputs $outputs $zt 0.2]

    # PA1 in the receiver, loaded by PA2
    lassign [modelfit::ac [file join $folder tia_ac.raw] pa1_in] frequencies pa1In
    lassign [modelfit::ac [file join $folder tia_ac.raw] pa1_out] frequencies pa1Out
    set transfer {}
    foreach y $pa1Out u $pa1In {
        lappend transfer [response::ratio $y $u]
    }
    set pole1 [fit::one_pole $frequencies $transfer $band]
    set limit1 [fit::limit $outputs $pa1 [dict get $pole1 gain] 0.1]

    # PA2 on its own, loaded by the buffer
    set pa2Levels [modelfit::pa2_bench $folder $range $options $levels]
    lassign [modelfit::ac [file join $folder pa2_ac.raw] pa2_out] frequencies pa2
    set pole2 [fit::one_pole $frequencies $pa2 $band]
    set plot [raw::plot [raw::read [file join $folder pa2_dc.raw]] "DC*" pa2_dc.raw]
    set limit2 [fit::limit [raw::vector $plot pa2_in pa2_dc.raw] [raw::vector $plot pa2_out pa2_dc.raw] \
        [dict get $pole2 gain] 0.1]

    puts [format "model_fit: %s fit rms: TIA %.4f over %d points to %.0f MHz, PA1 %.4f, PA2 %.4f, limiters %.3f %.3f %.3f" \
        $range [dict get $section rms] [dict get $section points] [expr {$band / 1e6}] \
        [dict get $pole1 rms] [dict get $pole2 rms] [dict get $tiaLimit rms] [dict get $limit1 rms] [dict get $limit2 rms]]
    return [dict create zt $zt fn [dict get $section fn] q [dict get $section q] \
        vt [dict get $tiaLimit limit] ith $threshold \
        a1 [dict get $pole1 gain] fp1 [dict get $pole1 fp] vp1 [dict get $limit1 limit] \
        a2 [dict get $pole2 gain] fp2 [dict get $pole2 fp] vp2 [dict get $limit2 limit] \
        vcm [dict get $pa2Levels pa2_cm]]
}

# Write every range as .param lines and the model card that uses them
proc modelfit::write_parameters {path sets corner} {
    variable parameters
    variable ranges
    set lines [list "* GALIA receiver model parameters at $corner" \
        "* Generated by model/tools/model_fit.tcl from the block benches at that corner; do not edit."]
    set card ".model galia_rx_fit galia_rx"
    foreach range $ranges {
        foreach name $parameters {
            set value [dict get $sets $range $name]
            lappend lines [format ".param rx_%s_%s = %.6e" $name $range $value]
            append card "\n+ ${name}_$range = {rx_${name}_$range}"
        }
    }
    lappend lines $card
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Fit every range, write the parameter file, and compare the model's
# bandwidth with the whole receiver's in one range
proc modelfit::run {options} {
    variable ranges
    set folder [file normalize [dict get $options -dir]]
    file mkdir $folder
    foreach key {-header -netlist} {
        if {![file exists [dict get $options $key]]} {
            error "no file [dict get $options $key] for $key"
        }
        dict set options $key [file normalize [dict get $options $key]]
    }
    set sets [dict create]
    foreach range $ranges {
        file mkdir [file join $folder $range]
        modelfit::spiceinit [file join $folder $range] [dict get $options -osdi]
        dict set sets $range [modelfit::fit_range [file join $folder $range] $range $options]
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join $folder galia_rx_params.spice]
    }
    modelfit::write_parameters $out $sets [dict get $options -corner]
    puts "model_fit: wrote $out"

    set range [dict get $options -range]
    set figures [dict create]
    if {[dict get $options -compare]} {
        set threshold [dict get $sets $range ith]
        set folder [file join $folder $range]
        modelfit::receiver_bench $folder $range $options $threshold
        modelfit::model_bench $folder $range $out [dict get $options -vdd] $threshold
        lassign [modelfit::ac [file join $folder receiver_ac.raw] receiver_out] frequencies receiver
        lassign [loopgain::bandwidth $frequencies $receiver] receiverBandwidth receiverGain
        lassign [modelfit::ac [file join $folder model_ac.raw] model_out] frequencies model
        lassign [loopgain::bandwidth $frequencies $model] modelBandwidth modelGain
        set receiverGain [expr {$receiverGain * 1e6}]
        dict set figures bw_error_pct [format %.3f [expr {100.0 * ($modelBandwidth - $receiverBandwidth) / $receiverBandwidth}]]
        dict set figures bw_receiver_mhz [format %.3f [expr {$receiverBandwidth / 1e6}]]
        dict set figures bw_model_mhz [format %.3f [expr {$modelBandwidth / 1e6}]]
        dict set figures gain_error_pct [format %.3f [expr {100.0 * ($modelGain - $receiverGain) / $receiverGain}]]
    }
    set chosen [dict get $sets $range]
    dict set figures zt_kohm [format %.4f [expr {[dict get $chosen zt] / 1e3}]]
    dict set figures fn_mhz [format %.3f [expr {[dict get $chosen fn] / 1e6}]]
    dict set figures q [format %.4f [dict get $chosen q]]
    dict set figures vt_mv [format %.2f [expr {[dict get $chosen vt] * 1e3}]]
    dict set figures ith_ua [format %.4f [expr {[dict get $chosen ith] * 1e6}]]
    dict set figures a1 [format %.4f [dict get $chosen a1]]
    dict set figures fp1_mhz [format %.2f [expr {[dict get $chosen fp1] / 1e6}]]
    dict set figures vp1_mv [format %.2f [expr {[dict get $chosen vp1] * 1e3}]]
    dict set figures a2 [format %.4f [dict get $chosen a2]]
    dict set figures fp2_mhz [format %.2f [expr {[dict get $chosen fp2] / 1e6}]]
    dict set figures vp2_mv [format %.2f [expr {[dict get $chosen vp2] * 1e3}]]
    dict set figures vcm_mv [format %.2f [expr {[dict get $chosen vcm] * 1e3}]]
    return $figures
}

# Read a command line over its defaults, where the variables of signoff's
# environment named in environment come before the defaults and the
# arguments before both; every option but the optional ones needs a value
proc modelfit::options {defaults environment arguments {optional {}}} {
    set options $defaults
    dict for {key name} $environment {
        if {[info exists ::env($name)]} {
            dict set options $key $::env($name)
        }
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (use [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq "" && $key ni $optional} {
            error "no value for $key (give it, or run under signoff)"
        }
    }
    return $options
}

# Name a range given as fast, slow or turbo, or as 1 or 0 in any form of a
# number (--at gives fast as 1.0 or 0.0); turbo given as 1 overrides it, as
# TURBO overrides RANGE
proc modelfit::range {range {turbo 0}} {
    if {![string is double -strict $turbo] || ($turbo != 0 && $turbo != 1)} {
        error "turbo '$turbo' is neither 1 nor 0"
    }
    if {[string is double -strict $range] && ($range == 0 || $range == 1)} {
        set range [expr {$range == 1 ? "fast" : "slow"}]
    } elseif {$range ni {fast slow turbo}} {
        error "range '$range' is neither fast (1) nor slow (0) nor turbo"
    }
    return [expr {$turbo == 1 ? "turbo" : $range}]
}

# Take the trim code that every deck of the fit drives on TRIM
proc modelfit::set_trim {code} {
    variable trim
    if {![string is double -strict $code] || $code != int($code) || $code < 0 || $code > 15} {
        error "trim code '$code' is not a whole number from 0 to 15"
    }
    set trim [expr {int($code)}]
}

# Command line; signoff's environment gives the defaults
proc modelfit::main {arguments} {
    variable root
    set options [modelfit::options \
        [dict create -header "" -netlist "" -dir "" -corner "" -vdd "" -range "" -turbo 0 -out "" -trim 8 \
            -osdi [file join $root build model galia_rx.osdi] -compare 1 -span 1.0] \
        [dict create -header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -dir SIGNOFF_DIR \
            -corner SIGNOFF_CORNER -vdd SIGNOFF_VDD -range SIGNOFF_FAST -turbo SIGNOFF_TURBO -trim SIGNOFF_TRIM] \
        $arguments {-out}]
    modelfit::set_trim [dict get $options -trim]
    dict set options -range [modelfit::range [dict get $options -range] [dict get $options -turbo]]
    set figures [modelfit::run $options]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelfit::main $argv} message]} {
        puts stderr "model_fit: error: $message"
        exit 1
    }
}
