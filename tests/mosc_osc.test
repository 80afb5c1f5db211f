# mosc_osc.test -- the oscillator top mosc_osc (issues 13, 14): its figure rules catch
# a factor of 2, a swapped edge or sense, min for max and a wrong method; a
# run that did not start or a calibration that cannot reach is FAIL with its
# reason; the short form of its flow (tt and the extremes of short_corners, a
# short fixed-seed Monte Carlo) in a copy of the tree measures every
# oscillator row with its cross-check, the loop gain and the Monte Carlo, and
# reproduces the committed tt table (tests/cases/mosc_osc_tt.tsv); the
# specification's planted faults fail, each a patch of tests/faults/mosc_osc
# applied by tests/faults.tcl to a copy of the test's tree and its finished
# flow, whose own CLI reruns what the fault needs: C4 doubled (the f0 and
# calibration rows, and the ratio to the healthy f at the same vov against
# 1/sqrt2), R1's device width halved (the start-up bench, the loop gain, the
# solver's margin) and the AGC opened (THD or quadrature). The product holds
# no fault knob.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] faults.tcl]
package require ipqosc::cell
package require ipqosc::spec
package require ipqosc::bench
package require ipqosc::size
package require ipqosc::netlist
package require ipqosc::osc
package require ipqosc::flow
kit_constraint {ngspice}

set cell mosc_osc
::ipqosc::cell::load $cell
set P [::ipqosc::size::read_params [file join $::ipqosc_root cells $cell $cell.params]]

# figure of one row by the cell's own rule from a raw set (derive applied), judged
proc fig {id raw {corner tt}} {
    global cell P
    set m [::ipqosc::cell::call $cell derive $P $corner $raw]
    foreach {rid cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$rid eq $id} {
            set v [::ipqosc::bench::figure $m $ans $formula "$corner (test)"]
            return [list [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0] $v]
        }
    }
    error "no rule $id"
}
proc ok {id raw} { lindex [fig $id $raw] 0 }

# a raw set of one corner that meets every gated row of the tran and ac benches
proc nominal {} {
    return [growing [dict create _ran {tran ac} vtop 0.81 tune_v0 0.6243 tune_f0 2.0e6 tune_v1 0.67 tune_f1 2.4e6 tune_v2 0.717 tune_f2 2.8e6 \
        tune_v3 0.76 tune_f3 3.1e6 tune_v4 0.81 tune_f4 3.4e6 cal_reach 1 cal_iters 2 vov_cal 0.71 f_lo 2.0e6 f_top 3.4e6 \
        code 25 vov_code 0.774 f_code 3.18e6 amp_end 0.045 amp_prev 0.045 t_end 2.75e-5 started 1 f0_zc 3.18e6 idd 5.0e-4 \
        amp1 0.045 amp2 0.0125 x1_y1 0.97 t90 1.6e-6 t90n 1.7e-6 lag_zc 91 thd_four 2.0 thd_v1 2.0 h1_v1 0.045 thd_v2 3 h1_v2 0.0125 \
        lag_dft 90.5 ph_s1 -45 ph_s2 -45 ph_int 90 ph_x1 -1 clip 0.01 f0_dft 3.1801e6 \
        settle 8e-6 overshoot 100 ripple 0.2 vagc 1.2 vagc_pp 5 \
        loop_f 3.2e6 loop_margin 55 loop_t_f0 1.4 loop_tv 1.4 idd_rail 5.0e-4 idd_cc1 1.2e-4 idd_cc2 1.2e-4 idd_cc3 1.0434e-4 idd_agc 0.75e-4]]
}
# growth points of the start-up (xi = 0.0835: margin 58 % by the ideal cubic)
proc growing {r} {
    for {set k 1} {$k <= 9} {incr k} {
        dict set r grow_a$k [expr {0.002 * 1.3 ** $k}]
        dict set r grow_t$k [expr {$k * 0.16e-6}]
        dict set r grow_c$k [expr {$k * 0.16e-6 - 0.05e-6}]
    }
    return $r
}

test osc-1.0 {the nominal raw set meets every gated row of mosc_osc's tran and ac benches} -body {
    set bad {}
    foreach {id cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$cs eq "mc"} continue
        if {[dict get [::ipqosc::spec::row $id] kind] ne "binding"} continue
        lassign [fig $id [nominal]] k v
        if {!$k} { lappend bad "$id $v" }
    }
    set bad
} -result {}

test osc-1.1 {quadrature gates the larger of its two measures (max, not min): either one past 3 deg fails} -body {
    set a [nominal]; dict set a lag_zc 97.3
    set b [nominal]; dict set b lag_dft 83.5
    set r [list [ok osc.quad_err $a] [ok osc.quad_err $b]]
    if {$r eq {0 0}} { planted osc-1.1 "zero crossings 7.3 deg, fundamentals 0.5 deg (and the reverse): osc.quad_err fails on the larger" }
    set r
} -result {0 0}

test osc-1.2 {f0: a DFT peak at twice (or half) the zero-crossing f0 fails the cross-check; 0.3 % passes} -body {
    set out {}
    foreach k {2.0 0.5 1.003} {
        set r [nominal]; dict set r f0_dft [expr {3.18e6 * $k}]
        lappend out [ok osc.xchk_f0 $r]
    }
    planted osc-1.2 "f0 by DFT x2 and x0.5 against zero crossings: osc.xchk_f0 fails"
    set out
} -result {0 0 1}

test osc-1.3 {amplitude: rms taken for peak (h1 = A sqrt2) or twice the fundamental fails the cross-check} -body {
    set out {}
    foreach k {1.41421 2.0 0.5} {
        set r [nominal]; dict set r h1_v1 [expr {0.19 * $k}]
        lappend out [ok osc.xchk_amp $r]
    }
    planted osc-1.3 "vo1 amplitude against the DFT fundamental off by sqrt2 and 2: osc.xchk_amp fails"
    set out
} -result {0 0 0}

test osc-1.4 {THD: fourier twice or half the coherent DFT fails the cross-check} -body {
    set out {}
    foreach k {2.0 0.5} { set r [nominal]; dict set r thd_four [expr {2.0 * $k}]; lappend out [ok osc.xchk_thd $r] }
    planted osc-1.4 "THD by fourier x2 and x0.5 against the DFT: osc.xchk_thd fails"
    set out
} -result {0 0}

test osc-1.5 {start-up: the other edge at twice the time fails the cross-check; a t90 past 20 us fails the row} -body {
    set a [nominal]; dict set a t90n 8e-6
    set b [nominal]; dict set b t90 20.1e-6; dict set b t90n 20.2e-6
    set r [list [ok osc.xchk_t90 $a] [ok osc.startup $b]]
    planted osc-1.5 "t90 by the falling edge at 2x the rising: osc.xchk_t90 fails; t90 20.1 us: osc.startup fails"
    set r
} -result {0 0}

# ---- the planted faults' judges: the rows of stage planted (spec/spec.tsv), from the stored figures of
# a faulted copy (tests/faults.tcl runs the patch) and of the healthy flow. Each returns {ok value why}:
# ok 1 when the row holds (the fault behaves as the specification says), a number or FAIL with its reason.
# stored figure id at the schematic stage and corner c of a results dict ("" when none)
proc stored {res id {c tt}} { expr {[dict exists $res [list $id sch $c]] ? [dict get $res [list $id sch $c]] : ""} }
proc num? {v} { expr {[string is double -strict $v] && $v == $v} }
proc judged {id v why} {
    set ok [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0]
    return [list $ok $v [format "%s = %s (limits %s..%s %s): %s" $id $v [::ipqosc::spec::limit $id min] [::ipqosc::spec::limit $id max] [dict get [::ipqosc::spec::row $id] unit] $why]]
}
# C4 doubled (osc.c4x2_ratio): at tt the tran bench tunes at the same five points (osc.tune_v<k>) in the
# healthy and the faulted flow; the ratio f_faulted/f_healthy at the point nearest the healthy calibrated
# vov (osc.vov_code), every point's ratio in the reason
proc c4_judge {healthy faulted} {
    set vc [stored $healthy osc.vov_code]
    if {![num? $vc]} { return [list 0 "FAIL: no healthy osc.vov_code at tt ('$vc')" "FAIL: no healthy osc.vov_code at tt ('$vc')"] }
    set best ""; set rs {}
    for {set k 0} {$k < 5} {incr k} {
        set hv [stored $healthy osc.tune_v$k]; set fv [stored $faulted osc.tune_v$k]
        set hf [stored $healthy osc.tune_f$k]; set ff [stored $faulted osc.tune_f$k]
        if {![num? $hv] || ![num? $fv] || ![num? $hf] || ![num? $ff] || $hf <= 0 || $ff <= 0} {
            set w "FAIL: tune point $k: healthy v '$hv' f '$hf', faulted v '$fv' f '$ff' (a number, f > 0, each)"
            return [list 0 $w $w]
        }
        if {abs($hv - $fv) > 1e-6} {
            set w "FAIL: tune point $k at vov $fv V in the faulted flow, $hv V in the healthy one (not the same vov)"
            return [list 0 $w $w]
        }
        lappend rs [format "%.4g V %.4f" $hv [expr {$ff / $hf}]]
        if {$best eq "" || abs($hv - $vc) < abs([lindex $best 1] - $vc)} { set best [list $k $hv [expr {$ff / $hf}]] }
    }
    lassign $best k v ratio
    return [judged osc.c4x2_ratio $ratio [format "f %.4g / %.4g MHz at tune point %d (vov %.4g V, the nearest to the healthy calibrated %.4g V), 1/sqrt2 %+.2f %%; every point: %s" \
        [stored $faulted osc.tune_f$k] [stored $healthy osc.tune_f$k] $k $v $vc [expr {($ratio * sqrt(2) - 1) * 100}] [join $rs {, }]]]
}
# the AGC opened (osc.agcopen_excess): max(THD on vo1 / its limit, quadrature error / its limit) at tt
proc agc_judge {faulted} {
    set th [stored $faulted osc.thd_vo1]; set q [stored $faulted osc.quad_err]
    if {![num? $th] || ![num? $q]} { set w "FAIL: faulted osc.thd_vo1 '$th', osc.quad_err '$q' at tt (numbers)"; return [list 0 $w $w] }
    set lt [::ipqosc::spec::limit osc.thd_vo1 max]; set lq [::ipqosc::spec::limit osc.quad_err max]
    set x [expr {max($th / $lt, $q / $lq)}]
    return [judged osc.agcopen_excess $x [format "THD %.3g %% / %s %%, quadrature %.3g deg / %s deg (osc.agcopen_thd, osc.agcopen_quad)" $th $lt $q $lq]]
}
# R1's width halved: {solver amp}, each {caught value why}: the solver's margin (osc.margin_solver)
# caught when it fails osc.margin's limit, the end amplitude (osc.amp_end) when it holds osc.r1half_amp's
# (under the kick); a missing figure is FAIL, never caught
proc r1_judge {faulted} {
    set m [stored $faulted osc.margin_solver]; set a [stored $faulted osc.amp_end]
    set out {}
    if {![num? $m]} { lappend out [list 0 "FAIL: faulted osc.margin_solver '$m' at tt" "FAIL: faulted osc.margin_solver '$m' at tt (no number)"] } else {
        lassign [judged osc.margin $m "the solver's Routh margin with R1 = 2 R (ideal conveyors, osc.margin_solver)"] ok v why
        lappend out [list [expr {!$ok}] $v $why]
    }
    if {![num? $a]} { lappend out [list 0 "FAIL: faulted osc.amp_end '$a' at tt" "FAIL: faulted osc.amp_end '$a' at tt (no number)"] } else {
        lappend out [judged osc.r1half_amp $a "vo1's end amplitude from the 1 mV kick (osc.amp_end)"]
    }
    return $out
}

test osc-1.5b {the planted faults' judges: a C4 ratio of 1 (not seen) or 1/2 (C for sqrt C) fails, 1/sqrt2 holds; the AGC opened at THD 4.95 % and 2.9 deg escapes (excess 0.99), 5.05 % or 3.03 deg is caught; R1 halved: a solver margin 0.01 % under osc.margin's limit is caught, 0.01 % over is not; an end amplitude 1.001 mV fails osc.r1half_amp; a missing or garbled figure is FAIL} -body {
    set h [dict create]
    for {set k 0} {$k < 5} {incr k} { dict set h [list osc.tune_v$k sch tt] [expr {0.6144 + $k * 0.0489}]; dict set h [list osc.tune_f$k sch tt] [expr {1.9 + 0.6 * $k}] }
    dict set h {osc.vov_code sch tt} 0.7154
    set out {}
    foreach k {1.0 0.5 0.70711} {
        set f $h
        for {set i 0} {$i < 5} {incr i} { dict set f [list osc.tune_f$i sch tt] [expr {[dict get $h [list osc.tune_f$i sch tt]] * $k}] }
        lappend out [lindex [c4_judge $h $f] 0]
    }
    set f $h; dict set f {osc.tune_f3 sch tt} "FAIL: no tune_f3"
    lappend out [string match "FAIL: tune point 3*" [lindex [c4_judge $h $f] 1]]
    set f $h; dict set f {osc.tune_v2 sch tt} 0.72
    lappend out [string match "FAIL: tune point 2 at vov 0.72 V*not the same vov*" [lindex [c4_judge $h $f] 1]]
    foreach {th q} {4.95 2.9 5.05 2.9 3.0 3.03} {
        lappend out [lindex [agc_judge [dict create {osc.thd_vo1 sch tt} $th {osc.quad_err sch tt} $q]] 0]
    }
    lappend out [string match FAIL:* [lindex [agc_judge [dict create {osc.thd_vo1 sch tt} 3.0]] 1]]
    set lim [::ipqosc::spec::limit osc.margin min]
    foreach {m a} [list [expr {$lim - 0.01}] 0.999 [expr {$lim + 0.01}] 1.001] {
        lappend out {*}[lmap j [r1_judge [dict create {osc.margin_solver sch tt} $m {osc.amp_end sch tt} $a]] {lindex $j 0}]
    }
    lappend out [lindex [r1_judge [dict create {osc.margin_solver sch tt} -12.5]] 1 0]
    planted osc-1.5b "C4 ratio 1 and 1/2: osc.c4x2_ratio fails; THD 4.95 %, 2.9 deg: osc.agcopen_excess fails; end amplitude 1.001 mV: osc.r1half_amp fails"
    set out
} -result {0 0 1 1 1 0 1 1 1 1 1 0 0 0}

test osc-1.5c {loop gain: the AC reading twice (or half) the start-up growth's fails the cross-check; the growth's margin by the ideal cubic} -body {
    set out {}
    foreach m {216 -21 55} { set r [nominal]; dict set r loop_margin $m; lappend out [ok osc.xchk_margin $r] }
    lassign [fig osc.margin_growth [nominal]] - g
    lappend out [format %.1f $g]
    planted osc-1.5c "1 + margin by AC at 2x and 0.5x the growth's: osc.xchk_margin fails"
    set out
} -result {0 0 1 58.3}

test osc-1.6 {supply current: the rail at twice the sum of the cells' ammeters fails the cross-check} -body {
    set r [nominal]; dict set r idd 1.0e-3
    set x [ok osc.xchk_idd $r]
    planted osc-1.6 "rail current 2x the cells' sum: osc.xchk_idd fails"
    set x
} -result 0

test osc-1.7 {tuning: a swapped sense (f0 falls with vov) fails monotony and the ratio} -body {
    set r [nominal]
    foreach k {0 1 2 3 4} f {3.4e6 3.1e6 2.8e6 2.4e6 2.0e6} { dict set r tune_f$k $f }
    set x [list [ok osc.tuning_mono $r] [ok osc.tuning $r]]
    planted osc-1.7 "f0 falling with vov: osc.tuning_mono and osc.tuning fail"
    set x
} -result {0 0}

test osc-1.8 {a run that did not start is FAIL "did not start" on every waveform row, never a number} -body {
    set r [dict create _ran {tran ac} vtop 0.81 tune_f0 0 tune_v0 0.62 tune_f1 0 tune_v1 0.67 tune_f2 0 tune_v2 0.72 tune_f3 0 tune_v3 0.76 tune_f4 0 tune_v4 0.81 \
        cal_reach 0 cal_iters 0 f_lo 0 f_top 0 code 31 vov_code 0.81 f_code 1.5e6 amp_end 2e-5 amp_prev 3e-5 t_end 3.6e-5 started 0]
    set out {}
    foreach id {osc.startup osc.f0 osc.thd_vo1 osc.quad_err osc.idd} {
        lassign [fig $id $r] k v
        lappend out $k [string match "FAIL: *did not start*" $v]
    }
    planted osc-1.8 [lindex [fig osc.startup $r] 1]
    set out
} -result {0 1 0 1 0 1 0 1 0 1}

test osc-1.9 {a calibration that cannot reach is FAIL with f0 at the window's end} -body {
    set r [nominal]
    dict set r cal_reach 0
    dict unset r vov_cal
    foreach k {0 1 2 3 4} f {1.6e6 1.9e6 2.2e6 2.4e6 2.64e6} { dict set r tune_f$k $f }
    dict set r f_top 2.64e6
    lassign [fig osc.cal_reach $r] k v
    planted osc-1.9 $v
    list $k [string match "FAIL: *cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V*) is 2.64 MHz*" $v]
} -result {0 1}

# Monte Carlo raw set: n runs of THD, quadrature lags, f0
proc mcraw {thds {f0s {}}} {
    set r [dict create _ran mc mc_runs [llength $thds]]
    set k 0
    foreach t $thds {
        set f [expr {[llength $f0s] ? [lindex $f0s $k] : 3.18e6 * (1 + 0.001 * $k)}]
        foreach {n v} [list mc_seed $k started 1 f0_zc $f thd_v1 $t lag_zc 90.5 lag_dft 90.2 t90 4e-6 amp1 0.045 settle 8e-6 x1_y1 0.97] { dict set r ${n}_$k $v }
        incr k
    }
    return $r
}
test osc-1.10 {Monte Carlo gates the worst run (max, not the mean): one run at 5.2 % THD fails} -body {
    set r [mcraw {1.0 1.0 5.2 1.0}]
    set x [list [ok osc.mc_thd $r] [ok osc.mc_thd [mcraw {1.0 1.0 4.9 1.0}]]]
    planted osc-1.10 "one Monte Carlo run at THD 5.2 % (mean 2.05 %): osc.mc_thd fails"
    set x
} -result {0 1}

test osc-1.11 {Monte Carlo: draws that are all the same instance fail (the seed set per run)} -body {
    set x [ok osc.mc_differ [mcraw {1 1 1} {3.18e6 3.18e6 3.18e6}]]
    planted osc-1.11 "every Monte Carlo run the same instance: osc.mc_differ fails"
    set x
} -result 0

test osc-1.12 {Monte Carlo: a run that does not start is counted and fails} -body {
    set r [mcraw {1 1 1}]
    dict set r started_1 0
    ok osc.mc_nostart $r
} -result 0

test osc-1.13 {the committed netlist is what the writer makes from the params; the bench view differs from it only in the named nets} -body {
    set a [::ipqosc::netlist::text $P]
    set b [::ipqosc::util::slurp [file join $::ipqosc_root cells $cell $cell.spice]]
    set body [::ipqosc::cells::mosc_osc::body $P]
    set v [::ipqosc::cells::mosc_osc::body $P {open 1 ammeters 1}]
    set back [string map {"XCC1 y1 " "XCC1 vo1 " avdd_cc1 avdd avdd_cc2 avdd avdd_cc3 avdd avdd_agc avdd} $v]
    list [expr {$a eq $b}] [expr {$back eq $body}] [expr {$v ne $body}]
} -result {1 1 1}

test osc-1.14 {the product holds no planted fault: no fault name of tests/faults/mosc_osc (nor r1w) in cells/, bin/, the Makefile or lib/ (outside *.test), no fault key in the oscillator's and the AGC's rules, no planted bench under cells/} -body {
    set names {r1w}
    foreach f [glob [file join $::ipqosc_root tests faults mosc_osc *.patch]] { lappend names [dict get [::fault::header $f] name] }
    set hits {}
    foreach f [split [exec git -C $::ipqosc_root ls-files cells bin Makefile lib] \n] {
        if {$f eq "" || [string match *.test $f] || ![file isfile [file join $::ipqosc_root $f]]} continue
        set t [::ipqosc::util::slurp [file join $::ipqosc_root $f]]
        foreach n $names { if {[string first $n $t] >= 0} { lappend hits "$f: $n" } }
        if {[regexp {^cells/(mosc_osc|mosc_agc)/.*\.tcl$} $f] && [regexp -nocase {\mfault} $t]} { lappend hits "$f: fault" }
    }
    set benches [lmap f [glob -nocomplain [file join $::ipqosc_root cells $cell ${cell}_tb-*.spice]] {file tail $f}]
    list [lsort $names] $hits [lsort $benches]
} -result {{agcopen c4x2 mim_space r1half r1w short_vo1_vo2} {} {mosc_osc_tb-ac.spice mosc_osc_tb-mc.spice mosc_osc_tb-tran.spice}}

test osc-1.15 {the solver's margin of the design (ideal conveyors) passes osc.margin; the planted-fault runs judge the solver margin of R1's width halved against the same limit (osc-3.2)} -body {
    set m [expr {[dict get [::ipqosc::osc::solve [::ipqosc::cells::mosc_osc::solver_point $P]] margin] * 100}]
    list [format %.1f $m] [lindex [::ipqosc::spec::judge [::ipqosc::spec::row osc.margin] $m] 0]
} -result {75.0 1}

test osc-1.16 {the short form's corners are spec corners: tt and at least two extremes; its Monte Carlo is shorter than the full one (>= 20)} -body {
    set sc [::ipqosc::spec::cond short_corners]
    set ext [lmap c $sc {expr {[dict get [::ipqosc::spec::corner $c] role] eq "extreme" ? $c : [continue]}}]
    list [expr {"tt" in $sc}] [expr {[llength $ext] >= 2}] \
        [expr {[::ipqosc::spec::cond osc_mc_runs] >= 20}] [expr {[::ipqosc::spec::cond osc_mc_runs_short] < [::ipqosc::spec::cond osc_mc_runs]}]
} -result {1 1 1 1}

test osc-1.17 {the check of a short-form stage: corners it did not run are "not run", no miss; a run corner without a result is one} -setup {
    set ::env(IPQOSC_RELEASED) 1
} -body {
    set r [dict create {pole.r_ratio sch tt} 1.5 {pole.r_ratio sch ss} 1.5]
    set c [::ipqosc::spec::check $r {sch} {} mosc_pole {sch {tt ss}}]
    set a [lsearch -all -inline -index 0 [dict get $c misses] pole.r_ratio]
    set c [::ipqosc::spec::check $r {sch} {} mosc_pole {sch {tt ss ff}}]
    set b [lsearch -all -inline -index 0 [dict get $c misses] pole.r_ratio]
    list $a $b
} -cleanup { unset ::env(IPQOSC_RELEASED) } -result {{} {{pole.r_ratio sch ff}}}

test osc-1.18 {the limits issue 13 added stand as written (a loosened cross-check or Monte Carlo gate fails here)} -body {
    lmap id {osc.cal_reach osc.tuning_mono osc.xchk_margin osc.xchk_f0 osc.xchk_thd osc.xchk_t90 osc.xchk_amp osc.xchk_idd
             osc.mc_nostart osc.mc_thd osc.mc_quad osc.mc_t90 osc.mc_differ} {
        list $id [::ipqosc::spec::limit $id min] [::ipqosc::spec::limit $id max] [dict get [::ipqosc::spec::row $id] kind]
    }
} -result {{osc.cal_reach 0 1 binding} {osc.tuning_mono - 0 binding} {osc.xchk_margin - 25 binding} {osc.xchk_f0 - 0.5 binding} {osc.xchk_thd 0.9 1.1 binding} {osc.xchk_t90 - 0.6 binding} {osc.xchk_amp - 10 binding} {osc.xchk_idd - 5 binding} {osc.mc_nostart - 0 binding} {osc.mc_thd - 5 binding} {osc.mc_quad - 3 binding} {osc.mc_t90 - 20 binding} {osc.mc_differ 0.0001 - binding}}

test osc-1.18b {the limits issue 14 added stand as written (a loosened AGC gate fails here)} -body {
    lmap id {osc.agc_amp osc.agc_settle osc.agc_ripple osc.agc_linear osc.xchk_vcal osc.mc_settle osc.mc_linear osc.mc_agc_amp_min osc.mc_agc_amp_max
             agc.alpha_rest agc.alpha_max agc.alpha_min agc.xchk_gbeta agc.out_dc agc.idd agc.det_n agc.ahold agc.xchk_hold agc.dc_reject agc.tau_z
             agc.xchk_tau agc.xchk_ctot agc.xchk_rz agc.mc_out_dc agc.mc_differ} {
        set r [::ipqosc::spec::row $id]
        list $id [dict get $r min] [dict get $r max] [dict get $r kind]
    }
} -result {{osc.agc_amp 20 60 binding} {osc.agc_settle - 20 binding} {osc.agc_ripple - 1 binding} {osc.agc_linear 0.9 - binding} {osc.xchk_vcal - 20 binding} {osc.mc_settle - 20 binding} {osc.mc_linear 0.9 - binding} {osc.mc_agc_amp_min 20 - binding} {osc.mc_agc_amp_max - 60 binding} {agc.alpha_rest 0.8 - binding} {agc.alpha_max - 1.005 binding} {agc.alpha_min - 0.3 binding} {agc.xchk_gbeta 0.6 1.6 binding} {agc.out_dc - 2 binding} {agc.idd - 0.1 binding} {agc.det_n 0.7 1.4 binding} {agc.ahold 0.15 0.45 binding} {agc.xchk_hold 0.6 1.6 binding} {agc.dc_reject - 5 binding} {agc.tau_z 1.2 2.8 binding} {agc.xchk_tau 0.6 1.4 binding} {agc.xchk_ctot - 10 binding} {agc.xchk_rz - 25 binding} {agc.mc_out_dc - 2 binding} {agc.mc_differ 0.0001 - binding}}

test osc-1.23 {the AGC rows fail just past their limits on each side and pass just inside: amplitude band, settling, envelope ripple, stage 1 linear} -body {
    set cases {
        osc.agc_amp       {amp1 0.01999 0.02001}
        osc.agc_amp       {amp1 0.06001 0.05999}
        osc.agc_settle    {settle 20.001e-6 19.999e-6}
        osc.agc_ripple    {ripple 1.001 0.999}
        osc.agc_linear    {x1_y1 0.899 0.901}
    }
    set out {}
    foreach {id c} $cases {
        lassign $c nm bad good
        set r [nominal]; dict set r $nm $bad
        if {$nm eq "amp1"} { dict set r h1_v1 $bad; dict set r amp_end $bad; dict set r amp_prev $bad }
        lassign [fig $id $r] kb vb
        set r [nominal]; dict set r $nm $good
        if {$nm eq "amp1"} { dict set r h1_v1 $good; dict set r amp_end $good; dict set r amp_prev $good }
        set kg [ok $id $r]
        if {!$kb} { planted "osc-1.23 $id" "$nm = $bad: $vb" }
        lappend out "$id $kb $kg"
    }
    set out
} -result {{osc.agc_amp 0 1} {osc.agc_amp 0 1} {osc.agc_settle 0 1} {osc.agc_ripple 0 1} {osc.agc_linear 0 1}}

test osc-1.24 {Monte Carlo gates the AGC in every run: one run settling past 20 us, clipping (x/y swing 0.899), or its amplitude out of the band, fails (the worst, not the mean)} -body {
    set out {}
    set r [mcraw {1 1 1 1}]; dict set r settle_2 20.5e-6
    lappend out [ok osc.mc_settle $r] [ok osc.mc_settle [mcraw {1 1 1 1}]]
    set r [mcraw {1 1 1 1}]; dict set r x1_y1_2 0.899
    lappend out [ok osc.mc_linear $r]
    set r [mcraw {1 1 1 1}]; dict set r amp1_1 0.0199
    lappend out [ok osc.mc_agc_amp_min $r]
    set r [mcraw {1 1 1 1}]; dict set r amp1_3 0.0601
    lappend out [ok osc.mc_agc_amp_max $r] [ok osc.mc_fails $r]
    set m [::ipqosc::cell::call $cell derive $P mc $r]
    planted osc-1.24 [dict get $m mc_fails]
    lappend out [string match "*run 3 seed 3: vo1 amplitude 60.1 mV outside 20..60 mV*" [dict get $m mc_fails]]
} -result {0 1 0 0 0 1 1}

test osc-1.19 {the specification's oscillator rows gate the schematic stage too (judged after extraction, measured before it)} -body {
    lmap id {osc.f0 osc.tuning osc.quad_err osc.thd_vo1 osc.idd osc.startup osc.margin} { dict get [::ipqosc::spec::row $id] stages }
} -result {sch,pex sch,pex sch,pex sch,pex sch,pex sch,pex sch,pex}

# A loop of known gain: three transconductance stages (gm into R || C twice, then an inverting
# integrator into C5 || Rbig) with a load RL at y1, the break of the ac bench (Vinj, Vb, Iinj) and its
# control lines (proc loop_lines). T(s) = -gm^3 Z(s)^2 Z5(s), Z = R/(1 + sRC), Z5 = 1/(sC5 + 1/Rbig + 1/RL):
# the frequency where imag T = 0 (real T > 0) and |T| there, by bisection on the formula.
proc known_loop {g rl} {
    set r 5000.0; set c 10e-12; set c5 2.857e-12; set rbig 1e9; set gm [expr {$g / $r}]
    set pi [expr {acos(-1)}]
    set tf {{w} {
        upvar r r c c c5 c5 rbig rbig rl rl gm gm
        set z [::ipqosc::osc::cdiv [list $r 0] [list 1 [expr {$w * $r * $c}]]]
        set y5 [list [expr {1 / $rbig + 1 / $rl}] [expr {$w * $c5}]]
        set t [::ipqosc::osc::cdiv [::ipqosc::osc::cmul $z $z] $y5]
        return [list [expr {-$gm ** 3 * [lindex $t 0]}] [expr {-$gm ** 3 * [lindex $t 1]}]]
    }}
    set a [expr {2 * $pi * 1e6}]; set b [expr {2 * $pi * 1e7}]
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($a + $b) / 2}]
        if {[lindex [apply $tf $a] 1] * [lindex [apply $tf $m] 1] <= 0} { set b $m } else { set a $m }
    }
    set t [apply $tf $m]
    set deck "* known loop g=$g RL=$rl\nVinj m vo1 dc 0 ac 1\nVb m y1 0\nIinj 0 m dc 0 ac 0\nRL y1 0 $rl\n"
    append deck "G1 0 n2 y1 0 $gm\nR2 n2 0 $r\nC2 n2 0 $c\nG2 0 vo2 n2 0 $gm\nR4 vo2 0 $r\nC4 vo2 0 $c\n"
    append deck "G3 vo1 0 vo2 0 $gm\nC5 vo1 0 $c5\nRbig vo1 0 $rbig\n.control\n"
    append deck [::ipqosc::cells::mosc_osc::loop_lines 3.18e6]
    append deck ".endc\n.end\n"
    return [list [expr {$m / 2 / $pi}] [expr {[::ipqosc::osc::cabs $t] - 1}] [lindex $t 0] $deck]
}

test osc-1.21 {the loop-gain lines read loops of known gain (146 % and -5 %: one that does not start): margin and phase-zero frequency within 0.5 %, where Tv alone is 11 % off (a bilateral break)} -constraints kit -body {
    set out {}
    foreach g {2.2 1.6} {
        lassign [known_loop $g 1e4] fx m re deck
        set d [::ipqosc::util::rundir [file join $::ipqosc_root run test-osc known-$g]]
        ::ipqosc::util::atomic_write [file join $d known.spice] $deck
        set r [::ipqosc::bench::parse [::ipqosc::util::ngspice $d known.spice]]
        set mm [expr {[dict get $r loop_margin] / 100.0}]
        lappend out [expr {abs((1 + $mm) / (1 + $m) - 1) < 0.005}] [expr {abs([dict get $r loop_f] / $fx - 1) < 0.005}]
        if {$g > 2} { lappend out [expr {abs([dict get $r loop_tv] / (1 + $m) - 1) > 0.03}] }
        puts [format "known loop g = %.2f, RL = 10 kohm: |T| - 1 = %.2f %% (formula %.2f %%) at %.4g MHz (%.4g); Tv alone %.3f" \
            $g [expr {$mm * 100}] [expr {$m * 100}] [expr {[dict get $r loop_f] / 1e6}] [expr {$fx / 1e6}] [dict get $r loop_tv]]
    }
    set out
} -result {1 1 1 1 1}

# bad input: one line, exit 1, nothing written (the committed params keep their time stamp)
proc size_bad {from to} {
    set in [file join $::ipqosc_root run test-osc bad.in]
    file mkdir [file dirname $in]
    ::ipqosc::util::atomic_write $in [string map [list $from $to] [::ipqosc::util::slurp [file join $::ipqosc_root tests cases ref_osc.in]]]
    set pf [file join $::ipqosc_root cells mosc_osc mosc_osc.params]
    set t0 [file mtime $pf]
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $in 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    # exec appends its own line on a non-zero exit
    set out [join [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"] \n]
    return [list $code [llength [split $out \n]] [expr {[file mtime $pf] == $t0}] $out]
}
test osc-1.22 {bad input: a bench setting missing, or stage 1's bias (the backstop) under the milestone's limit, is one line, exit 1, nothing written} -body {
    lassign [size_bad "cal_iter 4  " ""] c1 n1 k1 o1
    lassign [size_bad "ib_stage1  28e-6" "ib_stage1  15.8e-6"] c2 n2 k2 o2
    planted osc-1.22 "$o1 / $o2"
    list $c1 $n1 $k1 [string match "*bench needs 'cal_iter'*" $o1] $c2 $n2 $k2 [string match "*ib_stage1 1.58e-05 A is below the milestone's stage-1 limit 1.606e-05 A*" $o2]
} -result {1 1 1 1 1 1 1 1}

# ipqosc sim's choice of corners and benches (the planted-fault runs use it): a bad value is one line, exit 1, nothing run
test osc-1.25 {ipqosc sim CELL STAGE -corners/-analyses: an unknown corner, option or bench, a bench without the bench it reads (ac without tran, mc without tt), a name twice or no value is one line, exit 1, and no run folder; ipqosc help names both options} -body {
    set out {}
    set rd [file join $::ipqosc_root run $cell sch]
    set before [expr {[file isdirectory $rd] ? [lsort [glob -nocomplain -directory $rd *]] : {}}]
    foreach a {{-corners xx} {-corners tt -analyses foo} {-analyses ac} {-analyses tran,mc -corners ss} {-bogus 1} {-corners} {-corners tt,tt}} {
        set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] sim $cell sch {*}$a 2>@1} o opts]
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
        set o [join [lsearch -all -inline -not -exact [split [string trim $o] \n] "child process exited abnormally"] \n]
        lappend out [list $code [llength [split $o \n]] [string match "ipqosc: error: sim: *" $o]]
    }
    set after [expr {[file isdirectory $rd] ? [lsort [glob -nocomplain -directory $rd *]] : {}}]
    set h [exec tclsh [file join $::ipqosc_root bin ipqosc] help]
    list $out [expr {$before eq $after}] [regexp -- {sim +CELL sch\|pex \?-corners C,\.\.\? \?-analyses A,\.\.\?} $h]
} -result {{{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}} 1 1}

# ---- the short form of the flow, in a copy of the tree ------------------------------------
set tree [file join $::ipqosc_root run test-osc tree]
set released [::ipqosc::spec::released]
proc ipq {args} { tree_ipq [list IPQOSC_RELEASED=$::released IPQOSC_SHORT=1] {*}$args }
if {[testConstraint kit] && ![info exists ::env(IPQOSC_OSC_NOFLOW)]} { copy_tree }

test osc-2.1 {the short form of the oscillator's flow: every binding row measured or listed, check exits 0} -constraints kit -body {
    lassign [ipq flow [file join $tree tests cases ref_osc.in] -j 2] rc ::oscout
    puts $::oscout
    set rc
} -result 0

set short [::ipqosc::spec::cond short_corners]
set R {}
if {[testConstraint kit]} {
    set ::ipqosc::root $tree
    set R [::ipqosc::flow::load_results $cell]
    set ::ipqosc::root $::ipqosc_root
}

test osc-2.2 {every oscillator row with its cross-check, the loop gain and the Monte Carlo at the short corners} -constraints kit -body {
    set missing {}
    foreach id {osc.f0 osc.tuning osc.tuning_mono osc.quad_err osc.quad_zc osc.quad_dft osc.thd_vo1 osc.thd_vo2 osc.idd osc.startup
                osc.amp_vo1 osc.amp_vo2 osc.amp_end osc.amp_ratio osc.cal_reach osc.margin osc.loop_f osc.margin_solver osc.s1_xy osc.ph_s1
                osc.xchk_f0 osc.xchk_thd osc.xchk_t90 osc.xchk_amp osc.xchk_idd
                osc.agc_amp osc.agc_settle osc.agc_ripple osc.agc_linear osc.agc_vagc osc.agc_vripple} {
        foreach c $short {
            if {![dict exists $R [list $id sch $c]]} { lappend missing $id/$c }
        }
    }
    foreach id {osc.mc_nostart osc.mc_thd osc.mc_quad osc.mc_t90 osc.mc_thd_mean osc.mc_quad_sigma osc.mc_f0_sigma osc.mc_differ
                osc.mc_settle osc.mc_agc_amp_min osc.mc_agc_amp_max} {
        if {![dict exists $R [list $id sch tt]]} { lappend missing $id/mc }
    }
    set missing
} -result {}

test osc-2.3 {the run folders: one per short corner, one loop-gain run after each, one Monte Carlo (no planted run in the product's flow)} -constraints kit -body {
    lsort [lmap d [glob -type d [file join $tree run $cell sch *]] {file tail $d}]
} -result [lsort [concat $short [lmap c $short {set c $c-ac}] mc-mc]]

test osc-2.4 {the committed tt table (tests/cases/mosc_osc_tt.tsv) is what a fresh run measures} -constraints kit -body {
    set bad {}
    set n 0
    foreach line [split [::ipqosc::util::slurp [file join $::ipqosc_root tests cases mosc_osc_tt.tsv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id v
        incr n
        set k [list $id sch tt]
        if {![dict exists $R $k]} { lappend bad "$id missing"; continue }
        set w [dict get $R $k]
        if {[string match FAIL* $v] || [string match FAIL* $w]} {
            if {![string match FAIL* $v] || ![string match FAIL* $w]} { lappend bad "$id $v -> $w" }
            continue
        }
        if {abs($w - $v) > 1e-3 * max(abs($v), abs($w)) + 0.01} { lappend bad "$id $v -> $w" }
    }
    list [expr {$n > 20}] $bad
} -result {1 {}}

# ---- the laid-out top in the flow: sign-off, extraction, the nets' capacitance, the smoke run ------------
test osc-2.5 {the top laid out whole and signed off by its flow: both DRC decks, LVS with sizes through the hierarchy, guard and ties at zero; its area in its row} -constraints kit -body {
    set v [lmap g {sign.magic_drc sign.klayout_drc sign.lvs sign.guard sign.ties} {
        expr {[dict exists $R [list $g lay tt]] ? [dict get $R [list $g lay tt]] : "missing"}
    }]
    set a [expr {[dict exists $R {osc.area lay tt}] ? [dict get $R {osc.area lay tt}] : "missing"}]
    puts "mosc_osc sign-off (magic_drc klayout_drc lvs guard ties): $v; area $a mm2 (stretch row: <= 0.06)"
    list $v [expr {[string is double -strict $a] && $a > 0.04 && $a < 0.2}]
} -result {{0 0 0 0 0} 1}

# capacitance on net n of a netlist's capacitors (C lines of the .subckt block of cell), measured by
# ngspice: n driven by an AC source, every other node on ground, C = |Im I| / (2 pi f) (fF)
proc ngspice_cap {file cell n dir} {
    set in 0
    set t "* capacitance of $n: the capacitors of [file tail $file], every node but $n on ground\n"
    set k 0
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name a b v]} continue
        set a [expr {$a eq $n ? "t" : 0}]
        set b [expr {$b eq $n ? "t" : 0}]
        if {$a eq $b} continue
        append t "C[incr k] $a $b $v\n"
    }
    append t "Vt t 0 dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1e6 1e6\nlet c = abs(imag(i(vt))) / (2 * pi * 1e6) * 1e15\necho RESULT cap \$&c\n.endc\n.end\n"
    file mkdir $dir
    ::ipqosc::util::atomic_write [file join $dir $n.spice] $t
    set log [::ipqosc::util::ngspice $dir $n.spice]
    if {![regexp -line {^RESULT cap (\S+)} $log -> c]} { return "no result ($k capacitors)" }
    return $c
}

test osc-2.6 {the extracted capacitance of the top's sensitive nets (run/mosc_osc/pex_nets.tsv, printed by the flow) is what ngspice measures on the extracted netlist's capacitors, each net driven and every other node on ground: within 0.5 % (a factor of 2, a lost unit suffix or a net left out is far outside)} -constraints kit -body {
    set f [file join $tree run $cell pex_nets.tsv]
    set pex [file join $tree run $cell layout $cell.pex.spice]
    set tab [dict create]
    foreach line [split [::ipqosc::util::slurp $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match net\t* $line]} continue
        lassign [split $line \t] n tot
        dict set tab $n $tot
    }
    set bad {}
    dict for {n tot} $tab {
        set c [ngspice_cap $pex $cell $n [file join $::ipqosc_root run test-osc caps]]
        puts [format "  %-8s flow %9.3f fF   ngspice %s fF" $n $tot $c]
        if {![string is double -strict $c] || abs($c - $tot) > 0.005 * $tot} { lappend bad "$n $tot $c" }
    }
    list [lsort [dict keys $tab]] $bad
} -result [list [lsort [::ipqosc::cell::var mosc_osc pex_nets]] {}]

test osc-2.7 {the extracted top starts at tt from rest at the schematic's calibrated code (the smoke run, run/mosc_osc/smoke-pex.tsv): started; f0 within 10 % of the schematic's (at the schematic's code the extracted top runs about 5 % slow: the calibration, not run here, takes that up), its amplitude within 25 %, THD on vo1 under the specification's 5 %} -constraints kit -body {
    set f [file join $tree run $cell smoke-pex.tsv]
    set v [dict create]
    foreach line [split [::ipqosc::util::slurp $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id sch smoke unit
        dict set v $id [list $sch $smoke]
        puts [format "  %-14s schematic %-12s extracted %-12s %s" $id $sch $smoke $unit]
    }
    lassign [dict get $v osc.f0] f0s f0p
    lassign [dict get $v osc.amp_vo1] as ap
    lassign [dict get $v osc.thd_vo1] ts tp
    list [lindex [dict get $v started] 1] [expr {abs($f0p / $f0s - 1) < 0.10}] [expr {abs($ap / $as - 1) < 0.25}] [expr {$tp < 5}]
} -result {1 1 1 1}

# ---- the planted faults: tests/faults/mosc_osc/<fault>.patch on a copy of the test's tree and its finished
# flow (run/mosc_osc), each rerun by the copy's own CLI (the patch header's run lines), judged from the copy's
# stored figures (tests/faults.tcl); the test's tree and run folder must be left as they were -----------------
# The three run two at a time (::fault::parallel: a tclsh worker each, in its own copy) when the
# first is asked for.
set FR [dict create]
proc planted_run {name} {
    global FR tree cell
    if {![dict size $FR]} {
        set names {agcopen c4x2 r1half}
        set jobs [lmap n $names {list [file join $::ipqosc_root tests faults $cell $n.patch] $cell $tree [list run/$cell]}]
        set par [::fault::parallel $jobs 2 [file join $::ipqosc_root run test-osc parallel]]
        foreach n $names j $jobs {
            set one [dict get $par $j]
            set res [dict get $one res]
            puts "[::fault::line $res] ([format %.0f [dict get $one seconds]] s wall)"
            if {![dict get $res caught] && [dict exists $res out]} { puts [dict get $res out] }
            dict set FR $n $res
        }
    }
    return [dict get $FR $name]
}
# print each gate that caught a patch (the patch, the gate, its finding and the header's why)
proc planted_gates {name res} {
    global cell
    set why [dict get [::fault::header [file join $::ipqosc_root tests faults $cell $name.patch]] why]
    dict for {g v} [dict get $res gates] {
        if {[lindex $v 0] == 1} { planted "tests/faults/$cell/$name.patch, gate $g" "[lindex $v 1]; why: $why" }
    }
}

test osc-3.1 {C4 doubled (c4x2.patch): the copy's calibration cannot reach 3.18 MHz and f0 misses the f0 row; its f at the tune point nearest the healthy calibrated vov is within 3 % of 1/sqrt2 of the healthy f there (osc.c4x2_ratio); the tree and its run folder untouched} -constraints kit -body {
    set res [planted_run c4x2]
    planted_gates c4x2 $res
    set F [::fault::results [dict get $res tree] $cell]
    lassign [c4_judge $R $F] ok v why
    if {$ok} { planted "tests/faults/$cell/c4x2.patch, the ratio to the healthy f at the same vov" $why } else { puts "C4 doubled: $why" }
    list [dict get $res caught] [dict get $res untouched] $ok
} -result {1 1 1}

test osc-3.2 {R1's device width halved (r1half.patch): the copy's start-up bench does not start from the 1 mV kick (osc.startup FAIL "did not start", its end amplitude under the kick: osc.r1half_amp), its loop gain and its solver's margin fail osc.margin; the tree and its run folder untouched} -constraints kit -body {
    set res [planted_run r1half]
    planted_gates r1half $res
    set F [::fault::results [dict get $res tree] $cell]
    lassign [r1_judge $F] s a
    if {[lindex $s 0]} { planted "tests/faults/$cell/r1half.patch, the solver's margin against osc.margin" [lindex $s 2] } else { puts "R1 halved: [lindex $s 2]" }
    if {[lindex $a 0]} { planted "tests/faults/$cell/r1half.patch, the end amplitude against osc.r1half_amp" [lindex $a 2] } else { puts "R1 halved: [lindex $a 2]" }
    list [dict get $res caught] [dict get $res untouched] [lindex $s 0] [lindex $a 0]
} -result {1 1 1 1}

test osc-3.3 {the AGC opened (agcopen.patch): THD or quadrature fails in the copy, max(THD/5 %, quadrature/3 deg) >= 1 (osc.agcopen_excess); the tree and its run folder untouched} -constraints kit -body {
    set res [planted_run agcopen]
    planted_gates agcopen $res
    lassign [agc_judge [::fault::results [dict get $res tree] $cell]] ok v why
    if {$ok} { planted "tests/faults/$cell/agcopen.patch, the excess over THD's and quadrature's limits" $why } else { puts "AGC opened: $why" }
    list [dict get $res caught] [dict get $res untouched] $ok
} -result {1 1 1}

test osc-3.4 {a planted fault whose diff no longer applies is FAIL with the reason, never a catch, and leaves the tree as it was; a gate the copy left no result for is FAIL, never a catch} -constraints kit -body {
    set d [file join $::ipqosc_root run test-osc stale]
    file delete -force $d; file mkdir $d
    set t [::ipqosc::util::slurp [file join $::ipqosc_root tests faults $cell c4x2.patch]]
    # one context line of the diff as an older tree had it
    set t [regsub -line {^ (\s+dict set cl \$n )} $t { \1 }]
    ::ipqosc::util::atomic_write [file join $d c4x2.patch] $t
    set res [::fault::run [file join $d c4x2.patch] $cell $tree]
    planted "a stale copy of c4x2.patch" [join [dict get $res why] "; "]
    set c4 [dict get [planted_run c4x2] tree]
    lassign [::fault::verdict $c4 $cell osc.margin] f r
    list [dict get $res caught] [string match "FAIL: stale/c4x2.patch no longer applies:*" [lindex [dict get $res why] 0]] [dict get $res untouched] $f $r
} -result [list 0 1 1 -1 "no stored value of osc.margin (run/mosc_osc/results.tsv)"]

cleanupTests
