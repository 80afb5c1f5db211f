# osc.tcl -- the equation solver of the third-order quadrature oscillator
# (seed 000, eq. 12-14, 17, 23, 25, 27): the characteristic polynomial of
# the loop CCII+ (R1 -> R2||C2), CCII+ (R3 -> R4||C4), inverting integrator
# (R5 -> C5), with the conveyors' gain product P, their x-port resistance Rx
# (in series with R1, R3, R5), their z-output resistance Rz (at the C2, C4
# and C5 nodes) and an optional single pole fp per conveyor; its roots,
# growth rate, frequency, Routh margin, Vo2/Vo1, start-up time and the
# sensitivities. Knows no cell: every number comes in a dict.
#
# Node names: Vo1 is the integrator's output, the C5 node (the stage-1 y
# input); Vo2 is the integrator's input, the R4||C4 node (seed 000 eq. 17).
package require Tcl 8.6
package require ipqosc::util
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

# ::ipqosc::osc::wn --  1/sqrt(R2 R4 C2 C4), rad/s (seed 000 eq. 13).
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
#   The brief's start-up margin G1G3G5C2C4 P / (G2G4C5(C2G4 + C4G2)) - 1
#   (seed 000 eq. 14, 25; x-port resistance in series with R1, R3, R5).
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
#     margin_ideal  the brief's closed form (eq. 14 with P)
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
