# flow.test -- the main job on the reference example, end to end: table,
# sizing, schematic benches at every corner and the Monte Carlo, layout,
# Magic and KLayout DRC, guard-ring check, LVS, C extraction, re-simulation
# and the spec check; then that the committed views are what the tool makes.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::spec
package require ipqosc::flow
kit_constraint {ngspice magic netgen klayout}

set ipq [file join $::ipqosc_root bin ipqosc]
set ref [file join $::ipqosc_root tests cases ref_pole.in]

test flow-0.1 {absent kit: the tool says nokit and exits 2} -body {
    set rc [catch {exec env PDK_ROOT=/nonexistent tclsh $ipq table $ref} msg opts]
    list [lindex [dict get $opts -errorcode] end] [string match "*nokit*" $msg]
} -result {2 1}

test flow-0.2 {absent kit: a kit test reports nokit} -body {
    set out [exec env PDK_ROOT=/nonexistent tclsh [file join $::ipqosc_root lib ipqosc table.test] 2>@1]
    list [string match "*nokit*" $out] [regexp {Skipped\s+[1-9]} $out]
} -result {1 1}

test flow-1.1 {the main job runs clean: every binding row met or listed unmet} -constraints kit -body {
    set rc [catch {exec tclsh $ipq flow $ref 2>@1} ::flowout]
    puts $::flowout
    set rc
} -result 0

set r [::ipqosc::flow::load_results mosc_pole]

test flow-1.2 {schematic figures at every spec corner, extracted at every pex corner} -constraints kit -body {
    set missing {}
    foreach c [::ipqosc::spec::corners] {
        if {![dict exists $r [list pole.r_ratio sch $c]]} { lappend missing sch/$c }
    }
    foreach c [::ipqosc::spec::cond pex_corners] {
        if {![dict exists $r [list pole.r_ratio pex $c]]} { lappend missing pex/$c }
    }
    set missing
} -result {}

test flow-1.3 {the run folders are exactly the spec's corners (code uses the spec's corner lists)} -constraints kit -body {
    list [lsort [lsearch -all -inline -not [lmap d [glob -type d [file join $::ipqosc_root run mosc_pole sch *]] {file tail $d}] mc]] \
         [lsort [lsearch -all -inline -not [lmap d [glob -type d [file join $::ipqosc_root run mosc_pole pex *]] {file tail $d}] mc]]
} -result [list [lsort [::ipqosc::spec::corners]] [lsort [::ipqosc::spec::cond pex_corners]]]

test flow-1.4 {sign-off rows: zero DRC errors on both decks, LVS match, every device ringed} -constraints kit -body {
    lmap id {sign.magic_drc sign.klayout_drc sign.lvs sign.guard} { dict get $r [list $id lay tt] }
} -result {0 0 0 0}

test flow-1.5 {extracted f_c within 3 % of the schematic's (recomputed here)} -constraints kit -body {
    expr {abs([dict get $r {pole.fc pex tt}] / [dict get $r {pole.fc sch tt}] - 1) * 100 <= [::ipqosc::spec::limit pole.pex_fc_dev max]}
} -result 1

test flow-1.6 {f_c against R and C measured separately: f_c = 1/(2 pi R C_model) within 5 % (catches 2x, swapped R/C)} -constraints kit -body {
    set p [::ipqosc::size::read_params [file join $::ipqosc_root cells mosc_pole mosc_pole.params]]
    set c [::ipqosc::size::mim_c [dict get $p cap_w] [dict get $p cap_l] [expr {[dict get $p cap_nx] * [dict get $p cap_ny]}]]
    set rr [expr {[dict get $r {pole.r_nom sch tt}] * 1e3}]
    expr {[dict get $r {pole.fc sch tt}] * 1e6 * 2 * acos(-1) * $rr * $c}
} -match rel -result {1.0 0.05}

test flow-2.1 {the committed views are what the tool writes (table, params, netlists, benches)} -constraints kit -body {
    exec git -C $::ipqosc_root status --porcelain -- cells tests/cases spec
} -result {}

test flow-2.2 {extraction for re-simulation uses the spec's style: C only, every cap kept} -constraints kit -body {
    set t [::ipqosc::util::slurp [file join $::ipqosc_root run mosc_pole layout mosc_pole.pex.spice]]
    list [::ipqosc::spec::cond pex_mode] [expr {[llength [regexp -all -inline -line {^C\d+ } $t]] > 5}] \
        [llength [regexp -all -inline -line {^R\d+ } $t]] [regexp -line {^\.subckt mosc_pole node agnd vc vcb avdd avss$} $t]
} -result {c 1 0 1}

test flow-2.3 {flow::pex passes the spec's extraction mode to the extractor} -body {
    package require ipqosc::layout
    rename ::ipqosc::layout::extract ::ipqosc::layout::extract_real
    proc ::ipqosc::layout::extract {cell dir mode} { return $mode }
    set m [::ipqosc::flow::pex mosc_pole]
    rename ::ipqosc::layout::extract {}
    rename ::ipqosc::layout::extract_real ::ipqosc::layout::extract
    set m
} -result [::ipqosc::spec::cond pex_mode]

cleanupTests
