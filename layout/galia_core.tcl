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

# Port label on a shape drawn in the top cell over the block's own metal, and
# a plain label for probed inner nets
proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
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
# there come within 0.21 um of the gate pad's. A cover under 100 shortens the
# strip contacts to that share of the finger, centred, and leaves the vias to
# the caller: a drain strip on a signal net then couples a fifth as much to
# its neighbours. A long gate takes a shorter pad via (padvia, in percent), so
# that its metal2 keeps clear of the strips.
proc mos {name type w l nf x y {flip 0} {cover 100} {padvia 100}} {
    global geometry
    set vias [expr {$w >= 1.0 && $cover == 100 ? 100 : 0}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf botc 0 \
        viasrc $vias viadrn $vias diffcov $cover viagate $padvia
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
        x1 $x y1 $y x2 [expr {$x + 2 * $half}] y2 [expr {$y + $height}] flip $flip vias $vias \
        l $l w $w cover $cover]
}

proc geo {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}


# Source or drain strip k to a metal3 track at y. A strip with a short
# contact leaves from its centre on metal2.
proc sd {name k y} {
    set x [lindex [geo $name strips] $k]
    set start [geo $name strip_y]
    if {[geo $name cover] < 100} {
        via 1 $x $start
        vwire metal2 $x $start $y
        via 2 $x $y
        return
    }
    if {![geo $name vias]} {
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

# A short strip contact lifted to metal3 where it stands, for a metal3 stub
# across the device: a drain line that runs along the strip on metal2 lies
# beside both gates all the way out
proc lift_centre {name k} {
    set x [lindex [geo $name strips] $k]
    set y [geo $name strip_y]
    via 1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via 2 $x $y
}

# Metal1 from a strip's short contact straight out of the device to a metal1
# bar at y, beside the metal2 that leaves a neighbouring strip
proc strap {name k y} {
    set x [lindex [geo $name strips] $k]
    rect metal1 [expr {$x - 0.13}] [geo $name strip_y] [expr {$x + 0.13}] $y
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

# Inverter rows of the TIA (t) and its replica (r): footers, NMOS and PMOS in
# columns r t t r between a dummy at each end, so each inverter's fingers
# share one centroid and the TIA's two columns sit together. Every column
# joins its NMOS and PMOS drains through metal3 stubs across the device
# centres to a metal4 riser in the lane beside it: the TIA's one riser runs
# between its two columns, the replica's two in the outer lanes. The drains
# rise to metal3 where their short contacts sit and the sources leave on
# metal1 away from the gates, which face a channel that holds only the two
# gate tracks, 2 um apart.
proc inverter_block {} {
    global inv
    set nmos {2.5 0.4 4}
    set pmos {5.0 0.2 4}
    set foot {6.0 0.13 4}

    # column slots, 1 um lanes for the risers and 3 um gaps between replica
    # and TIA columns, which hold the power-down clamps and GATE's exit
    set slots {d 1.5 1.0 r 3.42 3.0 t 3.42 1.0 t 3.42 3.0 r 3.42 1.0 d 1.5 0}
    set x 0.0
    set column 0
    foreach {which width gap} $slots {
        set centre($column) [expr {$x + $width / 2.0}]
        set kind($column) $which
        set edge($column) [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $gap}]
        incr column
    }
    set right [expr {$x}]
    set riser(1) [expr {[lindex $edge(0) 1] + 0.5}]
    set riser(2) [expr {[lindex $edge(2) 1] + 0.5}]
    set riser(3) $riser(2)
    set riser(4) [expr {[lindex $edge(4) 1] + 0.5}]
    set gap_r [expr {([lindex $edge(1) 1] + [lindex $edge(2) 0]) / 2.0}]
    set gap_t [expr {([lindex $edge(3) 1] + [lindex $edge(4) 0]) / 2.0}]

    # row heights
    set y_foot 0.6
    set vss_y [expr {$y_foot + 6.55 + 0.55}]
    set foot_r_y [expr {$vss_y + 0.65}]
    set bar_y [expr {$foot_r_y + 0.6}]
    set y_n [expr {$bar_y + 0.95}]
    set gate_t [expr {$y_n + 3.05 + 0.55}]
    set gate_r [expr {$gate_t + 2.0}]
    set y_p [expr {$gate_r + 0.65}]
    set vdd_y [expr {$y_p + 5.68 + 1.02}]
    set top [expr {$vdd_y + 0.6}]

    # substrate ties: a p-tap bar over the footers and a column at each end
    set tap_l -0.7
    set tap_r [expr {$right + 0.7}]
    tap p [expr {$tap_l - 0.25}] [expr {$vss_y - 0.25}] [expr {$tap_r + 0.25}] [expr {$vss_y + 0.25}]
    foreach x [list $tap_l $tap_r] {
        tap p [expr {$x - 0.25}] $y_foot [expr {$x + 0.25}] [expr {$y_n + 3.0}]
    }

    # n-well over the PMOS row, its tap bar under the VDD sources
    tap n [expr {$tap_l - 0.25}] [expr {$vdd_y - 0.25}] [expr {$tap_r + 0.25}] [expr {$vdd_y + 0.25}]
    foreach x [list $tap_l $tap_r] {
        tap n [expr {$x - 0.25}] [expr {$y_p - 0.05}] [expr {$x + 0.25}] [expr {$vdd_y}]
    }
    rect nwell [expr {$tap_l - 0.56}] [expr {$y_p - 0.36}] [expr {$tap_r + 0.56}] [expr {$vdd_y + 0.56}]

    for {set column 0} {$column < 6} {incr column} {
        set c $centre($column)

        # dummies, each terminal on its rail
        if {$kind($column) eq "d"} {
            set side [expr {$column == 0 ? $tap_l : $tap_r}]
            mos fd$column nmos [lindex $foot 0] [lindex $foot 1] 1 [expr {$c - 0.405}] $y_foot 1
            dummy fd$column $side
            mos nd$column nmos [lindex $nmos 0] [lindex $nmos 1] 1 [expr {$c - 0.54}] $y_n
            dummy nd$column $side
            mos pd$column pmos [lindex $pmos 0] [lindex $pmos 1] 1 [expr {$c - 0.75}] $y_p 1
            dummy pd$column $side
            continue
        }
        set which $kind($column)
        set gate_y [expr {$which eq "t" ? $gate_t : $gate_r}]

        # footer, gates down on the power-down line; sources to the tap bar,
        # drains past it to the column's foot bar
        mos f$column nmos {*}$foot [expr {$c - 1.17}] $y_foot 1
        gate f$column
        foreach k {0 1 2 3 4} {
            set x [lindex [geo f$column strips] $k]
            set y [expr {$k % 2 ? $bar_y : $vss_y}]
            vwire metal2 $x [geo f$column strip_y] $y
            via 1 $x $y
        }

        # inverter NMOS, gates up to the channel
        mos n$column nmos {*}$nmos [expr {$c - 1.71}] $y_n 0 20
        foreach k {0 2 4} { strap n$column $k [expr {$bar_y - 0.15}] }
        foreach k {1 3} { lift_centre n$column $k }
        set strips [geo n$column strips]
        rect metal1 [expr {[lindex $strips 0] - 0.13}] [expr {$bar_y - 0.15}] \
            [expr {[lindex $strips 4] + 0.13}] [expr {$bar_y + 0.15}]
        gate n$column $gate_y $c 1

        # inverter PMOS, gates down to the channel
        mos p$column pmos {*}$pmos [expr {$c - 1.62}] $y_p 1 20
        foreach k {0 2 4} { strap p$column $k $vdd_y }
        foreach k {1 3} { lift_centre p$column $k }
        gate p$column $gate_y $c

        # drain stubs across the device centres out to the column's riser
        foreach name [list n$column p$column] {
            set y [geo $name strip_y]
            set strips [geo $name strips]
            set x1 [expr {min([lindex $strips 1], $riser($column)) - 0.15}]
            set x2 [expr {max([lindex $strips 3], $riser($column)) + 0.15}]
            hwire metal3 $y $x1 $x2
        }
        lappend foot_bars($which) [list [expr {[lindex $strips 0] - 0.13}] [expr {[lindex $strips 4] + 0.13}]]
    }

    # risers: the TIA's continues up out of the block
    set nout_y [geo n1 strip_y]
    set pout_y [geo p1 strip_y]
    foreach column {1 2 4} {
        set x $riser($column)
        via 3 $x $nout_y
        via 3 $x $pout_y
        set y2 [expr {$column == 2 ? $top + 0.5 : $pout_y + 0.15}]
        vwire metal4 $x [expr {$nout_y - 0.15}] $y2
    }

    # replica risers joined on metal5 above the block
    set rout_y [expr {$top + 0.9}]
    foreach column {1 4} {
        vwire metal4 $riser($column) $pout_y [expr {$rout_y + 0.15}]
        via 4 $riser($column) $rout_y
    }
    hwire metal5 $rout_y [expr {$riser(1) - 0.15}] [expr {$riser(4) + 0.15}]

    # foot bars: the TIA's two meet across the middle lane, the replica's
    # meet on a metal3 track over the footers
    rect metal1 [expr {[lindex $foot_bars(t) 0 1] - 0.1}] [expr {$bar_y - 0.15}] \
        [expr {[lindex $foot_bars(t) 1 0] + 0.1}] [expr {$bar_y + 0.15}]
    foreach span $foot_bars(r) {
        set x [expr {[lindex $span 0] + 0.2}]
        via 1 $x $bar_y
        vwire metal2 $x $foot_r_y $bar_y
        via 2 $x $foot_r_y
        lappend foot_r_x $x
    }
    hwire metal3 $foot_r_y [expr {[lindex $foot_r_x 0] - 0.15}] [expr {[lindex $foot_r_x 1] + 0.15}]

    # power-down line under the footers
    set first [lindex [geo f1 gates] 0]
    set last [lindex [geo f4 gates] end]
    set pd_y [geo f1 gate_y]
    rect metal2 [expr {$first - 0.1}] [expr {$pd_y - 0.145}] [expr {$last + 0.1}] [expr {$pd_y + 0.145}]

    # gate tracks: RGATE out to the left edge; GATE only to the gap beyond
    # the TIA's columns, where it rises through the PMOS row
    set lo [expr {$tap_l - 0.8}]
    set exit_x [expr {$gap_t + 1.0}]
    hwire metal3 $gate_t [expr {$centre(2) - 0.15}] [expr {$exit_x + 0.15}]
    hwire metal3 $gate_r $lo [expr {$centre(4) + 0.15}]
    via 3 $exit_x $gate_t
    vwire metal4 $exit_x [expr {$gate_t - 0.15}] [expr {$top + 1.3}]

    # power-down clamps of GATE and RGATE to VDD, one in each gap, its source
    # joined on metal1 to the VDD strip of the column beside it, its gate fed
    # from the power-down line by metal2 up the gap
    set pd_y [geo f1 gate_y]
    foreach which {r t} x [list [expr {$gap_r - 0.13}] [expr {$gap_t - 1.3}]] \
            track [list $gate_r $gate_t] source {1 0} drain {0 1} \
            column {2 3} strip {0 4} pd_x [list [expr {$gap_r - 1.05}] [expr {$gap_t + 0.45}]] {
        mos clamp$which pmos 0.5 0.13 1 $x [expr {$y_p + 0.2}]
        sd clamp$which $drain $track
        set x [lindex [geo clamp$which strips] $source]
        set to [lindex [geo p$column strips] $strip]
        set bend [expr {$to > $x ? [geo clamp$which x2] + 0.1 : [geo clamp$which x1] - 0.1}]
        set y1 [geo clamp$which strip_y]
        set y2 [geo p$column strip_y]
        hwire metal1 $y1 [expr {min($x, $bend) - 0.13}] [expr {max($x, $bend) + 0.13}] 0.26
        vwire metal1 $bend $y1 $y2 0.26
        hwire metal1 $y2 [expr {min($to, $bend) - 0.13}] [expr {max($to, $bend) + 0.13}] 0.26
        set gx [lindex [geo clamp$which gates] 0]
        set gy [geo clamp$which gate_y]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.145}] [expr {$gx + 0.1}] [expr {$gy + 0.6}]
        hwire metal2 [expr {$gy + 0.5}] [expr {min($gx, $pd_x) - 0.1}] [expr {max($gx, $pd_x) + 0.1}]
        vwire metal2 $pd_x $pd_y [expr {$gy + 0.6}]
    }

    # power-down line out to the left edge
    via 2 [expr {[lindex [geo f1 gates] 0] + 0.2}] $pd_y x
    hwire metal3 $pd_y $lo [expr {[lindex [geo f1 gates] 0] + 0.35}]

    # VDD taken from the tap bar at the left end only; a metal3 track along
    # the bar would lie beside every drain stub
    stack 1 3 $tap_l $vdd_y
    hwire metal3 $vdd_y [expr {$tap_l - 0.6}] [expr {$tap_l + 0.15}]

    set inv [dict create right $right top $top riser_t $riser(2) riser_r $riser(4) \
        riser_l $riser(1) rout_y $rout_y gate [list $exit_x [expr {$top + 1.3}]] \
        rgate [list $lo $gate_r] pd_b [list $lo $pd_y] vss_y $vss_y vdd_y $vdd_y \
        nout_y $nout_y tap_l $tap_l tap_r $tap_r]
}

# Feedback resistors of the TIA (t) and the replica (r) in one array of
# strips, each replica strip beside its TIA strip, a dummy strip at each end.
# FAST is one strip, SLOW five in series and TURBO one short strip, every
# strip with its IN end at the top. In the middle the SLOW chain's OUT end,
# the FAST and the TURBO strips stand together, so the TIA's series switches
# sit right under their lower heads; the IN ends follow at the right. The
# chain's long jumper runs across the strip bodies. The TURBO strips end
# level with the SLOW tops, and their lower heads drop through the room
# below them. The pitch keeps the strips' EXTBlock 0.31 um apart.
proc resistor_array {} {
    global array
    set pitch 1.2
    set strips {
        dummy VSS VSS
        rS3 jc_r jb_r    tS3 jc_t jb_t
        rS4 jc_r jd_r    tS4 jc_t jd_t
        rS5 OUT_r jd_r   tS5 OUT_t jd_t
        rF XF_r IN_r     tF XF_t IN_t
        rT XT_r IN_r     tT XT_t IN_t
        rS1 ja_r IN_r    tS1 ja_t IN_t
        rS2 ja_r jb_r    tS2 ja_t jb_t
        dummy VSS VSS
    }
    set length {dummy 17.6 S 15.6 F 17.6 T 3.0}

    # strip rows: SLOW and FAST from y 0, TURBO level with the SLOW tops
    set slow_top [expr {15.6 + 0.67}]
    set k 0
    foreach {name bottom top} $strips {
        set x [expr {$k * $pitch}]
        set kind [expr {$name eq "dummy" ? "dummy" : [string index $name 1]}]
        set l [dict get $length $kind]
        set y [expr {$kind eq "T" ? $slow_top - 0.67 - $l : 0.0}]
        rppd r$k 0.5 $l $x $y
        lappend order [list r$k $bottom $top]
        incr k
    }
    set count $k
    set right [expr {($count - 1) * $pitch + 0.5}]
    set strip_top [expr {17.6 + 0.86}]

    # tracks: jumpers next to the heads, IN lower than RIN above, the
    # replica's on metal5 so that they share no layer with the TIA's
    set top_t [expr {$strip_top + 0.6}]
    set top_r [expr {$strip_top + 1.4}]
    set in_t [expr {$strip_top + 2.2}]
    set in_r [expr {$strip_top + 3.0}]
    set bottom_t -0.6
    set bottom_r -1.4
    set body_t 9.0
    set body_r 10.0

    # substrate taps beside the dummies, which tie to them
    set tap_l -0.75
    set tap_r [expr {$right + 0.75}]
    foreach x [list $tap_l $tap_r] {
        tap p [expr {$x - 0.25}] -0.2 [expr {$x + 0.25}] [expr {$strip_top - 0.2}]
    }
    foreach item [list [lindex $order 0] [lindex $order end]] tap_x [list $tap_l $tap_r] {
        set name [lindex $item 0]
        set x [geo $name x]
        foreach y [list [geo $name bottom] [geo $name top]] side {-1 1} {
            hwire metal1 $y [expr {min($tap_x, $x)}] [expr {max($tap_x, $x)}] 0.29
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18 * $side}] [expr {$x + 0.18}] [expr {$y + 0.4 * $side}]
        }
    }

    # heads: jumpers in pairs along their track, signal ends collected
    foreach item $order {
        lassign $item name bottom top
        if {$bottom eq "VSS"} { continue }
        set x [geo $name x]
        foreach end {bottom top} net [list $bottom $top] {
            set side [string index $net end]
            if {[string match j* $net]} {
                set y [expr {$end eq "top" ? [set top_$side] : [set bottom_$side]}]
                if {[string match jb* $net]} { set y [set body_$side] }
                head $name $end $y
                lappend jumpers($net) $x
            } else {
                dict set exits $net [list $x [geo $name $end]]
                lappend heads($net) [list $name $end]
            }
        }
    }
    foreach net [array names jumpers] {
        set side [string index $net end]
        set y [expr {[lsearch {jd_t jd_r} $net] >= 0 ? [set top_$side] : [set bottom_$side]}]
        if {[string match jb* $net]} { set y [set body_$side] }
        lassign [lsort -real $jumpers($net)] a b
        hwire metal3 $y [expr {$a - 0.15}] [expr {$b + 0.15}]
    }

    # IN ends of both TIAs on their tracks, the replica's lifted to metal5
    foreach side {t r} {
        set y [set in_$side]
        set xs {}
        foreach item $heads(IN_$side) {
            lassign $item name end
            head $name $end $y
            lappend xs [geo $name x]
            if {$side eq "r"} {
                stack 2 5 [geo $name x] $y
            }
        }
        set xs [lsort -real $xs]
        set layer [expr {$side eq "t" ? "metal3" : "metal5"}]
        hwire $layer $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
        dict set exits IN_$side [list [lindex $xs end] $y]
    }
    set array [dict create exits $exits right $right top $strip_top tap_l $tap_l tap_r $tap_r \
        pitch $pitch in_t $in_t in_r $in_r]
}

# FAST and TURBO series switches of both TIAs, each 10u/0.3 in four fingers,
# in a row under the OUT end of the resistor array: the replica's TURBO and
# FAST, then the TIA's FAST and TURBO, the two FAST switches (part of the
# FAST feedback resistance) side by side. Each TURBO switch keeps 1.2 um from
# its FAST one, because in FAST their outer strips sit at IN and at OUT. OUT
# leaves each switch downwards to its own half of the row, the resistor end
# (XF or XT) upwards on metal3 past the gate line, which stays on metal2. The
# FAST gates leave down the middle gap, the TURBO gates at the two ends,
# joined under the row.
proc switch_band {} {
    global band
    set y_d 1.0
    set out_y [expr {$y_d - 0.45}]
    set stub_y [expr {$y_d + 3.05 + 0.55}]
    set under_y [expr {$out_y - 0.8}]
    foreach {name end side x} {m20r XT r 0.0 m12r XF r 4.22 m12t XF t 8.04 m20t XT t 12.26} {
        mos $name nmos 2.5 0.3 4 $x $y_d 0 20
        set strips [geo $name strips]
        foreach s {1 3} {
            sd $name $s $out_y
            lappend outs($side) [lindex $strips $s]
        }
        foreach s {0 2 4} {
            set sx [lindex $strips $s]
            set sy [geo $name strip_y]
            via 1 $sx $sy
            rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.36}] [expr {$sx + 0.1}] [expr {$sy + 0.36}]
            via 2 $sx $sy
            vwire metal3 $sx $sy $stub_y
        }
        hwire metal3 $stub_y [expr {[lindex $strips 0] - 0.1}] [expr {[lindex $strips 4] + 0.1}]
        dict set ends $end$side [list [lindex $strips 0] [lindex $strips 4] $stub_y]
        gate $name "" "" 1
    }
    set gate_y [geo m12t gate_y]

    # FAST gate lines joined across the middle gap, down under the row
    set a [lindex [geo m12r gates] end]
    set b [lindex [geo m12t gates] 0]
    rect metal2 $a [expr {$gate_y - 0.145}] $b [expr {$gate_y + 0.145}]
    set ft_x [expr {($a + $b) / 2.0}]
    vwire metal2 $ft_x $under_y $gate_y
    via 2 $ft_x $under_y
    set gap_x $ft_x

    # TURBO gate lines out at both ends, down to a line under the row
    set turb_y [expr {$under_y - 0.6}]
    foreach name {m20r m20t} side {-1 1} {
        set gates [geo $name gates]
        set edge [expr {$side < 0 ? [lindex [geo $name strips] 0] - 0.6 : [lindex [geo $name strips] end] + 0.6}]
        set pad [expr {$side < 0 ? [lindex $gates 0] : [lindex $gates end]}]
        rect metal2 [expr {min($edge, $pad) - 0.1}] [expr {$gate_y - 0.145}] [expr {max($edge, $pad) + 0.1}] [expr {$gate_y + 0.145}]
        vwire metal2 $edge $turb_y $gate_y
        via 2 $edge $turb_y
        lappend turb_x $edge
    }
    hwire metal3 $turb_y [expr {[lindex $turb_x 0] - 0.15}] [expr {[lindex $turb_x 1] + 0.15}]

    # OUT tracks, the replica's on the left half and the TIA's on the right,
    # which reaches into the middle gap for OUT from above
    foreach side {r t} {
        set xs [lsort -real $outs($side)]
        set lo [expr {$side eq "t" ? $gap_x : [lindex $xs 0]}]
        hwire metal3 $out_y [expr {$lo - 0.15}] [expr {[lindex $xs end] + 0.15}]
        dict set ends OUT$side [list $lo [lindex $xs end] $out_y]
    }
    hwire metal3 $under_y [expr {$ft_x - 0.15}] [expr {$ft_x + 0.6}]

    # substrate taps at both ends
    set right [expr {12.26 + 3.02}]
    foreach x [list -1.2 [expr {$right + 1.2}]] {
        tap p [expr {$x - 0.25}] $y_d [expr {$x + 0.25}] [expr {$y_d + 3.0}]
    }
    set band [dict create ends $ends right $right top [expr {$stub_y + 0.1}] \
        ft [list $ft_x $under_y] turb [list [lindex $turb_x 0] $turb_y] \
        gap_t $gap_x gap_r [expr {(3.02 + 4.22) / 2.0}] bottom $turb_y]
}

# Strip k up to a metal4 track at y. A short contact leaves on metal3 from
# its centre, over the gate line; a narrow finger's strip comes back from a
# metal1 stub under the device on metal2 and turns to metal3 at its centre,
# so that it passes the gate pad and runs beside the gate's metal2 on
# another layer.
proc rise {name k y} {
    set x [lindex [geo $name strips] $k]
    set start [geo $name strip_y]
    if {[geo $name cover] < 100} {
        via 1 $x $start
        rect metal2 [expr {$x - 0.1}] [expr {$start - 0.36}] [expr {$x + 0.1}] [expr {$start + 0.36}]
        via 2 $x $start
    } else {
        if {![geo $name vias]} {
            set start [expr {[geo $name y1] - 0.25}]
            vwire metal1 $x [geo $name strip_y] $start 0.26
            via 1 $x $start
        }
        set turn [geo $name strip_y]
        vwire metal2 $x $start [expr {$turn + 0.15}]
        via 2 $x $turn y
        set start $turn
    }
    vwire metal3 $x $start [expr {$y + 0.15}]
    via 3 $x $y
}

# Well tap metal1 at x y up to a metal4 track at y_track
proc rise_tap {x y y_track} {
    via 1 $x $y
    vwire metal2 $x $y [expr {$y + 0.6}]
    via 2 $x [expr {$y + 0.45}] y
    vwire metal3 $x [expr {$y + 0.45}] [expr {$y_track + 0.15}]
    via 3 $x $y_track
}

# Gate pad up to a metal3 track at y on metal2, crossing the IN track. With
# x beside the device, the pads' metal1 line runs out to a via there.
proc pad_up {name y {x ""}} {
    set gy [geo $name gate_y]
    if {$x eq ""} {
        set x [lindex [geo $name gates] 0]
    } else {
        set first [lindex [geo $name gates] 0]
        set last [lindex [geo $name gates] end]
        rect metal1 [expr {min($x - 0.15, $first - 0.2)}] [expr {$gy - 0.105}] \
            [expr {max($x + 0.15, $last + 0.2)}] [expr {$gy + 0.105}]
        via 1 $x $gy x
    }
    vwire metal2 $x [expr {$gy - 0.1}] $y
    via 2 $x $y
}

# A gate switch of the small row: both strips down to channel tracks, the
# gate up to its control track
proc small {name drain source gatenet} {
    upvar span span track track
    upvar drops drops
    foreach k {0 1} net [list $drain $source] {
        sd $name $k $track(ch,$net)
        reach span ch,$net [lindex [geo $name strips] $k]
        lappend drops(ch,$net) [lindex [geo $name strips] $k]
        foreach key [array names track ch,*] {
            if {$track($key) < $track(ch,$net)} { continue }
            lappend drops($key) [lindex [geo $name strips] $k]
        }
    }
    gate $name $track(ct,$gatenet)
    reach span ct,$gatenet [lindex [geo $name gates] 0]
}

# First x from x0 leftwards that keeps a metal2 jog clear of the drops
# already standing at its height
proc clear_x {x0 taken} {
    set x $x0
    while {1} {
        set ok 1
        foreach t $taken {
            if {abs($t - $x) < 0.45} { set ok 0 }
        }
        if {$ok} { return $x }
        set x [expr {$x - 0.1}]
    }
}

# One TIA's feedback devices, drawn once and placed for the TIA and, above
# it, for the replica. Row A holds the triode PMOS of the three sets in a
# well of their own on IN, then the FAST and SLOW diodes: OUT leaves every
# device downwards to the OUT track, IN upwards to a metal4 track, so the two
# nets meet only inside the devices. The gate switches sit in a small row
# above, their outputs on the channel between; the four on IN take it from
# the IN track at the right end, where IN arrives.
proc feedback_set {} {
    global fb
    set y_a 1.2
    set out_y 0.5
    set in_y [expr {$y_a + 3.65}]
    set y_s [expr {$in_y + 0.6 + 11 * 0.42 + 0.3}]
    set top [expr {$y_s + 1.6 + 5 * 0.42 + 0.3}]

    # channel between row A and the small row, control tracks above it
    set y [expr {$in_y + 0.6}]
    foreach net {GS GF GT DS DF VGS VGF VGT VSS VDD IN} {
        set track(ch,$net) $y
        set y [expr {$y + 0.42}]
    }
    set y [expr {$y_s + 1.6}]
    foreach net {SLOW SLOW_B FT FT_B TURB} {
        set track(ct,$net) $y
        set y [expr {$y + 0.42}]
    }

    # small row: switches to VSS and from VGS, VGF and VGT, the VDD ones in a
    # well, then the two NMOS on IN at the right end, next to where IN arrives
    set x 0.0
    foreach {name type w l drain source gatenet} {
        m6  nmos 0.5 0.13 GS  VGS SLOW
        m14 nmos 0.5 0.13 GF  VGF FT
        m22 nmos 0.5 0.13 GT  VGT TURB
        m11 nmos 0.3 0.13 DS  VSS SLOW_B
        m19 nmos 0.3 0.13 DF  VSS FT_B
    } {
        mos $name $type $w $l 1 $x $y_s
        small $name $drain $source $gatenet
        set x [expr {[geo $name x2] + 0.35}]
    }
    set vss_tap [expr {$x + 0.35}]
    tap p [expr {$vss_tap - 0.25}] $y_s [expr {$vss_tap + 0.25}] [expr {$y_s + 1.2}]
    stack 1 3 $vss_tap $track(ch,VSS)
    vwire metal1 $vss_tap $track(ch,VSS) [expr {$y_s + 0.6}] 0.36
    reach span ch,VSS $vss_tap
    set x [expr {$vss_tap + 0.7}]
    set well_left $x
    foreach {name type w l drain source gatenet} {
        m7  pmos 0.5 0.13 GS  VDD SLOW
        m15 pmos 0.5 0.13 GF  VDD FT
        m23 pmos 0.5 0.13 GT  VDD TURB
        m10 pmos 0.5 0.3  DS  IN  SLOW_B
        m18 pmos 1.0 0.3  DF  IN  FT_B
    } {
        mos $name $type $w $l 1 $x $y_s
        small $name $drain $source $gatenet
        set x [geo $name x2]
    }
    set vdd_tap [expr {$x + 0.3}]
    tap n [expr {$vdd_tap - 0.25}] $y_s [expr {$vdd_tap + 0.25}] [expr {$y_s + 1.68}]
    rect nwell [expr {$well_left - 0.05}] [expr {$y_s - 0.05}] [expr {$vdd_tap + 0.56}] [expr {$y_s + 1.99}]
    stack 1 3 $vdd_tap $track(ch,VDD)
    vwire metal1 $vdd_tap $track(ch,VDD) [expr {$y_s + 0.84}] 0.36
    reach span ch,VDD $vdd_tap
    set x [expr {$vdd_tap + 1.2}]
    foreach {name type w l drain source gatenet} {
        m9  nmos 0.5 0.3  DS  IN  SLOW
        m17 nmos 0.5 0.3  DF  IN  FT
    } {
        mos $name $type $w $l 1 $x $y_s
        small $name $drain $source $gatenet
        set x [expr {[geo $name x2] + 0.35}]
    }
    set right [expr {$x + 0.4}]
    tap p [expr {$right - 0.25}] $y_s [expr {$right + 0.25}] [expr {$y_s + 1.2}]

    # triode PMOS in their own well on IN, the tap at the left; each drain
    # strip drops to OUT, each source strip rises to IN beside the gate pad
    set x 0.7
    foreach {name w l out in gatenet} {
        m5  0.45 2.0 0 1 GS
        m13 0.5  0.5 1 0 GF
        m21 1.0  0.5 0 1 GT
    } {
        mos $name pmos $w $l 1 $x $y_a 0 100 [expr {$l > 1 ? 20 : 100}]
        sd $name $out $out_y
        reach span out [lindex [geo $name strips] $out]
        rise $name $in $in_y
        reach span in [lindex [geo $name strips] $in]
        pad_up $name $track(ch,$gatenet)
        reach span ch,$gatenet [lindex [geo $name gates] 0]
        set x [geo $name x2]
    }
    set well_right $x
    tap n 0.0 $y_a 0.5 [expr {$y_a + 1.68}]
    rect nwell -0.31 [expr {$y_a - 0.05}] $well_right [expr {$y_a + 1.99}]
    rise_tap 0.25 [expr {$y_a + 0.84}] $in_y
    reach span in 0.25

    # diodes: FAST (IN on the inner strips) and SLOW
    set x [expr {$well_right + 0.8}]
    foreach {name w l nf ins outs gatenet} {
        m16 2.5 0.5 4 {1 3} {0 2 4} DF
        m8  2.0 0.3 4 {1 3} {0 2 4} DS
    } {
        mos $name nmos $w $l $nf $x $y_a 0 20
        foreach k $outs {
            sd $name $k $out_y
            reach span out [lindex [geo $name strips] $k]
        }
        foreach k $ins {
            rise $name $k $in_y
            reach span in [lindex [geo $name strips] $k]
        }
        gate $name
        set gx [clear_x [expr {[lindex [geo $name strips] 0] - 0.45}] $drops(ch,$gatenet)]
        pad_up $name $track(ch,$gatenet) $gx
        reach span ch,$gatenet $gx
        set x [expr {[geo $name x2] + 0.5}]
    }
    set row_right [expr {$x - 0.5}]
    tap p [expr {$row_right + 0.3}] $y_a [expr {$row_right + 0.8}] [expr {$y_a + 2.55}]

    # channel IN down to the row's IN track beyond the switches' other nets
    set join_x [expr {[lindex $span(ch,IN) 1] + 0.5}]
    reach span ch,IN $join_x
    reach span in $join_x
    via 3 $join_x $track(ch,IN)
    vwire metal4 $join_x [expr {$in_y - 0.1}] [expr {$track(ch,IN) + 0.15}]

    # nets of the core's ports run out to the left edge
    foreach key {ch,VGS ch,VGF ch,VGT ch,VSS ch,VDD ct,SLOW ct,SLOW_B ct,FT ct,FT_B ct,TURB} {
        reach span $key -0.8
    }

    # tracks over their span
    hwire metal3 $out_y [expr {[lindex $span(out) 0] - 0.15}] [expr {[lindex $span(out) 1] + 0.15}]
    hwire metal4 $in_y [expr {[lindex $span(in) 0] - 0.15}] [expr {[lindex $span(in) 1] + 0.15}]
    foreach key [array names span] {
        if {![string match ch* $key] && ![string match ct* $key]} { continue }
        lassign $span($key) low high
        hwire metal3 $track($key) [expr {$low - 0.15}] [expr {$high + 0.15}]
    }
    set fb [dict create right $right top $top out [list [lindex $span(out) 0] $out_y] \
        in [list $join_x $in_y] track [array get track] span [array get span]]
}

# Post-amplifier PA1 (galia_pa). Left: the tail rows, M8 under M4 (28u/0.3
# as 14 fingers of 2u, the diode's unit) with the diode M3/M7 at their left
# end, and over them the input pair M1/M2 (24u/0.3), flipped, D A B B A D in
# units of w 6 nf 2 (A = M1, B = M2). The 18 fF cross caps C2 and C1 lie over
# the tail on Metal5 and TopMetal1. The two gate tracks under the pair keep
# 1.2 um apart, since one carries OUT and the other REF. Right: R3/R4 (1u x
# 37.2u) as five series strips of 7.44u each, R4 R3 R3 R4 R4 R3 R3 R4 R4 R3
# from the right between dummies; above them R1/R2 (1u x 11.2u) turned on
# their side between dummies, facing the pair, and the load switches M5/M6
# (10u/0.13); above those the TURBO loads R5/R6 (1u x 18.5u), turned the same
# way between dummies, and their switches M9/M10 (5u/0.13) at the right. Each
# pa() entry is {layer x y}: Metal3 tracks end at the block's left or right
# edge, OUTN and OUTP are Metal4 spines ending at the top of the pair, with
# nothing drawn beyond them.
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
    set inp_track 6.1
    set tail_high 8.0
    set outn_track 12.08
    set outp_track 13.56
    set vdd_track 14.8
    set pair_top 15.3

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
        set cover [expr {$k == 0 || $k == 5 ? 100 : 20}]
        mos [lindex $names $k] nmos 6.0 0.3 2 [expr {1.0 + 2.02 * $k}] 6.75 1 $cover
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
    vwire metal2 [lindex $x 11] $bottom 10.75
    via 1 [lindex $x 11] 10.6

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
    res pa_r12 1 11.2 4 14.3 10.1 1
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
    mos pa_m5 pmos 5.0 0.13 2 27.0 10.0 1
    mos pa_m6 pmos 5.0 0.13 2 28.6 10.0 1
    rect nwell 27.0 10.0 31.61 15.68
    tap n 30.8 10.4 31.3 15.2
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

    # FT_B gate line
    set gates [concat [geo pa_m5 gates] [geo pa_m6 gates]]
    set gate_y [geo pa_m5 gate_y]
    rect metal1 [expr {[lindex $gates 0] - 0.2}] [expr {$gate_y - 0.105}] [expr {[lindex $gates end] + 0.2}] [expr {$gate_y + 0.105}]
    rect metal2 [expr {[lindex $gates 0] - 0.1}] [expr {$gate_y - 0.145}] [expr {[lindex $gates end] + 0.1}] [expr {$gate_y + 0.145}]
    set fast_x [expr {([lindex [geo pa_m5 strips] 2] + [lindex [geo pa_m6 strips] 0]) / 2.0}]
    via 2 $fast_x $gate_y x
    hwire metal3 $gate_y [expr {$fast_x - 0.1}] 37.4

    # TURBO loads R5/R6, turned above R1/R2 between dummies, OUT ends at the
    # left down to the output tracks, switch ends at the right to M9/M10
    res pa_r56 1 18.5 4 12.4 16.25 1
    lassign [geo pa_r56 strips] dummy_top r6_y r5_y dummy_bottom
    lassign [geo pa_r56 ends] left right
    tap p 11.5 16.25 12.0 21.69
    foreach y [list $dummy_top $dummy_bottom] {
        hwire metal2 $y 11.75 $right
        via 1 11.75 $y
    }
    stack 2 4 $left $r6_y
    vwire metal4 $left $outp_track $r6_y
    via 3 $left $outp_track
    hwire metal2 $r5_y [expr {$left - 1.3}] $left
    stack 2 4 [expr {$left - 1.2}] $r5_y
    vwire metal4 [expr {$left - 1.2}] $outn_track $r5_y
    via 3 [expr {$left - 1.2}] $outn_track

    # TURBO load switches, in a well of their own tied to VDD
    mos pa_m9 pmos 5.0 0.13 1 32.6 16.1
    mos pa_m10 pmos 5.0 0.13 1 34.3 16.1
    rect nwell 32.45 15.95 37.0 21.98
    tap n 36.2 16.5 36.7 21.3
    foreach name {pa_m9 pa_m10} y [list $r5_y $r6_y] {
        set drain [lindex [geo $name strips] 0]
        via 2 $drain $y
        hwire metal3 $y [expr {$right - 0.15}] [expr {$drain + 0.15}]
        via 2 $right $y
        sd $name 1 $vdd_track
    }
    stack 1 3 36.45 $vdd_track
    vwire metal1 36.45 $vdd_track 16.6 0.36
    hwire metal3 $vdd_track [expr {$right_edge - 0.2}] 37.4
    set gate_y [geo pa_m9 gate_y]
    set a [lindex [geo pa_m9 gates] 0]
    set b [lindex [geo pa_m10 gates] 0]
    rect metal1 [expr {$a - 0.2}] [expr {$gate_y - 0.105}] [expr {$b + 0.2}] [expr {$gate_y + 0.105}]
    rect metal2 [expr {$a - 0.1}] [expr {$gate_y - 0.145}] [expr {$b + 0.1}] [expr {$gate_y + 0.145}]
    via 2 $b $gate_y x
    hwire metal3 $gate_y [expr {$b - 0.1}] 37.4
    set pa(turb_b) [list metal3 37.4 $gate_y]

    # ports
    set pa(tail) [list $mid_x [expr {($tail_low + $tail_high) / 2.0}]]
    set pa(inp) [list metal3 0 $inp_track]
    set pa(inn) [list metal3 0 $inn_track]
    set pa(outp) [list metal4 $outp_x $pair_top]
    set pa(outn) [list metal4 $outn_x $pair_top]
    set pa(ibn) [list metal3 0 [geo pa_m8 gate_y]]
    set pa(ft_b) [list metal3 37.4 [geo pa_m5 gate_y]]
    set pa(vdd) [list metal3 37.4 $vdd_track]
    set pa(vss) [list metal3 0 $vss_track]
}


# Replica filter: rppd R1 (0.5u x 65.9u) as four series strips of 16.475u
# between two dummy strips, under the VSS plate of C1 (14u square, top plate
# Y). Ports: A on Metal3 at the left edge, Y and VSS on the cap's Metal4
# landings. Each rcf() entry is {layer x y}. The replica input cap C2 is
# placed apart, beside the replica's feedback devices.
proc rcf_block {} {
    global rcf
    set tap_x 0.45

    # filter cap
    lassign [mim rcf_c1 14 14 0 0] y_x y_y vss_x vss_y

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
    set rcf(vss) [list metal4 $vss_x $vss_y]
}

# Place a block's cell with its origin at x y; returns the placed box
proc place {cell x y {index 0}} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    select cell ${cell}_$index
    set placed [box values]
    select clear
    return $placed
}

# Place a block turned half round, about its own box, so that a point u v
# of the block lands at x1 + x2 - u, y1 + y2 - v; returns that box
proc place_turned {cell x y} {
    set placed [place $cell $x $y]
    select cell ${cell}_0
    upsidedown
    sideways
    select clear
    return $placed
}

# A point of a block placed at x y, turned or not
proc at {placed x y point {turned 0}} {
    lassign $point u v
    if {!$turned} {
        return [list [expr {$x + $u}] [expr {$y + $v}]]
    }
    lassign $placed x1 y1 x2 y2
    return [list [expr {$x1 + $x2 - $x - $u}] [expr {$y1 + $y2 - $y - $v}]]
}

# Metal from one layer up to another at x y, with landings of the minimum
# area on the layers between
proc lift {n m x y} {
    for {set k $n} {$k < $m} {incr k} {
        via $k $x $y
        if {$k > $n} {
            rect metal$k [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# Bounding box of a block's cell
proc extent {cell} {
    load $cell
    select top cell
    set extent [box values]
    select clear
    load galia_core
    return $extent
}

# Core, from the bottom: PA1 with the filter beside it, the inverter rows,
# the series switches, the resistor array and the feedback devices of the
# TIA and then of the replica. OUT runs straight up the TIA's riser, through
# the switch row and over the SLOW chain's last strip; the replica input cap
# sits beside the replica's devices, away from IN.
proc core {} {
    global inv array band fb pa rcf

    # blocks, each drawn once in a cell of its own
    load galia_core_inverter
    inverter_block
    load galia_core_resistors
    resistor_array
    load galia_core_switches
    switch_band
    load galia_core_feedback
    feedback_set
    load galia_core_pa1
    pa1_block
    load galia_core_filter
    rcf_block
    load galia_core

    # Inverter rows at the origin; the switches above them, the TIA's OUT
    # track over the TIA's riser and the replica's over its left riser
    set riser_t [dict get $inv riser_t]
    set riser_l [dict get $inv riser_l]
    set inv_top [dict get $inv top]
    place galia_core_inverter 0 0
    set band_ends [dict get $band ends]
    set bx [expr {$riser_t - [lindex [dict get $band_ends OUTt] 1] + 0.3}]
    set array_x [expr {$bx + 0.3}]
    set by [expr {$inv_top + 1.85}]
    place galia_core_switches $bx $by
    foreach key [dict keys $band_ends] {
        lassign [dict get $band_ends $key] u v w
        if {$w ne ""} {
            set sw($key) [list [expr {$bx + $u}] [expr {$bx + $v}] [expr {$by + $w}]]
        } else {
            set sw($key) [list [expr {$bx + $u}] [expr {$by + $v}]]
        }
    }

    # The array's OUT end stands 0.3 um right of the middle gap of the switch
    # row, which puts the TIA's FAST and TURBO heads over their own switches.
    set exits [dict get $array exits]
    set gap_x [expr {$array_x + [dict get $band gap_t]}]
    set ax [expr {$gap_x - [lindex [dict get $exits OUT_t] 0]}]
    set ay [expr {$by + [dict get $band top] + 4.0}]
    place galia_core_resistors $ax $ay
    foreach net [dict keys $exits] {
        set pt($net) [at {} $ax $ay [dict get $exits $net]]
    }

    # The TIA's feedback devices take IN where the array's IN track ends;
    # the replica's sit above them, moved one strip over so that RIN rises
    # past the TIA's devices into their IN track.
    lassign [dict get $fb in] fb_in_x fb_in_y
    set cx [expr {[lindex $pt(IN_t) 0] - $fb_in_x}]
    set cy [expr {$ay + [dict get $array in_r] + 0.45}]
    set rx [expr {$cx + [dict get $array pitch]}]
    set ry [expr {$cy + [dict get $fb top] + 0.6}]
    place galia_core_feedback $cx $cy 0
    place galia_core_feedback $rx $ry 1
    set fb_out [lindex [dict get $fb out] 1]

    # OUT of the TIA: the riser up into the switches' OUT track, the SLOW
    # chain's end down into the middle gap and up over its own strip, which
    # keeps that wire's capacitance on the strip body, to the devices' OUT
    lassign $sw(OUTt) lo hi out_y
    vwire metal4 $riser_t [dict get $inv nout_y] [expr {$out_y + 0.15}]
    via 3 $riser_t $out_y
    lassign $pt(OUT_t) x y
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    lift 2 4 $x $y
    vwire metal4 $x [expr {$out_y - 0.15}] [expr {$cy + $fb_out + 0.15}]
    via 3 $x $out_y
    via 3 $x [expr {$cy + $fb_out}]

    # OUT of the replica: its left riser up through the gap beside its TURBO
    # switch, into its switch track and on to the chain's end, which also
    # rises over its own strip, round the TIA's devices on the left to the
    # replica's
    lassign $sw(OUTr) lo hi rout_y
    lassign $pt(OUT_r) x y
    set jog_y [expr {$ay - 0.75}]
    vwire metal4 $riser_l [dict get $inv nout_y] [expr {$jog_y + 0.15}]
    via 3 $riser_l $rout_y
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    lift 2 5 $x $y
    vwire metal5 $x $jog_y $y
    hwire metal5 $jog_y [expr {$riser_l - 0.15}] [expr {$x + 0.15}]
    via 4 $riser_l $jog_y
    set up_y [expr {$cy - 0.25}]
    set side_x [expr {$cx - 1.7}]
    vwire metal5 $x $y [expr {$up_y + 0.15}]
    hwire metal5 $up_y [expr {$side_x - 0.15}] [expr {$x + 0.15}]
    set r_out [expr {$ry + $fb_out}]
    vwire metal5 $side_x $up_y [expr {$r_out + 0.15}]
    set r_out_x [expr {$rx + [lindex [dict get $fb out] 0]}]
    hwire metal5 $r_out [expr {$side_x - 0.15}] [expr {$r_out_x + 0.15}]
    lift 3 5 $r_out_x $r_out

    # FAST and TURBO switch ends: from the array's lower heads across to the
    # switches, horizontals on metal5. The drops stay on metal2, away from
    # OUT's metal4 over the SLOW strip beside them. In FAST the TIA's XT sits
    # at IN and its XF at OUT, so those two never take neighbouring levels.
    set k 0
    foreach net {XT_t XF_r XT_r XF_t} end {XTt XFr XTr XFt} {
        lassign $pt($net) hx hy
        lassign $sw($end) lo hi sy
        if {$hx > $lo + 0.2 && $hx < $hi - 0.2} {
            # head straight over its switch's stub
            vwire metal2 $hx $sy [expr {$hy + 0.1}]
            via 2 $hx $sy
            incr k
            continue
        }
        set sx [expr {$hx < $lo ? $lo + 0.7 : $hi - 0.7}]
        set level [expr {$ay - 3.4 + 0.7 * $k}]
        vwire metal2 $hx $level [expr {$hy + 0.1}]
        lift 2 5 $hx $level
        hwire metal5 $level [expr {min($hx, $sx) - 0.15}] [expr {max($hx, $sx) + 0.15}]
        via 4 $sx $level
        via 3 $sx $sy
        vwire metal4 $sx [expr {$sy - 0.15}] [expr {$level + 0.15}]
        incr k
    }

    # IN: the array's IN track up into the TIA's devices and out to the
    # right edge for the port
    lassign $pt(IN_t) x y
    via 3 $x $y
    vwire metal4 $x [expr {$y - 0.15}] [expr {$cy + $fb_in_y + 0.15}]
    set edge_x [expr {$ax + [dict get $array tap_r] + 1.5}]
    hwire metal3 $y $x $edge_x

    # RIN past the TIA's devices into the replica's IN track
    lassign $pt(IN_r) x y
    set rin_x [expr {$rx + $fb_in_x}]
    hwire metal5 $y [expr {$x - 0.15}] [expr {$rin_x + 0.15}]
    vwire metal5 $rin_x [expr {$y - 0.15}] [expr {$ry + $fb_in_y + 0.15}]
    via 4 $rin_x [expr {$ry + $fb_in_y}]

    # GATE: up out of the inverter rows beside the switch row, over the
    # TIA's first SLOW strip, whose body sits near IN, then over the end
    # dummy strip to the port beside IN
    lassign [dict get $inv gate] x y
    set pitch [dict get $array pitch]
    set strip_x [expr {$ax + 12 * $pitch + 0.25}]
    set dummy_x [expr {$ax + 15 * $pitch + 0.25}]
    set cross_y [expr {$ay + 0.8}]
    set turn_y [expr {$ay + 16.9}]
    set gate_y [expr {[lindex $pt(IN_t) 1] - 0.8}]
    vwire metal4 $x $y [expr {$cross_y + 0.15}]
    via 4 $x $cross_y
    hwire metal5 $cross_y [expr {min($x, $strip_x) - 0.15}] [expr {max($x, $strip_x) + 0.15}]
    vwire metal5 $strip_x $cross_y [expr {$turn_y + 0.15}]
    hwire metal5 $turn_y [expr {$strip_x - 0.15}] [expr {$dummy_x + 0.15}]
    vwire metal5 $dummy_x $turn_y [expr {$gate_y + 0.15}]
    hwire metal5 $gate_y [expr {$dummy_x - 0.15}] $edge_x

    # PA1, turned half round under the inverter rows: its inputs then face
    # the TIA's riser, its outputs the bottom edge and its FT_B, TURB_B and
    # VDD the left; the filter beside it on the right
    lassign [extent galia_core_pa1] p1 q1 p2 q2
    set px [expr {$riser_t + 0.16 - $p2}]
    set py [expr {-0.5 - $q2}]
    set pa_placed [place_turned galia_core_pa1 $px $py]
    foreach key [array names pa] {
        set point [expr {[llength $pa($key)] == 3 ? [lrange $pa($key) 1 2] : $pa($key)}]
        set pa_at($key) [at $pa_placed $px $py $point 1]
    }
    lassign [extent galia_core_filter] f1 g1 f2 g2
    set fx [expr {[lindex $pa_placed 2] + 1.5 - $f1}]
    set fy [expr {-0.8 - $g2}]
    place galia_core_filter $fx $fy
    foreach key [array names rcf] {
        set rcf_at($key) [at {} $fx $fy [lrange $rcf($key) 1 2]]
    }

    # OUT down the TIA's riser, past the footers, into PA1's OUT input
    lassign $pa_at(inn) x y
    vwire metal4 $riser_t [expr {$y - 0.15}] [dict get $inv nout_y]
    via 3 $riser_t $y
    hwire metal3 $y [expr {$riser_t - 0.15}] $x

    # replica output down its right riser, round the filter's top to A;
    # REF from the filter cap across to PA1's REF input
    set riser_r [dict get $inv riser_r]
    lassign $rcf_at(a) ax_a ay_a
    set over_y -0.3
    set a_x [expr {$ax_a - 0.4}]
    vwire metal4 $riser_r [expr {$over_y - 0.15}] [dict get $inv nout_y]
    via 4 $riser_r $over_y
    hwire metal5 $over_y [expr {$a_x - 0.15}] [expr {$riser_r + 0.15}]
    via 4 $a_x $over_y
    vwire metal4 $a_x [expr {$ay_a - 0.15}] [expr {$over_y + 0.15}]
    via 3 $a_x $ay_a
    hwire metal3 $ay_a $a_x $ax_a
    lassign $rcf_at(y) x y
    lassign $pa_at(inp) ix iy
    vwire metal4 $x [expr {$iy - 0.15}] $y
    via 3 $x $iy
    hwire metal3 $iy $ix [expr {$x + 0.15}]

    # replica input cap beside the replica's feedback devices, away from IN:
    # RIN from the left end of the replica's IN track, its plate to a tap
    set track [dict get $fb track]
    set column_x [expr {$cx - 2.4}]
    foreach net {VDD VSS FT TURB FT_B SLOW SLOW_B VGF VGS VGT} {
        set col($net) $column_x
        set column_x [expr {$column_x - 0.5}]
    }
    set port_x [expr {$column_x - 0.4}]
    set rin_y [expr {$ry + $fb_in_y}]
    set rin_left [expr {$rx + [lindex [dict get [dict get $fb span] in] 0]}]
    set cap_x [expr {$port_x - 0.9 - 13.17}]
    set cap_y [expr {$rin_y - 11.97 - 1.83}]
    lassign [mim rcf_c2 11.97 11.97 $cap_x $cap_y] top_x top_y bottom_x bottom_y
    via 4 $rin_left $rin_y
    hwire metal5 $rin_y [expr {$top_x - 0.15}] [expr {$rin_left + 0.15}]
    via 4 $top_x $top_y
    set cap_tap [expr {$cap_x - 1.0}]
    tap p [expr {$cap_tap - 0.25}] $cap_y [expr {$cap_tap + 0.25}] [expr {$bottom_y + 0.4}]
    stack 1 4 $cap_tap $bottom_y
    hwire metal4 $bottom_y $cap_tap $bottom_x

    # control and supply lines: a metal4 column each on the left, picking up
    # both sets of feedback devices, the switches, the inverter rows and PA1;
    # each port is labelled where its column ends at the top
    set low_y 0.2
    set top_y [expr {$ry + [dict get $fb top] + 0.8}]
    foreach net {VDD VSS VGF VGS VGT} { set take($net) ch,$net }
    foreach net {FT TURB FT_B SLOW SLOW_B} { set take($net) ct,$net }
    foreach net [array names col] {
        set x $col($net)
        set ys {}
        foreach ox [list $cx $rx] oy [list $cy $ry] {
            set y [expr {$oy + [dict get $track $take($net)]}]
            hwire metal3 $y [expr {$x - 0.15}] [expr {$ox - 0.8}]
            via 3 $x $y
            lappend ys $y
        }
        set span($net) [list [lindex $ys 0] $top_y]
    }
    lassign [dict get $band ft] x y
    set y [expr {$by + $y}]
    hwire metal3 $y [expr {$col(FT) - 0.15}] [expr {$bx + $x}]
    via 3 $col(FT) $y
    lset span(FT) 0 $y
    lassign [dict get $band turb] x y
    set y [expr {$by + $y}]
    hwire metal3 $y [expr {$col(TURB) - 0.15}] [expr {$bx + $x}]
    via 3 $col(TURB) $y
    lset span(TURB) 0 $y
    set y [dict get $inv vdd_y]
    hwire metal3 $y [expr {$col(VDD) - 0.15}] [dict get $inv tap_l]
    via 3 $col(VDD) $y

    # VSS of the inverter rows and of PA1 joined in metal: PA1's tap column
    # under the rows' left one, and the rows' tap bar out to the VSS column
    lassign [at $pa_placed $px $py {13.45 0.75} 1] x y
    set tap_l [dict get $inv tap_l]
    rect metal1 [expr {$tap_l - 0.13}] $y [expr {$tap_l + 0.13}] 1.0
    set y [dict get $inv vss_y]
    stack 1 3 $tap_l $y
    hwire metal3 $y [expr {$col(VSS) - 0.15}] $tap_l
    via 3 $col(VSS) $y
    lset span(VSS) 0 $y
    set pa_left [expr {[lindex $pa_placed 0] - 0.6}]
    foreach net {FT_B VDD TURB_B} k {ft_b vdd turb_b} n {0 1 2} {
        lassign $pa_at($k) x y
        set x [expr {$pa_left - 0.5 * $n}]
        hwire metal3 $y $x [lindex $pa_at($k) 0]
        via 3 $x $y
        set up [expr {$low_y - 0.5 * $n}]
        vwire metal4 $x [expr {$y - 0.15}] [expr {$up + 0.15}]
        via 4 $x $up
        if {$net eq "TURB_B"} {
            hwire metal5 $up [expr {$x - 0.6}] [expr {$x + 0.15}]
            set turb_b [list $x $up]
            continue
        }
        hwire metal5 $up $x $col($net)
        via 4 $col($net) $up
        lset span($net) 0 $up
    }
    foreach net [array names span] {
        lassign $span($net) y1 y2
        vwire metal4 $col($net) [expr {$y1 - 0.15}] $y2
    }

    # RIN down to its port beside RGATE's, left of the inverter rows
    lassign [dict get $inv rgate] x rg_y
    vwire metal5 $port_x [expr {$rg_y + 0.8}] [expr {$rin_y + 0.15}]
    hwire metal3 $rg_y [expr {$port_x - 0.2}] $x
    lassign [dict get $inv pd_b] x pd_y
    hwire metal3 $pd_y [expr {$port_x - 0.2}] $x

    # PA1's bias input down beside its right edge to the bottom
    lassign $pa_at(ibn) x y
    set bottom [expr {[lindex $pa_placed 1] - 0.3}]
    set ib_x [expr {[lindex $pa_placed 2] + 0.5}]
    hwire metal3 $y [expr {$x - 0.15}] [expr {$ib_x + 0.15}]
    lift 3 5 $ib_x $y
    vwire metal5 $ib_x $bottom [expr {$y + 0.15}]

    # ports on the edges, probed inner nets where they are drawn
    lassign $pt(IN_t) x y
    pin IN metal3 [expr {$edge_x - 0.3}] [expr {$y - 0.1}] $edge_x [expr {$y + 0.1}]
    pin GATE metal5 [expr {$edge_x - 0.3}] [expr {$gate_y - 0.1}] $edge_x [expr {$gate_y + 0.1}]
    pin RIN metal5 [expr {$port_x - 0.1}] [expr {$rg_y + 0.8}] [expr {$port_x + 0.1}] [expr {$rg_y + 1.1}]
    pin RGATE metal3 [expr {$port_x - 0.2}] [expr {$rg_y - 0.1}] [expr {$port_x + 0.1}] [expr {$rg_y + 0.1}]
    pin PD_B metal3 [expr {$port_x - 0.2}] [expr {$pd_y - 0.1}] [expr {$port_x + 0.1}] [expr {$pd_y + 0.1}]
    pin IBPA1 metal5 [expr {$ib_x - 0.1}] $bottom [expr {$ib_x + 0.1}] [expr {$bottom + 0.3}]
    foreach net {OUTP OUTN} key {outp outn} {
        lassign $pa_at($key) x y
        pin $net metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.3}]
    }
    foreach net [array names col] {
        set x $col($net)
        pin $net metal4 [expr {$x - 0.1}] [expr {$top_y - 0.3}] [expr {$x + 0.1}] $top_y
    }
    lassign $turb_b x y
    pin TURB_B metal5 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lassign $sw(OUTt) lo hi out_y
    tag out metal4 [expr {$riser_t - 0.1}] [expr {$inv_top + 0.4}] [expr {$riser_t + 0.1}] [expr {$inv_top + 0.7}]
    lassign $pt(OUT_r) x y
    tag rout metal5 [expr {$x - 0.1}] [expr {$y + 2.0}] [expr {$x + 0.1}] [expr {$y + 2.3}]
    lassign $rcf_at(y) x y
    tag ref metal4 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y - 0.3}]
    lassign $pa_at(tail) x y
    tag pa1_tail metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
