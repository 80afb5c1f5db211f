# drc_edges.test -- tcltest suite: every rule limit of the ruleset of
# lib/ipqosc/magic/rules.tcl that the drawings rely on, at ONE manufacturing
# grid step (0.005 um) on both DRC decks: KLayout's kit deck sky130A_mr.drc
# (ipqosc::kdrc::run) and Magic's drc(full) (ipqosc::layout::drc, which
# reads the GDS). Standalone: tclsh tests/drc_edges.test
#
# The cases (tests/cases/drc_edge_cases.tcl) take each limit by name from
# the ruleset; each has a fixture <base>_ok exactly at the limit and
# <base>_cut one grid step past it (an area one grid square under it).
# All fixtures are structures of ONE GDS, written by plain Tcl
# (tests/cases/drc_edge_gds.tcl), and each deck runs ONCE over its top
# cell; markers go to fixtures by KLayout's report cell and by Magic's
# error-box position (tests/cases/drc_edge_run.tcl).
# Judged per fixture and deck: _ok clean; _cut caught, naming the case's
# rule (the deck's name for it) and no other. A deck without the rule, or
# one that names another rule, is a listed known miss: its test holds the
# deck's actual behaviour (so a kit update is noticed) and prints one
# "KNOWN MISS" line; a cut caught as it must prints one "PLANTED" line.
# Garbled input fails: a fixture missing from the GDS, a missing or
# truncated KLayout report, a Magic report without its total, a marker
# that lies in no fixture.
# spec/drc_edges.md is the table of this suite's results; the suite fails
# when it differs from this run's. It is written by
#   IPQOSC_DRC_EDGES_WRITE=1 tclsh tests/drc_edges.test
source [file join [file dirname [info script]] common.tcl]
set root $::ipqosc_root
source [file join $root tests cases drc_edge_run.tcl]

testConstraint kit [::ipqosc::util::kit_ok {magic klayout}]
if {![testConstraint kit]} {
    puts "nokit: drc_edges.test needs sky130A under PDK_ROOT, magic and klayout; kit tests skipped"
}
set rd [file join $root run test_drc_edges]
file mkdir [file join $rd tmp]
configure -tmpdir [file join $rd tmp]

set cases [drc_edge_cases]
set nocase [drc_edge_nocase]

# Per case: the rule's name in each deck's report {KLayout Magic}. A cut
# must be reported under this name and no other; "" = the deck has no such
# rule (the case is then a known miss on that deck, see below).
set names {
    li_space         {li.3       li.3}
    m1_w             {m1.1       met1.1}
    m1_space         {m1.2       met1.2}
    m2_w             {m2.1       met2.1}
    m2_space         {m2.2       met2.2}
    m3_w             {m3.1       met3.1}
    m3_space         {m3.2       met3.2}
    m4_w             {m4.1       met4.1}
    m4_space         {m4.2       met4.2}
    m3_wide_space    {m3.3cd     met3.3d}
    m4_wide_space    {m4.5ab     met4.5b}
    m1_min_area      {m1.6       met1.6}
    m2_min_area      {m2.6       met2.6}
    m3_min_area      {m3.6       met3.6}
    m4_min_area      {m4.4a      met4.4a}
    mcon_size        {ct.1_a     mcon.1}
    via1_size        {via.1a_a   {via.1a + 2 * via.4a}}
    via2_size        {via2.1a_a  {via2.1a + 2 * via2.4}}
    via3_size        {via3.1_a   {via3.1 + 2 * via3.4}}
    mcon_m1_enc      {791_m1.4   met1.4}
    mcon_m1_enc_dir  {m1.5       met1.5}
    via1_bot_enc     {via.5a     {via.5a - via.4a}}
    via1_top_enc     {m2.5       {met2.5 - met2.4}}
    via2_bot_enc     {via2.5     {via2.4a - via2.4}}
    via2_top_enc     {m3.4       met3.4}
    via3_bot_enc     {via3.5     {via3.5 - via3.4}}
    via3_top_enc     {m4.3       {met4.3 - via3.4}}
    mcon_space       {ct.2       mcon.2}
    via1_space       {via.2      {via.2 - 2 * via.4a}}
    via2_space       {via2.2     {via2.2 - 2 * via2.4}}
    via3_space       {via3.2     {via3.2 - 2 * via3.4}}
    diff_space       {difftap.3  diff/tap.3}
    tap_w            {{}         licon.7}
    nwell_enc_tap    {{}         diff/tap.10}
    nwell_enc_pdiff  {{}         diff/tap.8}
    ptap_to_nwell    {{}         diff/tap.11}
    ndiff_to_nwell   {{}         diff/tap.9}
    nwell_space      {nwell.2a   nwell.2a}
    dnwell_min_w     {dnwell.1   dnwell.2}
    dnwell_space     {dnwell.2   dnwell.3}
    dnwell_nw_out    {{}         {nwell.5a, 7}}
    dnwell_nw_in     {nwell.6    {nwell.5a, 7}}
    dnwell_to_nwell  {{}         nwell.7}
    xres_to_diff     {{}         poly.9}
    xres_space       {{}         poly.9}
    capm_space       {capm.2a    capm.2a}
    capm_plate_space {capm.2b    {}}
    capm_m3_space    {{}         capm.11}
    capm_m3_enc      {capm.3     capm.3}
    capm_via2_space  {{}         {capm.8 - via2.4}}
}

# Known misses: <fixture>,<deck> -> {what the deck reports (rule names,
# empty = clean) | why}. Everything else must meet the ideal (ok clean,
# cut caught by the named rule alone).
set known {
    tap_w_cut,klayout {{} {the kit's KLayout deck has no rule for tap around a licon}}
    tap_w_cut,magic {{} {Magic's tap surround of a licon (licon.7, 0.12 um) is directional and is met along the strip: a 0.285 um strip is legal, so tap_w is no limit across the strip}}
    nwell_enc_tap_cut,klayout {{} {the kit's KLayout deck has no diff/tap.10}}
    nwell_enc_pdiff_cut,klayout {{} {the kit's KLayout deck has no diff/tap.8}}
    ptap_to_nwell_cut,klayout {{} {the kit's KLayout deck has no diff/tap.11}}
    ptap_to_nwell_cut,magic {{nwell.1 diff/tap.10} {Magic's GDS input paints p-well 0.13 um around a P+ tap over the n-well (cifinput layer pwell: grow 130), so 0.125 um carves a 0.005 um sliver off the n-well: caught, but as nwell.1 and diff/tap.10, not diff/tap.11}}
    ndiff_to_nwell_cut,klayout {{} {the kit's KLayout deck has no diff/tap.9}}
    dnwell_nw_out_cut,klayout {{} {the kit's KLayout deck has no n-well enclosure of deep n-well (nwell.5a)}}
    dnwell_to_nwell_cut,klayout {{} {the kit's KLayout deck has no deep n-well to n-well spacing (nwell.7)}}
    xres_to_diff_cut,klayout {{} {the kit's KLayout deck has no poly.9}}
    xres_space_cut,klayout {{} {the kit's KLayout deck has no poly.9 (its poly.2 spacing is 0.21 um)}}
    xres_space_cut,magic {{} {Magic spaces two precision resistors by 0.21 um (its poly.2 rule), its 0.48 um poly.9 holds only to poly, FETs and diffusion: 0.475 um passes, so xres_space (the kit generator's strip spacing) is above the decks' limit}}
    capm_plate_space_cut,magic {{capm.11} {Magic has no capm.2b; with plates enclosing their capm by 0.14 um its capm.11 (capm to unrelated met3, 1.34 um) falls on the same edge and catches it}}
    capm_m3_space_cut,klayout {{capm.2b_a} {KLayout's capm.11 is 0.5 um; its capm.2b_a (met3 1.2 um from a bottom plate grown 0.14 um from capm, i.e. 1.34 um from capm) falls on the same edge and catches it}}
    capm_via2_space_cut,klayout {{} {the kit's KLayout deck has no capm.8}}
}

# verdict --
#   One fixture on one deck: {status rules} with status ok (as it must),
#   known (a listed known miss, matching its record) or bad (anything else:
#   the test fails); rules the sorted {rule count} list reported.
proc verdict {fixture deck res} {
    global names known
    set got [dict get $res $deck $fixture]
    set rules [lsort [dict keys $got]]
    regexp {^(.*)_(ok|cut)$} $fixture -> base side
    set want {}
    if {$side eq "cut"} {
        set n [lindex [dict get $names $base] [expr {$deck eq "klayout" ? 0 : 1}]]
        if {$n ne ""} { set want [list $n] }
    }
    if {[dict exists $known $fixture,$deck]} {
        set k [lindex [dict get $known $fixture,$deck] 0]
        return [list [expr {$rules eq [lsort $k] ? "known" : "bad"}] $got]
    }
    if {$side eq "cut" && $want eq ""} { return [list bad $got] }
    return [list [expr {$rules eq $want ? "ok" : "bad"}] $got]
}

# rtext --
#   A reported {rule count ...} as text ("clean" when empty).
proc rtext {got} {
    if {![llength $got]} { return clean }
    set out {}
    dict for {r n} $got { lappend out "$r x$n" }
    return [join $out {, }]
}

# table --
#   spec/drc_edges.md from a run's results.
proc table {res} {
    global cases nocase names known
    set R [::ipqosc::mag::rules]
    set nf [expr {2 * [llength $cases]}]
    set t "# DRC rule edges of the ruleset\n\n"
    append t "Generated by `IPQOSC_DRC_EDGES_WRITE=1 tclsh tests/drc_edges.test` from that run's results; "
    append t "`CI=true tclsh tests/all.tcl drc_edges` fails when this file differs from its run. "
    append t "Every key of the ruleset of lib/ipqosc/magic/rules.tcl is in exactly one of the two tables "
    append t "(a test holds that). The cut spacings (key `(none)`) have no ruleset key: Magic places the cuts of a "
    append t "contact area itself, at the kit's spacing; their limits are the kit's rules.\n\n"
    append t "What was run: the $nf fixtures of tests/cases/drc_edge_cases.tcl, drawn as rectangles on the kit's GDS layers "
    append t "into one GDS (top cell drc_edges, 20 um between fixtures); KLayout's kit deck sky130A_mr.drc once over it "
    append t "(feol, beol, offgrid on; ipqosc::kdrc::run) and Magic's drc(full) once over it (the GDS read with cif istyle "
    append t "sky130(vendor); ipqosc::layout::drc). Markers go to fixtures by KLayout's report cell and by Magic's "
    append t "error-box position. Each limit is the ruleset key's value (Magic's via sizes and via enclosures converted "
    append t "to the drawn cut and metal by the via borders the key's comment names). `<key>_ok` sits exactly at the limit, "
    append t "`<key>_cut` one grid step (0.005 um) past it, or for an area one grid square (0.000025 um^2) under it.\n\n"
    append t "KLayout cut marker: the distance its edge-pair markers measure on the cut fixture (`-`: no edge-pair marker, "
    append t "e.g. a rule that marks a polygon, or no marker); a test holds it equal to the drawn cut dimension where the "
    append t "case's rule catches the cut.\n\n"
    append t "Verdicts: `clean`, or the rules reported with their marker counts. A cut must be caught by the case's rule "
    append t "alone (the deck's name for it in the rule column); **KNOWN MISS** marks a deck that does not "
    append t "(no such rule, or another rule at the same edge), with the reason; the test holds that behaviour.\n\n"
    append t "## Keys with an edge case\n\n"
    append t "| ruleset key | value | sky130 rule (KLayout / Magic name) | cut caught by its rule on | limit drawn | ok / cut drawn | KLayout ok | KLayout cut | KLayout cut marker (um) | Magic ok | Magic cut | fixtures |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set notes {}
    foreach c $cases {
        set base [dict get $c base]
        set key [dict get $c key]
        set val [expr {$key eq "" ? "-" : [dict get $R $key]}]
        if {$key eq ""} { set key "(none)" }
        lassign [dict get $names $base] kn mn
        set kn [expr {$kn eq "" ? "none" : $kn}]
        set mn [expr {$mn eq "" ? "none" : $mn}]
        set by {}
        foreach deck {klayout magic} D {KLayout Magic} {
            if {[lindex [verdict ${base}_cut $deck $res] 0] eq "ok"} { lappend by $D }
        }
        set by [expr {[llength $by] == 2 ? "both decks" : ([llength $by] ? "$by only" : "neither deck")}]
        set row "| $key | $val | [dict get $c rule]: [dict get $c what] ($kn / $mn) | $by | [dict get $c limit] | [dict get $c okdim] / [dict get $c cutdim] |"
        foreach deck {klayout magic} {
            foreach side {ok cut} {
                set f ${base}_$side
                set got [dict get $res $deck $f]
                set cell [rtext $got]
                if {[dict exists $known $f,$deck]} {
                    set n [expr {[llength $notes] + 1}]
                    lappend notes "$n. $f, [expr {$deck eq "klayout" ? "KLayout" : "Magic"}]: [lindex [dict get $known $f,$deck] 1]"
                    set cell "**KNOWN MISS** ($n): $cell"
                }
                append row " $cell |"
                if {$deck eq "klayout" && $side eq "cut"} {
                    set dims [::drc_edge::marker_dims [dict get $res kvalues $f]]
                    append row " [expr {$dims eq "" ? "-" : [join $dims {, }]}] |"
                }
            }
        }
        append row " ${base}_ok, ${base}_cut |\n"
        append t $row
    }
    append t "\nKnown misses:\n\n[join $notes \n]\n"
    set pn {}
    foreach c $cases {
        if {[dict get $c pairnote] ne ""} { lappend pn "- [dict get $c key]: [dict get $c pairnote]" }
    }
    if {[llength $pn]} { append t "\nPairs not one grid step of length apart:\n\n[join $pn \n]\n" }
    append t "\n## Keys that need no edge case\n\n| ruleset key | value | reason |\n|---|---|---|\n"
    dict for {k why} $nocase { append t "| $k | [dict get $R $k] | $why |\n" }
    return $t
}

# ---- the case list (no kit needed) ---------------------------------------

test drc_edges-1.1 {every ruleset key is an edge case or listed as needing none, exactly once, and only ruleset keys (the cut spacings have none)} -body {
    set ks [dict keys [::ipqosc::mag::rules]]
    set c [lmap d $cases {if {[dict get $d key] eq ""} continue; dict get $d key}]
    set out {}
    foreach k $ks {
        set n [expr {[llength [lsearch -all -exact $c $k]] + [dict exists $nocase $k]}]
        if {$n != 1} { lappend out "$k x$n" }
    }
    foreach k [concat $c [dict keys $nocase]] { if {$k ni $ks} { lappend out "unknown $k" } }
    set out
} -result {}

test drc_edges-1.2 {every case's ok and cut dimensions are one grid step apart, or the case says why not} -body {
    set g [dict get [::ipqosc::mag::rules] grid]
    set out {}
    foreach c $cases {
        set d [expr {[dict get $c okdim] - [dict get $c cutdim]}]
        if {abs($d - $g) > 1e-9 && [dict get $c pairnote] eq ""} { lappend out [dict get $c base] }
    }
    set out
} -result {}

test drc_edges-1.3 {every case has its deck rule names, and every known miss names a fixture and deck of the list} -body {
    set out {}
    foreach c $cases { if {![dict exists $names [dict get $c base]]} { lappend out "no names: [dict get $c base]" } }
    set bases [lmap c $cases {dict get $c base}]
    dict for {k -} $known {
        if {![regexp {^(.*)_(ok|cut),(klayout|magic)$} $k -> b]} { lappend out "bad key $k"; continue }
        if {$b ni $bases} { lappend out "unknown fixture $k" }
    }
    set out
} -result {}

test drc_edges-1.4 {a fixture missing from the GDS (not written, or written but not placed) and a truncated GDS are errors} -body {
    set d [makeDirectory gds_tmp]
    set L [::drc_edge::layout_all [lrange $cases 0 1]]
    set fxn [dict keys [dict get $L boxes]]
    set out {}
    # one fixture left out of the cells and the placements
    set g1 [file join $d drop.gds]
    ::drc_edge::gds::write $g1 [lrange [dict get $L cells] 1 end] drc_edges [lrange [dict get $L places] 1 end]
    lappend out [catch {::drc_edge::check_gds $g1 $fxn} m1] [string match "*missing*[lindex $fxn 0]*" $m1]
    # written but not placed
    set g2 [file join $d unplaced.gds]
    ::drc_edge::gds::write $g2 [dict get $L cells] drc_edges [lrange [dict get $L places] 1 end]
    lappend out [catch {::drc_edge::check_gds $g2 $fxn} m2] [string match "*[lindex $fxn 0] (not placed)*" $m2]
    # truncated: the last 8 bytes (ENDSTR, ENDLIB) cut off
    set g3 [file join $d trunc.gds]
    ::drc_edge::gds::write $g3 [dict get $L cells] drc_edges [dict get $L places]
    set fh [open $g3 rb]; set b [read $fh]; close $fh
    set fh [open $g3 wb]; puts -nonewline $fh [string range $b 0 end-8]; close $fh
    lappend out [catch {::drc_edge::check_gds $g3 $fxn} m3] [string match "*truncated*" $m3]
} -result {1 1 1 1 1 1}

# ---- both decks, once each, over all fixtures -----------------------------

set res {}
if {[testConstraint kit]} {
    set t0 [clock milliseconds]
    if {[catch {::drc_edge::run_all $cases [file join $rd run]} res]} {
        puts "drc_edges: the run failed: $res"
        set runerr $res
        set res {}
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
}
testConstraint ran [expr {[testConstraint kit] && $res ne ""}]

test drc_edges-2.0 {the one run over all fixtures produced both decks' results} -constraints kit -body {
    if {$res eq ""} { return "run failed: $runerr" }
    list [dict size [dict get $res klayout]] [dict size [dict get $res magic]]
} -result [list [expr {2 * [llength $cases]}] [expr {2 * [llength $cases]}]]

foreach c $cases {
    set base [dict get $c base]
    foreach side {ok cut} {
        set f ${base}_$side
        set dim [dict get $c [expr {$side eq "ok" ? "okdim" : "cutdim"}]]
        set where [expr {$side eq "ok" ? "at the limit" : "one grid step past it"}]
        set key [expr {[dict get $c key] eq "" ? [dict get $c rule] : [dict get $c key]}]
        foreach deck {klayout magic} {
            set Deck [expr {$deck eq "klayout" ? "KLayout" : "Magic"}]
            set kname [lindex [dict get $names $base] [expr {$deck eq "klayout" ? 0 : 1}]]
            if {[dict exists $known $f,$deck]} {
                set k [lindex [dict get $known $f,$deck] 0]
                set desc "$Deck: $key [dict get $c limit], $f $dim ($where): KNOWN MISS, reports [expr {$k eq {} ? "clean" : $k}] ([lindex [dict get $known $f,$deck] 1])"
            } elseif {$side eq "ok"} {
                set desc "$Deck: $key [dict get $c limit], $f $dim ($where): clean"
            } else {
                set desc "$Deck: $key [dict get $c limit], $f $dim ($where): $kname named, alone"
            }
            test drc_edges-2.$f.$deck $desc -constraints ran -body {
                lassign [verdict $f $deck $res] st got
                if {$st eq "known"} {
                    puts "KNOWN MISS drc_edges $Deck: $f ([dict get $c rule], [dict get $c what], $dim): reports [rtext $got]: [lindex [dict get $known $f,$deck] 1]"
                } elseif {$st eq "ok" && $side eq "cut"} {
                    ::planted "drc_edges $Deck: $f ([dict get $c what] $dim, one grid step past [dict get $c rule] [dict get $c limit])" "$Deck: [rtext $got]"
                }
                list $st [rtext $got]
            } -match glob -result [list [expr {[dict exists $known $f,$deck] ? "known" : "ok"}] *]
        }
    }
}

test drc_edges-2.1 {every KLayout edge-pair marker of a cut that its rule catches measures the drawn dimension (a polygon marker has none)} -constraints ran -body {
    set out {}
    foreach c $cases {
        set f [dict get $c base]_cut
        if {[dict exists $known $f,klayout]} continue
        set dims [::drc_edge::marker_dims [dict get $res kvalues $f]]
        if {$dims ne "" && $dims ne [format %.3f [dict get $c cutdim]]} { lappend out "$f $dims" }
    }
    set out
} -result {}

# ---- garbled reports on the new path --------------------------------------

test drc_edges-3.1 {a missing KLayout report is an error, never a clean fixture} -constraints ran -body {
    ::drc_edge::kitems [file join $rd nothere.lyrdb]
} -returnCodes error -match glob -result {kdrc: report missing*}

test drc_edges-3.2 {a truncated KLayout report of the run is an error} -constraints ran -body {
    set x [::ipqosc::util::slurp [dict get $res report]]
    set f [file join [makeDirectory rep_tmp] trunc.lyrdb]
    ::ipqosc::util::atomic_write $f [string range $x 0 [expr {[string length $x] / 2}]]
    ::drc_edge::kitems $f
} -returnCodes error -match glob -result {kdrc: report is not a complete*}

test drc_edges-3.3 {a KLayout marker in the top cell that lies in no fixture, or in a cell that is no fixture, is an error} -constraints ran -body {
    set b [dict get $res boxes]
    list [catch {::drc_edge::kattribute {{m1.1 drc_edges {edge-pair: (-500,-500;-500,-499)|(-499,-499;-499,-500)}}} $b} m1] \
        [string match "*lies in no fixture*" $m1] \
        [catch {::drc_edge::kattribute {{m1.1 other_cell {box: (0,0;1,1)}}} $b} m2] [string match "*no fixture*" $m2]
} -result {1 1 1 1}

test drc_edges-3.4 {a Magic report without its total line, or whose total differs from its boxes, is an error} -constraints ran -body {
    set x [::ipqosc::util::slurp [dict get $res rpt]]
    set d [makeDirectory rep_tmp]
    set f1 [file join $d nototal.drc.rpt]
    ::ipqosc::util::atomic_write $f1 [regsub -line {^total \d+\n} $x ""]
    set f2 [file join $d short.drc.rpt]
    set lines [split [string trimright $x \n] \n]
    ::ipqosc::util::atomic_write $f2 [join [lrange $lines 0 end-1] \n]\n
    list [catch {::drc_edge::mboxes $f1} m1] [string match "*without a total*" $m1] \
        [catch {::drc_edge::mboxes $f2} m2] [string match "*total * but * error boxes*" $m2] \
        [catch {::drc_edge::mboxes [file join $d none.rpt]} m3] [string match "*missing*" $m3]
} -result {1 1 1 1 1 1}

test drc_edges-3.6 {a Magic log that says its GDS input was snapped to its grid is an error} -constraints ran -body {
    set f [file join [makeDirectory rep_tmp] snapped.drc.log]
    ::ipqosc::util::atomic_write $f "CIF file read warning: Input off lambda grid by 3/5; snapped to grid.\n"
    list [catch {::drc_edge::mread_check $f} m] [string match "*off lambda grid*" $m] \
        [catch {::drc_edge::mread_check [file join $rd run magic drc_edges.drc.log]}]
} -result {1 1 0}

test drc_edges-3.5 {a Magic error box that lies in no fixture is an error} -constraints ran -body {
    list [catch {::drc_edge::mattribute {{{Metal1 width < 0.14um (met1.1)} -500 -500 -499 -499}} [dict get $res boxes]} m] \
        [string match "*lies in no fixture*" $m]
} -result {1 1}

# ---- the table -------------------------------------------------------------

set md [file join $root spec drc_edges.md]
if {[testConstraint ran] && [info exists env(IPQOSC_DRC_EDGES_WRITE)] && $env(IPQOSC_DRC_EDGES_WRITE) eq "1"} {
    ::ipqosc::util::atomic_write $md [table $res]
    puts "drc_edges: wrote $md"
}
test drc_edges-4.1 {spec/drc_edges.md is the table of this run's results} -constraints ran -body {
    if {![file exists $md]} { return "missing $md" }
    set want [table $res]
    set have [::ipqosc::util::slurp $md]
    if {$have ne $want} { return "spec/drc_edges.md differs from this run: regenerate with IPQOSC_DRC_EDGES_WRITE=1 tclsh tests/drc_edges.test" }
    return same
} -result same

# runtimes are reported, not gated (limits go by count, never by seconds)
if {[testConstraint ran]} {
    set tally [dict create]
    foreach c $cases {
        set by 0
        foreach deck {klayout magic} {
            if {[lindex [verdict [dict get $c base]_cut $deck $res] 0] eq "ok"} { incr by }
        }
        dict incr tally $by
    }
    puts [format "drc_edges: %d cases: cut caught by its rule on both decks %d, on one %d, on neither %d; %d known misses listed" \
              [llength $cases] [expr {[dict exists $tally 2] ? [dict get $tally 2] : 0}] \
              [expr {[dict exists $tally 1] ? [dict get $tally 1] : 0}] \
              [expr {[dict exists $tally 0] ? [dict get $tally 0] : 0}] [dict size $known]]
    puts [format "drc_edges: %d fixtures in one GDS; KLayout %.1f s, Magic %.1f s, build + both decks + attribution %.1f s" \
              [expr {2 * [llength $cases]}] [dict get $res kseconds] [dict get $res mseconds] $wall]
}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} { puts "drc_edges.test: $skipped test(s) skipped: counted as failure" }
exit [expr {($failed + $skipped) > 0 ? 1 : 0}]
