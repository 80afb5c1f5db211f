# agc_plan.tcl -- the amplitude control's devices and layout plan from its
# params, in plain Tcl (no package, no Magic command): the netlist writer
# (mosc_agc_size.tcl, in tclsh) and the layout script (mosc_agc.tcl, in
# Magic) both read the devices, resistors, capacitors and dummies from here,
# so the layout is drawn from the params, never from the netlist LVS
# compares it against.
#   ::ipqosc::agcplan::items     the netlist's items in order: comments,
#                                MOS devices, resistors, capacitors
#   ::ipqosc::agcplan::plan      the row plan (lib/ipqosc/magic/rowplan.tcl):
#                                units, arrays and their arrangement, dummies
#   ::ipqosc::agcplan::dummies   the layout's dummy devices (MOS and poly
#                                resistor) as netlist lines
#
# Matched groups and their arrangement (named in the sizing report):
#   steering   Ma, Mb (source iin) and the replica's Mar, Mbr (source sr):
#              one array A B Br Ar Ar Br B A (common centroid of all four,
#              the pairs on their two sources; the avdd drains of B and Br
#              shared), the vb replica diode MVB1 beside it
#   ibias      the tail MT and the replica's tail MTR (12 fingers each) with
#              the bias diode MB0 and its copy MB1: one array, the tails'
#              drain stripes dealt round-robin and mirrored (common
#              centroid), MB0 and MB1 on the end stripes; MB7 beside
#   rd         the reference MRD : MB5 (7 : 7 fingers) interdigitated in one
#              array A B B A A B B A ... B (each device one end stripe: the
#              centroids a fraction of a pitch apart), the reference output
#              MREF (1 finger) beside it
#   dn         the detector's 1:5 nfet mirror MNN : MNNO (10 : 2): MNNO on
#              both end stripes, MNN's five drain stripes between (common
#              centroid); sn: MNS, MNSO on the two ends of one array
#   bp         the bias mirror MB2 : MB3 (4 : 4) common centroid with MB6, MB4
#              on its end stripes; MBSV (the same device) beside
#   pr         the replica's pfet mirror MPR : MPO (4 : 4), common centroid
#   dp         the detector's pfet mirror MPP : MPPO (5 : 1) on one array,
#              MPPS beside; q: MPQ, MPQO on one array, MPQS beside
#   poly       R_z in three equal series segments, R_g and R_off side by side
#              in one resistor unit, strips of one width and orientation,
#              a dummy strip at each end
# Every unit has a dummy finger (or strip) at each end, all terminals on its
# rail. The rectifier's Mp has the n-well of its body (idet), the pfet
# replica diode MRP the n-well of its body (agnd).
namespace eval ::ipqosc::agcplan {}
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib ipqosc magic rowplan.tcl]

# ::ipqosc::agcplan::dev --  one MOS device dict: role's model, L and finger width, nf fingers.
proc ::ipqosc::agcplan::dev {p name d g s b role nf} {
    lassign [dict get $p devices $role] model l wf
    return [dict create name $name d $d g $g s $s b $b model $model l $l \
        w [::ipqosc::rowplan::snap [expr {$wf * $nf}]] nf $nf m 1]
}

# ::ipqosc::agcplan::resmodel --  the kit's fixed-width model of the poly resistor, e.g. sky130_fd_pr__res_xhigh_po_0p35.
proc ::ipqosc::agcplan::resmodel {p} {
    lassign [dict get $p res] rm rw
    return ${rm}_[string map {. p} [format %.2f $rw]]
}

# ::ipqosc::agcplan::items --
#   The amplitude control's netlist items in order.
# Results:
#   list of {c text} (a comment line), {m <device dict>} (MOS),
#   {r name a b body l} (poly resistor of resmodel), {k name top bot w l m} (MiM)
proc ::ipqosc::agcplan::items {p} {
    set md [dict get $p mdet]
    set nrd [dict get $p nrd]
    set o {}
    lappend o {c "bias: ibias diode, its pfet copy bp"}
    lappend o [list m [dev $p MB0 ibias ibias avss avss nb 3]]
    lappend o [list m [dev $p MB1 bp ibias avss avss nb 3]]
    lappend o [list m [dev $p MB2 bp bp avdd avdd pb 4]]
    lappend o {c "vb: the replica MVB1 (one steering finger at the balanced current) over vbs = agnd - I_r R_off"}
    lappend o [list m [dev $p MB3 vb bp avdd avdd pb [dict get $p kvb]]]
    lappend o [list m [dev $p MVB1 vb vb vbs avss nst 1]]
    lappend o [list m [dev $p MB7 vbs ibias avss avss nb [dict get $p n7]]]
    lappend o [list r ROFF agnd vbs avss [dict get $p l_off]]
    lappend o {c "gain control: the steering pair on the tail (stage 1's z- enters iin), Ma into iout"}
    lappend o [list m [dev $p MA iout vg iin avss nst [dict get $p nst]]]
    lappend o [list m [dev $p MB avdd vb iin avss nst [dict get $p nst]]]
    lappend o [list m [dev $p MT iin ibias avss avss nb [dict get $p nt]]]
    lappend o {c "replica (no signal): beta I_T through the pfet mirror into iout"}
    lappend o [list m [dev $p MAR pr vg sr avss nst [dict get $p nst]]]
    lappend o [list m [dev $p MBR avdd vb sr avss nst [dict get $p nst]]]
    lappend o [list m [dev $p MTR sr ibias avss avss nb [dict get $p nt]]]
    lappend o [list m [dev $p MPR pr pr avdd avdd pm 4]]
    lappend o [list m [dev $p MPO iout pr avdd avdd pm 4]]
    lappend o [list c "reference: one pb finger (I_q0) into $nrd ndp fingers (rd); one ndp finger out sinks I_ref = I_q0/$nrd from vagc"]
    lappend o [list m [dev $p MB6 rd bp avdd avdd pb 1]]
    lappend o [list m [dev $p MRD rd rd avss avss ndp $nrd]]
    lappend o {c "detector bias: vbn = agnd + Vgs, vbp = agnd - Vsg (replica diodes at I_q0 each, the pfet one's sink a copy of"}
    lappend o {c "rd: the two halves at the same current; the rectifier runs at I_q0/10)"}
    lappend o [list m [dev $p MB4 vbn bp avdd avdd pb 1]]
    lappend o [list m [dev $p MRN vbn vbn agnd avss nlr 10]]
    lappend o [list m [dev $p MRP vbp vbp agnd agnd plr 10]]
    lappend o [list m [dev $p MB5 vbp rd avss avss ndp $nrd]]
    lappend o [list c "full-wave rectifier: Mn passes idet's outflow, Mp its inflow; both mirrored 1:$md into vagc"]
    lappend o [list m [dev $p MN dp vbn idet avss nlr 1]]
    lappend o [list m [dev $p MP dn vbp idet idet plr 1]]
    lappend o [list m [dev $p MPP dp dp avdd avdd pdn $md]]
    lappend o [list m [dev $p MPPO vagc dp avdd avdd pdn 1]]
    # positive half: 1:5 nfet then 1:(m_det/5) pfet (m_det a multiple of 5), else 1:1 then 1:m_det
    if {$md % 5 == 0} { set n1 5; set n2 [expr {$md / 5}] } else { set n1 1; set n2 $md }
    lappend o [list m [dev $p MNN dn dn avss avss ndp [expr {2 * $n1}]]]
    lappend o [list m [dev $p MNNO q dn avss avss ndp 2]]
    lappend o [list m [dev $p MPQ q q avdd avdd pdp $n2]]
    lappend o [list m [dev $p MPQO vagc q avdd avdd pdp 1]]
    lappend o [list c "DC servo: C_s integrates (I_Mp - I_Mn)/$md (MPQS sources the inflow's copy, MNSO sinks the outflow's"]
    lappend o {c "through MPPS and MNS); Msv sinks the DC from idet against the pfet source MBSV"}
    lappend o [list m [dev $p MPQS vs q avdd avdd pdp 1]]
    lappend o [list m [dev $p MPPS sn dp avdd avdd pdn 1]]
    lappend o [list m [dev $p MNS sn sn avss avss ndp 1]]
    lappend o [list m [dev $p MNSO vs sn avss avss ndp 1]]
    lappend o [list m [dev $p MBSV idet bp avdd avdd psv 1]]
    lappend o [list m [dev $p MSV idet vs avss avss nsv 1]]
    lappend o [list m [dev $p MREF vagc rd avss avss ndp 1]]
    lappend o {c "start clamp: MCR (over vb, at I_h) sets the follower MCL's gate; vagc rests at vb - nUT ln(ratio)"}
    lappend o [list m [dev $p MBH vbh bp avdd avdd pbh 1]]
    lappend o [list m [dev $p MCR vbh vbh vb avss ncr [dict get $p ncr]]]
    lappend o [list m [dev $p MCL avdd vbh vagc avss ncl 1]]
    lappend o {c "loop filter: R_z + C_i, C_p across (MiM bottom plates on avss); the steering gates vg through R_g, C_g"}
    lappend o [list r RZ vagc vi avss [dict get $p l_z]]
    lappend o [list r RG vagc vg avss [dict get $p l_g]]
    foreach {n node} {ci vi cp vagc cg vg cs vs} {
        lassign [dict get $p caps $n] w l m
        lappend o [list k [string toupper $n] $node avss $w $l $m]
    }
    return $o
}

# ::ipqosc::agcplan::mos --  the MOS devices of items, by name (dict name -> device dict).
proc ::ipqosc::agcplan::mos {p} {
    set out [dict create]
    foreach it [items $p] {
        if {[lindex $it 0] eq "m"} { dict set out [dict get [lindex $it 1] name] [lindex $it 1] }
    }
    return $out
}

# ::ipqosc::agcplan::rseg --
#   The poly resistors as layout strips: R_z in nseg_z equal series
#   segments, the others one strip each, every strip of the kit's
#   fixed-width model at its length (0.005 um grid); the internal nodes of
#   a split resistor are <NAME>_1, <NAME>_2 ... (met1 bridges between
#   neighbouring strips: each strip's far end is its neighbour's far end,
#   ends alternate).
# Results:
#   list of segment dicts (rows.tcl's resistor segments): res 1, model,
#   l, nf 1, stripes {the channel-side terminal's net}, gates {the far
#   terminal's net}, owner and devs {strip name}, of (the resistor),
#   bridge (its internal nodes, joined in met1, no strap row)
proc ::ipqosc::agcplan::rseg {p} {
    set model [resmodel $p]
    set nz [expr {[dict exists $p nseg_z] ? [dict get $p nseg_z] : 3}]
    set out {}
    foreach it [items $p] {
        if {[lindex $it 0] ne "r"} { continue }
        lassign $it - name a b body l
        set n [expr {$name eq "RZ" ? $nz : 1}]
        set ls [format %.3f [expr {round($l / $n / 0.005) * 0.005}]]
        set nets [list $a]
        for {set k 1} {$k < $n} {incr k} { lappend nets ${name}_$k }
        lappend nets $b
        for {set k 0} {$k < $n} {incr k} {
            set x [lindex $nets $k]
            set y [lindex $nets [expr {$k + 1}]]
            # odd segments turn round: their channel-side end is the next node
            if {$k % 2} { lassign [list $y $x] x y }
            set dn [expr {$n > 1 ? "${name}_[expr {$k + 1}]" : $name}]
            lappend out [dict create res 1 model $model l $ls nf 1 stripes [list $x] gates [list $y] \
                owner [list $dn] devs [list $dn] of $name bridge [lrange $nets 1 end-1]]
        }
    }
    return $out
}

# ::ipqosc::agcplan::plan --
#   The row plan of the amplitude control (see the file header).
# Results:
#   dict nrow {unit ...} prow {unit ...} (rowplan.tcl)
proc ::ipqosc::agcplan::plan {p} {
    set ndum [expr {[dict exists $p ndum] ? [dict get $p ndum] : 1}]
    set D [mos $p]
    set pick [list apply {{D names} { lmap n $names { dict get $D $n } }} $D]
    set seg [list apply {{D names rail} { ::ipqosc::rowplan::segments [lmap n $names { dict get $D $n }] $rail }} $D]
    # nfet row (p-substrate, avss)
    set nunits {}
    lappend nunits [list nmir n avss [concat \
        [{*}$seg {MB0 MB1 MT MTR} avss] [{*}$seg {MB7} avss]]]
    set nst [dict get $p nst]
    if {$nst % 2} { error "agcplan: nf_st $nst must be even (the steering array mirrors half of each device's fingers)" }
    # A B Br Ar, nst/2 fingers each, then mirrored: 2 fingers each gives A B Br Ar Ar Br B A
    set order {}
    foreach n {MA MB MBR MAR} { lappend order {*}[lrepeat [expr {$nst / 2}] $n] }
    set order [concat $order [lreverse $order]]
    lappend nunits [list nst n avss [list \
        [::ipqosc::rowplan::ordered [{*}$pick {MA MB MBR MAR}] $order] \
        {*}[{*}$seg {MVB1} avss]]]
    set dno [concat MNNO [lrepeat [dict get [dict get $D MNN] nf] MNN] MNNO]
    # the reference pair MRD : MB5 (nrd fingers each): when nrd is odd, A (B B A A)... B
    # (each keeps one end stripe, centroids half a pitch apart over 2 nrd fingers)
    set nrd [dict get $p nrd]
    if {$nrd % 2} {
        set rdo MRD
        for {set k 0} {$k < ($nrd - 1) / 2} {incr k} { lappend rdo MB5 MB5 MRD MRD }
        lappend rdo MB5
        set rdseg [list [::ipqosc::rowplan::ordered [{*}$pick {MRD MB5}] $rdo]]
    } else {
        set rdseg [{*}$seg {MRD MB5} avss]
    }
    lappend nunits [list ndp n avss [concat \
        $rdseg [{*}$seg {MREF} avss] \
        [list [::ipqosc::rowplan::ordered [{*}$pick {MNN MNNO}] $dno]] \
        [{*}$seg {MNS MNSO} avss]]]
    lappend nunits [list nmisc n avss [concat \
        [{*}$seg {MRN} avss] [{*}$seg {MN} avss] [{*}$seg {MSV} avss] [{*}$seg {MCR} avss] [{*}$seg {MCL} avss]]]
    lappend nunits [list npoly n avss [rseg $p]]
    # pfet row: avdd units, then the n-wells of MRP (agnd) and Mp (idet)
    set punits {}
    lappend punits [list pbm p avdd [concat [{*}$seg {MB2 MB3 MB6 MB4} avdd] [{*}$seg {MBSV} avdd] [{*}$seg {MBH} avdd]]]
    lappend punits [list ppr p avdd [{*}$seg {MPR MPO} avdd]]
    lappend punits [list pdet p avdd [concat [{*}$seg {MPP MPPO} avdd] [{*}$seg {MPPS} avdd] \
        [{*}$seg {MPQ MPQO} avdd] [{*}$seg {MPQS} avdd]]]
    lappend punits [list prp p agnd [{*}$seg {MRP} agnd]]
    lappend punits [list pmp p idet [{*}$seg {MP} idet]]
    # every MOS device placed once, on its unit's rail as body
    set seen {}
    set res [dict create]
    foreach {row ulist} [list nrow $nunits prow $punits] {
        set out {}
        foreach u $ulist {
            lassign $u name kind rail segs
            foreach s $segs {
                if {[dict exists $s res]} { continue }
                foreach d [dict get $s devs] {
                    if {$d in $seen} { error "agcplan: $d placed twice" }
                    lappend seen $d
                    if {[dict get $D $d b] ne $rail} { error "agcplan: $d has body [dict get $D $d b], its unit $name is on $rail" }
                }
            }
            lappend out [unit $name $kind $rail $segs $ndum]
        }
        dict set res $row $out
    }
    foreach d [dict keys $D] {
        if {$d ni $seen} { error "agcplan: device $d has no place in the plan" }
    }
    return $res
}

# ::ipqosc::agcplan::unit --
#   A unit with its dummies: MOS units through rowplan::with_dummies; the
#   resistor unit with a dummy strip at each end (its neighbour's length,
#   both terminals on the rail).
proc ::ipqosc::agcplan::unit {name kind rail segs ndum} {
    if {![dict exists [lindex $segs 0] res]} {
        return [::ipqosc::rowplan::with_dummies $name $kind $rail $segs $ndum]
    }
    if {$ndum > 0} {
        set all {}
        foreach {end s} [list L [lindex $segs 0] R [lindex $segs end]] {
            set dn DUM[string toupper $name]$end
            lappend all [dict create res 1 model [dict get $s model] l [dict get $s l] nf 1 \
                stripes [list $rail] gates [list $rail] owner [list $dn] devs [list $dn] dummy 1]
        }
        set segs [concat [lrange $all 0 0] $segs [lrange $all 1 1]]
    }
    return [dict create name $name kind $kind rail $rail segs $segs]
}

# ::ipqosc::agcplan::dummies --
#   The layout's dummy devices as netlist lines (with a comment line): MOS
#   dummies (rowplan::dummies) and dummy resistor strips.
proc ::ipqosc::agcplan::dummies {p} {
    set pl [plan $p]
    set t ""
    foreach d [::ipqosc::rowplan::dummies [dict create nrow [lmap u [dict get $pl nrow] {
                expr {[dict exists [lindex [dict get $u segs] 0] res] ? [continue] : $u}}] prow [dict get $pl prow]]] {
        append t [::ipqosc::rowplan::line $d]\n
    }
    foreach u [dict get $pl nrow] {
        foreach s [dict get $u segs] {
            if {[dict exists $s res] && [dict exists $s dummy]} {
                set r [dict get $u rail]
                append t "X[lindex [dict get $s devs] 0] $r $r $r [dict get $s model] l=[::ipqosc::rowplan::num [dict get $s l]]\n"
            }
        }
    }
    if {$t eq ""} { return "" }
    set n [expr {[dict exists $p ndum] ? [dict get $p ndum] : 1}]
    return "* layout dummies: $n finger (strip) at each end of each guard-ring unit, all terminals on the unit's rail\n$t"
}

# ::ipqosc::agcplan::arrangement --
#   How the fingers of one array stand: per device its finger count and the
#   offset of its fingers' centroid from the array's middle (in finger
#   pitches); "common centroid" when every device of a multi-device array is
#   centred on the middle.
# Arguments:
#   seg   a segment dict (owner: the device of each finger, left to right)
# Results:
#   {kind text}: kind single, common-centroid or offset
proc ::ipqosc::agcplan::arrangement {seg} {
    set own [dict get $seg owner]
    set n [llength $own]
    set mid [expr {($n - 1) / 2.0}]
    set devs [lsort -unique $own]
    if {[llength $devs] == 1} { return [list single "$n finger(s)"] }
    set cc 1
    set parts {}
    foreach d $devs {
        set ix [lsearch -all -exact $own $d]
        set c 0.0
        foreach i $ix { set c [expr {$c + $i}] }
        set off [expr {$c / [llength $ix] - $mid}]
        if {abs($off) > 1e-9} { set cc 0 }
        lappend parts "$d [llength $ix] ([format %+.2f $off])"
    }
    return [list [expr {$cc ? "common-centroid" : "offset"}] [join $parts {, }]]
}

# ::ipqosc::agcplan::report --
#   The layout section of the sizing report: each unit's arrays with their
#   finger order and arrangement, the resistor strips, the MiM units, the pins.
# Results:
#   list of markdown lines
proc ::ipqosc::agcplan::report {p} {
    set pl [plan $p]
    set o [list "" "## Layout (cells/mosc_agc/mosc_agc.tcl from the plan of cells/mosc_agc/agc_plan.tcl)" ""]
    lappend o "Each unit is one guard ring (nfet units: P+ rings on one avss ladder; pfet units: N+ rings in the n-well of their rail) with a dummy finger or strip at each end, all its terminals on the rail. Finger order left to right; the centroid offset of each device's fingers from the array's middle in finger pitches (0: centred)."
    lappend o ""
    lappend o "| unit (rail) | array | finger order | arrangement |"
    lappend o "|---|---|---|---|"
    foreach row {nrow prow} {
        foreach u [dict get $pl $row] {
            foreach s [dict get $u segs] {
                if {[dict exists $s dummy]} { continue }
                if {[dict exists $s res]} {
                    lappend o "| [dict get $u name] ([dict get $u rail]) | [lindex [dict get $s devs] 0] | strip l [dict get $s l] um: [lindex [dict get $s stripes] 0] (channel side) to [lindex [dict get $s gates] 0] | one strip of [dict get $s of] |"
                    continue
                }
                lassign [arrangement $s] kind text
                lappend o "| [dict get $u name] ([dict get $u rail]) | [join [dict get $s devs] { }] | [join [dict get $s owner] { }] | $kind: $text |"
            }
        }
    }
    set caps {}
    foreach {n net} {ci vi cp vagc cg vg cs vs} {
        lassign [dict get $p caps $n] w l m
        lappend caps "C_[string range $n 1 end] ($net) $m x $w x $l um"
    }
    lappend o ""
    lappend o "- Poly resistors: R_z in [expr {[dict exists $p nseg_z] ? [dict get $p nseg_z] : 3}] equal series strips (met1 bridges between neighbouring ends), R_g and the reference's replica R_off beside them in one unit, one width and orientation, a dummy strip at each end (LVS adds the series strips: netgen's series merge, l added)."
    lappend o "- MiM capacitors (cap_mim_m3_1 units, [join $caps {; }]): C_i's units in a row under the channel's height, the others in a row over it; neighbouring units face each other in pairs, plate to plate at the MiM spacing (capm.2a), each unit's top plate strapped in met4 to its net's channel track."
    lappend o "- Pins: iin, iout, idet, vagc, ibias and agnd on the left edge (met2, the channel tracks' ends), avss on the nfet ladder's bottom side, avdd on the avdd ladder's top side: the oscillator's top places the amplitude control right of the conveyors, whose z outputs (iin, idet), the R2 || C2 node (iout) and bias reach it from the left."
    return $o
}
