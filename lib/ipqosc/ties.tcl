# ties.tcl -- well and substrate tie check: proves that every well and the
# substrate of a GDS cell hold a tap and that every tap reaches, through the
# cell's own wiring, the pin its cell declares for it.
#
# Rule (evaluated by klayout/ties.py on the flattened cell, with KLayout's
# LayoutToNetlist connectivity: tap/diff/poly -> licon -> li -> mcon -> met1
# -> via -> met2 -> via2 -> met3 -> via3 -> met4 (-> via4 -> met5); via3
# over capm reaches the MiM top plate, not met3; an n-tap (tap AND nsdm AND
# nwell) connects to its n-well, a deep n-well to the n-well ring over it;
# a p-tap ((tap AND psdm) NOT nwell) to its isolated p-well (p-body inside
# dnwell) or to the substrate, whose pieces are one global net; net names
# from the texts Magic writes on the label/pin layers of the TOP cell):
#   (a) every n-well (a deep n-well with its ring counts as one), every
#       isolated p-well and the substrate (when the cell has any) hold at
#       least one tap of their kind;
#   (b) every tap's net reaches a labelled pin: a floating tie is named by
#       its location, its well and the net it should reach;
#   (c) every tap is declared and its net reaches exactly the declared pin;
#       a declaration that lies on no tap, a tap of neither kind (a P+ tap in
#       an n-well, an N+ tap outside one) and an undeclared tap fail too.
# The declaration comes from the cell, never from this package: the draw
# proc of cells/<cell>/<cell>.tcl returns ties {{net x y} ...} (a point on
# each tap ring and the net it must reach) and lib/ipqosc/magic/
# layout_main.tcl writes it to <build folder>/<cell>.ties beside the GDS.
# A hierarchical cell (e.g. the pole) carries its subcell's declarations into
# its own coordinates and nets (::ipqosc::mag::carry_ties), so the check of
# the top cell judges the subcell's rings against the top cell's pins.
# Magic DRC, KLayout DRC, the guard-ring check and netgen LVS do not notice
# a floating tie (toolchain.md): this check does.
#
# Pass rule: offenders is empty AND taps > 0. A cell in which no tap was
# found cannot pass: parse then puts a "no tap found" entry into offenders.
package require Tcl 8.6
package require ipqosc::util
package provide ipqosc::ties 0.1

namespace eval ::ipqosc::ties {
    namespace export check count
    variable script [file join [file dirname [file normalize [info script]]] klayout ties.py]
}

# ::ipqosc::ties::check --
#   Run the tie check on one top cell of a GDS file.
# Arguments:
#   gds     GDS file
#   top     top cell
#   rundir  folder for the report <top>.ties.txt and log <top>.ties.log
#   decl    tie declarations (lines "net x y", um); default <top>.ties in
#           the GDS's folder, where the layout build writes it
# Results:
#   dict {offenders {<description> ...} taps N wells N report <file>
#         seconds S pins {{name x y} ...}
#         tielist {{status kind x y well reached declared} ...}}
#   Raises errorcode {IPQOSC TIES NODECL} if the declaration file is
#   missing, {IPQOSC TIES NOREPORT} / {IPQOSC TIES BADREPORT} if the checker
#   left no complete report; {IPQOSC NOKIT} if klayout is missing.
proc ::ipqosc::ties::check {gds top rundir {decl {}}} {
    variable script
    ::ipqosc::util::tool_env
    set gds [::ipqosc::util::need_gds $gds ties]
    if {$decl eq ""} { set decl [file join [file dirname $gds] $top.ties] }
    set decl [file normalize $decl]
    if {![file readable $decl]} {
        return -code error -errorcode {IPQOSC TIES NODECL} \
            "ties: no tie declarations for $top: $decl (the layout build writes them from the draw proc's ties)"
    }
    lassign [::ipqosc::util::klayout_report ties $script $gds $top $rundir [list ties $decl]] lines report secs
    set res [records $lines $report $top]
    dict set res seconds $secs
    return $res
}

# ::ipqosc::ties::parse --
#   Read a ties.py report (tab-separated records, last line END).
# Arguments:
#   report  report file
#   top     cell name (for the messages)
# Results:
#   the dict described at check (without seconds)
proc ::ipqosc::ties::parse {report top} {
    return [records [::ipqosc::util::report_lines ties $report $top] $report $top]
}

# ::ipqosc::ties::records --  the result dict from a report's records.
proc ::ipqosc::ties::records {lines report top} {
    set res [dict create offenders {} report $report pins {} tielist {}]
    set seen 0
    foreach line $lines {
        set f [split $line \t]
        switch -- [lindex $f 0] {
            TAPS  { dict set res taps [lindex $f 1]; incr seen }
            WELLS { dict set res wells [lindex $f 1]; incr seen }
            PIN   { dict lappend res pins [lrange $f 1 3] }
            TAP   { dict lappend res tielist [lrange $f 1 7] }
            OFFENDER { dict lappend res offenders [join [lrange $f 1 end] " "] }
            WELL - "" {}
            default {
                return -code error -errorcode {IPQOSC TIES BADREPORT} \
                    "ties: unknown record '[lindex $f 0]' in $report"
            }
        }
    }
    if {$seen != 2 || ![string is integer -strict [dict get $res taps]]
        || ![string is integer -strict [dict get $res wells]]} {
        return -code error -errorcode {IPQOSC TIES BADREPORT} \
            "ties: report for $top lacks TAPS/WELLS: $report"
    }
    if {[dict get $res taps] == 0} {
        dict lappend res offenders \
            "no tap found in $top: a check of zero taps cannot pass"
    }
    return $res
}

# ::ipqosc::ties::count --
#   The figure of a check result for the flow: the number of offenders,
#   at least 1 when zero taps were checked.
# Arguments:
#   res  a result of check
# Results:
#   integer (0 = every tie reaches its declared net)
proc ::ipqosc::ties::count {res} {
    set n [llength [dict get $res offenders]]
    if {[dict get $res taps] == 0} { set n [expr {max($n, 1)}] }
    return $n
}

# ::ipqosc::ties::ok --
#   1 if a check result passes (no offenders and at least one tap).
# Arguments:
#   res  a result of check
# Results:
#   0 or 1
proc ::ipqosc::ties::ok {res} {
    return [expr {[count $res] == 0 && [dict get $res taps] > 0}]
}
