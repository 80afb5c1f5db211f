# lvs.test -- tcltest suite for ipqosc::lvs (netgen LVS judged from its
# JSON report).  Standalone: tclsh lib/ipqosc/lvs.test
#
# The real cells (mosres_pair, mosc_pole) must match their schematic
# netlists in pins and device sizes; planted faults must fail: a met3
# bridge node-vc (short_node_vc), the node cut between the MiM top plate and
# the resistor (open_node), and a schematic copy with the nfet's W halved
# (a property error).  Builds go to run/test-lvs-<cell>-<fault>/ (never
# committed), each once.  Tests needing the kit and tools carry the
# constraint "kit"; when it is absent a line containing "nokit" is printed
# (CI treats a skip as a failure, and so does this file's exit code).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ipqosc::util
package require ipqosc::lvs

testConstraint kit [::ipqosc::util::kit_ok {magic netgen}]
if {![testConstraint kit]} {
    puts "nokit: lvs.test needs sky130A under PDK_ROOT, magic and netgen; kit tests skipped"
}
set tmp [::ipqosc::util::path run test-lvs-tmp]
file delete -force $tmp
file mkdir $tmp

# rd --
#   Run folder of one build.
proc rd {cell fault} {
    return [::ipqosc::util::path run test-lvs-$cell-$fault]
}

# sch --
#   The schematic netlist of a cell.
proc sch {cell} {
    return [::ipqosc::util::path cells $cell $cell.spice]
}

# lvs --
#   Build (once), extract and compare a cell; print the verdict.
# Results:
#   the ipqosc::lvs::run dict
proc lvs {cell fault {schematic {}}} {
    global laynet
    if {![info exists laynet($cell,$fault)]} {
        package require ipqosc::layout
        ::ipqosc::layout::build $cell [rd $cell $fault] $fault
        set laynet($cell,$fault) [::ipqosc::layout::extract $cell [rd $cell $fault] lvs]
    }
    if {$schematic eq ""} { set schematic [sch $cell] }
    set r [::ipqosc::lvs::run $laynet($cell,$fault) $schematic $cell [rd $cell $fault]]
    puts "lvs $cell fault=$fault schematic=[file tail $schematic]: match [dict get $r match]"
    foreach x [dict get $r reasons] { puts "  [string range $x 0 300]" }
    return $r
}

# json --
#   Write a netgen-like JSON report for the judge tests.
proc json {name text} {
    global tmp
    return [::ipqosc::util::atomic_write [file join $tmp $name.json] $text]
}

# ---- no kit needed ----------------------------------------------------------

test lvs-0.1 {schematic for netgen is self-contained (include inlined)} -body {
    set f [::ipqosc::lvs::schematic [sch mosc_pole] mosc_pole $tmp]
    set t [::ipqosc::util::slurp $f]
    list [regexp -nocase -line {^\s*\.include} $t] [regexp -line {^\.subckt mosres_pair } $t] \
        [regexp -line {^\.subckt mosc_pole } $t]
} -result {0 1 1}

set good {[{"name":["c","c"],"devices":[[["n",2]],[["n",2]]],"nets":[4,4],"badnets":[],"badelements":[],"pins":[["a","b"],["a","b"]]}]}

test lvs-0.2 {judge: a clean report matches} -body {
    dict get [::ipqosc::lvs::judge [json good $good] c] match
} -result 1

test lvs-0.3 {judge: a property error fails although netgen says "match uniquely"} -body {
    set t [string map {{"pins"} {"properties":[[["n:1",[["w","2"]]],["n:M",[["W","1"]]]]],"pins"}} $good]
    set r [::ipqosc::lvs::judge [json prop $t] c]
    list [dict get $r match] [string match *properties* [dict get $r reasons]]
} -result {0 1}

test lvs-0.4 {judge: unpaired pin, bad net, unequal counts, missing top cell all fail} -body {
    set out {}
    lappend out [dict get [::ipqosc::lvs::judge [json pin [string map {{["a","b"],["a","b"]} {["a","(no matching pin)"],["a","b"]}} $good]] c] match]
    lappend out [dict get [::ipqosc::lvs::judge [json net [string map {{"badnets":[]} {"badnets":[["x"]]}} $good]] c] match]
    lappend out [dict get [::ipqosc::lvs::judge [json cnt [string map {{"nets":[4,4]} {"nets":[3,4]}} $good]] c] match]
    lappend out [dict get [::ipqosc::lvs::judge [json top $good] other] match]
    lappend out [dict get [::ipqosc::lvs::judge [json bad {not json}] c] match]
} -result {0 0 0 0 0}

# ---- real cells ---------------------------------------------------------------

test lvs-1.1 {mosres_pair matches its schematic (pins and device sizes)} -constraints kit -body {
    set r [lvs mosres_pair none]
    list [dict get $r match] [dict get $r reasons]
} -result {1 {}}

test lvs-1.2 {mosc_pole matches its schematic, hierarchically (pins and device sizes)} -constraints kit -body {
    set r [lvs mosc_pole none]
    list [dict get $r match] [dict get $r reasons]
} -result {1 {}}

# ---- planted faults -------------------------------------------------------------

test lvs-2.1 {short_node_vc (met3 bridge node-vc) fails LVS} -constraints kit -body {
    set r [lvs mosres_pair short_node_vc]
    list [dict get $r match] [expr {[llength [dict get $r reasons]] > 0}]
} -result {0 1}

test lvs-2.2 {open_node (MiM top plate cut from the resistor's node) fails LVS} -constraints kit -body {
    set r [lvs mosc_pole open_node]
    list [dict get $r match] [expr {[llength [dict get $r reasons]] > 0}]
} -result {0 1}

test lvs-2.3 {nfet W halved in a schematic copy fails LVS with a property error} -constraints kit -body {
    set dir [rd mosres_pair none]
    set t [::ipqosc::util::slurp [sch mosres_pair]]
    set out ""
    foreach line [split $t \n] {
        if {[regexp {^XMN\s} $line] && [regexp {W=([0-9.eE+-]+)} $line -> w]} {
            regsub {W=[0-9.eE+-]+} $line "W=[expr {$w / 2.0}]" line
        }
        append out $line \n
    }
    set half [::ipqosc::util::atomic_write [file join $tmp mosres_pair_wn_half.spice] $out]
    set r [lvs mosres_pair none $half]
    list [dict get $r match] [expr {[llength [lsearch -all -glob [dict get $r reasons] *properties*]] > 0}]
} -result {0 1}

test lvs-2.4 {short_node_vc inside the subcell also fails mosc_pole} -constraints kit -body {
    set r [lvs mosc_pole short_node_vc]
    dict get $r match
} -result 0

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "lvs.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
