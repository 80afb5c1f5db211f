# amp.test -- the amplitude analysis (lib/ipqosc/amp.tcl, spec/milestone.md
# "Amplitude control"): the clip's harmonics in closed form against a DFT, the
# loop's propagation and zero-crossing shift against hand numbers, the scaling
# with the excess gain, the issue-13 benches (tests/cases/mosc_osc_clip.tsv)
# against the prediction within the stated tolerances (each gate with a case
# just past its limit on each side, and planted factor-of-2 and swapped-sense
# readings), the AGC's ripple and MOS-resistor estimates against independent
# forms, its gates just past their limits, and the section as committed.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::amp
package require ipqosc::milestone

set ::fixfile [file join $::ipqosc_root tests cases mosc_osc_clip.tsv]
set ::in [::ipqosc::milestone::read_in [file join $::ipqosc_root spec milestone.in]]

# ---------------------------------------------------------------- the clip in closed form
test amp-1.1 {clipped cosine: the closed-form harmonics equal the DFT of the clipped waveform (milestone::clip_harm); the fundamental is df_sat; even ones vanish} -body {
    set bad {}
    foreach a {0.1 0.3 0.55 0.8 0.97} {
        set h [::ipqosc::milestone::clip_harm 1.0 1.0 $a $a]
        for {set k 1} {$k <= 7} {incr k} {
            set dft [lindex $h $k-1 0]
            if {abs([::ipqosc::amp::clip_coef $a $k] - $dft) > 2e-3} { lappend bad "a $a k $k: [::ipqosc::amp::clip_coef $a $k] vs $dft" }
            if {abs([lindex $h $k-1 1]) > 1e-9} { lappend bad "a $a k $k: DFT not in cosine phase" }
        }
        if {abs([::ipqosc::amp::clip_coef $a 1] - [::ipqosc::osc::df_sat $a]) > 1e-12} { lappend bad "N($a)" }
    }
    list $bad [::ipqosc::amp::clip_coef 1.0 3] [::ipqosc::amp::clip_coef 0.4 2]
} -result {{} 0.0 0.0}

test amp-1.2 {square-wave limit: a -> 0 gives c3/c1 = -1/3, c5/c1 = 1/5; solve_a holds N(a) G = 1, and a = 1 (no clip) for G <= 1} -body {
    set a 1e-6
    set n [::ipqosc::amp::clip_coef $a 1]
    set g 2.058
    list [format %.4f [expr {[::ipqosc::amp::clip_coef $a 3] / $n}]] [format %.4f [expr {[::ipqosc::amp::clip_coef $a 5] / $n}]] \
        [format %.6f [expr {[::ipqosc::osc::df_sat [::ipqosc::amp::solve_a $g]] * $g}]] [::ipqosc::amp::solve_a 0.95]
} -result {-0.3333 0.2000 1.000000 1.0}

test amp-1.3 {propagation by hand at x = 1, k = 3.5: a 3rd-harmonic current c3 = -0.1 gives |Vo1_3| = 0.1 (1 + 1)/(3 (1 + 9)) = 1/150, |Vo2_3| = 0.1 |1+j|^2/|1+3j|^2 = 1/50; the zero crossings move by delta2 = -0.8/50, delta1 = +0.8/150 rad: Vo2's lag shrinks by 0.2133 x 0.1 rad} -body {
    set p [::ipqosc::amp::propagate [dict create 3 {-0.1 0.0}] 1.0 3.5]
    list [format %.6f [dict get $p thd1]] [format %.6f [dict get $p thd2]] [format %.6f [dict get $p delta2]] [format %.6f [dict get $p delta1]] \
        [format %.4f [dict get $p shift]] [format %.4f [expr {-0.8 * 0.1 * 4 / 15 * 180 / acos(-1)}]]
} -result {0.666667 2.000000 -0.016000 0.005333 -1.2223 -1.2223}

test amp-1.4 {an even harmonic moves the rising and falling crossings opposite ways: no net zero-crossing shift, but it counts in the THD} -body {
    set p [::ipqosc::amp::propagate [dict create 2 {0.05 0.02}] 0.8 3.5]
    list [format %.6f [dict get $p shift]] [expr {[dict get $p thd2] > 0}]
} -result {0.000000 1}

test amp-1.5 {the scaling law: near G = 1 the current's |h3/h1| grows with the margin (0.9 (G - 1)) and as (1 - a)^(3/2); it saturates at the square wave's 1/3; THD and the shift grow monotonically with G} -body {
    set rows [::ipqosc::amp::law {1.02 1.05 1.1 1.2 2 3 10 1000} 1.0 3.5]
    set h [lmap r $rows {dict get $r h3}]
    set t1 [lmap r $rows {dict get $r thd1}]
    set sh [lmap r $rows {dict get $r shift}]
    set r0 [lindex $rows 0]
    list [format %.2f [expr {[lindex $h 0] / 0.02}]] [format %.1f [expr {[dict get $r0 h3] / pow(1 - [dict get $r0 a], 1.5)}]] \
        [expr {abs([lindex $h end] * 3 - 1) < 0.01}] [expr {$t1 eq [lsort -real $t1]}] [expr {$sh eq [lsort -real -decreasing $sh]}]
} -result {0.90 1.1 1 1 1}

test amp-1.6 {pull: with no lag beyond the AC loop's own the oscillation stays at the phase zero (x_o = x_l, pull 0, a from N(a) G = 1); the linear form matches the exact one for a small extra lag} -body {
    set xl 0.9
    set lag_ac [expr {90 - 2 * atan($xl) * 180 / acos(-1)}]
    set p [::ipqosc::amp::clip_corner [dict create margin 1.0 x_l $xl ph_x1 [expr {-$lag_ac}] ph_int 90.0 k 3.5]]
    set q [::ipqosc::amp::clip_corner [dict create margin 1.0 x_l $xl ph_x1 [expr {-$lag_ac - 0.5}] ph_int 90.0 k 3.5]]
    list [format %.6f [dict get $p pull]] [format %.6f [expr {[dict get $p a] - [::ipqosc::amp::solve_a 2.0]}]] \
        [expr {abs([dict get $q pull_lin] / [dict get $q pull] - 1) < 0.01}]
} -result {0.000000 0.000000 1}

# ---------------------------------------------------------------- against the issue-13 benches
set ::fix [::ipqosc::amp::read_fixture $::fixfile]
set ::an ""
proc an {} {
    if {$::an eq ""} { set ::an [::ipqosc::amp::analyse $::in [::ipqosc::milestone::measured_window $::in]] }
    return $::an
}

test amp-2.1 {the issue-13 benches (fixture from commit cd88096) agree with the revised clip model within the stated tolerances at every corner} -body {
    set out {}
    dict for {c e} [dict get [an] clip] {
        foreach r [dict get $e check rows] {
            lassign $r fig p m kind tol ok
            puts [format "%s %-8s pred %8.3f bench %8.3f (%s %s) %s" $c $fig $p $m $kind $tol [expr {$ok ? "ok" : "FAIL"}]]
        }
        lappend out $c [dict get $e check ok]
    }
    set out
} -result {tt 1 ss 1 ff 1 sf 1 fs 1}

test amp-2.2 {what the first-order forms miss, as the section says: the pull from |ph_x1| alone is > 1/3 off at every corner, a from N(a) G = 1 alone is > 10 % high, odd-only THD of Vo1 is more than 1.5 times low at sf} -body {
    set out {}
    dict for {c e} [dict get [an] clip] {
        set p [dict get $e pred]; set m [dict get $::fix $c]
        lappend out [expr {![::ipqosc::amp::within rel 0.3333 [expr {[dict get $p pull_first] * 100}] [dict get $m pull]]}] \
            [expr {[dict get $p a_first] / [dict get $m s1_xy] > 1.1}]
    }
    set sf [dict get [an] clip sf pred]
    lappend out [expr {[dict get $::fix sf thd_vo1] / [dict get $sf thd1] > 1.5}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# the checks that fail when one figure of a fixture row is changed
proc perturbed {c fig v} {
    set m [dict get $::fix $c]
    dict set m $fig $v
    set ck [::ipqosc::amp::clip_check [dict get [an] clip $c pred] $m]
    return [lmap r [dict get $ck rows] {expr {[lindex $r 5] ? [continue] : [lindex $r 0]}}]
}
# the verdict of one check (1 pass) when its figure is changed
proc verdict {c fig v {row ""}} {
    if {$row eq ""} { set row $fig }
    expr {$row ni [perturbed $c $fig $v]}
}

test amp-2.3 {each tolerance just past its limit, both sides (tt): a at |pred/meas - 1| = 0.15 -+ 0.001, pull at 1/3 -+ 0.001, quad at 1.5 -+ 0.01 deg, THD of Vo2 at a factor 1.5 -+ 0.001 (its own check; Vo1's revised figure moves with it)} -body {
    set p [dict get [an] clip tt pred]
    set a [dict get $p a]; set pl [expr {[dict get $p pull] * 100}]; set q [dict get $p quad]; set t2 [dict get $p thd2]
    set out {}
    foreach {fig v} [list \
        s1_xy [expr {$a / 1.149}] s1_xy [expr {$a / 1.151}] s1_xy [expr {$a / 0.851}] s1_xy [expr {$a / 0.849}] \
        pull [expr {$pl / 1.3323}] pull [expr {$pl / 1.3343}] pull [expr {$pl / 0.6677}] pull [expr {$pl / 0.6657}] \
        quad_zc [expr {$q + 1.49}] quad_zc [expr {$q + 1.51}] quad_zc [expr {$q - 1.49}] quad_zc [expr {$q - 1.51}] \
        thd_vo2 [expr {$t2 * 1.499}] thd_vo2 [expr {$t2 * 1.501}]] {
        lappend out [verdict tt $fig $v [string map {s1_xy a} $fig]]
    }
    lappend out [verdict tt thd_vo2 [expr {$t2 / 1.499}]] [verdict tt thd_vo2 [expr {$t2 / 1.501}]]
    set out
} -result {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}

test amp-2.4 {THD of Vo1 (revised) just past a factor 1.5 each way (tt, Vo2's bench figure kept)} -body {
    set t1 [dict get [an] clip tt check thd1_rev]
    lmap f {1.499 1.501 0.6671 0.6662} { verdict tt thd_vo1 [expr {$t1 / $f}] }
} -result {1 0 1 0}

test amp-2.5 {planted readings: THD taken x2, the pull's sign swapped, the integrator's lag read as a lead (ph_int 90 + 1.38), the peak-to-peak swing for the peak (s1_xy x2): each fails} -body {
    set m [dict get $::fix tt]
    set out {}
    lappend out [perturbed tt thd_vo2 [expr {2 * [dict get $m thd_vo2]}]]
    lappend out [perturbed tt pull [expr {-[dict get $m pull]}]]
    lappend out [perturbed tt s1_xy [expr {2 * [dict get $m s1_xy]}]]
    set ci [dict get [an] clip tt in]
    dict set ci ph_int [expr {180 - [dict get $ci ph_int]}]
    set ck [::ipqosc::amp::clip_check [::ipqosc::amp::clip_corner $ci] $m]
    lappend out [lmap r [dict get $ck rows] {expr {[lindex $r 5] ? [continue] : [lindex $r 0]}}]
    foreach o $out { planted "amp: planted reading" "fails $o" }
    set out
} -result {{thd_vo2 thd_vo1} pull a quad_zc}

test amp-2.6 {the clip fixture: header, numbers, one-line errors} -setup {
    set d [file join $::ipqosc_root run test-amp]
    file delete -force $d; file mkdir $d
    set t [::ipqosc::util::slurp $::fixfile]
} -body {
    set out [list [lsort [dict keys $::fix]] [dict get $::fix sf ph_x1]]
    ::ipqosc::util::atomic_write [file join $d bad1.tsv] [string map {"\t-16.69\t" "\tabc\t"} $t]
    ::ipqosc::util::atomic_write [file join $d bad2.tsv] [string map {"corner\tmos" "corner\tmosx"} $t]
    foreach f {bad1.tsv bad2.tsv nonesuch.tsv} {
        catch {::ipqosc::amp::read_fixture [file join $d $f]} msg
        lappend out [llength [split $msg \n]] [regexp {clip fixture} $msg]
    }
    set out
} -cleanup {
    file delete -force $d
} -result {{ff fs sf ss tt} -16.69 1 1 1 1 1 1}

# ---------------------------------------------------------------- the AGC's estimates and gates
test amp-3.1 {ripple by hand: with R_z = 0 the filter is C_i + C_p, v_rip = (4/(3 pi)) (pi/2) m_det I_ref/m_det/(2 w0 C_tot) = (2/3) I_ref/(2 w0 C_tot); d_alpha = G_beta v_rip at alpha0 = 1/2; h3 = d_alpha/(2 alpha0)} -body {
    set w0 [expr {2 * acos(-1) * 3.18e6}]
    set r [::ipqosc::amp::ripple [dict create g_beta 4.5 m_det 25 i_ref 2.222e-7 r_z 0.0 c_i 8e-12 c_p 0.666e-12] $w0 0.5 1.0 3.5]
    set v [expr {2.0 / 3 * 2.222e-7 / (2 * $w0 * 8.666e-12)}]
    list [format %.5f [expr {[dict get $r v_rip] / $v}]] [format %.5f [expr {[dict get $r d_alpha] / (4.5 * $v)}]] [format %.5f [expr {[dict get $r h3] / [dict get $r d_alpha]}]] \
        [format %.5f [expr {[dict get $r thd1] / ([dict get $r h3] * 100 / 15)}]]
} -result {1.00000 1.00000 1.00000 1.00000}

test amp-3.2 {MOS resistors at alpha = 1 with no clip: amp::pairs equals milestone::thd (same loop, written twice) at tt's calibrated vov} -body {
    set x [::ipqosc::milestone::ctx $::in]
    set coef [::ipqosc::milestone::pair_poly $x tt 0.72 1.2]
    set r [expr {1.0 / [lindex $coef 0]}]
    set c 10e-12
    set d [dict create r1 $r r2 $r r3 $r r4 $r r5 $r c2 $c c4 $c c5 [expr {$c / 3.5}]]
    set m [::ipqosc::milestone::thd $d 1.0 0.2 1.0 0.0 $coef 0.0 [expr {1.0 / ($r * $c)}]]
    set p [::ipqosc::amp::pairs $coef 0.2 1.0 1.0 3.5 ::ipqosc::milestone::pair_harm]
    list [format %.4f [expr {[dict get $p thd1] / [dict get $m thd]}]] [expr {[dict get $p thd1] > 0}]
} -result {1.0000 1}

test amp-3.3 {AGC gates just past their limits: phase margin 45 deg -+ 0.01, t90 and 5 % settling at the budget -+ 1 ns, extrema 1 and 2} -body {
    set tl 17e-6
    set lp [dict create pm 45.01]; set run [dict create t90 [expr {$tl - 1e-9}] t_settle5 [expr {$tl - 1e-9}] extrema 1]
    set out [list [::ipqosc::amp::agc_gates $lp $run $tl]]
    lappend out [::ipqosc::amp::agc_gates [dict create pm 44.99] [dict create t90 [expr {$tl + 1e-9}] t_settle5 [expr {$tl + 1e-9}] extrema 2] $tl]
    lappend out [dict get [::ipqosc::amp::agc_gates $lp [dict replace $run t_settle5 Inf] $tl] settle]
} -result {{pm 1 t90 1 settle 1 ringing 1} {pm 0 t90 0 settle 0 ringing 0} 0}

test amp-3.4 {the AGC at every corner: phase margin, start-up, settling and ringing gates pass; it holds stage 1's x current at the sizing's held peak (pi/2) m_det k I_ref below the clip, alpha0 near P_crit/P_full} -body {
    set out {}
    set ap [dict get [an] agcp]
    dict for {c e} [dict get [an] agc] {
        set ok [expr {[llength [lsearch -all [dict values [dict get $e gates]] 0]] == 0}]
        set ipk [expr {[dict get $e run a_final] / [dict get $e r]}]
        lappend out $c $ok [format %.3f [expr {$ipk / [dict get $ap ipk_hold]}]] \
            [format %.3f [expr {[dict get $e loop alpha0] * (1 + [dict get $e margin])}]]
    }
    list $out [dict get [an] ok]
} -result {{tt 1 1.000 1.000 ss 1 1.000 1.000 ff 1 1.000 1.000 sf 1 1.000 1.000 fs 1 1.000 1.000} 1}

test amp-3.5 {input: agc_spread out of range and a missing AGC parameter are one-line errors; agc_alpha_rest outside 0.5..1 too} -body {
    set out {}
    catch {::ipqosc::amp::analyse [dict replace $::in agc_spread 1.5] ""} m; lappend out $m
    catch {::ipqosc::amp::agc_dict [dict create ilim 1] 1.0} m; lappend out $m
    catch {::ipqosc::amp::rest_alpha [dict replace $::in agc_alpha_rest 0.3] tt} m; lappend out $m
    lappend out [::ipqosc::amp::rest_alpha [dict replace $::in agc_alpha_rest {tt 0.8 ss 0.7}] ss] [::ipqosc::amp::rest_alpha [dict remove $::in agc_alpha_rest] tt]
} -result {{milestone input: agc_spread '1.5' must be a number in 0..1} {AGC parameters: g_beta missing} {agc_alpha_rest: '0.3' must lie between 0.5 and 1} 0.7 {}}

# ---------------------------------------------------------------- the section
test amp-4.1 {the section: its six parts, a per-corner row in the clip and loop tables, every formula's key terms; the committed spec/milestone.md ends with exactly it} -body {
    set w [dict get [an] win]
    set L [::ipqosc::amp::section $::in $w [an]]
    set md [::ipqosc::util::slurp [file join $::ipqosc_root spec milestone.md]]
    set sec [join $L \n]
    list [llength [regexp -all -inline -line {^### [1-6]\. } $sec]] [llength [regexp -all -inline -line {^\| (?:tt|ss|ff|sf|fs) \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ / [0-9.]+ \|.*\| pass \|$} $sec]] \
        [llength [regexp -all -inline -line {^\| (?:tt|ss|ff|sf|fs) \|.*\| pass \|$} $sec]] \
        [expr {[string first "N(a) G = 1" $sec] >= 0 && [string first "x_o = tan(45 deg" $sec] >= 0 && [string first "alpha P G1 G3 G5/(C2 C4 C5)" $sec] >= 0 && [string first "L(s) = A0 sigma' G_b K_d Z_f(s)/(s (1 + s/w_g))" $sec] >= 0 && [string first "(4/(3 pi)) (Ipk/m_det) |Z_f(j 2 w0)|" $sec] >= 0}] \
        [expr {[string range $md end-[string length $sec] end] eq "$sec\n"}] [string first "# First milestone" $md]
} -result {6 5 10 1 1 0}

test amp-4.2 {no section when the input names none of its fixtures} -body {
    ::ipqosc::amp::section [dict remove $::in clip_fixture agc tuning] ""
} -result {}


# the analysis held against the oscillator's benches with the AGC (issue 14): the committed tt table
# tests/cases/mosc_osc_tt.tsv (make fixture-osc, the schematic flow's figures at tt)
proc ttfig {} {
    set out [dict create]
    foreach line [split [::ipqosc::util::slurp [file join $::ipqosc_root tests cases mosc_osc_tt.tsv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id v
        dict set out $id $v
    }
    return $out
}
test amp-5.1 {the analysis against the benches at tt: held amplitude within 25 %, t90 and AGC settling within a factor 2, THD of Vo1 within a factor 4 (the conveyors' own distortion is not in the model)} -body {
    set f [ttfig]
    set e [dict get [an] agc tt]
    set run [dict get $e run]
    set a_p [expr {[dict get $run a_final] * 1e3}]
    set a_b [dict get $f osc.agc_amp]
    set t90_p [expr {[dict get $run t90] * 1e6}]
    set t90_b [dict get $f osc.startup]
    set st_p [expr {[dict get $run t_settle10] * 1e6}]
    set st_b [dict get $f osc.agc_settle]
    set th_p [dict get $e thd1]
    set th_b [dict get $f osc.thd_vo1]
    puts [format "tt: vo1 amplitude %.1f mV predicted / %.1f mV bench; t90 %.2f / %.2f us; AGC settling (10 %%) %.2f / %.2f us; THD vo1 %.3f / %.3f %%" $a_p $a_b $t90_p $t90_b $st_p $st_b $th_p $th_b]
    list [expr {abs($a_p / $a_b - 1) <= 0.25}] [expr {$t90_p / $t90_b <= 2 && $t90_b / $t90_p <= 2}] [expr {$st_p / $st_b <= 2 && $st_b / $st_p <= 2}] \
        [expr {$th_p / $th_b <= 4 && $th_b / $th_p <= 4}]
} -result {1 1 1 1}

cleanupTests
