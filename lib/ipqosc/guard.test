# guard.test -- tcltest suite for ipqosc::guard (every MOS gate inside a
# closed tap ring of the right kind). Standalone: tclsh lib/ipqosc/guard.test
#
# Fixtures are drawn by Magic's kit generators from tests/cases/
# guard_fixture.tcl into run/test_guard/ (built here, never committed):
# nfet/pfet with guard 1 (pass), guard 0 (fail, device named), a ring whose
# tap is cut by a gap of ONE grid step, 0.005 um (fail, device named; the
# gap is measured on the GDS by tests/cases/tap_gap.py), a ring of the
# wrong tap type (nfet inside an N+ tap ring, pfet inside a P+ tap ring:
# fail, device named, the wrong type told), one good and one bare nfet side
# by side (only the bare one named), an nfet in an isolated p-well (deep
# n-well) with its own ring (pass) and with only a substrate ring outside
# the well (fail), and a cell with no gate (fail). Every case that fails as
# it must prints one "PLANTED" line (::planted, tests/common.tcl) with the
# offenders. Tests that need the kit and tools carry the constraint "kit";
# when it is absent a line containing "nokit" is printed (CI treats a skip
# as a failure, and so does this file's exit code).
source [file join [file dirname [info script]] .. .. tests common.tcl]
set root $::ipqosc_root
package require ipqosc::guard

testConstraint kit [::ipqosc::util::kit_ok {magic klayout}]
if {![testConstraint kit]} {
    puts "nokit: guard.test needs sky130A under PDK_ROOT, magic and klayout; kit tests skipped"
}
set rd [file join $root run test_guard]
file mkdir [file join $rd tmp]
configure -tmpdir [file join $rd tmp]

# build_fixtures --
#   Draw the fixture cells with Magic into $dir.
# Arguments:
#   dir    output folder (emptied first)
#   cells  fixture cells (see tests/cases/guard_fixture.tcl)
# Results:
#   dict cell -> GDS path; error if Magic did not confirm a cell
proc build_fixtures {dir cells} {
    global root
    file delete -force $dir
    file mkdir $dir
    set drv [file join $dir draw.tcl]
    ::ipqosc::util::atomic_write $drv [join [list \
        [list set fx_dir $dir] [list set fx_cells $cells] \
        [list source [file join $root tests cases guard_fixture.tcl]] \
        "quit -noprompt"] \n]\n
    set rc [file join [::ipqosc::util::pdk_dir] libs.tech magic [::ipqosc::util::pdk].magicrc]
    set log [::ipqosc::util::run $dir magic.log magic -dnull -noconsole -rcfile $rc $drv]
    set out {}
    foreach c $cells {
        set g [file join $dir $c.gds]
        if {![regexp "FIXTURE $c OK" $log] || ![file exists $g]} {
            error "fixture $c not built (see [file join $dir magic.log])"
        }
        dict set out $c $g
    }
    return $out
}

# chk --
#   Run the guard check on one fixture; keep the timing.
# Results:
#   list {ok gates offenders}
proc chk {c} {
    global fx rd times last
    set r [::ipqosc::guard::check [dict get $fx $c] $c [file join $rd chk]]
    lappend times [dict get $r seconds]
    set last $r
    return [list [::ipqosc::guard::ok $r] [dict get $r gates] [dict get $r offenders]]
}
set times {}

# planted_if --
#   Print the PLANTED line of a failing case when the check failed as it
#   must (not ok, at least one offender).
# Arguments:
#   name  the case
#   res   {ok gates offenders} as chk returns
proc planted_if {name res} {
    lassign $res ok n off
    if {!$ok && [llength $off]} { ::planted "guard: $name" [join $off { | }] }
}

# gaps --
#   Tap-to-tap gaps under 0.27 um (difftap.3) in a fixture's GDS, measured
#   by tests/cases/tap_gap.py: sorted list of distances (um, %.3f).
proc gaps {c} {
    global fx root rd
    set dir [file join $rd gap]
    file mkdir $dir
    set text [::ipqosc::util::run $dir $c.gap.log klayout -b -r \
                  [file join $root tests cases tap_gap.py] -rd gds=[dict get $fx $c] -rd top=$c]
    if {![regexp -line {^END$} $text]} { error "tap_gap.py failed on $c: $text" }
    set out {}
    foreach {- d} [regexp -all -line -inline {^GAP ([0-9.]+)$} $text] { lappend out $d }
    return [lsort -real $out]
}

if {[testConstraint kit]} {
    set fx [build_fixtures [file join $rd fx] {
        g_nfet_ok g_pfet_ok g_nfet_bare g_pfet_bare g_nfet_gap g_pfet_gap
        g_nfet_ntap g_pfet_ptap g_mixed g_iso_ok g_iso_outer g_empty}]
}

# ---- report parsing (no kit needed) -------------------------------------

test guard-1.1 {a missing report is an error, never a pass} -body {
    ::ipqosc::guard::parse /nonexistent/x.guard.txt x
} -returnCodes error -match glob -result {guard: no report for x*}

test guard-1.2 {a report without END is an error} -setup {
    set f [file join [makeDirectory guard_tmp] t.guard.txt]
    ::ipqosc::util::atomic_write $f "GATES\t2\t2\t0\t0\nRINGS\t1\t0\t0\t0\n"
} -body {
    ::ipqosc::guard::parse $f t
} -returnCodes error -match glob -result {*incomplete*}

test guard-1.3 {a report with zero gates fails} -setup {
    set f [file join [makeDirectory guard_tmp] z.guard.txt]
    ::ipqosc::util::atomic_write $f "GATES\t0\t0\t0\t0\nRINGS\t0\t0\t0\t0\nEND\n"
} -body {
    set r [::ipqosc::guard::parse $f z]
    list [::ipqosc::guard::ok $r] [dict get $r offenders]
} -result {0 {{no MOS gate found in z: a check of zero devices cannot pass}}}

# ---- fixtures --------------------------------------------------------------

test guard-2.1 {nfet with guard 1 passes} -constraints kit -body {
    chk g_nfet_ok
} -result {1 2 {}}

test guard-2.2 {pfet with guard 1 passes} -constraints kit -body {
    chk g_pfet_ok
} -result {1 2 {}}

test guard-2.3 {nfet with guard 0 fails and is named XM1} -constraints kit -body {
    set res [chk g_nfet_bare]
    lassign $res ok n off
    planted_if "nfet XM1 drawn without a ring (guard 0)" $res
    list $ok $n [llength $off] [string match {nfet XM1 *not inside a closed p-tap ring*} [lindex $off 0]]
} -result {0 2 1 1}

test guard-2.4 {pfet with guard 0 fails and is named XM2} -constraints kit -body {
    set res [chk g_pfet_bare]
    lassign $res ok n off
    planted_if "pfet XM2 drawn without a ring (guard 0)" $res
    list $ok $n [llength $off] [string match {pfet XM2 *not inside a closed n-tap ring*} [lindex $off 0]]
} -result {0 2 1 1}

test guard-2.5 {nfet p-tap ring cut by a gap of one grid step (0.005 um measured): open, XM1 named} -constraints kit -body {
    set res [chk g_nfet_gap]
    lassign $res ok n off
    planted_if "nfet XM1 p-tap ring with a 0.005 um (one grid step) gap" $res
    list [gaps g_nfet_gap] [dict get $last rings] $ok $n [llength $off] \
        [string match {nfet XM1 *not inside a closed p-tap ring*} [lindex $off 0]]
} -result {0.005 {ptap_closed 0 ptap_open 1 ntap_closed 0 ntap_open 0} 0 2 1 1}

test guard-2.6 {pfet n-tap ring cut by a gap of one grid step (0.005 um measured): open, XM2 named} -constraints kit -body {
    set res [chk g_pfet_gap]
    lassign $res ok n off
    planted_if "pfet XM2 n-tap ring with a 0.005 um (one grid step) gap" $res
    list [gaps g_pfet_gap] [dict get $last rings] $ok $n [llength $off] \
        [string match {pfet XM2 *not inside a closed n-tap ring*} [lindex $off 0]]
} -result {0.005 {ptap_closed 0 ptap_open 0 ntap_closed 0 ntap_open 1} 0 2 1 1}

test guard-2.7 {good XM1 beside bare XM3: only XM3 is named} -constraints kit -body {
    set res [chk g_mixed]
    lassign $res ok n off
    planted_if "bare nfet XM3 beside a ringed nfet XM1" $res
    list $ok $n [llength $off] [lindex [lindex $off 0] 1]
} -result {0 4 1 XM3}

test guard-2.8 {nfet with its ring in an isolated p-well (deep n-well) passes} -constraints kit -body {
    chk g_iso_ok
} -result {1 2 {}}

test guard-2.9 {isolated-p-well nfet with only a substrate ring outside the well fails} -constraints kit -body {
    set res [chk g_iso_outer]
    lassign $res ok n off
    planted_if "isolated-p-well nfet XM1 with only a substrate ring outside its well" $res
    list $ok $n [string match {nfet XM1 *isolated p-well*} [lindex $off 0]]
} -result {0 2 1}

test guard-2.10 {a cell without any gate fails (zero gates checked)} -constraints kit -body {
    set res [chk g_empty]
    lassign $res ok n off
    planted_if "a cell without any gate" $res
    list $ok $n [string match {no MOS gate found*} [lindex $off 0]]
} -result {0 0 1}

test guard-2.11 {a top cell absent from the GDS raises} -constraints kit -body {
    ::ipqosc::guard::check [dict get $fx g_nfet_ok] no_such_cell [file join $rd chk]
} -returnCodes error -match glob -result {guard: no report for no_such_cell*}

test guard-2.12 {wrong tap type: nfet XM1 inside a closed N+ tap ring (on an n-well ring) fails, named, wrong type told} -constraints kit -body {
    set res [chk g_nfet_ntap]
    lassign $res ok n off
    planted_if "nfet XM1 inside an N+ tap ring (wrong tap type)" $res
    list [dict get $last rings] $ok $n [llength $off] \
        [string match {nfet XM1 *not inside a closed p-tap ring*innermost closed tap ring around it is N+*no P+ tap: wrong tap type for an nfet} [lindex $off 0]]
} -result {{ptap_closed 0 ptap_open 0 ntap_closed 1 ntap_open 0} 0 2 1 1}

test guard-2.13 {wrong tap type: pfet XM2 inside a closed P+ tap ring (in the substrate) fails, named, wrong type told} -constraints kit -body {
    set res [chk g_pfet_ptap]
    lassign $res ok n off
    planted_if "pfet XM2 inside a P+ tap ring (wrong tap type)" $res
    list [dict get $last rings] $ok $n [llength $off] \
        [string match {pfet XM2 *not inside a closed n-tap ring*innermost closed tap ring around it is P+*no N+ tap: wrong tap type for a pfet} [lindex $off 0]]
} -result {{ptap_closed 1 ptap_open 0 ntap_closed 0 ntap_open 0} 0 2 1 1}

test guard-2.14 {the good fixtures have no tap gap under 0.27 um (the 0.005 um gap is the cut alone)} -constraints kit -body {
    list [gaps g_nfet_ok] [gaps g_pfet_ok]
} -result {{} {}}

# runtimes are reported, not gated (limits go by count, never by seconds)
if {[testConstraint kit]} { puts "guard runtime per fixture (s): $times" }

# ---- the real cells ------------------------------------------------------
# ::ipqosc::layout::build cell rundir returns the GDS path. The
# layout flattens its generated devices (so the nfet body is the isolated
# p-well), so the GDS carries no instance names inside mosres_pair: a device
# is then named by kind and gate centre ("nfet gate at (x, y) um in ...");
# an instance name ("nfet XM1 (cell ...") is accepted as well.

testConstraint layout [expr {[testConstraint kit] &&
    ![catch {package require ipqosc::layout}]}]
if {[testConstraint kit] && ![testConstraint layout]} {
    puts "guard.test: ipqosc::layout not available: real-cell tests skipped (counted as failure)"
}

# real --
#   Build a real cell and check it (its planted ring faults, noguard_n and
#   noguard_p, are patches that tests/faults.test signs off).
proc real {cell} {
    global rd
    set dir [file join $rd real $cell]
    set gds [::ipqosc::layout::build $cell $dir]
    set r [::ipqosc::guard::check $gds $cell [file join $dir guard]]
    puts "guard $cell: gates [dict get $r gates] (n [dict get $r nfet] p [dict get $r pfet]) offenders [llength [dict get $r offenders]] ([dict get $r seconds] s)"
    foreach o [dict get $r offenders] { puts "  $o" }
    return $r
}

foreach cell {mosres_pair mosc_pole} {
    test guard-3.$cell.clean "$cell as laid out: every gate in a closed ring" -constraints layout -body {
        set r [real $cell]
        list [::ipqosc::guard::ok $r] [expr {[dict get $r nfet] > 0 && [dict get $r pfet] > 0}] \
            [dict get $r offenders]
    } -result {1 1 {}}
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "guard.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
