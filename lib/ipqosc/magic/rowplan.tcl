# rowplan.tcl -- device-row plans in plain Tcl (no package, no Magic
# command): sourced by a cell's netlist writer (in tclsh) and by its layout
# script (in Magic), so both place the same devices and the same dummies.
# The drawing of a plan is lib/ipqosc/magic/rows.tcl (draw_rows).
#
# A plan is a dict nrow {unit ...} prow {unit ...}. A unit is a dict
#   name  unit name (dummy devices are DUM<NAME>L / DUM<NAME>R)
#   kind  n (nfets, P+ tap ring) or p (pfets, N+ tap ring in an n-well)
#   rail  the net of its ring, its dummies and its devices' body
#   segs  segments, left to right: one kit generator array each, a dict
#         model l wf nf stripes {net ...} (nf+1 S/D stripe nets, left to
#         right) gates {net ...} (one per finger) owner {device ...} (one
#         per finger) devs {device ...}; a dummy segment has dummy 1 and
#         every net on the rail.
# Devices are dicts name (without the X) d g s b model l w nf m.
namespace eval ::ipqosc::rowplan {}

# ::ipqosc::rowplan::snap --  a size on the 0.01 um sizing grid (as ipqosc::size::snap).
proc ::ipqosc::rowplan::snap {x} {
    return [format %.2f [expr {round($x / 0.01) * 0.01}]]
}

# ::ipqosc::rowplan::num --  a number as the netlist writer writes it (as ipqosc::netlist::num).
proc ::ipqosc::rowplan::num {x} {
    set s [format %.4f $x]
    return [string trimright [string trimright $s 0] .]
}

# ::ipqosc::rowplan::line --  one netlist device line of a device dict.
proc ::ipqosc::rowplan::line {d} {
    set t "X[dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] [dict get $d model]"
    append t " L=[num [dict get $d l]] W=[num [dict get $d w]] nf=[dict get $d nf]"
    if {[dict get $d m] != 1} { append t " m=[dict get $d m]" }
    return $t
}

# ::ipqosc::rowplan::stripes --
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
proc ::ipqosc::rowplan::stripes {devs s} {
    set odd [lmap d $devs {expr {[lindex $d 3] % 2 ? $d : [continue]}}]
    if {[llength $odd] > 2} { error "rowplan::stripes: more than two odd-finger devices in one array" }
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
    if {$di != [llength $dlist]} { error "rowplan::stripes: $di drain stripes for [llength $dlist] assignments" }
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
        if {$n != [lindex $d 3]} { error "rowplan::stripes: [lindex $d 0] got $n fingers, wants [lindex $d 3]" }
    }
    return [dict create stripes $stripes gates $gates owner $owners]
}

# ::ipqosc::rowplan::devkey --  the array key of a device: model, L, finger width.
proc ::ipqosc::rowplan::devkey {d} {
    return [list [dict get $d model] [dict get $d l] \
                [format %.3f [expr {double([dict get $d w]) / [dict get $d nf]}]]]
}

# ::ipqosc::rowplan::fingers --  a device's finger count (nf x m; m a positive integer).
proc ::ipqosc::rowplan::fingers {d} {
    set m [dict get $d m]
    if {$m != int($m) || $m < 1} { error "rowplan: [dict get $d name]: multiplier must be a positive integer" }
    return [expr {[dict get $d nf] * int($m)}]
}

# ::ipqosc::rowplan::segments --
#   The generator arrays of one unit: devices with the same model, L,
#   finger width and source share one array (a third odd-finger device
#   starts another), when their source is the unit's rail (share rail) or
#   whatever it is (share any); every other device is an array of its own
#   (source stripes on its own source net).
# Arguments:
#   devs   device dicts of the unit, in placement order
#   rail   the unit's rail net
#   share  rail (default) or any
# Results:
#   list of segment dicts: model l wf nf stripes gates owner devs
proc ::ipqosc::rowplan::segments {devs rail {share rail}} {
    set groups {}      ;# list of {key devlist}
    foreach d $devs {
        set nf [fingers $d]
        set key [concat [devkey $d] [list [dict get $d s]]]
        set e [list [dict get $d name] [dict get $d d] [dict get $d g] $nf]
        set placed 0
        if {$share eq "any" || [dict get $d s] eq $rail} {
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

# ::ipqosc::rowplan::ordered --
#   One generator array from an explicit finger order (e.g. the common
#   centroid A B C D D C B A of two pairs on two sources): each finger's
#   drain and source are put on its two stripes so that neighbouring
#   fingers share a stripe net. Every device must have the same model, L
#   and finger width, and the fingers of each device its nf x m.
# Arguments:
#   devs    device dicts (by name)
#   order   finger order, a list of device names
# Results:
#   a segment dict (model l wf nf stripes gates owner devs); an error when
#   no orientation of the fingers lets neighbours share their stripe
proc ::ipqosc::rowplan::ordered {devs order} {
    set by [dict create]
    foreach d $devs { dict set by [dict get $d name] $d }
    set key ""
    foreach n [lsort -unique $order] {
        if {![dict exists $by $n]} { error "rowplan::ordered: finger of unknown device $n" }
        set d [dict get $by $n]
        if {$key eq ""} { set key [devkey $d] }
        if {[devkey $d] ne $key} { error "rowplan::ordered: $n is not of the array's model, L and finger width ($key)" }
        set k [llength [lsearch -all -exact $order $n]]
        if {$k != [fingers $d]} { error "rowplan::ordered: $n has $k finger(s) in the order, wants [fingers $d]" }
    }
    # try both orientations of the first finger; each next finger's first
    # stripe is the previous one's last
    foreach first {0 1} {
        set d0 [dict get $by [lindex $order 0]]
        set pair [list [dict get $d0 d] [dict get $d0 s]]
        set t [list [lindex $pair $first] [lindex $pair [expr {1 - $first}]]]
        set ok 1
        foreach n [lrange $order 1 end] {
            set d [dict get $by $n]
            set prev [lindex $t end]
            if {[dict get $d s] eq $prev} {
                lappend t [dict get $d d]
            } elseif {[dict get $d d] eq $prev} {
                lappend t [dict get $d s]
            } else {
                set ok 0
                break
            }
        }
        if {$ok} {
            lassign $key model l wf
            return [dict create model $model l $l wf $wf nf [llength $order] stripes $t \
                gates [lmap n $order {dict get $by $n g}] owner $order devs [lsort -unique $order]]
        }
    }
    error "rowplan::ordered: the finger order [join $order { }] lets no neighbours share a stripe"
}

# ::ipqosc::rowplan::with_dummies --
#   A unit with ndum dummy fingers at each end: the end segment's model, L
#   and finger width, every terminal on the unit's rail.
# Arguments:
#   name kind rail segs   the unit
#   ndum                  dummy fingers at each end (0: none)
# Results:
#   the unit dict (see the file header)
proc ::ipqosc::rowplan::with_dummies {name kind rail segs ndum} {
    if {$ndum > 0} {
        set all {}
        foreach {end seg} [list L [lindex $segs 0] R [lindex $segs end]] {
            set st [lrepeat [expr {$ndum + 1}] $rail]
            lappend all [dict create model [dict get $seg model] l [dict get $seg l] wf [dict get $seg wf] \
                nf $ndum stripes $st gates [lrepeat $ndum $rail] owner [lrepeat $ndum DUM] \
                devs [list DUM[string toupper $name]$end] dummy 1]
        }
        set segs [concat [lrange $all 0 0] $segs [lrange $all 1 1]]
    }
    return [dict create name $name kind $kind rail $rail segs $segs]
}

# ::ipqosc::rowplan::dummies --
#   The dummy devices of a plan as device dicts (name DUM<UNIT>L / R, all
#   four terminals on the unit's rail, the end segment's model, L and
#   finger width, ndum fingers).
proc ::ipqosc::rowplan::dummies {plan} {
    set out {}
    foreach row {nrow prow} {
        foreach u [dict get $plan $row] {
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
