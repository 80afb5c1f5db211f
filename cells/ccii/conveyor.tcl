# conveyor.tcl -- the conveyors' layout plan, in plain Tcl (no package, no
# Magic command), so that the netlist writer (ccii_size.tcl
# conveyor_netlist, in tclsh) and the layout script (ccii.tcl
# draw_conveyor, in Magic) place the same devices and the same dummies:
#   ::ipqosc::conveyor::parse       the sized devices of a netlist text (the
#                                   X lines conveyor_netlist writes from the
#                                   params; dummy lines XDUM* skipped);
#   ::ipqosc::conveyor::plan        the floorplan: device rows, guard-ring
#                                   units, and in each unit the segments (one
#                                   kit generator cell each: S/D stripe nets,
#                                   gate net per finger) with the dummies;
#   ::ipqosc::conveyor::dummy_lines the dummy devices of the plan as netlist
#                                   lines (all terminals on the unit's rail),
#                                   appended by conveyor_netlist.
# The layout reads the devices from cells/<cell>/<cell>.spice (written by
# ipqosc netlist from the params), the same file LVS compares against.
#
# Plan (rows and units):
#   nfet row (p-substrate, one p-tap ring ladder on avss):
#     nmir   the ibias mirror: every nfet with gate ibias and source avss
#            (bias diode MB0, MB1, the limiters ML<o>, the z- sink MSN<o>,
#            MB5), the devices of one finger size interdigitated in one
#            generator array (common centroid: each device's drain stripes
#            split over both halves, mirrored), odd-finger devices on the
#            array's end stripes (at most two; a third gets its own array);
#     nload  stage A's load: cascodes MA3C / MA4C beside the mirror pair
#            MA3+MA4 (one array, shared avss source), and MB4;
#     n<o>   per output (x first): its cascode and driver (MC, MD; for a z-
#            output also MSC).
#   pfet row (above the routing channel):
#     pair   the input pair MA1+MA2 interdigitated in one lvt array with a
#            shared source ta, in its own n-well whose n-tap ring is on ta;
#     pmir   the vbp mirror: every pfet with gate vbp and source avdd (MB2,
#            MB3, MA5, MP<o>) in one interdigitated array (avdd n-well);
#     prest  the remaining avdd pfets (the z- mirror MQC/MQD/MRD/MRC, MB6),
#            in the avdd n-well (no unit when there are none).
#   Every unit has ndum dummy fingers at each end (params ndum, default 1),
#   of its end segment's model, L and finger width, all terminals on the
#   unit's rail (avss, avdd, or ta in the pair's well).
namespace eval ::ipqosc::conveyor {}

# ::ipqosc::conveyor::snap --  a size on the 0.01 um sizing grid (as ipqosc::size::snap).
proc ::ipqosc::conveyor::snap {x} {
    return [format %.2f [expr {round($x / 0.01) * 0.01}]]
}

# ::ipqosc::conveyor::num --  a number as the netlist writes it (as ipqosc::netlist::num).
proc ::ipqosc::conveyor::num {x} {
    set s [format %.4f $x]
    return [string trimright [string trimright $s 0] .]
}

# ::ipqosc::conveyor::parse --
#   The sized devices of a netlist text: every X line between .subckt and
#   .ends except the layout dummies (XDUM*).
# Arguments:
#   text   netlist text (one .subckt)
# Results:
#   list of dicts name (without the X) d g s b model l w nf m, in order
proc ::ipqosc::conveyor::parse {text} {
    set out {}
    set in 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^X(\S+)\s} $line -> name]} { continue }
        if {[string match -nocase DUM* $name]} { continue }
        set words {}
        set d [dict create name $name m 1]
        foreach w [lrange $line 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
                dict set d [string tolower $k] $v
            } else {
                lappend words $w
            }
        }
        if {[llength $words] != 5} { error "conveyor::parse: not a MOS line: $line" }
        lassign $words dn g s b model
        dict set d d $dn
        dict set d g $g
        dict set d s $s
        dict set d b $b
        dict set d model $model
        foreach k {l w nf} {
            if {![dict exists $d $k]} { error "conveyor::parse: $k missing on: $line" }
        }
        lappend out $d
    }
    return $out
}

# ::ipqosc::conveyor::line --  one netlist device line of a device dict.
proc ::ipqosc::conveyor::line {d} {
    set t "X[dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] [dict get $d model]"
    append t " L=[num [dict get $d l]] W=[num [dict get $d w]] nf=[dict get $d nf]"
    if {[dict get $d m] != 1} { append t " m=[dict get $d m]" }
    return $t
}

# ::ipqosc::conveyor::stripes --
#   Stripe and finger nets of one generator array of devices that share
#   the source net (and model, L, finger width).  Source stripes and drain
#   stripes alternate; an inner drain stripe serves two fingers, an end
#   drain stripe one.  Odd-finger devices (at most two) take the end drain
#   stripes; the inner drain stripes are dealt round-robin into the left
#   half and mirrored into the right half (common centroid), a device with
#   an odd count of inner stripes putting one into the middle.
# Arguments:
#   devs   list of {name d g nf} (nf fingers each)
#   s      the shared source net
# Results:
#   dict stripes {net ...} (nf+1 nets, left to right), gates {net ...}
#   (one per finger), owner {name ...} (device of each finger)
proc ::ipqosc::conveyor::stripes {devs s} {
    set odd [lmap d $devs {expr {[lindex $d 3] % 2 ? $d : [continue]}}]
    if {[llength $odd] > 2} { error "conveyor::stripes: more than two odd-finger devices in one array" }
    set nft 0
    foreach d $devs { incr nft [lindex $d 3] }
    # inner drain stripes per device
    set left {}
    set mid {}
    set need [dict create]
    foreach d $devs {
        lassign $d name dn g nf
        set k [expr {$nf / 2}]
        dict set need $name [list $k $dn $g]
    }
    # round-robin: half of each device's inner stripes to the left half
    set rounds 0
    dict for {name v} $need { set rounds [expr {max($rounds, [lindex $v 0] / 2)}] }
    for {set r 0} {$r < $rounds} {incr r} {
        dict for {name v} $need {
            if {$r < [lindex $v 0] / 2} { lappend left $name }
        }
    }
    dict for {name v} $need {
        if {[lindex $v 0] % 2} { lappend mid $name }
    }
    set inner [concat $left $mid [lreverse $left]]
    set dlist {}
    if {[llength $odd] >= 1} { lappend dlist [lindex $odd 0 0] }
    lappend dlist {*}$inner
    if {[llength $odd] == 2} { lappend dlist [lindex $odd 1 0] }
    # stripe pattern: drain at the ends when there are odd devices,
    # source at the ends otherwise
    set owners {}
    set snets {}
    set dnet [dict create]
    foreach d $devs { dict set dnet [lindex $d 0] [list [lindex $d 1] [lindex $d 2]] }
    set di 0
    set dstart [expr {[llength $odd] ? 0 : 1}]
    for {set k 0} {$k <= $nft} {incr k} {
        if {($k % 2) == ($dstart % 2)} {
            set who [lindex $dlist $di]
            incr di
            lappend snets [list d $who]
        } else {
            lappend snets [list s {}]
        }
    }
    if {$di != [llength $dlist]} { error "conveyor::stripes: $di drain stripes for [llength $dlist] assignments" }
    # fingers: owner is the device of the drain stripe beside it
    set stripes {}
    foreach sn $snets {
        lassign $sn kind who
        lappend stripes [expr {$kind eq "d" ? [lindex [dict get $dnet $who] 0] : $s}]
    }
    set gates {}
    for {set i 0} {$i < $nft} {incr i} {
        set a [lindex $snets $i]
        set b [lindex $snets [expr {$i + 1}]]
        set who [expr {[lindex $a 0] eq "d" ? [lindex $a 1] : [lindex $b 1]}]
        lappend owners $who
        lappend gates [lindex [dict get $dnet $who] 1]
    }
    # every device owns exactly its fingers
    foreach d $devs {
        set n [llength [lsearch -all -exact $owners [lindex $d 0]]]
        if {$n != [lindex $d 3]} { error "conveyor::stripes: [lindex $d 0] got $n fingers, wants [lindex $d 3]" }
    }
    return [dict create stripes $stripes gates $gates owner $owners]
}

# ::ipqosc::conveyor::segments --
#   The generator arrays of one unit: devices with the unit's rail as
#   source and the same model, L and finger width share one array (a third
#   odd-finger device starts another); every other device is an array of
#   its own (source stripes on its own source net).
# Arguments:
#   devs   device dicts of the unit, in placement order
#   rail   the unit's rail net
# Results:
#   list of segment dicts: model l wf nf stripes gates owner devs
proc ::ipqosc::conveyor::segments {devs rail} {
    set groups {}      ;# list of {key devlist}
    foreach d $devs {
        set m [dict get $d m]
        if {$m != int($m) || $m < 1} { error "conveyor: $d: multiplier must be a positive integer" }
        set nf [expr {[dict get $d nf] * int($m)}]
        set wf [format %.3f [expr {double([dict get $d w]) / [dict get $d nf]}]]
        set key [list [dict get $d model] [dict get $d l] $wf [dict get $d s]]
        set e [list [dict get $d name] [dict get $d d] [dict get $d g] $nf]
        set placed 0
        if {[dict get $d s] eq $rail} {
            for {set i 0} {$i < [llength $groups]} {incr i} {
                lassign [lindex $groups $i] k l
                if {$k ne $key} { continue }
                set nodd [llength [lmap x $l {expr {[lindex $x 3] % 2 ? $x : [continue]}}]]
                if {$nf % 2 && $nodd >= 2} { continue }
                lset groups $i [list $k [concat $l [list $e]]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend groups [list $key [list $e]] }
    }
    set out {}
    foreach g $groups {
        lassign $g key l
        lassign $key model len wf s
        set st [stripes $l $s]
        set nf 0
        foreach e $l { incr nf [lindex $e 3] }
        lappend out [dict create model $model l $len wf $wf nf $nf \
            stripes [dict get $st stripes] gates [dict get $st gates] owner [dict get $st owner] \
            devs [lmap e $l {lindex $e 0}]]
    }
    return $out
}

# ::ipqosc::conveyor::plan --
#   The floorplan of a conveyor (see the file header).
# Arguments:
#   p      params dict (outputs; ndum, default 1)
#   devs   the sized devices (parse of the netlist)
# Results:
#   dict nrow {unit ...} prow {unit ...}; a unit is a dict name, kind n|p,
#   rail (the net of its ring, its dummies and its body), segs (segments,
#   with a dummy segment first and last when ndum > 0: a dummy segment
#   has dummy 1 and every net on the rail)
proc ::ipqosc::conveyor::plan {p devs} {
    set ndum 1
    if {[dict exists $p ndum]} { set ndum [dict get $p ndum] }
    set outs [concat {{x p}} [dict get $p outputs]]
    set used {}
    set take {
        set l {}
        foreach d $devs {
            if {[dict get $d name] in $used} { continue }
            if $cond { lappend l $d; lappend used [dict get $d name] }
        }
        set l
    }
    set isn {[string match *nfet* [dict get $d model]]}
    # nfet row: the ibias mirror, the load (stage A and every nfet left
    # over, e.g. MB4 and a gate capacitor), one unit per output
    set cond "$isn && \[dict get \$d g\] eq {ibias} && \[dict get \$d s\] eq {avss}"
    set nmir [eval $take]
    set nouts {}
    foreach o $outs {
        set N [string toupper [lindex $o 0]]
        set cond "$isn && \[dict get \$d name\] in {MC$N MD$N MSC$N}"
        lappend nouts [list n[lindex $o 0] n avss [eval $take]]
    }
    set cond "$isn && \[string match {MA*} \[dict get \$d name\]\]"
    set load [eval $take]
    set cond $isn
    lappend load {*}[eval $take]
    set units [concat [list [list nmir n avss $nmir] [list nload n avss $load]] $nouts]
    # pfet row: the pair (its own well on ta), the vbp mirror, the rest
    set punits {}
    set cond "!$isn && \[dict get \$d b\] eq {ta}"
    lappend punits [list pair p ta [eval $take]]
    set cond "!$isn && \[dict get \$d g\] eq {vbp} && \[dict get \$d s\] eq {avdd}"
    lappend punits [list pmir p avdd [eval $take]]
    set cond "!$isn"
    lappend punits [list prest p avdd [eval $take]]
    foreach d $devs {
        set r [expr {[string match *nfet* [dict get $d model]] ? "avss" : "avdd"}]
        if {[dict get $d b] ni [list $r ta]} {
            error "conveyor::plan: [dict get $d name] has body [dict get $d b]; the plan knows avss (nfets), avdd or ta (pfets)"
        }
    }
    set res [dict create]
    foreach {row ulist} [list nrow $units prow $punits] {
        set out {}
        foreach u $ulist {
            lassign $u name kind rail udevs
            if {![llength $udevs]} { continue }
            set segs [segments $udevs $rail]
            if {$ndum > 0} {
                set all {}
                foreach {end seg} [list L [lindex $segs 0] R [lindex $segs end]] {
                    set st [lrepeat [expr {$ndum + 1}] $rail]
                    set dseg [dict create model [dict get $seg model] l [dict get $seg l] wf [dict get $seg wf] \
                        nf $ndum stripes $st gates [lrepeat $ndum $rail] owner [lrepeat $ndum DUM] \
                        devs [list DUM[string toupper $name]$end] dummy 1]
                    lappend all $dseg
                }
                set segs [concat [lrange $all 0 0] $segs [lrange $all 1 1]]
            }
            lappend out [dict create name $name kind $kind rail $rail segs $segs]
        }
        dict set res $row $out
    }
    return $res
}

# ::ipqosc::conveyor::dummies --
#   The dummy devices of the plan as device dicts (name DUM<UNIT>L / R,
#   all four terminals on the unit's rail, the end segment's model, L and
#   finger width, ndum fingers).
proc ::ipqosc::conveyor::dummies {p devs} {
    set out {}
    set pl [plan $p $devs]
    foreach row {nrow prow} {
        foreach u [dict get $pl $row] {
            foreach seg [dict get $u segs] {
                if {![dict exists $seg dummy]} { continue }
                set r [dict get $u rail]
                set nf [dict get $seg nf]
                lappend out [dict create name [lindex [dict get $seg devs] 0] d $r g $r s $r b $r \
                    model [dict get $seg model] l [dict get $seg l] \
                    w [snap [expr {[dict get $seg wf] * $nf}]] nf $nf m 1]
            }
        }
    }
    return $out
}

# ::ipqosc::conveyor::dummy_lines --
#   The netlist lines of the layout's dummies for a netlist text (the
#   sized devices conveyor_netlist wrote so far), with a comment line; ""
#   when ndum is 0.
proc ::ipqosc::conveyor::dummy_lines {p text} {
    set dums [dummies $p [parse "$text\n.ends\n"]]
    if {![llength $dums]} { return "" }
    set n [expr {[dict exists $p ndum] ? [dict get $p ndum] : 1}]
    set t "* layout dummies: $n finger(s) at each end of each guard-ring unit, all terminals on the unit's rail\n"
    foreach d $dums { append t [line $d]\n }
    return $t
}
