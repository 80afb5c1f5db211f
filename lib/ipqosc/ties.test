# ties.test -- tcltest suite for ipqosc::ties (every well and the substrate
# hold a tap; every tap reaches the pin its cell declares).
# Standalone: tclsh lib/ipqosc/ties.test
#
# Fixtures are drawn with plain Magic paint from tests/cases/
# ties_fixture.tcl into run/test_ties/ (built here, never committed): an
# n-well and a deep n-well cell that pass; an n-well without tap, an
# isolated p-well without tap, a tap on the wrong pin, a tap on two pins, a
# floating tap, an undeclared tap, a declaration on no tap, a P+ tap in an
# n-well and a cell without taps, which all fail. The real cells pass (the
# planted faults notie_avdd / notie_avss, which only this check sees, are
# patches that tests/faults.test signs off in both cells).
# Every case that fails as it must prints one "PLANTED ..." line
# (::planted, tests/common.tcl). Tests that need the kit and tools carry
# the constraint "kit"; when it is absent a line containing "nokit" is
# printed (CI treats a skip as a failure, and so does this file's exit
# code).
source [file join [file dirname [file normalize [info script]]] .. .. tests common.tcl]
set root $::ipqosc_root
package require ipqosc::ties

testConstraint kit [::ipqosc::util::kit_ok {magic klayout netgen}]
if {![testConstraint kit]} {
    puts "nokit: ties.test needs sky130A under PDK_ROOT, magic, klayout and netgen; kit tests skipped"
}
set rd [file join $root run test_ties]
file mkdir [file join $rd tmp]
configure -tmpdir [file join $rd tmp]

# build_fixtures --
#   Draw the fixture cells with Magic into $dir.
# Arguments:
#   dir    output folder (emptied first)
#   cells  fixture cells (see tests/cases/ties_fixture.tcl)
# Results:
#   dict cell -> GDS path (its declarations <cell>.ties beside it); error
#   if Magic did not confirm a cell
proc build_fixtures {dir cells} {
    global root
    file delete -force $dir
    file mkdir $dir
    set drv [file join $dir draw.tcl]
    ::ipqosc::util::atomic_write $drv [join [list \
        [list set fx_dir $dir] [list set fx_cells $cells] \
        [list source [file join $root tests cases ties_fixture.tcl]] \
        "quit -noprompt"] \n]\n
    set rc [file join [::ipqosc::util::pdk_dir] libs.tech magic [::ipqosc::util::pdk].magicrc]
    set log [::ipqosc::util::run $dir magic.log magic -dnull -noconsole -rcfile $rc $drv]
    set out {}
    foreach c $cells {
        set g [file join $dir $c.gds]
        if {![regexp "FIXTURE $c OK" $log] || ![file exists $g] || ![file exists [file join $dir $c.ties]]} {
            error "fixture $c not built (see [file join $dir magic.log])"
        }
        dict set out $c $g
    }
    return $out
}

set times {}

# chk --
#   Run the tie check on one fixture; keep the timing.
# Results:
#   list {ok taps offenders}
proc chk {c} {
    global fx rd times
    set r [::ipqosc::ties::check [dict get $fx $c] $c [file join $rd chk]]
    lappend times [dict get $r seconds]
    return [list [::ipqosc::ties::ok $r] [dict get $r taps] [dict get $r offenders]]
}

# one_offender --
#   1 if offenders is exactly one entry matching the glob pattern; prints
#   the planted line for it.
proc one_offender {name off pattern} {
    if {[llength $off] != 1 || ![string match $pattern [lindex $off 0]]} { return 0 }
    return [planted "ties: $name" [lindex $off 0]]
}

if {[testConstraint kit]} {
    set fx [build_fixtures [file join $rd fx] {
        t_ok t_iso_ok t_nwell_notap t_iso_notap t_wrong t_short t_float
        t_undecl t_offtap t_otap t_empty}]
}

# ---- report parsing (no kit needed) -------------------------------------

test ties-1.1 {a missing report is an error, never a pass} -body {
    ::ipqosc::ties::parse /nonexistent/x.ties.txt x
} -returnCodes error -match glob -result {ties: no report for x*}

test ties-1.2 {a report without END is an error} -setup {
    set f [file join [makeDirectory ties_tmp] t.ties.txt]
    ::ipqosc::util::atomic_write $f "TAPS\t2\t1\t1\t0\nWELLS\t2\t1\t0\t1\n"
} -body {
    ::ipqosc::ties::parse $f t
} -returnCodes error -match glob -result {*incomplete*}

test ties-1.3 {a report with zero taps fails, and its figure is at least 1} -setup {
    set f [file join [makeDirectory ties_tmp] z.ties.txt]
    ::ipqosc::util::atomic_write $f "TAPS\t0\t0\t0\t0\nWELLS\t0\t0\t0\t0\nEND\n"
} -body {
    set r [::ipqosc::ties::parse $f z]
    set out [list [::ipqosc::ties::ok $r] [::ipqosc::ties::count $r] [dict get $r offenders]]
    if {![lindex $out 0]} { planted "ties: report of zero taps" [join [lindex $out 2] "; "] }
    set out
} -result {0 1 {{no tap found in z: a check of zero taps cannot pass}}}

test ties-1.4 {a report lacking TAPS/WELLS or with an unknown record is an error} -setup {
    set d [makeDirectory ties_tmp]
    ::ipqosc::util::atomic_write [file join $d a.ties.txt] "TAPS\t2\t1\t1\t0\nEND\n"
    ::ipqosc::util::atomic_write [file join $d b.ties.txt] "TAPS\t2\t1\t1\t0\nWELLS\t2\t1\t0\t1\nBOGUS\t1\nEND\n"
} -body {
    list [catch {::ipqosc::ties::parse [file join $d a.ties.txt] a} e1] [string match *lacks* $e1] \
        [catch {::ipqosc::ties::parse [file join $d b.ties.txt] b} e2] [string match *unknown* $e2]
} -result {1 1 1 1}

# ---- fixtures --------------------------------------------------------------

test ties-2.1 {n-well n-tap on vdd, substrate p-tap on vss: passes} -constraints kit -body {
    chk t_ok
} -result {1 2 {}}

test ties-2.2 {deep n-well ring on vdd, isolated p-well on agnd, substrate on vss: passes} -constraints kit -body {
    chk t_iso_ok
} -result {1 3 {}}

test ties-2.3 {an n-well with no tap fails, the well named} -constraints kit -body {
    lassign [chk t_nwell_notap] ok n off
    list $ok $n [one_offender "n-well without tap" $off {n-well (0.000, 6.000)-(3.000, 9.000) holds no n-tap*}]
} -result {0 2 1}

test ties-2.4 {an isolated p-well with no tap fails} -constraints kit -body {
    lassign [chk t_iso_notap] ok n off
    list $ok $n [one_offender "isolated p-well without tap" $off {isolated p-well (in deep n-well) * holds no p-tap*}]
} -result {0 2 1}

test ties-2.5 {a tap reaching the wrong named net fails (gnd, declared vdd)} -constraints kit -body {
    lassign [chk t_wrong] ok n off
    list $ok $n [one_offender "tap on the wrong net" $off {wrong net: n-tap at (1.200, 1.200) um * in n-well * reaches gnd, expected vdd}]
} -result {0 2 1}

test ties-2.6 {a tap reaching two pins fails (vdd and vss)} -constraints kit -body {
    lassign [chk t_short] ok n off
    list $ok $n [one_offender "tap on two pins" $off {wrong net: n-tap * reaches vdd, vss, expected vdd}]
} -result {0 2 1}

test ties-2.7 {a floating tap fails, named with its location, well and expected net} -constraints kit -body {
    lassign [chk t_float] ok n off
    list $ok $n [one_offender "floating tap" $off {floating tie: n-tap at (1.200, 1.200) um * in n-well (0.000, 0.000)-(3.000, 3.000) reaches no pin, expected vdd}]
} -result {0 2 1}

test ties-2.8 {an undeclared tap fails (the cell must state every tie)} -constraints kit -body {
    lassign [chk t_undecl] ok n off
    list $ok $n [one_offender "undeclared tap" $off {undeclared tie: p-tap * in the substrate reaches vss*}]
} -result {0 2 1}

test ties-2.9 {a declaration that lies on no tap fails} -constraints kit -body {
    lassign [chk t_offtap] ok n off
    list $ok $n [one_offender "declaration on no tap" $off {declared tie vss at (4.000, 4.000) um lies on no tap}]
} -result {0 2 1}

test ties-2.10 {a P+ tap in an n-well is no tie (and that well is untied)} -constraints kit -body {
    lassign [chk t_otap] ok n off
    set a [lsearch -all -glob $off {not a tie: P+ tap at (1.200, 7.200) um * in n-well *}]
    set b [lsearch -all -glob $off {n-well (0.000, 6.000)-(3.000, 9.000) holds no n-tap*}]
    if {!$ok} { planted "ties: P+ tap in an n-well" [join $off "; "] }
    list $ok $n [llength $off] [llength $a] [llength $b]
} -result {0 3 2 1 1}

test ties-2.11 {a cell without any tap fails (zero taps checked)} -constraints kit -body {
    set r [::ipqosc::ties::check [dict get $fx t_empty] t_empty [file join $rd chk]]
    set off [dict get $r offenders]
    if {![::ipqosc::ties::ok $r]} { planted "ties: cell without taps" [join $off "; "] }
    list [::ipqosc::ties::ok $r] [dict get $r taps] [expr {[::ipqosc::ties::count $r] >= 1}] \
        [llength [lsearch -all -glob $off {no tap found in t_empty*}]] \
        [llength [lsearch -all -glob $off {substrate of t_empty holds no p-tap*}]]
} -result {0 0 1 1 1}

test ties-2.12 {a top cell absent from the GDS raises} -constraints kit -body {
    ::ipqosc::ties::check [dict get $fx t_ok] no_such_cell [file join $rd chk] \
        [file join $rd fx t_ok.ties]
} -returnCodes error -match glob -result {ties: no report for no_such_cell*}

test ties-2.13 {a missing declaration file raises (never a pass)} -constraints kit -body {
    set g [file join $rd nodecl t_ok.gds]
    file mkdir [file dirname $g]
    file copy -force [dict get $fx t_ok] $g
    file delete -force [file join $rd nodecl t_ok.ties]
    ::ipqosc::ties::check $g t_ok [file join $rd chk]
} -returnCodes error -match glob -result {ties: no tie declarations for t_ok*}

test ties-2.14 {the report names every pin and tap; the result has taps, wells, report, seconds} -constraints kit -body {
    set r [::ipqosc::ties::check [dict get $fx t_iso_ok] t_iso_ok [file join $rd chk]]
    list [lsort [lmap p [dict get $r pins] {lindex $p 0}]] [dict get $r taps] [dict get $r wells] \
        [file exists [dict get $r report]] [string is double -strict [dict get $r seconds]] \
        [lsort [lmap t [dict get $r tielist] {list [lindex $t 1] [lindex $t 5]}]]
} -result {{agnd vdd vss} 3 3 1 1 {{n-tap vdd} {p-tap agnd} {p-tap vss}}}

# runtimes are reported, not gated (limits go by count, never by seconds)
if {[testConstraint kit]} { puts "ties runtime per fixture (s): $times" }

# ---- the real cells -------------------------------------------------------
# ::ipqosc::layout::build cell rundir returns the GDS path and writes
# <cell>.ties beside it from the draw proc's ties. mosc_pole builds its
# mosres_pair subcell and carries its ties.

testConstraint layout [expr {[testConstraint kit] &&
    ![catch {package require ipqosc::layout}]}]
if {[testConstraint kit] && ![testConstraint layout]} {
    puts "ties.test: ipqosc::layout not available: real-cell tests skipped (counted as failure)"
}

# build --
#   Build a real cell once; the run folder.
proc build {cell} {
    global rd
    set dir [file join $rd real $cell]
    if {![file exists [file join $dir $cell.gds]]} {
        ::ipqosc::layout::build $cell $dir
    }
    return $dir
}

# real --
#   Build a real cell and check its ties.
proc real {cell} {
    set dir [build $cell]
    set r [::ipqosc::ties::check [file join $dir $cell.gds] $cell [file join $dir ties]]
    puts "ties $cell: taps [dict get $r taps] wells [dict get $r wells] offenders [llength [dict get $r offenders]] ([dict get $r seconds] s)"
    foreach o [dict get $r offenders] { puts "  $o" }
    return $r
}

foreach cell {mosres_pair mosc_pole} {
    test ties-3.$cell.clean "$cell as laid out: every well tied, every tie on its declared net" -constraints layout -body {
        set r [real $cell]
        list [::ipqosc::ties::ok $r] [::ipqosc::ties::count $r] [dict get $r taps] [dict get $r wells] \
            [lsort [lmap t [dict get $r tielist] {lindex $t 6}]] [dict get $r offenders]
    } -result {1 0 4 4 {agnd agnd avdd avss} {}}
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "ties.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
