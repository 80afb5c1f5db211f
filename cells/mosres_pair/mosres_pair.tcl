# mosres_pair.tcl -- Magic layout script of the tunable grounded MOS
# resistor (node to agnd): an lvt nfet in an isolated p-well (body agnd,
# deep n-well tied to avdd through its n-well ring) and an lvt pfet in an
# n-well on agnd; ndum dummies on each side of each device, a closed tap
# ring around each row, and a p-substrate tap ring on avss around the pair.
#
# Floorplan (lower-left 0,0):  bottom row nfet (gates on the outer side,
# node strap on the inner side), 4.5 um deep-n-well gap, top row pfet
# (mirrored).  met1: device straps and rings; met2: nets between rows and
# pins (vc bottom edge, vcb top edge, node and avss right edge, agnd and
# avdd left edge).
#
# Ties (declared to the tie check, lib/ipqosc/ties.tcl): the nfet's p-tap
# ring in the isolated p-well -> agnd, the deep n-well's n-tap ring -> avdd,
# the pfet's n-tap ring -> agnd, the outer substrate p-tap ring -> avss; each
# declared by a point on the middle of the ring's left side.

namespace eval ::ipqosc::mag {
    # Defaults of this cell; the .params file overrides them.
    variable mosres_pair_defaults [dict create \
        nfet sky130_fd_pr__nfet_01v8_lvt \
        pfet sky130_fd_pr__pfet_01v8_lvt \
        wn 1.0 ln 1.0 nfn 1 wp 2.0 lp 1.0 nfp 1 ndum 1]
}

# ::ipqosc::mag::mos_row --
#   Generate and place one device row: ndum dummies, the active device,
#   ndum dummies, with their metal straps (no ring).  Gates are on the
#   outer side (bottom for side=bot, top for side=top); the drain (node)
#   strap is on the inner side.
# Arguments:
#   p      merged parameter dict (rules + defaults + params)
#   dev    kit device name
#   w      total active width, l gate length, nf active fingers
#   side   bot (row below the centre: gates at its bottom) or top
#   x0 y0  lower-left of the row's device bounding boxes
#   tag    instance-name tag (N or P)
# Results:
#   dict with: box (devices bbox), gate (active gate strap rect),
#   strap (node met2 strap rect), xc (active centre x), inner/outer
#   (y of the band edges the ring must clear), sd (stripe list)
proc ::ipqosc::mag::mos_row {p dev w l nf side x0 y0 tag} {
    set ndum [dict get $p ndum]
    set wf   [snapv [expr {double($w) / $nf}]]
    # the kit generator would silently raise a size below its minimum
    set kd [::sky130::${dev}_defaults]
    if {$wf < [dict get $kd wmin] || $l < [dict get $kd lmin]} {
        error "mosres_pair: $dev W/finger=$wf L=$l below the kit minimum W=[dict get $kd wmin] L=[dict get $kd lmin]"
    }
    if {$l < [dict get $p poly_cont_lmin]} {
        error "mosres_pair: L=$l below [dict get $p poly_cont_lmin] (gate contact inside the gate length)"
    }
    if {$side eq "bot"} { set gp {topc 0 botc 1} } else { set gp {topc 1 botc 0} }
    set common [list w $wf l $l guard 0 {*}$gp]
    # The nfet sits in an isolated p-well: let the generator paint p-well
    # around its diffusion so the body is the well (agnd), not the substrate.
    if {![string match *pfet* $dev]} { lappend common dev_sub_type pwell }
    set act [device $dev [list {*}$common nf $nf]]
    set dum ""
    if {$ndum > 0} { set dum [device $dev [list {*}$common nf $ndum]] }

    set cs   [dict get $p contact_size]
    set ps   [dict get $p poly_surround]
    set ds   [dict get $p diff_surround]
    set g2d  [dict get $p gate_to_diffcont]
    set gext [dict get $p gate_extension]
    set dext [dict get $p diff_extension]
    set enc  [dict get $p mcon_m1_enc]
    set sw   [dict get $p strap_w]
    set gap  [dict get $p diff_space]
    set pitch [expr {$l + 2.0 * $g2d}]
    set sd0   [max [expr {$dext - $g2d}] [expr {$ds + $cs / 2.0}]]
    set encd  [dict get $p mcon_m1_enc_dir]
    set t2d   [dict get $p tap_to_dev]
    set sdhw  [expr {$cs / 2.0 + $enc}]           ;# half width of an S/D met1 stripe
    set pad   [expr {[dict get $p via1_size] + 2 * [dict get $p via1_bot_enc]}]

    # place: dummies | active | dummies
    set devs {}
    set x $x0
    if {$ndum > 0} {
        lappend devs dum [place $dum XD${tag}1 $x $y0]
        set x [expr {[lindex $devs end 2] + $gap}]
    }
    lappend devs act [place $act XM${tag} $x $y0]
    set abox [lindex $devs end]
    if {$ndum > 0} {
        set x [expr {[lindex $abox 2] + $gap}]
        lappend devs dum [place $dum XD${tag}2 $x $y0]
    }
    lassign [lindex $devs 1] bx1 by1
    lassign [lindex $devs end] - - bx2 by2
    set bh [expr {$by2 - $by1}]
    # diffusion of each generated cell relative to its bounding box (the
    # pfet generator paints its n-well around the diffusion)
    if {[string match *pfet* $dev]} { set dl pdiff,pdc,pfet,pfetlvt } else { set dl ndiff,ndc,nfet,nfetlvt }
    foreach c [list $act $dum] {
        if {$c eq ""} { continue }
        set cb [cellsize $c]
        set db [layer_bbox $c $dl]
        set doff($c) [list [- [lindex $db 0] [lindex $cb 0]] [- [lindex $db 1] [lindex $cb 1]]]
    }

    # y of the gate-contact row centre and of the diffusion (gate) span
    set gy1 [expr {$by1 + [lindex $doff($act) 1]}]
    set gy2 [expr {$gy1 + $wf}]
    if {$side eq "bot"} {
        set gc  [expr {$by1 + $ps + $cs / 2.0}]
        set sdend_out $gy1 ;# stripe end on the gate side
        set sdend_in  $gy2
        set strap [list $bx1 $by2 $bx2 [expr {$by2 + $sw}]]
        set inner [expr {$by2 + $sw + $t2d}]
        set outer [expr {$by1 - $sw - $t2d}]
        set gstrap_y [list [expr {$gc + $cs / 2.0 + $enc - $sw}] [expr {$gc + $cs / 2.0 + $enc}]]
    } else {
        set gc  [expr {$by2 - $ps - $cs / 2.0}]
        set sdend_out $gy2
        set sdend_in  $gy1
        set strap [list $bx1 [expr {$by1 - $sw}] $bx2 $by1]
        set inner [expr {$by1 - $sw - $t2d}]
        set outer [expr {$by2 + $sw + $t2d}]
        set gstrap_y [list [expr {$gc - $cs / 2.0 - $enc}] [expr {$gc - $cs / 2.0 - $enc + $sw}]]
    }
    set strap_yc [expr {([lindex $strap 1] + [lindex $strap 3]) / 2.0}]
    set ghh [expr {$cs / 2.0 + $enc}]             ;# half height of a gate-contact met1 pad

    set drains {}
    set result [dict create]
    foreach {kind bb} $devs {
        lassign $bb dx1 dy1 dx2 dy2
        set dx1 [expr {$dx1 + [lindex $doff([expr {$kind eq "act" ? $act : $dum}]) 0]}]
        set nfk [expr {$kind eq "act" ? $nf : $ndum}]
        for {set k 0} {$k <= $nfk} {incr k} {
            set sx [expr {$dx1 + $sd0 + $k * $pitch}]
            set isdrain [expr {$kind eq "act" && ($k % 2) == 1}]
            if {$isdrain} {
                # drain: stripe runs to the node strap, via1 onto met2
                rect m1 [- $sx $sdhw] [min $sdend_in $strap_yc] [+ $sx $sdhw] [max $sdend_in $strap_yc]
                via 1 $sx $strap_yc
                lappend drains $sx
            } else {
                # source / dummy S/D: stripe runs through the strap band to the ring (agnd)
                rect m1 [- $sx $sdhw] [min $sdend_in $inner] [+ $sx $sdhw] [max $sdend_in $inner]
            }
        }
        # gate pads of this device
        set gx1 [expr {$dx1 + $sd0 + $g2d + $l / 2.0}]
        set ghw [expr {($l - 2 * $ps) / 2.0 + $encd}]
        if {$kind eq "act"} {
            set gxl [expr {$gx1 - $ghw}]
            set gxr [expr {$gx1 + ($nf - 1) * $pitch + $ghw}]
            rect m1 $gxl [lindex $gstrap_y 0] $gxr [lindex $gstrap_y 1]
            set gate [list $gxl [lindex $gstrap_y 0] $gxr [lindex $gstrap_y 1]]
            dict set result xc [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
        } else {
            # dummy gates run straight out to the ring (agnd)
            for {set k 0} {$k < $nfk} {incr k} {
                set gx [expr {$gx1 + $k * $pitch}]
                rect m1 [- $gx $ghw] [min $gc $outer] [+ $gx $ghw] [max $gc $outer]
            }
        }
    }
    # node strap (met2) over the drain vias and the row centre
    set xc [dict get $result xc]
    set xs [concat $drains $xc]
    set strap [list [expr {[min {*}$xs] - $sw / 2.0}] [lindex $strap 1] \
                   [expr {[max {*}$xs] + $sw / 2.0}] [lindex $strap 3]]
    rect m2 {*}$strap
    dict set result box [list $bx1 $by1 $bx2 $by2]
    dict set result gate $gate
    dict set result strap $strap
    dict set result inner $inner
    dict set result outer $outer
    dict set result bh $bh
    return $result
}

# ::ipqosc::mag::draw_mosres_pair --
#   Draw the MOS-resistor pair into the current edit cell.
# Arguments:
#   params  dict from mosres_pair.params
# Results:
#   dict: outline {0 0 w h}, pins {name {x1 y1 x2 y2} ...},
#   ties {{net x y} ...} (a point on each tap ring and the net it must
#   reach; um)
proc ::ipqosc::mag::draw_mosres_pair {params} {
    variable mosres_pair_defaults
    set p [dict merge [rules] $mosres_pair_defaults $params]
    set tw   [dict get $p tap_w]
    set t2d  [dict get $p tap_to_dev]
    set sw   [dict get $p strap_w]
    set pinl [dict get $p pin_len]

    # Rows are first drawn at a provisional origin, then the whole cell is
    # moved so that the outer ring's lower-left is at 0,0.
    set n [mos_row $p [dict get $p nfet] [dict get $p wn] [dict get $p ln] [dict get $p nfn] bot 0 0 N]
    lassign [dict get $n box] nx1 ny1 nx2 ny2
    set nxc [dict get $n xc]

    # nfet ring stack: p-tap ring (agnd) in the isolated p-well, deep n-well,
    # its n-well ring with the avdd n-tap ring.
    set A    [list [- $nx1 $t2d] [dict get $n outer] [+ $nx2 $t2d] [dict get $n inner]]
    set P    [grow $A $tw]
    set nwin [grow $P [dict get $p ptap_to_nwell]]
    set Dn   [grow $nwin [dict get $p dnwell_nw_in]]
    set nwout [grow $Dn [dict get $p dnwell_nw_out]]
    set Vin  [grow $nwin [dict get $p nwell_enc_tap]]

    # pfet row above, its deep-n-well spacing kept
    set py0 [expr {[lindex $Dn 3] + [dict get $p dnwell_to_nwell] + [dict get $p nwell_enc_tap] \
                   + $tw + $t2d + $sw}]
    # provisional placement to learn the pfet row's width, then centre it
    set pw [cellsize [device [dict get $p pfet] [list w [snapv [expr {double([dict get $p wp]) / [dict get $p nfp]}]] l [dict get $p lp] guard 0 topc 1 botc 0 nf [dict get $p nfp]]]]
    set pdum 0
    if {[dict get $p ndum] > 0} {
        set pdw [cellsize [device [dict get $p pfet] [list w [snapv [expr {double([dict get $p wp]) / [dict get $p nfp]}]] l [dict get $p lp] guard 0 topc 1 botc 0 nf [dict get $p ndum]]]]
        set pdum [expr {2 * ([lindex $pdw 2] - [lindex $pdw 0] + [dict get $p diff_space])}]
    }
    set prow_w [expr {[lindex $pw 2] - [lindex $pw 0] + $pdum}]
    set px0 [expr {$nxc - $prow_w / 2.0}]
    set px0 [snapv $px0]
    set pr [mos_row $p [dict get $p pfet] [dict get $p wp] [dict get $p lp] [dict get $p nfp] top $px0 $py0 P]
    lassign [dict get $pr box] px1 py1 px2 py2
    set pxc [dict get $pr xc]
    set B   [list [- $px1 $t2d] [dict get $pr inner] [+ $px2 $t2d] [dict get $pr outer]]
    set N   [grow $B $tw]
    set nwp [grow $N [dict get $p nwell_enc_tap]]

    # outer p-substrate ring (avss)
    set ux1 [min [lindex $nwout 0] [lindex $nwp 0]]
    set ux2 [max [lindex $nwout 2] [lindex $nwp 2]]
    set U   [grow [list $ux1 [lindex $nwout 1] $ux2 [lindex $nwp 3]] [dict get $p ptap_to_nwell]]
    set O   [grow $U $tw]
    lassign $O ox1 oy1 ox2 oy2

    # ---- wells --------------------------------------------------------------
    rect dnwell {*}$Dn
    rect pwell {*}$nwin
    foreach rr [list \
        [list [lindex $nwout 0] [lindex $nwout 1] [lindex $nwout 2] [lindex $nwin 1]] \
        [list [lindex $nwout 0] [lindex $nwin 3] [lindex $nwout 2] [lindex $nwout 3]] \
        [list [lindex $nwout 0] [lindex $nwin 1] [lindex $nwin 0] [lindex $nwin 3]] \
        [list [lindex $nwin 2] [lindex $nwin 1] [lindex $nwout 2] [lindex $nwin 3]]] {
        rect nwell {*}$rr
    }
    rect nwell {*}$nwp

    # ---- tap rings ----------------------------------------------------------
    tap_ring p $A
    tap_ring n $Vin
    tap_ring n $B
    tap_ring p $U
    # tie declarations: the middle of each ring's left side (on the tap)
    set ties {}
    foreach {net inner} [list agnd $A avdd $Vin agnd $B avss $U] {
        lassign $inner ix1 iy1 ix2 iy2
        lappend ties [list $net [expr {$ix1 - $tw / 2.0}] [expr {($iy1 + $iy2) / 2.0}]]
    }

    # ---- nets ---------------------------------------------------------------
    set v1 [expr {[dict get $p via1_size] + 2 * [dict get $p via1_bot_enc]}]
    # node: met2 spine between the two node straps, pin on the right edge
    set yg [expr {([lindex $nwout 3] + [lindex $nwp 1]) / 2.0}]
    set ns [dict get $n strap]
    set ps [dict get $pr strap]
    set spx [expr {($nxc + $pxc) / 2.0}]
    rect m2 [- $nxc [/ $sw 2.0]] [lindex $ns 1] [+ $nxc [/ $sw 2.0]] $yg
    rect m2 [- $pxc [/ $sw 2.0]] $yg [+ $pxc [/ $sw 2.0]] [lindex $ps 3]
    rect m2 [min $nxc $pxc] [- $yg [/ $sw 2.0]] [max $nxc $pxc] [+ $yg [/ $sw 2.0]]
    set node_pin [list [- $ox2 $pinl] [- $yg [/ $sw 2.0]] $ox2 [+ $yg [/ $sw 2.0]]]
    rect m2 [max $nxc $pxc] [- $yg [/ $sw 2.0]] $ox2 [+ $yg [/ $sw 2.0]]

    # vc: via1 on the nfet gate strap, met2 down to the bottom edge
    lassign [dict get $n gate] g1 g2 g3 g4
    set gyc [expr {($g2 + $g4) / 2.0}]
    via 1 $nxc $gyc
    rect m2 [- $nxc [/ $sw 2.0]] $oy1 [+ $nxc [/ $sw 2.0]] $gyc
    set vc_pin [list [- $nxc [/ $sw 2.0]] $oy1 [+ $nxc [/ $sw 2.0]] [+ $oy1 $pinl]]

    # vcb: via1 on the pfet gate strap, met2 up to the top edge
    lassign [dict get $pr gate] g1 g2 g3 g4
    set gyc [expr {($g2 + $g4) / 2.0}]
    via 1 $pxc $gyc
    rect m2 [- $pxc [/ $sw 2.0]] $gyc [+ $pxc [/ $sw 2.0]] $oy2
    set vcb_pin [list [- $pxc [/ $sw 2.0]] [- $oy2 $pinl] [+ $pxc [/ $sw 2.0]] $oy2]

    # agnd: met2 link from the p-tap ring's top side to the pfet n-tap ring's
    # bottom side, near their left ends; pin on the left edge
    set xl [expr {[max [lindex $P 0] [lindex $N 0]] + $tw + $sw}]
    set ya [expr {([lindex $A 3] + [lindex $P 3]) / 2.0}]
    set yb [expr {([lindex $N 1] + [lindex $B 1]) / 2.0}]
    via 1 $xl $ya 0 0 0
    via 1 $xl $yb 0 0 0
    rect m2 [- $xl [/ $sw 2.0]] $ya [+ $xl [/ $sw 2.0]] $yb
    rect m2 $ox1 [- $yg [/ $sw 2.0]] [+ $xl [/ $sw 2.0]] [+ $yg [/ $sw 2.0]]
    set agnd_pin [list $ox1 [- $yg [/ $sw 2.0]] [+ $ox1 $pinl] [+ $yg [/ $sw 2.0]]]

    # avdd: via1 on the deep-n-well tap ring's left side, met2 to the left edge
    set yv [expr {([lindex $Vin 1] + [lindex $Vin 3]) / 2.0}]
    set xv [expr {[lindex $Vin 0] - $tw / 2.0}]
    via 1 $xv $yv 0 0 0
    rect m2 $ox1 [- $yv [/ $sw 2.0]] $xv [+ $yv [/ $sw 2.0]]
    set avdd_pin [list $ox1 [- $yv [/ $sw 2.0]] [+ $ox1 $pinl] [+ $yv [/ $sw 2.0]]]

    # avss: via1 on the outer ring's right side at the nfet row, met2 stub
    set ys $yv
    set xs [expr {$ox2 - $v1 / 2.0}]
    via 1 $xs $ys 0 0 0
    set avss_pin [list [- $ox2 $pinl] [- $ys [/ $sw 2.0]] $ox2 [+ $ys [/ $sw 2.0]]]

    # ---- pins ---------------------------------------------------------------
    set i 1
    foreach {nm rr} [list node $node_pin agnd $agnd_pin vc $vc_pin vcb $vcb_pin avdd $avdd_pin avss $avss_pin] {
        pin $nm m2 $rr $i
        incr i
    }

    # ---- move the outline's lower-left to 0,0 -------------------------------
    shift [expr {-$ox1}] [expr {-$oy1}]
    set pins [dict create]
    foreach {nm rr} [list node $node_pin agnd $agnd_pin vc $vc_pin vcb $vcb_pin avdd $avdd_pin avss $avss_pin] {
        lassign $rr a b c d
        dict set pins $nm [list [- $a $ox1] [- $b $oy1] [- $c $ox1] [- $d $oy1]]
    }
    set ties [lmap t $ties {
        lassign $t net x y
        list $net [format %.3f [- $x $ox1]] [format %.3f [- $y $oy1]]
    }]
    return [dict create outline [list 0 0 [- $ox2 $ox1] [- $oy2 $oy1]] pins $pins ties $ties]
}
