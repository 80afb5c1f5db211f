# amp.tcl -- the oscillator's amplitude analysis (issue 14; spec/milestone.md,
# section "Amplitude control"): why the stage-1 clip of issue 13 gives the THD,
# the zero-crossing quadrature error and the f0 pull it gives, and how much of
# each the amplitude control (AGC) leaves.
#
#   the clip    describing function N(a) (::ipqosc::osc::df_sat), the odd
#               harmonics of a clipped sine in closed form, carried through the
#               linear loop with ideal conveyors (equal R, C2 = C4 = C, C5 = C/k)
#               to Vo2 (the R4 || C4 node) and Vo1 (the C5 node); the zero
#               crossings they move; the pull of the frequency by the clipping
#               stage's lag; held against the issue-13 benches (a fixture).
#   the AGC     the envelope loop (::ipqosc::osc::agc_run, agc_loop), the ripple
#               of the control node and the MOS resistors at the held amplitude.
#
# Knows no cell: every number comes in a dict (the section writer reads the
# files the milestone input names: keys clip_fixture, agc).
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::osc
package provide ipqosc::amp 0.1

namespace eval ::ipqosc::amp {
    namespace import ::ipqosc::util::fail
    variable pi [expr {acos(-1)}]
    # harmonics carried (odd ones for the clip)
    variable nharm 7
    # tolerances of the clip check (bench against prediction):
    #   a: |pred/meas - 1| <= 0.15; thd: within a factor 1.5 either way;
    #   quad: |pred - meas| <= 1.5 deg; pull: |pred/meas - 1| <= 1/3
    variable tol {a 0.15 thd 1.5 quad 1.5 pull 0.3333}
    # AGC gates: phase margin (deg, at least), ringing (envelope extrema after the first peak, at most)
    variable agc_gate {pm_min 45 extrema_max 1}
    # the clip fixture's columns (tests/cases/mosc_osc_clip.tsv); words, the rest numbers
    variable fix_cols {corner mos cap scale vov ilim margin loop_f f_osc pull s1_xy ph_x1 ph_int ph_s1 ph_s2 thd_vo1 thd_vo2 quad_zc quad_dft amp_vo1 amp_vo2}
    variable fix_words {corner mos cap}
}

# ---------------------------------------------------------------- complex helpers
proc ::ipqosc::amp::cm {a b} { ::ipqosc::osc::cmul $a $b }
proc ::ipqosc::amp::cd {a b} { ::ipqosc::osc::cdiv $a $b }
proc ::ipqosc::amp::ca {a} { ::ipqosc::osc::cabs $a }
# phase in radians
proc ::ipqosc::amp::ph {a} { expr {atan2([lindex $a 1], [lindex $a 0])} }

# ---------------------------------------------------------------- the clip
# ::ipqosc::amp::clip_coef --
#   Cosine-series coefficient of the k-th harmonic of cos(theta) clipped at +-a
#   (0 < a <= 1; the unclipped amplitude is 1), in closed form. With tc = asin(a):
#     k = 1:   N(a) = (2/pi)(tc + a cos tc)                        (the describing function)
#     k odd:   (-1)^((k-1)/2) (4/pi) [ (sin((k-1)tc)/(k-1) - sin((k+1)tc)/(k+1))/2 + a cos(k tc)/k ]
#     k even:  0 (a symmetric clip)
#   (the sine-phase coefficients of sin(theta) clipped, turned to the cosine phase).
# Arguments:
#   a  clip level over the unclipped amplitude; k  harmonic
# Results:
#   the coefficient (relative to the unclipped amplitude)
proc ::ipqosc::amp::clip_coef {a k} {
    variable pi
    if {$a >= 1} { return [expr {$k == 1 ? 1.0 : 0.0}] }
    if {$a <= 0} { set a 0.0 }
    if {$k % 2 == 0} { return 0.0 }
    set tc [expr {asin($a)}]
    if {$k == 1} { return [expr {2.0 / $pi * ($tc + $a * cos($tc))}] }
    set b [expr {4.0 / $pi * (0.5 * (sin(($k - 1) * $tc) / ($k - 1) - sin(($k + 1) * $tc) / ($k + 1)) + $a * cos($k * $tc) / $k)}]
    return [expr {(($k - 1) / 2) % 2 ? -$b : $b}]
}

# ::ipqosc::amp::solve_a --
#   The clip ratio the loop settles at: N(a) g = 1 (g = the loop gain ratio |T| at
#   the oscillation, 1 + margin at the phase zero), by bisection; 1 when g <= 1.
proc ::ipqosc::amp::solve_a {g} {
    if {$g <= 1} { return 1.0 }
    set lo 0.0; set hi 1.0
    for {set i 0} {$i < 60} {incr i} {
        set a [expr {($lo + $hi) / 2}]
        if {[::ipqosc::osc::df_sat $a] * $g > 1} { set hi $a } else { set lo $a }
    }
    return [expr {($lo + $hi) / 2}]
}

# ::ipqosc::amp::shape --
#   The ideal loop from stage 1's current into R2 || C2 to the outputs, at
#   x = f/f_RC (equal R, C2 = C4 = C, C5 = C/k, ideal conveyors), per unit of R:
#     Vo2 = I R/(1 + jx)^2,   Vo1 = -Vo2 G5/(s C5) = Vo2 j k/x
# Results:
#   {S2 S1} complex
proc ::ipqosc::amp::shape {x k} {
    set s2 [cd {1.0 0.0} [cm [list 1.0 $x] [list 1.0 $x]]]
    return [list $s2 [cm $s2 [list 0.0 [expr {double($k) / $x}]]]]
}

# ::ipqosc::amp::propagate --
#   Harmonic currents into R2 || C2 (relative to the fundamental's, taken real
#   and positive) carried to Vo2 and Vo1 at x = f/f_RC: per harmonic h the
#   relative amplitude r_h = |V_h|/|V_1| and phase phi_h = arg V_h - h arg V_1; THD;
#   and the zero-crossing delay (radians of the fundamental) they give each
#   output, averaged over its rising and falling crossings (even harmonics
#   cancel there): delta = sum over odd h of r_h cos(h pi/2 + phi_h).
#   shift = delta(Vo2) - delta(Vo1) in degrees: what the harmonics add to the lag of
#   Vo2 behind Vo1 by zero crossings.
# Arguments:
#   src  dict h -> complex relative current; x; k = C/C5
# Results:
#   dict {thd1 thd2 (%) delta1 delta2 (rad) shift (deg) r1 r2 (dict h -> r_h) p1 p2 (h -> phi_h)}
proc ::ipqosc::amp::propagate {src x k} {
    variable pi
    lassign [shape $x $k] s2 s1
    set f2 [ph $s2]; set f1 [ph $s1]
    set q1 0.0; set q2 0.0; set d1 0.0; set d2 0.0
    set r1 [dict create]; set r2 [dict create]; set p1 [dict create]; set p2 [dict create]
    dict for {h c} $src {
        lassign [shape [expr {$h * $x}] $k] s2h s1h
        foreach o {1 2} {
            set v [cm $c [set s${o}h]]
            set r [expr {[ca $v] / [ca [set s$o]]}]
            set p [expr {[ph $v] - $h * [set f$o]}]
            dict set r$o $h $r
            dict set p$o $h $p
            set q$o [expr {[set q$o] + $r * $r}]
            if {$h % 2} { set d$o [expr {[set d$o] + $r * cos($h * $pi / 2 + $p)}] }
        }
    }
    return [dict create thd1 [expr {sqrt($q1) * 100}] thd2 [expr {sqrt($q2) * 100}] delta1 $d1 delta2 $d2 \
        shift [expr {($d2 - $d1) * 180 / $pi}] r1 $r1 r2 $r2 p1 $p1 p2 $p2]
}

# ::ipqosc::amp::clip_src --  the clipped current's harmonics relative to its fundamental: dict h -> {c_h/N 0}.
proc ::ipqosc::amp::clip_src {a} {
    variable nharm
    set n [clip_coef $a 1]
    set src [dict create]
    for {set h 3} {$h <= $nharm} {incr h 2} { dict set src $h [list [expr {[clip_coef $a $h] / $n}] 0.0] }
    return $src
}

# ::ipqosc::amp::clip_corner --
#   The clip's predictions at one corner of the issue-13 oscillator.
#   Inputs (dict): margin (|T| - 1 at the loop's phase-zero frequency, a fraction),
#   x_l (that frequency over f_RC = 1/(2 pi R C), R the pairs' at the code, C the MiM
#   corner's), ph_x1 (stage 1's x phase against vo1 while clipping, deg, < 0: a lag),
#   ph_int (vo1 - vo2 fundamentals, deg: 90 less the integrator's lag), k = C/C5;
#   optional ilim (A) and r (ohm) for the amplitude.
#   The model (revised against the benches, see spec/milestone.md):
#     frequency  the stages are ideal R || C poles; the oscillation sits where their
#                phase 2 atan(x_o) makes up 90 deg less the lags: the x lag and the
#                integrator's, x_o = tan(45 - (|ph_x1| + 90 - ph_int)/2 deg); the AC loop's
#                phase zero x_l already holds a lag 90 - 2 atan(x_l) of its own, so the
#                pull is x_o/x_l - 1 (first order: -(lag_osc - lag_ac)/S, S = 2 x_l/(1 + x_l^2)
#                the phase slope in rad per unit of ln f). The first-order form that takes
#                ph_x1 alone, -|ph_x1|/S, is reported beside it.
#     clip ratio N(a) (1 + margin) |S1(x_o)|/|S1(x_l)| = 1: the loop gain at the pulled
#                frequency (first order: N(a)(1 + margin) = 1).
#     harmonics  the clipped current's odd harmonics through the loop at x_o (propagate).
#     quadrature by zero crossings: |ph_int - 90 + shift|.
# Results:
#   dict {x_o pull pull_lin pull_first lag_osc lag_ac slope tgain a a_first thd1 thd2 shift quad
#         thd1_first thd2_first quad_first h3 amp}
proc ::ipqosc::amp::clip_corner {c} {
    variable pi
    foreach key {margin x_l ph_x1 ph_int k} {
        if {![dict exists $c $key]} { fail "clip_corner: $key missing" }
    }
    dict with c {}
    set dg [expr {$pi / 180}]
    set lag_ac [expr {90 - 2 * atan($x_l) / $dg}]
    set lag_osc [expr {-$ph_x1 + 90 - $ph_int}]
    if {$lag_osc >= 90 || $lag_osc <= -90} { fail "clip_corner: lag $lag_osc deg leaves no oscillation" }
    set x_o [expr {tan((90 - $lag_osc) / 2 * $dg)}]
    set slope [expr {2 * $x_l / (1 + $x_l * $x_l)}]
    set pull [expr {$x_o / $x_l - 1}]
    set pull_lin [expr {-($lag_osc - $lag_ac) * $dg / $slope}]
    set pull_first [expr {$ph_x1 * $dg / $slope}]
    set g [expr {1 + $margin}]
    set tg [expr {[ca [lindex [shape $x_o $k] 1]] / [ca [lindex [shape $x_l $k] 1]]}]
    set a [solve_a [expr {$g * $tg}]]
    set a1 [solve_a $g]
    set hr [propagate [clip_src $a] $x_o $k]
    set hf [propagate [clip_src $a1] $x_l $k]
    set out [dict create x_o $x_o pull $pull pull_lin $pull_lin pull_first $pull_first lag_osc $lag_osc lag_ac $lag_ac \
        slope $slope tgain $tg a $a a_first $a1 thd1 [dict get $hr thd1] thd2 [dict get $hr thd2] shift [dict get $hr shift] \
        quad [expr {abs($ph_int - 90 + [dict get $hr shift])}] thd1_first [dict get $hf thd1] thd2_first [dict get $hf thd2] \
        quad_first [expr {abs($ph_int - 90 + [dict get $hf shift])}] h3 [expr {abs([clip_coef $a 3] / [clip_coef $a 1])}]]
    if {[dict exists $c ilim] && [dict exists $c r]} { dict set out amp [expr {[dict get $c ilim] * [dict get $c r] / $a}] }
    return $out
}

# ::ipqosc::amp::even_part --
#   What the symmetric clip misses in Vo1's THD, from Vo2's: an even-order current
#   into R2 || C2 (attributed to stage 1's unequal limits and recovery) reaches Vo2 and then
#   Vo1 through the integrator, which halves the second harmonic against the
#   fundamental (Vo2/Vo1 = -s R5 C5). Its share of Vo2's THD is sqrt(meas2^2 - odd2^2);
#   Vo1 gets half: thd1 = sqrt(odd1^2 + (e2/2)^2).
# Results:
#   {thd1_revised e2}
proc ::ipqosc::amp::even_part {odd1 odd2 meas2} {
    set e2 [expr {sqrt(max(0.0, $meas2 * $meas2 - $odd2 * $odd2))}]
    return [list [expr {sqrt($odd1 * $odd1 + $e2 * $e2 / 4)}] $e2]
}

# ::ipqosc::amp::within --
#   One tolerance check: kind rel (|pred/meas - 1| <= tol), fac (a factor tol either
#   way), abs (|pred - meas| <= tol). A prediction or measurement that is no number fails.
proc ::ipqosc::amp::within {kind tol pred meas} {
    if {![string is double -strict $pred] || ![string is double -strict $meas]} { return 0 }
    switch $kind {
        rel { return [expr {$meas != 0 && abs($pred / $meas - 1) <= $tol}] }
        fac { return [expr {$pred > 0 && $meas > 0 && $pred / $meas <= $tol && $meas / $pred <= $tol}] }
        abs { return [expr {abs($pred - $meas) <= $tol}] }
    }
    fail "within: unknown kind '$kind'"
}

# ::ipqosc::amp::clip_check --
#   Predictions against the bench at one corner: the rows {figure pred meas kind tol ok}
#   (a against s1_xy; pull and quad_zc; THD of vo2 (odd harmonics) and of vo1 with the
#   even part from vo2), and the first-order figures for the report.
# Arguments:
#   pr  clip_corner result; m  the fixture's row (figures in its units: %, deg, -)
# Results:
#   dict {rows <list> ok 0|1 thd1_rev e2}
proc ::ipqosc::amp::clip_check {pr m} {
    variable tol
    lassign [even_part [dict get $pr thd1] [dict get $pr thd2] [dict get $m thd_vo2]] t1r e2
    set rows {}
    foreach {fig p me kind tk} [list \
        a [dict get $pr a] [dict get $m s1_xy] rel a \
        pull [expr {[dict get $pr pull] * 100}] [dict get $m pull] rel pull \
        quad_zc [dict get $pr quad] [dict get $m quad_zc] abs quad \
        thd_vo2 [dict get $pr thd2] [dict get $m thd_vo2] fac thd \
        thd_vo1 $t1r [dict get $m thd_vo1] fac thd] {
        set t [dict get $tol $tk]
        lappend rows [list $fig $p $me $kind $t [within $kind $t $p $me]]
    }
    set ok [expr {[llength [lsearch -all -index 5 $rows 0]] == 0}]
    return [dict create rows $rows ok $ok thd1_rev $t1r e2 $e2]
}

# ::ipqosc::amp::law --
#   The scaling with the excess gain G = 1 + margin at x = f/f_RC: clip ratio a,
#   the clipped current's |h3/h1|, THD of Vo1 and Vo2 and the zero-crossing shift.
# Results:
#   list of dicts {g a h3 thd1 thd2 shift}
proc ::ipqosc::amp::law {gs x k} {
    set out {}
    foreach g $gs {
        set a [solve_a $g]
        set p [propagate [clip_src $a] $x $k]
        lappend out [dict create g $g a $a h3 [expr {abs([clip_coef $a 3] / [clip_coef $a 1])}] \
            thd1 [dict get $p thd1] thd2 [dict get $p thd2] shift [dict get $p shift]]
    }
    return $out
}

# ::ipqosc::amp::read_fixture --
#   The clip fixture (tab-separated, # comments, a header row of fix_cols).
# Results:
#   dict corner -> dict column -> value
proc ::ipqosc::amp::read_fixture {file} {
    variable fix_cols
    variable fix_words
    if {![file exists $file]} { fail "clip fixture $file does not exist" }
    set out [dict create]
    set cols ""
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$cols eq ""} {
            if {$f ne $fix_cols} { fail "malformed clip fixture $file: header must be [join $fix_cols { }]" }
            set cols $f
            continue
        }
        if {[llength $f] != [llength $cols]} { fail "malformed clip fixture $file: '$line' has [llength $f] fields, not [llength $cols]" }
        set row [dict create]
        foreach c $cols v $f {
            if {$c ni $fix_words && ![string is double -strict $v]} { fail "malformed clip fixture $file: $c = '$v' is no number ('$line')" }
            dict set row $c $v
        }
        dict set out [dict get $row corner] $row
    }
    if {![dict size $out]} { fail "clip fixture $file holds no corner" }
    return $out
}

# ---------------------------------------------------------------- the AGC
# ::ipqosc::amp::agc_dict --
#   The AGC dict of ::ipqosc::osc::agc_run from an AGC parameter dict (keys ilim,
#   g_beta, clamp_ratio, mdet, i_ref, r_z, c_i, c_p) and the full-gain margin.
proc ::ipqosc::amp::agc_dict {p margin} {
    foreach k {ilim g_beta clamp_ratio mdet i_ref r_z c_i c_p} {
        if {![dict exists $p $k]} { fail "AGC parameters: $k missing" }
    }
    # the detector reads the integrator's x current (params ipk3_hold: Vo1/(k R), not clipped) or stage 1's
    set mdet [dict get $p mdet]
    set dc 1
    if {[dict exists $p ipk3_hold]} { set mdet [expr {$mdet * [dict get $p k]}]; set dc 0 }
    set out [dict create margin $margin ilim [dict get $p ilim] g_beta [dict get $p g_beta] clamp_ratio [dict get $p clamp_ratio] \
        m_det $mdet det_clip $dc i_ref [dict get $p i_ref] r_z [dict get $p r_z] c_i [dict get $p c_i] c_p [dict get $p c_p]]
    foreach k {r_g c_g} { if {[dict exists $p $k]} { dict set out $k [dict get $p $k] } }
    return $out
}

# ::ipqosc::amp::zf --  the loop filter's impedance (R_z + 1/(s C_i)) || 1/(s C_p) at s = j w (complex).
proc ::ipqosc::amp::zf {rz ci cp w} {
    set z1 [list $rz [expr {-1.0 / ($w * $ci)}]]
    return [cd $z1 [::ipqosc::osc::cadd {1.0 0.0} [cm [list 0.0 [expr {$w * $cp}]] $z1]]]
}

# ::ipqosc::amp::ripple --
#   The detector's ripple and what it does to the held oscillation. The
#   full-wave rectified x current |Ipk cos| carries (4/(3 pi)) Ipk at 2 f0; 1/m_det of
#   it flows into the filter: v_rip = (4/(3 pi)) (Ipk/m_det) |Z_f(j 2 w0)|. The steering
#   turns it into a gain ripple d_alpha = G_b v_rip (G_b = 4 g_beta alpha0 (1 - alpha0)),
#   and alpha(t) Ix(t) carries a third harmonic -(d_alpha/(2 alpha0)) e^(j arg Z_f) of the
#   current into R2 || C2, carried to Vo1 and Vo2 at x (propagate).
# Arguments:
#   agc  dict {g_beta m_det i_ref r_z c_i c_p}; w0 (rad/s); alpha0; x = f/f_RC; k
# Results:
#   dict {ipk v_rip d_alpha h3 thd1 thd2 shift}
proc ::ipqosc::amp::ripple {agc w0 alpha0 x k} {
    variable pi
    dict with agc {}
    set ipk [expr {$pi / 2 * $m_det * $i_ref}]
    set z [zf $r_z $c_i $c_p [expr {2 * $w0}]]
    # the steering gates' filter (r_g c_g) divides the ripple by |1 + j 2 w0 R_g C_g|
    if {[info exists r_g] && [info exists c_g]} { set z [cd $z [list 1.0 [expr {2 * $w0 * $r_g * $c_g}]]] }
    set vr [expr {4.0 / (3 * $pi) * $ipk / $m_det * [ca $z]}]
    set gb [expr {4.0 * $g_beta * $alpha0 * (1 - $alpha0)}]
    set da [expr {$gb * $vr}]
    set h3 [expr {$da / (2 * $alpha0)}]
    set p [ph $z]
    set pr [propagate [dict create 3 [list [expr {-$h3 * cos($p)}] [expr {-$h3 * sin($p)}]]] $x $k]
    return [dict create ipk $ipk v_rip $vr d_alpha $da h3 $h3 thd1 [dict get $pr thd1] thd2 [dict get $pr thd2] shift [dict get $pr shift]]
}

# ::ipqosc::amp::pairs --
#   THD of Vo1 and Vo2 from the five MOS-resistor pairs at the held amplitude, with
#   stage 1's current scaled by alpha (the AGC): each pair's nonlinear current
#   (i - a1 v; coefficients {a1 .. a5} of i = sum a_n v^n, ::ipqosc::milestone::pair_poly)
#   at its node's amplitude and phase (R1 at x1 = Vo1, R2 and R3 at n2, R4 and R5 at Vo2),
#   carried through the closed loop at h w0 (ideal conveyors, equal R = 1/a1, C2 = C4 = C):
#     V1 (Y5 + alpha G^3/(Y2 Y4)) = -(G/Y4)(G/Y2 (alpha i1 - i2) + i3 - i4) - i5
#     V2 = (alpha G V1 + alpha i1 - i2)/Y2,  V4 = (G V2 + i3 - i4)/Y4
# Arguments:
#   coef pair polynomial; amp Vo1 amplitude (V); alpha; x = f/f_RC; k; harm (a proc
#   returning the phasors of harmonics 1..n of the pair's nonlinear current at
#   {coef amp phase offset}, e.g. ::ipqosc::milestone::pair_harm)
# Results:
#   dict {thd1 thd2 (%) v2 v4 (node amplitudes, V)}
proc ::ipqosc::amp::pairs {coef amp alpha x k harm} {
    set g [lindex $coef 0]
    set c5 [expr {1.0 / $k}]
    # per unit: G = 1, C = 1/w_RC; node admittances at h x: Y = 1 + j h x (C5: j h x/k)
    set y2 [list 1.0 $x]
    set v2 [cd [list [expr {$alpha * $amp}] 0.0] $y2]
    set v4 [cd $v2 $y2]
    set a2 [ca $v2]; set a4 [ca $v4]; set p2 [ph $v2]; set p4 [ph $v4]
    # nonlinear currents in units of G (divide by a1)
    set i1 [$harm $coef $amp 0.0 0.0]
    set i2 [$harm $coef $a2 $p2 0.0]
    set i4 [$harm $coef $a4 $p4 0.0]
    set q1 0.0; set q2 0.0
    set n [llength $i1]
    for {set h 2} {$h <= $n} {incr h} {
        set sc [list [expr {1.0 / $g}] 0.0]
        set j1 [cm [lindex $i1 $h-1] $sc]; set j2 [cm [lindex $i2 $h-1] $sc]; set j4 [cm [lindex $i4 $h-1] $sc]
        # R3 sees n2 (as R2), R5 sees Vo2 (as R4)
        set j3 $j2; set j5 $j4
        set yh [list 1.0 [expr {$h * $x}]]
        set y5 [list 0.0 [expr {$h * $x * $c5}]]
        set inner [::ipqosc::osc::cadd [cd [::ipqosc::osc::csub [cm [list $alpha 0.0] $j1] $j2] $yh] [::ipqosc::osc::csub $j3 $j4]]
        set rhs [::ipqosc::osc::csub [cm {-1.0 0.0} [cd $inner $yh]] $j5]
        set den [::ipqosc::osc::cadd $y5 [cd [list $alpha 0.0] [cm $yh $yh]]]
        set v1 [cd $rhs $den]
        set v2h [cd [::ipqosc::osc::csub [::ipqosc::osc::cadd [cm [list $alpha 0.0] $v1] [cm [list $alpha 0.0] $j1]] $j2] $yh]
        set v4h [cd [::ipqosc::osc::csub [::ipqosc::osc::cadd $v2h $j3] $j4] $yh]
        set q1 [expr {$q1 + [ca $v1] ** 2}]
        set q2 [expr {$q2 + [ca $v4h] ** 2}]
    }
    return [dict create thd1 [expr {sqrt($q1) / $amp * 100}] thd2 [expr {sqrt($q2) / $a4 * 100}] v2 $a2 v4 $a4]
}

# ::ipqosc::amp::agc_gates --
#   The AGC's gates at one corner: phase margin >= pm_min, t90 and the 5 % settling
#   within the start-up budget tlim, envelope extrema after the first peak <= extrema_max.
# Arguments:
#   lp  agc_loop result (pm); run  agc_run result (t90 t_settle5 extrema); tlim (s)
# Results:
#   dict {pm 0|1 t90 0|1 settle 0|1 ringing 0|1}
proc ::ipqosc::amp::agc_gates {lp run tlim} {
    variable agc_gate
    return [dict create \
        pm [expr {[dict get $lp pm] >= [dict get $agc_gate pm_min]}] \
        t90 [expr {[dict get $run t90] <= $tlim}] \
        settle [expr {[dict get $run t_settle5] <= $tlim}] \
        ringing [expr {[dict get $run extrema] <= [dict get $agc_gate extrema_max]}]]
}

# ---------------------------------------------------------------- the analysis and its section
# ::ipqosc::amp::rest_alpha --
#   The rest alpha of a corner from the input key agc_alpha_rest (a number, or a dict
#   corner -> number: the AGC's rest bench); "" when absent (then the clamp ratio sets it).
proc ::ipqosc::amp::rest_alpha {in c} {
    if {![dict exists $in agc_alpha_rest]} { return "" }
    set v [dict get $in agc_alpha_rest]
    if {![string is double -strict $v]} {
        if {[catch {dict get $v $c} v]} { fail "agc_alpha_rest names no alpha for corner $c" }
    }
    if {![string is double -strict $v] || $v <= 0.5 || $v >= 1} { fail "agc_alpha_rest: '$v' must lie between 0.5 and 1" }
    return $v
}

# rng --  "lo..hi" of a list of numbers in a format
proc ::ipqosc::amp::rng {vs fmt} {
    return "[format $fmt [::ipqosc::spec::least $vs]]..[format $fmt [::ipqosc::spec::greatest $vs]]"
}

# ::ipqosc::amp::analyse --
#   Every figure of the section "Amplitude control": the clip against the issue-13
#   benches (input key clip_fixture), the AGC (input key agc: its parameter file) at
#   every corner of spec/corners.tsv, and the window against the measured kappa.
# Arguments:
#   in   the milestone input dict (keys clip_fixture, agc, agc_spread, and the milestone's own)
#   win  ::ipqosc::milestone::measured_window's result ("" when the input names no tuning fixture)
# Results:
#   dict {clip <corner -> {in pred check}> law <rows> agc <corner -> dict> ... ok 0|1}
proc ::ipqosc::amp::analyse {in win} {
    package require ipqosc::milestone
    variable pi
    variable agc_gate
    set x [::ipqosc::milestone::ctx $in]
    set f0 [dict get $in f0]
    set w0 [expr {2 * $pi * $f0}]
    set out [dict create ok 1 win $win]
    set fix ""
    set k 3.5
    set agcp ""
    if {[dict exists $in agc]} {
        set agcp [::ipqosc::util::read_dict [::ipqosc::util::path [dict get $in agc]] "AGC parameters"]
        set k [dict get $agcp k]
        dict set out agcp $agcp
    }
    dict set out k $k
    # ---- the clip against the issue-13 benches
    if {[dict exists $in clip_fixture]} {
        set fix [read_fixture [::ipqosc::util::path [dict get $in clip_fixture]]]
        set clip [dict create]
        dict for {c m} $fix {
            set r [::ipqosc::milestone::r $x [dict get $m mos] [dict get $m vov] [dict get $m scale]]
            set cc [::ipqosc::milestone::cm $x [dict get $m cap]]
            set frc [expr {1.0 / (2 * $pi * $r * $cc)}]
            set ci [dict create margin [expr {[dict get $m margin] / 100.0}] x_l [expr {[dict get $m loop_f] * 1e6 / $frc}] \
                ph_x1 [dict get $m ph_x1] ph_int [dict get $m ph_int] k $k ilim [dict get $m ilim] r $r]
            set pr [clip_corner $ci]
            set ck [clip_check $pr $m]
            if {![dict get $ck ok]} { dict set out ok 0 }
            dict set clip $c [dict create in $ci pred $pr check $ck f_rc $frc r $r c $cc]
        }
        dict set out clip $clip
        dict set out law [law {1.02 1.05 1.1 1.2 1.5 2.0 2.5 3.0} 1.0 $k]
        dict set out fix $fix
    }
    # ---- the AGC at every corner
    if {$agcp ne ""} {
        set tlim [::ipqosc::milestone::tlim $in]
        dict set out tlim $tlim
        set per [dict create]
        foreach c [::ipqosc::spec::corners] {
            set cd [::ipqosc::spec::corner $c]
            set mos [dict get $cd mos]
            set kap [expr {$win eq "" ? 1.0 : [::ipqosc::milestone::kap [dict get $win kappa] $mos]}]
            set cc [::ipqosc::milestone::cm $x [dict get $cd cap]]
            set rr [expr {$kap / ($w0 * $cc)}]
            set d [dict create r1 $rr r2 $rr r3 $rr r4 $rr r5 $rr c2 $cc c4 $cc c5 [expr {$cc / $k}] p 1.0]
            set mg [expr {$fix ne "" && [dict exists $fix $c] ? [dict get $fix $c margin] / 100.0 : 1.0}]
            set ag [agc_dict $agcp $mg]
            dict set ag a0 [dict get $in startup_a0]
            set ar [rest_alpha $in $c]
            if {$ar ne ""} { dict set ag delta [expr {log($ar / (1 - $ar)) / (4.0 * [dict get $ag g_beta])}] }
            set lp [::ipqosc::osc::agc_loop $d $ag]
            set run [::ipqosc::osc::agc_run $d $ag [dict create steps 6000 t_end [expr {$tlim * 1.5}]]]
            set rd [dict create g_beta [dict get $ag g_beta] m_det [dict get $ag m_det] i_ref [dict get $ag i_ref] \
                r_z [dict get $ag r_z] c_i [dict get $ag c_i] c_p [dict get $ag c_p]]
            foreach kk {r_g c_g} { if {[dict exists $ag $kk]} { dict set rd $kk [dict get $ag $kk] } }
            set rp [ripple $rd $w0 [dict get $lp alpha0] 1.0 $k]
            set row [dict create margin $mg r $rr c $cc kappa $kap loop $lp run $run ripple $rp]
            # the MOS resistors at the held amplitude (the window's widths and the calibrated vov)
            if {$win ne "" && [dict get $win vcal $c] ne ""} {
                set coef [::ipqosc::milestone::pair_poly $x $mos [dict get $win vcal $c] [lindex [dict get $win window] 0]]
                dict set row pairs [pairs $coef [dict get $run a_final] [dict get $lp alpha0] 1.0 $k ::ipqosc::milestone::pair_harm]
                dict set row thd1 [expr {hypot([dict get $rp thd1], [dict get $row pairs thd1])}]
            } else {
                dict set row thd1 [dict get $rp thd1]
            }
            if {$fix ne "" && [dict exists $fix $c]} {
                dict set row quad [expr {abs([dict get $fix $c ph_int] - 90 + [dict get $rp shift])}]
            }
            set gates [agc_gates $lp $run $tlim]
            dict set row gates $gates
            foreach {g ok} $gates { if {!$ok} { dict set out ok 0 } }
            dict set per $c $row
        }
        dict set out agc $per
        # the start-up against the rest alpha (the clamp's travel delta = v_s ln(alpha_rest/(1 - alpha_rest))) at tt
        set c0 [lindex [::ipqosc::spec::corners] 0]
        set e0 [dict get $per $c0]
        set r0 [dict get $e0 r]; set k0 [dict get $e0 c]
        set d0 [dict create r1 $r0 r2 $r0 r3 $r0 r4 $r0 r5 $r0 c2 $k0 c4 $k0 c5 [expr {$k0 / $k}] p 1.0]
        set sens {}
        foreach ar [list [dict get $e0 run alpha_rest] 0.9 0.8 0.7] {
            set ag [agc_dict $agcp [dict get $e0 margin]]
            dict set ag a0 [dict get $in startup_a0]
            dict set ag delta [expr {log($ar / (1 - $ar)) / (4.0 * [dict get $ag g_beta])}]
            lappend sens [list $ar [::ipqosc::osc::agc_run $d0 $ag [dict create steps 6000 t_end [expr {$tlim * 1.5}]]]]
        }
        dict set out rest_sens [list $c0 $sens]
        # the held amplitude over MOS (kappa) x MiM corners, and the spread of m_det I_ref
        set sp [expr {[dict exists $in agc_spread] ? [dict get $in agc_spread] : 0.0}]
        if {![string is double -strict $sp] || $sp < 0 || $sp >= 1} { fail "milestone input: agc_spread '$sp' must be a number in 0..1" }
        # the held stage-1 x-current peak: (pi/2) m_det I_ref through the detector's input (the integrator's
        # x current, 1/k of stage 1's, when the params say so: ipk3_hold)
        set ipk [expr {$pi / 2 * [dict get $agcp mdet] * [dict get $agcp i_ref] * ([dict exists $agcp ipk3_hold] ? $k : 1.0)}]
        set amps {}
        set mos [lsort -unique [lmap c [::ipqosc::spec::corners] {dict get [::ipqosc::spec::corner $c] mos}]]
        foreach mc $mos {
            set kap [expr {$win eq "" ? 1.0 : [::ipqosc::milestone::kap [dict get $win kappa] $mc]}]
            foreach m [dict get $in mim_corners] {
                lappend amps [list $mc $m [expr {$ipk * $kap / ($w0 * [::ipqosc::milestone::cm $x $m])}]]
            }
        }
        set vs [lmap a $amps {lindex $a 2}]
        dict set out hold [dict create ipk $ipk spread $sp amps $amps lo [expr {[::ipqosc::spec::least $vs] * (1 - $sp)}] \
            hi [expr {[::ipqosc::spec::greatest $vs] * (1 + $sp)}] nom_lo [::ipqosc::spec::least $vs] nom_hi [::ipqosc::spec::greatest $vs]]
    }
    return $out
}

# format helpers
proc ::ipqosc::amp::f {fmt v} { expr {[string is double -strict $v] && $v != Inf ? [format $fmt $v] : $v} }
proc ::ipqosc::amp::us {v} { expr {$v == Inf ? "never" : [format %.2f [expr {$v * 1e6}]]} }
proc ::ipqosc::amp::pf {ok} { expr {$ok ? "pass" : "FAIL"} }

# ::ipqosc::amp::section --
#   The section "## Amplitude control (issue 14)" of spec/milestone.md.
# Arguments:
#   in   the milestone input dict; res  measured_window's result ("" without a tuning fixture)
#   an   optional: an analyse result of the same input (not computed again)
# Results:
#   list of markdown lines ({} when the input names neither clip_fixture nor agc)
proc ::ipqosc::amp::section {in res {an ""}} {
    variable pi
    variable tol
    variable agc_gate
    if {![dict exists $in clip_fixture] && ![dict exists $in agc] && $res eq ""} { return {} }
    if {$an eq ""} { set an [analyse $in $res] }
    set k [dict get $an k]
    set L {}
    lappend L "" "## Amplitude control (issue 14)" ""
    lappend L "Written by `ipqosc milestone` (lib/ipqosc/amp.tcl, the solver's `::ipqosc::osc::agc_run` and `agc_loop`) from `spec/milestone.in` keys `clip_fixture` (the issue-13 oscillator measured with the stage-1 clip alone), `agc` (the amplitude control's sized parameters) and `tuning` (the oscillator with the AGC, for the window)."
    # ---- (1) the clip
    if {[dict exists $an clip]} {
        set fixf [dict get $in clip_fixture]
        # figures the text quotes, from the table below
        set cl [dict get $an clip]; set fx [dict get $an fix]
        set ph2err [lmap {c e} $cl {expr {abs([dict get $fx $c ph_s2] + atan([dict get $fx $c f_osc] * 1e6 / [dict get $e f_rc]) * 180 / $pi)}}]
        set lagac [lmap {c e} $cl {dict get $e pred lag_ac}]
        set pfr [lmap {c e} $cl {expr {[dict get $e pred pull_first] * 100 / [dict get $fx $c pull]}}]
        set afr [lmap {c e} $cl {expr {([dict get $e pred a_first] / [dict get $fx $c s1_xy] - 1) * 100}}]
        set amr [lmap {c e} $cl {expr {([dict get $fx $c s1_xy] / [dict get $e pred a] - 1) * 100}}]
        set trb [lmap {c e} $cl {expr {[dict get $fx $c thd_vo1] / [dict get $fx $c thd_vo2]}}]
        set trm [lmap {c e} $cl {expr {[dict get $e pred thd1] / [dict get $e pred thd2]}}]
        set oddr [lmap {c e} $cl {expr {[dict get $fx $c thd_vo1] / [dict get $e pred thd1]}}]
        set oddc [lindex [dict keys $cl] [lsearch -real -exact $oddr [::ipqosc::spec::greatest $oddr]]]
        set sqr [lmap {c e} $cl {expr {(1 - 3 * [dict get $e pred h3]) * 100}}]
        set pulls [lmap {c e} $cl {expr {-[dict get $fx $c pull]}}]
        set margins [lmap {c e} $cl {expr {[dict get $e in margin] * 100}}]
        set l0 [lindex [dict get $an law] 0]
        set lawk [expr {[dict get $l0 h3] / ([dict get $l0 g] - 1)}]
        set lawp [expr {[dict get $l0 h3] / pow(1 - [dict get $l0 a], 1.5)}]
        lappend L "" "### 1. The clip: why THD, zero-crossing quadrature and f0 pull follow the excess gain" ""
        lappend L "In issue 13 the amplitude was held only by stage 1's x-current limit Ilim. With the loop gain ratio G = |T| at the oscillation (G = 1 + margin at the loop's phase zero), the x current clips at the ratio a = Ilim (R1 + Rx)/(beta1 A) that solves N(a) G = 1, N(a) = (2/pi)(asin a + a sqrt(1 - a^2)) the describing function of the symmetric clip. The clipped current cos(theta) clipped at +-a carries odd harmonics c_k = (-1)^((k-1)/2) (4/pi) ((sin((k-1) t_c)/(k-1) - sin((k+1) t_c)/(k+1))/2 + a cos(k t_c)/k), t_c = asin a, into R2 || C2; the loop carries them with ideal conveyors (equal R, C2 = C4 = C, C5 = C/k) to Vo2 = I R/(1 + jx)^2 and Vo1 = Vo2 jk/x, x = f/f_RC, f_RC = 1/(2 pi R C). Each output's zero crossings move by delta = sum over odd h of r_h cos(h pi/2 + phi_h) (radians; r_h, phi_h the harmonic's size and phase against h times the fundamental's; the average of the rising and falling crossings, where even harmonics cancel), so the zero-crossing lag of Vo2 behind Vo1 is the fundamentals' lag plus delta(Vo2) - delta(Vo1)."
        lappend L "" "**The scaling law** (x = 1): as G grows, a falls and the current tends to a square wave, whose |h3/h1| = 1/3 bounds every figure; near G = 1 they grow as the clipped share: |h3/h1| = [format %.2f $lawp] (1 - a)^(3/2) = [format %.2f $lawk] (G - 1) at G = [dict get $l0 g], in proportion to the margin; THD of Vo1 is about |h3/h1| |S1(3x)/S1(x)| = |h3/h1| (1 + x^2)/(3 (1 + 9 x^2)) (1/15 at x = 1), of Vo2 three times that, and the zero-crossing shift about r3(Vo2) + r3(Vo1) radians." ""
        lappend L "| G = 1 + margin | a | current \\|h3/h1\\| % | THD Vo1 % | THD Vo2 % | zero-crossing shift deg |" "|---|---|---|---|---|---|"
        foreach r [dict get $an law] {
            lappend L [format "| %.2f | %.3f | %.1f | %.2f | %.2f | %+.2f |" [dict get $r g] [dict get $r a] [expr {[dict get $r h3] * 100}] [dict get $r thd1] [dict get $r thd2] [dict get $r shift]]
        }
        lappend L "" "At the issue-13 margins ([rng $margins %.0f] %, G about 2) the clipped current's |h3/h1| is only [rng $sqr %.0f] % short of the square wave's 1/3: a smaller margin would hardly help; only a control that keeps the x current inside its limit removes the distortion (the AGC below)."
        lappend L "" "**The pull.** A static clip has no phase; the conveyor's does: while clipping, stage 1's x follows y late (osc.ph_x1), and the oscillation moves to where the loop makes the lag up. First-order form: pull = -phi/S, S = 2 x_l/(1 + x_l^2) the ideal loop's phase slope (rad per unit of ln f) at its phase zero x_l = f_loop/f_RC, phi = |ph_x1|. Measured, the stages are ideal R || C poles while oscillating (ph_s2 = -atan(f_osc/f_RC) within [format %.1f [tcl::mathfunc::max {*}$ph2err]] deg at every corner), and the phases sum to zero: 2 atan(x_o) = 90 - |ph_x1| - (90 - ph_int). The small-signal loop the AC bench breaks already holds a lag of its own at its phase zero, 90 - 2 atan(x_l) = [rng $lagac %.1f] deg (the conveyors' linear lags), which the first-order form counts twice: **revised**, x_o = tan(45 deg - (|ph_x1| + 90 - ph_int)/2) and pull = x_o/x_l - 1. The loop gain at the pulled frequency is larger, |S1(x_o)/S1(x_l)| = x_l (1 + x_l^2)/(x_o (1 + x_o^2)), and the clip settles at N(a) G |S1(x_o)/S1(x_l)| = 1 (first order: N(a) G = 1)."
        lappend L "" [format "**Against the benches** (`%s`: commit cd88096, issue 13; f_RC from the MOS-resistor table at the code's vov and the pair widths x scale, C the corner's MiM array). Tolerances: a within %.0f %%, pull within a third, zero-crossing quadrature within %.1f deg, THD within a factor %.1f. THD of Vo1 is revised: the symmetric clip gives odd harmonics only, and the bench's Vo1/Vo2 THD ratio ([rng $trb %.2f] against the odd model's [rng $trm %.2f]) shows an even part; an even-order current into R2 || C2 (attributed to stage 1: its two limits and its recovery from them are not symmetric) reaches Vo1 through the integrator halved (second harmonic against the fundamental), so THD_Vo1 = sqrt(odd1^2 + (e2/2)^2) with e2 = sqrt(THD_Vo2,bench^2 - odd2^2) Vo2's even part." $fixf [expr {[dict get $tol a] * 100}] [dict get $tol quad] [dict get $tol thd]] ""
        lappend L "| corner | G | f_RC MHz | x_l / x_o | a pred (first order) / bench | A pred / bench mV | pull pred (first order) / bench % | THD Vo2 pred / bench % | THD Vo1 pred odd / revised / bench % | quad. zc pred (first order) / bench deg | check |" "|---|---|---|---|---|---|---|---|---|---|---|"
        dict for {c e} [dict get $an clip] {
            set p [dict get $e pred]; set m [dict get $an fix $c]; set ck [dict get $e check]
            lappend L [format "| %s | %.3f | %.3f | %.3f / %.3f | %.3f (%.3f) / %.3f | %.0f / %.0f | %.1f (%.1f) / %.1f | %.2f / %.2f | %.2f / %.2f / %.2f | %.2f (%.2f) / %.2f | %s |" $c \
                [expr {1 + [dict get $e in margin]}] [expr {[dict get $e f_rc] / 1e6}] [dict get $e in x_l] [dict get $p x_o] \
                [dict get $p a] [dict get $p a_first] [dict get $m s1_xy] [expr {[dict get $p amp] * 1e3}] [dict get $m amp_vo1] \
                [expr {[dict get $p pull] * 100}] [expr {[dict get $p pull_first] * 100}] [dict get $m pull] \
                [dict get $p thd2] [dict get $m thd_vo2] [dict get $p thd1] [dict get $ck thd1_rev] [dict get $m thd_vo1] \
                [dict get $p quad] [dict get $p quad_first] [dict get $m quad_zc] [pf [dict get $ck ok]]]
        }
        set fails {}
        dict for {c e} [dict get $an clip] {
            foreach r [dict get $e check rows] { if {![lindex $r 5]} { lappend fails "$c [lindex $r 0]" } }
        }
        lappend L "" [expr {[llength $fails] ? "**Disagreements:** [join $fails {, }]." : "Every revised prediction agrees with its bench within its tolerance."}]
        lappend L "" "What the first-order forms miss: the pull taken from |ph_x1| alone comes out [rng $pfr %.2f] times the bench's (the AC loop's own lag counted twice); a from N(a) G = 1 alone is [rng $afr %.0f] % above the bench (the loop gain rises at the pulled frequency); the odd-only THD of Vo1 is up to [format %.2f [tcl::mathfunc::max {*}$oddr]] times low ($oddc), where Vo1's even part is largest. What the revised model still leaves out: the conveyor's recovery from the limit, which lags the x current, also reshapes it (its edges, hence its higher harmonics), which the ideal clip does not hold; the x follower's overshoot past Ilim at f0 (the bench's a is [rng $amr %.1f] % above the prediction, as if Ilim were that much larger); the MOS resistors, whose nodes swing only a A (x1) and the stage outputs' amplitudes."
    }
    # ---- (2) where the AGC acts
    lappend L "" "### 2. Where the AGC acts, and why f0 and the quadrature are untouched" ""
    lappend L "The AGC steers a share beta(v) of stage 1's z current away from R2 || C2 (v: its loop filter node); stage 1 then puts alpha Ix1 into it, alpha = 1 - beta. Only the product of the loop's gains carries alpha:"
    lappend L "" "    s^3 + s^2 (C2 G4 + C4 G2)/(C2 C4) + s G2 G4/(C2 C4) + alpha P G1 G3 G5/(C2 C4 C5) = 0" ""
    lappend L "On the boundary s = j w the imaginary part, w (G2 G4/(C2 C4) - w^2) = 0, holds no alpha: w0^2 = G2 G4/(C2 C4), f0 = 1/(2 pi sqrt(R2 R4 C2 C4)) whatever alpha the AGC settles at; the real part fixes alpha P G1 G3 G5 C2 C4 = G2 G4 C5 (C2 G4 + C4 G2). The integrator's relation Vo2/Vo1 = -s R5 C5/(alpha3 beta3) holds no alpha either, so the quadrature stays the integrator's. `lib/ipqosc/sympy/osc_check.py` derives both from the port equations with stage 1's z current scaled by alpha (its checks \"AGC: ...\"). The AGC can only lower the gain (alpha <= 1): the loop starts at the rest alpha and the AGC takes the excess away; with the amplitude held below the clip, the loop is linear and oscillates at its phase zero[expr {[dict exists $an clip] ? ", where the clip of issue 13 pulled it [rng $pulls %.0f] % down" : ""}]."
    if {[dict exists $an agc]} {
        set d0 [dict get $an agc tt]
        set rr [dict get $d0 r]; set cc [dict get $d0 c]
        set dd [dict create r1 $rr r2 $rr r3 $rr r4 $rr r5 $rr c2 $cc c4 $cc c5 [expr {$cc / $k}] p 1.0]
        set pc [dict get [::ipqosc::osc::solve $dd] pcrit]
        set pfull [expr {$pc * (1 + [dict get $d0 margin])}]
        lappend L "" "The solver at tt (R = [format %.1f $rr] ohm, C = [format %.3f [expr {$cc * 1e12}]] pF, k = $k, full-gain margin [format %.1f [expr {[dict get $d0 margin] * 100}]] %): the dominant pair as alpha falls; on the boundary (alpha = P_crit/P_full) its frequency is 1/(2 pi sqrt(R2 R4 C2 C4)) (with the solver's ideal conveyors f0/kappa; the conveyors' lags bring the real loop's to f0)." ""
        lappend L "| alpha | alpha P/P_crit | sigma 1/us | f of the pair MHz |" "|---|---|---|---|"
        foreach al [list 1.0 0.75 [expr {$pc / $pfull}] 0.4] {
            lassign [::ipqosc::osc::dominant [dict replace $dd p [expr {$al * $pfull}]]] sg om
            lappend L [format "| %.3f | %.3f | %+.3f | %.4f |" $al [expr {$al * $pfull / $pc}] [expr {$sg / 1e6}] [expr {$om / (2 * $pi * 1e6)}]]
        }
        lappend L "" [format "f0 = 1/(2 pi sqrt(R2 R4 C2 C4)) = %.4f MHz." [expr {1.0 / (2 * $pi * sqrt($rr * $rr * $cc * $cc)) / 1e6}]]
    }
    # ---- (3) loop dynamics
    if {[dict exists $an agc]} {
        set ap [dict get $an agcp]
        set t0 [dict get $an agc tt]
        lappend L "" "### 3. The envelope loop" ""
        lappend L [format "The envelope grows as dA/dt = sigma(alpha P_full N(A)) A (sigma the dominant root's real part): a plant that integrates. Linearised where the AGC holds it, d(dA/dt)/d alpha = A0 sigma', sigma' = d sigma/d alpha (at tt %.3g /s per unit alpha; for the ideal cubic at the boundary sigma' = 0.2 (1 + margin) w0 exactly). The growth from rest: the start clamp holds v at v_rest = v_half - n U_T ln(clamp_ratio) (n U_T = 1/(4 G_beta) = %.1f mV, the steering pair's slope G_beta = %s /V; the clamp at the same inversion level), alpha_rest = 1 - 1/(1 + clamp_ratio) = %.3f (or the input's agc_alpha_rest), sigma_rest = %.3g /s at tt against %.3g /s at full gain." \
            [dict get $t0 loop sigma_d] [expr {250.0 / [dict get $ap g_beta]}] [dict get $ap g_beta] [dict get $t0 run alpha_rest] [dict get $t0 run sigma_rest] [dict get $t0 run sigma_full]]
        lappend L "" [format "The detector reads the integrator's x current Ix3 = Vo2/R5 (its second z+ output): |Vo2| = |Vo1|/k, so |Ix3| = |Ix1|/k, unclipped, and with no DC (C5 integrates it). Stage 1's own x current would not do: with alpha near 0 the loop's offsets drive a DC Ix1 of many uA through R1 (the loop's DC gain through stage 1 is alpha R2/R1), which a full-wave detector takes for amplitude, and the oscillator latches with its gain turned off (the benches found that state at ss). The detector puts mean|Ix3|/m_det - I_ref into v (K_d = dI/dA = 2/(pi m_det k R) = %.4g A/V at tt); the PI filter, C_p from v to ground and R_z + C_i across it (R_z %.4g kohm, C_i %.4g pF, C_p %.4g pF: zero w_z = 1/(R_z C_i) = %.3g rad/s, ripple pole (C_i + C_p)/(R_z C_i C_p) = %.3g rad/s), and the steering gates' filter R_g C_g (pole w_g = %.3g rad/s) close L(s) = A0 sigma' G_b K_d Z_f(s)/(s (1 + s/w_g)), Z_f = (R_z + 1/(s C_i)) || 1/(s C_p), G_b = 4 G_beta alpha0 (1 - alpha0) the steering slope where it holds. Crossover and phase margin per corner are in the table below (the full-gain margin of each corner from the issue-13 AC bench, R = kappa/(2 pi f0 C_m) after calibration)." \
            [dict get $t0 loop k_d] [expr {[dict get $ap r_z] / 1e3}] [expr {[dict get $ap c_i] * 1e12}] [expr {[dict get $ap c_p] * 1e12}] [dict get $t0 loop wz] [dict get $t0 loop wp] [dict get $t0 loop wg]]
        lappend L "" [format "The start-up is `agc_run` from %.0f mV at rest (fixed-step RK4, 6000 steps over %.1f us): t90 the first time A >= 0.9 A_final, settled when |A/A_final - 1| stays within 10 %% and 5 %%, ringing the envelope's extrema after the first peak (more than 1 %% from A_final). Gates: phase margin >= %s deg, t90 and the 5 %% settling within %.0f us (20 us less %.0f us for the bias cell and the DAC), at most %s extremum (one undershoot; squegging or an undamped envelope rings on)." \
            [expr {[dict get $in startup_a0] * 1e3}] [expr {[dict get $an tlim] * 1.5e6}] [dict get $agc_gate pm_min] [expr {[dict get $an tlim] * 1e6}] [expr {[dict get $in startup_settle] * 1e6}] [dict get $agc_gate extrema_max]]
        lappend L "" "| corner | margin % | sigma' 1/us | A0 mV | alpha0 | crossover krad/s | phase margin deg | t90 us | overshoot % | settled 10 % / 5 % us | extrema | gates |" "|---|---|---|---|---|---|---|---|---|---|---|---|"
        dict for {c e} [dict get $an agc] {
            set lp [dict get $e loop]; set rn [dict get $e run]
            set bad [lmap {g ok} [dict get $e gates] {expr {$ok ? [continue] : $g}}]
            lappend L [format "| %s | %.1f | %.3f | %.1f | %.3f | %.0f | %.1f | %s | %.0f | %s / %s | %d | %s |" $c [expr {[dict get $e margin] * 100}] \
                [expr {[dict get $lp sigma_d] / 1e6}] [expr {[dict get $rn a_final] * 1e3}] [dict get $lp alpha0] [expr {[dict get $lp wc] / 1e3}] [dict get $lp pm] \
                [us [dict get $rn t90]] [expr {[dict get $rn overshoot] * 100}] [us [dict get $rn t_settle10]] [us [dict get $rn t_settle5]] [dict get $rn extrema] \
                [expr {[llength $bad] ? "FAIL: [join $bad {, }]" : "pass"}]]
        }
        lappend L "" "The overshoot is the start-up's: while A < A_final the detector's current is negative and the clamp holds v (no wind-up), so the AGC only starts to pull when A passes A_final; v then has delta = n U_T ln(clamp_ratio) to travel, and the envelope, growing at sigma_rest, reaches the clip first. The clip holds it (the issue-13 amplitude) until the AGC takes over; the PI zero's slow tail (1/w_z) sets the 5 % settling. A faster return needs a smaller delta (a smaller clamp ratio: less start-up gain) or a detector that sees A before A_final (a lead in the detector). Without R_z (pure integral control on the integrating envelope) the loop is undamped and rings on: `osc.test` holds that case."
        lassign [dict get $an rest_sens] c0 sens
        lappend L "" "The start-up against the rest alpha at $c0 (the clamp's travel delta = n U_T ln(alpha_rest/(1 - alpha_rest))): the AGC's rest bench fixes it; the benches' t90 tells which row the circuit is on." "" "| alpha_rest | delta mV | t90 us | overshoot % | settled 10 % / 5 % us | extrema |" "|---|---|---|---|---|---|"
        foreach sr $sens {
            lassign $sr ar rn
            lappend L [format "| %.3f | %.0f | %s | %.0f | %s / %s | %d |" $ar [expr {log($ar / (1 - $ar)) * 250.0 / [dict get $ap g_beta]}] [us [dict get $rn t90]] [expr {[dict get $rn overshoot] * 100}] [us [dict get $rn t_settle10]] [us [dict get $rn t_settle5]] [dict get $rn extrema]]
        }
    }
    # ---- (4) the amplitude it holds
    if {[dict exists $an hold]} {
        set h [dict get $an hold]
        set ap [dict get $an agcp]
        lappend L "" "### 4. The amplitude it holds" ""
        lappend L [format "The detector balances where mean|Ix3| = m_det I_ref: the integrator's x-current peak is (pi/2) m_det I_ref = (pi/2) x %s x %.4g nA, stage 1's k times that, %.4g uA (%.2f Ilim), below the clip; Vo1 = Ix1 R/beta1 with R = kappa/(2 pi f0 C_m) after calibration (kappa per MOS corner from the measured tuning, C_m the MiM corner's):" \
            [dict get $ap mdet] [expr {[dict get $ap i_ref] * 1e9}] [expr {[dict get $h ipk] * 1e6}] [expr {[dict get $h ipk] / [dict get $ap ilim]}]] ""
        set mims [dict get $in mim_corners]
        set amps [dict get $h amps]
        lappend L "| MOS corner | [join [lmap m $mims {format "Vo1 mV, MiM %s" $m}] { | }] |" "|---[string repeat |--- [llength $mims]]|"
        foreach mc [lsort -unique [lmap a [dict get $h amps] {lindex $a 0}]] {
            set cells {}
            foreach m $mims {
                set v [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $amps $mc] $m] 2]
                lappend cells [format %.1f [expr {$v * 1e3}]]
            }
            lappend L "| $mc | [join $cells { | }] |"
        }
        lappend L "" [format "The detector gain (m_det: the rectifier's mirrors) and the reference (I_ref: a mirror of the bias) spread the product m_det I_ref by +-%.0f %% (input agc_spread, a stated assumption: mirror mismatch, the class-AB rectifier's crossover); the held Vo1 lies in **%.0f..%.0f mV** (%.0f..%.0f mV from R and C alone). The AGC holds the x current, not Vo1: R's calibration error and the MiM corner pass straight into the amplitude." \
            [expr {[dict get $h spread] * 100}] [expr {[dict get $h lo] * 1e3}] [expr {[dict get $h hi] * 1e3}] [expr {[dict get $h nom_lo] * 1e3}] [expr {[dict get $h nom_hi] * 1e3}]]
    }
    # ---- (5) residual THD and quadrature
    if {[dict exists $an agc]} {
        set t0 [dict get $an agc tt]
        set rp [dict get $t0 ripple]
        lappend L "" "### 5. Residual THD and quadrature" ""
        lappend L [format "The full-wave rectified x current carries (4/(3 pi)) of its peak at 2 f0; through 1:m_det into Z_f(j 2 w0) (C_p's) and the gates' filter it ripples the steering gates by v_rip = (4/(3 pi)) (Ipk/m_det) |Z_f(j 2 w0)| / |1 + j 2 w0 R_g C_g| = %.2f mV at tt (Ipk/m_det: the integrator's peak through 1:m_det, Ipk here stage 1's and m_det k), the gain by d_alpha = G_b v_rip = %.2f %%, and alpha(t) Ix1(t) puts a third harmonic d_alpha/(2 alpha0) = %.2f %% of the current into R2 || C2, carried through the loop as in section 1 (x = 1: the loop is linear and oscillates at its phase zero). The MOS resistors at the held amplitude: each pair's table polynomial at the calibrated vov (the revised window's widths), at its node's amplitude, through the closed loop with alpha (lib/ipqosc/amp.tcl `pairs`). Quadrature by zero crossings: the ripple's third harmonic moves the crossings; the fundamentals' quadrature is the integrator's (the issue-13 bench's ph_int per corner; the integrator is unchanged)." \
            [expr {[dict get $rp v_rip] * 1e3}] [expr {[dict get $rp d_alpha] * 100}] [expr {[dict get $rp h3] * 100}]] ""
        lappend L "| corner | A0 mV | v_rip mV | THD Vo1 from the ripple % | THD Vo1 from the MOS resistors % | THD Vo1 % | THD Vo2 from the ripple % | zero-crossing shift deg | quad. zc deg |" "|---|---|---|---|---|---|---|---|---|"
        set thdmax 0; set qmin Inf; set qmax 0
        dict for {c e} [dict get $an agc] {
            set r [dict get $e ripple]
            set pt [expr {[dict exists $e pairs] ? [format %.3f [dict get $e pairs thd1]] : "-"}]
            set q [expr {[dict exists $e quad] ? [format %.2f [dict get $e quad]] : "-"}]
            if {[dict exists $e quad]} { set qmin [::ipqosc::spec::extreme least [list $qmin [dict get $e quad]] "" 1]; set qmax [::ipqosc::spec::greatest [list $qmax [dict get $e quad]]] }
            set thdmax [::ipqosc::spec::greatest [list $thdmax [dict get $e thd1]]]
            lappend L [format "| %s | %.1f | %.2f | %.3f | %s | %.3f | %.3f | %+.3f | %s |" $c [expr {[dict get $e run a_final] * 1e3}] [expr {[dict get $r v_rip] * 1e3}] \
                [dict get $r thd1] $pt [dict get $e thd1] [dict get $r thd2] [dict get $r shift] $q]
        }
        lappend L "" [format "The residual THD of Vo1 stays below %.2f %% (the specification: 5 %%), the quadrature by zero crossings %s deg (the specification: 3 deg): the conveyors' own distortion and the detector's crossover, which this estimate leaves out, take the rest of the benches' figures." $thdmax [expr {$qmax > 0 ? [format "%.1f..%.1f" $qmin $qmax] : "-"}]]
    }
    # ---- (6) the window against the measured kappa
    if {$res ne ""} {
        lassign [dict get $res window] s vlo vhi
        set sp [dict get $res span]
        lappend L "" "### 6. The window against the measured oscillator" ""
        lappend L [format "With the AGC the loop oscillates at its phase zero, and kappa = f 2 pi R_table C_m falls with frequency (the conveyors' lags). Measured (`%s`), kappa at f0 per MOS corner: %s. Revised against it (`::ipqosc::milestone::measured_window`): pair widths x %.4f, window vov %.4f..%.4f V; over MOS x MiM x supply %d combinations unreached, worst calibration error %.2f %%, largest step %.2f %%; tuning ratio %s (the specification: >= 1.4). Calibrated vov per corner: %s." \
            [dict get $res fixture] [join [lmap {c v} [dict get $res kappa] {format "%s %.4f" $c [dict get $v kappa]}] {, }] $s $vlo $vhi \
            [dict get $sp unreached] [dict get $sp max_err] [dict get $sp max_step] [join [lmap {c v} [dict get $sp ratio] {format "%s %.2f" $c $v}] {, }] \
            [join [lmap {c v} [dict get $res vcal] {expr {$v eq "" ? "$c outside the table" : [format "%s %.4f V" $c $v]}}] {, }]]
    }
    return $L
}
