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
# The arrays (stripes, shared-source segments, dummies) are the generic row
# plan of lib/ipqosc/magic/rowplan.tcl, which the amplitude control shares.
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
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib ipqosc magic rowplan.tcl]

# the generic row plan's procs under the conveyor's names
foreach _p {snap num line stripes segments} {
    interp alias {} ::ipqosc::conveyor::$_p {} ::ipqosc::rowplan::$_p
}
unset _p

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
            lappend out [::ipqosc::rowplan::with_dummies $name $kind $rail [segments $udevs $rail] $ndum]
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
    return [::ipqosc::rowplan::dummies [plan $p $devs]]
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
