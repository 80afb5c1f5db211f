# drc_edge_run.tcl -- build, check and attribute the DRC edge fixtures of
# tests/drc_edges.test: every fixture of tests/cases/drc_edge_cases.tcl is
# one GDS structure, all placed in ONE top cell (drc_edges) and written to
# ONE GDS; each deck runs once over it (KLayout sky130A_mr.drc through
# ipqosc::kdrc::run, Magic drc(full) through ipqosc::layout::drc), and
# every marker is given to the fixture it lies in:
#   KLayout: the report item's <cell> (the deck runs in deep mode and
#            reports each marker in the fixture's own cell); an item in the
#            top cell goes by its coordinates
#   Magic:   the error box's centre (top-cell coordinates, um) inside the
#            fixture's placed bounding box grown by `margin`
# A marker that lies in no fixture, a fixture missing from the GDS, a
# missing or truncated report and a Magic report without its total line are
# errors, never a clean result. lib/ipqosc/kdrc.test attributes the markers
# of its Magic-drawn fixtures (one GDS, top cell kdrc_edges) with the same
# procs.
package require ipqosc::kdrc
package require ipqosc::layout
source [file join [file dirname [file normalize [info script]]] drc_edge_gds.tcl]
source [file join [file dirname [file normalize [info script]]] drc_edge_cases.tcl]

namespace eval ::drc_edge {
    variable top drc_edges
    # gap between fixtures (um): more than any rule distance of either deck
    # (Magic's LU.3 15 um the largest)
    variable gap 20.0
    # a Magic error box may lie just outside the shapes (a width error of a
    # wire at a cell edge is one unit past its far side)
    variable margin 1.0
}

# ::drc_edge::bbox --
#   Bounding box {x1 y1 x2 y2} of a list of rectangles.
proc ::drc_edge::bbox {shapes} {
    set xs {}; set ys {}
    foreach s $shapes {
        lassign $s - - x1 y1 x2 y2
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# ::drc_edge::layout_all --
#   Place every fixture: one row per case (ok, then cut), rows stacked.
# Arguments:
#   cases   drc_edge_cases
# Results:
#   dict {cells {{name shapes} ...} places {{name x y} ...} boxes {name
#   {x1 y1 x2 y2} ...}} (boxes: placed bounding boxes in the top, um)
proc ::drc_edge::layout_all {cases} {
    variable gap
    set cells {}; set places {}; set boxes [dict create]
    set y 0.0
    foreach c $cases {
        set x 0.0
        set rowh 0.0
        foreach v {ok cut} {
            set name [dict get $c base]_$v
            set sh [dict get $c shapes_$v]
            lassign [bbox $sh] x1 y1 x2 y2
            # the fixture's lower-left on (x, y), on the grid
            set dx [format %.3f [expr {$x - $x1}]]
            set dy [format %.3f [expr {$y - $y1}]]
            lappend cells [list $name $sh]
            lappend places [list $name $dx $dy]
            dict set boxes $name [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            set x [expr {ceil($x + ($x2 - $x1) + $gap)}]
            set rowh [expr {max($rowh, $y2 - $y1)}]
        }
        set y [expr {ceil($y + $rowh + $gap)}]
    }
    return [dict create cells $cells places $places boxes $boxes]
}

# ::drc_edge::build --
#   Write the one GDS of all fixtures.
# Results:
#   the layout_all dict plus gds (path)
proc ::drc_edge::build {cases dir} {
    variable top
    file mkdir $dir
    set L [layout_all $cases]
    set gds [file join $dir $top.gds]
    gds::write $gds [dict get $L cells] $top [dict get $L places]
    dict set L gds $gds
    return $L
}

# ::drc_edge::check_gds --
#   Every fixture is a structure of the GDS and placed in its top.
# Arguments:
#   gds    GDS path
#   names  fixture cell names
#   tp     top cell (default: drc_edges)
# Results:
#   none; an error naming the missing fixtures
proc ::drc_edge::check_gds {gds names {tp ""}} {
    variable top
    if {$tp eq ""} { set tp $top }
    set s [gds::structures $gds]
    set miss {}
    foreach n [concat $names [list $tp]] {
        if {$n ni [dict get $s defined]} { lappend miss $n }
    }
    foreach n $names {
        if {$n ni [dict get $s referenced] && $n ni $miss} { lappend miss "$n (not placed)" }
    }
    if {[llength $miss]} { error "drc_edge: fixture(s) missing from $gds: [join $miss {, }]" }
}

# ::drc_edge::locate --
#   The fixture whose (grown) box holds a point, "" if none.
proc ::drc_edge::locate {boxes x y} {
    variable margin
    dict for {name b} $boxes {
        lassign $b x1 y1 x2 y2
        if {$x >= $x1 - $margin && $x <= $x2 + $margin && $y >= $y1 - $margin && $y <= $y2 + $margin} {
            return $name
        }
    }
    return ""
}

# ::drc_edge::kitems --
#   The items of a complete KLayout report: {rule cell value} each.
#   ipqosc::kdrc::parse is run first (a missing, truncated or foreign
#   report, or an item without a category, raises there).
# Arguments:
#   report  .lyrdb
#   tp      its top cell (default: drc_edges)
proc ::drc_edge::kitems {report {tp ""}} {
    variable top
    if {$tp eq ""} { set tp $top }
    set res [::ipqosc::kdrc::parse $report $tp]
    set fh [open $report r]
    set x [read $fh]
    close $fh
    set out {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $x] {
        regexp {<category>([^<]*)</category>} $body -> cat
        if {![regexp {<cell>([^<]*)</cell>} $body -> cell]} {
            error "drc_edge: KLayout item without a cell in $report"
        }
        set val ""
        regexp {<value>([^<]*)</value>} $body -> val
        set val [string map {&lt; < &gt; > &amp; & &quot; \" &apos; '} $val]
        lappend out [list [string map {' ""} $cat] $cell $val]
    }
    if {[llength $out] != [dict get $res errors]} {
        error "drc_edge: [llength $out] items read but kdrc counted [dict get $res errors] in $report"
    }
    return $out
}

# ::drc_edge::kassign --
#   KLayout markers per fixture: the item's cell when it is a fixture; an
#   item of the top cell by its coordinates (top-cell um); any other cell
#   is an error.
# Arguments:
#   items  kitems
#   boxes  dict fixture -> placed bounding box
#   tp     top cell (default: drc_edges)
# Results:
#   dict fixture -> {{rule value} ...}; every fixture present (empty = clean)
proc ::drc_edge::kassign {items boxes {tp ""}} {
    variable top
    if {$tp eq ""} { set tp $top }
    set out [dict create]
    dict for {name -} $boxes { dict set out $name {} }
    foreach it $items {
        lassign $it rule cell val
        if {$cell ne $tp} {
            if {![dict exists $boxes $cell]} {
                error "drc_edge: KLayout marker $rule in cell $cell, which is no fixture"
            }
            set f $cell
        } else {
            set nums [regexp -all -inline -- {-?[0-9]+(?:\.[0-9]+)?} $val]
            if {[llength $nums] < 2} { error "drc_edge: KLayout marker $rule in the top cell without coordinates: $val" }
            set xs {}; set ys {}
            foreach {a b} $nums { lappend xs $a; lappend ys $b }
            set f [locate $boxes [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                       [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
            if {$f eq ""} { error "drc_edge: KLayout marker $rule at $val lies in no fixture" }
        }
        dict lappend out $f [list $rule $val]
    }
    return $out
}

# ::drc_edge::kattribute --
#   KLayout marker counts per fixture.
# Results:
#   dict fixture -> {rule count ...}; every fixture present (empty = clean)
proc ::drc_edge::kattribute {items boxes {tp ""}} {
    set out [dict create]
    dict for {f l} [kassign $items $boxes $tp] {
        set d {}
        foreach rv $l { dict incr d [lindex $rv 0] }
        dict set out $f $d
    }
    return $out
}

# ::drc_edge::segdist --
#   Shortest distance between two segments {x1 y1 x2 y2} (um).
proc ::drc_edge::segdist {a b} {
    set d {}
    foreach {p q} [list $a $b $b $a] {
        lassign $q x1 y1 x2 y2
        foreach {px py} [lrange $p 0 3] {
            set dx [expr {$x2 - $x1}]; set dy [expr {$y2 - $y1}]
            set l2 [expr {$dx * $dx + $dy * $dy}]
            set t [expr {$l2 > 0 ? (($px - $x1) * $dx + ($py - $y1) * $dy) / $l2 : 0}]
            set t [expr {min(1.0, max(0.0, $t))}]
            lappend d [expr {hypot($px - $x1 - $t * $dx, $py - $y1 - $t * $dy)}]
        }
    }
    return [tcl::mathfunc::min {*}$d]
}

# ::drc_edge::marker_dims --
#   The distances (um, %.3f) measured by the edge-pair markers among KLayout
#   marker values, sorted and unique; "" when none is an edge pair (e.g. a
#   rule that reports a polygon).
proc ::drc_edge::marker_dims {vals} {
    set out {}
    set n {-?[0-9.]+}
    foreach v $vals {
        if {[regexp "^edge-pair: \\(($n),($n);($n),($n)\\)\[|/\](\\(($n),($n);($n),($n)\\))" $v \
                 -> a1 a2 a3 a4 - b1 b2 b3 b4]} {
            lappend out [format %.3f [segdist [list $a1 $a2 $a3 $a4] [list $b1 $b2 $b3 $b4]]]
        }
    }
    return [lsort -unique -real $out]
}

# ::drc_edge::mboxes --
#   The error boxes of a Magic report written by drc_main.tcl: its total
#   line must be there and equal the number of box lines.
# Results:
#   list of {text x1 y1 x2 y2}
proc ::drc_edge::mboxes {rpt} {
    if {![file readable $rpt]} { error "drc_edge: Magic report missing: $rpt" }
    set total -1
    set boxes {}
    foreach line [split [::ipqosc::util::slurp $rpt] \n] {
        if {[regexp {^total (\d+)$} $line -> n]} { set total $n }
        if {[regexp {^box (.*) (\S+) (\S+) (\S+) (\S+)$} $line -> text x1 y1 x2 y2]} {
            lappend boxes [list $text $x1 $y1 $x2 $y2]
        }
    }
    if {$total < 0} { error "drc_edge: Magic report without a total line: $rpt" }
    if {$total != [llength $boxes]} {
        error "drc_edge: Magic report total $total but [llength $boxes] error boxes: $rpt"
    }
    return $boxes
}

# ::drc_edge::mrule --
#   Rule name of a Magic rule text: its last parenthesised part, e.g.
#   "Metal1 spacing < 0.14um (met1.2)" -> met1.2.
proc ::drc_edge::mrule {text} {
    if {[regexp {\(([^()]+)\)\s*$} $text -> name]} { return $name }
    return $text
}

# ::drc_edge::massign --
#   Magic error boxes per fixture, by the box centre.
# Results:
#   dict fixture -> {{text x1 y1 x2 y2} ...}; every fixture present
proc ::drc_edge::massign {boxes fxboxes} {
    set out [dict create]
    dict for {name -} $fxboxes { dict set out $name {} }
    foreach b $boxes {
        lassign $b text x1 y1 x2 y2
        set f [locate $fxboxes [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$f eq ""} { error "drc_edge: Magic error '$text' at $x1 $y1 $x2 $y2 lies in no fixture" }
        dict lappend out $f $b
    }
    return $out
}

# ::drc_edge::mattribute --
#   Magic error-box counts per fixture, by rule name.
# Results:
#   dict fixture -> {rule count ...}; every fixture present (empty = clean)
proc ::drc_edge::mattribute {boxes fxboxes} {
    set out [dict create]
    dict for {f l} [massign $boxes $fxboxes] {
        set d {}
        foreach b $l { dict incr d [mrule [lindex $b 0]] }
        dict set out $f $d
    }
    return $out
}

# ::drc_edge::mread_check --
#   Magic read the GDS as drawn: its DRC log must not say that input was
#   snapped to its grid (the check would then run on other dimensions than
#   the fixtures'), nor that the GDS read failed.
# Arguments:
#   log   Magic's DRC log (<cell>.drc.log of ipqosc::layout::drc)
proc ::drc_edge::mread_check {log} {
    if {![file readable $log]} { error "drc_edge: Magic log missing: $log" }
    set t [::ipqosc::util::slurp $log]
    foreach pat {{off lambda grid} {snapped to grid} {drc_main error}} {
        if {[string first $pat $t] >= 0} { error "drc_edge: Magic's log $log says '$pat'" }
    }
}

# ::drc_edge::run_all --
#   Build the GDS, check it holds every fixture, run both decks once and
#   attribute their markers.
# Arguments:
#   cases   drc_edge_cases
#   dir     run folder
# Results:
#   dict {klayout {fixture {rule n ..}} kvalues {fixture {marker ..}}
#   magic {..} gds .. report .. rpt .. kseconds .. mseconds .. boxes ..}
proc ::drc_edge::run_all {cases dir} {
    variable top
    set L [build $cases $dir]
    set names [dict keys [dict get $L boxes]]
    check_gds [dict get $L gds] $names
    set kr [::ipqosc::kdrc::run [dict get $L gds] $top [file join $dir kdrc]]
    set items [kitems [dict get $kr report]]
    set k [kattribute $items [dict get $L boxes]]
    set kvals [dict create]
    dict for {f l} [kassign $items [dict get $L boxes]] { dict set kvals $f [lmap rv $l {lindex $rv 1}] }
    set t0 [clock milliseconds]
    set mr [::ipqosc::layout::drc $top [file join $dir magic] [dict get $L gds]]
    set msec [expr {([clock milliseconds] - $t0) / 1000.0}]
    mread_check [file join $dir magic $top.drc.log]
    set m [mattribute [mboxes [dict get $mr report]] [dict get $L boxes]]
    return [dict create klayout $k kvalues $kvals magic $m gds [dict get $L gds] report [dict get $kr report] \
                rpt [dict get $mr report] kseconds [dict get $kr seconds] mseconds $msec \
                boxes [dict get $L boxes]]
}
