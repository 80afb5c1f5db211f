# smoke.test -- the smoke run of the oscillator's top (::ipqosc::flow::smoke,
# ipqosc smoke CELL ?sch|pex?): bad input (no stored results, results without
# the calibrated code's vov or with a failed one, stale results, no extracted
# netlist, a cell without a smoke bench) is one line, exit 1, and nothing
# written under run/mosc_osc/; the figure code (::ipqosc::flow::smoke_figures,
# smoke_verdict) turns a run that did not start, a crash, and a NaN, Inf or
# missing raw value into FAIL with its reason, never a number, and the verdict
# 1; the smoke deck is the tran bench's full run and nothing else; one real
# run of the schematic (stage sch, one ngspice process) in a copy of the tree,
# from the schematic tt figures of tests/cases/mosc_osc_tt.tsv stored as
# ipqosc stores them, starts and agrees with them.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::cell
package require ipqosc::spec
package require ipqosc::size
package require ipqosc::bench
package require ipqosc::flow
kit_constraint {ngspice}

set cell mosc_osc
::ipqosc::cell::load $cell
set P [::ipqosc::size::read_params [file join $::ipqosc_root cells $cell $cell.params]]
set fixture [file join $::ipqosc_root tests cases mosc_osc_tt.tsv]

# the tree the CLI runs in (the real run/ is never touched)
set tree [file join $::ipqosc_root run test-smoke tree]
copy_tree
set rdir [file join $tree run $cell]

# the fixture's "id<TAB>value" lines -> dict id value
proc fixture_values {} {
    set v [dict create]
    foreach line [split [::ipqosc::util::slurp $::fixture] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id x
        dict set v $id $x
    }
    return $v
}

# store the fixture as the tree's schematic tt results (run/mosc_osc/results.tsv), the way the
# flow stores a stage (::ipqosc::flow::store: the #on record of what it was measured on, the
# corners run, "id stage corner value" lines); ids in drop left out, set {id value ...} replaced
proc store_fixture {{drop {}} {set {}}} {
    global tree cell rdir
    file delete -force $rdir
    set f [dict create]
    dict for {id v} [fixture_values] {
        if {$id in $drop} continue
        dict set f [list $id sch tt] $v
    }
    foreach {id v} $set { dict set f [list $id sch tt] $v }
    set ::ipqosc::root $tree
    try {
        ::ipqosc::flow::store $cell $f sch tt
    } finally {
        set ::ipqosc::root $::ipqosc_root
    }
}

# what run/mosc_osc/ holds: {path mtime size} of every file under it ("absent" without it)
proc snap {} {
    global rdir
    if {![file isdirectory $rdir]} { return absent }
    set out {}
    set todo [list $rdir]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach f [glob -nocomplain -directory $d *] {
            if {[file isdirectory $f]} { lappend todo $f; continue }
            lappend out [list [string range $f [string length $rdir/] end] [file mtime $f] [file size $f]]
        }
    }
    return [lsort $out]
}

# the tree's CLI: {exit-code lines} (exec's own "child process exited abnormally" left out)
proc ipq {args} {
    lassign [tree_ipq {} {*}$args] rc out
    set l [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    return [list $rc $l]
}

# bad input: {rc lines-count untouched line}
proc bad {args} {
    set before [snap]
    lassign [ipq {*}$args] rc l
    return [list $rc [llength $l] [expr {[snap] eq $before}] [lindex $l 0]]
}

# ---- bad input: one line, exit 1, nothing written under run/mosc_osc/ ---------------------

test smoke-1.1 {no stored results (no run folder, or one without results.tsv): one line "no schematic calibration at tt", exit 1, nothing written} -body {
    file delete -force $rdir
    set a [bad smoke $cell]
    file mkdir $rdir
    ::ipqosc::util::atomic_write [file join $rdir keep.txt] "kept\n"
    set b [bad smoke $cell sch]
    planted smoke-1.1 [lindex $a 3]
    set out {}
    foreach r [list $a $b] {
        lassign $r rc n un line
        lappend out $rc $n $un [string match "ipqosc: error: smoke: no schematic calibration at tt for mosc_osc (osc.vov_code is '' in run/mosc_osc/results.tsv): run the schematic stage first (ipqosc sim mosc_osc sch)" $line]
    }
    lappend out [file exists [file join $rdir sch]] [file exists [file join $rdir smoke-sch.tsv]]
} -cleanup { file delete -force $rdir } -result {1 1 1 1 1 1 1 1 0 0}

test smoke-1.2 {stored schematic results without osc.vov_code, or with a failed one (FAIL: ...), or without osc.f0: one line naming the row, exit 1, nothing written} -constraints kit -body {
    set out {}
    foreach {drop set id} {osc.vov_code {} osc.vov_code {} {osc.vov_code {FAIL: cannot reach 3.18 MHz}} osc.vov_code osc.f0 {} osc.f0} {
        store_fixture $drop $set
        lassign [bad smoke $cell sch] rc n un line
        if {$id eq "osc.vov_code" && $set ne ""} { planted smoke-1.2 $line }
        lappend out $rc $n $un [string match "ipqosc: error: smoke: no schematic calibration at tt for mosc_osc ($id is '*' in run/mosc_osc/results.tsv): run the schematic stage first*" $line]
    }
    set out
} -cleanup { file delete -force $rdir } -result {1 1 1 1 1 1 1 1 1 1 1 1}

test smoke-1.3 {stale stored schematic results (their record of the params differs from the tree's): one line naming the input, exit 1, nothing written} -constraints kit -body {
    store_fixture
    set f [file join $rdir results.tsv]
    set t [regsub -line {^(#on\tsch\tcells/mosc_osc/mosc_osc\.params\t)[0-9a-f]+$} [::ipqosc::util::slurp $f] "\\1[string repeat 0 64]"]
    ::ipqosc::util::atomic_write $f $t
    lassign [bad smoke $cell sch] rc n un line
    planted smoke-1.3 $line
    list $rc $n $un [string match "ipqosc: error: smoke: results of stage sch were measured on other inputs: cells/mosc_osc/mosc_osc.params changed since (rerun: ipqosc sim mosc_osc sch)" $line]
} -cleanup { file delete -force $rdir } -result {1 1 1 1}

test smoke-1.4 {stage pex (the default) without an extracted netlist: one line naming it and how to make it, exit 1, nothing written} -constraints kit -body {
    store_fixture
    set out {}
    foreach a {{} pex} {
        lassign [bad smoke $cell {*}$a] rc n un line
        lappend out $rc $n $un [string match "ipqosc: error: smoke: no extracted netlist run/mosc_osc/layout/mosc_osc.pex.spice (run: ipqosc pex mosc_osc)" $line]
    }
    planted smoke-1.4 $line
    set out
} -cleanup { file delete -force $rdir } -result {1 1 1 1 1 1 1 1}

test smoke-1.6 {stage pex refuses an extracted netlist older than the layout, and layout results measured on other inputs (here one without its record): one line each, exit 1, nothing written} -constraints kit -body {
    store_fixture
    set ld [file join $rdir layout]
    file mkdir $ld
    ::ipqosc::util::atomic_write [file join $ld $cell.pex.spice] "* placeholder\n"
    ::ipqosc::util::atomic_write [file join $ld $cell.gds] "x"
    file mtime [file join $ld $cell.pex.spice] [expr {[clock seconds] - 100}]
    lassign [bad smoke $cell pex] rc1 n1 un1 l1
    file mtime [file join $ld $cell.gds] [expr {[clock seconds] - 200}]
    set f [file join $rdir results.tsv]
    ::ipqosc::util::atomic_write $f "[::ipqosc::util::slurp $f]sign.lvs\tlay\ttt\t0\n"
    lassign [bad smoke $cell pex] rc2 n2 un2 l2
    planted smoke-1.6 $l1
    planted smoke-1.6 $l2
    list $rc1 $n1 $un1 [string match "ipqosc: error: smoke: the extracted netlist run/mosc_osc/layout/mosc_osc.pex.spice is older than the layout (run: ipqosc pex mosc_osc)" $l1] \
        $rc2 $n2 $un2 [string match "ipqosc: error: smoke: results of stage lay carry no record*(rerun: ipqosc signoff mosc_osc)" $l2]
} -cleanup { file delete -force $rdir } -result {1 1 1 1 1 1 1 1}

test smoke-1.5 {a cell without a smoke bench, a stage that is not sch or pex, no cell or too many arguments: one line, exit 1; ipqosc help names the command} -body {
    set out {}
    foreach {a pat} {{mosc_pole sch} "*cell mosc_pole has no smoke bench (proc smoke_deck of cells/mosc_pole/mosc_pole_bench.tcl)"
                     {mosc_osc lay} "*smoke: the stage is sch or pex, not 'lay'"
                     {} "*smoke needs a cell and at most a stage*"
                     {mosc_osc sch x} "*smoke needs a cell and at most a stage*"} {
        lassign [bad smoke {*}$a] rc n un line
        lappend out [list $rc $n $un [string match $pat $line]]
    }
    lassign [ipq help] rc h
    lappend out [expr {[lsearch -regexp $h {^  smoke +CELL \?sch\|pex\? +the smoke run}] >= 0}]
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1} 1}

# ---- the figure code, without ngspice ------------------------------------------------------

# a raw set of a run that started (the smoke bench's names, values near the fixture's)
proc started_raw {} {
    return [dict create _ran smoke smoke_vov 0.715355 smoke_fe 3.14638e6 amp_end 0.0396 amp_prev 0.0396 t_end 2.76e-5 started 1 \
        f0_zc 3.1464e6 idd 7.013e-4 amp1 0.03965 amp2 0.01126 x1_y1 0.9866 t90 1.8433e-6 t90n 1.953e-6 lag_zc 90.68 \
        thd_four 0.449 thd_v1 0.4497 h1_v1 0.03965 thd_v2 0.7947 h1_v2 0.01126 lag_dft 90.67 f0_dft 3.14646e6 \
        settle 6.97e-6 overshoot 260 ripple 0.0106 vagc 1.1626 vagc_pp 18.3]
}
# the values of a smoke_figures result: a number (to 4 digits) or F (a FAIL: value)
proc vals {res} {
    lmap {id v} [dict get $res figures] {expr {[string match "FAIL: *" $v] ? "F" : [format %.4g $v]}}
}

test smoke-2.1 {a started raw set: every compared row a number by the cell's own formulas (f0 in MHz, amplitude in mV, t90 in us, idd in mA), verdict 0} -body {
    set res [::ipqosc::flow::smoke_figures $cell [started_raw]]
    list [dict keys [dict get $res figures]] [vals $res] [dict get $res started] [dict get $res why] [::ipqosc::flow::smoke_verdict $cell $res 3.14638]
} -result {{osc.f0 osc.amp_vo1 osc.thd_vo1 osc.startup osc.quad_err osc.idd} {3.146 39.65 0.4497 1.843 0.68 0.7013} 1 {} {0 {smoke: started at tt, f0 3.1464 MHz (schematic 3.14638 MHz)}}}

test smoke-2.2 {a run that did not start: every row FAIL with the "did not start" reason, never a number; verdict 1 and "smoke: FAIL: did not start: ..."} -body {
    set r [dict create _ran smoke smoke_vov 0.715355 smoke_fe 3.14638e6 amp_end 2e-5 amp_prev 3e-5 t_end 2.76e-5 started 0]
    set res [::ipqosc::flow::smoke_figures $cell $r]
    set v [::ipqosc::flow::smoke_verdict $cell $res 3.14638]
    set out [list [dict get $res started] [vals $res]]
    foreach {id x} [dict get $res figures] { lappend out [string match "FAIL: *did not start: vo1 amplitude 0.02 mV at 27.6 us*from a 1 mV kick" $x] }
    planted smoke-2.2 [lindex $v 1]
    lappend out [lindex $v 0] [string match "smoke: FAIL: did not start: vo1 amplitude 0.02 mV at 27.6 us (and 0.03 mV one window before) from a 1 mV kick" [lindex $v 1]]
} -result {0 {F F F F F F} 1 1 1 1 1 1 1 1}

test smoke-2.3 {NaN, Inf or a missing raw value is FAIL naming it, never a number (nor 0); a NaN or missing f0 makes the verdict 1; an Inf THD alone fails its row only} -body {
    set out {}
    # f0 NaN, THD Inf, idd missing
    set r [started_raw]; dict set r f0_zc NaN; dict set r thd_v1 Inf; dict unset r idd
    set res [::ipqosc::flow::smoke_figures $cell $r]
    set fs [dict get $res figures]
    lappend out [vals $res] \
        [string match "FAIL: no f0_zc from the tran bench at tt (smoke): not a finite number: f0_zc = NaN, thd_v1 = Inf" [dict get $fs osc.f0]] \
        [string match "FAIL: no thd_v1 *thd_v1 = Inf*" [dict get $fs osc.thd_vo1]] \
        [string match "FAIL: no idd from the tran bench at tt (smoke)*" [dict get $fs osc.idd]] \
        [lindex [::ipqosc::flow::smoke_verdict $cell $res 3.14638] 0]
    planted smoke-2.3 [lindex [::ipqosc::flow::smoke_verdict $cell $res 3.14638] 1]
    # f0 missing (and the raw set started)
    set r [started_raw]; dict unset r f0_zc
    set res [::ipqosc::flow::smoke_figures $cell $r]
    lappend out [lindex [vals $res] 0] [::ipqosc::flow::smoke_verdict $cell $res 3.14638]
    # Inf THD alone: its row fails, f0 stands
    set r [started_raw]; dict set r thd_v1 -Inf
    set res [::ipqosc::flow::smoke_figures $cell $r]
    lappend out [vals $res] [lindex [::ipqosc::flow::smoke_verdict $cell $res 3.14638] 0]
} -result {{F 39.65 F 1.843 0.68 F} 1 1 1 1 F {1 {smoke: FAIL: no osc.f0: no f0_zc from the tran bench at tt (smoke)}} {3.146 39.65 F 1.843 0.68 0.7013} 0}

test smoke-2.4 {a crash (ngspice stopped before the bench: no start flag, no values), a NaN start flag, or nothing at all: FAIL with the reason, verdict 1} -body {
    set out {}
    foreach r [list [dict create _ran smoke _err:smoke "ngspice stopped before the smoke bench: Error: no such vector (see x/run.log)"] \
                    [dict create _ran smoke amp_end 0.04 amp_prev 0.04 t_end 2.76e-5 started NaN] [dict create]] {
        set res [::ipqosc::flow::smoke_figures $cell $r]
        lassign [::ipqosc::flow::smoke_verdict $cell $res 3.14638] rc line
        lappend out [vals $res] $rc [string match "smoke: FAIL: the run yielded no start flag (started)*" $line]
        if {[llength $out] == 3} {
            planted smoke-2.4 $line
            lappend out [string match "FAIL: no f0_zc from the tran bench at tt (smoke): ngspice stopped before the smoke bench*" [dict get $res figures osc.f0]]
        }
    }
    set out
} -result {{F F F F F F} 1 1 1 {F F F F F F} 1 1 {F F F F F F} 1 1}

test smoke-2.5 {the smoke deck is the tran bench's full run and nothing else: its .param lines carry the given vov and fest, its control block after the operating point is the tran bench's step 3 (the vector's name aside), no tuning or calibration; no positive number is one line} -body {
    set d [::ipqosc::cells::mosc_osc::smoke_deck $P 0.715355 3.14638e6]
    set tr [dict get [::ipqosc::bench::texts $P] tran]
    set a [string range $tr [string first "* 3. the full run" $tr] end]
    set a [string map {vcode vsm} [string range $a [string first \n $a]+1 end]]
    set b [string range $d [string first "* the full run from rest at vov" $d] end]
    set b [string range $b [string first \n $b]+1 end]
    set out [list [expr {$a eq $b}] [regexp -line {^\.param vov=0\.715355$} $d] [regexp -line {^\.param fest=3\.14638e\+06$} $d] \
        [llength [regexp -all -line -inline {^\.param } $d]] [regexp {tune_|cal_|fz} $d] [regexp -all -line {^tran } $d] \
        [regexp -line {^XOSC vo1 vo2 io2 vc vcb agnd ib1 ib2 ib3 ib4 avdd avss mosc_osc$} $d]]
    foreach {v f} {NaN 3e6 0 3e6 0.7 abc 0.7 -1} {
        lappend out [catch {::ipqosc::cells::mosc_osc::smoke_deck $P $v $f} m] [string match "smoke deck: * is no positive number" $m]
    }
    set out
} -result {1 1 1 2 0 1 1 1 1 1 1 1 1 1 1}

# the whole proc without ngspice: the run replaced by a raw set of a run that did not start
test smoke-2.6 {ipqosc's smoke proc on a run that did not start (ngspice replaced by its raw set): returns 1, prints the table and "smoke: FAIL: did not start", writes run/mosc_osc/smoke-sch.tsv with FAIL values and started 0} -constraints kit -setup {
    store_fixture
    rename ::ipqosc::bench::run_groups ::ipqosc::bench::run_groups_real
    proc ::ipqosc::bench::run_groups {cell groups texts duttext rundir jobs outVar {after 0}} {
        upvar 1 $outVar out
        dict set out tt-smoke [dict create _ran smoke amp_end 2e-5 amp_prev 3e-5 t_end 2.76e-5 started 0]
    }
    set ::ipqosc::root $tree
} -body {
    set rc [::ipqosc::flow::smoke $cell sch]
    set t [::ipqosc::util::slurp [file join $rdir smoke-sch.tsv]]
    set l [split [string trim $t] \n]
    list $rc [string match "# mosc_osc smoke run at tt (stage sch, vov 0.715355 V, fest 3.14638e+06 Hz): DUT cells/mosc_osc/mosc_osc.spice, run folder run/mosc_osc/sch/tt-smoke *" [lindex $l 0]] \
        [lindex $l 1] [llength $l] [lmap x [lrange $l 2 end-1] {string match "osc.*\t*\tFAIL: *did not start*\t*" $x}] [lindex $l end]
} -cleanup {
    set ::ipqosc::root $::ipqosc_root
    rename ::ipqosc::bench::run_groups {}
    rename ::ipqosc::bench::run_groups_real ::ipqosc::bench::run_groups
    file delete -force $rdir
} -match glob -output {*smoke: FAIL: did not start: vo1 amplitude 0.02 mV*} -result [list 1 1 "# id\tschematic\tsmoke\tunit" 9 {1 1 1 1 1 1} "started\t-\t0"]

# ---- one real run: the schematic at the fixture's calibration -------------------------------
# The same netlist at the same vov as the stored tran bench's full run; only the run's expected
# f0 differs (the tran bench's is f_code, interpolated between tune points; the smoke's is the
# stored f0), which moves its window and end by a fraction of a period. Tolerances: f0 0.5 %
# (one DAC code is (0.81 - 0.6144)/31 = 6.3 mV, 78 kHz = 2.5 % at the fixture's tuning slope
# (3.107 - 2.500) MHz / 48.9 mV: a code off by one, a wrong vov or a factor of 2 fails);
# amplitude 3 % (the AGC holds it: a factor of 2 or rms for peak fails); THD 0.3 points (at
# 0.45 %: twice or half of it fails).
test smoke-3.1 {ipqosc smoke mosc_osc sch from the fixture's schematic tt results: one ngspice process, started, f0 within 0.5 %, amplitude within 3 %, THD within 0.3 points of the fixture, exit 0} -constraints kit -setup {
    store_fixture
} -body {
    set fx [fixture_values]
    set t0 [clock milliseconds]
    lassign [ipq smoke $cell sch] rc l
    puts "ipqosc smoke mosc_osc sch ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s):"
    puts [join $l \n]
    set s [dict create]
    foreach line [split [::ipqosc::util::slurp [file join $rdir smoke-sch.tsv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id sv v u
        dict set s $id $v
    }
    set log [::ipqosc::util::slurp [file join $rdir sch tt-smoke run.log]]
    set deck [::ipqosc::util::slurp [file join $rdir sch tt-smoke mosc_osc_tb-smoke.spice]]
    set df [expr {abs([dict get $s osc.f0] / [dict get $fx osc.f0] - 1) * 100}]
    set da [expr {abs([dict get $s osc.amp_vo1] / [dict get $fx osc.amp_vo1] - 1) * 100}]
    set dt [expr {abs([dict get $s osc.thd_vo1] - [dict get $fx osc.thd_vo1])}]
    puts [format "against the fixture: f0 %.3g %% (tolerance 0.5 %%), amplitude %.3g %% (3 %%), THD %.3g points (0.3)" $df $da $dt]
    list $rc [dict get $s started] [expr {$df <= 0.5}] [expr {$da <= 3}] [expr {$dt <= 0.3}] \
        [lsort [lmap d [glob -type d [file join $rdir sch *]] {file tail $d}]] \
        [regexp -line "^\\.param vov=[dict get $fx osc.vov_code]\$" $deck] [regexp -line {^RESULT smoke_vov 0\.715355\s*$} $log] \
        [regexp -line {^RESULT smoke_fe 3\.1463\d*[eE]\+06\s*$} $log] [lindex $l end]
} -cleanup { file delete -force $rdir } -match glob -result {0 1 1 1 1 tt-smoke 1 1 1 {smoke: started at tt, f0 3.14* MHz (schematic 3.14638 MHz)}}

file delete -force [file join $::ipqosc_root run test-smoke]
cleanupTests
