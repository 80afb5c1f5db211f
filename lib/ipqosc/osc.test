# osc.test -- the equation solver: the closed forms of the MOS-C oscillator
# paper (Sect. III and IV), the k = 2 boundary, start-up as a finding,
# non-physical input, sensitivities, the specification's two electrical
# planted faults at equation level, the sympy
# re-derivation (lib/ipqosc/sympy/osc_check.py) against the solver at four points,
# and the envelope with the amplitude control (agc_run, agc_loop; issue 14).
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::osc

set R 5004.9
set C 10e-12
proc comp {k {p 1.0} args} {
    dict merge [dict create r1 $::R r2 $::R r3 $::R r4 $::R r5 $::R c2 $::C c4 $::C c5 [expr {$::C / $k}] p $p] $args
}
set havepy [expr {![catch {::ipqosc::util::python sympy}]}]
if {!$havepy} { puts "nokit: no python3 with sympy; the sympy tests of osc.test are skipped" }
testConstraint sympy $havepy

test osc-1.1 {f0 = 1/(2 pi sqrt(R2R4C2C4)) = 3.1831 MHz for 5004.9 ohm, 10 pF (eq. 13)} -body {
    dict get [::ipqosc::osc::solve [comp 3]] f0_ideal
} -match rel -result {3.18e6 1e-4}

test osc-1.2 {equal R, C5 = C/2 (the specification's 5 pF, k = 2), ideal conveyors: exactly on the boundary, never starts} -body {
    set s [::ipqosc::osc::solve [comp 2]]
    list [format %.6f [dict get $s margin]] [dict get $s starts] [::ipqosc::osc::verdict [comp 2]]
} -result {0.000000 0 {does not start: margin 0.0 %}}

test osc-1.3 {k = 3, P = 0.9: margin = P k/2 - 1 = 35 %; Routh (pcrit) and the closed form agree} -body {
    set s [::ipqosc::osc::solve [comp 3 0.9]]
    list [format %.4f [dict get $s margin]] [format %.4f [dict get $s margin_ideal]] [format %.4f [dict get $s pcrit]]
} -result {0.3500 0.3500 0.6667}

test osc-1.4 {growth rate near the boundary: sigma = 0.2 m omega0 to first order (hand perturbation of the cubic)} -body {
    set s [::ipqosc::osc::solve [comp 2.02]]
    set m [dict get $s margin]
    expr {[dict get $s sigma] / (0.2 * $m * 2 * acos(-1) * [dict get $s f0_ideal])}
} -match rel -result {1.0 0.02}

test osc-1.5 {Vo2/Vo1: magnitude 1/k, phase -90 degrees (Vo2 lags) with ideal parts (eq. 17)} -body {
    set s [::ipqosc::osc::solve [comp 3]]
    list [format %.5f [dict get $s vo2_vo1]] [format %.4f [dict get $s ph_vo2_vo1]] [format %.4f [dict get $s quad_err]]
} -result {0.33333 -90.0000 0.0000}

test osc-1.6 {finite Rz at C5: quadrature error = atan(1/(w C5 Rz)) at the steady frequency} -body {
    set s [::ipqosc::osc::solve [comp 3 0.9 rz 860e3]]
    set w [expr {2 * acos(-1) * [dict get $s f_osc]}]
    expr {[dict get $s quad_err] / (atan(1.0 / ($w * $::C / 3 * 860e3)) * 180 / acos(-1))}
} -match rel -result {1.0 1e-6}

test osc-1.7 {Rx adds to R1, R3, R5 (margin falls as (R/(R+Rx))^3); f0 untouched} -body {
    set a [::ipqosc::osc::solve [comp 3 1.0 rx 250]]
    list [format %.5f [expr {(1 + [dict get $a margin]) / 1.5 / pow($::R / ($::R + 250), 3)}]] [format %.5f [expr {[dict get $a f_osc] / [dict get $a f0_ideal]}]]
} -result {1.00000 1.00000}

test osc-2.1 {sensitivities: f0 -1/2 to R2 R4 C2 C4 and 0 to R1 R3 R5 C5 (eq. 19); loop gain -1 to R1 R3 R5 C5, +3/2 to R2 R4, +1/2 to C2 C4} -body {
    set s [::ipqosc::osc::sens [comp 3 0.9]]
    lmap x {r1 r2 r3 r4 r5 c2 c4 c5} { list $x [format %.3f [dict get $s $x f0]] [format %.3f [dict get $s $x gain]] }
} -result {{r1 0.000 -1.000} {r2 -0.500 1.500} {r3 0.000 -1.000} {r4 -0.500 1.500} {r5 0.000 -1.000} {c2 -0.500 0.500} {c4 -0.500 0.500} {c5 0.000 -1.000}}

test osc-2.2 {margin spread from R mismatch: sigma(1+m)/(1+m) = sigma_R sqrt(3 + 2 (3/2)^2) = 2.739 sigma_R} -body {
    ::ipqosc::osc::margin_sigma [comp 3 0.9] 0.005
} -match rel -result {0.013693 1e-3}

test osc-3.1 {planted fault (the specification's): R1's width halved doubles R1: the start-up condition is lost, a finding} -body {
    set d [comp 3 0.9 r1 [expr {2 * $::R}]]
    list [::ipqosc::osc::verdict $d] [dict get [::ipqosc::osc::solve $d] starts] [::ipqosc::osc::t90 $d 1e-3 30e-6]
} -result {{does not start: margin -32.5 %} 0 Inf}

test osc-3.2 {planted fault (the specification's): C4 doubled: f0 falls by 1/sqrt(2)} -body {
    set a [dict get [::ipqosc::osc::solve [comp 3 0.9]] f_osc]
    set b [dict get [::ipqosc::osc::solve [comp 3 0.9 c4 [expr {2 * $::C}]]] f_osc]
    expr {$b / $a}
} -match rel -result {0.70711 1e-4}

test osc-3.3 {start-up: linear growth t = ln(0.9 Af/A0)/sigma; with the limiter the envelope takes longer, and the final amplitude solves N(a)(1+m) = 1} -body {
    set d [comp 3 0.9]
    set s [dict get [::ipqosc::osc::solve $d] sigma]
    lassign [::ipqosc::osc::amp_final $d 30e-6] af a
    set tl [::ipqosc::osc::t90 $d 1e-3 inf $af]
    set tn [::ipqosc::osc::t90 $d 1e-3 30e-6]
    list [format %.4f [expr {$tl * $s / log(0.9 * $af / 1e-3)}]] [expr {$tn > $tl && $tn < 1.5 * $tl}] \
        [format %.5f [expr {[::ipqosc::osc::df_sat $a] * 1.35}]] [format %.4f [expr {$af * $a / (30e-6 * $::R)}]]
} -result {1.0000 1 1.00000 1.0000}

test osc-3.4 {describing function of a saturation: 1 below the limit, 2/pi(asin a + a sqrt(1-a^2)) above} -body {
    list [::ipqosc::osc::df_sat 1.2] [format %.4f [::ipqosc::osc::df_sat 0.5]] [::ipqosc::osc::df_sat 0]
} -result {1.0 0.6090 0.0}

test osc-4.1 {non-physical input: one line, no crash} -body {
    set out {}
    foreach bad {{r1 -5} {c5 0} {p 0} {rz -1} {rx -3} {c2 abc}} {
        catch {::ipqosc::osc::solve [dict merge [comp 3] $bad]} msg
        lappend out [string match "non-physical input: *" $msg][llength [split $msg \n]]
    }
    catch {::ipqosc::osc::solve [dict remove [comp 3] c5]} msg
    lappend out $msg
} -result {11 11 11 11 11 11 {non-physical input: c5 missing}}

test osc-4.2 {the CLI reports a non-physical point in one line and exits non-zero} -body {
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] solve r1 -1 r2 5e3 r3 5e3 r4 5e3 r5 5e3 c2 1e-11 c4 1e-11 c5 3e-12} msg]
    list $rc $msg
} -result {1 {ipqosc: error: non-physical input: r1 = '-1' must be a positive finite number}}

test osc-4.3 {the CLI prints a non-starting point as a finding (exit 1), not a crash} -body {
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] solve r1 5e3 r2 5e3 r3 5e3 r4 5e3 r5 5e3 c2 1e-11 c4 1e-11 c5 5e-12 p 0.9} msg opts]
    list [lindex [dict get $opts -errorcode] end] [lindex [split $msg \n] end-1]
} -result {1 {does not start: margin -10.0 %}}

test osc-5.1 {sympy re-derives the MOS-C oscillator paper's eq. (12)-(14), (17) (Sect. III), (23)-(27) (Sect. IV), Rx and Rz forms: every identity holds} -constraints sympy -body {
    set py [::ipqosc::util::python sympy]
    set ::sym [exec $py [file join $::ipqosc_root lib ipqosc sympy osc_check.py] --points [file join $::ipqosc_root tests cases osc_points.tsv] 2>@1]
    puts $::sym
    list [regexp -line {^0 identities failed$} $::sym] [llength [regexp -all -inline -line {^ok    } $::sym]] [llength [regexp -all -inline -line {^FAIL} $::sym]]
} -result {1 18 0}

# the sympy figures at each point against the Tcl solver's
set k 0
foreach line [split [::ipqosc::util::slurp [file join $::ipqosc_root tests cases osc_points.tsv]] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set f [split $line \t]
    if {[lindex $f 0] eq "name"} { set cols $f; continue }
    set d [dict create]
    foreach c $cols v $f { dict set d $c $v }
    set name [dict get $d name]
    dict unset d name
    incr k
    test osc-5.2.$k "point $name: sympy and the Tcl solver agree (pcrit, margin, growth rate, frequencies, Vo2/Vo1)" -constraints sympy -body {
        if {![regexp -line "^POINT\t$name\t(.*)\$" $::sym -> rest]} { error "no sympy line for $name" }
        set py [dict create]
        foreach kv [split $rest \t] { lassign [split $kv =] a b; dict set py $a $b }
        set tcl [::ipqosc::osc::solve $d]
        set wn [expr {2 * acos(-1) * [dict get $tcl f0_ideal]}]
        set bad {}
        foreach key {pcrit f_grow f_osc vo2_vo1 ph_vo2_vo1} {
            if {abs([dict get $tcl $key] / [dict get $py $key] - 1) > 1e-6} { lappend bad $key [dict get $tcl $key] [dict get $py $key] }
        }
        # margin and sigma can be ~0: compare on their scale (1, omega0)
        if {abs([dict get $tcl margin] - [dict get $py margin]) > 1e-6} { lappend bad margin }
        if {abs([dict get $tcl sigma] - [dict get $py sigma]) > 1e-6 * $wn} { lappend bad sigma [dict get $tcl sigma] [dict get $py sigma] }
        set bad
    } -result {}
}

# ---------------------------------------------------------------- the AGC's envelope (issue 14)
# the sized AGC of cells/mosc_agc (its numbers, typed here: the solver knows no cell)
set ::agc0 [dict create margin 1.0 ilim 16.06e-6 g_beta 4.5 clamp_ratio 35.6 m_det 25 i_ref 2.222e-7 r_z 2.502e5 c_i 7.992e-12 c_p 6.66e-13]

test osc-6.1 {PI loop filter by hand: L = K (R_z + 1/(s C_i))/s, K R_z = 1e6, R_z C_i = 1 us: (1e6/w)^2 (1 + (1e6/w)^2) = 1 gives wc = 1e6 sqrt(golden ratio), PM = atan(wc/wz)} -body {
    set k 8.0
    set l [::ipqosc::osc::pi_loop $k [expr {1e6 / $k}] [expr {1e-6 * $k / 1e6}] 0.0]
    set wc [expr {1e6 * sqrt((1 + sqrt(5)) / 2)}]
    list [format %.5f [expr {[dict get $l wc] / $wc}]] [format %.3f [dict get $l pm]] [format %.3f [expr {atan($wc / 1e6) * 180 / acos(-1)}]] [dict get $l wp]
} -result {1.00000 51.827 51.827 Inf}

test osc-6.2 {envelope loop constant: K = A0 sigma' G_b K_d = I_ref sigma' G_beta at alpha0 = 1/2 (A0 K_d = I_ref), sigma' = 0.2 (1 + m) w0 for the ideal cubic (equal R, margin 1); A0 = (pi/2) m_det I_ref R} -body {
    set l [::ipqosc::osc::agc_loop [comp 3.5] $::agc0]
    set w0 [expr {1.0 / ($::R * $::C)}]
    list [format %.4f [dict get $l alpha0]] [format %.4f [expr {[dict get $l sigma_d] / (0.4 * $w0)}]] \
        [format %.4f [expr {[dict get $l k] / (2.222e-7 * 0.4 * $w0 * 4.5)}]] [format %.5f [expr {[dict get $l a0] / (acos(-1) / 2 * 25 * 2.222e-7 * $::R)}]]
} -result {0.5000 1.0000 1.0000 1.00000}

test osc-6.3 {the sized AGC's loop: crossover near wc = K R_z = 2e6 rad/s (the zero at wc/4 lifts, the ripple pole at 3 wc lowers it), phase margin atan(4) - atan(1/3) = 57.5 deg to first order} -body {
    set l [::ipqosc::osc::agc_loop [comp 3.5] $::agc0]
    list [expr {[dict get $l wc] > 1.7e6 && [dict get $l wc] < 2.1e6}] [expr {abs([dict get $l pm] - 57.5) < 3}]
} -result {1 1}

test osc-6.4 {detector: mean |i| of a clipped sine, closed form against a 20000-point average; 2/pi of the peak unclipped} -body {
    set out {}
    foreach {ipk ilim} {10e-6 16e-6 30e-6 16e-6 100e-6 16e-6} {
        set s 0.0
        for {set i 0} {$i < 20000} {incr i} { set s [expr {$s + min($ilim, abs($ipk * sin(2 * acos(-1) * ($i + 0.5) / 20000)))}] }
        lappend out [format %.5f [expr {[::ipqosc::osc::mean_abs_clip $ipk $ilim] / ($s / 20000)}]]
    }
    set out
} -result {1.00000 1.00000 1.00000}

test osc-6.5 {agc_run with the AGC out of reach (m_det I_ref above the clip's mean): the clip holds; t90 and A_final equal osc::t90 and amp_final at P_full alpha_rest (two integrators)} -body {
    set agc [dict replace $::agc0 i_ref 1e-6]
    set r [::ipqosc::osc::agc_run [comp 3.5] $agc {steps 4000 t_end 20e-6}]
    set d [comp 3.5 [expr {2 * 2 / 3.5 * [dict get $r alpha_rest]}]]
    lassign [::ipqosc::osc::amp_final $d 16.06e-6] af
    set t [::ipqosc::osc::t90 $d 1e-3 16.06e-6]
    list [dict get $r held] [format %.3f [expr {[dict get $r a_final] / $af}]] [expr {abs([dict get $r t90] / $t - 1) < 0.03}] [expr {abs([dict get $r a_end] / $af - 1) < 0.01}]
} -result {clip 1.000 1 1}

test osc-6.6 {agc_run, the sized AGC from 1 mV: t90 no shorter than the growth at rest allows, ln(0.9 A_f/a0)/sigma_rest, and within 0.3 us of it; settles to A_final, alpha 1/2; no ringing; the step count halved moves t90 < 1 %} -body {
    set r [::ipqosc::osc::agc_run [comp 3.5] $::agc0 {steps 6000 t_end 30e-6}]
    set r2 [::ipqosc::osc::agc_run [comp 3.5] $::agc0 {steps 3000 t_end 30e-6}]
    set tb [expr {log(0.9 * [dict get $r a_final] / 1e-3) / [dict get $r sigma_rest]}]
    puts [format "agc_run: t90 %.3f us (bound %.3f us), overshoot %.0f %%, settled 5 %% at %.2f us, extrema %d" [expr {[dict get $r t90] * 1e6}] [expr {$tb * 1e6}] [expr {[dict get $r overshoot] * 100}] [expr {[dict get $r t_settle5] * 1e6}] [dict get $r extrema]]
    list [dict get $r held] [expr {[dict get $r t90] >= $tb && [dict get $r t90] <= $tb + 0.3e-6}] [expr {[dict get $r t_settle5] < 20e-6}] \
        [expr {abs([dict get $r a_end] / [dict get $r a_final] - 1) < 0.01}] [format %.3f [dict get $r alpha_end]] [dict get $r extrema] [dict get $r rings] \
        [expr {abs([dict get $r2 t90] / [dict get $r t90] - 1) < 0.01}]
} -result {agc 1 1 1 0.500 0 0 1}

test osc-6.7 {ringing: without R_z (pure integral control on the integrating envelope) the loop is undamped and rings on; the count flags it} -body {
    set r [::ipqosc::osc::agc_run [comp 3.5] [dict replace $::agc0 r_z 0] {steps 6000 t_end 30e-6}]
    planted "agc: R_z = 0" "[dict get $r extrema] envelope extrema after the first peak, never settles to 5 %"
    list [expr {[dict get $r extrema] >= 4}] [dict get $r rings] [dict get $r t_settle5]
} -result {1 1 Inf}

test osc-6.8 {ringing gate just past its limit (at most one extremum): R_z x 0.5 gives 2 extrema (fails), R_z x 0.7 gives 1 (passes)} -body {
    set out {}
    foreach f {0.5 0.7} {
        set r [::ipqosc::osc::agc_run [comp 3.5] [dict replace $::agc0 r_z [expr {2.502e5 * $f}]] {steps 6000 t_end 30e-6}]
        lappend out [dict get $r extrema] [dict get $r rings]
    }
    set out
} -result {2 1 1 0}

test osc-6.9 {f0 and the quadrature untouched by the AGC: at P = pcrit the frequency is 1/(2 pi sqrt(R2R4C2C4)) for any P_full, and Vo2/Vo1 stays -s R5 C5} -body {
    set out {}
    foreach m {0.5 1.0 2.0} {
        set s [::ipqosc::osc::solve [comp 3.5 [expr {2 / 3.5 * (1 + $m)}]]]
        lappend out [format %.6f [expr {[dict get $s f_osc] / [dict get $s f0_ideal]}]] [format %.4f [dict get $s ph_vo2_vo1]]
    }
    set out
} -result {1.000000 -90.0000 1.000000 -90.0000 1.000000 -90.0000}

test osc-6.10 {AGC input: a missing or negative key is one line; steps must be a count} -body {
    set out {}
    catch {::ipqosc::osc::agc_run [comp 3.5] [dict remove $::agc0 i_ref]} m; lappend out $m
    catch {::ipqosc::osc::agc_run [comp 3.5] [dict replace $::agc0 c_p -1]} m; lappend out $m
    catch {::ipqosc::osc::agc_run [comp 3.5] $::agc0 {steps 2.5}} m; lappend out $m
    catch {::ipqosc::osc::agc_loop [comp 3.5] [dict replace $::agc0 i_ref 1e-6]} m; lappend out $m
    set out
} -result {{AGC: i_ref missing} {AGC: c_p = '-1' must be a finite number >= 0} {agc_run: steps must be an integer >= 10} {agc_loop: the AGC does not hold the amplitude (clip)}}

cleanupTests
