# kdrc.test -- tcltest suite for the DRC gates at ONE manufacturing grid
# step (0.005 um): ipqosc::kdrc (KLayout, the kit's full deck
# sky130A_mr.drc) and Magic's drc(full) as ipqosc::layout::drc runs it
# (lib/ipqosc/magic/drc_main.tcl, here on the fixture's GDS).
# Standalone: tclsh lib/ipqosc/kdrc.test
#
# Fixtures are drawn by Magic (kit MiM generator and paint) from
# tests/cases/kdrc_fixture.tcl into run/test_kdrc/ (built here, never
# committed), all placed in ONE top cell (kdrc_edges) of ONE GDS; each deck
# runs once over it and every marker goes to its fixture (KLayout: the
# report's cell; Magic: the error box's position), with the attribution of
# tests/cases/drc_edge_run.tcl. The cases and their
# limits, taken by name from the ruleset of lib/ipqosc/magic/rules.tcl, are
# listed once in tests/cases/kdrc_cases.tcl. For every KIND of rule the
# cells use there is a case exactly at the limit (0 errors on both decks)
# and one 0.005 um past it (> 0 errors, the report names the rule and
# nothing else; KLayout's edge-pair marker measures the cut dimension;
# tests/drc_edges.test covers every other rule limit of the ruleset):
#   width      met1.1 0.140 / 0.135, met3.1 0.300 / 0.295,
#              met4.1 0.300 / 0.295
#   spacing    met1.2 0.140 / 0.135; capm.2a (shared bottom plate)
#              0.840 / 0.835; separate bottom plates: KLayout capm.2b
#              1.480 / 1.475, Magic capm.11 (capm to the other plate's m3)
#              1.540 / 1.535 (the decks disagree: 1.48 passes KLayout and
#              fails Magic)
#   enclosure  capm.3 (m3 around capm) 0.140 / 0.135 on both decks;
#              diff/tap.8 (n-well around P+ diffusion) and diff/tap.10
#              (n-well around N+ tap) 0.180 / 0.175: Magic only, the kit's
#              KLayout deck has no such rule (its 0.175 case is clean, and a
#              test holds that, so a kit update that adds it is noticed)
# The real cells are clean on the full deck; their planted spacing faults
# (mim_space: capm one grid step under capm.2a; met_space: met1 one grid
# step under m1.2) are patches that tests/faults.test signs off on both
# decks. Every case that fails as it must prints one "PLANTED" line
# (::planted, tests/common.tcl) naming it and the rules reported.
# Tests that need the kit and tools carry the constraint "kit"; when it is
# absent a line containing "nokit" is printed (CI treats a skip as a
# failure, and so does this file's exit code).
source [file join [file dirname [info script]] .. .. tests common.tcl]
set root $::ipqosc_root
package require ipqosc::kdrc
package require ipqosc::layout
source [file join $root tests cases drc_edge_run.tcl]

testConstraint kit [::ipqosc::util::kit_ok {magic klayout}]
if {![testConstraint kit]} {
    puts "nokit: kdrc.test needs sky130A under PDK_ROOT, magic and klayout; kit tests skipped"
}
set rd [file join $root run test_kdrc]
file mkdir [file join $rd tmp]
configure -tmpdir [file join $rd tmp]

# build_fixtures --
#   Draw the fixture cells with Magic into $dir, all in one top cell.
# Arguments:
#   dir    output folder (emptied first)
#   cells  fixture cells (see tests/cases/kdrc_fixture.tcl)
# Results:
#   dict {gds <path> boxes {cell {x1 y1 x2 y2} ...}}: the GDS of the top
#   cell kdrc_edges and each fixture's bounding box in it (um); error if
#   Magic did not place a cell or the GDS lacks one
proc build_fixtures {dir cells} {
    global root fxtop
    file delete -force $dir
    file mkdir $dir
    set drv [file join $dir draw.tcl]
    ::ipqosc::util::atomic_write $drv [join [list \
        [list set fx_dir $dir] [list set fx_cells $cells] [list set fx_top $fxtop] \
        [list source [file join $root tests cases kdrc_fixture.tcl]] \
        "quit -noprompt"] \n]\n
    set rc [file join [::ipqosc::util::pdk_dir] libs.tech magic [::ipqosc::util::pdk].magicrc]
    set log [::ipqosc::util::run $dir magic.log magic -dnull -noconsole -rcfile $rc $drv]
    set g [file join $dir $fxtop.gds]
    if {![regexp "FIXTURE $fxtop OK" $log] || ![file exists $g]} {
        error "fixtures not built (see [file join $dir magic.log])"
    }
    set boxes [dict create]
    foreach c $cells {
        if {![regexp -line "^PLACED $c (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> x1 y1 x2 y2]} {
            error "fixture $c not placed (see [file join $dir magic.log])"
        }
        dict set boxes $c [list $x1 $y1 $x2 $y2]
    }
    ::drc_edge::check_gds $g $cells $fxtop
    return [dict create gds $g boxes $boxes]
}

# run_decks --
#   Both decks once over the GDS of all fixtures, markers per fixture.
# Results:
#   dict {klayout {cell {{rule value} ...}} magic {cell {{text x1 y1 x2
#   y2} ...}} kseconds S mseconds S}
proc run_decks {} {
    global fx rd fxtop
    set kr [::ipqosc::kdrc::run [dict get $fx gds] $fxtop [file join $rd kdrc]]
    set k [::drc_edge::kassign [::drc_edge::kitems [dict get $kr report] $fxtop] [dict get $fx boxes] $fxtop]
    set t0 [clock milliseconds]
    set mr [::ipqosc::layout::drc $fxtop [file join $rd magic] [dict get $fx gds]]
    set ms [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::drc_edge::mread_check [file join $rd magic $fxtop.drc.log]
    set m [::drc_edge::massign [::drc_edge::mboxes [dict get $mr report]] [dict get $fx boxes]]
    return [dict create klayout $k magic $m kseconds [dict get $kr seconds] mseconds $ms]
}

# kdrc --
#   The KLayout result of one fixture (from the one run): dict {errors N
#   rules {<rule> count ...} where {<rule> {<marker> ...}}}.
proc kdrc {c} {
    global decks
    set r [dict create errors 0 rules {} where {}]
    foreach rv [dict get $decks klayout $c] {
        lassign $rv rule val
        dict incr r errors
        set rules [dict get $r rules]; dict incr rules $rule; dict set r rules $rules
        set w [dict get $r where]; dict lappend w $rule $val; dict set r where $w
    }
    return $r
}

# mdrc --
#   The Magic result of one fixture (from the one run): dict {errors N
#   rules {<rule text> count ...} names {<rule name> count ...}}: the rule
#   name is the last parenthesised part of Magic's rule text, e.g.
#   "Metal1 spacing < 0.14um (met1.2)" -> met1.2
proc mdrc {c} {
    global decks
    set rules [dict create]
    set n 0
    foreach b [dict get $decks magic $c] { dict incr rules [lindex $b 0]; incr n }
    return [dict create errors $n rules $rules names [mnames $rules]]
}

# mnames --
#   Rule names of Magic's rule texts (dict text -> count).
proc mnames {rules} {
    set out [dict create]
    dict for {text n} $rules {
        if {![regexp {\(([^()]+)\)\s*$} $text -> name]} { set name $text }
        dict incr out $name $n
    }
    return $out
}

# marker_dims --
#   The distances (um, %.3f) measured by the edge-pair markers of a KLayout
#   result, sorted and unique; "" when no marker is an edge pair (e.g.
#   capm.2b reports a polygon). ::drc_edge::marker_dims measures them.
proc marker_dims {res} {
    set vals {}
    dict for {rule vs} [dict get $res where] { lappend vals {*}$vs }
    return [::drc_edge::marker_dims $vals]
}

# ksummary / msummary --
#   One-line reason for a planted line: the rules named, their counts and
#   the first marker.
proc ksummary {r} {
    set out {}
    dict for {rule n} [dict get $r rules] {
        set at ""
        if {[dict exists $r where $rule]} { set at " at [lindex [dict get $r where $rule] 0]" }
        lappend out "$rule x$n$at"
    }
    return "KLayout [dict get $r errors] marker(s): [join $out {; }]"
}
proc msummary {r} {
    set out {}
    dict for {text n} [dict get $r rules] { lappend out "$text x$n" }
    return "Magic [dict get $r errors] error box(es): [join $out {; }]"
}

# The edge cases (tests/cases/kdrc_cases.tcl: fixture, limit from the
# ruleset, drawn dimension). Per case base: what is drawn, and the rule
# whose limit it is (for the description).
source [file join $root tests cases kdrc_cases.tcl]
set what {
    k_m1w     {{met1 width} {met1.1}}
    k_m3w     {{met3 width} {met3.1}}
    k_m4w     {{met4 width} {met4.1}}
    k_m1      {{met1 spacing} {met1.2}}
    k_mim     {{MiM capm spacing, shared bottom plate,} {capm.2a}}
    k_mimsep  {{MiM capm spacing, separate plates,} {KLayout capm.2b}}
    k_mimsepm {{MiM capm spacing, separate plates,} {Magic capm.11}}
    k_capm3   {{met3 enclosure of capm} {capm.3}}
    k_nwpd    {{n-well enclosure of P+ diffusion} {diff/tap.8}}
    k_nwnt    {{n-well enclosure of N+ tap} {diff/tap.10}}
}
# Per fixture: the rule KLayout must name and the rule Magic must name
# (empty: clean).
set expect {
    k_m1w_ok      {{}      {}}          k_m1w_cut      {m1.1    met1.1}
    k_m3w_ok      {{}      {}}          k_m3w_cut      {m3.1    met3.1}
    k_m4w_ok      {{}      {}}          k_m4w_cut      {m4.1    met4.1}
    k_m1_ok       {{}      {}}          k_m1_cut       {m1.2    met1.2}
    k_mim_ok      {{}      {}}          k_mim_cut      {capm.2a capm.2a}
    k_mimsep_ok   {{}      capm.11}     k_mimsep_cut   {capm.2b capm.11}
    k_mimsepm_ok  {{}      {}}          k_mimsepm_cut  {{}      capm.11}
    k_capm3_ok    {{}      {}}          k_capm3_cut    {capm.3  capm.3}
    k_nwpd_ok     {{}      {}}          k_nwpd_cut     {{}      diff/tap.8}
    k_nwnt_ok     {{}      {}}          k_nwnt_cut     {{}      diff/tap.10}
}
# Why a deck disagrees with the case's own rule (test description).
set notes {
    k_mimsep_ok,magic     {Magic's capm.11 limit for separate plates is 1.54: the decks disagree}
    k_mimsep_cut,magic    {Magic has no capm.2b; its capm.11 flags it}
    k_mimsepm_cut,klayout {above KLayout's capm.2b limit 1.48: the decks disagree}
    k_nwpd_cut,klayout    {the kit's KLayout deck has no diff/tap.8 rule; Magic is the only check}
    k_nwnt_cut,klayout    {the kit's KLayout deck has no diff/tap.10 rule; Magic is the only check}
}

set fxtop kdrc_edges
if {[testConstraint kit]} {
    set t0 [clock milliseconds]
    set fx [build_fixtures [file join $rd fx] [lmap {- c - - -} [kdrc_cases] {set c}]]
    set drawsec [expr {([clock milliseconds] - $t0) / 1000.0}]
    set decks [run_decks]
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

# ---- both decks on the edge fixtures ------------------------------------

foreach {base c limit dim draw} [kdrc_cases] {
    lassign [dict get $what $base] thing rule
    set side [expr {$dim == $limit ? "at $rule $limit" : "one grid step under $rule $limit"}]
    set case "$thing $dim um ($side)"
    foreach deck {klayout magic} {
        set exp [lindex [dict get $expect $c] [expr {$deck eq "klayout" ? 0 : 1}]]
        set Deck [expr {$deck eq "klayout" ? "KLayout" : "Magic"}]
        if {$exp eq ""} {
            set desc "$Deck: $case: clean"
            set result {0 {}}
        } else {
            set desc "$Deck: $case: $exp named"
            set result [list 1 $exp]
        }
        if {[dict exists $notes $c,$deck]} { append desc " ([dict get $notes $c,$deck])" }
        # KLayout edge-pair markers of a failing case measure the cut
        if {$deck eq "klayout" && $exp ne "" && $exp ne "capm.2b"} {
            append desc ", marker [format %.3f $dim] um"
            lappend result [format %.3f $dim]
        }
        test kdrc-2.$c.$deck $desc -constraints kit -body {
            if {$deck eq "klayout"} {
                set r [kdrc $c]
                set names [dict keys [dict get $r rules]]
                set sum [ksummary $r]
            } else {
                set r [mdrc $c]
                set names [dict keys [dict get $r names]]
                set sum [msummary $r]
            }
            set n [dict get $r errors]
            if {$exp eq ""} {
                set out [list $n $names]
            } else {
                set out [list [expr {$n > 0}] $names]
                if {$deck eq "klayout" && $exp ne "capm.2b"} { lappend out {*}[marker_dims $r] }
                if {$n > 0 && $names eq [list $exp]} { ::planted "kdrc $Deck: $case" $sum }
            }
            set out
        } -result $result
    }
}

test kdrc-2.7 {a top cell absent from the GDS raises, never reports zero} -constraints kit -body {
    ::ipqosc::kdrc::run [dict get $fx gds] no_such_cell [file join $rd kdrc]
} -returnCodes error -match glob -result {kdrc: no report for no_such_cell*}

test kdrc-2.8 {a missing GDS raises} -constraints kit -body {
    ::ipqosc::kdrc::run [file join $rd nothere.gds] x [file join $rd kdrc]
} -returnCodes error -match glob -result {kdrc: GDS not found*}

test kdrc-2.9 {Magic: a top cell absent from the GDS raises, never reports zero} -constraints kit -body {
    ::ipqosc::layout::drc no_such_cell [file join $rd magic] [dict get $fx gds]
} -returnCodes error -match glob -result {drc: Magic left no report for no_such_cell*}

test kdrc-2.10 {every fixture is in the one GDS, each deck's markers all lie in fixtures, and each fixture has a result on both decks} -constraints kit -body {
    ::drc_edge::check_gds [dict get $fx gds] [dict keys [dict get $fx boxes]] $fxtop
    list [dict size [dict get $decks klayout]] [dict size [dict get $decks magic]]
} -result [list [expr {[llength [kdrc_cases]] / 5}] [expr {[llength [kdrc_cases]] / 5}]]

# runtimes are reported, not gated (limits go by count, never by seconds)
if {[testConstraint kit]} {
    puts [format "kdrc runtime, all %d fixtures in one GDS: Magic draw %.1f s, KLayout %.1f s, Magic DRC %.1f s" \
              [dict size [dict get $fx boxes]] $drawsec [dict get $decks kseconds] [dict get $decks mseconds]]
}

# ---- the real cells -------------------------------------------------------
# ::ipqosc::layout::build cell rundir returns the GDS path.

testConstraint layout [expr {[testConstraint kit] &&
    ![catch {package require ipqosc::layout}]}]
if {[testConstraint kit] && ![testConstraint layout]} {
    puts "kdrc.test: ipqosc::layout not available: real-cell tests skipped (counted as failure)"
}

# real --
#   Build a real cell and run the gate.
proc real {cell} {
    global rd
    set dir [file join $rd real $cell]
    set gds [::ipqosc::layout::build $cell $dir]
    set r [::ipqosc::kdrc::run $gds $cell [file join $dir kdrc]]
    puts "kdrc $cell: [::ipqosc::kdrc::summary $r] ([dict get $r seconds] s)"
    return $r
}

foreach cell {mosres_pair mosc_pole} {
    test kdrc-3.$cell.clean "KLayout: $cell as laid out: zero errors on the full deck" -constraints layout -body {
        set r [real $cell]
        list [dict get $r errors] [dict get $r rules]
    } -result {0 {}}
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "kdrc.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
