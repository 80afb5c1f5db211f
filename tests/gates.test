# gates.test -- every gate of the project fed a removed or garbled input
# must FAIL with its reason, never pass, store a zero or skip. One test per
# gate and kind of damage; each prints "GARBLED <gate>: <damage> -> FAIL as
# it must: <the gate's own reason>" so the CI log shows them by name.
# The gates: a figure rule (bench::figure), the spec check, the unmet list,
# the stored results and their stale check, Magic DRC, KLayout DRC, LVS, the
# guard-ring and tie checks, the sign-off verdict, the planted-fault runner
# and the suites' own guard against rewritten tracked files. The ngspice
# runner's own cases (exit status, error lines, hangs) are in
# lib/ipqosc/bench.test. Unit level: no kit tool runs here.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::spec
package require ipqosc::bench
package require ipqosc::flow
package require ipqosc::layout
package require ipqosc::kdrc
package require ipqosc::lvs
package require ipqosc::guard
package require ipqosc::ties
source [file join [file dirname [info script]] faults.tcl]

# garbled: print the line of one damaged input that failed as it must; 1
proc ::garbled {gate damage reason} {
    puts "GARBLED $gate: $damage -> FAIL as it must: [string range [string map {\n { }} $reason] 0 300]"
    return 1
}

set tmp [makeDirectory gates_tmp]

# a copy of spec/ with one file changed by a script over its text t; sets IPQOSC_SPEC
proc spec_copy {name file script} {
    set d [file join $::tmp spec_$name]
    file delete -force $d
    file copy [::ipqosc::util::path spec] $d
    if {$file ne ""} {
        set f [file join $d $file]
        set t [::ipqosc::util::slurp $f]
        eval $script
        ::ipqosc::util::atomic_write $f $t
    } else {
        eval $script
    }
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
    return $d
}
proc spec_back {} {
    unset -nocomplain ::env(IPQOSC_SPEC)
    ::ipqosc::spec::reset
}

# ---------------------------------------------------------------- a figure rule
test gates-1.1 {figure rule: a raw name missing, NaN, Inf, a word, nothing, or a formula that divides by zero FAILs with its reason; none is stored as a number} -body {
    set out {}
    foreach {damage m} [list \
        "raw vos_b1 missing"  {_ran dc1 _err:dc1 {meas vos failed}} \
        "vos_b1 = NaN"        {_ran dc1 vos_b1 NaN} \
        "vos_b1 = Inf"        {_ran dc1 vos_b1 Inf} \
        "vos_b1 = a word"     {_ran dc1 vos_b1 abc} \
        "vos_b1 = nothing"    {_ran dc1 vos_b1 {}}] {
        set v [::ipqosc::bench::figure $m dc1 {abs($vos_b1)} "tt (sch)" cc.vos]
        lappend out [string match "FAIL: *" $v]
        garbled "figure rule cc.vos" $damage $v
    }
    set v [::ipqosc::bench::figure {_ran dc1 a 1 b 0} dc1 {$a / $b} "tt (sch)" cc.vos]
    lappend out [string match "FAIL: *" $v]
    garbled "figure rule" "a formula dividing by zero" $v
    set v [::ipqosc::bench::figure {_ran dc1 a 1} dc1 {worst($a, "FAIL: no b")} "tt (sch)" cc.vos]
    lappend out [expr {$v eq "FAIL: no b"}]
    lsort -unique $out
} -result 1

# ---------------------------------------------------------------- the spec check
test gates-2.1 {spec check: a binding row's value that is a word, nothing, NaN or a failure is FAIL and a miss at that corner alone (the other corners pass)} -body {
    set r [::ipqosc::spec::row cc.vos]
    set out {}
    foreach {damage bad} {"a word" abc "nothing" {} "NaN" NaN "a failure" {FAIL: no vos_b1 from the dc1 bench}} {
        set res [dict create]
        foreach c [::ipqosc::spec::corners] { dict set res [list cc.vos sch $c] 2.0 }
        dict set res {cc.vos sch ss} $bad
        set c [::ipqosc::spec::check $res {sch} {} ccii]
        set m [lsearch -all -inline -index 0 [dict get $c misses] cc.vos]
        set l [lsearch -inline -regexp [dict get $c lines] {^cc\.vos\s+sch\s+ss\s}]
        lappend out [expr {$m eq {{cc.vos sch ss}} && [regexp {\sFAIL\s} $l]}]
        garbled "spec check cc.vos" "$damage at ss" $l
    }
    lsort -unique $out
} -result 1

test gates-2.2 {spec check: spec.tsv with a line of the wrong field count, or a limit that is no number, is refused in one line} -body {
    set out {}
    spec_copy fields spec.tsv { append t "cc.bad\tccii\tbad row\tall\tsch\t1\n" }
    lappend out [catch {::ipqosc::spec::rows} m1] ; garbled "spec table" "a row of 6 fields" $m1
    spec_back
    spec_copy limit spec.tsv { set t [regsub -line {^(cc\.vos\t[^\t]*\t[^\t]*\t[^\t]*\t[^\t]*\t-\t)10\t} $t "\\1ten\t"] }
    lappend out [catch {::ipqosc::spec::check [dict create {cc.vos sch tt} 1.0] sch {} ccii} m2] ; garbled "spec table" "cc.vos max 'ten'" $m2
    spec_back
    set out
} -cleanup spec_back -result {1 1}

# ---------------------------------------------------------------- the unmet list
test gates-3.1 {unmet list: missing, or with a line of 5 fields, or a measured value that is a word: refused in one line, never read as empty} -body {
    set out {}
    spec_copy gone "" { file delete [file join $d unmet.tsv] }
    lappend out [catch {::ipqosc::spec::unmet} m] [string match "*unmet list*missing*" $m]; garbled "unmet list" "spec/unmet.tsv removed" $m
    spec_back
    spec_copy short unmet.tsv { append t "osc.f0\tmosc_osc\tpex\ttt\tnot run\n" }
    lappend out [catch {::ipqosc::spec::unmet} m]; garbled "unmet list" "a line of 5 fields" $m
    spec_back
    spec_copy word unmet.tsv { append t "osc.idd\tmosc_osc\tpex\tff\tlots\tx\n" }
    lappend out [catch {::ipqosc::spec::unmet} m]; garbled "unmet list" "measured 'lots'" $m
    spec_back
    set out
} -cleanup spec_back -result {1 1 1 1}

# ---------------------------------------------------------------- stored results, stale check
# a tree of its own: run/<cell>/results.tsv with the text given
proc results_tree {name text} {
    set d [file join $::tmp tree_$name]
    file delete -force $d
    file mkdir [file join $d run mosc_pole]
    ::ipqosc::util::atomic_write [file join $d run mosc_pole results.tsv] $text
    return $d
}
proc in_tree {d script} {
    set keep $::ipqosc::root
    # the tree holds run/ alone: spec/ and cells/ stay the project's
    set ::env(IPQOSC_SPEC) [::ipqosc::util::path spec]
    foreach sub {cells lib} { if {![file exists [file join $d $sub]]} { file link -symbolic [file join $d $sub] [::ipqosc::util::path $sub] } }
    set ::ipqosc::root $d
    try { return [uplevel 1 $script] } finally { set ::ipqosc::root $keep; spec_back }
}

test gates-4.1 {stale check: results without their provenance record are refused (every stage they hold), never checked as fresh} -body {
    set d [results_tree noprov "# id\tstage\tcorner\tvalue\npole.r_nom\tsch\ttt\t5.0\nsign.lvs\tlay\ttt\t0\n"]
    set st [in_tree $d { ::ipqosc::flow::stale mosc_pole }]
    garbled "stale check" "results.tsv without its #on records" [dict get $st sch]
    list [lsort [dict keys $st]] [string match "*carry no record*" [dict get $st sch]]
} -result {{lay sch} 1}

test gates-4.2 {stored results: a line that does not parse (3 fields, an unknown stage) is refused in one line, never read as a figure} -body {
    set out {}
    foreach {damage line} [list "a line of 3 fields" "pole.r_nom\tsch\t5.0" "stage 'sim'" "pole.r_nom\tsim\ttt\t5.0"] {
        set d [results_tree bad "pole.fc\tsch\ttt\t3.1\n$line\n"]
        lappend out [catch {in_tree $d { ::ipqosc::flow::load_results mosc_pole }} m] [string match "*line 2 does not parse*" $m]
        garbled "stored results" $damage $m
    }
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------- Magic DRC
test gates-5.1 {Magic DRC: a report missing, without its total or count line, with a line of no known form, or whose rule counts do not add up to the total is an error, never zero errors} -body {
    set out {}
    set f [file join $::tmp m.drc.rpt]
    file delete -force $f
    lappend out [catch {::ipqosc::layout::drc_parse $f} m]; garbled "Magic DRC" "no report" $m
    foreach {damage text} {
        "no total line"          "count 0\n"
        "no count line"          "total 0\n"
        "a line of no known form" "total 0\ncount 0\nMagic: error\n"
        "rule counts 2, total 0" "total 0\ncount 0\nrule 2 Metal1 spacing < 0.14um (met1.2)\n"
    } {
        ::ipqosc::util::atomic_write $f $text
        lappend out [catch {::ipqosc::layout::drc_parse $f} m]
        garbled "Magic DRC" $damage $m
    }
    ::ipqosc::util::atomic_write $f "total 2\ncount 1\nrule 2 Metal1 spacing < 0.14um (met1.2)\nbox Metal1 spacing < 0.14um (met1.2) 0.000 0.000 1.000 0.135\nbox Metal1 spacing < 0.14um (met1.2) 2.000 0.000 3.000 0.135\n"
    lappend out [dict get [::ipqosc::layout::drc_parse $f] errors]
} -result {1 1 1 1 1 2}

# ---------------------------------------------------------------- KLayout DRC
test gates-6.1 {KLayout DRC: a report missing, truncated, for another cell, or with an item without its rule is an error, never zero markers} -body {
    set out {}
    set f [file join $::tmp k.lyrdb]
    file delete -force $f
    lappend out [catch {::ipqosc::kdrc::parse $f c} m]; garbled "KLayout DRC" "no report" $m
    foreach {damage text} [list \
        "truncated"          "<?xml version=\"1.0\"?>\n<report-database>\n <top-cell>c</top-cell>\n <items>\n  <item>\n" \
        "another top cell"   "<report-database>\n <top-cell>other</top-cell>\n <items>\n </items>\n</report-database>\n" \
        "an item without its rule" "<report-database>\n <top-cell>c</top-cell>\n <items>\n  <item><cell>c</cell></item>\n </items>\n</report-database>\n"] {
        ::ipqosc::util::atomic_write $f $text
        lappend out [catch {::ipqosc::kdrc::parse $f c} m]
        garbled "KLayout DRC" $damage $m
    }
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------- LVS
set lvs_good {[{"name":["c","c"],"devices":[[["n",2]],[["n",2]]],"nets":[4,4],"pins":[["a","b"],["a","b"]],"badnets":[],"badelements":[],"properties":[]}]}

test gates-7.1 {LVS: netgen's JSON missing, not JSON, without its devices or its nets, with nets that are no counts, or without the cell is no match, with the reason} -body {
    set out {}
    set good $::lvs_good
    set f [file join $::tmp l.json]
    ::ipqosc::util::atomic_write $f $good
    lappend out [dict get [::ipqosc::lvs::judge $f c] match]
    file delete -force $f
    set r [::ipqosc::lvs::judge $f c]
    lappend out [dict get $r match]; garbled LVS "no JSON report" [join [dict get $r reasons] "; "]
    foreach {damage text} [list \
        "not JSON"           {match uniquely} \
        "no devices key"     [string map {{"devices":[[["n",2]],[["n",2]]],} {}} $good] \
        "no nets key"        [string map {{"nets":[4,4],} {}} $good] \
        "nets that are words" [string map {{"nets":[4,4]} {"nets":["x","y"]}} $good] \
        "another cell only"  [string map {{["c","c"]} {["d","d"]}} $good]] {
        ::ipqosc::util::atomic_write $f $text
        set r [::ipqosc::lvs::judge $f c]
        lappend out [dict get $r match]
        garbled LVS $damage [join [dict get $r reasons] "; "]
    }
    set out
} -result {1 0 0 0 0 0 0}

# ---------------------------------------------------------------- guard rings and ties
test gates-8.1 {guard and tie checks: a report missing, or without its END line, is an error, never a pass} -body {
    set out {}
    set f [file join $::tmp x.guard.txt]
    file delete -force $f
    lappend out [catch {::ipqosc::guard::parse $f x} m]; garbled "guard" "no report" $m
    ::ipqosc::util::atomic_write $f "GATES\t2\t2\t0\t0\nRINGS\t1\t0\t0\t0\n"
    lappend out [catch {::ipqosc::guard::parse $f x} m]; garbled "guard" "no END line" $m
    set f [file join $::tmp x.ties.txt]
    file delete -force $f
    lappend out [catch {::ipqosc::ties::parse $f x} m]; garbled "ties" "no report" $m
    ::ipqosc::util::atomic_write $f "TAPS\t1\nWELLS\t1\n"
    lappend out [catch {::ipqosc::ties::parse $f x} m]; garbled "ties" "no END line" $m
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------- the sign-off verdict
test gates-9.1 {sign-off: a failing gate fails it whether or not the cell has spec rows for it (mosres_pair has none); a gate without its figure, or with a word for a count, fails} -body {
    set out {}
    set f [dict create]
    foreach row {sign.magic_drc sign.klayout_drc sign.guard sign.ties sign.lvs} { dict set f [list $row lay tt] 0 }
    set s [dict create figures $f]
    lappend out [::ipqosc::flow::failing $s]
    dict set s figures {sign.lvs lay tt} 2
    lappend out [::ipqosc::flow::failing $s]
    # the cell has no sign.* rows: its check of lay passes; the verdict must not
    set d [file join $::tmp tree_so]
    file delete -force $d
    file mkdir [file join $d run mosres_pair]
    set rc [in_tree $d { ::ipqosc::flow::signoff_verdict mosres_pair $s }]
    lappend out $rc
    garbled "sign-off" "mosres_pair with LVS failing (no spec rows)" "exit $rc"
    dict unset s figures {sign.ties lay tt}
    dict set s figures {sign.lvs lay tt} 0
    dict set s figures {sign.guard lay tt} {FAIL: guard: no report}
    lappend out [::ipqosc::flow::failing $s]
    set out
} -result {{} {lvs 2} 1 {guard {FAIL: guard: no report} ties {no figure}}}

# ---------------------------------------------------------------- the planted-fault runner
test gates-10.1 {fault runner: a gate that left no stored result, a results file that does not parse, or a stored word is FAIL of the runner or a catch with its reason, never "not caught" passing silently or a skip} -body {
    set out {}
    set d [results_tree fr "pole.fc\tsch\ttt\t3.1\n"]
    set v [::fault::verdict $d mosc_pole lvs]
    lappend out [lindex $v 0]; garbled "fault runner" "no stored sign.lvs" [lindex $v 1]
    set v [::fault::verdict $d mosc_pole pole.r_nom]
    lappend out [lindex $v 0]; garbled "fault runner" "no stored pole.r_nom" [lindex $v 1]
    set d [results_tree fr2 "pole.fc\tsch\n"]
    lappend out [catch {::fault::verdict $d mosc_pole pole.fc} m]; garbled "fault runner" "a results line of 2 fields" $m
    set d [results_tree fr3 "pole.fc\tsch\ttt\tabc\n"]
    set v [::fault::verdict $d mosc_pole pole.fc]
    lappend out [lindex $v 0] [string match "*FAIL:*" [lindex $v 1]]
    set out
} -result {-1 -1 1 1 1}

# ---------------------------------------------------------------- the suites' guard
test gates-11.1 {tests/all.tcl: when git cannot list the tracked files (the guard against rewritten files cannot run) the run fails, never passes with the guard off} -body {
    set bin [file join $::tmp fakegit]
    file mkdir $bin
    ::ipqosc::util::atomic_write [file join $bin git] "#!/bin/sh\necho 'fatal: not a git repository' >&2\nexit 128\n"
    file attributes [file join $bin git] -permissions 0755
    set rc [catch {exec env PATH=$bin:$::env(PATH) tclsh [file join $::ipqosc_root tests all.tcl] no_such_suite_name 2>@1} out]
    garbled "tests/all.tcl guard" "git failing" [lindex [split $out \n] 0]
    list $rc [string match "*cannot run*counted as failed*0 passed, 1 failed*" $out]
} -result {1 1}

# ---------------------------------------------------------------- the datasheet's min and max
test gates-12.1 {datasheet: min and max over the corners on unequal values in both orders (a swap of min and max fails); none gives "-"} -body {
    list [::ipqosc::flow::min_max {3.1 2.9 3.3}] [::ipqosc::flow::min_max {3.3 2.9 3.1}] [::ipqosc::flow::min_max {2.9 3.3}] [::ipqosc::flow::min_max {}]
} -result {{2.9 3.3} {2.9 3.3} {2.9 3.3} {- -}}

# ---------------------------------------------------------------- a tool missing or crashing
# a folder of fake tools: each prints a crash line, writes no report and exits 139
proc crash_bin {} {
    set bin [file join $::tmp crashbin]
    file mkdir $bin
    foreach t {magic klayout netgen} {
        ::ipqosc::util::atomic_write [file join $bin $t] "#!/bin/sh\necho 'Segmentation fault (core dumped)'\nexit 139\n"
        file attributes [file join $bin $t] -permissions 0755
    }
    return $bin
}
# run a script with PATH set to path alone (the tools found there and nowhere else)
proc with_path {path script} {
    set keep $::env(PATH)
    set ::env(PATH) $path
    # Tcl caches where it found each program (auto_execok): forget it both ways
    unset -nocomplain ::auto_execs
    try { return [uplevel 1 $script] } finally { set ::env(PATH) $keep; unset -nocomplain ::auto_execs }
}

test gates-13.1 {a tool missing from PATH: Magic DRC, KLayout DRC, the guard and tie checks and LVS each raise (nokit), never report zero} -body {
    set gds [file join $::tmp any.gds]
    ::ipqosc::util::atomic_write $gds x
    ::ipqosc::util::atomic_write [file join $::tmp mosres_pair.ties] "# declarations\navss 0.145 10.477\n"
    set net [::ipqosc::util::path cells mosres_pair mosres_pair.spice]
    set empty [file join $::tmp emptybin]
    file mkdir $empty
    set out {}
    foreach {gate script} {
        "Magic DRC"   { ::ipqosc::layout::drc mosres_pair [file join $::tmp t_drc] $gds }
        "KLayout DRC" { ::ipqosc::kdrc::run $gds mosres_pair [file join $::tmp t_kdrc] }
        "guard"       { ::ipqosc::guard::check $gds mosres_pair [file join $::tmp t_guard] }
        "ties"        { ::ipqosc::ties::check $gds mosres_pair [file join $::tmp t_ties] }
        "LVS"         { ::ipqosc::lvs::run $net $net mosres_pair [file join $::tmp t_lvs] }
    } {
        set rc [catch {with_path $empty $script} m]
        lappend out $rc
        garbled $gate "its tool missing from PATH" $m
    }
    set out
} -result {1 1 1 1 1}

test gates-13.2 {a tool that crashes (prints a crash line, writes no report, exits 139): each gate raises or fails with its reason, never reports zero} -body {
    set gds [file join $::tmp any.gds]
    ::ipqosc::util::atomic_write $gds x
    ::ipqosc::util::atomic_write [file join $::tmp mosres_pair.ties] "# declarations\navss 0.145 10.477\n"
    set net [::ipqosc::util::path cells mosres_pair mosres_pair.spice]
    set bin [crash_bin]
    set out {}
    foreach {gate script} {
        "Magic DRC"   { ::ipqosc::layout::drc mosres_pair [file join $::tmp c_drc] $gds }
        "KLayout DRC" { ::ipqosc::kdrc::run $gds mosres_pair [file join $::tmp c_kdrc] }
        "guard"       { ::ipqosc::guard::check $gds mosres_pair [file join $::tmp c_guard] }
        "ties"        { ::ipqosc::ties::check $gds mosres_pair [file join $::tmp c_ties] }
    } {
        set rc [catch {with_path $bin:/usr/bin:/bin $script} m]
        lappend out $rc
        garbled $gate "its tool crashing" $m
    }
    set r [with_path $bin:/usr/bin:/bin { ::ipqosc::lvs::run $net $net mosres_pair [file join $::tmp c_lvs] }]
    lappend out [dict get $r match]
    garbled LVS "netgen crashing" [join [dict get $r reasons] "; "]
    set out
} -result {1 1 1 1 0}

test gates-13.3 {a layout tool that hangs is killed at its guard (spec tool_guard, lowered to 2 s here) and the gate FAILs naming the hang; the guards of ngspice are the spec's by kind (long: a Monte Carlo or a convergence run; run: every other process)} -body {
    set gds [file join $::tmp any.gds]
    ::ipqosc::util::atomic_write $gds x
    set bin [file join $::tmp hangbin]
    file mkdir $bin
    foreach t {magic klayout} {
        ::ipqosc::util::atomic_write [file join $bin $t] "#!/bin/sh\nsleep 30\n"
        file attributes [file join $bin $t] -permissions 0755
    }
    set out {}
    set ::ipqosc::util::guard_test 2
    try {
        foreach {gate script} {
            "Magic DRC"   { ::ipqosc::layout::drc mosres_pair [file join $::tmp h_drc] $gds }
            "KLayout DRC" { ::ipqosc::kdrc::run $gds mosres_pair [file join $::tmp h_kdrc] }
        } {
            set t0 [clock seconds]
            set rc [catch {with_path $bin:/usr/bin:/bin $script} m]
            lappend out $rc [string match "*ran past the guard of 2 s (hang*" $m] [expr {[clock seconds] - $t0 < 20}]
            garbled $gate "its tool hanging (guard lowered to 2 s)" $m
        }
    } finally {
        set ::ipqosc::util::guard_test ""
    }
    lappend out [expr {[::ipqosc::util::tool_guard] == [::ipqosc::spec::cond tool_guard]}] \
        [expr {[::ipqosc::util::ng_guard long] == [::ipqosc::spec::cond ngspice_guard]}] \
        [expr {[::ipqosc::util::ng_guard run] == [::ipqosc::spec::cond ngspice_guard_run]}] \
        [expr {[::ipqosc::spec::cond ngspice_guard_run] < [::ipqosc::spec::cond ngspice_guard]}]
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test gates-14.1 {no bench deck holds a bare > or < in a let (ngspice reads it as a redirection: the value is the left side, and a file is written), every committed deck of every cell} -body {
    set bad {}
    foreach f [lsort [glob [file join $::ipqosc_root cells * *_tb-*.spice] [file join $::ipqosc_root spec *_tb-*.spice]]] {
        set n 0
        foreach line [split [::ipqosc::util::slurp $f] \n] {
            incr n
            if {[regexp {^\s*let\s} $line] && [regexp {(^|[^<>=!])[<>]($|[^=])} $line]} { lappend bad "[file tail $f]:$n: [string trim $line]" }
        }
    }
    set bad
} -result {}

test gates-14.2 {the check of gates-14.1 finds a planted let with a bare > (a copy of a deck line), and passes >= and if with >} -body {
    set hits {}
    foreach line {{let oka = (length(a) + length(b)) > 0} {let fzt = t >= 1e-6} {if oka > 0} {  let x = a<b}} {
        lappend hits [expr {[regexp {^\s*let\s} $line] && [regexp {(^|[^<>=!])[<>]($|[^=])} $line]}]
    }
    set hits
} -result {1 0 0 1}

cleanupTests
