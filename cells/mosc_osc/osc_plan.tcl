# osc_plan.tcl -- the oscillator top's layout plan from its params, in plain
# Tcl (no package, no Magic command): the netlist writer (mosc_osc_size.tcl,
# in tclsh) and the layout script (mosc_osc.tcl, in Magic) both read the
# resistor row (with its dummy pairs), the MiM arrays and the routing
# channel's tracks from here, so the layout is drawn from the params, never
# from the netlist LVS compares it against.
#   ::ipqosc::oscplan::row       the resistor row, west to east: instance, node net
#   ::ipqosc::oscplan::dummies   the row's dummy pairs as netlist lines
#   ::ipqosc::oscplan::mims      the MiM columns, west to east: capacitor, net, units
#   ::ipqosc::oscplan::tracks    the channel's vertical tracks, west to east
#   ::ipqosc::oscplan::stack     the cells stacked east of the channel, bottom to top
#   ::ipqosc::oscplan::report    the sizing report's Layout section
#
# Floorplan (lower-left 0,0; the choices and their reasons are in the report):
#
#   pins  +------+-- CC3 (integ) ----------------+  +-- MiM block ----------------+
#   vo1,  |chan- |-- CC2 (stage2) --------+      |  | vo2 bus (C4)                |
#   vo2 ^ |nel:  |-- R row: RD R1 R3 R5 R2 R4 RD |  | C5 | C2 | C4 | C4 | C2      |
#   west  |tracks|-- CC1 (stage1) ----------------+  | n2 bus (C2)                 |
#   pins  |      |-- AGC ----------------------------------------------------------+
#         +------+   agnd, avdd, avss pins at the bottom edge
namespace eval ::ipqosc::oscplan {
    # the row, west to east: a dummy pair at each end; the resistors of the
    # x nodes (R1, R3, R5) nearest the channel, the loaded nodes' (R2, R4:
    # n2, vo2 with C2, C4) farther
    variable row {XRD1 agnd XR1 x1 XR3 x2 XR5 x3 XR2 n2 XR4 vo2 XRD2 agnd}
    # channel tracks, west to east: the rails, the currents into the AGC, the
    # loop's nodes, agnd (a quiet 1 um rail between the loop's nodes and the x
    # nodes), the x nodes nearest the cells (their stubs the shortest)
    variable tracks {avss avdd idet3 izn1 vo1 vo2 n2 agnd x1 x2 x3}
    # the cells east of the channel, bottom to top: the AGC (its west pins on
    # the channel), stage 1, the resistor row between stage 1 and stage 2 (each
    # x node within a cell's height of its resistor), stage 2, the integrator
    variable stack {XAGC XCC1 ROW XCC2 XCC3}
    # each placed cell: its role in the params (the cell it is) and its signal
    # pins' nets (avdd and avss on the rails)
    variable conns {
        XCC1 stage1 {y vo1 x x1 zp n2 zp2 agnd zn izn1 ibias ibias1}
        XCC2 stage2 {y n2 x x2 z vo2 ibias ibias2}
        XCC3 integ  {y vo2 x x3 zp io2 zp2 idet3 zn vo1 ibias ibias3}
        XAGC agc    {iin izn1 iout n2 idet idet3 vagc vagc ibias ibias4 agnd agnd}
    }
}

# ::ipqosc::oscplan::conns --
#   The placed cells and their pins' nets.
# Arguments:
#   p   the top's params (stage1 stage2 integ agc: the cells)
# Results:
#   dict instance -> {cell <cell> nets {pin net ...}}
proc ::ipqosc::oscplan::conns {p} {
    variable conns
    set out [dict create]
    foreach {i role nets} $conns {
        dict set out $i [dict create cell [dict get $p $role] nets $nets]
    }
    return $out
}

# ::ipqosc::oscplan::row --
#   The resistor row, west to east.
# Arguments:
#   p   the top's params (unused: the row holds the params' five pairs and two dummies)
# Results:
#   list of {instance node-net}; dummies (XRD*) have their node on agnd
proc ::ipqosc::oscplan::row {p} {
    variable row
    set out {}
    foreach {i n} $row { lappend out [list $i $n] }
    return $out
}

# ::ipqosc::oscplan::dummies --
#   The row's dummy pairs as netlist lines: node and agnd on agnd (no current
#   flows), the gates on vc and vcb like the five (the row's buses run over
#   every pair alike), the wells as the five's.
# Arguments:
#   p   the top's params (res: the pair's cell)
# Results:
#   the lines (text, with a comment)
proc ::ipqosc::oscplan::dummies {p} {
    set t "* dummy pairs at both ends of the layout's resistor row (cells/mosc_osc/osc_plan.tcl): node on agnd, no current\n"
    foreach r [row $p] {
        lassign $r i n
        if {![string match XRD* $i]} continue
        append t "$i agnd agnd vc vcb avdd avss [dict get $p res]\n"
    }
    return $t
}

# ::ipqosc::oscplan::mims --
#   The MiM columns, west to east. C2 and C4 (equal: f0 = 1/sqrt(R2 R4 C2 C4))
#   share one unit cell and stand in columns C2 C4 C4 C2 (common centroid of
#   both: each has a column at each end of the pair of columns, the same rows);
#   C5 keeps its own unit in one column west of them (its units are not a
#   whole number of C2's).
# Arguments:
#   p   the top's params (caps {c2 {w l m} c4 ... c5 ...})
# Results:
#   dict: cols {{cap net units w l} ...} west to east; rows (units per column
#   of C2/C4); c5_ratio (C5 / C2's unit, by area)
proc ::ipqosc::oscplan::mims {p} {
    lassign [dict get $p caps c2] w2 l2 m2
    lassign [dict get $p caps c4] w4 l4 m4
    lassign [dict get $p caps c5] w5 l5 m5
    if {$w2 != $w4 || $l2 != $l4 || $m2 != $m4} {
        error "osc_plan: C2 ($w2 x $l2, m=$m2) and C4 ($w4 x $l4, m=$m4) differ: no common-centroid pair of arrays"
    }
    if {$m2 % 2} { error "osc_plan: C2 has an odd unit count $m2: the C2 C4 C4 C2 columns need an even one" }
    set rows [expr {$m2 / 2}]
    if {$m5 > $rows} { error "osc_plan: C5's $m5 units do not fit one column of $rows" }
    set cols [list [list c5 vo1 $m5 $w5 $l5] [list c2 n2 $rows $w2 $l2] [list c4 vo2 $rows $w4 $l4] \
                  [list c4 vo2 $rows $w4 $l4] [list c2 n2 $rows $w2 $l2]]
    set ratio [expr {($m5 * $w5 * $l5) / double($w2 * $l2)}]
    return [dict create cols $cols rows $rows c5_ratio $ratio]
}

# ::ipqosc::oscplan::tracks --  the channel's tracks, west to east.
proc ::ipqosc::oscplan::tracks {p} {
    variable tracks
    return $tracks
}

# ::ipqosc::oscplan::stack --  the cells east of the channel, bottom to top (ROW: the resistor row).
proc ::ipqosc::oscplan::stack {p} {
    variable stack
    return $stack
}

# ::ipqosc::oscplan::report --
#   The sizing report's Layout section: each choice with its reason.
# Arguments:
#   p   the top's params
# Results:
#   list of lines (markdown)
proc ::ipqosc::oscplan::report {p} {
    set m [mims $p]
    set l [list "## Layout (cells/mosc_osc/mosc_osc.tcl from cells/mosc_osc/osc_plan.tcl)" ""]
    lappend l "| part | choice | why |"
    lappend l "|---|---|---|"
    lappend l "| resistor row | [join [lmap r [row $p] {lindex $r 0}] { }], one orientation, every pair the signed-off [dict get $p res] | one matched row; a dummy pair (node on agnd) at each end, so the five see the same neighbours; the x nodes' (R1, R3, R5) nearest the channel, where their stubs are shortest |"
    lappend l "| vc, vcb | one met2 bus under the row (vc) and one over it (vcb), each pair's pin straight onto it | equal, symmetric routing: one VC tunes the loop and the five must stay equal |"
    lappend l "| C2, C4 | columns [join [lmap c [lrange [dict get $m cols] 1 end] {string toupper [lindex $c 0]}] { }], [dict get $m rows] units each, one unit cell [lindex [dict get $p caps c2] 0] x [lindex [dict get $p caps c2] 1] um | common centroid of both (f0 = 1/sqrt(R2 R4 C2 C4)); rows spaced by the MiM spacing, columns by the wide-met4 spacing |"
    lappend l [format "| C5 | one column of %d units of its own cell %s x %s um, west of C2 | C5 is %.3f of C2's unit: no whole number of it |" \
        [lindex [dict get $p caps c5] 2] [lindex [dict get $p caps c5] 0] [lindex [dict get $p caps c5] 1] [dict get $m c5_ratio]]
    lappend l "| top plates | met4 column straps: C2's down to the n2 bus under the block, C4's up to the vo2 bus over it, C5's to the vo1 feed | no crossing of n2 and vo2; the bottom plates one met3 sheet on avss |"
    lappend l "| cells | bottom to top: [join [stack $p] {, }] (ROW: the resistor row), every west pin facing the channel | x1, x2, x3 each within a cell's height of its resistor; stage 1 next to the AGC (izn1) |"
    lappend l "| channel | met3 tracks west to east: [join [tracks $p] {, }]; each pin's met2 stub runs west to its track | the x nodes' tracks nearest the cells, the agnd rail between them and the loop's nodes (n2, vo2, vo1); ibias1..4, io2, vc, vcb run straight to the west edge |"
    lappend l "| supplies | each cell's avdd and avss pin by a met2 feed in the gap beside it to the channel's avdd and avss tracks; agnd, avdd, avss pins at the bottom edge, vo1, vo2 at the top edge | one feed per cell: the cells' own rings carry the rails |"
    return $l
}
