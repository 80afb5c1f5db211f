# faults.test -- the planted faults (issue 19): each is a patch under
# tests/faults/<cell>/ that tests/faults.tcl applies to a copy of the tree;
# the copy's own stages run in its own run folder and the gates the patch
# names must fail, with the reason they print; the tree is left as it was.
# Here: the fixed list (every fault file, nothing chosen by commit or count),
# the headers, that no fault switch is left in the product, the runner's own
# failure cases (a patch that no longer applies, a no-op patch, a stage that
# leaves no result), and every sign-off fault on every design that has the
# part. The oscillator's faults (tests/faults/mosc_osc/) need its healthy
# flow and run in tests/mosc_osc.test. The CI log shows one line per fault
# and design: the gates that caught it and why.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
package require ipqosc::spec
package require ipqosc::cell
kit_constraint {magic klayout netgen}

# The fixed list: the specification's planted faults (C4 doubled, R1's width
# halved, MiM spacing cut, guard ring removed, Vo1 shorted to Vo2 in the top's
# layout; the MiM spacing and the ring also on the top) and the issues' (the AGC
# opened, the conveyors' x-y short, spacing cut and ring side, the pole's and the
# pair's shorts, opens, spacings, rings and ties, the amplitude control's ring
# side, MiM spacing and its detector input shorted to its loop-filter node).
set fixed {
    ccii/noguard ccii/short_x_y ccii/space_cut
    mosc_agc/mim_space mosc_agc/noguard mosc_agc/short_idet_vagc
    mosc_osc/agcopen mosc_osc/c4x2 mosc_osc/mim_space mosc_osc/r1half mosc_osc/short_vo1_vo2
    mosc_pole/mim_space mosc_pole/open_node
    mosres_pair/met_space mosres_pair/noguard_n mosres_pair/noguard_p
    mosres_pair/notie_avdd mosres_pair/notie_avss mosres_pair/short_node_vc
}
proc relname {f} { return [file tail [file dirname $f]]/[file rootname [file tail $f]] }
set signoff_gates [dict keys $::fault::signoff_gates]

test faults-0.1 {the fixed list: the fault files under tests/faults/ are exactly these} -body {
    lsort [lmap f [::fault::files] {relname $f}]
} -result [lsort $fixed]

test faults-0.2 {every fault file: its first line says it is a deliberate test bug; it names its fault, designs (cells of the tree), stages, gates (sign-off gates or spec rows) and why} -body {
    set bad {}
    foreach f [::fault::files] {
        if {[catch {::fault::header $f} h]} { lappend bad $h; continue }
        if {[dict get $h name] ne [file rootname [file tail $f]]} { lappend bad "[relname $f]: fault [dict get $h name]" }
        foreach d [dict get $h designs] {
            if {![::ipqosc::cell::exists $d]} { lappend bad "[relname $f]: design $d is no cell" }
        }
        foreach g [dict get $h gate] {
            foreach a [split $g |] {
                if {$a ni $signoff_gates && [catch {::ipqosc::spec::row $a}]} { lappend bad "[relname $f]: gate $a is no sign-off gate nor spec row" }
            }
        }
        foreach c [dict get $h run] {
            if {[lindex $c 0] ni {signoff sim netlist size pex}} { lappend bad "[relname $f]: run '$c'" }
        }
        if {[string length [dict get $h why]] < 40} { lappend bad "[relname $f]: why too short" }
    }
    set bad
} -result {}

test faults-0.3 {no fault switch is left in the product: no fault name, fault key or fault variable in cells/, bin/, the Makefile or lib/ (tests aside)} -body {
    set names {short_x_y short_vo1_vo2 space_cut noguard noguard_n noguard_p notie_avdd notie_avss short_node_vc open_node mim_space met_space c4x2 r1half agcopen r1w fault_cut}
    set files [split [exec git -C $::ipqosc_root ls-files -co --exclude-standard -- cells bin Makefile lib] \n]
    set hits {}
    foreach f $files {
        if {$f eq "" || [string match *.test $f] || ![file isfile [file join $::ipqosc_root $f]]} continue
        set n 0
        foreach line [split [::ipqosc::util::slurp [file join $::ipqosc_root $f]] \n] {
            incr n
            foreach w $names {
                if {[regexp "\\m$w\\M" $line]} { lappend hits "$f:$n: $w" }
            }
            if {[regexp {dict get \$[a-z]+ fault\M|variable faults\M|IPQOSC_FAULT|\mfault none\M|\mlayout_dir\M} $line]} { lappend hits "$f:$n: [string trim $line]" }
        }
    }
    set hits
} -result {}

test faults-0.4 {no planted bench is committed under cells/: no bench names or carries a fault} -body {
    set bad {}
    foreach f [glob -nocomplain [file join $::ipqosc_root cells * *_tb-*.spice]] {
        if {[regexp {c4x2|r1half|agcopen} [file tail $f]] || [regexp -nocase {PLANTED|DELIBERATE TEST BUG} [::ipqosc::util::slurp $f]]} {
            lappend bad [file tail $f]
        }
    }
    set bad
} -result {}

test faults-0.5 {the specification's five are patches: C4 doubled (the f0 row), R1's width halved (the start-up), MiM spacing cut (both DRC decks, on the pole and on the top), guard ring removed (the guard check, on the pair and on the top), Vo1 shorted to Vo2 in the top's layout (LVS); the unmet list holds none of them} -body {
    set g {}
    foreach n {mosc_osc/c4x2 mosc_osc/r1half mosc_pole/mim_space mosc_osc/mim_space mosres_pair/noguard_n mosc_agc/noguard mosc_osc/short_vo1_vo2} {
        set h [::fault::header [::fault::find $n]]
        lappend g [list $n [dict get $h gate] [dict get $h designs]]
    }
    set u [::ipqosc::util::slurp [file join $::ipqosc_root spec unmet.tsv]]
    list [lmap x $g {expr {[llength [lindex $x 1]] > 0}}] \
        [lindex [lsearch -inline -index 0 $g mosc_pole/mim_space] 1] \
        [lrange [lsearch -inline -index 0 $g mosc_osc/mim_space] 1 2] \
        [lindex [lsearch -inline -index 0 $g mosres_pair/noguard_n] 1] [lindex [lsearch -inline -index 0 $g mosres_pair/noguard_n] 2] \
        [lrange [lsearch -inline -index 0 $g mosc_agc/noguard] 1 2] \
        [lrange [lsearch -inline -index 0 $g mosc_osc/short_vo1_vo2] 1 2] \
        [regexp -line {^fault\.} $u]
} -result {{1 1 1 1 1 1 1} {magic_drc klayout_drc} {{magic_drc klayout_drc} mosc_osc} guard {mosres_pair mosc_pole mosres_osc} {guard {mosc_agc mosc_osc}} {lvs mosc_osc} 0}

test faults-0.6 {every fault is run by a suite: the sign-off faults here, the oscillator's (its healthy flow first) by tests/mosc_osc.test} -body {
    set osc [::ipqosc::util::slurp [file join $::ipqosc_root tests mosc_osc.test]]
    set bad {}
    foreach f [::fault::files] {
        set h [::fault::header $f]
        set here [expr {[lindex [dict get $h run] 0 0] eq "signoff"}]
        if {!$here && !([file tail [file dirname $f]] eq "mosc_osc" && [string match {*::fault::run*} $osc] && [string match "*tests faults \$cell \$name.patch*" $osc] && [string match "*[dict get $h name]*" $osc])} {
            lappend bad [relname $f]
        }
    }
    set bad
} -result {}

test faults-0.7 {a header without the deliberate-test-bug line, or without its gate, is refused in one line} -body {
    set d [::ipqosc::util::rundir [::ipqosc::util::path run test-faults header]]
    set t [::ipqosc::util::slurp [::fault::find mosres_pair/short_node_vc]]
    ::ipqosc::util::atomic_write [file join $d a.patch] [join [lrange [split $t \n] 1 end] \n]
    ::ipqosc::util::atomic_write [file join $d b.patch] [regsub -line {^# gate:.*\n} $t ""]
    list [catch {::fault::header [file join $d a.patch]} a] $a [catch {::fault::header [file join $d b.patch]} b] $b
} -result {1 {a.patch: its first line does not say it is a deliberate test bug} 1 {b.patch: no 'gate:' line in its header}}

# ---- the runner's own failure cases ----------------------------------------------------------
# a fault file made here from a real one: its header with another gate or run line, or its diff
# with a changed context
proc variant {name from map} {
    set d [::ipqosc::util::path run test-faults variants mosres_pair]
    file mkdir $d
    set f [file join $d $name.patch]
    ::ipqosc::util::atomic_write $f [string map $map [::ipqosc::util::slurp [::fault::find $from]]]
    return $f
}

test faults-1.1 {a patch that no longer applies (its context changed) is FAIL with patch's reason, never a skip; the tree untouched} -body {
    set f [variant stale mosres_pair/notie_avdd [list "fault: notie_avdd" "fault: stale" {     set xv [expr} {     set xv_changed [expr}]]
    set r [::fault::run $f mosres_pair]
    set w [join [dict get $r why] "; "]
    if {![dict get $r caught]} { planted "fault runner: a patch that no longer applies" $w }
    list [dict get $r caught] [string match "FAIL: *stale.patch no longer applies: *FAILED*" $w] [dict get $r untouched]
} -result {0 1 1}

test faults-1.2 {a no-op patch (a comment added to the pair's layout script) is NOT caught: the runner says which gate passed it} -constraints kit -body {
    # the via removed and drawn again: only the comment is added
    set f [variant noop mosres_pair/notie_avdd [list "fault: notie_avdd" "fault: noop" "\n+    # DELIBERATE TEST BUG" "\n+    via 1 \$xv \$yv 0 0 0\n+    # DELIBERATE TEST BUG" "# match: " "# (no match) "]]
    set t [::ipqosc::util::slurp $f]
    regexp {@@ -(\d+),(\d+) \+(\d+),(\d+) @@} $t hunk a b c n
    ::ipqosc::util::atomic_write $f [string map [list $hunk "@@ -$a,$b +$c,[expr {$n + 1}] @@"] $t]
    set r [::fault::run $f mosres_pair]
    set w [join [dict get $r why] "; "]
    if {![dict get $r caught]} { planted "fault runner: a no-op patch" $w }
    list [dict get $r caught] [string match "not caught by ties: ties: 0*" $w] [dict get $r untouched]
} -result {0 1 1}

test faults-1.3 {a stage that leaves no result (its command fails) is FAIL with the reason, never a catch} -constraints kit -body {
    set f [variant nostage mosres_pair/notie_avdd [list "fault: notie_avdd" "fault: nostage" "# run: signoff \{design\}" "# run: signoff nosuchcell"]]
    set r [::fault::run $f mosres_pair]
    set w [join [dict get $r why] "; "]
    if {![dict get $r caught]} { planted "fault runner: a stage that leaves no result" $w }
    list [dict get $r caught] [string match "*FAIL: no stored ties count*" $w]
} -result {0 1}

test faults-1.4 {the right gate must be the one that fails: a sign-off fault that fails another gate too is not caught as planted} -constraints kit -body {
    set f [variant twogates mosres_pair/met_space [list "fault: met_space" "fault: twogates" "# gate: magic_drc klayout_drc" "# gate: magic_drc"]]
    set r [::fault::run $f mosres_pair]
    set w [join [dict get $r why] "; "]
    if {![dict get $r caught]} { planted "fault runner: another gate fails too" $w }
    list [dict get $r caught] [string match "*klayout_drc fails too*" $w]
} -result {0 1}

test faults-1.5 {the parallel runner: a run whose worker leaves no result (here a fault file that does not exist) is FAIL with the worker's output, never a catch} -body {
    set r [::fault::parallel [list [list [file join $::ipqosc_root tests faults nosuch nosuch.patch] mosres_pair]] 1 [::ipqosc::util::path run test-faults parallel-bad]]
    set one [dict get [lindex [dict values $r] 0] res]
    set w [join [dict get $one why] "; "]
    planted "fault runner: a worker that leaves no result" $w
    list [dict get $one caught] [string match "FAIL: the worker left no result:*" $w]
} -result {0 1}

# ---- the fixed list on every design that has the part ----------------------------------------
# every sign-off fault on each of its designs, two runs at a time (each a tclsh of its own
# in its own copy of the tree: ::fault::parallel); each test judges its run's result
set jobs {}
foreach f [::fault::files] {
    set h [::fault::header $f]
    if {[lindex [dict get $h run] 0 0] ne "signoff"} continue
    foreach d [dict get $h designs] { lappend jobs [list $f $d] }
}
set t0 [clock milliseconds]
set par [expr {[testConstraint kit] ? [::fault::parallel $jobs 2 [::ipqosc::util::path run test-faults parallel]] : {}}]
if {[testConstraint kit]} {
    puts [format "the %d sign-off fault runs, two at a time: %.1f s wall" [llength $jobs] [expr {([clock milliseconds] - $t0) / 1e3}]]
}
foreach j $jobs {
    lassign $j f d
    set h [::fault::header $f]
    test faults-2.[relname $f].$d "[relname $f] on $d: caught by [join [dict get $h gate] { and }] (exactly), with its findings; the tree untouched" -constraints kit -body {
        set one [dict get $par $j]
        set r [dict get $one res]
        set line [::fault::line $r]
        puts [format "%s  (%.1f s)" $line [dict get $one seconds]]
        if {[dict get $r caught]} { planted "[relname $f] on $d" "[string range $line 6 end]; why: [dict get $h why]" }
        list [dict get $r caught] [dict get $r untouched]
    } -result {1 1}
}

cleanupTests
