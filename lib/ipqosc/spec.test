# spec.test -- the spec table and the checker: every gated row has a case
# just past each of its limits that must fail; malformed specs fail loudly.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::spec

# results for one row at every stage and corner it names, all at value v
proc fill {row v} {
    set r [dict create]
    set cs [expr {[dict get $row corners] eq "all" ? [::ipqosc::spec::corners] : {tt}}]
    foreach st [split [dict get $row stages] ,] {
        foreach c $cs { dict set r [list [dict get $row id] $st $c] $v }
    }
    return $r
}

# misses of one row only
proc row_misses {row v} {
    set c [::ipqosc::spec::check [fill $row $v]]
    return [llength [lsearch -all -index 0 [dict get $c misses] [dict get $row id]]]
}

test spec-1.1 {the spec holds every row of the brief's oscillator table} -body {
    lmap id {osc.f0 osc.tuning osc.quad_err osc.thd_vo1 osc.idd osc.startup osc.area osc.amp_ratio osc.jitter} {
        dict get [::ipqosc::spec::row $id] kind
    }
} -result {binding binding binding binding binding binding stretch stretch stretch}

test spec-1.2 {the brief's figures stand as limits} -body {
    list [::ipqosc::spec::limit osc.f0 min] [::ipqosc::spec::limit osc.f0 max] \
        [::ipqosc::spec::limit osc.tuning min] [::ipqosc::spec::limit osc.quad_err max] \
        [::ipqosc::spec::limit osc.thd_vo1 max] [::ipqosc::spec::limit osc.idd max] \
        [::ipqosc::spec::limit osc.startup max]
} -result {3.0846 3.2754 1.4 3 5 1.5 20}

test spec-1.3 {issue 2 cell rows as written} -body {
    list [::ipqosc::spec::limit pole.r_nom min] [::ipqosc::spec::limit pole.r_nom max] \
        [::ipqosc::spec::limit pole.fc min] [::ipqosc::spec::limit pole.fc max] \
        [::ipqosc::spec::limit pole.r_ratio min] [::ipqosc::spec::limit pole.thd_tt max] \
        [::ipqosc::spec::limit pole.thd max] [::ipqosc::spec::limit pole.r_mismatch max] \
        [::ipqosc::spec::limit pole.pex_fc_dev max]
} -result {4.5 5.5 2.862 3.498 1.4 1 3 1 3}

test spec-1.4 {corners, temperatures and MiM corners of issue 2, rails of issue 5 (1.8 V +-10 % at the extremes, agnd mid-rail)} -body {
    lmap c [::ipqosc::spec::corners] {
        set d [::ipqosc::spec::corner $c]
        list $c [dict get $d mos] [dict get $d temp] [dict get $d cap] [dict get $d vdd] [format %.3f [dict get $d agnd]]
    }
} -result {{tt tt 27 nom 1.8 0.900} {ss ss 125 high 1.62 0.810} {ff ff -40 low 1.98 0.990} {sf sf -40 high 1.62 0.810} {fs fs 125 low 1.98 0.990}}

test spec-1.5 {supply, agnd and Monte Carlo settings} -body {
    list [::ipqosc::spec::cond vdd] [::ipqosc::spec::cond agnd] [::ipqosc::spec::cond mc_lib] \
        [expr {[::ipqosc::spec::cond mc_runs] >= 20}] [::ipqosc::spec::cond pex_mode] [::ipqosc::spec::cond pex_corners]
} -result {1.8 0.9 tt_mm 1 c {tt ss ff sf fs}}

# For each binding row with a limit: at the limit passes; just past it
# (0.1 % of the limit's scale, at least 1e-6) fails, on each side it has.
set k 0
foreach row [::ipqosc::spec::rows] {
    if {[dict get $row kind] ne "binding"} continue
    set id [dict get $row id]
    foreach side {min max} dir {-1 1} {
        set lim [dict get $row $side]
        if {$lim eq "-"} continue
        # counts (sign-off rows) step by one error; figures by 0.1 % of the limit
        set eps [expr {[string match sign.* $id] ? 1 : max(abs($lim) * 1e-3, 1e-6)}]
        set past [expr {$lim + $dir * $eps}]
        incr k
        test spec-2.$k "$id: just past its $side ($past vs $lim) fails" -setup {
            set ::env(IPQOSC_RELEASED) 1
        } -body {
            row_misses $row $past
        } -cleanup {
            unset ::env(IPQOSC_RELEASED)
        } -match glob -result {[1-9]*}
        incr k
        test spec-2.$k "$id: at its $side ($lim) passes" -setup {
            set ::env(IPQOSC_RELEASED) 1
        } -body {
            row_misses $row $lim
        } -cleanup {
            unset ::env(IPQOSC_RELEASED)
        } -result 0
    }
}

test spec-3.1 {before a release an unmet row is UNMET, not a miss} -setup {
    set ::env(IPQOSC_RELEASED) 0
} -body {
    set c [::ipqosc::spec::check [dict create]]
    list [expr {"osc.f0" in [dict get $c unmet]}] [lsearch -index 0 [dict get $c misses] osc.f0]
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result {1 -1}

test spec-3.2 {from the first release on an unmet row is a miss} -setup {
    set ::env(IPQOSC_RELEASED) 1
} -body {
    set c [::ipqosc::spec::check [dict create]]
    expr {[lsearch -index 0 [dict get $c misses] osc.f0] >= 0}
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result 1

test spec-3.3 {a row listed unmet that is met is reported stale} -setup {
    set ::env(IPQOSC_RELEASED) 0
} -body {
    set c [::ipqosc::spec::check [fill [::ipqosc::spec::row osc.idd] 1.0]]
    dict get $c stale
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result osc.idd

test spec-3.4 {a binding row not measured is a miss (not silently passed)} -body {
    set c [::ipqosc::spec::check [dict create]]
    expr {[lsearch -index 0 [dict get $c misses] pole.r_nom] >= 0}
} -result 1

test spec-3.5 {stretch and info rows gate nothing} -body {
    set c [::ipqosc::spec::check [dict create {pole.area lay tt} 1e9]]
    lsearch -index 0 [dict get $c misses] pole.area
} -result -1

test spec-3.6 {the unmet list is printed with limit and brief figure} -body {
    string match "*osc.f0*3.0846..3.2754 MHz*3.18 MHz +-3 %*" [join [::ipqosc::spec::unmet_report] \n]
} -result 1

# A measurement that yields nothing, NaN or Inf is a FAIL with its reason,
# never a number, on every kind of row and each side of a limit.
proc verdict {id v} {
    set c [::ipqosc::spec::check [dict create [list $id sch tt] $v] sch]
    lassign [dict get $c verdicts [list $id sch tt]] res why
    list [expr {[list $id sch tt] in [dict get $c misses]}] $res $why
}
foreach {k id v want} {
    1 pole.r_ratio NaN  {the measurement yielded NaN}
    2 pole.r_ratio Inf  {the measurement yielded Inf}
    3 pole.thd    -Inf  {the measurement yielded -Inf}
    4 pole.thd    {}    {the measurement yielded nothing}
    5 pole.r_nom  {FAIL: no r_nom from the dc bench at tt (Error: no such vector)} {no r_nom from the dc bench at tt (Error: no such vector)}
    6 pole.fc_corner NaN {the measurement yielded NaN}
    7 pole.r_nom  1e400 {the measurement yielded Inf}
} {
    set row [::ipqosc::spec::row $id]
    test spec-5.$k "$id ([dict get $row kind], [dict get $row min]..[dict get $row max]) measured '$v': FAIL with its reason, never a pass" -setup {
        set ::env(IPQOSC_RELEASED) 1
    } -body {
        lassign [verdict $id $v] missed res why
        if {$missed && $res eq "FAIL" && $why eq $want} { planted "checker: $id = '$v'" $why }
        list $missed $res $why
    } -cleanup {
        unset ::env(IPQOSC_RELEASED)
    } -result [list 1 FAIL $want]
}

test spec-5.8 {judge: finite values keep their margin; Inf on a min-only row is no pass} -body {
    set r [::ipqosc::spec::row pole.r_ratio]
    list [::ipqosc::spec::judge $r 1.5] [lindex [::ipqosc::spec::judge $r Inf] 0] [lindex [::ipqosc::spec::judge $r NaN] 0]
} -result {{1 0.10000000000000009 {}} 0 0}

test spec-5.9 {rows of stages not run are "not run", never a miss; a run stage's missing binding row is one} -body {
    set c [::ipqosc::spec::check [dict create {sign.lvs lay tt} 0 {sign.magic_drc lay tt} 0 {sign.klayout_drc lay tt} 0 {sign.guard lay tt} 0 {pole.area lay tt} 1] lay]
    set m [lmap x [dict get $c misses] {lindex $x 0}]
    list [expr {"pole.r_nom" in $m}] [expr {"osc.f0" in $m}] [regexp {not run .* -  - } [lsearch -inline -regexp [dict get $c lines] {^pole.r_nom }]]
} -result {0 0 1}

test spec-5.10 {a stale stage's results are refused with the reason} -setup {
    set ::env(IPQOSC_RELEASED) 1
} -body {
    set c [::ipqosc::spec::check [dict create {pole.r_nom sch tt} 5.0] sch [dict create sch "params changed"]]
    lassign [dict get $c verdicts {pole.r_nom sch tt}] res why
    list [expr {{pole.r_nom sch tt} in [dict get $c misses]}] $res $why
} -cleanup {
    unset ::env(IPQOSC_RELEASED)
} -result {1 FAIL {stale: params changed}}

# malformed specs: copy the spec folder, break one thing, expect one line
proc broken {file from to} {
    set d [file join $::ipqosc_root run test-spec broken]
    file delete -force $d
    file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    set t [::ipqosc::util::slurp [file join $d $file]]
    ::ipqosc::util::atomic_write [file join $d $file] [string map [list $from $to] $t]
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
}
proc unbreak {} {
    unset -nocomplain ::env(IPQOSC_SPEC)
    ::ipqosc::spec::reset
}

test spec-4.1 {non-numeric limit: one-line error} -setup {
    broken spec.tsv "\t4.5\t5.5\tkohm" "\t4.5\tfive\tkohm"
} -body {
    ::ipqosc::spec::rows
} -cleanup unbreak -returnCodes error -result {malformed spec: row pole.r_nom has non-numeric max 'five'}

test spec-4.2 {missing column: one-line error} -setup {
    broken corners.tsv "ss\tss\t125\thigh\t1.62\textreme" "ss\tss\t125\t1.62\textreme"
} -body {
    ::ipqosc::spec::corner ss
} -cleanup unbreak -returnCodes error -match glob -result {malformed spec: *corners.tsv line * has 5 fields, expected 6*}

test spec-4.2b {a corner's rail that is not a positive number: one-line error} -setup {
    broken corners.tsv "ss\tss\t125\thigh\t1.62\textreme" "ss\tss\t125\thigh\t-1.62\textreme"
} -body {
    ::ipqosc::spec::corner ss
} -cleanup unbreak -returnCodes error -result {malformed spec: corner ss has non-numeric or non-positive vdd '-1.62'}

test spec-4.3 {unknown corner: one-line error} -body {
    ::ipqosc::spec::corner xx
} -returnCodes error -result {unknown corner: xx (known: tt, ss, ff, sf, fs)}

test spec-4.4 {min above max is malformed} -setup {
    broken spec.tsv "\t4.5\t5.5\tkohm" "\t5.6\t5.5\tkohm"
} -body {
    ::ipqosc::spec::rows
} -cleanup unbreak -returnCodes error -result {malformed spec: row pole.r_nom has min > max}

cleanupTests
