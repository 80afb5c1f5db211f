# rows.tcl -- the device-row drawing of ipqosc's Magic layouts: a plan of
# lib/ipqosc/magic/rowplan.tcl (units of kit generator arrays with their
# dummies) drawn as two rows of guard-ringed units around a met2 routing
# channel. The conveyors (cells/ccii/ccii.tcl) and the amplitude control
# (cells/mosc_agc/mosc_agc.tcl) draw their devices with it. Sourced inside
# Magic after rules.tcl.
#
# Floorplan (the caller moves the lower-left to 0,0 with rows_finish):
#
#   +-- n-well per rail of the pfet units ---------------------------+
#   |  pfet row: units left to right, a new n-well per new rail       |  gates on top
#   +------------------------------------------------------------------+
#   |  routing channel: one met2 track per net (left-edge packed),     |
#   |  signal pins at the left edge; east nets run on to the right edge |
#   +------------------------------------------------------------------+
#   |  nfet row: units left to right on one p-tap ladder (avss)        |  gates below
#   +------------------------------------------------------------------+
#
# Every unit is a row of kit generator cells (its segments) inside a
# closed tap ring (tap_ring): the units of the nfet row share their sides
# (one P+ ladder on avss); neighbouring pfet units on one rail share an N+
# ladder in one n-well on that rail; a pfet unit on another rail has its
# own n-well, ring and ladder (n-well spacing to the last).
# Layers: met1 S/D stripes run from each diffusion contact column towards
# the channel; met1 gate stubs run from each poly-contact pad away from it.
# A stripe or stub on the unit's rail (and every dummy's) runs on into the
# ring's met1; every other one ends on the met2 strap row of its net
# (via1), one row per net and unit, spanning the unit.  Each strap row
# reaches its net's channel track by a met3 riser (via2 at both ends; every
# riser of the cell at its own x, allocated earliest-deadline-first inside
# its unit).  A ring whose rail is no supply pin has a riser too.  avss and
# avdd are pins on the nfet ladder's bottom side and the avdd ladder's top
# side.
#
# Ties (declared to the tie check): each unit's ring, a point on the middle
# of its left side, on the unit's rail.

# ::ipqosc::mag::rows_measure --
#   Generate (once) the kit cell of one segment and measure it.
# Arguments:
#   p     merged parameter dict
#   seg   segment dict (model l wf nf)
#   kind  n (gate contacts below) or p (gate contacts on top)
# Results:
#   dict cell w h (bounding box size), sd {x1 y1 x2 y2} and pc {...}
#   (diffusion- and poly-contact extents relative to the bounding box's
#   lower-left), x0 (first stripe centre, relative), pitch
proc ::ipqosc::mag::rows_measure {p seg kind} {
    set dev [dict get $seg model]
    set l [dict get $seg l]
    if {[dict exists $seg res]} { return [rows_measure_res $p $seg $kind] }
    set wf [snapv [dict get $seg wf]]
    set kd [::sky130::${dev}_defaults]
    if {$wf < [dict get $kd wmin] || $l < [dict get $kd lmin]} {
        error "rows: $dev W/finger=$wf L=$l below the kit minimum W=[dict get $kd wmin] L=[dict get $kd lmin]"
    }
    if {$l < [dict get $p poly_cont_lmin]} {
        error "rows: L=$l below [dict get $p poly_cont_lmin] (gate contact inside the gate length)"
    }
    if {$kind eq "n"} { set gp {topc 0 botc 1} } else { set gp {topc 1 botc 0} }
    set cell [device $dev [list w $wf l $l nf [dict get $seg nf] guard 0 {*}$gp]]
    set cb [cellsize $cell]
    lassign $cb bx1 by1 bx2 by2
    set rel {}
    foreach {k layers} {sd ndc,pdc pc pc} {
        lassign [layer_bbox $cell $layers] a b c d
        dict set rel $k [list [- $a $bx1] [- $b $by1] [- $c $bx1] [- $d $by1]]
    }
    set cs [dict get $p contact_size]
    set pitch [expr {$l + 2 * [dict get $p gate_to_diffcont]}]
    set x0 [expr {[lindex [dict get $rel sd] 0] + $cs / 2.0}]
    set xl [expr {[lindex [dict get $rel sd] 2] - $cs / 2.0}]
    if {abs($x0 + [dict get $seg nf] * $pitch - $xl) > 0.002} {
        error "rows: $cell: stripes from $x0 to $xl do not match pitch $pitch x [dict get $seg nf]"
    }
    return [dict create cell $cell w [- $bx2 $bx1] h [- $by2 $by1] sd [dict get $rel sd] \
                pc [dict get $rel pc] x0 $x0 pitch $pitch]
}

# ::ipqosc::mag::rows_measure_res --
#   Generate (once) the kit cell of a poly-resistor strip (a segment with
#   res 1: one terminal on the channel side, its stripes net, one on the far
#   side, its gates net) and measure it: the met1 pads of its two heads
#   stand for the diffusion contact (sd) and the poly contact (pc).
# Results:
#   as rows_measure, with x0 and gx0 (the pads' centre x, relative),
#   ghw ghh (the far pad's half width and half height), pitch 0
proc ::ipqosc::mag::rows_measure_res {p seg kind} {
    set dev [dict get $seg model]
    set l [dict get $seg l]
    set kd [::sky130::${dev}_defaults]
    if {$l < [dict get $kd lmin]} {
        error "rows: $dev L=$l below the kit minimum L=[dict get $kd lmin]"
    }
    set cell [device $dev [list l $l guard 0]]
    lassign [cellsize $cell] bx1 by1 bx2 by2
    set ym [expr {($by1 + $by2) / 2.0}]
    set pads {}
    foreach {y1 y2} [list $ym $by2 $by1 $ym] {
        pushstack $cell
        box values [snapv $bx1]um [snapv $y1]um [snapv $bx2]um [snapv $y2]um
        select area m1
        set b [select bbox]
        select clear
        popstack
        set sc [cif scale out]
        lassign [lmap v $b {expr {$v * $sc}}] a c d e
        lappend pads [list [- $a $bx1] [- $c $by1] [- $d $bx1] [- $e $by1]]
    }
    # the channel-side pad: the top one for the nfet row (devices stand with
    # their top on the channel side), the bottom one for the pfet row
    lassign $pads top bot
    if {$kind ne "n"} { lassign [list $bot $top] top bot }
    lassign $top a b c d
    lassign $bot e f g h
    return [dict create cell $cell w [- $bx2 $bx1] h [- $by2 $by1] sd $top pc $bot \
                x0 [expr {($a + $c) / 2.0}] gx0 [expr {($e + $g) / 2.0}] \
                ghw [expr {($g - $e) / 2.0}] ghh [expr {($h - $f) / 2.0}] pitch 0 res 1]
}

# ::ipqosc::mag::rows_gaps --
#   A unit's ring-to-device gap and its gap between segments: the MOS
#   ones (tap_to_dev, diff_space), or, for a unit of poly-resistor strips,
#   the resistor's spacing to the tap's diffusion and to the next strip.
# Arguments:
#   p      merged parameter dict
#   meas   the unit's measured segments
# Results:
#   {ring-to-device gap, segment gap} (um)
proc ::ipqosc::mag::rows_gaps {p meas} {
    set t2d [dict get $p tap_to_dev]
    set dsp [dict get $p diff_space]
    foreach m $meas {
        if {[dict exists $m res]} {
            set t2d [max $t2d [dict get $p xres_to_diff]]
            set dsp [max $dsp [dict get $p xres_space]]
        }
    }
    return [list $t2d $dsp]
}

# ::ipqosc::mag::rows_nets --
#   Strap-row nets of a unit: S/D stripe nets and gate nets other than the
#   rail, in order of first appearance.
# Results:
#   {sdnets gnets}
proc ::ipqosc::mag::rows_nets {u} {
    set sd {}
    set g {}
    set rail [dict get $u rail]
    foreach seg [dict get $u segs] {
        set skip [concat [list $rail] [expr {[dict exists $seg bridge] ? [dict get $seg bridge] : {}}]]
        foreach n [dict get $seg stripes] { if {$n ni $skip && $n ni $sd} { lappend sd $n } }
        foreach n [dict get $seg gates]   { if {$n ni $skip && $n ni $g} { lappend g $n } }
    }
    return [list $sd $g]
}

# ::ipqosc::mag::draw_rows --
#   Draw a row plan into the current edit cell (lower-left not yet moved).
# Arguments:
#   p      merged parameter dict (ruleset, the cell's defaults and params)
#   plan   the row plan (rowplan.tcl)
#   pins   the cell's pins in port order
#   east   nets whose channel track runs on to the rows' right edge (the
#          caller routes them on from there)
# Results:
#   dict pins {name {x1 y1 x2 y2} ...} (every pin of pins with a stub:
#   signal pins on the channel's left edge, avss and avdd on the ladders;
#   not yet made ports), ties {{net x y} ...}, east {net {x y} ...} (the
#   right end of each east net's track, its centre line), right (the rows'
#   right edge), bottom, top (the rows' outer y), chan {y1 y2} (the
#   channel), rings {{row unit inner} ...} (each unit's ring, its inner
#   rectangle) (um)
proc ::ipqosc::mag::draw_rows {p plan pins {east {}}} {
    set tw   [dict get $p tap_w]
    set t2d  [dict get $p tap_to_dev]
    set sw   [dict get $p strap_w]
    set m2s  [dict get $p m2_space]
    set m3s  [dict get $p m3_space]
    set rsg  [dict get $p ring_strap_gap]
    set rdg  [dict get $p row_dev_gap]
    set dsp  [dict get $p diff_space]
    set cs   [dict get $p contact_size]
    set ps   [dict get $p poly_surround]
    set encd [dict get $p mcon_m1_enc_dir]
    set enc  [dict get $p mcon_m1_enc]
    set nwe  [dict get $p nwell_enc_tap]
    set pinl [dict get $p pin_len]
    set rpitch [expr {$sw + $m3s}]        ;# riser pitch (met3 strap width + met3.2)
    set tpitch [expr {$sw + $m2s}]        ;# strap row / track pitch (met2 strap width + met2.2)
    set sdhw [expr {$cs / 2.0 + $enc}]    ;# half width of a S/D met1 stripe
    set sigpins [lmap n $pins {expr {$n in {avdd avss} ? [continue] : $n}}]

    # ---- x floorplan: measure segments, size units ---------------------------
    # unit record: name kind rail segs meas sdnets gnets ix1 ix2 (inner x)
    set rows [dict create]
    foreach {row kind} {nrow n prow p} {
        set x [expr {$kind eq "n" ? 0 : $nwe}]
        set prevwell ""
        set ulist {}
        foreach u [dict get $plan $row] {
            set meas [lmap seg [dict get $u segs] {rows_measure $p $seg $kind}]
            lassign [rows_nets $u] sdn gn
            set well [dict get $u rail]
            if {$prevwell ne "" && $well ne $prevwell} {
                # a new n-well (pfet row): its own ring, n-well spacing to the last
                set x [expr {$x + 2 * $nwe + [dict get $p nwell_space]}]
            }
            lassign [rows_gaps $p $meas] ut2d udsp
            set w [expr {2 * $ut2d - $udsp}]
            foreach m $meas { set w [expr {$w + [dict get $m w] + $udsp}] }
            # room for every riser of the unit (one per strap row, the ring's)
            set nr [expr {[llength $sdn] + [llength $gn] + 1}]
            set w [max $w [expr {2 * $rsg + ($nr + 1) * $rpitch}]]
            set w [snapv $w up]
            if {$prevwell eq "" || $well ne $prevwell} {
                set ix1 [expr {$x + $tw}]
            } else {
                set ix1 [expr {$x}]
            }
            set ix2 [expr {$ix1 + $w}]
            dict set u meas $meas
            dict set u sdnets $sdn
            dict set u gnets $gn
            dict set u ix1 $ix1
            dict set u ix2 $ix2
            lappend ulist $u
            set x [expr {$ix2 + $tw}]
            set prevwell $well
        }
        dict set rows $row $ulist
    }

    # ---- local y structure of a row (0 = far ring edge, up = towards the channel)
    set geo [dict create]
    foreach row {nrow prow} {
        set kg 0; set ksd 0; set hmax 0
        foreach u [dict get $rows $row] {
            set kg  [max $kg [llength [dict get $u gnets]]]
            set ksd [max $ksd [llength [dict get $u sdnets]]]
            foreach m [dict get $u meas] { set hmax [max $hmax [dict get $m h]] }
        }
        set gtop [expr {$tw + $rsg + $kg * $sw + max(0, $kg - 1) * $m2s}]
        set ydbot [expr {$gtop + $rdg}]
        set ydtop [snapv [expr {$ydbot + $hmax}] up]
        set stop [expr {$ydtop + $rdg + $ksd * $sw + max(0, $ksd - 1) * $m2s}]
        set yi2 [expr {$stop + $rsg}]
        set grow {}
        for {set j 0} {$j < $kg} {incr j} {
            lappend grow [expr {$gtop - $j * $tpitch - $sw / 2.0}]
        }
        set srow {}
        for {set j 0} {$j < $ksd} {incr j} {
            lappend srow [expr {$ydtop + $rdg + $j * $tpitch + $sw / 2.0}]
        }
        dict set geo $row [dict create ydtop $ydtop yi1 $tw yi2 $yi2 H [+ $yi2 $tw] grow $grow srow $srow]
    }

    # ---- terminals (strap rows and ring risers) and riser x allocation ----------
    # terminal: net row ly a b (x interval of the riser centre)
    set terms {}
    set ringriser [dict create]
    foreach row {nrow prow} {
        set g [dict get $geo $row]
        foreach u [dict get $rows $row] {
            set a [expr {[dict get $u ix1] + $rsg + $sw / 2.0}]
            set b [expr {[dict get $u ix2] - $rsg - $sw / 2.0}]
            set j 0
            foreach n [dict get $u sdnets] {
                lappend terms [list $n $row [lindex [dict get $g srow] $j] $a $b [dict get $u name] sd]
                incr j
            }
            set j 0
            foreach n [dict get $u gnets] {
                lappend terms [list $n $row [lindex [dict get $g grow] $j] $a $b [dict get $u name] g]
                incr j
            }
        }
    }
    # a ring whose net is not a supply pin reaches the channel (the pair's
    # ta), and so does a supply ring whose net a strap row of another unit
    # carries (an nfet drain on avdd)
    set strapnets {}
    foreach t $terms { lappend strapnets [lindex $t 0] }
    foreach row {nrow prow} {
        set g [dict get $geo $row]
        foreach u [dict get $rows $row] {
            set r [dict get $u rail]
            if {($r in {avdd avss} && $r ni $strapnets) || [dict exists $ringriser $r]} { continue }
            dict set ringriser $r [dict get $u name]
            set a [expr {[dict get $u ix1] + $rsg + $sw / 2.0}]
            set b [expr {[dict get $u ix2] - $rsg - $sw / 2.0}]
            lappend terms [list $r $row [expr {[dict get $g H] - $tw / 2.0}] $a $b [dict get $u name] ring]
        }
    }
    # earliest deadline first: each riser at the lowest free x of its interval
    set used {}
    set placed {}
    foreach t [lsort -real -index 4 $terms] {
        lassign $t n row ly a b
        set x [snapv $a up]
        set ok 0
        while {$x <= $b + 1e-9} {
            set clash 0
            foreach u $used {
                if {abs($u - $x) < $rpitch - 1e-9} { set clash 1; set x [snapv [expr {$u + $rpitch}] up]; break }
            }
            if {!$clash} { set ok 1; break }
        }
        if {!$ok} { error "rows: no riser column left for $n in [lindex $t 5] ($a..$b um)" }
        lappend used $x
        lappend placed [linsert $t 3 $x]
    }
    # placed: net row ly x a b unit what

    # ---- channel tracks (left-edge packing) ------------------------------------
    set span [dict create]
    foreach t $placed {
        lassign $t n row ly x
        if {[dict exists $span $n]} {
            lassign [dict get $span $n] lo hi
            dict set span $n [list [min $lo $x] [max $hi $x]]
        } else {
            dict set span $n [list $x $x]
        }
    }
    foreach n $sigpins {
        if {![dict exists $span $n]} { error "rows: pin $n reaches no device" }
    }
    # the rows' right edge (the last unit's ring; a pfet unit's n-well beyond it)
    set xr 0
    foreach row {nrow prow} {
        set u [lindex [dict get $rows $row] end]
        set xr [max $xr [expr {[dict get $u ix2] + $tw + ($row eq "prow" ? $nwe : 0)}]]
    }
    foreach n $east {
        if {![dict exists $span $n]} { error "rows: east net $n reaches no device" }
    }
    dict for {n s} $span {
        lassign $s lo hi
        if {$n in $sigpins} {
            set lo 0.0
        } else {
            set lo [expr {$lo - $sw / 2.0}]
        }
        set hi [expr {$n in $east ? $xr : $hi + $sw / 2.0}]
        dict set span $n [list $lo $hi]
    }
    set trows {}     ;# right end of each track row
    set track [dict create]
    foreach n [lsort -command [list apply {{s a b} {
            expr {[lindex [dict get $s $a] 0] < [lindex [dict get $s $b] 0] ? -1 : 1}}} $span] [dict keys $span]] {
        lassign [dict get $span $n] lo hi
        set r -1
        for {set i 0} {$i < [llength $trows]} {incr i} {
            if {[lindex $trows $i] + $m2s <= $lo + 1e-9} { set r $i; break }
        }
        if {$r < 0} { set r [llength $trows]; lappend trows $hi } else { lset trows $r $hi }
        dict set track $n $r
    }
    set ntr [llength $trows]
    set Hn [dict get $geo nrow H]
    set Hp [dict get $geo prow H]
    set cm [dict get $p chan_margin]
    set yc0 $Hn
    set CH [expr {2 * $cm + $ntr * $sw + max(0, $ntr - 1) * $m2s}]
    set Ptop [expr {$yc0 + $CH + $Hp}]
    # y of a track row
    set trk_y {}
    for {set r 0} {$r < $ntr} {incr r} {
        lappend trk_y [expr {$yc0 + $cm + $r * $tpitch + $sw / 2.0}]
    }

    # local -> global y
    set gy [dict create nrow [list 0 1] prow [list $Ptop -1]]
    set Y [list apply {{gy row ly} { lassign [dict get $gy $row] b s; expr {$b + $s * $ly} }} $gy]
    set lrect [list apply {{Y row layer x1 ly1 x2 ly2} {
        ::ipqosc::mag::rect $layer $x1 [{*}$Y $row $ly1] $x2 [{*}$Y $row $ly2] }} $Y]

    # ---- devices, stripes, stubs, strap rows -----------------------------------
    set ties {}
    set rings {}
    foreach row {nrow prow} {
        set g [dict get $geo $row]
        set ydtop [dict get $g ydtop]
        set H [dict get $g H]
        foreach u [dict get $rows $row] {
            set kind [dict get $u kind]
            set rail [dict get $u rail]
            set sdn [dict get $u sdnets]
            set gn [dict get $u gnets]
            lassign [rows_gaps $p [dict get $u meas]] ut2d udsp
            set x [expr {[dict get $u ix1] + $ut2d}]
            set k 0
            set bpads [dict create]
            foreach seg [dict get $u segs] m [dict get $u meas] {
                set h [dict get $m h]
                # place: the bounding box's channel-side edge at local ydtop
                set gyb [expr {$kind eq "n" ? $ydtop - $h : $Ptop - $ydtop}]
                set inst X[lindex [dict get $seg devs] 0]
                if {![dict exists $seg dummy]} { set inst X[join [dict get $seg devs] _] }
                place [dict get $m cell] $inst [snapv $x] [snapv $gyb]
                set xb [snapv $x]
                # local y of a point given relative to the bounding box bottom
                set lyr [list apply {{kind ydtop h r} {
                    expr {$kind eq "n" ? $ydtop - $h + $r : $ydtop - $r}}} $kind $ydtop $h]
                lassign [dict get $m sd] sx1 sy1 sx2 sy2
                set ledge [max [{*}$lyr $sy1] [{*}$lyr $sy2]]   ;# contact edge on the channel side
                lassign [dict get $m pc] qx1 qy1 qx2 qy2
                set lgc [{*}$lyr [expr {($qy1 + $qy2) / 2.0}]]
                set l [dict get $seg l]
                set pitch [dict get $m pitch]
                set x0 [expr {$xb + [dict get $m x0]}]
                set ghw [min [expr {($l - 2 * $ps) / 2.0 + $encd}] [expr {[dict get $p gate_stub_max] / 2.0}]]
                set ghh [expr {$cs / 2.0 + $enc}]
                set isres [dict exists $m res]
                if {$isres} {
                    # a resistor strip: its stripe starts in its pad, its far pad is the stub's
                    set ghw [dict get $m ghw]
                    set ghh [dict get $m ghh]
                    set ledge [{*}$lyr [expr {($sy1 + $sy2) / 2.0}]]
                }
                set bridge [expr {[dict exists $seg bridge] ? [dict get $seg bridge] : {}}]
                # S/D stripes
                set i 0
                foreach n [dict get $seg stripes] {
                    set sx [expr {$x0 + $i * $pitch}]
                    if {$n in $bridge} {
                        dict lappend bpads $n [list $sx [{*}$lyr [expr {($sy1 + $sy2) / 2.0}]] [/ [- $sx2 $sx1] 2.0] [/ [- $sy2 $sy1] 2.0]]
                    } elseif {$n eq $rail} {
                        {*}$lrect $row m1 [- $sx $sdhw] $ledge [+ $sx $sdhw] [- $H [/ $tw 2.0]]
                    } else {
                        set ly [lindex [dict get $g srow] [lsearch -exact $sdn $n]]
                        {*}$lrect $row m1 [- $sx $sdhw] $ledge [+ $sx $sdhw] $ly
                        via 1 $sx [{*}$Y $row $ly]
                    }
                    incr i
                }
                # gate stubs from the poly-contact pads away from the channel
                set i 0
                foreach n [dict get $seg gates] {
                    set gx [expr {$x0 + [dict get $p gate_to_diffcont] + $l / 2.0 + $i * $pitch}]
                    if {$isres} { set gx [expr {$xb + [dict get $m gx0]}] }
                    if {$n in $bridge} {
                        dict lappend bpads $n [list $gx $lgc $ghw $ghh]
                    } elseif {$n eq $rail} {
                        {*}$lrect $row m1 [- $gx $ghw] [/ $tw 2.0] [+ $gx $ghw] [+ $lgc $ghh]
                    } else {
                        set ly [lindex [dict get $g grow] [lsearch -exact $gn $n]]
                        {*}$lrect $row m1 [- $gx $ghw] $ly [+ $gx $ghw] [+ $lgc $ghh]
                        via 1 $gx [{*}$Y $row $ly]
                    }
                    incr i
                }
                set x [expr {$xb + [dict get $m w] + $udsp}]
                incr k
            }
            # bridges: the pads of a split resistor's internal node joined in met1
            dict for {n pl} $bpads {
                if {[llength $pl] != 2} { error "rows: bridge net $n of unit [dict get $u name] has [llength $pl] pad(s), wants 2" }
                lassign [lindex $pl 0] xa ya hwa hha
                lassign [lindex $pl 1] xb2 yb hwb hhb
                if {abs($ya - $yb) > 1e-6} { error "rows: bridge net $n joins pads at different heights ($ya, $yb)" }
                {*}$lrect $row m1 [min [- $xa $hwa] [- $xb2 $hwb]] [- $ya $hha] [max [+ $xa $hwa] [+ $xb2 $hwb]] [+ $ya $hha]
            }
            # strap rows across the unit
            set a [expr {[dict get $u ix1] + $rsg}]
            set b [expr {[dict get $u ix2] - $rsg}]
            foreach n $sdn ly [lrange [dict get $g srow] 0 [expr {[llength $sdn] - 1}]] {
                {*}$lrect $row m2 $a [- $ly [/ $sw 2.0]] $b [+ $ly [/ $sw 2.0]]
            }
            foreach n $gn ly [lrange [dict get $g grow] 0 [expr {[llength $gn] - 1}]] {
                {*}$lrect $row m2 $a [- $ly [/ $sw 2.0]] $b [+ $ly [/ $sw 2.0]]
            }
            # the unit's ring (inner rectangle), global
            set inner [list [dict get $u ix1] [{*}$Y $row $tw] [dict get $u ix2] [{*}$Y $row [- $H $tw]]]
            lassign $inner a b c d
            set inner [list $a [min $b $d] $c [max $b $d]]
            lappend rings [list $row $u $inner]
        }
    }

    # ---- rings, wells, ties -------------------------------------------------------
    set wells [dict create]
    foreach r $rings {
        lassign $r row u inner
        set kind [dict get $u kind]
        # nfets in a P+ ring, pfets in an N+ ring
        set outer [tap_ring [expr {$kind eq "n" ? "p" : "n"}] $inner]
        lassign $inner ix1 iy1 ix2 iy2
        lappend ties [list [dict get $u rail] [expr {$ix1 - $tw / 2.0}] [expr {($iy1 + $iy2) / 2.0}]]
        if {$kind eq "p"} {
            set wnet [dict get $u rail]
            if {[dict exists $wells $wnet]} {
                lassign [dict get $wells $wnet] a b c d
                lassign $outer e f g h
                dict set wells $wnet [list [min $a $e] [min $b $f] [max $c $g] [max $d $h]]
            } else {
                dict set wells $wnet $outer
            }
        }
    }
    dict for {wnet o} $wells {
        rect nwell {*}[grow $o $nwe]
    }

    # ---- risers, tracks, labels -------------------------------------------------
    foreach t $placed {
        lassign $t n row ly x a b un what
        set y0 [{*}$Y $row $ly]
        set y1 [lindex $trk_y [dict get $track $n]]
        if {$what eq "ring"} {
            via 1 $x $y0 0 0 0
        }
        via 2 $x $y0
        via 2 $x $y1
        rect m3 [- $x [/ $sw 2.0]] [min $y0 $y1] [+ $x [/ $sw 2.0]] [max $y0 $y1]
    }
    set pinrects [dict create]
    set labels [dict create]
    dict for {n r} $track {
        lassign [dict get $span $n] lo hi
        set y [lindex $trk_y $r]
        set rr [list $lo [- $y [/ $sw 2.0]] $hi [+ $y [/ $sw 2.0]]]
        rect m2 {*}$rr
        if {$n in $sigpins} {
            dict set pinrects $n [list $lo [- $y [/ $sw 2.0]] [+ $lo $pinl] [+ $y [/ $sw 2.0]]]
        } else {
            set lr [list [- $hi $pinl] [- $y [/ $sw 2.0]] $hi [+ $y [/ $sw 2.0]]]
            netlabel $n m2 $lr
            dict set labels $n $lr
        }
    }

    # ---- supply pins on the ladders ----------------------------------------------
    foreach {net row side} {avss nrow bottom avdd prow top} {
        set hit ""
        foreach r $rings {
            lassign $r rrow u inner
            if {$rrow eq $row && [dict get $u rail] eq $net} { set hit $inner; break }
        }
        if {$hit eq ""} { error "rows: no $net ring for the $net pin" }
        lassign $hit ix1 iy1 ix2 iy2
        set xp [expr {($ix1 + $ix2) / 2.0}]
        if {$side eq "bottom"} {
            set rr [list [- $xp [/ $sw 2.0]] [- $iy1 $tw] [+ $xp [/ $sw 2.0]] $iy1]
        } else {
            set rr [list [- $xp [/ $sw 2.0]] $iy2 [+ $xp [/ $sw 2.0]] [+ $iy2 $tw]]
        }
        via 1 $xp [expr {([lindex $rr 1] + [lindex $rr 3]) / 2.0}] 0 0 0
        rect m2 {*}$rr
        dict set pinrects $net $rr
    }

    set eastends [dict create]
    foreach n $east {
        dict set eastends $n [list $xr [lindex $trk_y [dict get $track $n]]]
    }
    return [dict create pins $pinrects ties $ties east $eastends right $xr bottom 0 top $Ptop \
                chan [list $yc0 [expr {$yc0 + $CH}]] rings $rings labels $labels]
}

# ::ipqosc::mag::rows_finish --
#   Make the pins ports (port order = pins), move the edit cell's
#   lower-left to 0,0 and give the draw proc's result.
# Arguments:
#   pins      the cell's pins in port order
#   pinrects  dict name -> stub rectangle (um, before the move)
#   ties      {{net x y} ...} (before the move)
#   labels    optional dict net -> rectangle of the internal nets' labels (before the move)
# Results:
#   dict outline {0 0 w h}, pins {name {x1 y1 x2 y2} ...}, ties {{net x y} ...},
#   labels {net {x1 y1 x2 y2} ...} (um; a parent names these nets by them)
proc ::ipqosc::mag::rows_finish {pins pinrects ties {labels {}}} {
    set i 1
    foreach n $pins {
        if {![dict exists $pinrects $n]} { error "rows: pin $n not drawn" }
        pin $n m2 [dict get $pinrects $n] $i
        incr i
    }
    select top cell
    set bb [box values]
    set sc [cif scale out]
    lassign [lmap v $bb {expr {$v * $sc}}] bx1 by1 bx2 by2
    select clear
    shift [expr {-$bx1}] [expr {-$by1}]
    set outpins [dict create]
    dict for {n rr} $pinrects {
        lassign $rr a b c d
        dict set outpins $n [list [- $a $bx1] [- $b $by1] [- $c $bx1] [- $d $by1]]
    }
    set ties [lmap t $ties {
        lassign $t net x y
        list $net [format %.3f [- $x $bx1]] [format %.3f [- $y $by1]]
    }]
    set outlabels [dict create]
    dict for {n rr} $labels {
        lassign $rr a b c d
        dict set outlabels $n [list [- $a $bx1] [- $b $by1] [- $c $bx1] [- $d $by1]]
    }
    return [dict create outline [list 0 0 [format %.3f [- $bx2 $bx1]] [format %.3f [- $by2 $by1]]] \
                pins $outpins ties $ties labels $outlabels]
}
