# guard.test -- tcltest suite for ipqosc::guard (every MOS gate inside a
# closed tap ring of the right kind). Standalone: tclsh lib/ipqosc/guard.test
#
# Fixtures are drawn by Magic's kit generators from tests/cases/
# guard_fixture.tcl into run/test_guard/ (built here, never committed):
# nfet/pfet with guard 1 (pass), guard 0 (fail, device named), ring with a
# 0.2 um gap (fail), one good and one bare nfet side by side (only the bare
# one named), an nfet in an isolated p-well (deep n-well) with its own ring
# (pass) and with only a substrate ring outside the well (fail), and a cell
# with no gate (fail). Tests that need the kit and tools carry the
# constraint "kit"; when it is absent a line containing "nokit" is printed
# (CI treats a skip as a failure, and so does this file's exit code).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ipqosc::util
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
    global fx rd times
    set r [::ipqosc::guard::check [dict get $fx $c] $c [file join $rd chk]]
    lappend times [dict get $r seconds]
    return [list [::ipqosc::guard::ok $r] [dict get $r gates] [dict get $r offenders]]
}
set times {}

if {[testConstraint kit]} {
    set fx [build_fixtures [file join $rd fx] {
        g_nfet_ok g_pfet_ok g_nfet_bare g_pfet_bare g_nfet_gap g_pfet_gap
        g_mixed g_iso_ok g_iso_outer g_empty}]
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
    lassign [chk g_nfet_bare] ok n off
    list $ok $n [llength $off] [string match {nfet XM1 *not inside a closed p-tap ring*} [lindex $off 0]]
} -result {0 2 1 1}

test guard-2.4 {pfet with guard 0 fails and is named XM2} -constraints kit -body {
    lassign [chk g_pfet_bare] ok n off
    list $ok $n [llength $off] [string match {pfet XM2 *not inside a closed n-tap ring*} [lindex $off 0]]
} -result {0 2 1 1}

test guard-2.5 {nfet ring with a gap is not closed: fails} -constraints kit -body {
    lassign [chk g_nfet_gap] ok n off
    list $ok $n [string match {nfet XM1 *} [lindex $off 0]]
} -result {0 2 1}

test guard-2.6 {pfet ring with a gap is not closed: fails} -constraints kit -body {
    lassign [chk g_pfet_gap] ok n off
    list $ok $n [string match {pfet XM2 *} [lindex $off 0]]
} -result {0 2 1}

test guard-2.7 {good XM1 beside bare XM3: only XM3 is named} -constraints kit -body {
    lassign [chk g_mixed] ok n off
    list $ok $n [llength $off] [lindex [lindex $off 0] 1]
} -result {0 4 1 XM3}

test guard-2.8 {nfet with its ring in an isolated p-well (deep n-well) passes} -constraints kit -body {
    chk g_iso_ok
} -result {1 2 {}}

test guard-2.9 {isolated-p-well nfet with only a substrate ring outside the well fails} -constraints kit -body {
    lassign [chk g_iso_outer] ok n off
    list $ok $n [string match {nfet XM1 *isolated p-well*} [lindex $off 0]]
} -result {0 2 1}

test guard-2.10 {a cell without any gate fails (zero gates checked)} -constraints kit -body {
    lassign [chk g_empty] ok n off
    list $ok $n [string match {no MOS gate found*} [lindex $off 0]]
} -result {0 0 1}

test guard-2.11 {a top cell absent from the GDS raises} -constraints kit -body {
    ::ipqosc::guard::check [dict get $fx g_nfet_ok] no_such_cell [file join $rd chk]
} -returnCodes error -match glob -result {guard: no report for no_such_cell*}

# runtimes are reported, not gated (limits go by count, never by seconds)
if {[testConstraint kit]} { puts "guard runtime per fixture (s): $times" }

# ---- the real cells (helper A's layout) ---------------------------------
# ::ipqosc::layout::build cell rundir ?fault? returns the GDS path. The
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
#   Build a real cell (optionally with a planted fault) and check it.
proc real {cell fault} {
    global rd
    set dir [file join $rd real $cell.$fault]
    set gds [::ipqosc::layout::build $cell $dir $fault]
    set r [::ipqosc::guard::check $gds $cell [file join $dir guard]]
    puts "guard $cell fault=$fault: gates [dict get $r gates] (n [dict get $r nfet] p [dict get $r pfet]) offenders [llength [dict get $r offenders]] ([dict get $r seconds] s)"
    foreach o [dict get $r offenders] { puts "  $o" }
    return $r
}

foreach cell {mosres_pair mosc_pole} {
    test guard-3.$cell.clean "$cell as laid out: every gate in a closed ring" -constraints layout -body {
        set r [real $cell none]
        list [::ipqosc::guard::ok $r] [expr {[dict get $r nfet] > 0 && [dict get $r pfet] > 0}] \
            [dict get $r offenders]
    } -result {1 1 {}}
    test guard-3.$cell.noguard_n "$cell without the nfet ring: an nfet is named" -constraints layout -body {
        set r [real $cell noguard_n]
        set off [dict get $r offenders]
        list [::ipqosc::guard::ok $r] [expr {[llength $off] > 0}] \
            [llength [lsearch -all -regexp $off {^nfet (X\S+ \(cell|gate at \()}]] [llength [lsearch -all -glob $off pfet*]]
    } -match regexp -result {^0 1 [1-9][0-9]* 0$}
    test guard-3.$cell.noguard_p "$cell without the pfet ring: a pfet is named" -constraints layout -body {
        set r [real $cell noguard_p]
        set off [dict get $r offenders]
        list [::ipqosc::guard::ok $r] [expr {[llength $off] > 0}] \
            [llength [lsearch -all -regexp $off {^pfet (X\S+ \(cell|gate at \()}]] [llength [lsearch -all -glob $off nfet*]]
    } -match regexp -result {^0 1 [1-9][0-9]* 0$}
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "guard.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
