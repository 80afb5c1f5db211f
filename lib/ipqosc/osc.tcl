# osc.tcl -- the equation solver of the third-order quadrature oscillator
# of the MOS-C oscillator paper ("MOS-C Based Electronically Tuneable
# Current/Voltage-Mode Third Order Quadrature Oscillator and Biquadratic
# Filter Realization": Sect. III, eq. (12)-(14), (17); Sect. IV, eq. (23),
# (25), (27)): the characteristic polynomial of
# the loop CCII+ (R1 -> R2||C2), CCII+ (R3 -> R4||C4), inverting integrator
# (R5 -> C5), with the conveyors' gain product P, their x-port resistance Rx
# (in series with R1, R3, R5), their z-output resistance Rz (at the C2, C4
# and C5 nodes) and an optional single pole fp per conveyor; its roots,
# growth rate, frequency, Routh margin, Vo2/Vo1, start-up time and the
# sensitivities; the envelope with the amplitude control (issue 14: agc_run,
# fixed-step RK4 from rest; agc_loop, the linearised envelope loop's crossover
# and phase margin). Knows no cell: every number comes in a dict.
#
# Node names: Vo1 is the integrator's output, the C5 node (the stage-1 y
# input); Vo2 is the integrator's input, the R4||C4 node (the MOS-C
# oscillator paper, Sect. III, eq. (17)).
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package provide ipqosc::osc 0.1

namespace eval ::ipqosc::osc {
    namespace import ::ipqosc::util::fail
    variable pi [expr {acos(-1)}]
    # Keys of a component dict: required, and optional with their defaults
    # (rz = inf: ideal z output; rx = 0: ideal x port; fp = inf: no pole;
    # p3 = "": the integrator conveyor's alpha*beta is p^(1/3)).
    variable required {r1 r2 r3 r4 r5 c2 c4 c5}
    variable defaults {p 1.0 p3 {} rz inf rx 0.0 fp inf}
}

# ---------------------------------------------------------------- complex
# Complex numbers are lists {re im}.
proc ::ipqosc::osc::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ::ipqosc::osc::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ::ipqosc::osc::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::ipqosc::osc::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::ipqosc::osc::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
# phase in degrees, -180..180
proc ::ipqosc::osc::carg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)} }

# ::ipqosc::osc::peval --
#   Value of a real polynomial (coefficients ascending: c0 + c1 s + ...) at complex s.
proc ::ipqosc::osc::peval {coef s} {
    set v {0.0 0.0}
    for {set i [expr {[llength $coef] - 1}]} {$i >= 0} {incr i -1} {
        set v [cadd [cmul $v $s] [list [lindex $coef $i] 0.0]]
    }
    return $v
}

# ::ipqosc::osc::pmul --  product of two real polynomials (ascending coefficients).
proc ::ipqosc::osc::pmul {a b} {
    set n [expr {[llength $a] + [llength $b] - 1}]
    set c [lrepeat $n 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset c [expr {$i + $j}] [expr {[lindex $c [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $c
}

# ::ipqosc::osc::roots --
#   All roots of a real polynomial by the Durand-Kerner iteration on the
#   monic polynomial in u = s/scale, then Newton polishing in s.
# Arguments:
#   coef   ascending coefficients (highest one non-zero)
#   scale  frequency scale (rad/s) for conditioning
# Results:
#   list of complex roots {re im}, sorted by descending real part
proc ::ipqosc::osc::roots {coef {scale 1.0}} {
    set n [expr {[llength $coef] - 1}]
    # scaled monic coefficients: s = scale u, divide by c_n scale^n
    set cn [lindex $coef end]
    set m {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend m [expr {[lindex $coef $i] * pow($scale, $i) / ($cn * pow($scale, $n))}]
    }
    # start points on a circle, away from the real axis and from symmetry
    set z {}
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {2 * acos(-1) * $k / $n + 0.4}]
        lappend z [list [expr {1.3 * cos($a)}] [expr {1.3 * sin($a)}]]
    }
    for {set it 0} {$it < 2000} {incr it} {
        set moved 0.0
        for {set k 0} {$k < $n} {incr k} {
            set zk [lindex $z $k]
            set den {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $k} { set den [cmul $den [csub $zk [lindex $z $j]]] }
            }
            if {[cabs $den] == 0} { set den {1e-30 0.0} }
            set dz [cdiv [peval $m $zk] $den]
            lset z $k [csub $zk $dz]
            set moved [expr {max($moved, [cabs $dz])}]
        }
        if {$moved < 1e-15} break
    }
    # Newton polish on the scaled monic polynomial, then back to s
    set dm {}
    for {set i 1} {$i <= $n} {incr i} { lappend dm [expr {$i * [lindex $m $i]}] }
    set out {}
    foreach zk $z {
        for {set it 0} {$it < 5} {incr it} {
            set d [peval $dm $zk]
            if {[cabs $d] == 0} break
            set zk [csub $zk [cdiv [peval $m $zk] $d]]
        }
        lappend out [list [expr {[lindex $zk 0] * $scale}] [expr {[lindex $zk 1] * $scale}]]
    }
    return [lsort -real -decreasing -index 0 $out]
}

# ::ipqosc::osc::normalize --
#   Component dict with defaults filled in and checked: every R and C a
#   positive number, P positive, Rz positive or inf, Rx >= 0, fp positive or inf.
# Arguments:
#   d   dict with r1..r5, c2, c4, c5 (ohm, F) and optionally p, p3, rz, rx, fp
# Results:
#   the full dict; a one-line "non-physical input" error otherwise
proc ::ipqosc::osc::normalize {d} {
    variable required
    variable defaults
    set d [dict merge $defaults $d]
    foreach k $required {
        if {![dict exists $d $k]} { fail "non-physical input: $k missing" }
        set v [dict get $d $k]
        if {![string is double -strict $v] || $v <= 0 || $v == Inf} {
            fail "non-physical input: $k = '$v' must be a positive finite number"
        }
    }
    set p [dict get $d p]
    if {![string is double -strict $p] || $p <= 0 || $p == Inf} { fail "non-physical input: conveyor gain product p = '$p' must be positive" }
    if {[dict get $d p3] eq ""} { dict set d p3 [expr {pow($p, 1.0 / 3)}] }
    if {![string is double -strict [dict get $d p3]] || [dict get $d p3] <= 0} { fail "non-physical input: p3 = '[dict get $d p3]' must be positive" }
    foreach k {rz fp} {
        set v [dict get $d $k]
        if {$v eq "inf"} { dict set d $k Inf; continue }
        if {![string is double -strict $v] || $v <= 0} { fail "non-physical input: $k = '$v' must be positive or inf" }
    }
    set rx [dict get $d rx]
    if {![string is double -strict $rx] || $rx < 0 || $rx == Inf} { fail "non-physical input: rx = '$rx' must be >= 0" }
    return $d
}

# ::ipqosc::osc::parts --
#   The two parts of the characteristic polynomial, D(s) + P N = 0:
#   D = (G2' + s C2)(G4' + s C4)(Gz + s C5)(1 + s/wp)^3 with G2' = G2 + Gz,
#   G4' = G4 + Gz; N = G1 G3 G5 with G1 = 1/(R1 + Rx) etc.
# Results:
#   list {D-coefficients N}
proc ::ipqosc::osc::parts {d} {
    variable pi
    set d [normalize $d]
    dict with d {}
    set gz [expr {$rz == Inf ? 0.0 : 1.0 / $rz}]
    set g1 [expr {1.0 / ($r1 + $rx)}]
    set g3 [expr {1.0 / ($r3 + $rx)}]
    set g5 [expr {1.0 / ($r5 + $rx)}]
    set den [pmul [list [expr {1.0 / $r2 + $gz}] $c2] [list [expr {1.0 / $r4 + $gz}] $c4]]
    set den [pmul $den [list $gz $c5]]
    if {$fp != Inf} {
        set tp [expr {1.0 / (2 * $pi * $fp)}]
        foreach k {1 2 3} { set den [pmul $den [list 1.0 $tp]] }
    }
    return [list $den [expr {$g1 * $g3 * $g5}]]
}

# ::ipqosc::osc::charpoly --
#   Characteristic polynomial coefficients (ascending), D + P N.
proc ::ipqosc::osc::charpoly {d} {
    set d [normalize $d]
    lassign [parts $d] den n
    lset den 0 [expr {[lindex $den 0] + [dict get $d p] * $n}]
    return $den
}

# ::ipqosc::osc::wn --  1/sqrt(R2 R4 C2 C4), rad/s (the MOS-C oscillator paper, Sect. III, eq. (13)).
proc ::ipqosc::osc::wn {d} {
    set d [normalize $d]
    return [expr {1.0 / sqrt([dict get $d r2] * [dict get $d r4] * [dict get $d c2] * [dict get $d c4])}]
}

# ::ipqosc::osc::dominant --
#   The oscillating pair: the complex root of largest real part (upper half).
# Results:
#   {sigma omega} in 1/s and rad/s; omega 0 when no complex root exists
proc ::ipqosc::osc::dominant {d} {
    set r [roots [charpoly $d] [wn $d]]
    foreach z $r {
        if {[lindex $z 1] > 1e-9 * [wn $d]} { return [list [lindex $z 0] [lindex $z 1]] }
    }
    return [list [lindex $r 0 0] 0.0]
}

# ::ipqosc::osc::margin_ideal --
#   The specification's start-up margin G1G3G5C2C4 P / (G2G4C5(C2G4 + C4G2)) - 1
#   (the MOS-C oscillator paper, Sect. III eq. (14) and Sect. IV eq. (25);
#   x-port resistance in series with R1, R3, R5).
proc ::ipqosc::osc::margin_ideal {d} {
    set d [normalize $d]
    dict with d {}
    set g1 [expr {1.0 / ($r1 + $rx)}]; set g3 [expr {1.0 / ($r3 + $rx)}]; set g5 [expr {1.0 / ($r5 + $rx)}]
    set g2 [expr {1.0 / $r2}]; set g4 [expr {1.0 / $r4}]
    return [expr {$p * $g1 * $g3 * $g5 * $c2 * $c4 / ($g2 * $g4 * $c5 * ($c2 * $g4 + $c4 * $g2)) - 1}]
}

# ::ipqosc::osc::pcrit --
#   The gain product at the oscillation boundary (dominant pair on the
#   imaginary axis). Cubic (no conveyor pole): Routh-Hurwitz in closed form,
#   a2 a1 = a3 a0 with a0 = D0 + P N; otherwise bisection on P.
proc ::ipqosc::osc::pcrit {d} {
    set d [normalize $d]
    lassign [parts $d] den n
    if {[llength $den] == 4} {
        lassign $den a0 a1 a2 a3
        return [expr {($a1 * $a2 / $a3 - $a0) / $n}]
    }
    set lo 1e-6; set hi 1.0
    while {[lindex [dominant [dict replace $d p $hi]] 0] < 0} {
        set hi [expr {$hi * 2}]
        if {$hi > 1e6} { fail "no oscillation boundary below P = 1e6" }
    }
    for {set k 0} {$k < 80} {incr k} {
        set m [expr {sqrt($lo * $hi)}]
        if {[lindex [dominant [dict replace $d p $m]] 0] < 0} { set lo $m } else { set hi $m }
    }
    return [expr {sqrt($lo * $hi)}]
}

# ::ipqosc::osc::solve --
#   Everything the milestone asks of one set of components.
# Arguments:
#   d   component dict (see normalize)
# Results:
#   dict:
#     f0_ideal  1/(2 pi sqrt(R2R4C2C4)) Hz (eq. 13)
#     sigma     growth rate of the dominant pair, 1/s (> 0: starts)
#     f_grow    frequency during growth, Hz
#     pcrit     gain product at the boundary; margin = P/pcrit - 1
#     margin    Routh margin with every parasitic in d
#     margin_ideal  the specification's closed form (the paper's eq. (14) with P)
#     f_osc     steady-state frequency (at P = pcrit: where limiting settles), Hz
#     vo2_vo1   |Vo2/Vo1| at f_osc; ph_vo2_vo1 its phase, degrees
#     quad_err  |ph_vo2_vo1| - 90, degrees (signed: > 0 when the phase exceeds 90)
#     starts    1 when margin > 0
#     roots     every root {re im}
proc ::ipqosc::osc::solve {d} {
    variable pi
    set d [normalize $d]
    set r [roots [charpoly $d] [wn $d]]
    lassign [dominant $d] sigma w
    set pc [pcrit $d]
    set m [expr {[dict get $d p] / $pc - 1}]
    # steady state: the limiter lowers the loop gain to the boundary
    # (the limiter acts on stage 1: the integrator's alpha3 beta3, p3, is unchanged)
    set ds [dict replace $d p $pc]
    lassign [dominant $ds] - wosc
    # Vo2/Vo1 = V4/V5 = -(Gz + s C5)(1 + s/wp) (R5 + Rx) / (alpha3 beta3)   (eq. 17, 27 with Rz, Rx, wp)
    set s [list 0.0 $wosc]
    set y5 [list [expr {[dict get $ds rz] == Inf ? 0.0 : 1.0 / [dict get $ds rz]}] [expr {$wosc * [dict get $ds c5]}]]
    set pole {1.0 0.0}
    if {[dict get $ds fp] != Inf} { set pole [list 1.0 [expr {$wosc / (2 * $pi * [dict get $ds fp])}]] }
    set k [expr {-([dict get $ds r5] + [dict get $ds rx]) / [dict get $ds p3]}]
    set h [cmul [cmul $y5 $pole] [list $k 0.0]]
    set ph [carg $h]
    return [dict create f0_ideal [expr {[wn $d] / (2 * $pi)}] sigma $sigma f_grow [expr {$w / (2 * $pi)}] \
        pcrit $pc margin $m margin_ideal [margin_ideal $d] f_osc [expr {$wosc / (2 * $pi)}] \
        vo2_vo1 [cabs $h] ph_vo2_vo1 $ph quad_err [expr {abs($ph) - 90}] starts [expr {$m > 0}] roots $r]
}

# ::ipqosc::osc::verdict --
#   One line on start-up: "starts: margin x %" or "does not start: margin -x %"
#   (a finding, never an error).
proc ::ipqosc::osc::verdict {d} {
    set m [dict get [solve $d] margin]
    if {$m > 0} { return [format "starts: margin %.1f %%" [expr {$m * 100}]] }
    return [format "does not start: margin %.1f %%" [expr {$m * 100}]]
}

# ::ipqosc::osc::sens --
#   Relative sensitivities S_x = d ln(y) / d ln(x) of f0_ideal, of f_osc and
#   of the loop-gain ratio 1 + margin, to each R and C, by central differences.
# Results:
#   dict x -> {f0 <S> fosc <S> gain <S>}
proc ::ipqosc::osc::sens {d {h 1e-4}} {
    set d [normalize $d]
    set out [dict create]
    foreach x {r1 r2 r3 r4 r5 c2 c4 c5} {
        set v [dict get $d $x]
        set up [solve [dict replace $d $x [expr {$v * (1 + $h)}]]]
        set dn [solve [dict replace $d $x [expr {$v * (1 - $h)}]]]
        set s {}
        foreach {name key} {f0 f0_ideal fosc f_osc} {
            lappend s $name [expr {log([dict get $up $key] / [dict get $dn $key]) / log((1 + $h) / (1 - $h))}]
        }
        lappend s gain [expr {log((1 + [dict get $up margin]) / (1 + [dict get $dn margin])) / log((1 + $h) / (1 - $h))}]
        dict set out $x $s
    }
    return $out
}

# ::ipqosc::osc::margin_sigma --
#   Relative sigma of the loop-gain ratio 1 + margin from independent R
#   mismatch of relative sigma sr: sr sqrt(sum over R of S^2).
proc ::ipqosc::osc::margin_sigma {d sr} {
    set s [sens $d]
    set q 0.0
    foreach x {r1 r2 r3 r4 r5} { set q [expr {$q + [dict get $s $x gain] ** 2}] }
    return [expr {$sr * sqrt($q)}]
}

# ::ipqosc::osc::df_sat --
#   Describing function of a symmetric saturation (gain 1 below the limit):
#   N(a) = (2/pi)(asin a + a sqrt(1 - a^2)) with a = limit / amplitude (<= 1), else 1.
proc ::ipqosc::osc::df_sat {a} {
    if {$a >= 1} { return 1.0 }
    if {$a <= 0} { return 0.0 }
    return [expr {2.0 / acos(-1) * (asin($a) + $a * sqrt(1 - $a * $a))}]
}

# ::ipqosc::osc::amp_final --
#   Steady Vo1 amplitude with a symmetric current limit ilim on the stage-1
#   x current (i_x1 = beta1 Vo1 / (R1 + Rx)): N(a) (1 + margin) = 1, solved
#   for a by bisection; amplitude = ilim (R1 + Rx) / (beta1 a).
# Arguments:
#   d      components; ilim  limit (A); beta1 stage-1 voltage gain
# Results:
#   {amplitude a}; amplitude 0 when the loop does not start
proc ::ipqosc::osc::amp_final {d ilim {beta1 1.0}} {
    set d [normalize $d]
    set m [dict get [solve $d] margin]
    if {$m <= 0} { return {0.0 1.0} }
    set target [expr {1.0 / (1 + $m)}]
    set lo 0.0; set hi 1.0
    for {set k 0} {$k < 60} {incr k} {
        set a [expr {($lo + $hi) / 2}]
        if {[df_sat $a] > $target} { set hi $a } else { set lo $a }
    }
    set a [expr {($lo + $hi) / 2}]
    return [list [expr {$ilim * ([dict get $d r1] + [dict get $d rx]) / ($beta1 * $a)}] $a]
}

# ::ipqosc::osc::t90 --
#   Start-up time from an initial Vo1 amplitude a0 to 90 % of the final one:
#   the envelope grows as dA/dt = sigma(P N(A)) A, sigma from the roots with
#   the gain product scaled by the limiter's describing function N(A)
#   (N = 1, pure exponential growth, below the limit); integrated in a fixed
#   number of log-spaced amplitude steps.
# Arguments:
#   d      components; ilim limit (A), or inf for no limiter (linear estimate
#          to the amplitude af); a0 initial amplitude (V); af final amplitude (V),
#          used only without a limiter; beta1 stage-1 voltage gain
# Results:
#   seconds; Inf when the loop does not start
proc ::ipqosc::osc::t90 {d a0 {ilim inf} {af ""} {beta1 1.0}} {
    set d [normalize $d]
    set s0 [dict get [solve $d] sigma]
    if {$s0 <= 0} { return Inf }
    if {$ilim eq "inf"} {
        return [expr {log(0.9 * $af / $a0) / $s0}]
    }
    lassign [amp_final $d $ilim $beta1] af
    set a1 [expr {0.9 * $af}]
    if {$a0 >= $a1} { return 0.0 }
    set n 100
    set t 0.0
    set r1x [expr {[dict get $d r1] + [dict get $d rx]}]
    set p [dict get $d p]
    for {set i 0} {$i < $n} {incr i} {
        # midpoint of each log step
        set am [expr {$a0 * pow($a1 / $a0, ($i + 0.5) / $n)}]
        set da [expr {$a0 * (pow($a1 / $a0, ($i + 1.0) / $n) - pow($a1 / $a0, double($i) / $n))}]
        set nd [df_sat [expr {$ilim * $r1x / ($beta1 * $am)}]]
        set sig [lindex [dominant [dict replace $d p [expr {$p * $nd}]]] 0]
        if {$sig <= 0} { return Inf }
        set t [expr {$t + $da / ($sig * $am)}]
    }
    return $t
}

# ---------------------------------------------------------------- amplitude control (issue 14)
# The envelope of the oscillation with an amplitude control (AGC) that scales
# stage 1's current into R2 || C2 by alpha = 1 - beta(v), v the loop filter
# node: only the constant term of the characteristic polynomial scales
# (alpha P G1 G3 G5/(C2 C4 C5)), so the envelope grows as dA/dt = sigma(P_eff) A
# with P_eff = P_full alpha(v) N(A) (N: the stage-1 clip's describing function).
# A full-wave detector puts mean|Ix1|/m_det - I_ref into the node v, which a PI
# filter holds: C_p from v to ground, R_z + C_i across it (vi: the C_i node).
# A start clamp keeps v at or above v_rest = v_half - delta.
#
# Keys of an AGC dict (numbers only; the caller maps a cell's params to them):
#   margin   optional: full-gain Routh margin; P_full = pcrit (1 + margin) (else d's p)
#   ilim     stage-1 x-current limit (A), or inf for no clip; beta1 (default 1) stage 1's Vx/Vy
#   g_beta   d beta/d v at balance (1/V); beta(v) = 1/(1 + exp(-(v - v_half)/v_s)), v_s = 1/(4 g_beta)
#   v_half   v at beta = 1/2 (V, default 0); delta: v_half - v_rest (V, default v_s ln(clamp_ratio))
#   clamp_ratio  used for delta when delta is absent (the clamp's density ratio; same n UT as the pair)
#   m_det    detector ratio (|Ix1|/m_det into v); i_ref (A) the reference sunk from v
#   det_clip 1 (default): the detector reads stage 1's x current, clipped at ilim; 0: a current
#            that the clip does not limit (the integrator's x current, Ix1/k: give m_det k)
#   r_z c_i c_p  the loop filter (ohm, F, F); r_z = 0: C_p and C_i in parallel
#   a0       start amplitude of Vo1 (V); v0, vi0 start voltages (default v_rest)
namespace eval ::ipqosc::osc {
    variable agc_defaults {ilim inf beta1 1.0 v_half 0.0 a0 1e-3 det_clip 1}
}

# ::ipqosc::osc::agc_norm --
#   An AGC dict with its defaults and derived keys (v_s, delta, v_rest, p_full, r1x);
#   one-line error for a missing or non-physical key.
# Arguments:
#   d    components (osc dict); agc  AGC dict (keys above)
# Results:
#   {d agc}: d with p = P_full; agc with v_s, delta, v_rest, r1x, pcrit added
proc ::ipqosc::osc::agc_norm {d agc} {
    variable agc_defaults
    set d [normalize $d]
    set agc [dict merge $agc_defaults $agc]
    foreach k {g_beta m_det i_ref r_z c_i c_p} {
        if {![dict exists $agc $k]} { fail "AGC: $k missing" }
        set v [dict get $agc $k]
        if {![string is double -strict $v] || $v < 0 || $v == Inf} { fail "AGC: $k = '$v' must be a finite number >= 0" }
    }
    foreach k {g_beta m_det c_i} {
        if {[dict get $agc $k] <= 0} { fail "AGC: $k must be positive" }
    }
    set pc [pcrit $d]
    if {[dict exists $agc margin]} { dict set d p [expr {$pc * (1 + [dict get $agc margin])}] }
    set vs [expr {1.0 / (4.0 * [dict get $agc g_beta])}]
    dict set agc v_s $vs
    if {![dict exists $agc delta]} {
        set cr [expr {[dict exists $agc clamp_ratio] ? [dict get $agc clamp_ratio] : 1.0}]
        if {$cr < 1} { fail "AGC: clamp_ratio must be >= 1" }
        dict set agc delta [expr {$vs * log($cr)}]
    }
    dict set agc v_rest [expr {[dict get $agc v_half] - [dict get $agc delta]}]
    dict set agc r1x [expr {[dict get $d r1] + [dict get $d rx]}]
    dict set agc pcrit $pc
    if {[dict get $agc ilim] eq "inf"} { dict set agc ilim Inf }
    return [list $d $agc]
}

# ::ipqosc::osc::agc_alpha --  alpha(v) = 1 - beta(v), the logistic steering.
proc ::ipqosc::osc::agc_alpha {agc v} {
    return [expr {1.0 - 1.0 / (1.0 + exp(-($v - [dict get $agc v_half]) / [dict get $agc v_s]))}]
}

# ::ipqosc::osc::mean_abs_clip --
#   Mean of |i| over a period for i = ipk sin(wt) clipped at +-ilim:
#   (2/pi) (ipk (1 - cos tc) + ilim (pi/2 - tc)), tc = asin(ilim/ipk) (tc = pi/2 unclipped).
proc ::ipqosc::osc::mean_abs_clip {ipk ilim} {
    if {$ipk <= 0} { return 0.0 }
    if {$ilim == Inf || $ipk <= $ilim} { return [expr {2.0 / acos(-1) * $ipk}] }
    set tc [expr {asin($ilim / $ipk)}]
    return [expr {2.0 / acos(-1) * ($ipk * (1 - cos($tc)) + $ilim * (acos(-1) / 2 - $tc))}]
}

# ::ipqosc::osc::sigma_grid --
#   The dominant root's real part on a grid of the gain product, for
#   interpolation: n + 1 points P_i = pmax i/n (the largest real root where
#   no complex pair exists).
# Results:
#   {pmax n {sigma_0 .. sigma_n}}
proc ::ipqosc::osc::sigma_grid {d pmax n} {
    set d [normalize $d]
    set s {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend s [lindex [dominant [dict replace $d p [expr {max(1e-9, $pmax * $i / double($n))}]]] 0]
    }
    return [list $pmax $n $s]
}

# ::ipqosc::osc::sigma_at --  linear interpolation on a sigma_grid (held at its ends).
proc ::ipqosc::osc::sigma_at {g p} {
    lassign $g pmax n s
    set u [expr {$p / $pmax * $n}]
    if {$u <= 0} { return [lindex $s 0] }
    if {$u >= $n} { return [lindex $s end] }
    set i [expr {int($u)}]
    set f [expr {$u - $i}]
    return [expr {(1 - $f) * [lindex $s $i] + $f * [lindex $s $i+1]}]
}

# ::ipqosc::osc::agc_equilibrium --
#   Where the AGC holds the loop: the detector balances, mean|Ix1|(A_f)/m_det =
#   I_ref (Ix1 = beta1 A/(R1 + Rx), clipped at ilim), and the envelope stops
#   growing, alpha_f N(A_f) P_full = pcrit. When the clip's mean cannot reach
#   m_det I_ref, or alpha_f would exceed the rest alpha, the AGC rests at its
#   clamp and the clip holds A (amp_final at P_full alpha_rest).
# Results:
#   dict {a_final alpha_final v_final held agc|clip|none}
proc ::ipqosc::osc::agc_equilibrium {d agc} {
    set arest [agc_alpha $agc [dict get $agc v_rest]]
    set target [expr {[dict get $agc m_det] * [dict get $agc i_ref]}]
    set ilim [dict get $agc ilim]
    set b1 [dict get $agc beta1]
    set r1x [dict get $agc r1x]
    set pc [dict get $agc pcrit]
    set pf [dict get $d p]
    if {$pf * $arest <= $pc} { return [dict create a_final 0.0 alpha_final $arest v_final [dict get $agc v_rest] held none] }
    set ild [expr {[dict get $agc det_clip] ? $ilim : Inf}]
    set reach [expr {$ild == Inf || $target < $ild}]
    if {$reach} {
        # mean_abs_clip rises with ipk: bisection in ipk over [0, ipk_hi]
        set lo 0.0; set hi [expr {$target * acos(-1)}]
        while {[mean_abs_clip $hi $ild] < $target} { set hi [expr {$hi * 2}] }
        for {set k 0} {$k < 80} {incr k} {
            set m [expr {($lo + $hi) / 2}]
            if {[mean_abs_clip $m $ild] < $target} { set lo $m } else { set hi $m }
        }
        set af [expr {($lo + $hi) / 2 * $r1x / $b1}]
        set nd [df_sat [expr {$ilim == Inf ? 2.0 : $ilim * $r1x / ($b1 * $af)}]]
        set al [expr {$pc / ($pf * $nd)}]
        if {$al <= $arest} {
            # v from alpha: beta = 1 - alpha = 1/(1 + exp(-(v - v_half)/v_s))
            set v [expr {[dict get $agc v_half] - [dict get $agc v_s] * log($al / (1 - $al))}]
            return [dict create a_final $af alpha_final $al v_final $v held agc]
        }
    }
    # the clip holds the amplitude at the rest gain
    set dd [dict replace $d p [expr {$pf * $arest}]]
    lassign [amp_final $dd [expr {$ilim == Inf ? 1e30 : $ilim}] $b1] af
    return [dict create a_final $af alpha_final $arest v_final [dict get $agc v_rest] held clip]
}

# ::ipqosc::osc::agc_run --
#   The envelope with the AGC from rest, by fixed-step RK4 (a step count, no
#   time tolerance): states A (Vo1 amplitude), vi (C_i), v (the filter node):
#     dA/dt  = sigma(P_full alpha(v) N(A)) A
#     C_p dv/dt = i_det - (v - vi)/R_z,  C_i dvi/dt = (v - vi)/R_z  (R_z = 0: one node C_p + C_i)
#     i_det  = mean|Ix1|(A)/m_det - I_ref
#   with v held at or above v_rest (the start clamp sources what it needs).
#   sigma is the dominant root's real part, interpolated on a grid of P. The
#   steering gates' filter (r_g c_g: a pole well above the loop's crossover) is
#   left out of the large-signal envelope; agc_loop keeps it.
# Arguments:
#   d      components (osc dict; p = the full-gain product unless agc has margin)
#   agc    AGC dict (see agc_norm)
#   opts   dict: steps (RK4 steps, default 4000), t_end (s, default 20e-6),
#          grid (sigma grid intervals, default 48), ring_tol (relative deviation an
#          extremum must reach to count, default 0.01), trace (0/1: also return {t A alpha v} every steps/200)
# Results:
#   dict: t90 (first time A >= 0.9 a_final, Inf if never), t_settle10, t_settle5 (last time
#   |A/a_final - 1| > 0.1, 0.05; Inf when still outside at t_end), overshoot (max A/a_final - 1),
#   a_final, alpha_final, v_final, held (agc|clip|none), a_end, alpha_end, v_end, extrema
#   (envelope extrema after the first peak deviating > ring_tol), rings (extrema >= 2),
#   alpha_rest, sigma_rest (growth at the rest gain, small A), sigma_full, p_full, pcrit, steps, t_end ?trace?
proc ::ipqosc::osc::agc_run {d agc {opts {}}} {
    lassign [agc_norm $d $agc] d agc
    set opts [dict merge {steps 4000 t_end 20e-6 grid 48 ring_tol 0.01 trace 0} $opts]
    set n [dict get $opts steps]
    if {![string is integer -strict $n] || $n < 10} { fail "agc_run: steps must be an integer >= 10" }
    set tend [dict get $opts t_end]
    set h [expr {$tend / double($n)}]
    set pf [dict get $d p]
    set g [sigma_grid $d $pf [dict get $opts grid]]
    set eq [agc_equilibrium $d $agc]
    set af [dict get $eq a_final]
    set vrest [dict get $agc v_rest]
    set arest [agc_alpha $agc $vrest]
    dict with agc {}
    set rz $r_z
    # derivative of {A vi v}
    set deriv {{a vi v} {
        upvar 1 agc agc g g pf pf ilim ilim beta1 beta1 r1x r1x m_det m_det i_ref i_ref rz rz c_i c_i c_p c_p vrest vrest det_clip det_clip
        set al [agc_alpha $agc $v]
        set nd [expr {$a > 0 && $ilim != Inf ? [df_sat [expr {$ilim * $r1x / ($beta1 * $a)}]] : 1.0}]
        set da [expr {[::ipqosc::osc::sigma_at $g [expr {$pf * $al * $nd}]] * $a}]
        set idet [expr {[::ipqosc::osc::mean_abs_clip [expr {$beta1 * max($a, 0.0) / $r1x}] [expr {$det_clip ? $ilim : Inf}]] / $m_det - $i_ref}]
        if {$rz > 0} {
            set dv [expr {($idet - ($v - $vi) / $rz) / $c_p}]
            set dvi [expr {($v - $vi) / ($rz * $c_i)}]
        } else {
            set dv [expr {$idet / ($c_p + $c_i)}]
            set dvi $dv
        }
        if {$v <= $vrest && $dv < 0} { set dv 0.0; if {$rz == 0} { set dvi 0.0 } }
        return [list $da $dvi $dv]
    } ::ipqosc::osc}
    set a [dict get $agc a0]
    set v [expr {[dict exists $agc v0] ? [dict get $agc v0] : $vrest}]
    set vi [expr {[dict exists $agc vi0] ? [dict get $agc vi0] : $v}]
    set t90 Inf; set ts10 0.0; set ts5 0.0; set amax $a
    set trace {}
    set every [expr {max(1, $n / 200)}]
    # extrema: sign changes of the envelope's slope after the first peak
    set prev_da ""; set peaked 0; set ext 0; set lastx $a
    set out10 0; set out5 0
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $h}]
        if {$af > 0} {
            if {$t90 == Inf && $a >= 0.9 * $af} { set t90 $t }
            set dev [expr {abs($a / $af - 1)}]
            if {$dev > 0.1} { set ts10 $t }
            if {$dev > 0.05} { set ts5 $t }
        }
        set amax [::ipqosc::spec::extreme greatest [list $amax $a] "" 1]
        if {[dict get $opts trace] && $i % $every == 0} { lappend trace [list $t $a [agc_alpha $agc $v] $v] }
        if {$i == $n} break
        lassign [apply $deriv $a $vi $v] k1a k1i k1v
        lassign [apply $deriv [expr {$a + $h / 2 * $k1a}] [expr {$vi + $h / 2 * $k1i}] [expr {$v + $h / 2 * $k1v}]] k2a k2i k2v
        lassign [apply $deriv [expr {$a + $h / 2 * $k2a}] [expr {$vi + $h / 2 * $k2i}] [expr {$v + $h / 2 * $k2v}]] k3a k3i k3v
        lassign [apply $deriv [expr {$a + $h * $k3a}] [expr {$vi + $h * $k3i}] [expr {$v + $h * $k3v}]] k4a k4i k4v
        set an [expr {$a + $h / 6 * ($k1a + 2 * $k2a + 2 * $k3a + $k4a)}]
        set vi [expr {$vi + $h / 6 * ($k1i + 2 * $k2i + 2 * $k3i + $k4i)}]
        set v [expr {$v + $h / 6 * ($k1v + 2 * $k2v + 2 * $k3v + $k4v)}]
        if {$v < $vrest} { set v $vrest }
        set dA [expr {$an - $a}]
        if {$prev_da ne "" && $dA * $prev_da < 0} {
            # an extremum at a
            if {!$peaked} {
                if {$prev_da > 0} { set peaked 1; set lastx $a }
            } elseif {$af > 0 && abs($a / $af - 1) > [dict get $opts ring_tol] && abs($a - $lastx) > [dict get $opts ring_tol] * $af} {
                incr ext
                set lastx $a
            }
        }
        if {$dA != 0} { set prev_da $dA }
        set a $an
    }
    if {$af > 0} {
        set dev [expr {abs($a / $af - 1)}]
        if {$dev > 0.1} { set ts10 Inf }
        if {$dev > 0.05} { set ts5 Inf }
        set ov [expr {$amax / $af - 1}]
    } else {
        set ts10 Inf; set ts5 Inf; set ov 0.0
    }
    set out [dict create t90 $t90 t_settle10 $ts10 t_settle5 $ts5 overshoot $ov \
        a_final $af alpha_final [dict get $eq alpha_final] v_final [dict get $eq v_final] held [dict get $eq held] \
        a_end $a alpha_end [agc_alpha $agc $v] v_end $v extrema $ext rings [expr {$ext >= 2}] \
        alpha_rest $arest sigma_rest [sigma_at $g [expr {$pf * $arest}]] sigma_full [sigma_at $g $pf] \
        p_full $pf pcrit [dict get $agc pcrit] steps $n t_end $tend]
    if {[dict get $opts trace]} { dict set out trace $trace }
    return $out
}

# ::ipqosc::osc::pi_loop --
#   Crossover and phase margin of L(s) = K Z_f(s)/s, Z_f = (R_z + 1/(s C_i)) || 1/(s C_p)
#   (C_p = 0: no ripple pole): |L(j wc)| = 1 by bisection on log w (|L| falls with w).
# Results:
#   dict {wc (rad/s) pm (deg) wz (1/(R_z C_i)) wp (the ripple pole, rad/s; Inf without C_p)}
proc ::ipqosc::osc::pi_loop {k rz ci cp {wg Inf}} {
    set lmag {{w} {
        upvar 1 k k rz rz ci ci cp cp wg wg
        set z1 [list $rz [expr {-1.0 / ($w * $ci)}]]
        set zf [cdiv $z1 [cadd {1.0 0.0} [cmul [list 0.0 [expr {$w * $cp}]] $z1]]]
        set l [cdiv [cmul [list $k 0.0] $zf] [list 0.0 $w]]
        # the steering gates' filter: one more pole at wg
        if {$wg != Inf} { set l [cdiv $l [list 1.0 [expr {$w / $wg}]]] }
        return $l
    } ::ipqosc::osc}
    set lo 1.0; set hi 1e12
    if {[cabs [apply $lmag $lo]] < 1} { fail "pi_loop: |L| < 1 already at 1 rad/s" }
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[cabs [apply $lmag $m]] > 1} { set lo $m } else { set hi $m }
        if {$hi / $lo < 1 + 1e-12} break
    }
    set wc [expr {sqrt($lo * $hi)}]
    set ph [carg [apply $lmag $wc]]
    set wz [expr {$rz > 0 ? 1.0 / ($rz * $ci) : Inf}]
    set wp [expr {$cp > 0 && $rz > 0 ? ($ci + $cp) / ($rz * $ci * $cp) : Inf}]
    return [dict create wc $wc pm [expr {180.0 + $ph}] wz $wz wp $wp]
}

# ::ipqosc::osc::agc_loop --
#   The AGC's envelope loop linearised where it holds the amplitude:
#   L(s) = A0 sigma' G_b K_d Z_f(s)/(s (1 + s/w_g)), w_g = 1/(R_g C_g) (the steering gates'
#   filter, agc keys r_g c_g; none without them), A0 = a_final, sigma' = d sigma/d alpha at
#   alpha_final (central difference on the dominant root), G_b = d beta/d v there
#   (= g_beta at beta = 1/2: 4 g_beta alpha (1 - alpha)), K_d = d i_det/d A =
#   2/(pi m_det (R1 + Rx)) beta1 (unclipped).
# Arguments:
#   d, agc  as agc_run
# Results:
#   dict {k (the loop constant, 1/(s ohm)) a0 sigma_d g_b k_d wc pm wz wp alpha0 held}
proc ::ipqosc::osc::agc_loop {d agc} {
    lassign [agc_norm $d $agc] d agc
    set eq [agc_equilibrium $d $agc]
    if {[dict get $eq held] ne "agc"} { fail "agc_loop: the AGC does not hold the amplitude ([dict get $eq held])" }
    set al [dict get $eq alpha_final]
    set a0 [dict get $eq a_final]
    set pf [dict get $d p]
    set hh 1e-3
    set s1 [lindex [dominant [dict replace $d p [expr {$pf * $al * (1 + $hh)}]]] 0]
    set s2 [lindex [dominant [dict replace $d p [expr {$pf * $al * (1 - $hh)}]]] 0]
    set sd [expr {($s1 - $s2) / (2 * $hh * $al)}]
    set gb [expr {4.0 * [dict get $agc g_beta] * $al * (1 - $al)}]
    set kd [expr {2.0 / acos(-1) * [dict get $agc beta1] / ([dict get $agc m_det] * [dict get $agc r1x])}]
    set k [expr {$a0 * $sd * $gb * $kd}]
    set wg [expr {[dict exists $agc r_g] && [dict exists $agc c_g] && [dict get $agc r_g] > 0 ? 1.0 / ([dict get $agc r_g] * [dict get $agc c_g]) : Inf}]
    set pl [pi_loop $k [dict get $agc r_z] [dict get $agc c_i] [dict get $agc c_p] $wg]
    dict set pl wg $wg
    return [dict merge $pl [dict create k $k a0 $a0 sigma_d $sd g_b $gb k_d $kd alpha0 $al held agc]]
}
