# drc_edge_cases.tcl -- the rule edges of tests/drc_edges.test: every rule
# limit of the ruleset of lib/ipqosc/magic/rules.tcl that the drawings rely
# on, each as a pair of fixtures drawn as rectangles on the kit's GDS layers
# (tests/cases/drc_edge_gds.tcl writes them, all into ONE GDS):
#   <base>_ok   exactly at the limit: clean on both decks
#   <base>_cut  one manufacturing grid step (ruleset grid, 0.005 um) past
#               it, with every other rule of the fixture met: to be caught
#               by the named rule on both decks (a deck that does not is a
#               known miss that tests/drc_edges.test lists)
# Every limit is taken BY NAME from the ruleset (the key of each case),
# except the four cut spacings, which no key holds (their limits are the
# kit's rules, named where they are set);
# where the ruleset states a limit in Magic's terms (Magic's via types
# include part of the metal enclosure), the fixture converts it to the
# drawn GDS cut and metal by the sums the ruleset's comments name (noted per
# case). Plain Tcl, sourced by tests/cases/drc_edge_run.tcl.
#
# The keys that need no edge case (generator geometry, floorplan margins,
# widths chosen above a minimum, values derived from other keys) are
# listed, each with its reason, by drc_edge_nocase below; the test checks
# that the two lists together name every key of the ruleset exactly once.

if {[info commands ::ipqosc::mag::rules] eq ""} {
    namespace eval ::ipqosc::mag {}
    source [file join [file dirname [file normalize [info script]]] .. .. lib ipqosc magic rules.tcl]
}

namespace eval ::drc_edge {
    # GDS layer/datatype of each layer name (the numbers of the layer
    # definitions of the kit's sky130A_mr.drc)
    variable gl {
        dnwell {64 18} nwell {64 20} diff {65 20} tap {65 44} poly {66 20}
        licon {66 44} li {67 20} mcon {67 44} m1 {68 20} via1 {68 44}
        m2 {69 20} via2 {69 44} m3 {70 20} via3 {70 44} m4 {71 20}
        capm {89 44} nsdm {93 44} psdm {94 20} polyres {66 13} rpm {86 20}
        npc {95 20}
    }
}

# ::drc_edge::R --
#   One rectangle, as a one-element list {{layer datatype x1 y1 x2 y2}}
#   (um, formatted on the grid).
proc ::drc_edge::R {layer x1 y1 x2 y2} {
    variable gl
    set out [dict get $gl $layer]
    foreach v [list $x1 $y1 $x2 $y2] { lappend out [format %.3f $v] }
    return [list $out]
}

# ---- fixture shapes (um; every fixture's shapes lie near 0,0) -------------

# width: one wire w wide and len long
proc ::drc_edge::fx_width {layer w len} {
    return [R $layer 0 0 $w $len]
}

# spacing: two w x len rectangles s apart in x
proc ::drc_edge::fx_space {layer s w len} {
    return [concat [R $layer 0 0 $w $len] [R $layer [expr {$w + $s}] 0 [expr {2 * $w + $s}] $len]]
}

# wide spacing: a wide x wide plate and a w x len wire s away from it
proc ::drc_edge::fx_wide_space {layer s wide w len} {
    set x [expr {$wide + $s}]
    return [concat [R $layer 0 0 $wide $wide] [R $layer $x 0 [expr {$x + $w}] $len]]
}

# area: a w x h rectangle; notch 1 takes one grid square (g x g) off its
# top-right corner (the nearest smaller area on the grid)
proc ::drc_edge::fx_area {layer w h notch g} {
    if {!$notch} { return [R $layer 0 0 $w $h] }
    set hh [expr {$h - $g}]
    return [concat [R $layer 0 0 $w $hh] [R $layer 0 $hh [expr {$w - $g}] $h]]
}

# a pad of layer around a cut box {x1 y1 x2 y2}: enclosure l r b on the
# left, right and bottom, and on top at least t, more where the pad's
# minimum area amin needs it
proc ::drc_edge::pad {layer cut l r b t amin g} {
    lassign $cut x1 y1 x2 y2
    set px1 [expr {$x1 - $l}]
    set px2 [expr {$x2 + $r}]
    set py1 [expr {$y1 - $b}]
    set w [expr {$px2 - $px1}]
    set py2 [expr {$y2 + $t}]
    if {($py2 - $py1) * $w < $amin} {
        set py2 [expr {$py1 + ceil($amin / $w / $g - 1e-9) * $g}]
    }
    return [R $layer $px1 $py1 $px2 $py2]
}

# a square pad of at least the layer's minimum area and width around a
# cut box, enclosing it by at least 0.1 um on every side, on the grid
proc ::drc_edge::minpad {layer cut amin minw g} {
    lassign $cut x1 y1 x2 y2
    set s [expr {max($minw, ceil(sqrt($amin) / (2 * $g) - 1e-9) * 2 * $g, $x2 - $x1 + 0.2)}]
    set ml [expr {floor(($s - ($x2 - $x1)) / 2.0 / $g + 1e-9) * $g}]
    return [R $layer [expr {$x1 - $ml}] [expr {$y1 - $ml}] [expr {$x1 - $ml + $s}] [expr {$y1 - $ml + $s}]]
}

# a cut of size s with its lower-left at (x, y)
proc ::drc_edge::cutbox {x y s} {
    return [list $x $y [expr {$x + $s}] [expr {$y + $s}]]
}

# the metals below and above each cut
proc ::drc_edge::lays {cut} {
    return [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
}

# {minimum area, minimum width} of a metal (the ruleset's; for li the
# kit's li.6 0.0561 and li.1 0.17, which the ruleset does not hold)
proc ::drc_edge::amin {lay} {
    if {$lay eq "li"} { return {0.0561 0.17} }
    set R [::ipqosc::mag::rules]
    return [list [dict get $R ${lay}_min_area] [dict get $R ${lay}_w]]
}

# cut size: one cut of size s, both metals minimum-area squares around it
proc ::drc_edge::fx_cut {cut s g} {
    set c [cutbox 0.5 0.5 $s]
    lassign [lays $cut] bot top
    return [concat [R $cut {*}$c] [minpad $bot $c {*}[amin $bot] $g] [minpad $top $c {*}[amin $top] $g]]
}

# enclosure: a cut of size s; the pad under test (bot or top metal)
# encloses it by l, r, b (left, right, bottom) and on top by at least t;
# the other metal is a minimum-area square around the cut
proc ::drc_edge::fx_enc {cut s which l r b t g} {
    set c [cutbox 0.5 0.5 $s]
    lassign [lays $cut] bot top
    set test [expr {$which eq "bot" ? $bot : $top}]
    set other [expr {$which eq "bot" ? $top : $bot}]
    lassign [amin $test] am
    return [concat [R $cut {*}$c] [pad $test $c $l $r $b $t $am $g] [minpad $other $c {*}[amin $other] $g]]
}

# implant of a diffusion/tap rectangle, grown by 0.125 um (the kit's
# implant enclosure of diffusion, nsd/psd.5a)
proc ::drc_edge::implant {kind x1 y1 x2 y2} {
    set e 0.125
    return [R [expr {$kind eq "n" ? "nsdm" : "psdm"}] [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]]
}

# a 1 x 1 um contacted tap (n: N+ for an n-well, p: P+ in the substrate):
# tap, implant, one licon in its centre and an li strip over it
proc ::drc_edge::tapc {kind x y} {
    set out [R tap $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]]
    lappend out {*}[implant $kind $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]]
    lappend out {*}[R licon [expr {$x + 0.415}] [expr {$y + 0.415}] [expr {$x + 0.585}] [expr {$y + 0.585}]]
    lappend out {*}[R li [expr {$x + 0.415}] [expr {$y + 0.2}] [expr {$x + 0.585}] [expr {$y + 0.8}]]
    return $out
}

# an n-well island: a contacted N+ tap enclosed by the n-well by e (by el
# on the left, default e)
proc ::drc_edge::nwisland {x y e {el ""}} {
    if {$el eq ""} { set el $e }
    set out [tapc n [expr {$x + $el}] [expr {$y + $e}]]
    lappend out {*}[R nwell $x $y [expr {$x + 1.0 + $el + $e}] [expr {$y + 1.0 + 2 * $e}]]
    return $out
}

# n-well enclosure (diff/tap.8, diff/tap.10): a 1 x 1 P+ diffusion (with a
# contacted N+ tap 0.6 to its right) or a contacted N+ tap in an n-well
# that encloses it by lim on three sides and by e on the left
proc ::drc_edge::fx_nwenc {inner lim e} {
    set x1 [expr {$e + 1.0}]
    set out {}
    if {$inner eq "pdiff"} {
        lappend out {*}[R diff $e $lim $x1 [expr {$lim + 1.0}]]
        lappend out {*}[implant p $e $lim $x1 [expr {$lim + 1.0}]]
        set xt [expr {$x1 + 0.6}]
        lappend out {*}[tapc n $xt $lim]
        set x1 [expr {$xt + 1.0}]
    } else {
        lappend out {*}[tapc n $e $lim]
    }
    lappend out {*}[R nwell 0 0 [expr {$x1 + $lim}] [expr {1.0 + 2 * $lim}]]
    return $out
}

# spacing of a 1 x 1 shape to an n-well island s to its right: a
# contacted P+ tap whose P implant ends at its right edge (the implant
# reaching the n-well changes Magic's reading of the well), or an N+
# diffusion (with a contacted P+ tap 1 um to its left) facing an island
# whose N+ tap sits 0.5 um in (the two N implants then keep nsdm.1)
proc ::drc_edge::fx_to_nwell {kind s nwe} {
    if {$kind eq "ptap"} {
        set out [tapc p 0 0]
        set out [lreplace $out 1 1 {*}[R psdm -0.125 -0.125 1.0 1.125]]
        lappend out {*}[nwisland [expr {1.0 + $s}] 0 $nwe]
    } else {
        set out [concat [R diff 0 0 1.0 1.0] [implant n 0 0 1.0 1.0] [tapc p -2.0 0]]
        lappend out {*}[nwisland [expr {1.0 + $s}] 0 $nwe 0.5]
    }
    return $out
}

# two N+ diffusions 0.5 x 1 s apart under one N implant, with a contacted
# P+ tap 1.5 um to their left
proc ::drc_edge::fx_diff_space {s} {
    set x2 [expr {0.5 + $s}]
    set out [concat [R diff 0 0 0.5 1.0] [R diff $x2 0 [expr {$x2 + 0.5}] 1.0]]
    lappend out {*}[implant n 0 0 [expr {$x2 + 0.5}] 1.0] {*}[tapc p -2.5 0]
    return $out
}

# a P+ tap strip w wide and 2 um long with two licons (cs) 0.06 from its
# right edge (w - cs - 0.06 from its left edge), li over the strip
proc ::drc_edge::fx_tap_w {w cs} {
    set out [concat [R tap 0 0 $w 2.0] [implant p 0 0 $w 2.0] [R li 0 0 $w 2.0]]
    set x1 [expr {$w - 0.06 - $cs}]
    foreach y {0.4 1.4} {
        lappend out {*}[R licon $x1 $y [expr {$x1 + $cs}] [expr {$y + $cs}]]
    }
    return $out
}

# deep n-well w x h covered by an n-well that encloses it by o on the left
# and by oo on the other sides, with a contacted N+ tap inside
proc ::drc_edge::dnw_cover {x y w h o oo} {
    set out [R dnwell $x $y [expr {$x + $w}] [expr {$y + $h}]]
    lappend out {*}[R nwell [expr {$x - $o}] [expr {$y - $oo}] [expr {$x + $w + $oo}] [expr {$y + $h + $oo}]]
    lappend out {*}[tapc n [expr {$x + 1.0}] [expr {$y + 1.0}]]
    return $out
}

# deep n-well 8 x 8 with an n-well ring 0.4 outside its edge and inside it
# by e on the left and by lim on the other sides; a contacted N+ tap in
# the ring and a contacted P+ tap in the isolated p-well
proc ::drc_edge::fx_dnw_ring {lim e} {
    set o 0.4
    set out [R dnwell 0 0 8.0 8.0]
    set X1 [expr {-$o}]; set X2 [expr {8.0 + $o}]
    lappend out {*}[R nwell $X1 $X1 $X2 $lim]
    lappend out {*}[R nwell $X1 [expr {8.0 - $lim}] $X2 $X2]
    lappend out {*}[R nwell $X1 $lim $e [expr {8.0 - $lim}]]
    lappend out {*}[R nwell [expr {8.0 - $lim}] $lim $X2 [expr {8.0 - $lim}]]
    lappend out {*}[tapc n 3.5 -0.2] {*}[tapc p 3.5 3.5]
    return $out
}

# MiM: 5 x 5 um capm on met3 plates, each plate enclosing its capm by enc.
# mode shared: two caps s apart on one plate; plates: two plates s apart;
# wire: one cap and an unrelated 0.5 um met3 wire s from the capm; encl:
# one cap, plate enclosure s on the left; via2: one cap and a 0.2 um via2
# cut s from the capm inside the plate, on a met2 pad
proc ::drc_edge::fx_mim {mode s enc} {
    set c 5.0
    switch -- $mode {
        shared {
            set out [R m3 0 0 [expr {2 * $enc + 2 * $c + $s}] [expr {2 * $enc + $c}]]
            lappend out {*}[R capm $enc $enc [expr {$enc + $c}] [expr {$enc + $c}]]
            set x [expr {$enc + $c + $s}]
            lappend out {*}[R capm $x $enc [expr {$x + $c}] [expr {$enc + $c}]]
        }
        plates {
            set p [expr {2 * $enc + $c}]
            set out {}
            foreach x0 [list 0 [expr {$p + $s}]] {
                lappend out {*}[R m3 $x0 0 [expr {$x0 + $p}] $p]
                lappend out {*}[R capm [expr {$x0 + $enc}] $enc [expr {$x0 + $enc + $c}] [expr {$enc + $c}]]
            }
        }
        wire {
            set p [expr {2 * $enc + $c}]
            set out [concat [R m3 0 0 $p $p] [R capm $enc $enc [expr {$enc + $c}] [expr {$enc + $c}]]]
            set x [expr {$enc + $c + $s}]
            lappend out {*}[R m3 $x 0 [expr {$x + 0.5}] $p]
        }
        encl {
            set out [R m3 0 0 [expr {$s + $c + $enc}] [expr {2 * $enc + $c}]]
            lappend out {*}[R capm $s $enc [expr {$s + $c}] [expr {$enc + $c}]]
        }
        via2 {
            set x0 1.5
            set out [R m3 0 0 [expr {$x0 + $c + $enc}] [expr {2 * $enc + $c}]]
            lappend out {*}[R capm $x0 $enc [expr {$x0 + $c}] [expr {$enc + $c}]]
            set cx2 [expr {$x0 - $s}]
            set cb [list [expr {$cx2 - 0.2}] 2.5 $cx2 2.7]
            lappend out {*}[R via2 {*}$cb] {*}[minpad m2 $cb {*}[amin m2] 0.005]
        }
    }
    return $out
}

# P+ poly resistor (the kit's res_xhigh_po body: poly, poly resistor
# marker, rpm, P implant and npc over it): strips 0.35 x 3 um. mode tap:
# one strip and a contacted 1 x 1 P+ tap s to its right (one P implant
# over both); mode strip: two strips s apart under one rpm, implant and
# npc. The rpm reaches 0.46 um past the strips (rpm.1a: 1.27 um wide),
# short of the tap at both dimensions of the case.
proc ::drc_edge::fx_xres {mode s} {
    set w 0.35
    set xs [list 0]
    if {$mode eq "strip"} { lappend xs [expr {$w + $s}] }
    set out {}
    foreach x $xs {
        lappend out {*}[R poly $x 0 [expr {$x + $w}] 3.0] {*}[R polyres $x 0 [expr {$x + $w}] 3.0]
    }
    set x2 [expr {[lindex $xs end] + $w}]
    lappend out {*}[R rpm -0.46 -0.46 [expr {$x2 + 0.46}] 3.46]
    lappend out {*}[R npc -0.1 -0.1 [expr {$x2 + 0.1}] 3.1]
    set px2 [expr {$x2 + 0.125}]
    if {$mode eq "tap"} {
        set d [expr {$w + $s}]
        set t [tapc p $d 1.0]
        lappend out {*}[lreplace $t 1 1]
        set px2 [expr {$d + 1.125}]
    }
    lappend out {*}[R psdm -0.125 -0.125 $px2 3.125]
    return $out
}

# cut spacing: two cuts of size cs s apart in x under one bottom and one
# top metal pad that enclose both by 0.1 um (0.15 above the cuts, for the
# pads' minimum area)
proc ::drc_edge::fx_cutspace {cut cs s} {
    lassign [lays $cut] bot top
    set x2 [expr {0.5 + $cs + $s}]
    set out [concat [R $cut 0.5 0.5 [expr {0.5 + $cs}] [expr {0.5 + $cs}]] \
                 [R $cut $x2 0.5 [expr {$x2 + $cs}] [expr {0.5 + $cs}]]]
    foreach lay [list $bot $top] {
        lassign [amin $lay] am mw
        set h [expr {max($cs + 0.2, $am / ($x2 + $cs + 0.1 - 0.4))}]
        set h [expr {ceil($h / 0.005 - 1e-9) * 0.005}]
        lappend out {*}[R $lay 0.4 0.4 [expr {$x2 + $cs + 0.1}] [expr {0.4 + $h}]]
    }
    return $out
}

# ---- the case list --------------------------------------------------------

# drc_edge_cases --
#   The edge cases.
# Results:
#   list of dicts {base key rule what limit okdim cutdim pairnote
#   shapes_ok shapes_cut}: base names the case (its fixtures are
#   <base>_ok and <base>_cut), key the ruleset key, rule the sky130 rule it
#   stands for, what a description, limit the drawn limit (um or um^2) as
#   derived from the key, okdim/cutdim the drawn dimension of the two
#   fixtures, pairnote why a pair is not exactly one grid step apart (""
#   when it is), shapes_* the fixture rectangles.
proc drc_edge_cases {} {
    set R [::ipqosc::mag::rules]
    set g [dict get $R grid]
    set out {}
    # one case: two fixtures drawn by cmd (in ::drc_edge) with %d the
    # dimension and %n 0 (ok) or 1 (cut)
    set add {{base key rule what limit cmd {pairnote ""} {cutdim ""}} {
        upvar 1 out out g g
        set limit [format %.6g $limit]
        if {$cutdim eq ""} { set cutdim [format %.6g [expr {$limit - $g}]] }
        set d [dict create base $base key $key rule $rule what $what limit $limit \
                   okdim $limit cutdim $cutdim pairnote $pairnote]
        dict set d shapes_ok  [namespace eval ::drc_edge [string map [list %d $limit %n 0] $cmd]]
        dict set d shapes_cut [namespace eval ::drc_edge [string map [list %d $cutdim %n 1] $cmd]]
        lappend out $d
    }}
    # metal widths and spacings
    foreach {lay n} {li li m1 met1 m2 met2 m3 met3 m4 met4} {
        if {$lay ne "li"} {
            apply $add ${lay}_w ${lay}_w $n.1 "$n width" [dict get $R ${lay}_w] "fx_width $lay %d 2.0"
        }
        set key [expr {$lay eq "li" ? "li_space" : "${lay}_space"}]
        apply $add $key $key [expr {$lay eq "li" ? "li.3" : "$n.2"}] "$n spacing" [dict get $R $key] \
            "fx_space $lay %d 1.0 2.0"
    }
    # wide spacing: a 4 x 4 um plate (over the decks' 3 um wide class)
    apply $add m3_wide_space m3_wide_space met3.3d "met3 spacing to met3 wider than 3 um" \
        [dict get $R m3_wide_space] "fx_wide_space m3 %d 4.0 0.5 2.0"
    apply $add m4_wide_space m4_wide_space met4.5b "met4 spacing to met4 wider than 3 um" \
        [dict get $R m4_wide_space] "fx_wide_space m4 %d 4.0 0.5 2.0"
    # minimum areas: a rectangle of exactly the area; cut: one grid square
    # (0.005 x 0.005 um) less, the nearest smaller area on the grid
    foreach {lay n rule w} {m1 met1 met1.6 0.2 m2 met2 met2.6 0.26 m3 met3 met3.6 0.4 m4 met4 met4.4a 0.4} {
        set a [dict get $R ${lay}_min_area]
        set h [format %.3f [expr {$a / $w}]]
        if {abs($h * $w - $a) > 1e-9} { error "drc_edge: ${lay}_min_area $a is not $w um x a grid length" }
        apply $add ${lay}_min_area ${lay}_min_area $rule "$n minimum area ($w x $h um)" $a \
            "fx_area $lay $w $h %n $g" \
            "area: cut is the ok rectangle less one grid square (0.005 x 0.005 um) at a corner, the nearest smaller area on the grid" \
            [format %.6g [expr {$a - $g * $g}]]
    }
    # contacts and vias. The ruleset gives Magic's via sizes and the metal
    # around Magic's via type; Magic's via type is the cut grown by the
    # border below (via.4a 0.055, via2.4 0.04, via3.4 0.06, the rules the
    # ruleset's comments name; an mcon is its cut), so the drawn cut is
    # size - 2 x border and the drawn enclosure of the cut key + border.
    set border {mcon 0 via1 0.055 via2 0.04 via3 0.06}
    set cs [dict get $R contact_size]
    apply $add mcon_size contact_size ct.1 "mcon cut size" $cs "fx_cut mcon %d $g"
    foreach {cut key rule} {via1 via1_size via.1a via2 via2_size via2.1a via3 via3_size via3.1} {
        set b [dict get $border $cut]
        set s [expr {[dict get $R $key] - 2 * $b}]
        apply $add $key $key $rule "$cut cut size ($key [dict get $R $key] - 2 x $b)" $s "fx_cut $cut %d $g"
    }
    # enclosures. All-sides rules (met1.4, met3.4, met4.3): left and right
    # sides at the limit, bottom and top beyond it; cut: the left side one
    # grid step less.
    # Rules for one of two adjacent sides (met1.5, via.5a, met2.5, via2.4a,
    # via3.5; Magic's "directional" surround): left, right and bottom at
    # the limit, the top as long as the pad's minimum area needs; cut: those
    # three sides one grid step less, so that neither direction meets it.
    set e [dict get $R mcon_m1_enc]
    set ed [dict get $R mcon_m1_enc_dir]
    apply $add mcon_m1_enc mcon_m1_enc met1.4 "met1 enclosure of mcon, all sides (left side)" $e \
        "fx_enc mcon $cs top %d $e $ed $ed $g"
    apply $add mcon_m1_enc_dir mcon_m1_enc_dir met1.5 "met1 enclosure of mcon in one direction (left, right, bottom)" $ed \
        "fx_enc mcon $cs top %d %d %d %d $g"
    foreach {cut key which rule dir} {
        via1 via1_bot_enc bot via.5a 1   via1 via1_top_enc top met2.5 1
        via2 via2_bot_enc bot via2.4a 1  via2 via2_top_enc top met3.4 0
        via3 via3_bot_enc bot via3.5 1   via3 via3_top_enc top met4.3 0
    } {
        set b [dict get $border $cut]
        set s [expr {[dict get $R ${cut}_size] - 2 * $b}]
        set lim [expr {[dict get $R $key] + $b}]
        lassign [::drc_edge::lays $cut] bot top
        set lay [set $which]
        set sum "$key [dict get $R $key] + $b"
        if {$dir} {
            apply $add $key $key $rule "$lay enclosure of $cut in one direction (left, right, bottom; $sum)" $lim \
                "fx_enc $cut $s $which %d %d %d %d $g"
        } else {
            set safe [format %.3f [expr {$lim + 0.03}]]
            apply $add $key $key $rule "$lay enclosure of $cut, all sides (left side; $sum)" $lim \
                "fx_enc $cut $s $which %d $lim $safe $safe $g"
        }
    }
    # cut spacing: no ruleset key holds it (Magic places the cuts of a
    # contact area larger than one cut itself, at the kit's spacing); the
    # limits are the kit's rules: ct.2 0.19, via.2 0.17, via2.2 0.2,
    # via3.2 0.2, with the cut sizes derived above
    foreach {cut lim rule} {mcon 0.19 ct.2 via1 0.17 via.2 via2 0.2 via2.2 via3 0.2 via3.2} {
        set sz [expr {$cut eq "mcon" ? $cs : [dict get $R ${cut}_size] - 2 * [dict get $border $cut]}]
        apply $add ${cut}_space "" $rule "$cut cut spacing (the kit's $rule; no ruleset key)" $lim \
            "fx_cutspace $cut $sz %d"
    }
    # front end
    apply $add diff_space diff_space diff/tap.3 "N+ diffusion spacing" [dict get $R diff_space] "fx_diff_space %d"
    apply $add tap_w tap_w licon.7 "P+ tap strip width around a licon row (contact_size + 2 x diff_surround; left side)" \
        [dict get $R tap_w] "fx_tap_w %d $cs"
    set nwt [dict get $R nwell_enc_tap]
    apply $add nwell_enc_tap nwell_enc_tap diff/tap.10 "n-well enclosure of N+ tap (left side)" $nwt \
        "fx_nwenc ntap $nwt %d"
    set nwp [dict get $R nwell_enc_pdiff]
    apply $add nwell_enc_pdiff nwell_enc_pdiff diff/tap.8 "n-well enclosure of P+ diffusion (left side)" $nwp \
        "fx_nwenc pdiff $nwp %d"
    apply $add ptap_to_nwell ptap_to_nwell diff/tap.11 "P+ tap to n-well spacing" [dict get $R ptap_to_nwell] \
        "fx_to_nwell ptap %d $nwt"
    apply $add ndiff_to_nwell ndiff_to_nwell diff/tap.9 "N+ diffusion to n-well spacing" [dict get $R ndiff_to_nwell] \
        "fx_to_nwell ndiff %d $nwt"
    apply $add nwell_space nwell_space nwell.2a "n-well spacing" [dict get $R nwell_space] \
        "concat \[nwisland 0 0 $nwt\] \[nwisland \[expr {1.0 + 2 * $nwt + %d}\] 0 $nwt\]"
    # deep n-well (each under an n-well, as the drawings place it)
    set o [dict get $R dnwell_nw_out]
    apply $add dnwell_min_w dnwell_min_w dnwell.2 "deep n-well width" [dict get $R dnwell_min_w] \
        "dnw_cover 0 0 %d 5.0 $o $o"
    apply $add dnwell_space dnwell_space dnwell.3 "deep n-well spacing" [dict get $R dnwell_space] \
        "concat \[dnw_cover 0 0 3.0 5.0 $o $o\] \[dnw_cover \[expr {3.0 + %d}\] 0 3.0 5.0 $o $o\]"
    apply $add dnwell_nw_out dnwell_nw_out nwell.5a "n-well enclosure of deep n-well outside its edge (left side)" $o \
        "dnw_cover 0 0 4.0 5.0 %d $o"
    apply $add dnwell_nw_in dnwell_nw_in nwell.7 "n-well ring overlap of deep n-well inside its edge (left side)" \
        [dict get $R dnwell_nw_in] "fx_dnw_ring [dict get $R dnwell_nw_in] %d"
    apply $add dnwell_to_nwell dnwell_to_nwell nwell.7 "deep n-well to unrelated n-well spacing" \
        [dict get $R dnwell_to_nwell] \
        "concat \[dnw_cover 0 0 4.0 5.0 $o $o\] \[nwisland \[expr {4.0 + %d}\] 0 $nwt\]"
    # P+ poly resistor (res_xhigh_po)
    apply $add xres_to_diff xres_to_diff poly.9 "P+ poly resistor to P+ tap spacing" \
        [dict get $R xres_to_diff] "fx_xres tap %d"
    apply $add xres_space xres_space poly.9 "P+ poly resistor strip to strip spacing" \
        [dict get $R xres_space] "fx_xres strip %d"
    # MiM capacitor (each plate encloses its capm by capm_m3_enc)
    set enc [dict get $R capm_m3_enc]
    apply $add capm_space capm_space capm.2a "capm spacing on one shared met3 plate" [dict get $R capm_space] \
        "fx_mim shared %d $enc"
    apply $add capm_plate_space capm_plate_space capm.2b "met3 bottom plate spacing (plates enclose capm by capm_m3_enc)" \
        [dict get $R capm_plate_space] "fx_mim plates %d $enc"
    apply $add capm_m3_space capm_m3_space capm.11 "capm to unrelated met3 spacing" [dict get $R capm_m3_space] \
        "fx_mim wire %d $enc"
    apply $add capm_m3_enc capm_m3_enc capm.3 "met3 enclosure of capm (left side)" $enc "fx_mim encl %d $enc"
    apply $add capm_via2_space capm_via2_space capm.8 "capm to via2 spacing (to Magic's via2 type: cut + 0.04)" \
        [dict get $R capm_via2_space] "fx_mim via2 \[expr {%d + 0.04}\] $enc"
    return $out
}

# drc_edge_nocase --
#   The ruleset keys that need no edge case, each with its reason.
# Results:
#   dict key -> reason
proc drc_edge_nocase {} {
    set gen "kit generator geometry: the kit's MOS generator draws this shape; mosres_pair.tcl reads the value only to place its own met1 over the generator's contacts, and the generated devices are checked by the real cells' DRC"
    return [dict create \
        grid             "the manufacturing grid: the step of every case here; not a width, spacing or area limit (KLayout's OFFGRID group runs in every deck run of this suite and finds no off-grid vertex in any fixture)" \
        poly_surround    $gen \
        diff_surround    "$gen (the tap ring uses it through tap_w, which has its own case)" \
        gate_to_diffcont $gen \
        gate_extension   $gen \
        diff_extension   $gen \
        poly_cont_lmin   "derived: contact_size + 2 x poly_surround, a guard on the gate length (mosres_pair.tcl refuses a shorter L), not a drawn distance" \
        tap_to_dev       "derived margin: the largest of diff/tap.3 0.27 (diff_space), diff/tap.9 0.34 (ndiff_to_nwell) and li.3 0.17 (li_space), each with its own case" \
        ring_cont_inset  "margin: ring contacts stop 0.20 short of each inner corner, above licon.2 0.17 and mcon ct.2 0.19; the contact strips of two sides then stay 0.26 apart in x and in y" \
        strap_w          "a routing width chosen above the minimum (met1.1 / met2.1 0.14: m1_w, m2_w cases)" \
        m4_strap_w       "a routing width chosen above the minimum (met4.1 0.30: m4_w case)" \
        mim_bot_ext      "floorplan: the bottom-plate extension that hosts a via2 row; its limits are capm_m3_enc, capm_via2_space and the via2 enclosures, each with its own case" \
        mim_gap          "derived margin: capm.11 1.34 (capm_m3_space) + met3.3d 0.4 (m3_wide_space), both with their own case, plus margin" \
        node_stack_off   "floorplan: distance of a via stack from the pair's outline, above every spacing of the layers in the stack" \
        mim_ccov         "the kit generator's top-contact coverage (percent), not a distance" \
        ring_strap_gap   "derived margin: met1.2 0.14 (m1_space) and met2.2 0.14 (m2_space) between pads, plus margin" \
        row_dev_gap      "derived margin: met1.2 0.14 (m1_space) plus margin" \
        gate_stub_max    "an upper bound chosen to keep a stub under the decks' 3 um wide-metal class (met1.3b); not a minimum the drawings sit at" \
        chan_margin      "derived margin: met2.2, the n-well enclosure 0.18 (nwell_enc_tap) and diff/tap.11 0.13 (ptap_to_nwell), each with its own case, plus margin" \
        cell_space       "floorplan margin above met1.2/met2.2 0.14 and met3.2 0.3 (m1_space, m2_space, m3_space)" \
        chan_pitch       "floorplan pitch: a via pad of the met3/met4 minimum area plus met3.2/met4.2 0.3 (m3_min_area, m3_space and the met4 cases), plus margin" \
        chan_w           "a routing width chosen above the minimum (met2.1 0.14, met3.1 0.30: m2_w, m3_w cases)" \
        rail_w           "a routing width chosen above the minimum (m2_w, m3_w, m4_w cases)" \
        feed_w           "a routing width chosen above the minimum (met4.1 0.30: m4_w case)" \
        pin_len          "pin stub length, no design rule" \
        edge_margin      "floorplan clearance from the cell outline, no design rule inside a cell"]
}
