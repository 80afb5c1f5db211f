# flow.test -- the main job on the reference example, end to end: table,
# sizing, schematic benches at every corner and the Monte Carlo, layout,
# Magic and KLayout DRC, guard-ring check, LVS, C extraction, re-simulation
# and the spec check; then that the committed views are what the tool makes.
# Everything runs in a copy of the tree (run/test-flow/tree): make test
# rewrites no tracked file (tests/all.tcl checks that for every suite).
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::spec
package require ipqosc::flow
kit_constraint {ngspice magic netgen klayout}

set ::ipqosc_original $::ipqosc_root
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

test flow-0.3 {PDK names the kit: PDK=nokit is a one-line error naming it, exit 2} -body {
    set rc [catch {exec env PDK=nokit tclsh $ipq table $ref} msg opts]
    set ok [expr {[lindex [dict get $opts -errorcode] end] == 2 && [llength [split [string trim $msg] \n]] == 1}]
    if {$ok} { planted "kit: PDK=nokit" $msg }
    list [lindex [dict get $opts -errorcode] end] $msg
} -result {2 {ipqosc: nokit: PDK 'nokit' not found under PDK_ROOT '/opt/pdk'}}

test flow-0.4 {ipqosc --help, -h and help print the usage and exit 0; an unknown command exits 1} -body {
    set out {}
    foreach a {--help -h help} { lappend out [string match "usage: ipqosc*" [exec tclsh $ipq $a]] }
    lappend out [catch {exec tclsh $ipq nosuch} msg] $msg
} -result {1 1 1 1 {ipqosc: error: unknown command 'nosuch' (ipqosc help)}}

test flow-0.5 {README names only paths that exist} -body {
    set t [::ipqosc::util::slurp [file join $::ipqosc_root README.md]]
    set bad {}
    # the first column of each table row of the tree
    foreach {- p} [regexp -all -inline -line {^\| (`[^|]+`) \|} $t] {
        foreach q [split $p ,] {
            set q [string trim [string map {` ""} $q]]
            if {[string first / $q] < 0} { set q [file join [file dirname $prev] $q] }
            set prev $q
            # <cell>, <stage> and the like stand for any name
            set g [regsub -all {<[^>]+>} $q *]
            if {[string match run/* $q]} continue
            if {![llength [glob -nocomplain [file join $::ipqosc_root $g]]]} { lappend bad $q }
        }
    }
    set bad
} -result {}

# ---- sign-off findings: what each gate returned, printed per finding -----------
# a sign-off result as ::ipqosc::flow::signoff returns it, every gate failing:
# 25 Magic boxes (capped at 20), two KLayout rules (a location kept for 2 of 3
# markers of one), a guard and a tie offender, an LVS property mismatch
proc fake_signoff {} {
    set boxes {}
    for {set i 0} {$i < 25} {incr i} { lappend boxes [list {MiM cap spacing < 0.84um (capm.2a)} $i.000 31.165 [expr {$i + 30}].000 31.170] }
    set f [dict create]
    foreach {row v} {sign.magic_drc 25 sign.klayout_drc 4 sign.guard 1 sign.ties 1 sign.lvs 1} { dict set f [list $row lay tt] $v }
    return [dict create figures $f dir /x/run/c/layout \
        drc [dict create errors 25 rules {{MiM cap spacing < 0.84um (capm.2a)} 25} boxes $boxes report /x/c.drc.rpt] \
        kdrc [dict create errors 4 rules {m2.2 3 capm.2a 1} report /x/c.lyrdb \
                  where {m2.2 {{edge-pair: (1,2;3,2)|(3,2.135;1,2.135)} {edge-pair: (5,2;6,2)|(6,2.135;5,2.135)}} capm.2a {{edge-pair: (0,0;1,0)|(1,0.835;0,0.835)}}} \
                  text {m2.2 {m2.2 : min. metal2 spacing : 0.14um}}] \
        guard [dict create offenders {{nfet XMN (cell n1, 1 gate at (8.200, 4.770) um): not inside a closed p-tap ring}} gates 4 report /x/c.guard.txt] \
        ties [dict create offenders {{floating tie: n-tap at (2.435, 4.697) um in n-well (1.3, 0.4)-(15.0, 8.9) reaches no pin, expected avdd}} taps 4 report /x/c.ties.txt] \
        lvs [dict create match 0 reasons {{c: properties: XMN w=2.41 (layout) vs XMN W=2.435 (schematic)}} report /x/c.lvs.out]]
}

test flow-4.1 {sign-off findings name, per failing gate, the rule and its location (Magic: rule text and bbox, capped at 20 with the total; KLayout: rule, deck text, marker), the guard and tie offenders, LVS property mismatches with both values} -body {
    set l [::ipqosc::flow::findings [fake_signoff]]
    list [llength [lsearch -all -regexp $l {^magic_drc: MiM cap spacing < 0\.84um \(capm\.2a\) at bbox \([0-9]+\.000, 31\.165\) \([0-9]+\.000, 31\.170\) um$}]] \
        [lsearch -inline -glob $l {magic_drc: 25 *}] [lsearch -inline -glob $l {magic_drc: ...*}] \
        [lsearch -all -inline -glob $l {klayout_drc: *}] \
        [lsearch -inline -glob $l {guard: nfet*}] [lsearch -inline -glob $l {ties: floating*}] [lsearch -inline -glob $l {lvs: c:*}]
} -result {20 {magic_drc: 25 Magic drc(full) error box(es); report /x/c.drc.rpt} {magic_drc: ... 5 more (first 20 of 25 shown; all in the report)} {{klayout_drc: 4 KLayout sky130A_mr.drc marker(s); report /x/c.lyrdb} {klayout_drc: m2.2 (m2.2 : min. metal2 spacing : 0.14um) at edge-pair: (1,2;3,2)|(3,2.135;1,2.135)} {klayout_drc: m2.2 (m2.2 : min. metal2 spacing : 0.14um) at edge-pair: (5,2;6,2)|(6,2.135;5,2.135)} {klayout_drc: m2.2 (m2.2 : min. metal2 spacing : 0.14um): 1 more marker(s)} {klayout_drc: capm.2a at edge-pair: (0,0;1,0)|(1,0.835;0,0.835)}} {guard: nfet XMN (cell n1, 1 gate at (8.200, 4.770) um): not inside a closed p-tap ring} {ties: floating tie: n-tap at (2.435, 4.697) um in n-well (1.3, 0.4)-(15.0, 8.9) reaches no pin, expected avdd} {lvs: c: properties: XMN w=2.41 (layout) vs XMN W=2.435 (schematic)}}

test flow-4.2 {every gate passing: no findings, no failing gate} -body {
    set s [fake_signoff]
    foreach row {sign.magic_drc sign.klayout_drc sign.guard sign.ties sign.lvs} { dict set s figures [list $row lay tt] 0 }
    list [::ipqosc::flow::findings $s] [::ipqosc::flow::failing $s]
} -result {{} {}}

# ---- the measured-figure report of every flow cell is a tracked file ----------------
# the cells the reference inputs name (the flow runs them: make all, the README's list)
proc ref_cells {} {
    set out {}
    foreach f [lsort [glob [file join $::ipqosc_root tests cases ref_*.in]]] {
        if {[regexp -line {^cell\s+(\S+)} [::ipqosc::util::slurp $f] -> c] && $c ni $out} {
            lappend out $c
            set ::ref_input($c) tests/cases/[file tail $f]
        }
    }
    return $out
}

test flow-5.1 {every reference input's cell writes its report to cells/<cell>/<cell>_report.md, a path .gitignore does not hide} -body {
    set bad {}
    foreach c [ref_cells] {
        set f [::ipqosc::size::rel_path [::ipqosc::flow::report_path $c]]
        if {$f ne "cells/$c/${c}_report.md"} { lappend bad "$c: $f" }
        if {![catch {exec git -C $::ipqosc_root check-ignore -q $f}]} { lappend bad "$c: $f is ignored by git" }
    }
    list [expr {{ccii} in [ref_cells] && {moccii} in [ref_cells] && {mosc_pole} in [ref_cells]}] $bad
} -result {1 {}}

test flow-5.2 {the flow writes the report for the conveyors too (their flow's stages stubbed here: layout cells reach the report after re-simulation)} -setup {
    set stubbed {size sim signoff signed pex report total check results_file datasheet}
    foreach p $stubbed { rename ::ipqosc::flow::$p ::ipqosc::flow::_keep_$p }
    set ::reported {}
    proc ::ipqosc::flow::size {in} {}
    proc ::ipqosc::flow::sim {cell stage} {}
    proc ::ipqosc::flow::signoff {cell} { return {} }
    proc ::ipqosc::flow::signed {cell s} {}
    proc ::ipqosc::flow::pex {cell} {}
    proc ::ipqosc::flow::report {cell} { lappend ::reported $cell }
    proc ::ipqosc::flow::datasheet {cell} {}
    proc ::ipqosc::flow::total {cell} {}
    proc ::ipqosc::flow::check {cell args} { return 0 }
    proc ::ipqosc::flow::results_file {cell} { return [file join $::ipqosc_root run test-flow stub-$cell.tsv] }
} -body {
    foreach c {ccii moccii} { ::ipqosc::flow::all [file join $::ipqosc_root tests cases ref_$c.in] }
    set ::reported
} -cleanup {
    foreach p $stubbed { rename ::ipqosc::flow::$p {}; rename ::ipqosc::flow::_keep_$p ::ipqosc::flow::$p }
    set ::ipqosc::flow::stages {}
} -result {ccii moccii}

test flow-5.3 {every cell with stored results in this checkout (run/<cell>/results.tsv) has its report in git ls-files} -body {
    set bad {}
    foreach f [glob -nocomplain [file join $::ipqosc_root run * results.tsv]] {
        set c [file tail [file dirname $f]]
        if {![::ipqosc::cell::exists $c]} continue
        set r [::ipqosc::size::rel_path [::ipqosc::flow::report_path $c]]
        if {[catch {exec git -C $::ipqosc_root ls-files --error-unmatch $r}]} {
            lappend bad "$c has stored results but $r is not tracked (commit it; it is written by: tclsh bin/ipqosc flow <its input>)"
        }
    }
    foreach b $bad { puts $b }
    set bad
} -result {}

# The conveyors' reports are written by their flows, which are slow and not run here; until their
# reports are committed they stand in this list. A listed cell whose report is tracked fails the
# test below: take it off the list (empty it once cells/ccii/ccii_report.md and
# cells/moccii/moccii_report.md are committed).
set ::report_pending {}
test flow-5.4 {every reference input's cell has its report in git ls-files (the cells in report_pending aside, which must not have one yet)} -body {
    set bad {}
    foreach c [ref_cells] {
        set r [::ipqosc::size::rel_path [::ipqosc::flow::report_path $c]]
        set tracked [expr {![catch {exec git -C $::ipqosc_root ls-files --error-unmatch $r}]}]
        if {!$tracked && $c ni $::report_pending} { lappend bad "$r is not tracked (run: tclsh bin/ipqosc flow $::ref_input($c), and commit it)" }
        if {$tracked && $c in $::report_pending} { lappend bad "$r is tracked now: take $c off report_pending in tests/flow.test" }
    }
    foreach b $bad { puts $b }
    set bad
} -result {}

# ---- the main job in a copy of the tree -------------------------------------
set tree [file join $::ipqosc_root run test-flow tree]
set released [::ipqosc::spec::released]
# run the tool of the copy; returns {exit-code output}
proc ipq {args} { tree_ipq [list IPQOSC_RELEASED=$::released] {*}$args }
if {[testConstraint kit]} { copy_tree }

test flow-1.0 {make signoff on a fresh tree exits 0 when its gates pass (rows of stages not run are not run, no miss)} -constraints kit -body {
    set rc [catch {exec env IPQOSC_RELEASED=$released make -s -C $tree signoff 2>@1} out]
    list $rc [regexp {spec check: 0 miss} $out] [regexp -line {^pole\.r_nom +sch,pex +tt +not run .* -  - } $out]
} -result {0 1 1}

test flow-1.1 {the main job runs clean: every binding row met or listed unmet} -constraints kit -body {
    lassign [ipq flow [file join $tree tests cases ref_pole.in]] rc ::flowout
    puts $::flowout
    set rc
} -result 0

test flow-1.1b {long stages print a line as each job ends: one ngspice process per corner (all its benches) and one for the Monte Carlo} -constraints kit -body {
    llength [regexp -all -line -inline {^  ngspice +\d+/\d+ +run/mosc_pole/sch/\S+ } $::flowout]
} -result [expr {[llength [::ipqosc::spec::corners]] + 1}]

test flow-1.1c {the flow prints per stage and in total the ngspice processes and CPU-s of its cell} -constraints kit -body {
    set sim [lsearch -inline -regexp [split $::flowout \n] {^stage mosc_pole +sim_sch }]
    set tot [lsearch -inline -regexp [split $::flowout \n] {^stage mosc_pole +total }]
    list [regexp {ngspice +(\d+) processes +[0-9.]+ CPU-s} $sim -> n] $n [regexp {ngspice +\d+ processes +[0-9.]+ CPU-s} $tot]
} -result [list 1 [expr {[llength [::ipqosc::spec::corners]] + 1}] 1]

# from here on the packages work on the copy
set ::ipqosc::root $tree
::ipqosc::spec::reset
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
    list [lsort [lsearch -all -inline -not [lmap d [glob -type d [file join $tree run mosc_pole sch *]] {file tail $d}] mc]] \
         [lsort [lsearch -all -inline -not [lmap d [glob -type d [file join $tree run mosc_pole pex *]] {file tail $d}] mc]]
} -result [list [lsort [::ipqosc::spec::corners]] [lsort [::ipqosc::spec::cond pex_corners]]]

test flow-1.4 {sign-off rows: zero DRC errors on both decks, LVS match, every device ringed, every tie on its net} -constraints kit -body {
    lmap id {sign.magic_drc sign.klayout_drc sign.lvs sign.guard sign.ties} { dict get $r [list $id lay tt] }
} -result {0 0 0 0 0}

test flow-1.5 {extracted f_c within 3 % of the schematic's (recomputed here)} -constraints kit -body {
    expr {abs([dict get $r {pole.fc pex tt}] / [dict get $r {pole.fc sch tt}] - 1) * 100 <= [::ipqosc::spec::limit pole.pex_fc_dev max]}
} -result 1

test flow-1.6 {f_c against R and C measured separately: f_c = 1/(2 pi R C_model) within 5 % (catches 2x, swapped R/C)} -constraints kit -body {
    set p [::ipqosc::size::read_params [file join $tree cells mosc_pole mosc_pole.params]]
    set c [::ipqosc::size::mim_c [dict get $p cap_w] [dict get $p cap_l] [expr {[dict get $p cap_nx] * [dict get $p cap_ny]}]]
    set rr [expr {[dict get $r {pole.r_nom sch tt}] * 1e3}]
    expr {[dict get $r {pole.fc sch tt}] * 1e6 * 2 * acos(-1) * $rr * $c}
} -match rel -result {1.0 0.05}

test flow-2.1 {the committed views are what the tool writes (table, params, netlists, benches, reports)} -constraints kit -body {
    set diff {}
    foreach dir {cells tests/cases spec} {
        foreach f [split [exec git -C $::ipqosc_original ls-files -co --exclude-standard -- $dir] \n] {
            if {$f eq ""} continue
            set a [file join $::ipqosc_original $f]
            set b [file join $tree $f]
            if {![file exists $b] || [::ipqosc::util::slurp $a] ne [::ipqosc::util::slurp $b]} { lappend diff $f }
        }
        foreach b [glob -nocomplain -directory [file join $tree $dir] -type f * */* */*/*] {
            set f [string range $b [string length $tree/] end]
            if {![file exists [file join $::ipqosc_original $f]]} { lappend diff "$f (new)" }
        }
    }
    set diff
} -result {}

test flow-2.2 {extraction for re-simulation uses the spec's style: C only, every cap kept} -constraints kit -body {
    set t [::ipqosc::util::slurp [file join $tree run mosc_pole layout mosc_pole.pex.spice]]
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

test flow-3.1 {check on the flow's own results: exit 0, nothing stale} -constraints kit -body {
    lassign [ipq check mosc_pole] rc out
    list $rc [regexp {stale} $out]
} -result {0 0}

test flow-3.2 {a NaN stored for a binding row: check exits 1 naming it (no crash, exit 3 was the bug)} -constraints kit -body {
    set f [file join $tree run mosc_pole results.tsv]
    set keep [::ipqosc::util::slurp $f]
    ::ipqosc::util::atomic_write $f [regsub -line {^(pole\.thd\tsch\tss\t).*$} $keep {\1nan}]
    lassign [ipq check mosc_pole] rc out
    ::ipqosc::util::atomic_write $f $keep
    set line [lsearch -inline -regexp [split $out \n] {^pole\.thd +sch +ss }]
    if {$rc == 1} { planted "check: NaN stored for pole.thd sch ss" $line }
    list $rc [regexp {FAIL +the measurement yielded NaN} $line]
} -result {1 1}

test flow-3.3 {make bench exits non-zero when the flow fails (a malformed input)} -constraints kit -body {
    set bad [file join $tree run bad.in]
    ::ipqosc::util::atomic_write $bad [string map {"f0         3.18e6" "f0         fast"} [::ipqosc::util::slurp [file join $tree tests cases ref_pole.in]]]
    set rc [catch {exec make -s -C $tree bench INPUTS=$bad FAULTS= 2>@1} out]
    if {$rc} { planted "make bench on a failing flow" [lindex [split [string trim $out] \n] 0] }
    set rc
} -result 1

test flow-3.3c {make bench exits non-zero when a planted fault it runs is not caught (a no-op patch made here in the copy: the via it removes drawn again)} -constraints kit -setup {
    set nf [file join $tree tests faults mosres_pair noop_test.patch]
    set t [string map [list "fault: notie_avdd" "fault: noop_test" "\n+    # DELIBERATE TEST BUG" "\n+    via 1 \$xv \$yv 0 0 0\n+    # DELIBERATE TEST BUG"] \
               [::ipqosc::util::slurp [file join $tree tests faults mosres_pair notie_avdd.patch]]]
    regexp {@@ -(\d+),(\d+) \+(\d+),(\d+) @@} $t hunk a b c n
    ::ipqosc::util::atomic_write $nf [string map [list $hunk "@@ -$a,$b +$c,[expr {$n + 1}] @@"] $t]
} -body {
    set rc [catch {exec make -s -C $tree bench INPUTS= FAULTS=mosres_pair/noop_test 2>@1} out]
    set line [lsearch -inline -glob [split $out \n] "FAULT noop_test on mosres_pair: NOT caught*"]
    if {$rc} { planted "make bench with a planted fault no gate catches" $line }
    list $rc [string match "*not caught by ties: ties: 0*" $line]
} -cleanup {
    file delete $nf
} -result {1 1}

test flow-3.3b {make all with a reference input that does not exist: one line naming it, non-zero exit, nothing run} -body {
    set rc [catch {exec make -s -C $::ipqosc_root all "INPUTS=tests/cases/ref_pole.in tests/cases/nosuch.in" 2>@1} out]
    list $rc [lindex [split [string trim $out] \n] 0]
} -result {1 {make: reference input tests/cases/nosuch.in (INPUTS) does not exist}}

test flow-3.4 {stale results: resized (C = 20 pF) after the run, check refuses the old figures in one line, exit 1} -constraints kit -body {
    set in [file join $tree run c20.in]
    ::ipqosc::util::atomic_write $in [string map {"c          10e-12" "c          20e-12"} [::ipqosc::util::slurp [file join $tree tests cases ref_pole.in]]]
    lassign [ipq size $in] rc0 out0
    lassign [ipq check mosc_pole] rc out
    set st [lsearch -all -inline -regexp [split $out \n] {^stale: }]
    if {$rc == 1 && [llength $st]} { planted "stale results after a resize (C 20 pF)" [lindex $st 0] }
    list $rc0 $rc [llength $st] [regexp {^stale: results of stage sch were measured on other inputs: cells/mosc_pole/mosc_pole.params, cells/mosres_pair/mosres_pair.params, .*changed since \(rerun: ipqosc sim mosc_pole sch\)$} [lindex $st [lsearch -regexp $st {stage sch}]]]
} -result {0 1 3 1}

test flow-3.5 {a real sign-off keeps its findings (run/<cell>/lay.notes) and the cell's report prints them} -constraints kit -body {
    ::ipqosc::flow::signed mosc_pole [fake_signoff]
    ::ipqosc::flow::report mosc_pole
    set t [::ipqosc::util::slurp [file join $tree cells mosc_pole mosc_pole_report.md]]
    set i [string first "Sign-off findings" $t]
    list [expr {$i > 0}] [regexp -line {^magic_drc: MiM cap spacing < 0\.84um \(capm\.2a\) at bbox } [string range $t $i end]] \
        [regexp -line {^lvs: c: properties: XMN w=2\.41 \(layout\) vs XMN W=2\.435 \(schematic\)$} [string range $t $i end]]
} -result {1 1 1}

set ::ipqosc::root $::ipqosc_original
::ipqosc::spec::reset
cleanupTests
