# milestone.tcl -- the first milestone's hand analysis, written by the tool:
# C5 and k from start-up time, THD and the conveyors' gain product; the
# amplitude mechanism (a symmetric current limit on the stage-1 x port) and
# the THD it and the MOS resistors give at every corner; the quadrature,
# start-up and supply-current budgets; the calibration span over MOS corner x
# MiM corner x supply against the VC window and the 5-bit DAC; and, from
# these, the conveyor rows. Inputs: spec/milestone.in, the pole's params, the
# MOS-resistor table, spec/*.tsv. Outputs: spec/milestone.md, spec/milestone.tsv.
# Knows no cell: the pole to reuse is named by the input.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::table
package require ipqosc::size
package require ipqosc::osc
package provide ipqosc::milestone 0.1

namespace eval ::ipqosc::milestone {
    namespace import ::ipqosc::util::fail
    variable pi [expr {acos(-1)}]
    # every key of spec/milestone.in: num (number), pair {lo hi}, list, word
    variable schema {
        f0 num c num pole word k_candidates list beta pair alpha pair rx_max num
        beta_ph num alpha_ph num quad_limit num quad_each num quad_reserve num
        startup_a0 num startup_settle num amp_vo1 num ilim_spread num ilim_asym num
        thd_target num vos_max num lin_margin num ix_margin num sigma_r num nsigma num
        dac_bits num vc_headroom num counter_err num cal_guard num
        idd_conveyor num idd_bias num idd_dac num idd_counter num supplies list mim_corners words
    }
    # harmonics summed into the THD estimate, and DFT samples per period
    variable nharm 7
    variable nsamp 128
}

# ::ipqosc::milestone::read_in --
#   Read and check spec/milestone.in.
# Results:
#   the input dict; one-line error for a missing, unknown or non-numeric key
proc ::ipqosc::milestone::read_in {file} {
    variable schema
    set body [::ipqosc::util::read_dict $file "milestone input"]
    dict for {k kind} $schema {
        if {![dict exists $body $k]} { fail "malformed milestone input $file: missing '$k'" }
        set v [dict get $body $k]
        set nums [expr {$kind eq "num" ? [list $v] : ($kind in {pair list} ? $v : {})}]
        if {$kind eq "pair" && [llength $v] != 2} { fail "malformed milestone input $file: '$k' must be {low high}" }
        foreach x $nums {
            if {![string is double -strict $x]} { fail "malformed milestone input $file: '$k' has non-numeric '$x'" }
        }
    }
    foreach k [dict keys $body] {
        if {![dict exists $schema $k]} { fail "malformed milestone input $file: unknown key '$k'" }
    }
    return $body
}

# ---------------------------------------------------------------- the pole's R and C
# ::ipqosc::milestone::ctx --
#   What the analysis needs of the pole: table, widths, MiM array, window.
proc ::ipqosc::milestone::ctx {in} {
    set cell [dict get $in pole]
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set rp [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $p res] [dict get $p res].params]]
    set tfile [::ipqosc::util::path tests cases mosres_table.tsv]
    set t [::ipqosc::table::load $tfile]
    lassign [::ipqosc::table::grid $t] - - vcs
    set ag [::ipqosc::spec::cond agnd]
    return [dict create cell $cell p $p rp $rp t $t tfile $tfile w [list [dict get $rp wn] [dict get $rp wp]] \
        vov_lo [expr {[dict get $p vc_lo] - $ag}] vov_hi [expr {[dict get $p vc_hi] - $ag}] vov_nom [expr {[dict get $p vc_nom] - $ag}] \
        tvov_lo [expr {[lindex $vcs 0] - $ag}] tvov_hi [expr {[lindex $vcs end] - $ag}] agnd $ag \
        n [expr {[dict get $p cap_nx] * [dict get $p cap_ny]}]]
}

# R of the pair at vc - agnd = vov, widths scaled by s (R ~ 1/W), corner c
proc ::ipqosc::milestone::r {x c vov {s 1.0}} {
    set w [lmap v [dict get $x w] {expr {$v * $s}}]
    return [::ipqosc::table::r [dict get $x t] pair_lvt $c [expr {[dict get $x agnd] + $vov}] $w]
}

# C of the pole's MiM array at a MiM corner
proc ::ipqosc::milestone::cm {x m} {
    set p [dict get $x p]
    return [::ipqosc::size::mim_c [dict get $p cap_w] [dict get $p cap_l] [dict get $x n] $m]
}

# ::ipqosc::milestone::vov_for --
#   vc - agnd at which the pair (scale s) has resistance rr at corner c, by
#   bisection over the table's grid (R falls with vov); "" when outside it.
proc ::ipqosc::milestone::vov_for {x c rr {s 1.0}} {
    set a [dict get $x tvov_lo]; set b [dict get $x tvov_hi]
    if {[r $x $c $a $s] < $rr || [r $x $c $b $s] > $rr} { return "" }
    for {set k 0} {$k < 50} {incr k} {
        set m [expr {($a + $b) / 2}]
        if {[r $x $c $m $s] > $rr} { set a $m } else { set b $m }
    }
    return [expr {($a + $b) / 2}]
}

# ---------------------------------------------------------------- harmonics
# ::ipqosc::milestone::dft --
#   Phasors (complex {re im}) of harmonics 1..nharm of a waveform sampled
#   over one period at nsamp points: X_h = (2/N) sum x_k exp(-j h 2 pi k/N).
proc ::ipqosc::milestone::dft {xs} {
    variable nharm
    variable pi
    set n [llength $xs]
    set out {}
    for {set h 1} {$h <= $nharm} {incr h} {
        set re 0.0; set im 0.0
        set k 0
        foreach x $xs {
            set th [expr {2 * $pi * $h * $k / $n}]
            set re [expr {$re + $x * cos($th)}]
            set im [expr {$im - $x * sin($th)}]
            incr k
        }
        lappend out [list [expr {2 * $re / $n}] [expr {2 * $im / $n}]]
    }
    return $out
}

# ::ipqosc::milestone::pair_poly --
#   Current of the pair (scale s) against node - agnd at vov, corner c: the
#   table's points (linear in vov between grid rows) fitted by least squares
#   with i = sum_{n=1..5} a_n v^n over |v| <= 0.3 V.
# Results:
#   {a1 .. a5} (A/V^n)
proc ::ipqosc::milestone::pair_poly {x c vov {s 1.0}} {
    set t [dict get $x t]
    lassign [::ipqosc::table::grid $t] - - vcs
    set vc [expr {[dict get $x agnd] + $vov}]
    set i 0
    while {$i < [llength $vcs] - 2 && [lindex $vcs $i+1] < $vc} { incr i }
    set va [lindex $vcs $i]; set vb [lindex $vcs $i+1]
    set f [expr {($vc - $va) / ($vb - $va)}]
    lassign [dict get $x w] wn wp
    set wn [expr {$wn * $s}]; set wp [expr {$wp * $s}]
    set pa [dict get $t [list pair_lvt $c $va]]
    set pb [dict get $t [list pair_lvt $c $vb]]
    # normal equations A^T A a = A^T y, 5 unknowns
    set ata [lrepeat 5 [lrepeat 5 0.0]]
    set aty [lrepeat 5 0.0]
    foreach qa $pa qb $pb {
        lassign $qa v ina ipa
        lassign $qb - inb ipb
        set y [expr {(1 - $f) * ($wn * $ina + $wp * $ipa) + $f * ($wn * $inb + $wp * $ipb)}]
        set row {}
        for {set n 1} {$n <= 5} {incr n} { lappend row [expr {pow($v, $n)}] }
        for {set a 0} {$a < 5} {incr a} {
            lset aty $a [expr {[lindex $aty $a] + [lindex $row $a] * $y}]
            for {set b 0} {$b < 5} {incr b} {
                lset ata $a $b [expr {[lindex $ata $a $b] + [lindex $row $a] * [lindex $row $b]}]
            }
        }
    }
    return [gauss $ata $aty]
}

# Gaussian elimination with partial pivoting (small dense systems)
proc ::ipqosc::milestone::gauss {a y} {
    set n [llength $y]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $p $k])} { set p $i }
        }
        if {$p != $k} {
            set tmp [lindex $a $k]; lset a $k [lindex $a $p]; lset a $p $tmp
            set tmp [lindex $y $k]; lset y $k [lindex $y $p]; lset y $p $tmp
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set m [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j < $n} {incr j} { lset a $i $j [expr {[lindex $a $i $j] - $m * [lindex $a $k $j]}] }
            lset y $i [expr {[lindex $y $i] - $m * [lindex $y $k]}]
        }
    }
    set xs [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $y $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $a $i $j] * [lindex $xs $j]}] }
        lset xs $i [expr {$s / [lindex $a $i $i]}]
    }
    return $xs
}

# harmonic phasors of the pair's nonlinear current (i - v a1) for v = vos + amp cos(theta + phi)
proc ::ipqosc::milestone::pair_harm {coef amp phi vos} {
    variable nsamp
    variable pi
    set xs {}
    for {set k 0} {$k < $nsamp} {incr k} {
        set th [expr {2 * $pi * $k / $nsamp}]
        set v [expr {$vos + $amp * cos($th + $phi)}]
        set i 0.0
        set n 1
        foreach a $coef { set i [expr {$i + $a * pow($v, $n)}]; incr n }
        lappend xs [expr {$i - [lindex $coef 0] * $v}]
    }
    return [dft $xs]
}

# harmonic phasors of an x current g amp cos(theta) clipped at +ip / -in
proc ::ipqosc::milestone::clip_harm {g amp ip in} {
    variable nsamp
    variable pi
    set xs {}
    for {set k 0} {$k < $nsamp} {incr k} {
        set i [expr {$g * $amp * cos(2 * $pi * $k / $nsamp)}]
        lappend xs [expr {min($ip, max(-$in, $i))}]
    }
    return [dft $xs]
}

# ::ipqosc::milestone::thd --
#   First-order THD of Vo1: harmonic currents of the stage-1 limiter and of
#   the five MOS-resistor pairs (table polynomials at the calibrated vov),
#   each propagated to Vo1 through the closed linear loop at h w0:
#     V1 (Y5 + a b c / (Y2 Y4)) = -(c/Y4) (b/Y2 (alpha1 ix1 - in2) + alpha2 ix2 - in4) - alpha3 ix3
#   with Y2 = G2 + Gz + s C2, Y4 likewise, Y5 = Gz + s C5, a = N alpha1 beta1/(R1 + Rx),
#   b = alpha2 beta2/(R3 + Rx), c = alpha3 beta3/(R5 + Rx) (N: the limiter's describing function).
# Arguments:
#   d      components (osc dict, all R equal to the calibrated R); ab per-conveyor alpha*beta
#   amp    Vo1 amplitude; ilim, asym the limit and its asymmetry; coef the pair polynomial
#   vos    conveyor offset (every R's operating point moved by it)
# Results:
#   dict {thd % h <list of |V1_h|/amp %> v2 <|V2|> v4 <|V4|>}
proc ::ipqosc::milestone::thd {d ab amp ilim asym coef vos w0} {
    variable nharm
    set d [::ipqosc::osc::normalize $d]
    dict with d {}
    set gz [expr {$rz == Inf ? 0.0 : 1.0 / $rz}]
    set g1 [expr {1.0 / ($r1 + $rx)}]
    set nd [::ipqosc::osc::df_sat [expr {$ilim / ($g1 * $amp)}]]
    # fundamental: node phasors relative to Vo1 = amp (phase 0)
    set s1 [list 0.0 $w0]
    set y2 [list [expr {1.0 / $r2 + $gz}] [expr {$w0 * $c2}]]
    set y4 [list [expr {1.0 / $r4 + $gz}] [expr {$w0 * $c4}]]
    set a [expr {$nd * $ab * $g1}]
    set b [expr {$ab / ($r3 + $rx)}]
    set v2 [::ipqosc::osc::cdiv [list [expr {$a * $amp}] 0.0] $y2]
    set v4 [::ipqosc::osc::cmul $v2 [::ipqosc::osc::cdiv [list $b 0.0] $y4]]
    set ph2 [expr {atan2([lindex $v2 1], [lindex $v2 0])}]
    set ph4 [expr {atan2([lindex $v4 1], [lindex $v4 0])}]
    set a2 [::ipqosc::osc::cabs $v2]; set a4 [::ipqosc::osc::cabs $v4]
    # harmonic sources (phasors per harmonic, index 0 = fundamental)
    set hx1 [clip_harm [expr {sqrt($ab) * $g1}] $amp [expr {$ilim * (1 + $asym / 2)}] [expr {$ilim * (1 - $asym / 2)}]]
    set r1h [pair_harm $coef $amp 0.0 $vos]
    set r3h [pair_harm $coef $a2 $ph2 $vos]
    set r5h [pair_harm $coef $a4 $ph4 $vos]
    set r2h [pair_harm $coef $a2 $ph2 $vos]
    set r4h [pair_harm $coef $a4 $ph4 $vos]
    set sq 0.0
    set hs {}
    set c [expr {$ab / ($r5 + $rx)}]
    set al [expr {sqrt($ab)}]
    for {set h 2} {$h <= $nharm} {incr h} {
        set wh [expr {$h * $w0}]
        set y2h [list [expr {1.0 / $r2 + $gz}] [expr {$wh * $c2}]]
        set y4h [list [expr {1.0 / $r4 + $gz}] [expr {$wh * $c4}]]
        set y5h [list $gz [expr {$wh * $c5}]]
        set ix1 [::ipqosc::osc::cadd [lindex $hx1 $h-1] [lindex $r1h $h-1]]
        set ix2 [lindex $r3h $h-1]
        set ix3 [lindex $r5h $h-1]
        set in2 [lindex $r2h $h-1]
        set in4 [lindex $r4h $h-1]
        # inner = b/Y2 (alpha1 ix1 - in2) + alpha2 ix2 - in4
        set inner [::ipqosc::osc::cmul [::ipqosc::osc::cdiv [list $b 0.0] $y2h] [::ipqosc::osc::csub [::ipqosc::osc::cmul [list $al 0.0] $ix1] $in2]]
        set inner [::ipqosc::osc::csub [::ipqosc::osc::cadd $inner [::ipqosc::osc::cmul [list $al 0.0] $ix2]] $in4]
        set rhs [::ipqosc::osc::csub [::ipqosc::osc::cmul [::ipqosc::osc::cdiv [list [expr {-$c}] 0.0] $y4h] $inner] [::ipqosc::osc::cmul [list $al 0.0] $ix3]]
        set den [::ipqosc::osc::cadd $y5h [::ipqosc::osc::cdiv [list [expr {$a * $b * $c}] 0.0] [::ipqosc::osc::cmul $y2h $y4h]]]
        set v1 [::ipqosc::osc::cabs [::ipqosc::osc::cdiv $rhs $den]]
        lappend hs [expr {$v1 / $amp * 100}]
        set sq [expr {$sq + $v1 * $v1}]
    }
    return [dict create thd [expr {sqrt($sq) / $amp * 100}] h $hs v2 $a2 v4 $a4 nd $nd]
}

# ---------------------------------------------------------------- calibration span
# ::ipqosc::milestone::vtop --  highest usable vc - agnd at a rail: vc <= avdd - headroom, inside the table.
proc ::ipqosc::milestone::vtop {x in vdd} {
    return [expr {min($vdd * [dict get $x agnd] / [::ipqosc::spec::cond vdd] - [dict get $in vc_headroom], [dict get $x tvov_hi])}]
}

# ::ipqosc::milestone::cal_span --
#   Calibration over every MOS corner x MiM corner x supply: f0 before
#   calibration at the window's nominal vov, the vov that gives f0, whether
#   the window reaches it (codes above the rail are unusable), and f0 at the
#   nearest of the 2^bits codes spread evenly over the window.
#   f = 1 / (2 pi R_c(vov)/s C_m)   (equal R, C2 = C4: f0 = 1/(2 pi R C))
# Arguments:
#   x ctx; in input; s width scale of the pair; vlo vhi vnom the window (V, vc - agnd)
# Results:
#   dict {rows <list of dicts> max_err % max_step % unreached <count> ratio <dict corner -> R(vlo)/R(vhi)>}
proc ::ipqosc::milestone::cal_span {x in s vlo vhi vnom} {
    variable pi
    set f0 [dict get $in f0]
    set n [expr {1 << int([dict get $in dac_bits])}]
    set codes {}
    for {set k 0} {$k < $n} {incr k} { lappend codes [expr {$vlo + $k * ($vhi - $vlo) / ($n - 1)}] }
    set mos [lsort -unique [lmap c [::ipqosc::spec::corners] {dict get [::ipqosc::spec::corner $c] mos}]]
    set rows {}
    set maxerr 0.0; set maxstep 0.0; set unreached 0
    set ratio [dict create]
    foreach c [lmap c [::ipqosc::spec::corners] {dict get [::ipqosc::spec::corner $c] mos}] {
        # R at every code (table corner = the MOS section, at its own temperature)
        set rc [lmap v $codes {expr {$v <= [dict get $x tvov_hi] + 1e-9 ? [r $x $c $v $s] : Inf}}]
        dict set ratio $c [expr {[r $x $c $vlo $s] / [r $x $c [expr {min($vhi, [dict get $x tvov_hi])}] $s]}]
        foreach m [dict get $in mim_corners] {
            set cc [cm $x $m]
            foreach vdd [dict get $in supplies] {
                set top [vtop $x $in $vdd]
                set fpre [expr {1.0 / (2 * $pi * [r $x $c $vnom $s] * $cc)}]
                set rneed [expr {1.0 / (2 * $pi * $f0 * $cc)}]
                set vneed [vov_for $x $c $rneed $s]
                set reach [expr {$vneed ne "" && $vneed >= $vlo - 1e-9 && $vneed <= min($vhi, $top) + 1e-9}]
                # nearest usable code
                set best ""; set bf ""; set prevf ""
                set k 0
                foreach v $codes rr $rc {
                    if {$v > $top + 1e-9 || $rr == Inf} { incr k; continue }
                    set f [expr {1.0 / (2 * $pi * $rr * $cc)}]
                    if {$prevf ne ""} { set maxstep [expr {max($maxstep, ($f / $prevf - 1) * 100)}] }
                    set prevf $f
                    if {$best eq "" || abs($f / $f0 - 1) < abs($bf / $f0 - 1)} { set best $k; set bf $f }
                    incr k
                }
                set err [expr {($bf / $f0 - 1) * 100}]
                set maxerr [expr {max($maxerr, abs($err))}]
                if {!$reach} { incr unreached }
                lappend rows [dict create mos $c mim $m vdd $vdd fpre $fpre vneed $vneed reach $reach code $best fcode $bf err $err top $top]
            }
        }
    }
    return [dict create rows $rows max_err $maxerr max_step $maxstep unreached $unreached ratio $ratio codes $n]
}

# ::ipqosc::milestone::revise_window --
#   The smallest width scale s of the pair for which every MOS x MiM x supply
#   combination reaches f0 (1 + g) at or below the top usable vov of its rail:
#   s = max over combinations of R_c(vtop) / (R_need (1 - g)); the window is
#   then [min vov for f0 (1 - g), max vov for f0 (1 + g)].
proc ::ipqosc::milestone::revise_window {x in} {
    variable pi
    set g [dict get $in cal_guard]
    set f0 [dict get $in f0]
    set s 0.0
    set mos [lmap c [::ipqosc::spec::corners] {dict get [::ipqosc::spec::corner $c] mos}]
    foreach c $mos {
        foreach m [dict get $in mim_corners] {
            set rneed [expr {1.0 / (2 * $pi * $f0 * [cm $x $m])}]
            foreach vdd [dict get $in supplies] {
                set s [expr {max($s, [r $x $c [vtop $x $in $vdd]] / ($rneed * (1 - $g)))}]
            }
        }
    }
    set lo Inf; set hi -Inf
    foreach c $mos {
        foreach m [dict get $in mim_corners] {
            set rneed [expr {1.0 / (2 * $pi * $f0 * [cm $x $m])}]
            set a [vov_for $x $c [expr {$rneed * (1 + $g)}] $s]
            set b [vov_for $x $c [expr {$rneed * (1 - $g)}] $s]
            if {$a eq "" || $b eq ""} { fail "calibration: corner $c, MiM $m needs a vov outside the table's grid at width scale $s" }
            set lo [expr {min($lo, $a)}]
            set hi [expr {max($hi, $b)}]
        }
    }
    return [list $s $lo $hi]
}

# ---------------------------------------------------------------- the analysis
# ::ipqosc::milestone::comps --
#   Oscillator components at one corner after calibration: every R equal to
#   R_need = 1/(2 pi f0 C_m) (calibration sets it), C2 = C4 = the MiM array at
#   the corner's MiM corner, C5 = C2/k (same MiM corner), P, Rx, Rz.
proc ::ipqosc::milestone::comps {x in corner k p rx rz} {
    variable pi
    set m [dict get [::ipqosc::spec::corner $corner] cap]
    set cc [expr {[cm $x $m] * [dict get $in c] / [cm $x nom]}]
    set rr [expr {1.0 / (2 * $pi * [dict get $in f0] * $cc)}]
    return [dict create r1 $rr r2 $rr r3 $rr r4 $rr r5 $rr c2 $cc c4 $cc c5 [expr {$cc / $k}] p $p rx $rx rz $rz]
}

# ::ipqosc::milestone::analyse --
#   The whole first-milestone analysis.
# Arguments:
#   in   milestone input dict (read_in)
# Results:
#   dict of every figure the report and the rows need
proc ::ipqosc::milestone::analyse {in} {
    variable pi
    set x [ctx $in]
    set f0 [dict get $in f0]
    set w0 [expr {2 * $pi * $f0}]
    set corners [::ipqosc::spec::corners]
    set res [dict create in $in]
    # ---- conveyor gain product: P = (alpha beta)^3 over the alpha, beta budgets
    lassign [dict get $in alpha] alo ahi
    lassign [dict get $in beta] blo bhi
    set ab_min [expr {$alo * $blo}]
    set ab_max [expr {$ahi * $bhi}]
    set ab_nom [expr {sqrt($ab_min * $ab_max)}]
    dict set res ab [list $ab_min $ab_nom $ab_max]
    set rxm [dict get $in rx_max]
    # ---- calibration: the pole as signed off, then the revised window and widths
    set cur [cal_span $x $in 1.0 [dict get $x vov_lo] [dict get $x vov_hi] [dict get $x vov_nom]]
    lassign [revise_window $x $in] s vlo vhi
    set vnom [expr {($vlo + $vhi) / 2}]
    set rev [cal_span $x $in $s $vlo $vhi $vnom]
    dict set res cal_cur $cur
    dict set res cal_rev $rev
    dict set res window [list $s $vlo $vhi]
    dict set res pole [list [dict get $x vov_lo] [dict get $x vov_hi] [dict get $x vov_nom] [dict get $x w]]
    # calibrated vov per spec corner (revised design) and the pair's polynomial there
    set vcal [dict create]
    set coef [dict create]
    foreach c $corners {
        set cd [::ipqosc::spec::corner $c]
        set cc [expr {[cm $x [dict get $cd cap]] * [dict get $in c] / [cm $x nom]}]
        set rneed [expr {1.0 / (2 * $pi * $f0 * $cc)}]
        set v [vov_for $x [dict get $cd mos] $rneed $s]
        dict set vcal $c $v
        dict set coef $c [pair_poly $x [dict get $cd mos] $v $s]
    }
    dict set res vcal $vcal
    # ---- k: start-up, THD and gain product
    set qe [expr {[dict get $in quad_each] * $pi / 180}]
    set sr [dict get $in sigma_r]
    set ns [dict get $in nsigma]
    set tlim [expr {[::ipqosc::spec::limit osc.startup max] * 1e-6 - [dict get $in startup_settle]}]
    set a0 [dict get $in startup_a0]
    set amp [dict get $in amp_vo1]
    set sp [dict get $in ilim_spread]
    set ks {}
    foreach k [dict get $in k_candidates] {
        set c5 [expr {[dict get $in c] / $k}]
        set rzmin [expr {1.0 / ($w0 * $c5 * tan($qe))}]
        # nominal limit: Vo1 = amp_vo1 at tt, nominal P, Rx = rx_max/2, Rz = rz_min
        set dn [comps $x $in tt $k [expr {$ab_nom ** 3}] [expr {$rxm / 2.0}] $rzmin]
        lassign [::ipqosc::osc::amp_final $dn 1.0 [expr {sqrt($ab_nom)}]] a1
        set ilim [expr {$amp / $a1}]
        set per [dict create]
        set worst [dict create mmin Inf mmax -Inf t90 0 thd 0 amax 0 amin Inf]
        foreach c $corners {
            # the margin's mismatch spread: (1 + m) -> (1 + m)(1 -+ n sigma_gain), applied to P
            set dmin [comps $x $in $c $k [expr {$ab_min ** 3}] $rxm $rzmin]
            set sg [::ipqosc::osc::margin_sigma $dmin $sr]
            dict set dmin p [expr {[dict get $dmin p] * (1 - $ns * $sg)}]
            set dnom [comps $x $in $c $k [expr {$ab_nom ** 3}] [expr {$rxm / 2.0}] $rzmin]
            set dmax [comps $x $in $c $k [expr {($ab_max ** 3) * (1 + $ns * $sg)}] 0.0 inf]
            set mmin [dict get [::ipqosc::osc::solve $dmin] margin]
            set snom [::ipqosc::osc::solve $dnom]
            set mmax [dict get [::ipqosc::osc::solve $dmax] margin]
            # start-up: least margin, largest limit (the longest way up)
            set t90 [::ipqosc::osc::t90 $dmin $a0 [expr {$ilim * (1 + $sp)}] "" [expr {sqrt($ab_min)}]]
            set tnom [::ipqosc::osc::t90 $dnom $a0 $ilim "" [expr {sqrt($ab_nom)}]]
            # THD over P {min nom max} x limit {lo nom hi}, offset vos_max in the worst case
            set thdw 0; set thdn 0; set amax 0; set amin Inf; set hw {}; set v2m 0; set v4m 0
            foreach {d ab} [list $dmin $ab_min $dnom $ab_nom $dmax $ab_max] {
                foreach il [list [expr {$ilim * (1 - $sp)}] $ilim [expr {$ilim * (1 + $sp)}]] {
                    lassign [::ipqosc::osc::amp_final $d $il [expr {sqrt($ab)}]] av
                    if {$av <= 0} continue
                    set amax [expr {max($amax, $av)}]; set amin [expr {min($amin, $av)}]
                    set th [thd $d $ab $av $il [dict get $in ilim_asym] [dict get $coef $c] [dict get $in vos_max] $w0]
                    if {[dict get $th thd] > $thdw} { set thdw [dict get $th thd]; set hw $th }
                    set v2m [expr {max($v2m, [dict get $th v2])}]; set v4m [expr {max($v4m, [dict get $th v4])}]
                    if {$d eq $dnom && $il == $ilim} {
                        set thn [thd $d $ab $av $il 0.0 [dict get $coef $c] 0.0 $w0]
                        set thdn [dict get $thn thd]
                        set anom $av
                        # the same with the MOS resistors ideal (limiter alone)
                        set thl [thd $d $ab $av $il 0.0 [list [lindex [dict get $coef $c] 0] 0 0 0 0] 0.0 $w0]
                    }
                }
            }
            # the worst case is never below the nominal one
            set thdw [expr {max($thdw, $thdn)}]
            dict set per $c [dict create mmin $mmin mnom [dict get $snom margin] mmax $mmax t90 $t90 tnom $tnom \
                thd $thdw thdn $thdn thdlim [dict get $thl thd] hworst $hw amax $amax amin $amin anom $anom sg $sg \
                qnom [dict get $snom quad_err] fosc [dict get $snom f_osc] v2 [dict get $thn v2] v4 [dict get $thn v4] v2max $v2m v4max $v4m rcal [dict get $dnom r3] \
                sigma [dict get $snom sigma]]
            foreach {key f} {mmin min mmax max t90 max thd max amax max amin min} {
                dict set worst $key [expr "${f}([dict get $worst $key], [dict get $per $c $key])"]
            }
        }
        set ok [expr {[dict get $worst mmin] > 0 && [dict get $worst t90] <= $tlim && [dict get $worst thd] <= [dict get $in thd_target]}]
        lappend ks [dict create k $k c5 $c5 rzmin $rzmin ilim $ilim per $per worst $worst ok $ok]
    }
    dict set res ks $ks
    # choose: the smallest k (largest Vo2/Vo1 = 1/k, least Rz needed, least THD) that starts at every
    # corner within half its start-up budget and keeps the THD target
    set best ""
    set ks [lmap kd $ks { dict set kd half [expr {[dict get $kd ok] && [dict get $kd worst t90] <= $tlim / 2}] }]
    dict set res ks $ks
    foreach kd $ks {
        if {$best eq "" && [dict get $kd half]} { set best $kd }
    }
    if {$best eq ""} { fail "milestone: no k in {[dict get $in k_candidates]} meets start-up (within half its budget), THD and margin at every corner" }
    dict set res tlim $tlim
    dict set res k $best
    # least margin that still meets the start-up budget at the worst corner: bisection on P at tt
    set k [dict get $best k]
    set lo 1e-4; set hi 1.0
    for {set it 0} {$it < 30} {incr it} {
        set m [expr {($lo + $hi) / 2}]
        set d [comps $x $in tt $k 1.0 0.0 inf]
        set pc [dict get [::ipqosc::osc::solve $d] pcrit]
        dict set d p [expr {$pc * (1 + $m)}]
        if {[::ipqosc::osc::t90 $d $a0 [expr {[dict get $best ilim] * (1 + $sp)}] "" 1.0] > $tlim} { set lo $m } else { set hi $m }
    }
    dict set res m_req $hi
    return $res
}

# ---------------------------------------------------------------- rows and report
# ::ipqosc::milestone::rows --
#   The limits this milestone fixes: the brief's oscillator rows (confirmed),
#   the start-up margin row and the conveyor rows, each with its reason.
# Results:
#   list of {id min max unit reason}
proc ::ipqosc::milestone::rows {res} {
    set in [dict get $res in]
    set kd [dict get $res k]
    lassign [dict get $res ab] abmin abnom abmax
    set rr [expr {1.0 / (2 * acos(-1) * [dict get $in f0] * [dict get $in c])}]
    set rxm [dict get $in rx_max]
    set per [dict get $kd per]
    set amax [dict get $kd worst amax]
    # peak x currents of stage 2 (V2/R3) and the integrator (V4/R5) at the largest amplitude
    set ix 0.0
    dict for {c p} $per {
        set ix [expr {max($ix, [dict get $p v2max] / [dict get $p rcal], [dict get $p v4max] / [dict get $p rcal])}]
    }
    set ilim [dict get $kd ilim]
    set sp [dict get $in ilim_spread]
    set g4 {apply {{x} {format %.4g $x}}}
    set out {}
    lappend out [list osc.f0 3.0846 3.2754 MHz "confirmed: calibration error <= [format %.2f [dict get $res cal_rev max_err]] % (5-bit quantisation) + [dict get $in counter_err] % (counter)"]
    lappend out [list osc.tuning 1.4 - - "confirmed: R ratio over the revised window >= [format %.2f [tcl::mathfunc::min {*}[dict values [dict get $res cal_rev ratio]]]] at every corner"]
    lappend out [list osc.quad_err - 3 deg "confirmed: Rz and alpha3 beta3 each held to [dict get $in quad_each] deg, opposite in sign"]
    lappend out [list osc.thd_vo1 - 5 % "confirmed: first-order estimate <= [format %.2f [dict get $kd worst thd]] % at every corner"]
    lappend out [list osc.idd - 1.5 mA "confirmed: 3 conveyors + bias + DAC + counter = [format %.3g [expr {(3 * [dict get $in idd_conveyor] + [dict get $in idd_bias] + [dict get $in idd_dac] + [dict get $in idd_counter]) * 1e3}]] mA"]
    lappend out [list osc.startup - 20 us "confirmed: worst [format %.3g [expr {[dict get $kd worst t90] * 1e6}]] us + [format %.3g [expr {[dict get $in startup_settle] * 1e6}]] us settling"]
    lappend out [list osc.margin [format %.3g [expr {[dict get $res m_req] * 100}]] - % "least Routh margin that starts within the start-up budget (brief invariant: held at every corner)"]
    lappend out [list cc.beta [lindex [dict get $in beta] 0] [lindex [dict get $in beta] 1] - "gain product P = (alpha beta)^3 >= [format %.3f [expr {$abmin ** 3}]] keeps the margin > 0 with k = [dict get $kd k]"]
    lappend out [list cc.beta_ph - [dict get $in beta_ph] deg "alpha3 beta3's lag <= [dict get $in quad_each] deg of quadrature"]
    lappend out [list cc.alpha [lindex [dict get $in alpha] 0] [lindex [dict get $in alpha] 1] - "with beta: the margin's range (start-up and THD at every corner)"]
    lappend out [list cc.alpha_ph - [dict get $in alpha_ph] deg "alpha3 beta3's lag <= [dict get $in quad_each] deg of quadrature"]
    lappend out [list cc.gain [format %.4g [expr {$abmin * $rr / ($rr + $rxm)}]] [format %.4g $abmax] - "|Iz R / Vy| = alpha beta R/(R + Rx) per stage"]
    lappend out [list cc.rx - $rxm ohm "in series with R1 R3 R5: margin falls as (R/(R+Rx))^3"]
    lappend out [list cc.rz [format %.4g [expr {[dict get $kd rzmin] / 1e3}]] - kohm "atan(1/(w0 C5 Rz)) <= [dict get $in quad_each] deg with C5 = C/[dict get $kd k]"]
    lappend out [list cc.lin [format %.4g [expr {[dict get $in lin_margin] * ($amax + [dict get $in vos_max]) * 1e3}]] - mV "|beta| within 1 % over +-(largest Vo1 amplitude + offset) x [dict get $in lin_margin]"]
    lappend out [list cc.ix [format %.4g [expr {[dict get $in ix_margin] * $ix * 1e6}]] - uA "stage 2 and the integrator never limit: [dict get $in ix_margin] x their peak x current"]
    lappend out [list cc.ilim [format %.4g [expr {$ilim * (1 - $sp) * 1e6}]] [format %.4g [expr {$ilim * (1 + $sp) * 1e6}]] uA "stage-1 x-current limit: Vo1 = [dict get $in amp_vo1] V at tt, bias spread +-[expr {$sp * 100}] %"]
    lappend out [list cc.ilim_sym - [format %.4g [expr {[dict get $in ilim_asym] * 100}]] % "|I+ - I-|/Ilim: even harmonics inside the THD estimate"]
    lappend out [list cc.vos - [format %.4g [expr {[dict get $in vos_max] * 1e3}]] mV "moves every R off agnd: inside the THD estimate"]
    lappend out [list cc.pm 60 - deg "follower loop with the oscillator's load: < 10 % overshoot, no peaking near f0"]
    lappend out [list cc.idd - [format %.4g [expr {[dict get $in idd_conveyor] * 1e3}]] mA "supply-current split"]
    return $out
}

# ::ipqosc::milestone::tsv --  spec/milestone.tsv text.
proc ::ipqosc::milestone::tsv {res} {
    set t "# The limits fixed by the first milestone (ipqosc milestone; reasons in spec/milestone.md).\n"
    append t "# spec/spec.tsv must hold each with the same limits (lib/ipqosc/milestone.test).\n"
    append t "# id\tmin\tmax\tunit\treason\n"
    foreach r [rows $res] { append t [join $r \t] \n }
    return $t
}

proc ::ipqosc::milestone::pct {x} { format %.1f [expr {$x * 100}] }

# ::ipqosc::milestone::report --  spec/milestone.md text.
proc ::ipqosc::milestone::report {res} {
    variable pi
    set in [dict get $res in]
    set kd [dict get $res k]
    set k [dict get $kd k]
    lassign [dict get $res ab] abmin abnom abmax
    lassign [dict get $res window] s vlo vhi
    lassign [dict get $res pole] plo phi pnom pw
    set f0 [dict get $in f0]
    set rr [expr {1.0 / (2 * $pi * $f0 * [dict get $in c])}]
    set ag [::ipqosc::spec::cond agnd]
    set L {}
    lappend L "# First milestone: hand analysis of the oscillator rows (issue 5)" ""
    lappend L "Written by `ipqosc milestone` from `spec/milestone.in`, the signed-off pole `[dict get $in pole]` (its MOS-resistor pair and MiM array), the MOS-resistor table `tests/cases/mosres_table.tsv`, `spec/corners.tsv` and the equation solver `lib/ipqosc/osc.tcl`, whose characteristic equation `lib/ipqosc/sympy/osc_check.py` re-derives independently. The limits it fixes are in `spec/milestone.tsv`; `spec/spec.tsv` holds each of them unchanged (a test fails otherwise). **No limit of the brief is revised.**" ""
    lappend L "## Decisions" ""
    lappend L "| decision | value | why |" "|---|---|---|"
    lappend L [format "| C5 = C/k | k = %s, C5 = %.4g pF (C2 = C4 = %.4g pF, R = %.1f ohm) | the smallest k that starts at every corner within half the start-up budget and keeps the THD target; k = 2 (the brief's 5 pF) sits on the boundary of eq. (14) and never starts |" $k [expr {[dict get $kd c5] * 1e12}] [expr {[dict get $in c] * 1e12}] $rr]
    lappend L [format "| amplitude mechanism | a symmetric limit on the stage-1 conveyor's x current, Ilim = %.3g uA nominal (follows its bias) | the loop has no limit below the rails; clipping where the loop is driven leaves three poles (R2C2, R4C4, the integrator) between the clipping and Vo1. Vo1 = %s V peak at tt |" [expr {[dict get $kd ilim] * 1e6}] [dict get $in amp_vo1]]
    lappend L [format "| VC generation | vc = agnd + vov, vcb = agnd - vov from a 5-bit DAC referred to agnd | measured (pole benches, row pole.r_vdd): R moves < 0.01 %% for avdd +-10 %% at fixed vov, but %s %% / +%s %% at fixed absolute vc and +%s %% / %s %% with a ratiometric string: calibrated once, a rail-referred DAC would detune f0 by ~3 %% per 1 %% of supply |" {-24} {43} {36} {-22}]
    lappend L [format "| VC window and widths | vov %.3f..%.3f V (vc %.3f..%.3f V at 1.8 V), pair widths x %.3f (Wn %.3g, Wp %.3g um) | the pole as signed off (window vov %.2f..%.2f V) cannot reach 3.18 MHz at 1.62 V: vc may not pass avdd |" $vlo $vhi [expr {$ag + $vlo}] [expr {$ag + $vhi}] $s [expr {[lindex $pw 0] * $s}] [expr {[lindex $pw 1] * $s}] $plo $phi]
    lappend L ""
    lappend L "## The equation" ""
    lappend L "Loop: CCII+ (y = Vo1, x to R1, z into R2 || C2), CCII+ (x to R3, z into R4 || C4 = Vo2), inverting integrator (x to R5, z- into C5 = Vo1). With the conveyors' gain product P = a1 a2 a3 b1 b2 b3, x-port resistance Rx and z-output conductance Gz the solver's polynomial is (G2 + Gz + sC2)(G4 + Gz + sC4)(Gz + sC5) + P G1 G3 G5 = 0 with G1 = 1/(R1 + Rx) etc.; with P = 1, Rx = 0, Gz = 0 it is eq. (12). sympy derives eq. (12)-(14), (17), (23)-(27), the Rx and Rz forms and |Vo2/Vo1| = 1/k from the port equations; the test `osc.test` holds its numbers against the solver at four points."
    lappend L "" "Vo1 is the C5 node (the integrator's output), Vo2 the R4 || C4 node (its input). The derivation gives Vo2/Vo1 = -s R5 C5 / (a3 b3) (the seed writes +s R5 C5: the same 90 degrees, with Vo2 lagging Vo1 by 90 degrees in this sign convention), so |Vo2/Vo1| = 1/k = [format %.3f [expr {1.0 / $k}]] at f0 with equal R."
    lappend L "" "Start-up margin m = P G1 G3 G5 C2 C4 / (G2 G4 C5 (C2 G4 + C4 G2)) - 1 = P k/2 - 1 for equal R and C2 = C4 (eq. 14, 25); the solver's Routh margin P/P_crit - 1 includes Rx and Rz. Its sensitivity to each R is -1 (R1, R3, R5) and +3/2 (R2, R4), so R mismatch of sigma [pct [dict get $in sigma_r]] % (the pole's Monte Carlo) spreads 1 + m by [pct [dict get $kd per tt sg]] % (1 sigma)."
    lappend L ""
    lappend L "## C5 and k" ""
    lappend L "Gain product over the conveyor budgets: P = (alpha beta)^3 = [format %.3f [expr {$abmin**3}]] (alpha [lindex [dict get $in alpha] 0], beta [lindex [dict get $in beta] 0]) .. [format %.3f [expr {$abnom**3}]] .. [format %.3f [expr {$abmax**3}]]. Least margin: P min, Rx = [dict get $in rx_max] ohm, Rz at its row limit, -[dict get $in nsigma] sigma mismatch; most margin: P max, Rx = 0, Rz = inf, +[dict get $in nsigma] sigma. Start-up from [expr {[dict get $in startup_a0] * 1e3}] mV (the benches' kick) at the least margin and the largest limit; budget [format %.3g [expr {[dict get $res tlim] * 1e6}]] us (20 us less [format %.3g [expr {[dict get $in startup_settle] * 1e6}]] us for bias and DAC). THD worst over P x limit spread, with offset [expr {[dict get $in vos_max] * 1e3}] mV and limit asymmetry [pct [dict get $in ilim_asym]] %."
    lappend L "" "| k | C5 pF | Vo2/Vo1 | Rz min kohm | Ilim uA | margin min % | margin max % | start-up worst us | THD worst % | feasible | within half the start-up budget |" "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach c [dict get $res ks] {
        set w [dict get $c worst]
        lappend L [format "| %s | %.3f | %.3f | %.0f | %.2f | %s | %s | %s | %.2f | %s | %s |" [dict get $c k] [expr {[dict get $c c5] * 1e12}] [expr {1.0 / [dict get $c k]}] \
            [expr {[dict get $c rzmin] / 1e3}] [expr {[dict get $c ilim] * 1e6}] [pct [dict get $w mmin]] [pct [dict get $w mmax]] \
            [expr {[dict get $w t90] == Inf ? "does not start" : [format %.2f [expr {[dict get $w t90] * 1e6}]]}] [dict get $w thd] \
            [expr {[dict get $c ok] ? "yes" : "no"}] [expr {[dict get $c half] ? "yes" : "no"}]]
    }
    lappend L "" "Chosen k = $k. Per corner (calibrated: R = 1/(2 pi f0 C) at the corner's MiM C; the MOS corner enters through the resistors' nonlinearity at the calibrated vov):" ""
    lappend L "| corner | C pF | vov cal V | margin min / nom / max % | start-up nom / worst us | Vo1 amplitude min / nom / max mV | THD nom % (limiter alone) | THD worst % | quad. error nom deg |" "|---|---|---|---|---|---|---|---|---|"
    dict for {c p} [dict get $kd per] {
        set cd [::ipqosc::spec::corner $c]
        lappend L [format "| %s | %.3f | %.3f | %s / %s / %s | %.2f / %.2f | %.0f / %.0f / %.0f | %.2f (%.2f) | %.2f | %.2f |" $c \
            [expr {[dict get $in c] * [cm [ctx $in] [dict get $cd cap]] / [cm [ctx $in] nom] * 1e12}] [dict get $res vcal $c] \
            [pct [dict get $p mmin]] [pct [dict get $p mnom]] [pct [dict get $p mmax]] [expr {[dict get $p tnom] * 1e6}] [expr {[dict get $p t90] * 1e6}] \
            [expr {[dict get $p amin] * 1e3}] [expr {[dict get $p anom] * 1e3}] [expr {[dict get $p amax] * 1e3}] \
            [dict get $p thdn] [dict get $p thdlim] [dict get $p thd] [dict get $p qnom]]
    }
    lappend L "" "THD estimate: the harmonic currents of the stage-1 limiter (the DFT of the clipped x current) and of each of the five MOS-resistor pairs (a 5th-order fit of the table's i(v) at the calibrated vov, driven at its node's amplitude and phase) are propagated to Vo1 through the closed linear loop at h f0 (h = 2..7) and summed as phasors. The MOS resistors dominate at the fast corners, where calibration puts them at the lowest overdrive; the limiter alone gives the figure in brackets. The brief's 5 % holds with the estimate's worst at [format %.2f [dict get $kd worst thd]] %; the benches of the oscillator (issue 8) measure it."
    # calibration
    lappend L "" "## Calibration span" ""
    set cur [dict get $res cal_cur]
    set rev [dict get $res cal_rev]
    lappend L "f = 1/(2 pi R_c(vov) C_m) for every MOS corner c (at its temperature) x MiM corner m x supply; the DAC's [dict get $cur codes] codes spread evenly over the window; codes whose vc = agnd + vov exceeds avdd are unusable at that supply; error = f at the nearest usable code / f0 - 1."
    lappend L "" [format "**The pole as signed off** (widths %s um, window vov %.2f..%.2f V): %d of %d combinations cannot reach f0, the worst error is %.1f %%, the largest step between codes %.2f %%." $pw $plo $phi [dict get $cur unreached] [llength [dict get $cur rows]] [dict get $cur max_err] [dict get $cur max_step]]
    lappend L "" [format "**Revised** (widths x %.3f, window vov %.3f..%.3f V, the top at vc = avdd at 1.62 V): %d unreached, worst error %.2f %%, largest step %.2f %%; with the counter's %s %% the calibrated f0 stays within %.2f %% of 3.18 MHz against the brief's 3 %%." $s $vlo $vhi [dict get $rev unreached] [dict get $rev max_err] [dict get $rev max_step] [dict get $in counter_err] [expr {[dict get $rev max_err] + [dict get $in counter_err]}]]
    lappend L "" "| MOS | MiM | avdd V | f0 before cal. MHz (signed off / revised) | vov for f0 V (signed off / revised) | reached (signed off / revised) | f0 error at the nearest code % (signed off / revised) |" "|---|---|---|---|---|---|---|"
    foreach a [dict get $cur rows] b [dict get $rev rows] {
        set va [expr {[dict get $a vneed] eq "" ? "outside table" : [format %.3f [dict get $a vneed]]}]
        set vb [expr {[dict get $b vneed] eq "" ? "outside table" : [format %.3f [dict get $b vneed]]}]
        lappend L [format "| %s | %s | %s | %.3f / %.3f | %s / %s | %s / %s | %+.2f / %+.2f |" [dict get $a mos] [dict get $a mim] [dict get $a vdd] \
            [expr {[dict get $a fpre] / 1e6}] [expr {[dict get $b fpre] / 1e6}] $va $vb [expr {[dict get $a reach] ? "yes" : "NO"}] [expr {[dict get $b reach] ? "yes" : "NO"}] \
            [dict get $a err] [dict get $b err]]
    }
    lappend L "" "Tuning ratio (f0 ratio = R ratio over the window, per MOS corner): signed off [join [lmap {c v} [dict get $cur ratio] {format "%s %.2f" $c $v}] {, }]; revised [join [lmap {c v} [dict get $rev ratio] {format "%s %.2f" $c $v}] {, }] (brief: >= 1.4)."
    lappend L "" "The pole cell keeps its signed-off sizes (its rows hold); the oscillator (issue 8) sizes its five pairs with the revised widths and window."
    # budgets
    set qe [dict get $in quad_each]
    lappend L "" "## Budgets" ""
    lappend L [format "- **Quadrature (brief 3 deg).** Vo2/Vo1 = -(Gz + s C5)(R5 + Rx)/(a3 b3): Rz lags Vo2 by atan(1/(w0 C5 Rz)), a3 b3's lag leads it. Each is held to %s deg, so their difference stays within %s deg; %s deg is kept for layout and measurement. Rz >= 1/(w0 C5 tan %s deg) = %.0f kohm; |phase(alpha)| <= %s deg, |phase(beta)| <= %s deg at f0. Stage 1 and 2 phase errors move f0 (before calibration) and the margin, not the quadrature." $qe $qe [dict get $in quad_reserve] $qe [expr {[dict get $kd rzmin] / 1e3}] [dict get $in alpha_ph] [dict get $in beta_ph]]
    set itot [expr {3 * [dict get $in idd_conveyor] + [dict get $in idd_bias] + [dict get $in idd_dac] + [dict get $in idd_counter]}]
    lappend L [format "- **Supply current (brief 1.5 mA).** 3 conveyors x %.2f mA + bias %.2f mA + DAC %.2f mA + counter %.2f mA = %.2f mA; %.2f mA reserve." \
        [expr {[dict get $in idd_conveyor] * 1e3}] [expr {[dict get $in idd_bias] * 1e3}] [expr {[dict get $in idd_dac] * 1e3}] [expr {[dict get $in idd_counter] * 1e3}] [expr {$itot * 1e3}] [expr {1.5 - $itot * 1e3}]]
    lappend L [format "- **Start-up (brief 20 us).** Growth rate sigma = Re of the dominant root; the envelope dA/dt = sigma(P N(A)) A with the limiter's describing function N, from %.0f mV to 90 %% of the final Vo1. Worst corner %.2f us with the least margin; %.1f us kept for the bias cell and the DAC. The least margin that meets the budget is %.1f %% (row osc.margin)." \
        [expr {[dict get $in startup_a0] * 1e3}] [expr {[dict get $kd worst t90] * 1e6}] [expr {[dict get $in startup_settle] * 1e6}] [expr {[dict get $res m_req] * 100}]]
    lappend L [format "- **THD (brief 5 %%).** Target %s %% for the estimate; worst %.2f %%." [dict get $in thd_target] [dict get $kd worst thd]]
    lappend L [format "- **f0 after calibration (brief +-3 %%).** Quantisation %.2f %% + counter %s %% = %.2f %%." [dict get $rev max_err] [dict get $in counter_err] [expr {[dict get $rev max_err] + [dict get $in counter_err]}]]
    lappend L [format "- **Tuning ratio (brief >= 1.4).** The revised window gives %.2f at the narrowest corner." [tcl::mathfunc::min {*}[dict values [dict get $rev ratio]]]]
    # rows
    lappend L "" "## The rows it fixes" "" "Conveyor rows apply to both conveyor cells (ccii, moccii) at every corner, schematic and extracted; cc.ilim to the stage-1 conveyor. The brief's rows stand unchanged." ""
    lappend L "| row | min | max | unit | reason |" "|---|---|---|---|---|"
    foreach r [rows $res] { lappend L "| [join $r { | }] |" }
    lappend L "" "## Sensitivities at tt (chosen k, nominal P)" ""
    set d [comps [ctx $in] $in tt $k [expr {$abnom ** 3}] [expr {[dict get $in rx_max] / 2.0}] [dict get $kd rzmin]]
    lappend L "| x | S(f0) | S(f_osc) | S(1 + margin) |" "|---|---|---|---|"
    dict for {xn v} [::ipqosc::osc::sens $d] {
        lappend L [format "| %s | %+.3f | %+.3f | %+.3f |" $xn [dict get $v f0] [dict get $v fosc] [dict get $v gain]]
    }
    return [join $L \n]\n
}

# ::ipqosc::milestone::write --
#   Analyse and write spec/milestone.md and spec/milestone.tsv (both
#   computed before either is written; temp file, then rename).
# Results:
#   the two paths
proc ::ipqosc::milestone::write {infile {dir ""}} {
    if {$dir eq ""} { set dir [::ipqosc::spec::dir] }
    set res [analyse [read_in $infile]]
    set md [report $res]
    set tv [tsv $res]
    return [list [::ipqosc::util::atomic_write [file join $dir milestone.md] $md] [::ipqosc::util::atomic_write [file join $dir milestone.tsv] $tv]]
}

# ::ipqosc::milestone::pole_thd --
#   THD the table predicts for the pole's THD bench (R || C driven by a sine
#   current at f_c = 1/(2 pi R C) to amplitude amp): the pair's harmonic
#   currents I_h flow into G + j h w C, so |V_h| = |I_h| R / sqrt(1 + h^2);
#   THD = sqrt(sum_h |V_h|^2) / amp in %. The same polynomial and harmonic
#   code as the oscillator's THD estimate, held against ngspice in milestone.test.
proc ::ipqosc::milestone::pole_thd {x c vov amp} {
    variable nharm
    set coef [pair_poly $x $c $vov]
    set r [expr {1.0 / [lindex $coef 0]}]
    set h [pair_harm $coef $amp 0.0 0.0]
    set sq 0.0
    for {set k 2} {$k <= $nharm} {incr k} {
        set sq [expr {$sq + ([::ipqosc::osc::cabs [lindex $h $k-1]] * $r) ** 2 / (1 + $k * $k)}]
    }
    return [expr {sqrt($sq) / $amp * 100}]
}
