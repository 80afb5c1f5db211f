# mosc_osc.tcl -- Magic layout script of the oscillator top, drawn from its
# params and the plan cells/mosc_osc/osc_plan.tcl (which the netlist writer
# shares): the signed-off cells placed as instances (the conveyors, the
# amplitude control, the resistor pairs), the MiM arrays, the routing channel,
# the buses, the supply feeds and the pins. The cells are built by their own
# layout scripts in this Magic process (make_cell), never copied.
#
# Floorplan (lower-left 0,0; osc_plan.tcl draws it, its report gives the reasons):
#   - the channel: vertical met3 tracks (osc_plan tracks, west to east) west
#     of the cells; every west pin of a cell reaches its net's track by a met2
#     stub (via2 on the track); a net that is a pin of the top and has no
#     track (ibias1..4, io2) runs on in met2 to the west edge;
#   - east of the channel, bottom to top (osc_plan stack): the AGC, stage 1,
#     the resistor band, stage 2, the integrator, each cell's west edge on
#     one line; in the gap under a cell its avss feed, over it its avdd feed
#     (met2 from the cell's supply pin to the channel's rail tracks);
#   - the resistor band, bottom to top: the avss rail, the five node tracks,
#     the vc bus, the row of pairs (dummy pairs at both ends, one
#     orientation), the vcb bus, the agnd rail, the avdd rail (met2). Between
#     two pairs four met3 risers: the west pair's node and avss down to their
#     track and rail, the east pair's avdd and agnd up to their rails (the
#     first pair's agnd and avdd run straight west to the channel);
#   - the MiM block east of the stack: columns west to east (osc_plan mims),
#     the units of a column spaced by the MiM spacing (capm.2a), the columns
#     by the wide-met4 spacing; one met3 bottom-plate sheet (avss, fed by a
#     met4 feed to a via3 on its west extension); met4 column straps on the
#     top-plate contact strips: C2's down to the n2 bus under the block, C4's
#     up to the vo2 bus over it, C5's to the vo1 feed; the buses and feeds run
#     west in met4 (over the cells, which use no met4) to their channel tracks;
#   - pins: ibias1..4, io2, vc, vcb on the west edge (met2), agnd, avdd, avss
#     on the bottom edge and vo1, vo2 on the top edge (met3, the tracks' ends).
#
# Ties: the placed cells' declarations, carried (carry_ties) with their nets
# mapped to the top's: a pin to the net it reaches, an internal net of a cell
# (a conveyor's ta) to a label <net>_<instance> the top puts on the cell's own
# label of that net (a label of the top only: it joins nothing in Magic's
# extraction; the tie check reads it as the name of the conductor under it).

namespace eval ::ipqosc::mag {
    variable mosc_osc_here [file dirname [file normalize [info script]]]
}
source [file join $::ipqosc::mag::mosc_osc_here osc_plan.tcl]

# ::ipqosc::mag::xlate --  a rectangle moved by (dx, dy).
proc ::ipqosc::mag::xlate {r dx dy} {
    lassign $r a b c d
    return [list [+ $a $dx] [+ $b $dy] [+ $c $dx] [+ $d $dy]]
}

# ::ipqosc::mag::hline --  a horizontal line of a layer, width w, centre y, from x1 to x2.
proc ::ipqosc::mag::hline {layer x1 x2 y w} {
    return [rect $layer [min $x1 $x2] [- $y [/ $w 2.0]] [max $x1 $x2] [+ $y [/ $w 2.0]]]
}

# ::ipqosc::mag::vline --  a vertical line of a layer, width w, centre x, from y1 to y2.
proc ::ipqosc::mag::vline {layer x y1 y2 w} {
    return [rect $layer [- $x [/ $w 2.0]] [min $y1 $y2] [+ $x [/ $w 2.0]] [max $y1 $y2]]
}

# ::ipqosc::mag::draw_mosc_osc --
#   Draw the oscillator top into the current edit cell.
# Arguments:
#   params  dict from mosc_osc.params
# Results:
#   dict: outline {0 0 w h}, pins {name {x1 y1 x2 y2} ...}, ties {{net x y} ...}
proc ::ipqosc::mag::draw_mosc_osc {params} {
    set p [dict merge [rules] $params]
    set sw    [dict get $p strap_w]
    set cs    [dict get $p cell_space]
    set pitch [dict get $p chan_pitch]
    set cw    [dict get $p chan_w]
    set rw    [dict get $p rail_w]
    set fw    [dict get $p feed_w]
    set pinl  [dict get $p pin_len]
    set m4ws  [dict get $p m4_wide_space]
    set capsp [dict get $p capm_space]
    # a via2/via3 pad: the met3/met4 minimum area as a square (as proc via draws it)
    set pad [expr {2 * [snapv [expr {[snapv [sqrt [dict get $p m3_min_area]] up] / 2.0}] up]}]

    # ---- the cells, built by their own scripts ----------------------------------------
    set conns [::ipqosc::oscplan::conns $p]
    set res [dict get $p res]
    foreach c [lsort -unique [concat [lmap {i d} $conns {dict get $d cell}] [list $res]]] {
        make_cell $c
    }

    # ---- the channel's tracks (x), west to east ---------------------------------------
    set tracks [::ipqosc::oscplan::tracks $p]
    set rails {avss avdd agnd}
    set x [expr {$pinl + $cs}]
    foreach t $tracks {
        set w [expr {$t in $rails ? $rw : $cw}]
        set env [max $w $pad]
        set tx($t) [snapv [expr {$x + $env / 2.0}]]
        set tw($t) $w
        set ty($t) {}
        set x [expr {$tx($t) + $env / 2.0 + $pitch - $pad}]
    }
    set xc [snapv [expr {$x + $cs}] up]    ;# the cells' west edges

    # ---- the resistor band (relative to its bottom) -------------------------------------
    set rinfo [cellinfo $res]
    set rpins [dict get $rinfo pins]
    lassign [cellsize $res] ux1 uy1 ux2 uy2
    set rwid [- $ux2 $ux1]
    set rhgt [- $uy2 $uy1]
    lassign [layer_bbox $res dnwell] dx1 dy1 dx2 dy2
    # gap between two pairs: four risers, and the deep n-wells' spacing
    set gneed [expr {2 * $cs + $pad + 3 * $pitch}]
    set gdnw  [expr {[dict get $p dnwell_space] - ($dx1 - $ux1) - ($ux2 - $dx2)}]
    set rgap  [snapv [max $gneed $gdnw] up]
    set row [::ipqosc::oscplan::row $p]
    # node tracks bottom to top: the row's nodes in reverse row order (x1 nearest the row)
    set nodes [lmap r [lreverse $row] {expr {[string match XRD* [lindex $r 0]] ? [continue] : [lindex $r 1]}}]
    set band [dict create]
    dict set band avss [expr {$sw / 2.0}]
    set k 1
    foreach n $nodes { dict set band n_$n [expr {$sw / 2.0 + $k * $pitch}]; incr k }
    dict set band vc [expr {$sw / 2.0 + $k * $pitch}]
    set yrow [snapv [expr {[dict get $band vc] + $sw / 2.0 + $cs}] up]
    dict set band vcb  [expr {$yrow + $rhgt + $cs + $sw / 2.0}]
    dict set band agnd [expr {[dict get $band vcb] + $pitch}]
    dict set band avdd [expr {[dict get $band agnd] + $pitch}]

    # ---- the stack: each item's lowest and highest y (relative), its feeds --------------
    # a cell: its avss feed cs under its avss pin, its avdd feed cs over its avdd pin
    set stack [::ipqosc::oscplan::stack $p]
    foreach it $stack {
        if {$it eq "ROW"} {
            set lo($it) 0
            set hi($it) [expr {[dict get $band avdd] + $sw / 2.0}]
            continue
        }
        set cell [dict get $conns $it cell]
        set info [cellinfo $cell]
        lassign [cellsize $cell] cx1 cy1 cx2 cy2
        set hgt($it) [- $cy2 $cy1]
        set wid($it) [- $cx2 $cx1]
        set ps [dict get $info pins]
        set fss($it) [expr {[lindex [dict get $ps avss] 1] - $cs - $sw / 2.0}]
        set fdd($it) [expr {[lindex [dict get $ps avdd] 3] + $cs + $sw / 2.0}]
        set lo($it) [min 0 [expr {$fss($it) - $sw / 2.0}]]
        set hi($it) [max $hgt($it) [expr {$fdd($it) + $sw / 2.0}]]
    }
    # bottom to top: each item's lowest line the met2 spacing (pitch - pad, margin) over
    # the item below's highest
    set prev ""
    foreach it $stack {
        if {$prev eq ""} {
            set ys($it) [snapv [expr {-$lo($it)}] up]
        } else {
            set ys($it) [snapv [expr {$ys($prev) + $hi($prev) + $pitch - $sw - $lo($it)}] up]
        }
        set prev $it
    }
    set ytop [expr {$ys($prev) + $hi($prev)}]

    # ---- place the cells ---------------------------------------------------------------
    set placed [dict create]
    foreach it $stack {
        if {$it eq "ROW"} continue
        set cell [dict get $conns $it cell]
        set bb [place $cell $it $xc $ys($it)]
        dict set placed $it $bb
        lassign [cellsize $cell] cx1 cy1
        set off($it) [list [- [lindex $bb 0] $cx1] [- [lindex $bb 1] $cy1]]
    }

    # ---- stubs from the cells' west pins ----------------------------------------------
    set pins [dict create]
    set westpins {}
    set labels [dict create]
    dict for {it d} $conns {
        set ps [dict get [cellinfo [dict get $d cell]] pins]
        foreach {pin net} [dict get $d nets] {
            set rr [xlate [dict get $ps $pin] {*}$off($it)]
            lassign $rr a b c e
            set yc [expr {($b + $e) / 2.0}]
            if {[info exists tx($net)]} {
                hline m2 $tx($net) $c $yc $sw
                via 2 $tx($net) $yc
                lappend ty($net) $yc
            } elseif {$net in [dict get $p pins]} {
                hline m2 0 $c $yc $sw
                lappend westpins $net [list 0 $b $pinl $e]
            } else {
                # a net of the top without a track (vagc): the pin painted and named in the top
                rect m2 {*}$rr
                dict set labels $net [list m2 $rr]
            }
        }
        # supply feeds: avss down into the gap under the cell, avdd up into the gap over it
        foreach {net f} [list avss $fss($it) avdd $fdd($it)] {
            set rr [xlate [dict get $ps $net] {*}$off($it)]
            lassign $rr a b c e
            set xm [expr {($a + $c) / 2.0}]
            set yf [expr {$ys($it) + $f}]
            vline m2 $xm $yf [expr {$net eq "avss" ? $e : $b}] $sw
            hline m2 $tx($net) [+ $xm [/ $sw 2.0]] $yf $sw
            via 2 $tx($net) $yf
            lappend ty($net) $yf
        }
    }

    # ---- the resistor row ----------------------------------------------------------------
    set yb $ys(ROW)
    set yr [expr {$yb + $yrow}]
    set xs $xc
    set units {}
    foreach r $row {
        lassign $r inst net
        set bb [place $res $inst $xs $yr]
        lappend units [list $inst $net $bb]
        set xs [snapv [expr {[lindex $bb 2] + $rgap}]]
    }
    set rpin {}
    foreach u $units {
        lassign $u inst net bb
        set d [dict create]
        foreach pn {node agnd vc vcb avdd avss} {
            dict set d $pn [xlate [dict get $rpins $pn] [- [lindex $bb 0] $ux1] [- [lindex $bb 1] $uy1]]
        }
        lappend rpin $d
    }
    set yv(avss) [+ $yb [dict get $band avss]]
    foreach n $nodes { set yv(n_$n) [+ $yb [dict get $band n_$n]] }
    foreach n {vc vcb agnd avdd} { set yv($n) [+ $yb [dict get $band $n]] }
    # riser x in a gap east of unit edge xe: slot j
    set slot0 [expr {$cs + $pad / 2.0}]
    set n_units [llength $units]
    set xend 0
    for {set i 0} {$i < $n_units} {incr i} {
        lassign [lindex $units $i] inst net bb
        set d [lindex $rpin $i]
        set xe [lindex $bb 2]
        set xj [lmap j {0 1 2 3} {snapv [expr {$xe + $slot0 + $j * $pitch}]}]
        # vc, vcb: each pair's pin straight onto its bus
        lassign [dict get $d vc] a b c e
        vline m2 [expr {($a + $c) / 2.0}] $yv(vc) $e $sw
        lassign [dict get $d vcb] a b c e
        vline m2 [expr {($a + $c) / 2.0}] $b $yv(vcb) $sw
        # the west pair's node and avss, east of it
        lassign [dict get $d node] - nb nc ne
        set ynode [expr {($nb + $ne) / 2.0}]
        lassign [dict get $d avss] - sb sc se
        set yss [expr {($sb + $se) / 2.0}]
        set risers {}
        if {$net eq "agnd" && $i == 0} {
            # the first dummy's node joins the next pair's agnd stub (the same y)
            hline m2 $nc [lindex [dict get [lindex $rpin [expr {$i + 1}]] agnd] 0] $ynode $sw
        } elseif {$net eq "agnd"} {
            # the last dummy's node: up to the agnd rail
            lappend risers [list $nc [lindex $xj 0] $ynode $yv(agnd)]
        } else {
            lappend risers [list $nc [lindex $xj 0] $ynode $yv(n_$net)]
            dict lappend nodex $net [lindex $xj 0]
        }
        lappend risers [list $sc [lindex $xj 1] $yss $yv(avss)]
        # the east pair's avdd and agnd, west of it (the first pair's run to the channel)
        if {$i + 1 < $n_units} {
            set dn [lindex $rpin [expr {$i + 1}]]
            lassign [dict get $dn avdd] a b c e
            lappend risers [list $a [lindex $xj 2] [expr {($b + $e) / 2.0}] $yv(avdd)]
            lassign [dict get $dn agnd] a b c e
            lappend risers [list $a [lindex $xj 3] [expr {($b + $e) / 2.0}] $yv(agnd)]
        }
        # each riser: a met2 stub from the pin, via2, met3 to its rail or track, via2
        foreach rs $risers {
            lassign $rs xp xr y1 y2
            hline m2 $xp $xr $y1 $sw
            via 2 $xr $y1
            vline m3 $xr $y1 $y2 $cw
            via 2 $xr $y2
            set xend [max $xend $xr]
        }
    }
    set d0 [lindex $rpin 0]
    foreach net {agnd avdd} {
        lassign [dict get $d0 $net] a b c e
        set yc [expr {($b + $e) / 2.0}]
        hline m2 $tx($net) $c $yc $sw
        via 2 $tx($net) $yc
        lappend ty($net) $yc
    }
    # the band's buses and rails, west to the channel (or to the west edge: vc, vcb)
    set xlast [lindex [lindex $units end 2] 2]
    foreach n {vc vcb} {
        set xr [expr {[lindex [dict get [lindex $rpin end] $n] 2]}]
        hline m2 0 $xr $yv($n) $sw
        lappend westpins $n [list 0 [- $yv($n) [/ $sw 2.0]] $pinl [+ $yv($n) [/ $sw 2.0]]]
    }
    foreach n {avss agnd avdd} {
        hline m2 $tx($n) [+ $xend [/ $pad 2.0]] $yv($n) $sw
        via 2 $tx($n) $yv($n)
        lappend ty($n) $yv($n)
    }
    foreach n $nodes {
        hline m2 $tx($n) [+ [max {*}[dict get $nodex $n]] [/ $pad 2.0]] $yv(n_$n) $sw
        via 2 $tx($n) $yv(n_$n)
        lappend ty($n) $yv(n_$n)
    }
    # the AGC spans under the MiM block: the stack above it sets the block's west edge
    set xabove $xc
    foreach it [lrange $stack 1 end] {
        if {$it eq "ROW"} { set xabove [max $xabove $xend $xlast] } else { set xabove [max $xabove [expr {$xc + $wid($it)}]] }
    }

    # ---- the MiM block ------------------------------------------------------------------
    set m [::ipqosc::oscplan::mims $p]
    set s4 [dict get $p m4_strap_w]
    set cols {}
    foreach col [dict get $m cols] {
        lassign $col cap net n w l
        set ucell [device [dict get $p cap] [list w $w l $l nx 1 ny 1 ccov [dict get $p mim_ccov]]]
        lappend cols [list $cap $net $n $ucell]
    }
    # geometry of the C2 unit (the block's rows) and of any unit: bounding box,
    # capm, top-plate contact strip, met4, bottom-plate via3 column
    set ref [lindex [lsearch -inline -index 0 $cols c2] 3]
    lassign [cellsize $ref] bx1 by1 bx2 by2
    lassign [layer_bbox $ref mimcap] kx1 ky1 kx2 ky2
    lassign [layer_bbox $ref m4] mx1 my1 mx2 my2
    lassign [layer_bbox $ref via3] vx1 vy1 vx2 vy2
    set rowpitch [snapv [expr {$ky2 - $ky1 + $capsp}]]
    set nrows [dict get $m rows]
    # the kit's bottom-plate via3 distance from the capm edge, kept by the sheet's avss via3
    set dv3 [- $vx1 $kx2]
    set v3 [dict get $p via3_size]
    set ext [snapv [expr {$dv3 + $v3 + [dict get $p via3_bot_enc] + $cs / 2.0 - ($kx1 - $bx1)}] up]
    set xm0 [snapv [expr {$xabove + [dict get $p mim_gap] + $ext}] up]
    set yA [snapv [expr {$ys([lindex $stack 1]) + $fw / 2.0}] up]
    set yu0 [snapv [expr {$yA + $fw / 2.0 + $m4ws - ($my1 - $by1)}] up]
    set yuN [expr {$yu0 + ($nrows - 1) * $rowpitch + ($by2 - $by1)}]
    set yB [snapv [expr {$yuN - ($by2 - $my2) + $m4ws + $fw / 2.0}] up]
    set x $xm0
    set strapx [dict create]
    set ylo 1e9
    set yhi -1e9
    set ci 0
    foreach col $cols {
        lassign $col cap net n ucell
        lassign [cellsize $ucell] ax1 ay1 ax2 ay2
        lassign [layer_bbox $ucell mimcap] qx1 qy1 qx2 qy2
        lassign [layer_bbox $ucell mimcc] cx1 cy1 cx2 cy2
        set cpitch [snapv [expr {$qy2 - $qy1 + $capsp}]]
        # a column shorter than the block's rows stands in its middle
        set ucol [expr {($n - 1) * $cpitch + ($ay2 - $ay1)}]
        set yblock [expr {($nrows - 1) * $rowpitch + ($by2 - $by1)}]
        set y0 [snapv [expr {$yu0 + ($yblock - $ucol) / 2.0}]]
        set sx [expr {$x + ($cx1 + $cx2) / 2.0 - $ax1}]
        set tops {}
        for {set j 0} {$j < $n} {incr j} {
            set yu [snapv [expr {$y0 + $j * $cpitch}]]
            set nm X[string toupper $cap]_[expr {$ci}]_$j
            set bb [place $ucell $nm $x $yu]
            lappend tops [list [expr {$yu + $cy1 - $ay1 - [dict get $p via3_top_enc]}] [expr {$yu + $cy2 - $ay1 + [dict get $p via3_top_enc]}]]
            set ylo [min $ylo [lindex $bb 1]]
            set yhi [max $yhi [lindex $bb 3]]
        }
        set sy1 [lindex $tops 0 0]
        set sy2 [lindex $tops end 1]
        switch -- $net {
            n2  { set sy1 [- $yA [/ $fw 2.0]] }
            vo2 { set sy2 [+ $yB [/ $fw 2.0]] }
        }
        vline m4 $sx $sy1 $sy2 $s4
        dict lappend strapx $net [list $sx $sy1 $sy2 [expr {([lindex $tops 0 0] + [lindex $tops 0 1]) / 2.0}]]
        set x [snapv [expr {$x + ($ax2 - $ax1) + $m4ws}]]
        incr ci
    }
    set xmr [expr {$x - $m4ws}]
    # bottom plates: one met3 sheet from the west extension to the last column
    set xsh [expr {$xm0 - $ext}]
    rect m3 $xsh $ylo $xmr $yhi
    # avss: a via3 on the west extension, the kit's via3-to-capm distance from C5's capm
    set xv [snapv [expr {$xm0 + ($kx1 - $bx1) - $dv3 - $v3 / 2.0}] down]
    set yvs [snapv [expr {$yhi - $cs - $fw / 2.0}] down]
    via 3 $xv $yvs
    hline m4 $tx(avss) $xv $yvs $fw
    via 3 $tx(avss) $yvs
    lappend ty(avss) $yvs
    # the buses and feeds: n2 under the block, vo2 over it, vo1 to C5's strap
    foreach {net yy} [list n2 $yA vo2 $yB] {
        set xr [max {*}[lmap s [dict get $strapx $net] {lindex $s 0}]]
        hline m4 $tx($net) [+ $xr [/ $s4 2.0]] $yy $fw
        via 3 $tx($net) $yy
        lappend ty($net) $yy
    }
    # (at the middle of C5's first unit: a feed over the gap between two units would leave notches)
    lassign [lindex [dict get $strapx vo1] 0] sx sy1 sy2 ymid
    set yv1 [snapv $ymid]
    hline m4 $tx(vo1) $sx $yv1 $fw
    via 3 $tx(vo1) $yv1
    lappend ty(vo1) $yv1

    # ---- the tracks, their pins and labels ------------------------------------------------
    set xmax [max $xmr [expr {$xc + $wid([lindex $stack 0])}]]
    set ytop [max $ytop [+ $yB [/ $fw 2.0]]]
    foreach t $tracks {
        if {![llength $ty($t)]} { error "mosc_osc: track $t reaches nothing" }
        set y1 [min {*}$ty($t)]
        set y2 [max {*}$ty($t)]
        if {$t in {agnd avdd avss}} { set y1 0 }
        if {$t in {vo1 vo2}} { set y2 $ytop }
        vline m3 $tx($t) $y1 $y2 $tw($t)
        set trk($t) [list [- $tx($t) [/ $tw($t) 2.0]] $y1 [+ $tx($t) [/ $tw($t) 2.0]] $y2]
        if {$t in {agnd avdd avss}} {
            dict set pins $t [list [lindex $trk($t) 0] 0 [lindex $trk($t) 2] $pinl]
        } elseif {$t in {vo1 vo2}} {
            dict set pins $t [list [lindex $trk($t) 0] [- $ytop $pinl] [lindex $trk($t) 2] $ytop]
        } else {
            dict set labels $t [list m3 [list [lindex $trk($t) 0] [expr {($y1 + $y2) / 2.0 - $pinl / 2.0}] [lindex $trk($t) 2] [expr {($y1 + $y2) / 2.0 + $pinl / 2.0}]]]
        }
    }
    foreach {n rr} $westpins { dict set pins $n $rr }
    set i 1
    foreach n [dict get $p pins] {
        if {![dict exists $pins $n]} { error "mosc_osc: pin $n not drawn" }
        set lay [expr {$n in {agnd avdd avss vo1 vo2} ? "m3" : "m2"}]
        pin $n $lay [dict get $pins $n] $i
        incr i
    }
    dict for {n l} $labels { netlabel $n {*}$l }

    # ---- ties: the cells', carried ------------------------------------------------------
    set ties {}
    dict for {it d} $conns {
        set cell [dict get $d cell]
        set info [cellinfo $cell]
        set netmap [dict create avdd avdd avss avss]
        foreach {pin net} [dict get $d nets] { dict set netmap $pin $net }
        foreach t [dict get $info ties] {
            set tn [lindex $t 0]
            if {[dict exists $netmap $tn]} continue
            # an internal net of the cell: named in the top on the cell's own label of it
            if {![dict exists $info labels $tn]} { error "mosc_osc: $it's tie net $tn has no label in $cell" }
            set nm ${tn}_[string tolower $it]
            netlabel $nm m2 [xlate [dict get $info labels $tn] {*}$off($it)]
            dict set netmap $tn $nm
        }
        lappend ties {*}[carry_ties $cell [dict get $placed $it] $netmap]
    }
    foreach u $units {
        lassign $u inst net bb
        lappend ties {*}[carry_ties $res $bb [dict create agnd agnd avdd avdd avss avss node agnd vc vc vcb vcb]]
    }
    return [dict create outline [list 0 0 [format %.3f $xmax] [format %.3f $ytop]] pins $pins ties $ties]
}
