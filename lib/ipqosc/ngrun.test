# ngrun.test -- an ngspice run that cannot be used FAILs with its reason,
# never passes, stores a number or is skipped (issue 22): a non-zero exit, a
# kill (signal or the wall-clock guard: a hang), an error line inside an
# analysis's segment (Error/ERROR, no such vector, a failed meas, failed to
# load, timestep too small), a RESULT that is no finite number (NaN, Inf,
# text, empty) and a promised RESULT that was not printed. The failure stays
# with its analysis: a healthy neighbour in the same process still passes,
# except on a bad exit or a kill, which fails every analysis that did not
# finish cleanly. Most cases use a stand-in for ngspice on PATH (a shell
# script, written here, that prints a prepared log, sleeps and exits with a
# prepared status); the ngrun-3.* cases run the real ngspice on small decks.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::bench
kit_constraint ngspice

set top [file join $::ipqosc_root run test-ngrun]
file delete -force $top
set fake [file join $top fake]
file mkdir [file join $fake bin]
# the stand-in: a deliberate test program in place of ngspice (this suite
# only); its log, sleep and exit status are read from $IPQOSC_FAKE_NG/<case>.*,
# <case> being the parent of the run folder (run/test-ngrun/<case>/<group>)
::ipqosc::util::atomic_write [file join $fake bin ngspice] [join {
    {#!/bin/sh}
    {# deliberate test stand-in for ngspice (lib/ipqosc/ngrun.test): prints a prepared log,}
    {# sleeps and exits with a prepared status; it simulates nothing}
    {f="$IPQOSC_FAKE_NG/$(basename "$(dirname "$PWD")")"}
    {[ -f "$f.out" ] && cat "$f.out"}
    {[ -f "$f.sleep" ] && sleep "$(cat "$f.sleep")"}
    {[ -f "$f.rc" ] && exit "$(cat "$f.rc")"}
    {exit 0}
} \n]\n
file attributes [file join $fake bin ngspice] -permissions 0755

# decks run in one process: a (promises xa), b (promises xb, xb2; also
# prints loop-built names, which promise nothing), c (promises xc)
set decks [dict create \
    a "* a\n.control\nop\necho RESULT xa \$&xa\n.endc\n.end\n" \
    b "* b\n.control\nop\necho RESULT xb \$&xb\necho RESULT xb2 \$&xb2\nforeach k 1 2\n  echo RESULT xl_\$k 1\nend\n.endc\n.end\n" \
    c "* c\n.control\nop\necho RESULT xc \$&xc\n.endc\n.end\n"]

# fake_run --  run_groups of a and b in one process of the stand-in, whose
#   log is out, sleep s seconds and exit status rc; the raw dict of tt.
proc fake_run {case out {rc 0} {sleep 0} {ans {a b}}} {
    global top fake decks
    file delete -force [file join $top $case]
    ::ipqosc::util::atomic_write [file join $fake $case.out] $out
    ::ipqosc::util::atomic_write [file join $fake $case.rc] $rc\n
    ::ipqosc::util::atomic_write [file join $fake $case.sleep] $sleep\n
    set path $::env(PATH)
    set ::env(PATH) [file join $fake bin]:$path
    set ::env(IPQOSC_FAKE_NG) $fake
    try {
        ::ipqosc::bench::run_groups test [dict create tt $ans] $decks "* no dut\n" [file join $top $case] 2 raw
    } finally {
        set ::env(PATH) $path
        unset ::env(IPQOSC_FAKE_NG)
    }
    return [dict get $raw tt]
}
# the log of a healthy a, then b's segment (its lines), then the END of b when end is 1
proc two {blines {end 1}} {
    set t "Circuit: * run\nIPQOSC-BEGIN a\nRESULT xa 1.5\nIPQOSC-END a\nIPQOSC-BEGIN b\n"
    append t [join $blines \n] \n
    if {$end} { append t "IPQOSC-END b\n" }
    return $t
}
set okb {{RESULT xb 2.5} {RESULT xb2 3.5} {RESULT xl_1 1} {RESULT xl_2 1}}
# fig --  the figure of a row reading name from analysis an
proc fig {m an name} { return [::ipqosc::bench::figure $m $an "\$$name" "tt (sch)"] }
# outcome --  {a's figure, b's figure}: a healthy a reads 1.5, b FAILs with its reason
proc outcome {m} { list [fig $m a xa] [fig $m b xb] }

test ngrun-1.1 {a healthy process: both analyses pass with their numbers, no reason stored} -constraints kit -body {
    set m [fake_run healthy [two $okb]]
    list [outcome $m] [llength [dict keys $m _err:*]] [dict get $m xl_2]
} -result {{1.5 2.5} 0 1}

test ngrun-1.2 {an Error: line in b's segment fails b with the line; a in the same process passes} -constraints kit -body {
    outcome [fake_run err [two [linsert $okb 1 {Error: argument out of range for divide}]]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: Error: argument out of range for divide (see */err/tt/run.log, b)}}

test ngrun-1.3 {an ERROR line fails its analysis} -constraints kit -body {
    outcome [fake_run error2 [two [linsert $okb 0 {ERROR: unexpected}]]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: ERROR: unexpected *}}

test ngrun-1.4 {no such vector fails its analysis} -constraints kit -body {
    outcome [fake_run novec [two [linsert $okb 0 {no such vector v(nonode)}]]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: no such vector v(nonode) *}}

test ngrun-1.5 {a failed meas fails its analysis (both of ngspice's forms)} -constraints kit -body {
    concat [outcome [fake_run meas1 [two [linsert $okb 0 { meas tran fx when v(x)=0 cross=2 failed!}]]]] \
        [outcome [fake_run meas2 [two [linsert $okb 0 {Error: measure  fx  when(WHEN) : out of interval}]]]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: meas tran fx when v(x)=0 cross=2 failed! *} 1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: Error: measure  fx  when(WHEN) : out of interval *}}

test ngrun-1.6 {failed to load fails its analysis} -constraints kit -body {
    outcome [fake_run load [two [linsert $okb 0 {d_cosim: failed to load m.so}]]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: d_cosim: failed to load m.so *}}

test ngrun-1.7 {timestep too small fails its analysis} -constraints kit -body {
    outcome [fake_run tstep [two [linsert $okb 0 {doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node "x"} {tran simulation(s) aborted}]]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice error: doAnalyses: TRAN:  Timestep too small; * | tran simulation(s) aborted *}}

test ngrun-1.8 {a RESULT that is NaN, nan, Inf, -inf, text or empty fails its analysis, and each is stored as a failure naming it, never a number} -constraints kit -body {
    set out {}
    foreach v {NaN nan Inf -inf abc {}} {
        set m [fake_run val [two [list "RESULT xb $v" {RESULT xb2 3.5}]]]
        lappend out [fig $m a xa] [dict get $m xb] [expr {[dict exists $m xb2]}] [string match "FAIL: the b bench at tt (sch) failed: RESULT xb *" [fig $m b xb2]]
    }
    set out
} -result {1.5 {FAIL: RESULT xb = NaN is no finite number} 0 1 1.5 {FAIL: RESULT xb = nan is no finite number} 0 1 1.5 {FAIL: RESULT xb = Inf is no finite number} 0 1 1.5 {FAIL: RESULT xb = -inf is no finite number} 0 1 1.5 {FAIL: RESULT xb = abc is no finite number} 0 1 1.5 {FAIL: RESULT xb printed no value} 0 1}

test ngrun-1.9 {a promised RESULT that was not printed fails its analysis; names built in a loop ($ in the name) promise nothing} -constraints kit -body {
    set m [fake_run promise [two {{RESULT xb 2.5}}]]
    list [fig $m a xa] [fig $m b xb] [::ipqosc::util::ng_promised [dict get $::decks b]]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: the bench promised RESULT xb2 and did not print it *} {xb xb2}}

test ngrun-1.10 {a non-zero exit fails the analysis it stopped in and the ones never started, naming them; the one that finished cleanly passes} -constraints kit -body {
    set m [fake_run exit1 [two {{RESULT xb 2.5}} 0] 1 0 {a b c}]
    list [fig $m a xa] [fig $m b xb] [dict get $m _err:c]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice exited with status 1 during the b bench (not finished cleanly: b, c); ngspice stopped inside the b bench; the bench promised RESULT xb2 and did not print it (see *)} {ngspice exited with status 1 during the b bench (not finished cleanly: b, c); ngspice stopped before the c bench (see *)}}

test ngrun-1.11 {a non-zero exit after every analysis ended cleanly fails them all (no segment says why)} -constraints kit -body {
    set m [fake_run exit2 [two $okb] 2]
    outcome $m
} -match glob -result {{FAIL: the a bench at tt (sch) failed: ngspice exited with status 2 (after every analysis had ended: a, b) *} {FAIL: the b bench at tt (sch) failed: ngspice exited with status 2 (after every analysis had ended: a, b) *}}

test ngrun-1.12 {a process killed by a signal fails what it did not finish} -constraints kit -body {
    outcome [fake_run kill9 [two {{RESULT xb 2.5}} 0] 137]
} -match glob -result {1.5 {FAIL: the b bench at tt (sch) failed: ngspice was killed by signal 9 (exit status 137) during the b bench (not finished cleanly: b)*}}

test ngrun-1.13 {a hang: a lowered guard kills the process and its children; the analysis it hung in FAILs with the guard, the one finished before passes} -constraints kit -body {
    set ::ipqosc::util::guard_test 2
    set t0 [clock milliseconds]
    try {
        set m [fake_run hang [two {{RESULT xb 2.5}} 0] 0 987]
    } finally {
        set ::ipqosc::util::guard_test ""
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    # the stand-in's sleep (its child) is gone too
    set left [expr {![catch {exec pgrep -f {sleep 987}}]}]
    list [outcome $m] [expr {$secs < 30}] $left
} -match glob -result {{1.5 {FAIL: the b bench at tt (sch) failed: ngspice ran past the guard of 2 s (hang) during the b bench (not finished cleanly: b)*}} 1 0}

test ngrun-1.14 {the guard is the spec's ngspice_guard; a test may lower it, never raise it} -body {
    set g [::ipqosc::spec::cond ngspice_guard]
    set out [list [expr {[::ipqosc::util::ng_guard] == $g}]]
    foreach v [list 5 [expr {$g * 10}]] {
        set ::ipqosc::util::guard_test $v
        lappend out [expr {[::ipqosc::util::ng_guard] == min($v, $g)}]
    }
    set ::ipqosc::util::guard_test ""
    set out
} -result {1 1 1}

test ngrun-1.15 {the analysis a failure stays with: an error in a fails a only; b passes} -constraints kit -body {
    set t "IPQOSC-BEGIN a\nError: no such vector v(q)\nRESULT xa 1.5\nIPQOSC-END a\nIPQOSC-BEGIN b\n[join $okb \n]\nIPQOSC-END b\n"
    set m [fake_run erra $t]
    list [string match "FAIL: the a bench at tt (sch) failed: ngspice error: Error: no such vector v(q) *" [fig $m a xa]] [fig $m b xb] [dict exists $m xa]
} -result {1 2.5 0}

test ngrun-1.16 {no ngspice outlives its caller: a TERM or an INT to the caller's process group (Ctrl-C) ends the process under the guard too} -constraints kit -body {
    global top fake
    set out {}
    foreach sig {TERM INT} {
        set case orphan$sig
        set d [file join $top $case tt]
        file delete -force [file join $top $case]
        file mkdir $d
        ::ipqosc::util::atomic_write [file join $d b.spice] "* b\n"
        foreach {k v} [list out "" rc 0\n sleep 961\n] { ::ipqosc::util::atomic_write [file join $fake $case.$k] $v }
        set script [file join $top $case caller.tcl]
        ::ipqosc::util::atomic_write $script [join [list \
            [list lappend auto_path [file join $::ipqosc_root lib]] {package require ipqosc::util} \
            [list set ::env(PATH) [file join $fake bin]:$::env(PATH)] [list set ::env(IPQOSC_FAKE_NG) $fake] \
            [list ::ipqosc::util::parallel [list [list $d b.spice]] 1]] \n]\n
        # the caller in a process group of its own (setsid), as a flow run from a terminal is
        set pid [exec setsid [info nameofexecutable] $script > [file join $top $case caller.out] 2>@1 &]
        set t0 [clock milliseconds]
        while {[catch {exec pgrep -f {sleep 961}}] && [clock milliseconds] - $t0 < 20000} { after 200 }
        set started [expr {![catch {exec pgrep -f {sleep 961}}]}]
        exec kill -$sig -- -$pid
        set t0 [clock milliseconds]
        while {![catch {exec pgrep -f {sleep 961}}] && [clock milliseconds] - $t0 < 20000} { after 200 }
        lappend out $sig $started [expr {[catch {exec pgrep -f {sleep 961}}] ? "gone" : "left"}]
    }
    set out
} -result {TERM 1 gone INT 1 gone}

# single decks (util::ngspice) and the converge path (bench::checked): the same judgement, a one-line error
proc fake_single {case out {rc 0} {sleep 0} {proc ngspice}} {
    global top fake decks
    set d [file join $top $case tt]
    file delete -force [file join $top $case]
    file mkdir $d
    ::ipqosc::util::atomic_write [file join $d b.spice] [dict get $decks b]
    foreach {k v} [list out $out rc $rc\n sleep $sleep\n] { ::ipqosc::util::atomic_write [file join $fake $case.$k] $v }
    set path $::env(PATH)
    set ::env(PATH) [file join $fake bin]:$path
    set ::env(IPQOSC_FAKE_NG) $fake
    try {
        if {$proc eq "ngspice"} {
            set rc [catch {::ipqosc::util::ngspice $d b.spice} r]
        } else {
            set rc 0
            set r [lindex [::ipqosc::bench::checked [list [list $d b.spice]] 1] 0 1]
        }
    } finally {
        set ::env(PATH) $path
        unset ::env(IPQOSC_FAKE_NG)
    }
    return [list $rc $r]
}

test ngrun-2.1 {util::ngspice on a single deck: healthy output is returned; each failure kind is a one-line error with its reason} -constraints kit -body {
    set out [list [lindex [fake_single s0 "[join $::okb \n]\n"] 0]]
    foreach {case lines rc sleep} {
        s1 {{Error: measure  fx  when(WHEN) : out of interval} {RESULT xb 2.5} {RESULT xb2 3.5}} 0 0
        s2 {{ meas ac fx2 when tim=0 cross=2 failed!} {RESULT xb 2.5} {RESULT xb2 3.5}} 0 0
        s3 {{no such vector v(x)} {RESULT xb 2.5} {RESULT xb2 3.5}} 0 0
        s4 {{RESULT xb nan} {RESULT xb2 3.5}} 0 0
        s5 {{RESULT xb 2.5}} 0 0
        s6 {{RESULT xb 2.5} {RESULT xb2 3.5}} 3 0
        s7 {{RESULT xb 2.5} {RESULT xb2 3.5}} 0 987
    } {
        set ::ipqosc::util::guard_test 2
        try { set r [fake_single $case "[join $lines \n]\n" $rc $sleep] } finally { set ::ipqosc::util::guard_test "" }
        lappend out [lindex $r 0] [regsub { \(see .*\)$} [lindex $r 1] ""]
    }
    set out
} -result {0 1 {ngspice failed on b.spice: ngspice error: Error: measure  fx  when(WHEN) : out of interval} 1 {ngspice failed on b.spice: ngspice error: meas ac fx2 when tim=0 cross=2 failed!} 1 {ngspice failed on b.spice: ngspice error: no such vector v(x)} 1 {ngspice failed on b.spice: RESULT xb = nan is no finite number} 1 {ngspice failed on b.spice: the bench promised RESULT xb2 and did not print it} 1 {ngspice failed on b.spice: ngspice exited with status 3} 1 {ngspice failed on b.spice: ngspice ran past the guard of 2 s (hang)}}

test ngrun-2.2 {bench::checked (the convergence test's runs): a failed run carries its reason, a healthy one none} -constraints kit -body {
    list [lindex [fake_single c0 "[join $::okb \n]\n" 0 0 checked] 1] \
        [regsub { \(see .*\)$} [lindex [fake_single c1 "RESULT xb inf\nRESULT xb2 1\n" 0 0 checked] 1] ""]
} -result {{} {RESULT xb = inf is no finite number}}

# the real ngspice on small decks in one driver process: healthy a and f
# around decks whose meas fails, whose vector is missing (ngspice: RHS
# invalid), whose value is -INF and whose RESULT prints nothing
test ngrun-3.1 {real ngspice: a failed meas, a missing vector, -INF and an empty RESULT each fail their own analysis; the healthy ones in the same process pass} -constraints kit -body {
    set rc "V1 n 0 1\nR1 n 0 1k\nC1 n 0 1n\n"
    set dk [dict create \
        a "* a\n$rc.control\nop\nlet xa = -i(v1)\necho RESULT xa \$&xa\n.endc\n.end\n" \
        b "* b\n$rc.control\ntran 1n 10n\nmeas tran xb when v(n)=5 cross=2\necho RESULT xb \$&xb\n.endc\n.end\n" \
        c "* c\n$rc.control\nop\nlet xc = v(nonode)\necho RESULT xc \$&xc\n.endc\n.end\n" \
        d "* d\n$rc.control\nop\nlet xd = ln(0)\necho RESULT xd \$&xd\n.endc\n.end\n" \
        e "* e\n$rc.control\nop\necho RESULT xe \$&nosuch\n.endc\n.end\n" \
        f "* f\n$rc.control\nop\nlet xf = v(n)\necho RESULT xf \$&xf\n.endc\n.end\n"]
    set d [file join $::top real]
    file delete -force $d
    ::ipqosc::bench::run_groups test [dict create tt {a b c d e f}] $dk "* no dut\n" $d 1 raw
    set m [dict get $raw tt]
    set out {}
    foreach {an n} {a xa b xb c xc d xd e xe f xf} { lappend out $an [regsub { \(see .*\)$} [fig $m $an $n] ""] }
    set out
} -match glob -result {a 0.001 b {FAIL: the b bench at tt (sch) failed: ngspice error: * meas tran xb when v(n)=5 cross=2 failed!*} c {FAIL: the c bench at tt (sch) failed: ngspice error: Error: RHS "v(nonode)" invalid | Error: &xc: no such variable.; RESULT xc printed no value} d {FAIL: the d bench at tt (sch) failed: RESULT xd = -INF is no finite number} e {FAIL: the e bench at tt (sch) failed: ngspice error: Error: &nosuch: no such variable.; RESULT xe printed no value} f 1.0}

test ngrun-3.2 {real ngspice: a healthy single deck passes util::ngspice with its exit status 0} -constraints kit -body {
    set d [::ipqosc::util::rundir [file join $::top single]]
    ::ipqosc::util::atomic_write [file join $d ok.spice] "* ok\nV1 n 0 1\nR1 n 0 1k\n.control\nop\nlet x = v(n)\necho RESULT x \$&x\n.endc\n.end\n"
    ::ipqosc::bench::parse [::ipqosc::util::ngspice $d ok.spice]
} -result {x 1}

test ngrun-1.17 {promises: an echo RESULT outside every block is promised; one inside if/while/repeat (printed only when measured) is not, nor a name built in a loop} -body {
    ::ipqosc::util::ng_promised ".control\nlet a = 1\necho RESULT a \$&a\nif a > 0\n  echo RESULT b \$&a\n  if a > 2\n    echo RESULT c 1\n  end\nend\necho RESULT d 2\nwhile n < 3\n  echo RESULT e_\$nv 1\n  echo RESULT f 1\nend\necho RESULT g_\$x 3\n.endc\n"
} -result {a d}

cleanupTests
