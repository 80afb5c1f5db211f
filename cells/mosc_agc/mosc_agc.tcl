# mosc_agc.tcl -- Magic layout script of the oscillator's amplitude control,
# drawn from its params: the devices, resistor strips and dummies of the
# plan cells/mosc_agc/agc_plan.tcl (which the netlist writer shares), the
# MiM capacitors from the params' caps.
#
# Floorplan (lower-left 0,0):
#
#   +-- pfet row: [bp mirror | pr mirror | detector mirrors] (avdd well) [MRP] (agnd well) [Mp] (idet well)
#   |                                                        +-- top MiM row: C_s C_s C_g C_p (avss sheet)
#   +-- channel: met2 tracks; pins iin iout idet vagc ibias agnd on the left edge;
#   |   vi, vagc, vg, vs run on east under the MiM straps ---+-- strap / via-stack band
#   +-- nfet row: [ibias mirror | steering | ndp mirrors | misc | poly strips]  (one avss ladder)
#   |                                                        +-- bottom MiM row: C_i x 5 (avss sheet)
#   avss pin on the ladder's bottom side, avdd on the avdd ladder's top side
#
# The rows are drawn by draw_rows (lib/ipqosc/magic/rows.tcl). The MiM
# units (the kit generator's cap_mim_m3_1, one per m of each capacitor) stand
# in two rows right of the rows, one above and one below the channel's
# height: the bottom row's units face the band with their top edge, the top
# row's with their bottom edge. Each unit's top plate reaches the band by a
# met4 strap on its top-plate contact strip (the bottom row's on the strip's
# left part, the top row's on its right part, so the two straps of a column
# pass side by side); in the band a via stack (via3, via2) takes the strap
# to its net's channel track, which runs on east under the MiM columns in
# met2. The bottom plates are one met3 sheet per row, joined by a met3 bar
# right of the last column; the bottom sheet reaches the nfet ladder (avss)
# by a met2 strap from the ladder's right side.
#
# Ties: the rows' (each unit's ring on its rail); the MiMs have no tap.

namespace eval ::ipqosc::mag {
    # Defaults of this cell; the .params file overrides them.
    variable mosc_agc_defaults [dict create ndum 1]
    variable mosc_agc_here [file dirname [file normalize [info script]]]
}
source [file join $::ipqosc::mag::mosc_agc_here agc_plan.tcl]
source [file join [file dirname [file dirname $::ipqosc::mag::mosc_agc_here]] lib ipqosc magic rows.tcl]

# ::ipqosc::mag::draw_mosc_agc --
#   Draw the amplitude control into the current edit cell.
# Arguments:
#   params  dict from mosc_agc.params
# Results:
#   dict: outline {0 0 w h}, pins {name {x1 y1 x2 y2} ...},
#   ties {{net x y} ...} (um)
proc ::ipqosc::mag::draw_mosc_agc {params} {
    variable mosc_agc_defaults
    set p [dict merge [rules] $mosc_agc_defaults $params]
    set pins [dict get $p pins]
    set sw    [dict get $p strap_w]
    set m4ws  [dict get $p m4_wide_space]
    set gap   [dict get $p mim_gap]
    set ext   [dict get $p mim_bot_ext]

    # ---- the MiM units: one per m of each capacitor, by net --------------------
    # bottom row: C_i's units (vi); top row: the rest, in the params' order
    set capnet {ci vi cp vagc cg vg cs vs}
    set kd [::sky130::[dict get $p cap]_defaults]
    set units {}
    foreach {n net} $capnet {
        lassign [dict get $p caps $n] w l m
        foreach {v lo hi} [list $w wmin wmax $l lmin lmax] {
            if {$v < [dict get $kd $lo] || $v > [dict get $kd $hi]} {
                error "mosc_agc: $n W/L $w/$l outside the kit range [dict get $kd wmin]..[dict get $kd wmax] um"
            }
        }
        set cell [device [dict get $p cap] [list w $w l $l nx 1 ny 1 ccov [dict get $p mim_ccov]]]
        for {set k 0} {$k < $m} {incr k} {
            lappend units [list [string toupper $n]_[expr {$k + 1}] $net $cell [expr {$n eq "ci" ? "bot" : "top"}]]
        }
    }
    set east [lsort -unique [lmap u $units {lindex $u 1}]]

    # ---- the device rows ----------------------------------------------------------
    set plan [::ipqosc::agcplan::plan $p]
    set r [draw_rows $p $plan $pins $east]
    set xr [dict get $r right]
    set ys [lmap n $east {lindex [dict get $r east $n] 1}]
    set ylo [min {*}$ys]
    set yhi [max {*}$ys]

    # ---- MiM columns ------------------------------------------------------------------
    # columns left to right; a column holds one bottom and at most one top unit
    set bot [lmap u $units {expr {[lindex $u 3] eq "bot" ? $u : [continue]}}]
    set top [lmap u $units {expr {[lindex $u 3] eq "top" ? $u : [continue]}}]
    set ncol [max [llength $bot] [llength $top]]
    set uw 0
    foreach u $units { set uw [max $uw [expr {[lindex [cellsize [lindex $u 2]] 2] - [lindex [cellsize [lindex $u 2]] 0]}]] }
    # columns in pairs facing capm to capm: the first of a pair flipped (its
    # bottom-plate via3 column on its left), the second as generated, so their
    # plates stand the MiM spacing apart (capm.2a); a pair's via3 columns face
    # the next pair's across the wide-met4 space
    set capsp [dict get $p capm_space]
    set ma 1e9
    foreach u $units {
        lassign [cellsize [lindex $u 2]] ux1 uy1 ux2 uy2
        lassign [layer_bbox [lindex $u 2] mimcap] cx1 cy1 cx2 cy2
        set ma [min $ma [- $cx1 $ux1] [- $ux2 $cx2]]
    }
    set gin [snapv [expr {$capsp - 2 * $ma}] up]   ;# bounding boxes inside a pair
    set x0 [expr {$xr + $gap + $ext}]                ;# first column's bounding-box left
    set colx [list $x0]
    for {set c 1} {$c < $ncol} {incr c} {
        lappend colx [snapv [expr {[lindex $colx end] + $uw + ($c % 2 ? $gin : $m4ws)}]]
    }
    # the band: the top edge of the bottom row's units mim_gap under the lowest
    # east track, the bottom edge of the top row's mim_gap over the highest
    set yb [snapv [expr {$ylo - $gap}] down]
    set yt [snapv [expr {$yhi + $gap}] up]
    set mims {}
    set sheets [dict create bot {} top {}]
    foreach {rowname ulist} [list bot $bot top $top] {
        for {set c 0} {$c < [llength $ulist]} {incr c} {
            lassign [lindex $ulist $c] name net cell
            lassign [cellsize $cell] ux1 uy1 ux2 uy2
            set uh [- $uy2 $uy1]
            set x [lindex $colx $c]
            set y [expr {$rowname eq "bot" ? $yb - $uh : $yt}]
            set bb [place $cell X$name $x $y]
            set flip [expr {$c % 2 == 0 && $c + 1 < [llength $ulist]}]
            if {$flip} {
                # flipped left to right in place (its bounding box stays)
                select cell X$name
                sideways
                select clear
            }
            # the top-plate contact strip (met4 over mimcc), placed
            set cc [grow [layer_bbox $cell mimcc] [dict get $p via3_top_enc]]
            lassign $cc a b c2 d
            if {$flip} {
                lassign [list [- [+ $ux1 $ux2] $c2] [- [+ $ux1 $ux2] $a]] a c2
            }
            set cc [list [+ $a [- $x $ux1]] [+ $b [- $y $uy1]] [+ $c2 [- $x $ux1]] [+ $d [- $y $uy1]]]
            lassign $cc cx1 cy1 cx2 cy2
            # strap: the left part of the strip (bottom row) or the right part (top row)
            set s4 [dict get $p m4_strap_w]
            set s4 [min $s4 [expr {($cx2 - $cx1 - $m4ws) / 2.0}]]
            if {$rowname eq "bot"} {
                set sx1 $cx1; set sx2 [+ $cx1 $s4]
            } else {
                set sx1 [- $cx2 $s4]; set sx2 $cx2
            }
            set sx [expr {($sx1 + $sx2) / 2.0}]
            set ynet [lindex [dict get $r east $net] 1]
            set ynet [snapv $ynet]
            if {$rowname eq "bot"} {
                rect m4 $sx1 $cy1 $sx2 [+ $ynet [/ $s4 2.0]]
            } else {
                rect m4 $sx1 [- $ynet [/ $s4 2.0]] $sx2 $cy2
            }
            via 3 $sx $ynet
            via 2 $sx $ynet
            lappend mims [list $name $net {*}$bb]
            dict lappend sheets $rowname $bb
            dict lappend reach $net $sx
        }
    }
    # the east tracks run on to their farthest via stack
    dict for {net xs} $reach {
        set y [lindex [dict get $r east $net] 1]
        rect m2 [- $xr [/ $sw 2.0]] [- $y [/ $sw 2.0]] [+ [max {*}$xs] [/ $sw 2.0]] [+ $y [/ $sw 2.0]]
    }
    # bottom plates: one met3 sheet per row (from the avss via row on its left
    # to past the last column), joined by a met3 bar on the right
    set xs1 [expr {$x0 - $ext}]
    set xs2 [expr {[lindex $colx end] + $uw + $ext}]
    set sh {}
    foreach rowname {bot top} {
        set b [dict get $sheets $rowname]
        if {![llength $b]} { continue }
        set y1 [min {*}[lmap q $b {lindex $q 1}]]
        set y2 [max {*}[lmap q $b {lindex $q 3}]]
        rect m3 $xs1 $y1 $xs2 $y2
        lappend sh [list $y1 $y2]
    }
    if {[llength $sh] == 2} {
        rect m3 [- $xs2 $ext] [lindex $sh 0 0] $xs2 [lindex $sh 1 1]
    }
    # avss: a met2 strap from the nfet ladder's right side to a via2 in the
    # bottom sheet's left extension
    set ring ""
    foreach rg [dict get $r rings] {
        lassign $rg row u inner
        if {$row eq "nrow"} { set ring $inner }
    }
    lassign $ring ix1 iy1 ix2 iy2
    set tw [dict get $p tap_w]
    set ya [snapv [expr {max($iy1 + $sw, min($iy2 - $sw, [lindex $sh 0 1] - $ext))}]]
    set xa [expr {$xs1 + $ext / 2.0}]
    set xv [+ $ix2 [/ $tw 2.0]]
    via 1 $xv $ya 0 0 0
    rect m2 [- $xv [/ $sw 2.0]] [- $ya [/ $sw 2.0]] [+ $xa [/ $sw 2.0]] [+ $ya [/ $sw 2.0]]
    via 2 $xa $ya
    if {$ya < [lindex $sh 0 0] + $ext / 2.0 || $ya > [lindex $sh 0 1] - $ext / 2.0} {
        error "mosc_agc: the avss strap at y $ya misses the bottom sheet [lindex $sh 0]"
    }

    set res [rows_finish $pins [dict get $r pins] [dict get $r ties] [dict get $r labels]]
    return $res
}
