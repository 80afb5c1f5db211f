# guard.tcl -- guard-ring layout check: names every MOS device of a GDS
# cell that does not sit inside a CLOSED tap ring of the right kind.
#
# Rule (evaluated by klayout/guard_ring.py on the flattened cell):
#   nfet gate (poly AND diff, under nsdm, outside nwell) must lie wholly in
#   a hole of a merged p-tap ring (tap AND psdm, outside nwell) in the same
#   p-well polygon (an isolated p-well in deep n-well counts as its own);
#   pfet gate (poly AND diff, under psdm, in nwell) likewise in a hole of an
#   n-tap ring (tap AND nsdm, in nwell) in the same nwell polygon. A ring with
#   a gap has no hole and is not closed: one grid step (0.005 um) is enough,
#   as guard.test proves on both ring kinds. Any other poly-over-diff gate
#   fails. A failing device whose innermost closed ring is of the other tap
#   type (nfet in N+, pfet in P+) while its own well holds no tap of its
#   kind is told "wrong tap type".
# KLayout DRC and netgen LVS do not notice a missing ring (toolchain.md);
# this check does.
#
# Pass rule: offenders is empty AND gates > 0. A cell in which no gate was
# found cannot pass: check then puts a "no MOS gate found" entry into
# offenders.
package require Tcl 8.6
package require ipqosc::util
package provide ipqosc::guard 0.1

namespace eval ::ipqosc::guard {
    namespace export check
    variable script [file join [file dirname [file normalize [info script]]] klayout guard_ring.py]
}

# ::ipqosc::guard::check --
#   Run the guard-ring check on one top cell of a GDS file.
# Arguments:
#   gds     GDS file
#   top     top cell
#   rundir  folder for the report <top>.guard.txt and log <top>.guard.log
# Results:
#   dict {offenders {<description> ...} gates N nfet n pfet p other o
#         rings {ptap_closed a ptap_open b ntap_closed c ntap_open d}
#         report <file> seconds S}
#   Each offender names the device by its instance path where the GDS
#   carries one (Magic's property 61 on SREFs, e.g. "nfet XMN (cell ...,
#   1 gate at (x, y) um): ..."), else by kind and gate centre.
#   Raises errorcode {IPQOSC GUARD ...} if the checker left no complete
#   report; {IPQOSC NOKIT} if klayout is missing.
proc ::ipqosc::guard::check {gds top rundir} {
    variable script
    lassign [::ipqosc::util::klayout_report guard $script $gds $top $rundir] lines report secs
    set res [records $lines $report $top]
    dict set res seconds $secs
    return $res
}

# ::ipqosc::guard::parse --
#   Read a guard_ring.py report (tab-separated records, last line END).
# Arguments:
#   report  report file
#   top     cell name (for the messages)
# Results:
#   the dict described at check (without seconds)
proc ::ipqosc::guard::parse {report top} {
    return [records [::ipqosc::util::report_lines guard $report $top] $report $top]
}

# ::ipqosc::guard::records --  the result dict from a report's records.
proc ::ipqosc::guard::records {lines report top} {
    set res [dict create offenders {} report $report]
    set seen 0
    foreach line $lines {
        set f [split $line \t]
        switch -- [lindex $f 0] {
            GATES {
                lassign [lrange $f 1 4] n nn np no
                dict set res gates $n
                dict set res nfet $nn
                dict set res pfet $np
                dict set res other $no
                incr seen
            }
            RINGS {
                lassign [lrange $f 1 4] a b c d
                dict set res rings [dict create ptap_closed $a ptap_open $b \
                                        ntap_closed $c ntap_open $d]
                incr seen
            }
            OFFENDER { dict lappend res offenders [join [lrange $f 1 end] " "] }
            GATE - "" {}
            default {
                return -code error -errorcode {IPQOSC GUARD BADREPORT} \
                    "guard: unknown record '[lindex $f 0]' in $report"
            }
        }
    }
    if {$seen != 2} {
        return -code error -errorcode {IPQOSC GUARD BADREPORT} \
            "guard: report for $top lacks GATES/RINGS: $report"
    }
    if {[dict get $res gates] == 0} {
        dict lappend res offenders \
            "no MOS gate found in $top: a check of zero devices cannot pass"
    }
    return $res
}

# ::ipqosc::guard::ok --
#   1 if a check result passes (no offenders and at least one gate).
# Arguments:
#   res  a result of check
proc ::ipqosc::guard::ok {res} {
    return [expr {[llength [dict get $res offenders]] == 0 && [dict get $res gates] > 0}]
}
