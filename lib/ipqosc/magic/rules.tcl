# rules.tcl -- ipqosc Magic layout support for sky130A: the ruleset every
# layout script draws from, and the shared drawing procs (tap/guard rings,
# vias, straps, pins, device generation and placement).
#
# Sourced inside Magic (magic -dnull ... layout_main.tcl).  All distances are
# in microns.  Drawing code takes every spacing and enclosure from the
# ruleset by name (no bare spacing numbers), in the style of the kit's
# sky130A.tcl: [dict merge $ruleset $defaults $params].

namespace eval ::ipqosc::mag {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable ruleset [dict create]

    # --- grid -------------------------------------------------------------
    dict set ruleset grid             0.005  ;# manufacturing grid: every coordinate snaps to it

    # --- kit generator geometry (values the MOS generator uses; sky130A.tcl) ---
    dict set ruleset contact_size     0.17   ;# licon / mcon cut size
    dict set ruleset poly_surround    0.08   ;# poly surrounds poly contact
    dict set ruleset diff_surround    0.06   ;# diffusion surrounds diffusion contact
    dict set ruleset gate_to_diffcont 0.145  ;# gate edge to diffusion contact centre
    dict set ruleset gate_extension   0.13   ;# poly end-cap beyond the gate (side without contact)
    dict set ruleset diff_extension   0.29   ;# diffusion beyond the gate (source/drain length)
    dict set ruleset mcon_m1_enc      0.03   ;# met1 surround of mcon, all sides (met1.4)
    dict set ruleset mcon_m1_enc_dir  0.06   ;# met1 surround of mcon in one direction (met1.5)
    dict set ruleset poly_cont_lmin   0.33   ;# shortest L with an in-gate poly contact (licon 0.17 + 2 x 0.08)

    # --- front end --------------------------------------------------------
    dict set ruleset diff_space       0.27   ;# diffusion to diffusion spacing (diff/tap.3)
    dict set ruleset tap_to_dev       0.34   ;# tap ring to device bounding box (diff/tap.3 0.27, diff/tap.9 0.34, li 0.17)
    dict set ruleset tap_w            0.29   ;# tap ring width: licon 0.17 + 2 x 0.06 tap surround
    dict set ruleset ring_cont_inset  0.20   ;# ring contacts stop this far from each inner corner (licon.2 0.17, mcon.2 0.19)
    dict set ruleset nwell_enc_tap    0.18   ;# n-well surrounds N+ tap (diff/tap.10)
    dict set ruleset nwell_enc_pdiff  0.18   ;# n-well surrounds P+ diffusion (diff/tap.8)
    dict set ruleset ptap_to_nwell    0.13   ;# P+ tap to n-well spacing (diff/tap.11)
    dict set ruleset ndiff_to_nwell   0.34   ;# N+ diffusion to n-well spacing (diff/tap.9)
    dict set ruleset nwell_space      1.27   ;# n-well to n-well spacing, different nets (nwell.2a)
    dict set ruleset dnwell_nw_out    0.40   ;# n-well ring overlaps deep n-well outside its edge (nwell.5a)
    dict set ruleset dnwell_nw_in     1.03   ;# n-well ring overlaps deep n-well inside its edge (nwell.7)
    dict set ruleset dnwell_to_nwell  4.50   ;# deep n-well to unrelated n-well spacing (dnwell.7 / nwell.7)
    dict set ruleset dnwell_min_w     3.00   ;# deep n-well minimum width (dnwell.2)

    # --- local interconnect and metals -------------------------------------
    dict set ruleset li_space         0.17   ;# li to li spacing (li.3)
    dict set ruleset m1_w             0.14   ;# met1 minimum width (met1.1)
    dict set ruleset m1_space         0.14   ;# met1 spacing (met1.2)
    dict set ruleset m2_w             0.14   ;# met2 minimum width (met2.1)
    dict set ruleset m2_space         0.14   ;# met2 spacing (met2.2)
    dict set ruleset m3_w             0.30   ;# met3 minimum width (met3.1)
    dict set ruleset m3_space         0.30   ;# met3 spacing (met3.2)
    dict set ruleset m3_wide_space    0.40   ;# met3 spacing next to met3 wider than 3 um (met3.3d)
    dict set ruleset m4_w             0.30   ;# met4 minimum width (met4.1)
    dict set ruleset m4_space         0.30   ;# met4 spacing (met4.2)
    dict set ruleset m4_wide_space    0.40   ;# met4 spacing next to met4 wider than 3 um (met4.5b)
    dict set ruleset m1_min_area      0.083  ;# met1 minimum area (met1.6)
    dict set ruleset m2_min_area      0.0676 ;# met2 minimum area (met2.6)
    dict set ruleset m3_min_area      0.24   ;# met3 minimum area (met3.6)
    dict set ruleset m4_min_area      0.24   ;# met4 minimum area (met4.4a)
    dict set ruleset strap_w          0.50   ;# routing strap width used for every met1/met2 net strap
    dict set ruleset m4_strap_w       2.00   ;# met4 strap width joining MiM top plates

    # --- vias (Magic contact sizes include the via-to-metal enclosure) -----
    dict set ruleset via1_size        0.26   ;# Magic via1 minimum size (via.1a + 2 x via.4a)
    dict set ruleset via1_bot_enc     0.03   ;# met1 around via1 (via.5a - via.4a)
    dict set ruleset via1_top_enc     0.03   ;# met2 around via1 (met2.5 - met2.4)
    dict set ruleset via2_size        0.28   ;# Magic via2 minimum size (via2.1a + 2 x via2.4)
    dict set ruleset via2_bot_enc     0.045  ;# met2 around via2 (via2.4a - via2.4)
    dict set ruleset via2_top_enc     0.025  ;# met3 around via2 (met3.4)
    dict set ruleset via3_size        0.32   ;# Magic via3 minimum size (via3.1 + 2 x via3.4)
    dict set ruleset via3_bot_enc     0.03   ;# met3 around via3 (via3.5 - via3.4)
    dict set ruleset via3_top_enc     0.005  ;# met4 around via3 (met4.3 - via3.4)

    # --- poly resistor (res_xhigh_po) -------------------------------------
    dict set ruleset xres_space       0.48   ;# strip to strip (xpc edges): the kit generator's spacing of its nx strips
    dict set ruleset xres_to_diff     0.48   ;# xhrpoly/xpc to diffusion or tap (poly.9)

    # --- MiM capacitor (cap_mim_m3_1) --------------------------------------
    dict set ruleset capm_space       0.84   ;# MiM cap to MiM cap spacing (capm.2a)
    dict set ruleset capm_m3_enc      0.14   ;# met3 bottom plate surrounds the MiM cap (capm.3; the kit generator keeps 0.2)
    dict set ruleset capm_plate_space 1.20   ;# separate bottom plates, (capm AND met3) grown by capm_m3_enc, spacing (capm.2b, KLayout deck)
    dict set ruleset capm_m3_space    1.34   ;# MiM cap to unrelated met3 spacing (capm.11)
    dict set ruleset capm_via2_space  0.10   ;# MiM cap to via2 spacing (capm.8)
    dict set ruleset mim_bot_ext      1.00   ;# bottom-plate met3 sheet extension that hosts the avss via2 row
    dict set ruleset mim_gap          2.50   ;# node via stack to MiM bottom-plate sheet (capm.11 1.34 + met3.3d 0.4, margin)
    dict set ruleset node_stack_off   1.00   ;# node via stack distance from the resistor pair's outline
    dict set ruleset mim_ccov         10     ;# top-plate contact coverage, % of the plate width (kit generator's ccov):
                                             ;# a narrow met4 strap keeps met4 off the met3 bottom plate, whose
                                             ;# overlap Magic extracts as node-avss capacitance (capm shields it in silicon)

    # --- row / channel floorplan (conveyors: cells/ccii/ccii.tcl) ------------
    dict set ruleset ring_strap_gap   0.34   ;# tap ring inner edge to the nearest met2 strap row (via1 met1 pads 0.14 off the
                                             ;# ring's met1 (met1.2), the ring's via1/via2 met2 pads 0.14 off a row (met2.2), margin)
    dict set ruleset row_dev_gap      0.20   ;# met2 strap row to a generated device's bounding box (keeps the row's via1 met1
                                             ;# pads below the generator's poly-contact met1 pads: met1.2 0.14, margin)
    dict set ruleset gate_stub_max    1.00   ;# widest met1 gate stub below a poly-contact pad (long gates: keeps the stub and the
                                             ;# pad under met1.3b's 3 um wide-metal class, whose spacing 0.28 the S/D stripes do not keep)
    dict set ruleset chan_margin      0.50   ;# ring outer edge to the nearest channel track (met2.2 to the ring's via pads,
                                             ;# the pfet row's n-well 0.18 beyond its ring, diff/tap.11 0.13 to the nfet ring)

    # --- the oscillator top (cells/mosc_osc/mosc_osc.tcl) ------------------
    dict set ruleset dnwell_space     6.30   ;# deep n-well to deep n-well spacing (dnwell.3): the resistor row's pairs
    dict set ruleset cell_space       1.00   ;# a placed own cell's outline to the top's routing and to the next cell
                                             ;# (their rings' met1 and via pads: met1.2/met2.2 0.14, met3.2 0.3, margin)
    dict set ruleset chan_pitch       1.00   ;# top-level track pitch: a via2/via3 pad (0.5, the met3/met4 minimum area)
                                             ;# plus the met3/met4 spacing 0.3, margin
    dict set ruleset chan_w           0.40   ;# width of a signal track of the top (met3 vertical, met2 horizontal)
    dict set ruleset rail_w           1.00   ;# width of the top's supply tracks (avdd, avss, agnd)
    dict set ruleset feed_w           1.00   ;# width of the met4 feeds from the channel to the MiM block

    # --- pins --------------------------------------------------------------
    dict set ruleset pin_len          0.60   ;# length of a pin stub at the cell edge
    dict set ruleset edge_margin      0.30   ;# clearance of routing from the cell outline
}

# ::ipqosc::mag::rules --
#   The ruleset dict.
# Arguments:
#   none
# Results:
#   dict of rule name -> value (um)
proc ::ipqosc::mag::rules {} {
    variable ruleset
    return $ruleset
}

# ::ipqosc::mag::snapv --
#   Snap a length to the manufacturing grid.
# Arguments:
#   v     value in um
#   mode  round (default), up or down
# Results:
#   the snapped value in um (formatted)
proc ::ipqosc::mag::snapv {v {mode round}} {
    variable ruleset
    set g [dict get $ruleset grid]
    set n [expr {$v / $g}]
    switch -- $mode {
        up      { set n [expr {ceil($n - 1e-6)}] }
        down    { set n [expr {floor($n + 1e-6)}] }
        default { set n [expr {round($n)}] }
    }
    return [format %.3f [expr {$n * $g}]]
}

# ::ipqosc::mag::setbox --
#   Set Magic's box to a rectangle given in um (snapped to the grid).
# Arguments:
#   x1 y1 x2 y2   corners in um
# Results:
#   none
proc ::ipqosc::mag::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snapv $x1]um [snapv $y1]um [snapv $x2]um [snapv $y2]um
}

# ::ipqosc::mag::rect --
#   Paint one or more layers over a rectangle.
# Arguments:
#   layers        Magic layer name or list of names
#   x1 y1 x2 y2   rectangle in um
# Results:
#   the rectangle
proc ::ipqosc::mag::rect {layers x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    foreach l $layers { paint $l }
    return [list $x1 $y1 $x2 $y2]
}

# ::ipqosc::mag::grow --
#   Grow (or shrink, d < 0) a rectangle on all sides.
# Arguments:
#   r   rectangle {x1 y1 x2 y2}
#   d   amount in um
# Results:
#   the new rectangle
proc ::ipqosc::mag::grow {r d} {
    lassign $r x1 y1 x2 y2
    return [list [- $x1 $d] [- $y1 $d] [+ $x2 $d] [+ $y2 $d]]
}

# ::ipqosc::mag::cbox --
#   Rectangle of size w x h centred on (x, y).
# Arguments:
#   x y   centre in um
#   w h   size in um
# Results:
#   rectangle {x1 y1 x2 y2}
proc ::ipqosc::mag::cbox {x y w h} {
    set x [snapv $x]
    set y [snapv $y]
    return [list [- $x [/ $w 2.0]] [- $y [/ $h 2.0]] [+ $x [/ $w 2.0]] [+ $y [/ $h 2.0]]]
}

# ::ipqosc::mag::via --
#   Draw a via of one level centred on (x, y) with the metal enclosures of
#   the ruleset on both layers.  The cut area is at least the minimum size
#   and grows to w x h (Magic arrays the cuts).
# Arguments:
#   level   1 (met1-met2), 2 (met2-met3) or 3 (met3-met4); "c" for mcon (li-met1)
#   x y     centre in um
#   w h     optional cut-area size (default: minimum)
#   botpad  0 to skip the lower metal pad (landing on a tap ring's met1,
#           which already encloses the via along the ring)
# Results:
#   the outer rectangle of the two metal pads
proc ::ipqosc::mag::via {level x y {w 0} {h 0} {botpad 1}} {
    variable ruleset
    set r $ruleset
    switch -- $level {
        c { set cut mcon; set bot li; set top m1
            set s [dict get $r contact_size]; set eb 0; set et [dict get $r mcon_m1_enc] }
        1 { set cut via1; set bot m1; set top m2
            set s [dict get $r via1_size]; set eb [dict get $r via1_bot_enc]; set et [dict get $r via1_top_enc] }
        2 { set cut via2; set bot m2; set top m3
            set s [dict get $r via2_size]; set eb [dict get $r via2_bot_enc]; set et [dict get $r via2_top_enc] }
        3 { set cut via3; set bot m3; set top m4
            set s [dict get $r via3_size]; set eb [dict get $r via3_bot_enc]; set et [dict get $r via3_top_enc] }
        default { error "ipqosc::mag::via: unknown level $level" }
    }
    set w [max $w $s]
    set h [max $h $s]
    set c [cbox $x $y $w $h]
    set rb [grow $c $eb]
    set rt [grow $c $et]
    # Pad width never below the metal's minimum width.
    foreach {nm rr} [list bot $rb top $rt] {
        set lay [set $nm]
        set minw [expr {$lay eq "m3" ? [dict get $r m3_w] : ($lay eq "m4" ? [dict get $r m4_w] : 0)}]
        # a lone pad also meets the layer's minimum area (square pad)
        if {[dict exists $r ${lay}_min_area]} {
            set minw [max $minw [snapv [sqrt [dict get $r ${lay}_min_area]] up]]
            set minw [expr {2 * [snapv [/ $minw 2.0] up]}]
        }
        lassign $rr a b c2 d
        if {$c2 - $a < $minw} { set rr [cbox $x $y $minw [- $d $b]] }
        lassign $rr a b c2 d
        if {$d - $b < $minw} { set rr [cbox $x $y [- $c2 $a] $minw] }
        if {$nm eq "bot" && !$botpad} { set rr $c }
        rect $lay {*}$rr
        set $nm $rr
    }
    rect $cut {*}$c
    lassign $bot a1 b1 c1 d1
    lassign $top a2 b2 c2 d2
    return [list [min $a1 $a2] [min $b1 $b2] [max $c1 $c2] [max $d1 $d2]]
}

# ::ipqosc::mag::stack --
#   Via stack from one metal level to a higher one at one point.
# Arguments:
#   from to   metal levels (1..4)
#   x y       centre in um
# Results:
#   none
proc ::ipqosc::mag::stack {from to x y} {
    for {set l $from} {$l < $to} {incr l} {
        via $l $x $y
    }
}

# ::ipqosc::mag::tap_ring --
#   Draw a closed tap guard ring (tap diffusion, licon, li, mcon and a met1
#   ring) around an inner clear rectangle.
# Arguments:
#   kind    p (P+ tap, psd/psc) or n (N+ tap, nsd/nsc)
#   inner   rectangle {x1 y1 x2 y2} the ring encloses (its inner edge)
# Results:
#   outer rectangle of the ring
proc ::ipqosc::mag::tap_ring {kind inner} {
    variable ruleset
    set r $ruleset
    set tw  [dict get $r tap_w]
    set cs  [dict get $r contact_size]
    set ci  [dict get $r ring_cont_inset]
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    lassign $inner ix1 iy1 ix2 iy2
    lassign [grow $inner $tw] ox1 oy1 ox2 oy2
    set half [/ $tw 2.0]
    # side rectangles: bottom, top, left, right (full corners on bottom/top)
    set sides [list \
        bottom [list $ox1 $oy1 $ox2 $iy1] \
        top    [list $ox1 $iy2 $ox2 $oy2] \
        left   [list $ox1 $iy1 $ix1 $iy2] \
        right  [list $ix2 $iy1 $ox2 $iy2]]
    foreach {side rr} $sides {
        rect m1 {*}$rr
        rect [list $diff li] {*}$rr
    }
    # contact and mcon strips on the ring centre line, short of the corners
    set cy1 [- $iy1 $half]; set cy2 [+ $iy2 $half]
    set cx1 [- $ix1 $half]; set cx2 [+ $ix2 $half]
    set hc [/ $cs 2.0]
    set strips [list \
        bottom [list [+ $ix1 $ci] [- $cy1 $hc] [- $ix2 $ci] [+ $cy1 $hc]] \
        top    [list [+ $ix1 $ci] [- $cy2 $hc] [- $ix2 $ci] [+ $cy2 $hc]] \
        left   [list [- $cx1 $hc] [+ $iy1 $ci] [+ $cx1 $hc] [- $iy2 $ci]] \
        right  [list [- $cx2 $hc] [+ $iy1 $ci] [+ $cx2 $hc] [- $iy2 $ci]]]
    foreach {side rr} $strips {
        rect $cont {*}$rr
        rect mcon {*}$rr
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

# ::ipqosc::mag::pin --
#   Paint a pin stub, label it with the net name and make it a port.
# Arguments:
#   name    net name (spec name: node, agnd, vc, vcb, avdd, avss)
#   layer   metal layer of the stub
#   rr      rectangle {x1 y1 x2 y2}
#   index   port order index
# Results:
#   none
proc ::ipqosc::mag::pin {name layer rr index} {
    rect $layer {*}$rr
    setbox {*}$rr
    label $name c $layer
    port make $index
    port use signal
    port class bidirectional
    if {$name in {avdd}} { port use power }
    if {$name in {avss agnd}} { port use ground }
}

# ::ipqosc::mag::netlabel --
#   A plain (non-port) net label on a shape, so internal nets keep a name.
# Arguments:
#   name    net name
#   layer   layer under the label
#   rr      rectangle
# Results:
#   none
proc ::ipqosc::mag::netlabel {name layer rr} {
    setbox {*}$rr
    label $name c $layer
}

# ::ipqosc::mag::read_params --
#   Read a .params file: a Tcl dict with # comment lines.
# Arguments:
#   file   path of the .params file
# Results:
#   the parameter dict
proc ::ipqosc::mag::read_params {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} { continue }
        append body $line \n
    }
    set d [dict create {*}$body]
    return $d
}

# ::ipqosc::mag::root --
#   Project root (IPQOSC_ROOT, else three levels above this file).
# Results:
#   absolute path
proc ::ipqosc::mag::root {} {
    variable here
    if {[info exists ::env(IPQOSC_ROOT)] && $::env(IPQOSC_ROOT) ne ""} {
        return [file normalize $::env(IPQOSC_ROOT)]
    }
    return [file normalize [file join $here .. .. ..]]
}
set ::ipqosc::mag::here [file dirname [file normalize [info script]]]

# ::ipqosc::mag::device --
#   Generate (once) a kit device cell with the kit generator and return its
#   name.  The kit's own _check normalises the parameters first.
# Arguments:
#   dev     kit device name, e.g. sky130_fd_pr__nfet_01v8_lvt
#   params  generator parameters (w l nf ...)
# Results:
#   the generated cell name
proc ::ipqosc::mag::device {dev params} {
    variable generated
    set p [magic::gencell_defaults $dev sky130 $params]
    if {[info commands ::sky130::${dev}_check] ne ""} {
        catch {set p [::sky130::${dev}_check $p]}
    }
    set base ${dev}_[magic::get_gencell_hash $p]
    # Magic's gencell hash (toolkit.tcl get_gencell_hash) folds the values
    # alone into 30 bits: two parameter sets can share a name (a top that
    # builds several cells in one process met it). A name already made here
    # for other parameters takes a suffix _1, _2, ...
    set gname $base
    set k 0
    while {[info exists generated($gname)] && $generated($gname) ne $p} {
        incr k
        set gname ${base}_$k
    }
    if {[info exists generated($gname)]} { return $gname }
    if {$gname eq $base} {
        if {[cellname list exists $gname] == 0 || [cellname list exists $gname] eq ""} {
            set gname [magic::gencell_makecell sky130::$dev {*}$p]
        }
    } else {
        # the kit generator's own steps (gencell_makecell) under the suffixed name
        suspendall
        cellname create $gname
        pushstack $gname
        ::sky130::${dev}_draw $p
        property library sky130
        property gencell $dev
        property parameters $p
        popstack
        resumeall
    }
    set generated($gname) $p
    return $gname
}

# ::ipqosc::mag::place --
#   Place an instance of a cell with its bounding-box lower-left at (x, y)
#   and give it an instance name.
# Arguments:
#   cell    cell name
#   inst    instance name
#   x y     lower-left in um
# Results:
#   the instance bounding box {x1 y1 x2 y2} in um
proc ::ipqosc::mag::place {cell inst x y} {
    setbox $x $y $x $y
    set i [getcell $cell]
    select cell $i
    identify $inst
    set b [box values]
    set out {}
    foreach v $b { lappend out [format %.3f [expr {$v * [cif scale out]}]] }
    select clear
    return $out
}

# ::ipqosc::mag::shift --
#   Move everything in the edit cell by (dx, dy).
# Arguments:
#   dx dy   offsets in um
# Results:
#   none
proc ::ipqosc::mag::shift {dx dy} {
    select top cell
    select area
    foreach {d pos neg} [list $dx e w $dy n s] {
        set v [snapv [expr {abs($d)}]]
        if {$v == 0} { continue }
        move [expr {$d > 0 ? $pos : $neg}] ${v}um
    }
    select clear
}

# ::ipqosc::mag::cellsize --
#   Bounding box of a cell definition (um).
# Arguments:
#   cell   cell name
# Results:
#   {x1 y1 x2 y2}
proc ::ipqosc::mag::cellsize {cell} {
    pushstack $cell
    select top cell
    set b [box values]
    popstack
    set out {}
    foreach v $b { lappend out [format %.3f [expr {$v * [cif scale out]}]] }
    return $out
}

# ::ipqosc::mag::layer_bbox --
#   Bounding box of some layers inside a cell definition (um, cell
#   coordinates), e.g. a generated transistor's diffusion.
# Arguments:
#   cell    cell name
#   layers  comma-separated Magic layer list
# Results:
#   {x1 y1 x2 y2}
proc ::ipqosc::mag::layer_bbox {cell layers} {
    pushstack $cell
    select top cell
    select area $layers
    set b [select bbox]
    select clear
    popstack
    set out {}
    foreach v $b { lappend out [format %.3f [expr {$v * [cif scale out]}]] }
    return $out
}

# ::ipqosc::mag::make_cell --
#   Build one own cell from its layout script and .params file (subcells
#   first, by the cell script itself), leaving the current edit cell as it
#   was.  A cell already built in this Magic process is reused.
# Arguments:
#   cell    cell name (cells/<cell>/<cell>.tcl and .params)
#   extra   parameter overrides (dict)
# Results:
#   the cell name (its draw result: [cellinfo cell])
proc ::ipqosc::mag::make_cell {cell {extra {}}} {
    variable built
    if {[info exists built($cell)]} { return $cell }
    set dir [file join [root] cells $cell]
    source [file join $dir $cell.tcl]
    set params [dict merge [read_params [file join $dir $cell.params]] $extra]
    set prev [cellname list self]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set built($cell) [::ipqosc::mag::draw_$cell $params]
    if {$prev ne "" && $prev ne "(UNNAMED)" && $prev ne $cell} { load $prev }
    return $cell
}

# ::ipqosc::mag::cellinfo --
#   What a cell's draw proc returned (outline, pins) when make_cell built it.
# Arguments:
#   cell   cell name
# Results:
#   the dict
proc ::ipqosc::mag::cellinfo {cell} {
    variable built
    return $built($cell)
}

# ::ipqosc::mag::carry_ties --
#   A placed subcell's tie declarations (its draw result's ties) in the
#   parent's coordinates, for a parent that declares its subcells' ties.
#   place never rotates or mirrors, so the move is the translation from the
#   subcell's bounding box to the placed instance's.
# Arguments:
#   cell    subcell built by make_cell in this process
#   bbox    the instance's bounding box in the parent (what place returned)
#   netmap  dict subcell net -> parent net; a net not in it is an error
#           (a tie must reach a pin the parent has)
# Results:
#   list of {net x y} (um)
proc ::ipqosc::mag::carry_ties {cell bbox netmap} {
    set info [cellinfo $cell]
    if {![dict exists $info ties]} { return {} }
    lassign [cellsize $cell] cx1 cy1
    set dx [expr {[lindex $bbox 0] - $cx1}]
    set dy [expr {[lindex $bbox 1] - $cy1}]
    set out {}
    foreach t [dict get $info ties] {
        lassign $t net x y
        if {![dict exists $netmap $net]} {
            error "carry_ties: $cell's tie net '$net' maps to no net of the parent"
        }
        lappend out [list [dict get $netmap $net] [format %.3f [expr {$x + $dx}]] \
                         [format %.3f [expr {$y + $dy}]]]
    }
    return $out
}

# ::ipqosc::mag::save_own --
#   Save every cell created in this process (file path "default") into the
#   current folder; kit library cells are never written.
# Results:
#   list of saved cell names
proc ::ipqosc::mag::save_own {{top {}}} {
    set saved {}
    if {$top eq ""} { set top [cellname list self] }
    # cells reachable from the top cell
    set todo [list $top]
    set used [list $top]
    while {[llength $todo]} {
        set c [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach k [cellname list children $c] {
            if {$k ni $used} { lappend used $k; lappend todo $k }
        }
    }
    foreach c $used {
        if {$c eq "(UNNAMED)"} { continue }
        set fp [cellname list filepath $c]
        if {$fp ne "default" && [file normalize $fp] ne [file normalize [pwd]]} { continue }
        set pdk ""
        catch {set pdk [file normalize $::env(PDK_ROOT)]}
        if {$pdk ne "" && [string first $pdk [file normalize $fp]] == 0} { continue }
        lappend saved $c
    }
    # writeall with an explicit cell list writes only these cells
    if {[llength $saved]} { writeall force {*}$saved }
    return $saved
}
