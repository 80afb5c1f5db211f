# conveyor_flow.test -- the conveyors' flows in CI (issue 15): ccii and moccii
# (tests/cases/ref_ccii.in, ref_moccii.in, both in INPUTS) run to the end in
# a copy of the tree, in the short form (schematic and extracted at the
# corners of spec/conditions.tsv short_corners, the full fixed-seed Monte
# Carlo, which is cheap: one DUT per deck): sizing, benches, sign-off,
# extraction and the extracted benches (the planted layout faults of the
# conveyors: tests/faults.test). Every row
# of the cell is measured at the run corners or held by spec/unmet.tsv with
# its true value; the check exits 0 only then. The log shows the check's
# table: the broken-loop phase margin and the gating Monte Carlo rows.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::cell
package require ipqosc::spec
package require ipqosc::flow
kit_constraint {ngspice magic klayout netgen}

set tree [file join $::ipqosc_root run test-conveyor-flow tree]
set released [::ipqosc::spec::released]
proc ipq {args} { tree_ipq [list IPQOSC_RELEASED=$::released IPQOSC_SHORT=1] {*}$args }
if {[testConstraint kit]} { copy_tree }

test cflow-1.0 {both conveyors are reference inputs of the main job (Makefile INPUTS)} -body {
    set mk [::ipqosc::util::slurp [file join $::ipqosc_root Makefile]]
    regexp -line {^INPUTS\s*\?=\s*(.*)$} $mk -> inputs
    list [expr {"tests/cases/ref_ccii.in" in $inputs}] [expr {"tests/cases/ref_moccii.in" in $inputs}]
} -result {1 1}

foreach {n cell} {1 ccii 2 moccii} {
    test cflow-$n.1 "the $cell flow (short form) runs to the end: every stage, its check exits 0 (each miss held by spec/unmet.tsv with its value)" -constraints kit -body {
        set t0 [clock milliseconds]
        lassign [ipq flow [file join $tree tests cases ref_$cell.in] -j 2] rc out
        puts $out
        puts [format "== %s flow: %.1f s" $cell [expr {([clock milliseconds] - $t0) / 1e3}]]
        set rc
    } -result 0

    test cflow-$n.2 "every row of $cell measured at the short corners, schematic and extracted, and its Monte Carlo rows" -constraints kit -body {
        set ::ipqosc::root $tree
        set R [::ipqosc::flow::load_results $cell]
        set ::ipqosc::root $::ipqosc_root
        set missing {}
        foreach {id cs ans f} [::ipqosc::cell::var $cell figures] {
            set cl [expr {$cs eq "all" ? [::ipqosc::spec::cond short_corners] : "tt"}]
            foreach st {sch pex} {
                foreach c $cl { if {![dict exists $R [list $id $st $c]]} { lappend missing $id/$st/$c } }
            }
        }
        set missing
    } -result {}

    test cflow-$n.3 "one ngspice process per deck: the run folders of $cell are <corner>-<analysis>, the Monte Carlo at mc" -constraints kit -body {
        set dirs [lmap d [glob -nocomplain -type d [file join $tree run $cell sch *]] {file tail $d}]
        set p [::ipqosc::size::read_params [file join $tree cells $cell $cell.params]]
        set want {}
        set k 0
        foreach ib [dict get $p ib_uses] {
            incr k
            foreach c [::ipqosc::spec::cond short_corners] {
                foreach an {ac dc loop thd zc step big} { lappend want $c-$an$k }
            }
            lappend want mc-mc$k
        }
        expr {[lsort $dirs] eq [lsort $want] ? "ok" : "have [lsort $dirs], want [lsort $want]"}
    } -result ok
}

cleanupTests
