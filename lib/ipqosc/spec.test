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

test spec-1.1 {the spec holds every row of the specification's oscillator table} -body {
    lmap id {osc.f0 osc.tuning osc.quad_err osc.thd_vo1 osc.idd osc.startup osc.area osc.amp_ratio osc.jitter} {
        dict get [::ipqosc::spec::row $id] kind
    }
} -result {binding binding binding binding binding binding stretch stretch stretch}

test spec-1.2 {the specification's figures stand as limits} -body {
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

test spec-1.4 {corners, temperatures and MiM corners of issue 2, rails of issue 5 (1.8 V +-10 % at the extremes, agnd mid-rail), resistor corners of issue 20 (hot with low, cold with high)} -body {
    lmap c [::ipqosc::spec::corners] {
        set d [::ipqosc::spec::corner $c]
        list $c [dict get $d mos] [dict get $d temp] [dict get $d cap] [dict get $d res] [dict get $d vdd] [format %.3f [dict get $d agnd]]
    }
} -result {{tt tt 27 nom nom 1.8 0.900} {ss ss 125 high low 1.62 0.810} {ff ff -40 low high 1.98 0.990} {sf sf -40 high high 1.62 0.810} {fs fs 125 low low 1.98 0.990}}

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

test spec-3.1 {before a release a listed row (not built) without results is UNMET at each of its keys, not a miss} -setup {
    set ::env(IPQOSC_RELEASED) 0
} -body {
    # the oscillator's extracted stage: not built (no layout yet)
    set c [::ipqosc::spec::check [dict create] {pex}]
    list [llength [lsearch -all -index 0 [dict get $c unmet] osc.f0]] [lsearch -index 0 [dict get $c misses] osc.f0]
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result [list [llength [::ipqosc::spec::corners]] -1]

test spec-3.2 {from the first release on an unmet row is a miss} -setup {
    set ::env(IPQOSC_RELEASED) 1
} -body {
    set c [::ipqosc::spec::check [dict create]]
    expr {[lsearch -index 0 [dict get $c misses] osc.f0] >= 0}
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result 1

test spec-3.3 {a row listed unmet that is met is reported stale, at each listed key} -setup {
    set ::env(IPQOSC_RELEASED) 0
} -body {
    set c [::ipqosc::spec::check [fill [::ipqosc::spec::row osc.idd] 1.0]]
    dict get $c stale
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result [lmap c [::ipqosc::spec::corners] {list osc.idd mosc_osc pex $c}]

test spec-3.4 {a binding row not measured is a miss (not silently passed)} -body {
    set c [::ipqosc::spec::check [dict create]]
    expr {[lsearch -index 0 [dict get $c misses] pole.r_nom] >= 0}
} -result 1

test spec-3.5 {stretch and info rows gate nothing} -body {
    set c [::ipqosc::spec::check [dict create {pole.area lay tt} 1e9]]
    lsearch -index 0 [dict get $c misses] pole.area
} -result -1

test spec-3.6 {the unmet list is printed with the limit and the specification's figure} -body {
    string match "*osc.f0*3.0846..3.2754 MHz (specified: 3.18 MHz +-3 %*" [join [::ipqosc::spec::unmet_report] \n]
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
    broken corners.tsv "ss\tss\t125\thigh\tlow\t1.62\textreme" "ss\tss\t125\thigh\t1.62\textreme"
} -body {
    ::ipqosc::spec::corner ss
} -cleanup unbreak -returnCodes error -match glob -result {malformed spec: *corners.tsv line * has 6 fields, expected 7 (corner,mos,temp,cap,res,vdd,role)}

test spec-4.2b {a corner's rail that is not a positive number: one-line error} -setup {
    broken corners.tsv "ss\tss\t125\thigh\tlow\t1.62\textreme" "ss\tss\t125\thigh\tlow\t-1.62\textreme"
} -body {
    ::ipqosc::spec::corner ss
} -cleanup unbreak -returnCodes error -result {malformed spec: corner ss has non-numeric or non-positive vdd '-1.62'}

test spec-4.2c {an unknown resistor corner: one-line error naming the corner and the value} -setup {
    broken corners.tsv "ff\tff\t-40\tlow\thigh\t1.98\textreme" "ff\tff\t-40\tlow\thot\t1.98\textreme"
} -body {
    ::ipqosc::spec::corner ff
} -cleanup unbreak -returnCodes error -result {malformed spec: corner ff has unknown res corner 'hot' (nom, high or low)}

test spec-4.2d {an empty resistor column: one-line error} -setup {
    broken corners.tsv "fs\tfs\t125\tlow\tlow\t1.98\textreme" "fs\tfs\t125\tlow\t\t1.98\textreme"
} -body {
    ::ipqosc::spec::corner fs
} -cleanup unbreak -returnCodes error -result {malformed spec: corner fs has unknown res corner '' (nom, high or low)}

test spec-4.3 {unknown corner: one-line error} -body {
    ::ipqosc::spec::corner xx
} -returnCodes error -result {unknown corner: xx (known: tt, ss, ff, sf, fs)}

test spec-4.4 {min above max is malformed} -setup {
    broken spec.tsv "\t4.5\t5.5\tkohm" "\t5.6\t5.5\tkohm"
} -body {
    ::ipqosc::spec::rows
} -cleanup unbreak -returnCodes error -result {malformed spec: row pole.r_nom has min > max}

# ---- the unmet list (spec/unmet.tsv): keyed by (id cell stage corner) ------
# A spec folder with the repository's tables and the unmet list given here.
proc with_unmet {lines} {
    set d [file join $::ipqosc_root run test-spec unmet]
    file delete -force $d
    file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    ::ipqosc::util::atomic_write [file join $d unmet.tsv] "# id\tcell\tstage\tcorner\tmeasured\treason\n[join [lmap l $lines {join $l \t}] \n]\n"
    set ::env(IPQOSC_SPEC) $d
    set ::env(IPQOSC_RELEASED) 0
    ::ipqosc::spec::reset
}
proc without_unmet {} {
    unset -nocomplain ::env(IPQOSC_SPEC) ::env(IPQOSC_RELEASED)
    ::ipqosc::spec::reset
}
# the verdict {result reason} of one key when the cell's check holds that one result
proc held {cell id st c v} {
    set k [list $id $st $c]
    set r [::ipqosc::spec::check [dict create $k $v] $st {} $cell]
    return [list {*}[dict get $r verdicts $k] [expr {$k in [dict get $r misses]}]]
}

test spec-6.1 {the repository's unmet list reads: every entry names a row's cell, stage and corner, or is a part/fault not built} -body {
    set u [::ipqosc::spec::unmet]
    set bad {}
    dict for {k d} $u {
        lassign $k id cell st c
        if {[::ipqosc::spec::item $id]} {
            if {[dict get $d measured] ne "not built"} { lappend bad $k }
            continue
        }
        set r [::ipqosc::spec::row $id]
        if {$cell ni [split [dict get $r cell] ,] || $st ni [split [dict get $r stages] ,]} { lappend bad $k }
    }
    list [expr {[dict size $u] > 0}] $bad
} -result {1 {}}

test spec-6.2 {the repository's list holds the specification's parts and views not built yet, and the oscillator's binding and stretch rows at every corner of the extracted stage ("not run": the top is laid out and extracted, its characterisation is not run yet), the area of the laid-out top as measured} -body {
    set u [::ipqosc::spec::unmet]
    set ids [lsort -unique [lmap k [dict keys $u] {lindex $k 0}]]
    set missing {}
    # every item of the checklist spec/items.tsv not built yet is held by tests/items.test; these stand here too
    foreach id {part.bias part.calibration.clock part.calibration.counter part.calibration.dac part.calibration.model
                part.calibration.icarus part.views.symbol part.views.lef part.views.veriloga part.views.datasheet
                part.osc_layout} { if {$id ni $ids} { lappend missing $id } }
    foreach r [::ipqosc::spec::rows] {
        if {[dict get $r cell] ne "mosc_osc" || [dict get $r kind] eq "info"} continue
        foreach st [split [dict get $r stages] ,] {
            if {$st in {sch planted}} continue
            foreach c [::ipqosc::spec::row_corners $r] {
                set k [list [dict get $r id] mosc_osc $st $c]
                set want [expr {$st eq "pex" ? "not run" : "number"}]
                if {![dict exists $u $k]} { lappend missing $k; continue }
                set m [dict get $u $k measured]
                if {$want eq "number" ? ![string is double -strict $m] : $m ne $want} { lappend missing "$k $m" }
            }
        }
    }
    set missing
} -result {}

test spec-6.3 {an entry keyed to another cell masks no miss of the checked cell and is not called stale by it} -setup {
    with_unmet {{cc.pm moccii pex tt 48.1 "moccii's margin"}}
} -body {
    # ccii misses cc.pm at pex tt: moccii's entry does not hold it
    lassign [held ccii cc.pm pex tt 48.1] res why missed
    # ccii meets it: moccii's entry is not ccii's to call stale
    set c [::ipqosc::spec::check [dict create {cc.pm pex tt} 65] pex {} ccii]
    # the same results checked as moccii: held, and stale once met
    lassign [held moccii cc.pm pex tt 48.1] mres
    set m [::ipqosc::spec::check [dict create {cc.pm pex tt} 65] pex {} moccii]
    if {$res eq "FAIL"} { planted "unmet: moccii's cc.pm entry on a ccii miss" $why }
    list $res $why $missed [dict get $c stale] $mres [dict get $m stale]
} -cleanup without_unmet -result {FAIL {not listed} 1 {} UNMET {{cc.pm moccii pex tt}}}

test spec-6.4 {an entry holds its exact key only: another stage or corner of the same row and cell fails} -setup {
    with_unmet {{cc.pm ccii pex ff 48.1 "extracted wiring"}}
} -body {
    list [lindex [held ccii cc.pm pex ff 48.1] 0] [lindex [held ccii cc.pm pex tt 48.1] 0] [lindex [held ccii cc.pm sch ff 48.1] 0]
} -cleanup without_unmet -result {UNMET FAIL FAIL}

test spec-6.5 {the tolerance figures stand in spec/conditions.tsv} -body {
    list [::ipqosc::spec::cond unmet_tol] [::ipqosc::spec::cond unmet_floor]
} -result {0.1 0.005}

# cc.pm (min 60 deg) recorded 50: excess 10, band max(0.1 x 10, 0.005 x 60) = 1 -> worst held 49 deg
# cc.ix (min 25.23 uA) recorded 25.20: excess 0.03, band max(0.003, 0.005 x 25.23 = 0.12615) -> worst held 25.07385
# cc.alpha (0.98..1.02) recorded 0.977 (min side) and 1.025 (max side): band 0.0049 and 0.0051
foreach {k cell id st c rec v want} {
    1 ccii cc.pm  pex ff 50    49.001 UNMET
    2 ccii cc.pm  pex ff 50    48.999 FAIL
    3 ccii cc.ix  sch ff 25.20 25.074 UNMET
    4 ccii cc.ix  sch ff 25.20 25.073 FAIL
    5 moccii cc.alpha sch sf 0.977 0.9722 UNMET
    6 moccii cc.alpha sch sf 0.977 0.9720 FAIL
    7 moccii cc.alpha sch sf 1.025 1.0300 UNMET
    8 moccii cc.alpha sch sf 1.025 1.0302 FAIL
    9 moccii cc.alpha sch sf 0.977 1.0210 FAIL
    10 moccii cc.alpha sch sf 1.025 0.9790 FAIL
    11 ccii cc.pm  pex ff 50    {FAIL: no pm from the ac bench at ff (pex)} FAIL
    12 ccii cc.pm  pex ff 50    50     UNMET
} {
    test spec-7.$k "listed $id $cell $st $c = $rec, now $v: $want (worse = farther outside the limit it misses, beyond max(unmet_tol x excess, unmet_floor x |limit|); the other side or no number is worse)" -setup {
        with_unmet [list [list $id $cell $st $c $rec "test entry"]]
    } -body {
        lassign [held $cell $id $st $c $v] res why missed
        if {$res eq "FAIL" && $want eq "FAIL"} { planted "unmet: $id recorded $rec, now $v" $why }
        list $res $missed [expr {$res eq "UNMET" || [string match "*worse than listed: recorded $rec, now *" $why]}]
    } -cleanup without_unmet -result [list $want [expr {$want eq "FAIL"}] 1]
}

test spec-7.13 {a listed value better than recorded beyond the band stays UNMET with an "improved" note; inside the band no note} -setup {
    with_unmet {{cc.pm ccii pex ff 50 "extracted wiring"}}
} -body {
    set a [::ipqosc::spec::check [dict create {cc.pm pex ff} 55] pex {} ccii]
    set b [::ipqosc::spec::check [dict create {cc.pm pex ff} 50.5] pex {} ccii]
    list [lindex [dict get $a verdicts {cc.pm pex ff}] 0] [dict get $a notes] [dict get $b notes] [dict get $a stale]
} -cleanup without_unmet -result {UNMET {{cc.pm ccii pex ff (recorded 50, now 55)}} {} {}}

test spec-7.14 {planted (the new user's report): a conveyor phase margin of -19 deg where the list records a positive value fails} -setup {
    with_unmet {{cc.pm ccii pex ff 48.1 "extracted wiring"}}
} -body {
    lassign [held ccii cc.pm pex ff -19] res why missed
    if {$res eq "FAIL"} { planted "unmet: cc.pm collapsed to -19 deg, listed 48.1" $why }
    list $res $missed $why
} -cleanup without_unmet -result {FAIL 1 {worse than listed: recorded 48.1, now -19 (beyond the tolerance 1.19)}}

test spec-7.15 {a "not built" or "not run" entry holds a key without a result; a result that misses fails (record the value)} -setup {
    with_unmet {{osc.idd mosc_osc pex tt {not built} "not built yet"} {cc.vos moccii sch tt {not run} "DC bench"}}
} -body {
    set none [::ipqosc::spec::check [dict create] pex {} mosc_osc]
    lassign [held mosc_osc osc.idd pex tt 2.0] res why missed
    lassign [held moccii cc.vos sch tt 12] res2 why2
    if {$res eq "FAIL"} { planted "unmet: osc.idd listed not built, measured 2.0 mA" $why }
    list [expr {{osc.idd mosc_osc pex tt} in [dict get $none unmet]}] [expr {{osc.idd pex tt} in [dict get $none misses]}] \
        $res $missed $why $res2 $why2
} -cleanup without_unmet -result {1 0 FAIL 1 {listed as not built but measured 2: record the value} FAIL {listed as not run but measured 12: record the value}}

test spec-7.16 {FAIL listed and FAIL now is UNMET; FAIL listed and a number now that misses fails (record it); no entry: not listed} -setup {
    with_unmet {{cc.lin ccii sch ss FAIL "tail out of saturation"}}
} -body {
    list [held ccii cc.lin sch ss {FAIL: no lin_up from the dc bench at ss (sch)}] [lrange [held ccii cc.lin sch ss 270] 0 1] \
        [lrange [held ccii cc.lin sch sf 270] 0 1]
} -cleanup without_unmet -result {{UNMET {no lin_up from the dc bench at ss (sch)} 0} {FAIL {listed as FAIL but measured 270: record the value}} {FAIL {not listed}}}

test spec-7.17 {a listed key that is met now is stale (remove it); a key of a stage not run is neither judged nor stale} -setup {
    with_unmet {{cc.pm ccii pex tt 50 "extracted wiring"} {cc.pm ccii sch tt 59 "x"}}
} -body {
    set c [::ipqosc::spec::check [dict create {cc.pm pex tt} 61] pex {} ccii]
    list [lindex [dict get $c verdicts {cc.pm pex tt}] 0] [dict get $c stale]
} -cleanup without_unmet -result {pass {{cc.pm ccii pex tt}}}

test spec-7.18 {from the first release every miss fails, listed or not} -setup {
    with_unmet {{cc.pm ccii pex ff 48.1 "extracted wiring"}}
    set ::env(IPQOSC_RELEASED) 1
} -body {
    lrange [held ccii cc.pm pex ff 48.1] 0 2
} -cleanup without_unmet -result {FAIL {} 1}

test spec-7.19 {parts and faults of the specification are printed, never judged; a cell's report shows its entries only} -setup {
    with_unmet {{part.bias - - - {not built} "res_xhigh_po reference"} {fault.vo1_vo2_short mosc_osc lay tt {not built} "LVS"}
                {cc.pm ccii pex ff 48.1 "extracted wiring"} {cc.pm ccii pex sf 50.9 "extracted wiring"} {cc.pm moccii sch tt {not run} "m"}}
} -body {
    set all [join [::ipqosc::spec::unmet_report] \n]
    set cc [join [::ipqosc::spec::unmet_report ccii] \n]
    set c [::ipqosc::spec::check [dict create] {sch pex lay} {} mosc_osc]
    list [regexp {part\.bias +not built -- res_xhigh_po reference} $all] [regexp {cc\.pm +moccii} $all] \
        [regexp {cc\.pm +ccii +limit 60\.\.- deg \(specified: issue 5 milestone\)\n +pex ff 48\.1, sf 50\.9 -- extracted wiring} $cc] \
        [regexp {moccii|part\.} $cc] [lsearch -index 0 [dict get $c unmet] fault.*] [lsearch -index 0 [dict get $c stale] fault.*]
} -cleanup without_unmet -result {1 1 1 0 -1 -1}

# malformed lines: one line naming the line
foreach {k what line want} {
    1 {unknown cell for the row}   {cc.ilim ccii sch tt 12 x}   {malformed spec: unmet.tsv line 2 (cc.ilim ccii sch tt): unknown cell 'ccii' for row cc.ilim (its cells: moccii)}
    2 {unknown stage}              {cc.pm ccii lay tt 50 x}     {malformed spec: unmet.tsv line 2 (cc.pm ccii lay tt): unknown stage 'lay' for row cc.pm (its stages: sch, pex)}
    3 {unknown corner}             {cc.pm ccii pex hot 50 x}    {malformed spec: unmet.tsv line 2 (cc.pm ccii pex hot): unknown corner 'hot' for row cc.pm (its corners: tt, ss, ff, sf, fs)}
    4 {a corner a tt-only row does not apply to} {pole.fc mosc_pole sch ss 3.0 x} {malformed spec: unmet.tsv line 2 (pole.fc mosc_pole sch ss): unknown corner 'ss' for row pole.fc (its corners: tt)}
    5 {a word that is not FAIL, not built or not run} {cc.pm ccii pex ff {about 48} x} {malformed spec: unmet.tsv line 2 (cc.pm ccii pex ff): measured 'about 48' is no number, FAIL, not built or not run}
    6 {unknown row}                {cc.nosuch ccii pex ff 1 x}  {malformed spec: unmet.tsv line 2 (cc.nosuch ccii pex ff): unknown row 'cc.nosuch' (not in spec/spec.tsv, nor a part.* or fault.* item; a removed row: remove its entries)}
    7 {a part that is not "not built"} {part.bias - - - 3 x}     {malformed spec: unmet.tsv line 2 (part.bias - - -): a part or fault of the specification is 'not built', not '3'}
    8 {NaN as a value}             {cc.pm ccii pex ff NaN x}    {malformed spec: unmet.tsv line 2 (cc.pm ccii pex ff): measured 'NaN' is no number, FAIL, not built or not run}
} {
    test spec-8.$k "unmet.tsv: $what is a one-line error naming the line" -setup {
        with_unmet [list $line]
    } -body {
        set rc [catch {::ipqosc::spec::unmet} msg]
        if {$rc && $msg eq $want} { planted "unmet.tsv: $what" $msg }
        list $rc $msg
    } -cleanup without_unmet -result [list 1 $want]
}

test spec-8.9 {unmet.tsv: a duplicated key is a one-line error naming both lines} -setup {
    with_unmet {{cc.pm ccii pex ff 48.1 a} {cc.pm ccii pex sf 50.9 b} {cc.pm ccii pex ff 47 c}}
} -body {
    set rc [catch {::ipqosc::spec::unmet} msg]
    if {$rc} { planted "unmet.tsv: duplicated key" $msg }
    list $rc $msg
} -cleanup without_unmet -result {1 {malformed spec: unmet.tsv line 4 (cc.pm ccii pex ff): duplicated key (first on line 2)}}

test spec-8.10 {unmet.tsv: the old three-column line is a one-line error} -setup {
    with_unmet {{osc.f0 {not built} "old format"}}
} -body {
    list [catch {::ipqosc::spec::unmet} msg] $msg
} -cleanup without_unmet -result {1 {malformed spec: unmet.tsv line 2 has 3 fields, expected 6 (id cell stage corner measured reason)}}

test spec-9.1 {unmet draft: an entry line per binding miss of the cell's results, the listed reason or TODO; met keys and other cells' rows left out} -setup {
    with_unmet {{cc.pm ccii pex ff 48.1 "extracted wiring"} {cc.pm moccii sch tt {not run} "moccii"}}
} -body {
    set res [dict create {cc.pm pex ff} 47.95 {cc.pm pex tt} 61 {cc.rz pex ss} 465.04 {cc.lin pex sf} {FAIL: no lin}]
    set d [::ipqosc::spec::draft ccii $res]
    list [lsearch -inline -all -regexp $d {^cc\.pm\tccii\tpex\t(ff|tt)\t}] [lsearch -inline -all -regexp $d {^cc\.rz\tccii\tpex\tss\t}] \
        [lsearch -inline -all -regexp $d {^cc\.lin\tccii\tpex\tsf\t}] [llength [lsearch -all -regexp $d {^cc\.vos\tccii\tpex\t[a-z]+\tnot run\tTODO$}]] \
        [llength [lsearch -all -regexp $d {^cc\.ilim|moccii|\tsch\t}]]
} -cleanup without_unmet -result [list [list "cc.pm\tccii\tpex\tff\t47.95\textracted wiring"] [list "cc.rz\tccii\tpex\tss\t465.04\tTODO"] [list "cc.lin\tccii\tpex\tsf\tFAIL\tTODO"] 5 0]

# the commands: ipqosc unmet ?CELL?, ipqosc unmet draft CELL
set ::ipq [file join $::ipqosc_root bin ipqosc]
proc ipq_out {args} {
    set rc [catch {exec tclsh $::ipq {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] end] }
    return [list $rc [regsub {\nchild process exited abnormally$} $out ""]]
}

test spec-9.2 {ipqosc unmet prints every entry grouped by row and cell, the parts and faults; ipqosc unmet CELL that cell's only} -body {
    lassign [ipq_out unmet] rc all
    lassign [ipq_out unmet moccii] rc2 mo
    list $rc [regexp -line {^  cc\.beta_ph +moccii +limit -\.\.1\.5 deg \(specified: issue 5 milestone\)$} $all] \
        [regexp -line {^  osc\.f0 +mosc_osc +limit} $all] [regexp -line {^  part\.bias +not built -- } $all] \
        $rc2 [regexp -line {^  cc\.beta_ph +moccii } $mo] [regexp {mosc_osc|part\.bias|  cc\.\S+ +ccii } $mo]
} -result {0 1 1 1 0 1 0}

test spec-9.3 {ipqosc unmet with a name that is no cell, or draft without a cell: one-line error, exit 1} -body {
    lassign [ipq_out unmet nosuch] rc out
    lassign [ipq_out unmet draft] rc2 out2
    list $rc [llength [split $out \n]] [string match "ipqosc: error: unknown cell 'nosuch' (cells of spec/spec.tsv: *)" $out] $rc2 $out2
} -result {1 1 1 1 {ipqosc: error: missing argument (ipqosc help)}}

# ---- the cross-check rows' limits are pinned (tests/cases/xchk_limits.tsv) -----------
# A cross-check row holds two measurements of one figure against each other (figure column
# "cross-check", or an id *.xchk_* / *.mcg_*); loosening one passed every other test, so
# each is pinned by a committed line: id cell corners stages min max unit kind.
set ::xchk_fixture [file join $::ipqosc_root tests cases xchk_limits.tsv]
proc xchk_row {r} { expr {[dict get $r figure] eq "cross-check" || [regexp {^[a-z0-9_]+\.(xchk|mcg)_} [dict get $r id]]} }
proc xchk_line {r} { join [lmap k {id cell corners stages min max unit kind} {dict get $r $k}] \t }
# the disagreements of spec.tsv's cross-check rows with the fixture, one line each
proc xchk_unpinned {fixture} {
    set pins [dict create]
    foreach line [split [::ipqosc::util::slurp $fixture] \n] {
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 8} { return [list "malformed line of [file tail $fixture]: '$line' (8 fields: id cell corners stages min max unit kind)"] }
        dict set pins [lindex $f 0] $f
    }
    set bad {}
    set seen {}
    foreach r [::ipqosc::spec::rows] {
        set id [dict get $r id]
        if {![xchk_row $r]} {
            if {[dict exists $pins $id]} { lappend bad "$id is pinned in tests/cases/xchk_limits.tsv but is no cross-check row of spec/spec.tsv any more (figure column '[dict get $r figure]')" }
            continue
        }
        lappend seen $id
        set want [split [xchk_line $r] \t]
        if {![dict exists $pins $id]} {
            lappend bad "$id is a cross-check row of spec/spec.tsv with no pinned limits: add this line to tests/cases/xchk_limits.tsv: [join $want \t]"
            continue
        }
        foreach k {id cell corners stages min max unit kind} a $want b [dict get $pins $id] {
            if {$a ne $b && !([string is double -strict $a] && [string is double -strict $b] && $a == $b)} {
                lappend bad "$id: spec/spec.tsv has $k '$a' where tests/cases/xchk_limits.tsv pins '$b' (a cross-check loosened? if the change is meant, with its reason in the row's note, the line becomes: [join $want \t])"
            }
        }
    }
    dict for {id f} $pins {
        if {$id ni $seen && [catch {::ipqosc::spec::row $id}]} { lappend bad "$id is pinned in tests/cases/xchk_limits.tsv but spec/spec.tsv has no such row" }
    }
    return $bad
}
# a copy of spec/ whose spec.tsv is changed by a script (text in $t), read through IPQOSC_SPEC
proc spec_copy {name script} {
    set d [file join $::ipqosc_root run test-spec $name]
    file delete -force $d; file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    set t [::ipqosc::util::slurp [file join $d spec.tsv]]
    eval $script
    ::ipqosc::util::atomic_write [file join $d spec.tsv] $t
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
}
proc spec_back {} { unset -nocomplain ::env(IPQOSC_SPEC); ::ipqosc::spec::reset }

test spec-10.1 {every cross-check row of spec.tsv stands as pinned in tests/cases/xchk_limits.tsv, and every pinned row is one} -body {
    set bad [xchk_unpinned $::xchk_fixture]
    # one line each, so the log says what to add or restore
    foreach b $bad { puts "xchk: $b" }
    list [expr {[llength [lsearch -all -inline -regexp [split [::ipqosc::util::slurp $::xchk_fixture] \n] {^[a-z]}]] >= 23}] $bad
} -result {1 {}}

test spec-10.2 {planted: a cross-check loosened in spec.tsv (cc.xchk_rx max 10 -> 20 %, pole.xchk_mm min 0.6 -> 0.3) fails, naming the row, the field and both values} -setup {
    spec_copy xchk_loose {
        set t [regsub -line {^(cc\.xchk_rx(\t[^\t]*){5})\t10\t} $t "\\1\t20\t"]
        set t [regsub -line {^(pole\.xchk_mm(\t[^\t]*){4})\t0\.6\t} $t "\\1\t0.3\t"]
    }
} -body {
    set bad [xchk_unpinned $::xchk_fixture]
    foreach b $bad { planted "cross-check loosened" $b }
    set bad
} -cleanup spec_back -result [list \
    "cc.xchk_rx: spec/spec.tsv has max '20' where tests/cases/xchk_limits.tsv pins '10' (a cross-check loosened? if the change is meant, with its reason in the row's note, the line becomes: cc.xchk_rx\tccii,moccii\tall\tsch,pex\t-\t20\t%\tbinding)" \
    "pole.xchk_mm: spec/spec.tsv has min '0.3' where tests/cases/xchk_limits.tsv pins '0.6' (a cross-check loosened? if the change is meant, with its reason in the row's note, the line becomes: pole.xchk_mm\tmosc_pole\ttt\tsch,pex\t0.3\t1.6\t-\tbinding)"]

test spec-10.3 {planted: a cross-check row added to spec.tsv and not pinned (cc.xchk_new, and cc.mcg_new named so with another figure) fails, the message gives the exact line to add} -setup {
    spec_copy xchk_new {
        append t "cc.xchk_new\tccii,moccii\tnew figure: AC vs DC\tall\tsch,pex\t-\t7\t%\tcross-check\tbinding\ttest row\n"
        append t "cc.mcg_new\tccii\tnew figure: MC vs gm/ID\ttt\tsch\t0.8\t1.25\t-\tissue 15\tbinding\ttest row\n"
    }
} -body {
    set bad [xchk_unpinned $::xchk_fixture]
    foreach b $bad { planted "cross-check not pinned" $b }
    set bad
} -cleanup spec_back -result [list \
    "cc.xchk_new is a cross-check row of spec/spec.tsv with no pinned limits: add this line to tests/cases/xchk_limits.tsv: cc.xchk_new\tccii,moccii\tall\tsch,pex\t-\t7\t%\tbinding" \
    "cc.mcg_new is a cross-check row of spec/spec.tsv with no pinned limits: add this line to tests/cases/xchk_limits.tsv: cc.mcg_new\tccii\ttt\tsch\t0.8\t1.25\t-\tbinding"]

test spec-10.4 {a pinned row gone from spec.tsv fails too (pinned cross-checks are not dropped silently)} -setup {
    spec_copy xchk_gone { set t [regsub -line {^agc\.xchk_rz\t[^\n]*\n} $t ""] }
} -body {
    xchk_unpinned $::xchk_fixture
} -cleanup spec_back -result {{agc.xchk_rz is pinned in tests/cases/xchk_limits.tsv but spec/spec.tsv has no such row}}

# ---------------------------------------------------------------- the one min/max helper
test spec-11.1 {extreme: least and greatest of unequal values in both orders (a swap of min and max fails)} -body {
    set out {}
    foreach vs {{1.5 -2 7} {7 -2 1.5} {-2 7 1.5}} {
        lappend out [::ipqosc::spec::least $vs] [::ipqosc::spec::greatest $vs]
    }
    lappend out [expr {least(3, 1, 2)}] [expr {greatest(1, 3, 2)}] [expr {least(2, 3)}] [expr {greatest(3, 2)}]
    set out
} -result {-2 7 -2 7 -2 7 1 3 2 3}

test spec-11.2 {extreme worst takes the direction from the row: the greatest under a max (cc.vos), the least over a min (cc.rz), the one nearer a limit in a band (cc.alpha, cc.ilim), in both orders; a row without a limit is an error} -body {
    set out {}
    foreach {id a b} {cc.vos 3 9 cc.rz 600 900 cc.alpha 0.995 1.019 cc.alpha 0.981 1.005 cc.ilim 13.0 17.0 cc.ilim 15.0 19.2} {
        set r [::ipqosc::spec::row $id]
        lappend out [::ipqosc::spec::worst $r [list $a $b]] [::ipqosc::spec::worst $r [list $b $a]]
    }
    lappend out [catch {::ipqosc::spec::worst [::ipqosc::spec::row cc.fu] {1 2}} m] [string match "*cc.fu has none*" $m]
    set out
} -result {9 9 600 600 1.019 1.019 0.981 0.981 13.0 13.0 19.2 19.2 1 1}

test spec-11.3 {extreme: one item just past the limit among passing ones is the one chosen, wherever it stands, each side of a band (cc.alpha 0.98..1.02, cc.mcg_ilim 12.85..19.27)} -body {
    set out {}
    foreach {id bad good} {cc.alpha 0.9799 {0.99 1.0 1.01} cc.alpha 1.0201 {0.99 1.0 1.01} cc.mcg_ilim 12.849 {14 16 18} cc.mcg_ilim 19.271 {14 16 18} cc.vos 10.001 {1 -5 9.9} cc.mcg_ix 25.229 {30 26 40}} {
        set r [::ipqosc::spec::row $id]
        for {set i 0} {$i <= [llength $good]} {incr i} {
            set w [::ipqosc::spec::worst $r [linsert $good $i $bad]]
            lappend out [expr {$w == $bad && ![lindex [::ipqosc::spec::judge $r $w] 0]}]
        }
    }
    lsort -unique $out
} -result 1

test spec-11.4 {extreme: a failure, NaN, Inf or nothing among numbers is the result (FAIL with its reason), never skipped; N/A values are left out, all N/A gives the first; no values is an error} -body {
    set r [::ipqosc::spec::row cc.vos]
    list [::ipqosc::spec::worst $r {1 {FAIL: no vos_b2} 3}] \
        [string match FAIL:* [::ipqosc::spec::worst $r {1 NaN}]] [string match FAIL:* [::ipqosc::spec::greatest {1 Inf}]] \
        [string match FAIL:* [::ipqosc::spec::least [list 1 {}]]] \
        [::ipqosc::spec::worst $r [list 2 [::ipqosc::spec::na "pm above 65"] 1]] \
        [::ipqosc::spec::worst $r [list [::ipqosc::spec::na a] [::ipqosc::spec::na b]]] \
        [catch {::ipqosc::spec::least {}}]
} -result {{FAIL: no vos_b2} 1 1 1 2 {N/A: a} 1}

test spec-11.5 {an N/A result prints n/a with its reason in the check, neither pass nor a miss; judge gives no pass} -body {
    set r [::ipqosc::spec::row cc.xchk_pm_step]
    set res [fill $r [::ipqosc::spec::na "both readings above 65 deg at every bias point"]]
    set c [::ipqosc::spec::check $res {sch pex} {} ccii]
    set l [lsearch -inline -regexp [dict get $c lines] {^cc\.xchk_pm_step\s+sch\s+tt\s}]
    list [regexp {\sn/a\s.*\sn/a\s+both readings above 65 deg} $l] [llength [lsearch -all -index 0 [dict get $c misses] cc.xchk_pm_step]] \
        [lindex [::ipqosc::spec::judge $r [::ipqosc::spec::na x]] 0]
} -result {1 0 0}

test spec-11.6 {the check over corners: one corner just past a limit among passing ones is a miss at that corner alone, for each side of a band (cc.ilim on moccii) and wherever it stands (first corner, last); each term of the verdict (a number past either limit, no number, a stale stage) fails on its own} -body {
    set cs [::ipqosc::spec::corners]
    set out {}
    foreach bad {12.849 19.271 NaN {FAIL: no ilp_b1}} {
        foreach c [list [lindex $cs 0] [lindex $cs end]] {
            set res [dict create]
            foreach k $cs { dict set res [list cc.ilim sch $k] 16.0 }
            dict set res [list cc.ilim sch $c] $bad
            set chk [::ipqosc::spec::check $res sch {} moccii]
            lappend out [expr {[lsearch -all -inline -index 0 [dict get $chk misses] cc.ilim] eq [list [list cc.ilim sch $c]]}]
        }
    }
    # every corner inside: no miss; the same passing values of a stale stage: a miss at every corner
    set res [dict create]
    foreach k $cs { dict set res [list cc.ilim sch $k] 16.0 }
    lappend out [expr {[llength [lsearch -all -index 0 [dict get [::ipqosc::spec::check $res sch {} moccii] misses] cc.ilim]] == 0}]
    set chk [::ipqosc::spec::check $res sch {sch {params changed}} moccii]
    lappend out [expr {[llength [lsearch -all -index 0 [dict get $chk misses] cc.ilim]] == [llength $cs]}]
    planted "check over corners" "cc.ilim at 12.849 and 19.271 uA, NaN and a failure, each at one corner (first, last) among 16 uA: a miss at that corner alone"
    lsort -unique $out
} -result 1

test spec-11.7 {extreme with inf (a design model's sweep): +-Inf count as numbers, in both orders; NaN and text still fail; without it Inf fails} -body {
    list [::ipqosc::spec::extreme greatest {1 Inf 3} "" 1] [::ipqosc::spec::extreme greatest {Inf 1} "" 1] \
        [::ipqosc::spec::extreme least {2 -Inf} "" 1] [::ipqosc::spec::extreme least {-Inf 2} "" 1] [::ipqosc::spec::extreme least {Inf 2} "" 1] \
        [string match FAIL:* [::ipqosc::spec::extreme greatest {1 NaN} "" 1]] [string match FAIL:* [::ipqosc::spec::extreme greatest {1 x} "" 1]] \
        [string match FAIL:* [::ipqosc::spec::greatest {1 Inf}]]
} -result {Inf Inf -Inf -Inf 2 1 1 1}

cleanupTests
