# kdrc.test -- tcltest suite for ipqosc::kdrc (KLayout DRC gate on the kit's
# full deck). Standalone: tclsh lib/ipqosc/kdrc.test
#
# Fixtures are drawn by Magic's kit generators from tests/cases/
# kdrc_fixture.tcl into run/test_kdrc/ (built here, never committed). Each
# rule has a case at its limit (0 errors) and one 0.05 um past it (> 0,
# naming the rule): capm.2a (shared bottom plate), capm.2b (separate plates),
# m1.2. Tests that need the kit and tools carry the constraint "kit"; when it
# is absent a line containing "nokit" is printed (CI treats a skip as a
# failure, and so does this file's exit code).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ipqosc::util
package require ipqosc::kdrc

testConstraint kit [::ipqosc::util::kit_ok {magic klayout}]
if {![testConstraint kit]} {
    puts "nokit: kdrc.test needs sky130A under PDK_ROOT, magic and klayout; kit tests skipped"
}
set rd [file join $root run test_kdrc]
file mkdir [file join $rd tmp]
configure -tmpdir [file join $rd tmp]

# build_fixtures --
#   Draw the fixture cells with Magic into $dir.
# Arguments:
#   dir    output folder (emptied first)
#   cells  fixture cells (see tests/cases/kdrc_fixture.tcl)
# Results:
#   dict cell -> GDS path; error if Magic did not confirm a cell
proc build_fixtures {dir cells} {
    global root
    file delete -force $dir
    file mkdir $dir
    set drv [file join $dir draw.tcl]
    ::ipqosc::util::atomic_write $drv [join [list \
        [list set fx_dir $dir] [list set fx_cells $cells] \
        [list source [file join $root tests cases kdrc_fixture.tcl]] \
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

# drc --
#   Run the gate on one fixture and keep the timing for the summary line.
proc drc {c} {
    global fx rd times
    set r [::ipqosc::kdrc::run [dict get $fx $c] $c [file join $rd drc]]
    lappend times [dict get $r seconds]
    return $r
}
set times {}

if {[testConstraint kit]} {
    set fx [build_fixtures [file join $rd fx] \
                {k_mim_ok k_mim_cut k_mimsep_ok k_mimsep_cut k_m1_ok k_m1_cut}]
}

# ---- report parsing (no kit needed) -------------------------------------

test kdrc-1.1 {a missing report is an error, never zero errors} -body {
    ::ipqosc::kdrc::parse /nonexistent/x.lyrdb x
} -returnCodes error -match glob -result {kdrc: report missing*}

test kdrc-1.2 {a truncated report is an error} -setup {
    set f [file join [makeDirectory kdrc_tmp] t.lyrdb]
    ::ipqosc::util::atomic_write $f "<?xml version=\"1.0\"?>\n<report-database>\n <top-cell>c</top-cell>\n <items>\n  <item>\n"
} -body {
    ::ipqosc::kdrc::parse $f c
} -returnCodes error -match glob -result {kdrc: report is not a complete*}

test kdrc-1.3 {a report for another top cell is an error} -setup {
    set f [file join [makeDirectory kdrc_tmp] o.lyrdb]
    ::ipqosc::util::atomic_write $f "<report-database>\n <top-cell>other</top-cell>\n <items>\n </items>\n</report-database>\n"
} -body {
    ::ipqosc::kdrc::parse $f c
} -returnCodes error -match glob -result {*not for top cell c}

test kdrc-1.4 {items are counted per quoted category} -setup {
    set f [file join [makeDirectory kdrc_tmp] g.lyrdb]
    set it {  <item><category>'%s'</category><cell>c</cell><values><value>edge-pair: (0,0;1,0)|(1,1;0,1)</value></values></item>}
    ::ipqosc::util::atomic_write $f "<report-database>\n <top-cell>c</top-cell>\n <items>\n[format $it m1.2]\n[format $it m1.2]\n[format $it capm.2a]\n </items>\n</report-database>\n"
} -body {
    set r [::ipqosc::kdrc::parse $f c]
    list [dict get $r errors] [dict get $r rules]
} -result {3 {m1.2 2 capm.2a 1}}

test kdrc-1.5 {an item without a rule category is an error} -setup {
    set f [file join [makeDirectory kdrc_tmp] n.lyrdb]
    ::ipqosc::util::atomic_write $f "<report-database>\n <top-cell>c</top-cell>\n <items>\n  <item><cell>c</cell></item>\n </items>\n</report-database>\n"
} -body {
    ::ipqosc::kdrc::parse $f c
} -returnCodes error -match glob -result {*without a rule category*}

# ---- the deck on fixtures ------------------------------------------------

test kdrc-2.1 {MiM pair on one bottom plate at capm.2a limit 0.84 um: clean} -constraints kit -body {
    set r [drc k_mim_ok]
    list [dict get $r errors] [dict get $r rules]
} -result {0 {}}

test kdrc-2.2 {MiM capm spacing cut by 0.05 um (0.79): capm.2a named} -constraints kit -body {
    set r [drc k_mim_cut]
    list [expr {[dict get $r errors] > 0}] [dict keys [dict get $r rules]]
} -result {1 capm.2a}

test kdrc-2.3 {MiM pair, separate plates, at the deck's capm.2b limit 1.48 um: clean} -constraints kit -body {
    set r [drc k_mimsep_ok]
    list [dict get $r errors] [dict get $r rules]
} -result {0 {}}

test kdrc-2.4 {MiM separate plates cut by 0.05 um (1.43): capm.2b named} -constraints kit -body {
    set r [drc k_mimsep_cut]
    list [expr {[dict get $r errors] > 0}] [dict keys [dict get $r rules]]
} -result {1 capm.2b}

test kdrc-2.5 {metal1 at m1.2 limit 0.14 um: clean} -constraints kit -body {
    set r [drc k_m1_ok]
    list [dict get $r errors] [dict get $r rules]
} -result {0 {}}

test kdrc-2.6 {metal1 spacing cut by 0.05 um (0.09): m1.2 named} -constraints kit -body {
    set r [drc k_m1_cut]
    list [expr {[dict get $r errors] > 0}] [dict keys [dict get $r rules]]
} -result {1 m1.2}

test kdrc-2.7 {a top cell absent from the GDS raises, never reports zero} -constraints kit -body {
    ::ipqosc::kdrc::run [dict get $fx k_m1_ok] no_such_cell [file join $rd drc]
} -returnCodes error -match glob -result {kdrc: no report for no_such_cell*}

test kdrc-2.8 {a missing GDS raises} -constraints kit -body {
    ::ipqosc::kdrc::run [file join $rd nothere.gds] x [file join $rd drc]
} -returnCodes error -match glob -result {kdrc: GDS not found*}

# runtimes are reported, not gated (limits go by count, never by seconds)
if {[testConstraint kit]} { puts "kdrc runtime per fixture (s): $times" }

# ---- the real cells (helper A's layout) ---------------------------------
# ::ipqosc::layout::build cell rundir ?fault? returns the GDS path.

testConstraint layout [expr {[testConstraint kit] &&
    ![catch {package require ipqosc::layout}]}]
if {[testConstraint kit] && ![testConstraint layout]} {
    puts "kdrc.test: ipqosc::layout not available: real-cell tests skipped (counted as failure)"
}

# real --
#   Build a real cell (optionally with a planted fault) and run the gate.
proc real {cell fault} {
    global rd times
    set dir [file join $rd real $cell.$fault]
    set gds [::ipqosc::layout::build $cell $dir $fault]
    set r [::ipqosc::kdrc::run $gds $cell [file join $dir kdrc]]
    puts "kdrc $cell fault=$fault: [::ipqosc::kdrc::summary $r] ([dict get $r seconds] s)"
    return $r
}

foreach cell {mosres_pair mosc_pole} {
    test kdrc-3.$cell.clean "$cell as laid out: zero errors on the full deck" -constraints layout -body {
        set r [real $cell none]
        list [dict get $r errors] [dict get $r rules]
    } -result {0 {}}
}

test kdrc-3.mim_space {mosc_pole with the MiM spacing cut: capm rule fails} -constraints layout -body {
    set r [real mosc_pole mim_space]
    list [expr {[dict get $r errors] > 0}] \
        [expr {[llength [lsearch -all -glob [dict keys [dict get $r rules]] capm.*]] > 0}]
} -result {1 1}

foreach cell {mosres_pair mosc_pole} {
    test kdrc-3.$cell.met_space "$cell with a metal spacing cut: DRC > 0" -constraints layout -body {
        set r [real $cell met_space]
        expr {[dict get $r errors] > 0}
    } -result 1
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "kdrc.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
