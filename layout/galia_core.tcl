# GALIA core layout

# Drawing helpers
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# vertical wire on metal2 or metal4, horizontal on metal3 or metal5, 0.2 um wide
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Cut between metal n and n+1. Each landing is long in one direction, by
# default the lower one in y for metal1, metal2 and metal4, in x for metal3.
proc via {n x y {lower ""}} {
    if {$lower eq ""} {
        set lower [expr {$n == 3 ? "x" : "y"}]
    }
    set long 0.15
    set short [expr {$n == 1 ? 0.105 : 0.1}]
    if {$lower eq "y"} {
        rect metal$n [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
        rect metal[expr {$n + 1}] [expr {$x - $long}] [expr {$y - 0.1}] [expr {$x + $long}] [expr {$y + 0.1}]
    } else {
        rect metal$n [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
        rect metal[expr {$n + 1}] [expr {$x - 0.1}] [expr {$y - $long}] [expr {$x + 0.1}] [expr {$y + $long}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack from metal n up to metal m, middle landings large enough for the
# minimum metal area
proc stack {n m x y} {
    for {set k $n} {$k < $m} {incr k} {
        via $k $x $y
        if {$k > $n} {
            rect metal$k [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# Port label on a drawn shape, and a plain label for probed inner nets
proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
}

# Substrate tap and n-well tap, contacts along the longer side
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    } else {
        rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.02}] [expr {$x2 - 0.07}] [expr {$y2 - 0.02}]
    }
}

# Kit MOS generator, lower left corner at x y, gates on top or, flipped, at the
# bottom. The geometry array holds the strip and gate pad centres. Fingers
# under 1 um get no via1 on their strips, because the generator's via1 landings
# there come within 0.21 um of the gate pad's; quiet (0) drops it on wider ones
# too, which halves the strip-to-strip coupling of a drain on a signal net.
proc mos {name type w l nf x y {flip 0} {quiet 0}} {
    global geometry
    set vias [expr {$w >= 1.0 && !$quiet ? 100 : 0}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf botc 0 viasrc $vias viadrn $vias
    if {$type eq "pmos"} {
        set margin 0.46
        set base 0.31
    } else {
        set margin 0.15
        set base 0.18
    }
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + $margin}]
    set height [expr {$w + $base + 0.37}]
    set strip_y [expr {$y + $base + $w / 2.0}]
    set gate_y [expr {$y + $base + $w + 0.22}]
    if {$flip} {
        select cell $name
        upsidedown
        select clear
        set strip_y [expr {2 * $y + $height - $strip_y}]
        set gate_y [expr {2 * $y + $height - $gate_y}]
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $half + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + $half + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set geometry($name) [dict create strips $strips strip_y $strip_y gates $gates gate_y $gate_y \
        x1 $x y1 $y x2 [expr {$x + 2 * $half}] y2 [expr {$y + $height}] flip $flip vias $vias l $l w $w]
}

proc geo {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

# Source or drain strip k to a metal3 track at y
proc sd {name k y} {
    set x [lindex [geo $name strips] $k]
    set start [geo $name strip_y]
    if {![geo $name vias] && [geo $name w] >= 1.0} {
        # metal1 strip: a via1 0.6 um from the track, towards the strip centre
        # and kept on the strip
        set half [expr {[geo $name w] / 2.0 - 0.15}]
        set centre $start
        set start [expr {$y > $centre ? $y - 0.6 : $y + 0.6}]
        set start [expr {max($centre - $half, min($centre + $half, $start))}]
        via 1 $x $start
        vwire metal2 $x $start $y
        via 2 $x $y
        return
    } elseif {![geo $name vias]} {
        set start [expr {[geo $name flip] ? [geo $name y2] + 0.25 : [geo $name y1] - 0.25}]
        vwire metal1 $x [geo $name strip_y] $start 0.26
        via 1 $x $start
    }
    # keep the metal2 jog above the minimum area
    set end $y
    if {abs($start - $y) < 0.75} {
        set end [expr {$y < $start ? $start - 0.75 : $start + 0.75}]
    }
    vwire metal2 $x $start $end
    via 2 $x $y
}

# Gate pads joined on metal1, and on metal2 where the channel is short or join
# asks for it; a lone pad, or a long-channel one whose strips come too close
# for metal2 across, gets a metal2 stub away from the device for the minimum
# area. Then a metal2 jog from the middle pad to a metal3 track at y.
proc gate {name {y ""} {x ""} {join 0}} {
    set gates [geo $name gates]
    set gate_y [geo $name gate_y]
    set away [expr {[geo $name flip] ? -0.6 : 0.6}]
    set first [lindex $gates 0]
    set last [lindex $gates end]
    if {[llength $gates] > 1} {
        rect metal1 [expr {$first - 0.2}] [expr {$gate_y - 0.105}] [expr {$last + 0.2}] [expr {$gate_y + 0.105}]
    }
    if {[llength $gates] > 1 && ([geo $name l] < 0.3 || $join)} {
        rect metal2 [expr {$first - 0.1}] [expr {$gate_y - 0.145}] [expr {$last + 0.1}] [expr {$gate_y + 0.145}]
    } else {
        foreach x $gates {
            rect metal2 [expr {$x - 0.1}] [expr {$gate_y - 0.145 * ($away > 0 ? 1 : -1)}] [expr {$x + 0.1}] [expr {$gate_y + $away}]
        }
    }
    if {$y ne ""} {
        if {$x eq ""} {
            set x [lindex $gates [expr {[llength $gates] / 2}]]
        }
        vwire metal2 $x $gate_y $y
        via 2 $x $y
    }
}

# Dummy unit: strips joined on metal2, gate pads on metal1, both run out to a tap
# column at tap_x
proc dummy {name tap_x} {
    set strips [geo $name strips]
    set strip_y [geo $name strip_y]
    set gate_y [geo $name gate_y]
    set near [lindex $strips 0]
    set far [lindex $strips end]
    if {abs($tap_x - $far) < abs($tap_x - $near)} {
        set near $far
    }
    gate $name
    hwire metal2 $strip_y [expr {min($tap_x, [lindex $strips 0])}] [expr {max($tap_x, [lindex $strips end])}]
    via 1 $tap_x $strip_y
    set gates [geo $name gates]
    hwire metal1 $gate_y [expr {min($tap_x, [lindex $gates 0])}] [expr {max($tap_x, [lindex $gates end])}] 0.21
}

# Inverter rows: footers, NMOS and PMOS of the TIA (t) and replica (r), one
# column each, alternated, with a dummy column at each end. The NMOS strips
# drop to tracks below the row, and each column joins its NMOS and PMOS drains
# with a metal4 riser beside the gate jogs; the risers of one inverter meet on
# a metal5 line, so OUT runs along no other net.
# Sizes are a unit each: width a finger, length, fingers.
proc inverter_rows {} {
    global inv
    set footer {3.0 0.13 4}
    set nmos {1.25 0.4 2}
    set pmos {5.0 0.2 2}
    lassign $footer foot_w foot_l foot_nf
    lassign $nmos n_w n_l n_nf
    lassign $pmos p_w p_l p_nf

    # unit widths and the column pitch
    foreach kind {foot n p} margin {0.15 0.15 0.46} {
        set wide($kind) [expr {[set ${kind}_nf] * ([set ${kind}_l] + 0.38) + 2 * $margin}]
    }
    set pitch [expr {max($wide(foot), $wide(n), $wide(p)) + 0.46}]
    set columns 10
    set width [expr {$columns * $pitch}]
    set left_tap -0.95
    set right_tap [expr {$width + 0.95}]

    # row heights and tracks
    set row_n [expr {$foot_w + 0.55 + 1.5}]
    set gate_t [expr {$row_n + $n_w + 0.95}]
    set gate_r [expr {$gate_t + 1.2}]
    set row_p [expr {$gate_r + 0.55}]
    set p_height [expr {$p_w + 0.68}]
    set vss_track 0.7
    set foot_track(t) [expr {0.7 + ($foot_w - 0.9) / 2.0}]
    set foot_track(r) [expr {$foot_w + 0.18 - 0.5}]
    set foot_upper(t) [expr {$row_n - 0.55}]
    set foot_upper(r) [expr {$row_n - 0.97}]
    set n_out [expr {$row_n - 0.1}]
    set p_out [expr {$row_p + 0.7}]
    set vdd_tracks [list [expr {$row_p + 1.3}] [expr {$row_p + $p_height - 0.9}]]
    set join(t) [expr {$row_n + $n_w + 0.35}]
    set join(r) [expr {$row_p + 0.25}]

    # substrate and well taps
    set top [expr {$row_p + $p_height}]
    tap p [expr {$left_tap - 0.25}] -0.2 [expr {$left_tap + 0.25}] [expr {$row_n + $n_w + 0.7}]
    tap p [expr {$right_tap - 0.25}] -0.2 [expr {$right_tap + 0.25}] [expr {$row_n + $n_w + 0.7}]
    tap n [expr {$left_tap - 0.25}] [expr {$row_p - 0.2}] [expr {$left_tap + 0.25}] [expr {$top - 0.3}]
    tap n [expr {$right_tap - 0.25}] [expr {$row_p - 0.2}] [expr {$right_tap + 0.25}] [expr {$top - 0.3}]
    rect nwell [expr {$left_tap - 0.56}] $row_p [expr {$right_tap + 0.56}] [expr {$top + 0.03}]

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set centre [expr {$x + $pitch / 2.0}]
        set fx [expr {$centre - $wide(foot) / 2.0}]
        set nx [expr {$centre - $wide(n) / 2.0}]
        set px [expr {$centre - $wide(p) / 2.0}]
        if {$column == 0 || $column == $columns - 1} {
            set side [expr {$column == 0 ? $left_tap : $right_tap}]
            mos fd$column nmos {*}$footer $fx 0
            dummy fd$column $side
            mos nd$column nmos {*}$nmos $nx $row_n
            dummy nd$column $side
            mos pd$column pmos {*}$pmos $px $row_p 1
            dummy pd$column $side
            continue
        }
        set which [expr {$column % 2 ? "t" : "r"}]
        set gate_y [expr {$which eq "t" ? $gate_t : $gate_r}]

        # footer: sources on VSS, drains on the inverter's foot
        mos f$column nmos {*}$footer $fx 0
        for {set k 0} {$k <= $foot_nf} {incr k} {
            sd f$column $k [expr {$k % 2 ? $foot_track($which) : $vss_track}]
        }
        gate f$column

        # inverter NMOS, its strips leave at the bottom, so metal2 may join the pads
        mos n$column nmos {*}$nmos $nx $row_n 0 1
        for {set k 0} {$k <= $n_nf} {incr k 2} {
            sd n$column $k $foot_upper($which)
        }
        gate n$column $gate_y $centre 1

        # inverter PMOS, gates at the bottom
        mos p$column pmos {*}$pmos $px $row_p 1 1
        for {set k 0} {$k <= $p_nf} {incr k 2} {
            foreach y $vdd_tracks { sd p$column $k $y }
        }
        gate p$column $gate_y $centre

        # drains: up from the NMOS middle strip to the PMOS one on metal4
        set riser [expr {$centre + 0.55}]
        sd n$column [expr {$n_nf / 2}] $n_out
        sd p$column [expr {$p_nf / 2}] $p_out
        foreach y [list $n_out $p_out] {
            hwire metal3 $y [expr {$centre - 0.15}] [expr {$riser + 0.15}]
            via 3 $riser $y
        }
        vwire metal4 $riser [expr {$n_out - 0.15}] [expr {$p_out + 0.15}]
        via 4 $riser $join($which)
        lappend risers($which) $riser
    }

    # footer gates in one metal2 line
    set first [lindex [geo f1 gates] 0]
    set last [lindex [geo f[expr {$columns - 2}] gates] end]
    set pd_y [geo f1 gate_y]
    rect metal2 [expr {$first - 0.1}] [expr {$pd_y - 0.145}] [expr {$last + 0.1}] [expr {$pd_y + 0.145}]

    # foot tracks and the spines that join them, on the right
    set spine_x [expr {$right_tap + 0.95}]
    foreach which {t r} {
        hwire metal3 $foot_track($which) 0.5 [expr {$spine_x + 0.15}]
        hwire metal3 $foot_upper($which) 0.5 [expr {$spine_x + 0.15}]
        spine $spine_x [list $foot_track($which) $foot_upper($which)]
        set spine_x [expr {$spine_x + 0.5}]
    }

    # output lines on metal5, out past the spines
    foreach which {t r} {
        set end [expr {$spine_x + 0.3}]
        hwire metal5 $join($which) [expr {[lindex $risers($which) 0] - 0.15}] [expr {$end + 0.15}]
        set inv(out_$which) [list $end $join($which)]
        set spine_x [expr {$spine_x + 0.6}]
    }

    # gate tracks run out to the left
    foreach which {t r} y [list $gate_t $gate_r] {
        hwire metal3 $y -5.0 [expr {$width - $pitch / 2.0 + 0.15}]
        set inv(gate_$which) [list -5.0 $y]
    }

    # power-down clamps of GATE to VDD, left of the PMOS row in its well
    set clamp_y [expr {$row_p + 0.3}]
    set pd_track [expr {$clamp_y + 1.6}]
    set vdd_stub [expr {$gate_t - 0.5}]
    rect nwell -5.2 $row_p [expr {$left_tap - 0.56}] [expr {$clamp_y + 1.18}]
    foreach which {t r} x {-5.2 -3.4} y [list $gate_t $gate_r] {
        mos clamp$which pmos 0.5 0.13 1 $x $clamp_y
        sd clamp$which 0 $y
        sd clamp$which 1 $vdd_stub
        gate clamp$which $pd_track
    }
    hwire metal3 $vdd_stub [expr {[lindex [geo clampt strips] 1] - 0.15}] -1.45
    hwire metal3 [lindex $vdd_tracks 0] -1.75 $left_tap
    spine -1.6 [list $vdd_stub [lindex $vdd_tracks 0]]
    set inv(vdd_clamp) [list -1.6 [expr {$vdd_stub - 0.15}]]

    # footer gate line and the clamp gates to a spine on the left
    via 2 [expr {$first + 0.2}] $pd_y x
    hwire metal3 $pd_y -3.15 [expr {$first + 0.35}]
    hwire metal3 $pd_track [expr {[lindex [geo clampt gates] 0] - 0.15}] [expr {[lindex [geo clampr gates] 0] + 0.15}]
    spine -3.0 [list $pd_y $pd_track]
    set inv(pd_b) [list -3.0 $pd_y]

    # rails, each track tied to the tap columns through a via stack
    foreach tap_x [list $left_tap $right_tap] {
        stack 1 3 $tap_x $vss_track
        foreach y $vdd_tracks {
            stack 1 3 $tap_x $y
        }
    }
    hwire metal3 $vss_track [expr {$left_tap - 0.15}] [expr {$right_tap + 0.15}]
    foreach y $vdd_tracks {
        hwire metal3 $y [expr {$left_tap - 0.15}] [expr {$right_tap + 0.15}]
    }
    set inv(vss) [list $left_tap $right_tap $vss_track]
    set inv(vdd) [list $left_tap $right_tap $vdd_tracks]
}

# Join a net's metal3 tracks at x with a metal4 spine
proc spine {x ys {top ""}} {
    set ys [lsort -real $ys]
    foreach y $ys { via 3 $x $y }
    set y2 [expr {[lindex $ys end] + 0.15}]
    if {$top ne ""} { set y2 $top }
    vwire metal4 $x [expr {[lindex $ys 0] - 0.15}] $y2
}

# Widen a track's span to take in x
proc reach {spans key x} {
    upvar $spans span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# One feedback set, FAST and SLOW, with its switches, origin at x0 y0. Large
# NMOS in row A, gates down to channel 0 and strips on tracks over the row;
# small devices in one row above channel 1, gates up to channel 2.
proc feedback_set {x0 y0 tag} {
    global fb
    set small_y [expr {$y0 + 9.3}]
    set top [expr {$small_y + 4.2}]

    # track heights
    foreach {net y} {FAST -0.35 DS -0.77 DF -1.19} { set track(ch0,$net) [expr {$y0 + $y}] }
    foreach {net y} {OUT 0.9 XF 2.2 IN 3.7} { set track(rowa,$net) [expr {$y0 + $y}] }
    set y [expr {$y0 + 5.0}]
    foreach net {IN VSS DF DS VGF VGS GF GS VDD OUT} {
        set track(ch1,$net) $y
        set y [expr {$y + 0.42}]
    }
    set y [expr {$small_y + 1.6}]
    foreach net {FAST FAST_B SLOW SLOW_B GF GS} {
        set track(ch2,$net) $y
        set y [expr {$y + 0.42}]
    }

    # row A: FAST diode, SLOW diode, FAST series switch
    foreach {name w l nf x strips gatenet quiet} {
        m16 2.5 0.5 4 0.0  {IN OUT IN OUT IN} DF   1
        m8  4.0 0.3 2 4.32 {IN OUT IN}        DS   1
        m12 2.5 0.3 4 6.48 {XF OUT XF OUT XF} FAST 0
    } {
        mos $tag$name nmos $w $l $nf [expr {$x0 + $x}] $y0 1 $quiet
        set k 0
        foreach net $strips {
            sd $tag$name $k $track(rowa,$net)
            reach span rowa,$net [lindex [geo $tag$name strips] $k]
            incr k
        }
        gate $tag$name $track(ch0,$gatenet)
        set gates [geo $tag$name gates]
        reach span ch0,$gatenet [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    }

    # small row: name type w l x drain source gate
    foreach {name type w l x drain source gatenet} {
        m5  pmos 0.45 2.0  -0.6  OUT IN  GS
        m13 pmos 0.5  0.5  2.7   OUT IN  GF
        m7  pmos 0.5  0.13 7.4   GS  VDD SLOW
        m15 pmos 0.5  0.13 8.83  GF  VDD FAST
        m10 pmos 0.5  0.3  10.26 DS  IN  SLOW_B
        m18 pmos 1.0  0.3  11.86 DF  IN  FAST_B
        m6  nmos 0.5  0.13 14.3  GS  VGS SLOW
        m14 nmos 0.5  0.13 15.6  GF  VGF FAST
        m11 nmos 0.3  0.13 16.9  DS  VSS SLOW_B
        m9  nmos 0.5  0.3  18.2  DS  IN  SLOW
        m19 nmos 0.3  0.13 19.7  DF  VSS FAST_B
        m17 nmos 0.5  0.3  21.0  DF  IN  FAST
    } {
        mos $tag$name $type $w $l 1 [expr {$x0 + $x}] $small_y
        foreach k {0 1} net [list $drain $source] {
            sd $tag$name $k $track(ch1,$net)
            reach span ch1,$net [lindex [geo $tag$name strips] $k]
        }
        gate $tag$name $track(ch2,$gatenet)
        reach span ch2,$gatenet [lindex [geo $tag$name gates] 0]
    }

    # wells and taps: substrate left of row A and right of the small NMOS,
    # the feedback PMOS well tied to IN, the switch PMOS well to VDD
    set left [expr {$x0 - 1.35}]
    set right [expr {$x0 + 22.65}]
    set vdd_tap [expr {$x0 + 6.95}]
    tap p [expr {$left - 0.25}] [expr {$y0 - 1.5}] [expr {$left + 0.25}] [expr {$y0 + 4.55}]
    tap p [expr {$right - 0.25}] [expr {$y0 + 4.8}] [expr {$right + 0.25}] [expr {$small_y + 1.05}]
    tap n [expr {$left - 0.25}] $small_y [expr {$left + 0.25}] [expr {$small_y + 1.18}]
    tap n [expr {$vdd_tap - 0.25}] $small_y [expr {$vdd_tap + 0.25}] [expr {$small_y + 1.18}]
    rect nwell [expr {$left - 0.56}] $small_y [expr {$x0 + 4.5}] [expr {$small_y + 1.18}]
    rect nwell [expr {$vdd_tap - 0.56}] $small_y [expr {$x0 + 13.46}] [expr {$small_y + 1.18}]
    via 1 $left [expr {$small_y + 0.59}]
    vwire metal2 $left $track(ch1,IN) [expr {$small_y + 0.59}]
    via 2 $left $track(ch1,IN)
    reach span ch1,IN $left
    stack 1 3 $vdd_tap $track(ch1,VDD)
    vwire metal1 $vdd_tap $track(ch1,VDD) [expr {$small_y + 0.6}] 0.36
    reach span ch1,VDD $vdd_tap
    stack 1 3 $right $track(ch1,VSS)
    reach span ch1,VSS $right

    # spines: net x tracks, and whether the net leaves the set at its top
    set exits {}
    foreach {net x keys leaves} {
        OUT    -0.6 {rowa ch1} 1
        XF     9.7  {rowa}     1
        IN     11.05 {rowa ch1} 1
        DF     11.85 {ch0 ch1}  0
        DS     14.4 {ch0 ch1}  0
        FAST   15.0 {ch0 ch2}  1
        GF     15.6 {ch1 ch2}  0
        GS     16.2 {ch1 ch2}  0
        FAST_B 16.8 {ch2}      1
        SLOW   17.4 {ch2}      1
        SLOW_B 18.0 {ch2}      1
        VGF    18.6 {ch1}      1
        VGS    19.2 {ch1}      1
        VDD    19.8 {ch1}      1
        VSS    20.4 {ch1}      1
    } {
        set x [expr {$x0 + $x}]
        set ys {}
        foreach key $keys {
            lappend ys $track($key,$net)
            reach span $key,$net $x
        }
        if {$leaves} {
            spine $x $ys $top
            dict set exits $net $x
        } else {
            spine $x $ys
        }
    }

    # tracks over their span
    foreach key [array names span] {
        lassign $span($key) low high
        hwire metal3 $track($key) [expr {$low - 0.15}] [expr {$high + 0.15}]
    }
    set fb($tag) [dict create exits $exits top $top]
}

# EXTBlock over an rppd. Magic writes none, so the generator's cell carries it
# as a mask hint, in the cell's own coordinates, which are centred on the
# device. The generator shares one cell among devices of one size.
proc extblock {name width length} {
    global hinted
    select cell $name
    set cell [lindex [instance list celldef] 0]
    if {![info exists hinted($cell)]} {
        set hinted($cell) 1
        set x [expr {$width / 2.0 + 0.18}]
        set y [expr {$length / 2.0 + 0.18}]
        pushstack
        units microns
        property MASKHINTS_EXTBLOCK "-$x -$y $x $y"
        popstack
    }
    select clear
}

# Kit rppd strip, lower left corner at x y; heads at both ends on metal2
proc rppd {name w l x y} {
    global geometry
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    extblock $name $w [expr {$l + 0.86}]
    set geometry($name) [dict create x [expr {$x + $w / 2.0}] bottom [expr {$y + 0.19}] \
        top [expr {$y + $l + 0.67}] y1 $y y2 [expr {$y + $l + 0.86}]]
}

# Kit rppd array of nx strips, lower left corner at x y. Turned, the strips
# run in x, strip 0 on top. The geometry array holds the strip centres (x, or
# y when turned) and the two contact rows (y, or x).
proc res {name w l nx x y {turned 0}} {
    global geometry
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::rppd $name w $w l $l nx $nx bar 0 guard 0
    set pitch [expr {$w + 0.48}]
    extblock $name [expr {$nx * $pitch - 0.48}] [expr {$l + 0.86}]
    select cell $name
    if {$turned} {
        clockwise 90
    }
    lassign [box values] x1 y1 x2 y2
    select clear
    set strips {}
    for {set k 0} {$k < $nx} {incr k} {
        if {$turned} {
            lappend strips [expr {$y2 - $w / 2.0 - $k * $pitch}]
        } else {
            lappend strips [expr {$x1 + $w / 2.0 + $k * $pitch}]
        }
    }
    if {$turned} {
        set ends [list [expr {$x1 + 0.19}] [expr {$x2 - 0.19}]]
    } else {
        set ends [list [expr {$y1 + 0.19}] [expr {$y2 - 0.19}]]
    }
    set geometry($name) [dict create strips $strips ends $ends x1 $x1 y1 $y1 x2 $x2 y2 $y2]
}

# Head of a strip (top or bottom) to a metal3 track at y
proc head {name end y} {
    set x [geo $name x]
    set from [geo $name $end]
    set reach [expr {$y > $from ? $from - 0.1 : $from + 0.1}]
    if {abs($y - $from) < 0.6} {
        set reach [expr {$y > $from ? $y - 0.75 : $y + 0.75}]
    }
    vwire metal2 $x $reach $y
    via 2 $x $y
}

# Feedback resistors of the TIA (t) and replica (r) in one array, alternated,
# a dummy strip at each end. FAST is one strip, SLOW five in series. The pitch
# keeps the strips' EXTBlock 0.31 um apart.
proc resistor_array {x0 y0} {
    global array
    set pitch 1.2
    set strips {
        dummy 17.0 VSS VSS
        tf 17.6 IN_t XF_t
        rf 17.6 IN_r XF_r
        ts1 16.3 IN_t ta
        rs1 16.3 IN_r ra
        ts2 16.3 tb ta
        rs2 16.3 rb ra
        ts3 16.3 tb tc
        rs3 16.3 rb rc
        ts4 16.3 td tc
        rs4 16.3 rd rc
        ts5 16.3 td OUT_t
        rs5 16.3 rd OUT_r
        dummy 17.0 VSS VSS
    }
    set top_y [expr {$y0 + 18.4}]
    foreach net {jt jr IN_r IN_t} {
        set track(top,$net) $top_y
        set top_y [expr {$top_y + 0.5}]
    }
    set bottom_y [expr {$y0 - 0.6}]
    foreach net {jt jr} {
        set track(bottom,$net) $bottom_y
        set bottom_y [expr {$bottom_y - 0.5}]
    }
    foreach {net} {XF_t XF_r OUT_t OUT_r} {
        set track(bottom,$net) [expr {$y0 - 1.6}]
    }

    # strips, and each head on its track
    set k 0
    set left [expr {$x0 - 0.75}]
    set right [expr {$x0 + 13 * $pitch + 1.25}]
    foreach {name l top bottom} $strips {
        set x [expr {$x0 + $k * $pitch}]
        rppd r$k 0.5 $l $x $y0
        foreach end {top bottom} net [list $top $bottom] {
            if {$net eq "VSS"} {
                set tap_x [expr {$k == 0 ? $left : $right}]
                set y [geo r$k $end]
                hwire metal1 $y [expr {min($tap_x, $x)}] [expr {max($tap_x, $x + 0.5)}]
                set outer [expr {$end eq "top" ? $y + 0.35 : $y - 0.35}]
                rect metal2 [expr {$x + 0.07}] [expr {$y - 0.13 * ($end eq "top" ? 1 : -1)}] [expr {$x + 0.43}] $outer
                continue
            }
            if {[string match {t[a-d]} $net]} { set net jt }
            if {[string match {r[a-d]} $net]} { set net jr }
            head r$k $end $track($end,$net)
            lappend vias($end,$net) [geo r$k x]
        }
        incr k
    }
    tap p [expr {$left - 0.25}] [expr {$y0 - 0.2}] [expr {$left + 0.25}] [expr {$y0 + 18.1}]
    tap p [expr {$right - 0.25}] [expr {$y0 - 0.2}] [expr {$right + 0.25}] [expr {$y0 + 18.1}]

    # series jumpers, in pairs of heads along their track
    foreach end {top bottom} {
        foreach net {jt jr} {
            foreach {a b} [lsort -real $vias($end,$net)] {
                hwire metal3 $track($end,$net) [expr {$a - 0.15}] [expr {$b + 0.15}]
            }
        }
    }

    # inputs run left to their spines; the bottom ends drop straight down
    set exits {}
    set x [expr {$x0 - 1.4}]
    foreach net {IN_t IN_r} {
        set xs [lsort -real $vias(top,$net)]
        hwire metal3 $track(top,$net) [expr {$x - 0.15}] [expr {[lindex $xs end] + 0.15}]
        via 3 $x $track(top,$net)
        dict set exits $net [list $x [expr {$track(top,$net) + 0.15}]]
        set x [expr {$x - 2.0}]
    }
    foreach net {XF_t XF_r OUT_t OUT_r} {
        set x [lindex $vias(bottom,$net) 0]
        hwire metal3 $track(bottom,$net) [expr {$x - 0.4}] [expr {$x + 0.4}]
        via 3 $x $track(bottom,$net)
        dict set exits $net [list $x [expr {$track(bottom,$net) + 0.15}]]
    }
    set array [dict create exits $exits tap_left $left tap_right $right]
}

# MIM cap, lower left corner of its Metal5 bottom plate at x y. Both plates
# come out above the cap to Metal4 landings, the top plate through TopMetal1
# (metal6) and TopVia1 (via5), the bottom plate through a Metal5 tab. Returns
# the top and bottom landing points: top_x top_y bottom_x bottom_y. The bottom
# landing is 0.8 left of the top one, or right of it when mirrored.
proc mim {name w l x y {mirror 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set cx [expr {$x + $w / 2.0 + 0.6}]
    set plate_top [expr {$y + $l + 1.2}]

    # TopVia1 keeps 1.12 from the MIM contact (MIM.c + MIM.d + M5.b).
    set land_y [expr {$y + $l + 0.4 + 1.12 + 0.31}]
    set top_x $cx
    set bottom_x [expr {$mirror ? $cx + 0.8 : $cx - 0.8}]

    # top plate
    rect metal6 [expr {$top_x - 0.82}] [expr {$y + $l}] [expr {$top_x + 0.82}] [expr {$land_y + 0.82}]
    rect metal4 [expr {$top_x - 0.19}] [expr {$land_y - 0.19}] [expr {$top_x + 0.19}] [expr {$land_y + 0.19}]
    rect via5 [expr {$top_x - 0.31}] [expr {$land_y - 0.31}] [expr {$top_x + 0.31}] [expr {$land_y + 0.31}]
    rect via4 [expr {$top_x - 0.1}] [expr {$land_y - 0.1}] [expr {$top_x + 0.1}] [expr {$land_y + 0.1}]

    # bottom plate tab
    # Its Via4 keeps 0.81 from the MIM (MIM.i).
    rect metal5 [expr {$bottom_x - 0.19}] [expr {$plate_top - 0.1}] [expr {$bottom_x + 0.19}] [expr {$land_y + 0.19}]
    rect metal4 [expr {$bottom_x - 0.19}] [expr {$land_y - 0.19}] [expr {$bottom_x + 0.19}] [expr {$land_y + 0.19}]
    rect via4 [expr {$bottom_x - 0.1}] [expr {$land_y - 0.1}] [expr {$bottom_x + 0.1}] [expr {$land_y + 0.1}]
    return [list $top_x $land_y $bottom_x $land_y]
}

# Replica filter: rppd R1 (0.5u x 65.9u) as four series strips of 16.475u
# between two dummy strips, under the VSS plate of C1 (14u square, top plate
# Y); C2 (11.97u square, top plate RIN) beside it. Ports: A on Metal3 at the
# left edge, Y RIN VSS on the caps' Metal4 landings. Each rcf() entry is
# {layer x y}.
proc rcf_block {} {
    global rcf
    set tap_x 0.45

    # filter caps, bottom plates joined on Metal5
    lassign [mim rcf_c1 14 14 0 0] y_x y_y vss_x vss_y
    lassign [mim rcf_c2 11.97 11.97 15.5 0] rin_x rin_y
    rect metal5 15.1 1.0 15.6 3.0

    # resistor strips
    res rcf_r1 0.5 16.475 6 1.3 -0.65
    set x [geo rcf_r1 strips]
    lassign [geo rcf_r1 ends] bottom top
    hwire metal2 $bottom [lindex $x 1] [lindex $x 2]
    hwire metal2 $top [lindex $x 2] [lindex $x 3]
    hwire metal2 $bottom [lindex $x 3] [lindex $x 4]

    # substrate tap and dummies
    tap p 0.2 -0.7 0.7 16.7
    set side [expr {[lindex $x 5] + 0.5}]
    foreach y [list $bottom $top] {
        hwire metal2 $y $tap_x [lindex $x 0]
        via 1 $tap_x $y
        hwire metal2 $y [lindex $x 5] [expr {$side + 0.1}]
    }
    vwire metal2 $side $bottom $top
    stack 1 3 $tap_x $bottom
    hwire metal3 $bottom [expr {$tap_x - 0.15}] [expr {$side + 0.15}]
    via 2 $side $bottom
    via 2 $side $vss_y
    via 3 $vss_x $vss_y
    rect metal3 [expr {$vss_x - 0.15}] [expr {$vss_y - 0.19}] [expr {$side + 0.15}] [expr {$vss_y + 0.19}]

    # A and Y
    # A w 0.5 strip's contact landing is under the Metal2 minimum area alone.
    foreach k {1 4} {
        set xk [lindex $x $k]
        rect metal2 [expr {$xk - 0.18}] [expr {$top - 0.3}] [expr {$xk + 0.18}] [expr {$top + 0.18}]
        via 2 $xk $top
    }
    hwire metal3 $top 0 [expr {[lindex $x 1] + 0.15}]
    hwire metal3 $top [expr {[lindex $x 4] - 0.15}] [expr {$y_x + 0.15}]
    via 3 $y_x $top
    vwire metal4 $y_x $y_y [expr {$top + 0.15}]

    # ports
    set rcf(a) [list metal3 0 $top]
    set rcf(y) [list metal4 $y_x $y_y]
    set rcf(rin) [list metal4 $rin_x $rin_y]
    set rcf(vss) [list metal4 $vss_x $vss_y]
}

# Post-amplifier PA1 (galia_pa). Left: the tail rows, M8 under M4 (28u/0.3
# as 14 fingers of 2u, the diode's unit) with the diode M3/M7 at their left
# end, and over them the input pair M1/M2 (24u/0.3), flipped, D A B B A D in
# units of w 6 nf 2 (A = M1, B = M2). The 18 fF cross caps C2 and C1 lie over
# the tail on Metal5 and TopMetal1. Right: R3/R4 (1u x 37.2u) as five series
# strips of 7.44u each, R4 R3 R3 R4 R4 R3 R3 R4 R4 R3 from the right between
# dummies; above them R1/R2 (1u x 11.2u) turned on their side between
# dummies, facing the pair, and the load switches M5/M6 (10u/0.13). Each pa()
# entry is {layer x y}: Metal3 tracks end at the block's left or right edge,
# OUTN and OUTP are Metal4 spines ending at the top of the pair.
proc pa1_block {} {
    global pa
    set tap_l 0.25
    set tap_r 13.45
    set right_edge 31.76
    set vss_track 0.75
    set tmid_low 1.68
    set tmid_high 3.12
    set tail_low 4.12
    set inn_track 4.9
    set inp_track 5.6
    set tail_high 7.0
    set outn_track 11.08
    set outp_track 12.56
    set vdd_track 13.8
    set pair_top 14.3

    # substrate taps
    tap p [expr {$tap_l - 0.25}] 0 [expr {$tap_l + 0.25}] $pair_top
    tap p [expr {$tap_r - 0.25}] 0 [expr {$tap_r + 0.25}] $pair_top

    # tail rows and diode
    # M4 is flipped onto M8's gate pads, so one line at y 2.4 joins every IBN gate.
    mos pa_m37 nmos 2.0 0.3 2 1.0 0
    mos pa_m8 nmos 2.0 0.3 14 2.96 0
    mos pa_m4 nmos 2.0 0.3 14 2.96 2.25 1
    set gate_y [geo pa_m8 gate_y]
    set last [lindex [geo pa_m8 gates] end]
    rect metal1 1.29 [expr {$gate_y - 0.105}] [expr {$last + 0.2}] [expr {$gate_y + 0.105}]
    rect metal2 1.05 [expr {$gate_y - 0.145}] [expr {$last + 0.1}] [expr {$gate_y + 0.145}]

    # diode strips
    # M3 and M7 are one two-finger device: strip 0 IBN, strip 1 DMID, strip 2 VSS.
    set ibn_x [lindex [geo pa_m37 strips] 0]
    vwire metal2 $ibn_x 1.9 $gate_y
    sd pa_m37 2 $vss_track
    via 2 1.3 $gate_y x
    hwire metal3 $gate_y 0 1.4

    # tail strips and tracks
    for {set k 0} {$k <= 14} {incr k} {
        if {$k % 2} {
            sd pa_m8 $k $tmid_low
            sd pa_m4 $k $tmid_high
        } else {
            sd pa_m8 $k $vss_track
            sd pa_m4 $k $tail_low
        }
    }
    set strips [geo pa_m8 strips]
    hwire metal3 $tmid_low [expr {[lindex $strips 1] - 0.15}] [expr {[lindex $strips 13] + 0.15}]
    hwire metal3 $tmid_high [expr {[lindex $strips 1] - 0.15}] [expr {[lindex $strips 13] + 0.15}]
    hwire metal3 $tail_low [expr {[lindex $strips 0] - 0.15}] [expr {[lindex $strips 14] + 0.15}]
    set join_x [lindex $strips 13]
    via 3 $join_x $tmid_low
    via 3 $join_x $tmid_high
    vwire metal4 $join_x [expr {$tmid_low - 0.15}] [expr {$tmid_high + 0.15}]
    foreach tap_x [list $tap_l $tap_r] {
        stack 1 3 $tap_x $vss_track
    }
    hwire metal3 $vss_track [expr {$tap_l - 0.15}] [expr {$tap_r + 0.15}]

    # input pair
    set names {pa_d0 pa_a1 pa_b1 pa_b2 pa_a2 pa_d1}
    for {set k 0} {$k < 6} {incr k} {
        mos [lindex $names $k] nmos 6.0 0.3 2 [expr {1.0 + 2.02 * $k}] 5.75 1
    }
    dummy pa_d0 $tap_l
    dummy pa_d1 $tap_r
    foreach name {pa_a1 pa_a2 pa_b1 pa_b2} {
        set out [expr {[string index $name 3] eq "a" ? $outn_track : $outp_track}]
        sd $name 0 $tail_high
        sd $name 2 $tail_high
        sd $name 1 $out
    }
    gate pa_a1 $inp_track
    gate pa_a2 $inp_track
    gate pa_b1 $inn_track
    gate pa_b2 $inn_track
    set a1 [geo pa_a1 strips]
    set a2 [geo pa_a2 strips]
    hwire metal3 $tail_high [expr {[lindex $a1 0] - 0.15}] [expr {[lindex $a2 2] + 0.15}]

    # tail spine
    set mid_x 6.88
    via 3 $mid_x $tail_low
    via 3 $mid_x $tail_high
    vwire metal4 $mid_x [expr {$tail_low - 0.15}] [expr {$tail_high + 0.15}]

    # cross caps
    lassign [mim pa_c2 3.4 3.4 2.14 0.17] inn_x inn_y outn_x outn_y
    lassign [mim pa_c1 3.4 3.4 7.04 0.17 1] inp_x inp_y outp_x outp_y
    via 3 $inn_x $inn_track
    vwire metal4 $inn_x [expr {$inn_track - 0.15}] $inn_y
    via 3 $inp_x $inp_track
    vwire metal4 $inp_x $inp_y $inp_track
    hwire metal3 $inn_track 0 [expr {[lindex [geo pa_b2 gates] end] + 0.15}]
    hwire metal3 $inp_track 0 [expr {[lindex [geo pa_a2 gates] end] + 0.15}]
    vwire metal4 $outn_x $outn_y $pair_top
    vwire metal4 $outp_x $outp_y $pair_top
    via 3 $outn_x $outn_track
    via 3 $outp_x $outp_track

    # R3 and R4 strips
    res pa_r34 1 7.44 12 14.3 0
    set x [geo pa_r34 strips]
    lassign [geo pa_r34 ends] bottom top
    foreach {a b} {10 7 6 3} {
        via 2 [lindex $x $a] $bottom
        via 2 [lindex $x $b] $bottom
        hwire metal3 $bottom [expr {[lindex $x $b] - 0.15}] [expr {[lindex $x $a] + 0.15}]
    }
    foreach {a b} {8 5 4 1} {
        via 2 [lindex $x $a] $top
        via 2 [lindex $x $b] $top
        hwire metal3 $top [expr {[lindex $x $b] - 0.15}] [expr {[lindex $x $a] + 0.15}]
    }
    foreach {a b} {9 8 5 4} {
        hwire metal2 $bottom [lindex $x $b] [lindex $x $a]
    }
    foreach {a b} {7 6 3 2} {
        hwire metal2 $top [lindex $x $b] [lindex $x $a]
    }
    foreach y [list $bottom $top] {
        hwire metal2 $y $tap_r [lindex $x 0]
        via 1 $tap_r $y
    }

    # The right dummy strip has no p-tap near, so it goes up to the n-tap on VDD.
    vwire metal2 [lindex $x 11] $bottom 9.75
    via 1 [lindex $x 11] 9.6

    # VDD spine
    set x1 [lindex $x 1]
    set x2 [lindex $x 2]
    set vdd_x [expr {($x1 + $x2) / 2.0}]
    via 2 $x1 $bottom
    via 2 $x2 $bottom
    hwire metal3 $bottom [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]
    via 3 $vdd_x $bottom
    vwire metal4 $vdd_x [expr {$bottom - 0.15}] [expr {$vdd_track + 0.15}]
    via 3 $vdd_x $vdd_track

    # MIDN and MIDP
    set midn_x [lindex $x 9]
    set midp_x [lindex $x 10]
    stack 2 4 $midn_x $top
    stack 2 4 $midp_x $top
    vwire metal4 $midn_x $top [expr {$outn_track + 0.15}]
    vwire metal4 $midp_x $top [expr {$outp_track + 0.15}]
    via 3 $midn_x $outn_track
    via 3 $midp_x $outp_track

    # R1 and R2
    res pa_r12 1 11.2 4 14.3 9.1 1
    lassign [geo pa_r12 strips] dummy_top r2_y r1_y dummy_bottom
    lassign [geo pa_r12 ends] left right
    foreach y [list $r1_y $r2_y] {
        via 2 $left $y
        via 2 $right $y
    }
    foreach y [list $dummy_top $dummy_bottom] {
        hwire metal2 $y $tap_r $right
        via 1 $tap_r $y
    }
    hwire metal3 $outn_track [expr {$outn_x - 0.25}] [expr {$left + 0.15}]
    hwire metal3 $outp_track [expr {$outn_x - 0.25}] [expr {$left + 0.15}]

    # load switches
    mos pa_m5 pmos 5.0 0.13 2 27.0 9.0 1
    mos pa_m6 pmos 5.0 0.13 2 28.6 9.0 1
    rect nwell 27.0 9.0 31.61 14.68
    tap n 30.8 9.4 31.3 14.2
    stack 1 3 31.05 $vdd_track
    foreach name {pa_m5 pa_m6} {
        sd $name 0 $vdd_track
        sd $name 2 $vdd_track
    }
    sd pa_m5 1 $outn_track
    sd pa_m6 1 $outp_track
    hwire metal3 $outn_track [expr {$right - 0.15}] [expr {$midn_x + 0.15}]
    hwire metal3 $outp_track [expr {$right - 0.15}] [expr {$midp_x + 0.15}]
    hwire metal3 $vdd_track [expr {$vdd_x - 0.15}] $right_edge

    # FAST_B gate line
    set gates [concat [geo pa_m5 gates] [geo pa_m6 gates]]
    set gate_y [geo pa_m5 gate_y]
    rect metal1 [expr {[lindex $gates 0] - 0.2}] [expr {$gate_y - 0.105}] [expr {[lindex $gates end] + 0.2}] [expr {$gate_y + 0.105}]
    rect metal2 [expr {[lindex $gates 0] - 0.1}] [expr {$gate_y - 0.145}] [expr {[lindex $gates end] + 0.1}] [expr {$gate_y + 0.145}]
    set fast_x [expr {([lindex [geo pa_m5 strips] 2] + [lindex [geo pa_m6 strips] 0]) / 2.0}]
    via 2 $fast_x $gate_y x
    hwire metal3 $gate_y [expr {$fast_x - 0.1}] $right_edge

    # ports
    set pa(tail) [list $mid_x [expr {($tail_low + $tail_high) / 2.0}]]
    set pa(inp) [list metal3 0 $inp_track]
    set pa(inn) [list metal3 0 $inn_track]
    set pa(outp) [list metal4 $outp_x $pair_top]
    set pa(outn) [list metal4 $outn_x $pair_top]
    set pa(ibn) [list metal3 0 [geo pa_m8 gate_y]]
    set pa(fast_b) [list metal3 $right_edge [geo pa_m5 gate_y]]
    set pa(vdd) [list metal3 $right_edge $vdd_track]
    set pa(vss) [list metal3 0 $vss_track]
}

# Place a block's cell with its origin at x y
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# Metal4 from a block's exit at x y to its bus, and the via onto the bus
proc drop {net x y} {
    global bus reach
    lassign $bus($net) bus_y width
    vwire metal4 $x $y $bus_y
    via 4 $x $bus_y
    lappend reach($net) $x
}

# Core: feedback sets side by side at the bottom, the replica filter right of
# them, the buses above, then the resistor array, the inverter rows and PA1
proc core {} {
    global fb array inv pa rcf bus reach
    set band 29.0
    set array_x 7.0
    set inv_x 30.5
    set pa_x 63.5
    set rcf_x 55.5
    set rcf_y -2.5
    set sets {t 2.0 r 28.0}

    # blocks, each drawn once in a cell of its own
    load galia_core_feedback
    feedback_set 0 0 f
    load galia_core_resistors
    resistor_array 0 0
    load galia_core_inverter
    inverter_rows
    load galia_core_pa1
    pa1_block
    load galia_core_filter
    rcf_block
    load galia_core
    foreach {tag x} $sets {
        place galia_core_feedback $x 2.0
    }
    place galia_core_resistors $array_x $band
    place galia_core_inverter $inv_x $band
    place galia_core_pa1 $pa_x $band
    place galia_core_filter $rcf_x $rcf_y

    # buses on metal5, far apart where one is IN and the other OUT
    foreach {net y width} {
        IN_t 16.4 0.2  XF_t 16.9 0.2  VSS 17.75 0.8  FAST 18.6 0.2  FAST_B 19.1 0.2
        SLOW 19.6 0.2  SLOW_B 20.1 0.2  VGF 20.6 0.2  VGS 21.1 0.2  VDD 21.95 0.8
        IN_r 22.8 0.2  XF_r 23.3 0.2  OUT_r 23.9 0.2  OUT_t 25.4 0.2  ref 26.9 0.2
    } {
        set bus($net) [list $y $width]
    }

    # feedback set exits up to the buses
    set top [expr {2.0 + [dict get $fb(f) top]}]
    foreach {tag x0} $sets {
        dict for {net x} [dict get $fb(f) exits] {
            set name $net
            if {$net in {IN OUT XF}} { set name ${net}_$tag }
            drop $name [expr {$x0 + $x}] $top
        }
    }

    # resistor array exits down to the buses
    dict for {net point} [dict get $array exits] {
        lassign $point x y
        drop $net [expr {$array_x + $x}] [expr {$band + $y}]
    }

    # inverter outputs, supplies, and the power-down and gate ports
    foreach which {t r} {
        lassign $inv(out_$which) x y
        set x [expr {$inv_x + $x}]
        set y [expr {$band + $y}]
        via 4 $x $y
        drop OUT_$which $x $y
    }
    lassign $inv(vss) left right y
    set x [expr {$inv_x + $right + 0.45}]
    hwire metal3 [expr {$band + $y}] [expr {$x - 0.6}] [expr {$x + 0.15}]
    via 3 $x [expr {$band + $y}]
    drop VSS $x [expr {$band + $y}]
    lassign $inv(vdd_clamp) x y
    drop VDD [expr {$inv_x + $x}] [expr {$band + $y}]
    lassign $inv(pd_b) x y
    pin PD_B metal4 [expr {$inv_x + $x - 0.1}] [expr {$band + $y}] [expr {$inv_x + $x + 0.1}] [expr {$band + $y + 0.2}]
    foreach which {t r} name {GATE RGATE} {
        lassign $inv(gate_$which) x y
        pin $name metal3 [expr {$inv_x + $x}] [expr {$band + $y - 0.1}] [expr {$inv_x + $x + 0.2}] [expr {$band + $y + 0.1}]
    }

    # PA1: TIA output on INN, the reference on INP, rails and range
    foreach {key net dx} {inn OUT_t 0.3 inp ref 0.9 vss VSS 1.5} {
        lassign $pa($key) layer x y
        set x [expr {$pa_x + $dx}]
        set y [expr {$band + $y}]
        via 3 $x $y
        drop $net $x $y
    }
    foreach {key net dx} {fast_b FAST_B -0.3 vdd VDD -0.8} {
        lassign $pa($key) layer x y
        set x [expr {$pa_x + $x + $dx}]
        set y [expr {$band + $y}]
        via 3 $x $y
        drop $net $x $y
    }
    foreach {key name} {outp OUTP outn OUTN} {
        lassign $pa($key) layer x y
        pin $name metal4 [expr {$pa_x + $x - 0.1}] [expr {$band + $y - 0.2}] [expr {$pa_x + $x + 0.1}] [expr {$band + $y}]
    }
    lassign $pa(ibn) layer x y
    pin IBPA1 metal3 $pa_x [expr {$band + $y - 0.1}] [expr {$pa_x + 0.2}] [expr {$band + $y + 0.1}]
    lassign $pa(tail) x y
    tag pa1_tail metal4 [expr {$pa_x + $x - 0.1}] [expr {$band + $y - 0.1}] [expr {$pa_x + $x + 0.1}] [expr {$band + $y + 0.1}]

    # replica filter: replica output in, reference out, replica input cap
    lassign $rcf(a) layer x y
    set x [expr {$rcf_x + 0.3}]
    set y [expr {$rcf_y + $y}]
    via 3 $x $y
    drop OUT_r $x $y
    foreach {key net} {y ref rin IN_r vss VSS} {
        lassign $rcf($key) layer x y
        drop $net [expr {$rcf_x + $x}] [expr {$rcf_y + $y}]
    }

    # buses over their reach, the ports and probed nets labelled on them
    foreach net [array names reach] {
        lassign $bus($net) y width
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        hwire metal5 $y $x1 [expr {[lindex $xs end] + 0.15}] $width
        set labels {IN_t {IN pin} IN_r {RIN pin} OUT_t {out tag} OUT_r {rout tag} ref {ref tag} XF_t {} XF_r {}}
        set label [list $net pin]
        if {[dict exists $labels $net]} {
            set label [dict get $labels $net]
        }
        if {$label eq ""} {
            continue
        }
        lassign $label name kind
        set half [expr {$width / 2.0}]
        $kind $name metal5 $x1 [expr {$y - $half}] [expr {$x1 + 0.3}] [expr {$y + $half}]
    }
}

# Draw, write the GDS, and say so for make
foreach file [glob -nocomplain *.mag] {
    file delete $file
}
core
select top cell
writeall force
gds write galia_core.gds
puts "core drawn"
quit -noprompt
