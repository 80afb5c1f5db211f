# lvs.tcl -- netgen LVS of an extracted layout netlist against the
# schematic netlist, judged from netgen's JSON report only (netgen prints
# "Circuits match uniquely." even when property errors follow).
package require Tcl 8.6
package require ipqosc::util
package require json
package provide ipqosc::lvs 0.1

namespace eval ::ipqosc::lvs {
    namespace export run schematic judge
}

# ::ipqosc::lvs::schematic --
#   Write a self-contained schematic netlist (includes inlined) for netgen.
# Arguments:
#   schspice  schematic netlist (may .include others)
#   cell      top cell
#   rundir    folder to write <cell>.sch.spice into
# Results:
#   path of the written file
proc ::ipqosc::lvs::schematic {schspice cell rundir} {
    set t "* $cell schematic for LVS, self-contained copy of [file tail $schspice]\n"
    append t [::ipqosc::util::inline $schspice]
    return [::ipqosc::util::atomic_write [file join $rundir $cell.sch.spice] $t]
}

# ::ipqosc::lvs::run --
#   netgen LVS with the kit's setup file.
# Arguments:
#   layspice  extracted layout netlist (Magic ext2spice lvs)
#   schspice  schematic netlist
#   cell      top subcircuit name in both
#   rundir    run folder (report <cell>.lvs.out / .lvs.json, log)
# Results:
#   dict {match 0|1 reasons {...} report <file>}.  match is 1 only if the
#   JSON holds the top cell, and no compared cell has bad nets, bad
#   elements or property errors, unequal device or net counts, or unpaired
#   pins.
proc ::ipqosc::lvs::run {layspice schspice cell rundir} {
    ::ipqosc::util::tool_env
    ::ipqosc::util::pdk_root
    ::ipqosc::util::need_tool netgen
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set lay [file normalize $layspice]
    if {![file readable $lay]} { ::ipqosc::util::fail "lvs: no layout netlist $layspice" }
    set sch [schematic $schspice $cell $rundir]
    set setup [file join [::ipqosc::util::pdk_dir] libs.tech netgen [::ipqosc::util::pdk]_setup.tcl]
    set out [file join $rundir $cell.lvs.out]
    set json [file join $rundir $cell.lvs.json]
    file delete -force $out $json
    set log [::ipqosc::util::run $rundir $cell.lvs.log netgen -batch lvs \
                 [list $lay $cell] [list $sch $cell] $setup $out -json]
    if {![file exists $json]} {
        return [dict create match 0 reasons [list "netgen wrote no JSON report (see $rundir/$cell.lvs.log)"] report $out]
    }
    return [dict merge [judge $json $cell] [dict create report $out]]
}

# ::ipqosc::lvs::judge --
#   Verdict from a netgen JSON report.
# Arguments:
#   json   netgen's JSON report
#   cell   top cell
# Results:
#   dict {match 0|1 reasons {...}}: match is 1 only if the report holds the
#   top cell and no compared cell has bad nets, bad elements, property
#   errors, unequal device or net counts, or unpaired pins
proc ::ipqosc::lvs::judge {json cell} {
    set reasons {}
    if {[catch {::json::json2dict [::ipqosc::util::slurp $json]} data]} {
        return [dict create match 0 reasons [list "unreadable JSON report $json: $data"]]
    }
    set top 0
    foreach c $data {
        if {![dict exists $c name]} { continue }
        set nm [lindex [dict get $c name] 0]
        if {[lindex [dict get $c name] 1] eq $cell || $nm eq $cell} { set top 1 }
        foreach k {badnets badelements properties} {
            if {[dict exists $c $k] && [llength [dict get $c $k]] > 0} {
                lappend reasons "$nm: $k [dict get $c $k]"
            }
        }
        if {[dict exists $c devices]} {
            lassign [dict get $c devices] d1 d2
            if {[lsort -index 0 $d1] ne [lsort -index 0 $d2]} {
                lappend reasons "$nm: device counts differ: layout {$d1} schematic {$d2}"
            }
        }
        if {[dict exists $c nets]} {
            lassign [dict get $c nets] n1 n2
            if {$n1 != $n2} { lappend reasons "$nm: net counts differ: layout $n1 schematic $n2" }
        }
        if {[dict exists $c pins]} {
            lassign [dict get $c pins] p1 p2
            if {[llength $p1] != [llength $p2]} {
                lappend reasons "$nm: pin counts differ: layout {$p1} schematic {$p2}"
            } else {
                foreach a $p1 b $p2 {
                    if {[string tolower $a] ne [string tolower $b]} {
                        lappend reasons "$nm: pin $a (layout) paired with $b (schematic)"
                    }
                }
            }
        } else {
            lappend reasons "$nm: no pin comparison in the report"
        }
    }
    if {!$top} { lappend reasons "cell $cell not compared in $json" }
    set match [expr {[llength $reasons] == 0}]
    return [dict create match $match reasons $reasons]
}
