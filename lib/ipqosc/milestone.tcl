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
    # keys a milestone input may omit (issue 14: tuning, the measured oscillator's tuning fixture;
    # clip_fixture, agc, agc_spread, agc_alpha_rest: the section "Amplitude control", lib/ipqosc/amp.tcl)
    variable optional {tuning word clip_fixture word agc word agc_spread num agc_alpha_rest list}
    # harmonics summed into the THD estimate, and DFT samples per period
    variable nharm 7
    variable nsamp 128
}

# ::ipqosc::milestone::read_in --
#   Read and check spec/milestone.in.
# Results:
#   the input dict; one-line error for a missing, unknown or non-numeric key

# mx, mn --  the greatest and least of the values through the one helper
#   (::ipqosc::spec::extreme; +-Inf count, as a design model's sweep may give them)
proc ::ipqosc::milestone::mx {args} { return [::ipqosc::spec::extreme greatest $args "" 1] }
proc ::ipqosc::milestone::mn {args} { return [::ipqosc::spec::extreme least $args "" 1] }

proc ::ipqosc::milestone::read_in {file} {
    variable schema
    variable optional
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
        if {![dict exists $schema $k] && ![dict exists $optional $k]} { fail "malformed milestone input $file: unknown key '$k'" }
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
    # the table the pole was sized from (its params), as every cross-check reads it
    set tfile [::ipqosc::size::table_path $p]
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
#   f = kappa / (2 pi R_c(vov)/s C_m)   (equal R, C2 = C4: f0 = kappa/(2 pi R C);
#   kappa = f_osc / f0_ideal of the solver, the shift that Rx, Rz and the
#   conveyors give the frequency)
# Arguments:
#   x ctx; in input; s width scale of the pair; vlo vhi vnom the window (V, vc - agnd)
# Results:
#   dict {rows <list of dicts> max_err % max_step % unreached <count> ratio <dict corner -> R(vlo)/R(vhi)>}
proc ::ipqosc::milestone::cal_span {x in s vlo vhi vnom {kappa 1.0}} {
    variable pi
    set f0 [dict get $in f0]
    set n [expr {1 << int([dict get $in dac_bits])}]
    set codes {}
    for {set k 0} {$k < $n} {incr k} { lappend codes [expr {$vlo + $k * ($vhi - $vlo) / ($n - 1)}] }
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
                set fpre [expr {$kappa / (2 * $pi * [r $x $c $vnom $s] * $cc)}]
                set rneed [expr {$kappa / (2 * $pi * $f0 * $cc)}]
                set vneed [vov_for $x $c $rneed $s]
                set reach [expr {$vneed ne "" && $vneed >= $vlo - 1e-9 && $vneed <= min($vhi, $top) + 1e-9}]
                # nearest usable code
                set best ""; set bf ""; set prevf ""
                set k 0
                foreach v $codes rr $rc {
                    if {$v > $top + 1e-9 || $rr == Inf} { incr k; continue }
                    set f [expr {$kappa / (2 * $pi * $rr * $cc)}]
                    if {$prevf ne ""} { set maxstep [mx $maxstep [expr {($f / $prevf - 1) * 100}]] }
                    set prevf $f
                    if {$best eq "" || abs($f / $f0 - 1) < abs($bf / $f0 - 1)} { set best $k; set bf $f }
                    incr k
                }
                set err [expr {($bf / $f0 - 1) * 100}]
                set maxerr [mx $maxerr [expr {abs($err)}]]
                if {!$reach} { incr unreached }
                lappend rows [dict create mos $c mim $m vdd $vdd fpre $fpre vneed $vneed reach $reach code $best fcode $bf err $err top $top]
            }
        }
    }
    return [dict create rows $rows max_err $maxerr max_step $maxstep unreached $unreached ratio $ratio codes $n kappa $kappa]
}

# ::ipqosc::milestone::revise_window --
#   The smallest width scale s of the pair for which every MOS x MiM x supply
#   combination reaches f0 (1 + g) at or below the top usable vov of its rail:
#   s = max over combinations of R_c(vtop) / (R_need (1 - g)), R_need =
#   kappa/(2 pi f0 C_m); the window is then [min vov for f0 (1 - g), max vov for f0 (1 + g)].
#   kappa: a number, or a kappa per MOS corner (kap).
proc ::ipqosc::milestone::revise_window {x in {kappa 1.0}} {
    variable pi
    set g [dict get $in cal_guard]
    set f0 [dict get $in f0]
    set s 0.0
    set mos [lsort -unique [lmap c [::ipqosc::spec::corners] {dict get [::ipqosc::spec::corner $c] mos}]]
    foreach c $mos {
        foreach m [dict get $in mim_corners] {
            set rneed [expr {[kap $kappa $c] / (2 * $pi * $f0 * [cm $x $m])}]
            foreach vdd [dict get $in supplies] {
                set s [mx $s [expr {[r $x $c [vtop $x $in $vdd]] / ($rneed * (1 - $g))}]]
            }
        }
    }
    set lo Inf; set hi -Inf
    foreach c $mos {
        foreach m [dict get $in mim_corners] {
            set rneed [expr {[kap $kappa $c] / (2 * $pi * $f0 * [cm $x $m])}]
            set a [vov_for $x $c [expr {$rneed * (1 + $g)}] $s]
            set b [vov_for $x $c [expr {$rneed * (1 - $g)}] $s]
            if {$a eq "" || $b eq ""} { fail "calibration: corner $c, MiM $m needs a vov outside the table's grid at width scale $s" }
            set lo [mn $lo $a]
            set hi [mx $hi $b]
        }
    }
    return [list $s $lo $hi]
}

# ---------------------------------------------------------------- the analysis
# ::ipqosc::milestone::comps --
#   Oscillator components at one corner after calibration: every R equal to
#   R_need = kappa/(2 pi f0 C_m) (calibration sets it; kappa = f_osc/f0_ideal), C2 = C4 = the MiM array at
#   the corner's MiM corner, C5 = C2/k (same MiM corner), P, Rx, Rz.
proc ::ipqosc::milestone::comps {x in corner k p rx rz {kappa 1.0}} {
    variable pi
    set m [dict get [::ipqosc::spec::corner $corner] cap]
    set cc [expr {[cm $x $m] * [dict get $in c] / [cm $x nom]}]
    set rr [expr {$kappa / (2 * $pi * [dict get $in f0] * $cc)}]
    return [dict create r1 $rr r2 $rr r3 $rr r4 $rr r5 $rr c2 $cc c4 $cc c5 [expr {$cc / $k}] p $p rx $rx rz $rz]
}

# ::ipqosc::milestone::analyse --
#   The whole first-milestone analysis.
# Arguments:
#   in   milestone input dict (read_in)
# Results:
#   dict of every figure the report and the rows need
# ::ipqosc::milestone::ab_range --
#   Per-conveyor alpha*beta over the input's budgets: {min nom max}, nom the geometric mean.
proc ::ipqosc::milestone::ab_range {in} {
    lassign [dict get $in alpha] alo ahi
    lassign [dict get $in beta] blo bhi
    set lo [expr {$alo * $blo}]
    set hi [expr {$ahi * $bhi}]
    return [list $lo [expr {sqrt($lo * $hi)}] $hi]
}

# ::ipqosc::milestone::tlim --  start-up budget: the spec's osc.startup less the bias and DAC settling (s).
proc ::ipqosc::milestone::tlim {in} {
    return [expr {[::ipqosc::spec::limit osc.startup max] * 1e-6 - [dict get $in startup_settle]}]
}

# ::ipqosc::milestone::eval_ks --
#   Every k candidate at every corner: margins (least, nominal, most), start-up,
#   Vo1 amplitude range, THD (nominal and worst), quadrature error.
# Arguments:
#   x ctx; in input; coef dict corner -> pair polynomial at the calibrated vov;
#   kappa f_osc/f0_ideal (the calibrated R is kappa/(2 pi f0 C))
# Results:
#   list of per-k dicts
proc ::ipqosc::milestone::eval_ks {x in coef kappa} {
    variable pi
    set f0 [dict get $in f0]
    set w0 [expr {2 * $pi * $f0}]
    set corners [::ipqosc::spec::corners]
    lassign [ab_range $in] ab_min ab_nom ab_max
    set rxm [dict get $in rx_max]
    set qe [expr {[dict get $in quad_each] * $pi / 180}]
    set sr [dict get $in sigma_r]
    set ns [dict get $in nsigma]
    set tlim [tlim $in]
    set a0 [dict get $in startup_a0]
    set amp [dict get $in amp_vo1]
    set sp [dict get $in ilim_spread]
    set ks {}
    foreach k [dict get $in k_candidates] {
        set c5 [expr {[dict get $in c] / $k}]
        # Rz for quad_each at the smallest C5 (the low MiM corner)
        set c5min [expr {$c5 * [mn {*}[lmap m [dict get $in mim_corners] {cm $x $m}]] / [cm $x nom]}]
        set rzmin [expr {1.0 / ($w0 * $c5min * tan($qe))}]
        # nominal limit: Vo1 = amp_vo1 at tt, nominal P, Rx = rx_max/2, Rz = rz_min
        set dn [comps $x $in tt $k [expr {$ab_nom ** 3}] [expr {$rxm / 2.0}] $rzmin $kappa]
        lassign [::ipqosc::osc::amp_final $dn 1.0 [expr {sqrt($ab_nom)}]] a1
        set ilim [expr {$amp / $a1}]
        set per [dict create]
        set worst [dict create mmin Inf mmax -Inf t90 0 thd 0 amax 0 amin Inf]
        foreach c $corners {
            # the margin's mismatch spread: (1 + m) -> (1 + m)(1 -+ n sigma_gain), applied to P
            set dmin [comps $x $in $c $k [expr {$ab_min ** 3}] $rxm $rzmin $kappa]
            set sg [::ipqosc::osc::margin_sigma $dmin $sr]
            dict set dmin p [expr {[dict get $dmin p] * (1 - $ns * $sg)}]
            set dnom [comps $x $in $c $k [expr {$ab_nom ** 3}] [expr {$rxm / 2.0}] $rzmin $kappa]
            set dmax [comps $x $in $c $k [expr {($ab_max ** 3) * (1 + $ns * $sg)}] 0.0 inf $kappa]
            set mmin [dict get [::ipqosc::osc::solve $dmin] margin]
            set snom [::ipqosc::osc::solve $dnom]
            set mmax [dict get [::ipqosc::osc::solve $dmax] margin]
            # start-up: least margin, largest limit (the longest way up)
            set t90 [::ipqosc::osc::t90 $dmin $a0 [expr {$ilim * (1 + $sp)}] "" [expr {sqrt($ab_min)}]]
            set tnom [::ipqosc::osc::t90 $dnom $a0 $ilim "" [expr {sqrt($ab_nom)}]]
            # THD over P {min nom max} x limit {lo nom hi}, offset vos_max in the worst case
            set thdw 0; set thdn 0; set amax 0; set amin Inf; set v2m 0; set v4m 0
            foreach {d ab} [list $dmin $ab_min $dnom $ab_nom $dmax $ab_max] {
                foreach il [list [expr {$ilim * (1 - $sp)}] $ilim [expr {$ilim * (1 + $sp)}]] {
                    lassign [::ipqosc::osc::amp_final $d $il [expr {sqrt($ab)}]] av
                    if {$av <= 0} continue
                    set amax [mx $amax $av]; set amin [mn $amin $av]
                    set th [thd $d $ab $av $il [dict get $in ilim_asym] [dict get $coef $c] [dict get $in vos_max] $w0]
                    if {[dict get $th thd] > $thdw} { set thdw [dict get $th thd] }
                    set v2m [mx $v2m [dict get $th v2]]; set v4m [mx $v4m [dict get $th v4]]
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
            set thdw [mx $thdw $thdn]
            dict set per $c [dict create mmin $mmin mnom [dict get $snom margin] mmax $mmax t90 $t90 tnom $tnom \
                thd $thdw thdn $thdn thdlim [dict get $thl thd] amax $amax amin $amin anom $anom sg $sg \
                qnom [dict get $snom quad_err] rnom [dict get $snom vo2_vo1] fosc [dict get $snom f_osc] v2 [dict get $thn v2] v4 [dict get $thn v4] v2max $v2m v4max $v4m rcal [dict get $dnom r3] \
                sigma [dict get $snom sigma]]
            foreach {key f} {mmin mn mmax mx t90 mx thd mx amax mx amin mn} {
                dict set worst $key [$f [dict get $worst $key] [dict get $per $c $key]]
            }
        }
        set ok [expr {[dict get $worst mmin] > 0 && [dict get $worst t90] <= $tlim && [dict get $worst thd] <= [dict get $in thd_target]}]
        lappend ks [dict create k $k c5 $c5 rzmin $rzmin ilim $ilim per $per worst $worst ok $ok]
    }
    return $ks
}

# ::ipqosc::milestone::choose --
#   The smallest k (largest Vo2/Vo1 = 1/k, least Rz needed, least THD) that
#   starts at every corner within half its start-up budget and keeps the THD target.
# Results:
#   {ks-with-half-flags chosen}
proc ::ipqosc::milestone::choose {in ks tlim} {
    set ks [lmap kd $ks { dict set kd half [expr {[dict get $kd ok] && [dict get $kd worst t90] <= $tlim / 2}] }]
    foreach kd $ks {
        if {[dict get $kd half]} { return [list $ks $kd] }
    }
    fail "milestone: no k in {[dict get $in k_candidates]} meets start-up (within half its budget), THD and margin at every corner"
}

# calibrated vov per spec corner (pair widths x s) and the pair's polynomial there
proc ::ipqosc::milestone::cal_points {x in s kappa} {
    variable pi
    set vcal [dict create]
    set coef [dict create]
    foreach c [::ipqosc::spec::corners] {
        set cd [::ipqosc::spec::corner $c]
        set cc [expr {[cm $x [dict get $cd cap]] * [dict get $in c] / [cm $x nom]}]
        set rneed [expr {$kappa / (2 * $pi * [dict get $in f0] * $cc)}]
        set v [vov_for $x [dict get $cd mos] $rneed $s]
        if {$v eq ""} { fail "calibration: corner $c needs a vov outside the table's grid" }
        dict set vcal $c $v
        dict set coef $c [pair_poly $x [dict get $cd mos] $v $s]
    }
    return [list $vcal $coef]
}

# ::ipqosc::milestone::analyse --
#   The whole first-milestone analysis, in two passes: the window without the
#   frequency shift (kappa = 1) gives the resistors' operating points for the
#   choice of k; the chosen k's kappa = f_osc/f0_ideal (solver, tt, nominal)
#   then fixes the window, the calibrated points and every figure.
# Arguments:
#   in   milestone input dict (read_in)
# Results:
#   dict of every figure the report and the rows need
proc ::ipqosc::milestone::analyse {in} {
    variable pi
    set x [ctx $in]
    set res [dict create in $in x $x ab [ab_range $in]]
    lassign [dict get $res ab] - ab_nom -
    set tlim [tlim $in]
    dict set res tlim $tlim
    # pass 1
    lassign [revise_window $x $in 1.0] s vlo vhi
    lassign [cal_points $x $in $s 1.0] vcal coef
    lassign [choose $in [eval_ks $x $in $coef 1.0] $tlim] ks best
    set d [comps $x $in tt [dict get $best k] [expr {$ab_nom ** 3}] [expr {[dict get $in rx_max] / 2.0}] [dict get $best rzmin]]
    set sv [::ipqosc::osc::solve $d]
    set kappa [expr {[dict get $sv f_osc] / [dict get $sv f0_ideal]}]
    # pass 2
    lassign [revise_window $x $in $kappa] s vlo vhi
    lassign [cal_points $x $in $s $kappa] vcal coef
    lassign [choose $in [eval_ks $x $in $coef $kappa] $tlim] ks best
    dict set res kappa $kappa
    dict set res cal_cur [cal_span $x $in 1.0 [dict get $x vov_lo] [dict get $x vov_hi] [dict get $x vov_nom] $kappa]
    dict set res cal_rev [cal_span $x $in $s $vlo $vhi [expr {($vlo + $vhi) / 2}] $kappa]
    dict set res window [list $s $vlo $vhi]
    dict set res pole [list [dict get $x vov_lo] [dict get $x vov_hi] [dict get $x vov_nom] [dict get $x w]]
    dict set res vcal $vcal
    dict set res ks $ks
    dict set res k $best
    # least margin that still meets the start-up budget at the worst corner: bisection on P at tt
    set k [dict get $best k]
    set a0 [dict get $in startup_a0]
    set sp [dict get $in ilim_spread]
    set lo 1e-4; set hi 1.0
    for {set it 0} {$it < 30} {incr it} {
        set m [expr {($lo + $hi) / 2}]
        set d [comps $x $in tt $k 1.0 0.0 inf $kappa]
        set pc [dict get [::ipqosc::osc::solve $d] pcrit]
        dict set d p [expr {$pc * (1 + $m)}]
        if {[::ipqosc::osc::t90 $d $a0 [expr {[dict get $best ilim] * (1 + $sp)}] "" 1.0] > $tlim} { set lo $m } else { set hi $m }
    }
    dict set res m_req $hi
    return $res
}


# ---------------------------------------------------------------- rows and report
# ::ipqosc::milestone::rows --
#   The limits this milestone fixes: the specification's oscillator rows (confirmed),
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
        set ix [mx $ix [expr {[dict get $p v2max] / [dict get $p rcal]}] [expr {[dict get $p v4max] / [dict get $p rcal]}]]
    }
    set ilim [dict get $kd ilim]
    set sp [dict get $in ilim_spread]
    set out {}
    lappend out [list osc.f0 3.0846 3.2754 MHz "confirmed: calibration error <= [format %.2f [dict get $res cal_rev max_err]] % (5-bit quantisation) + [dict get $in counter_err] % (counter)"]
    lappend out [list osc.tuning 1.4 - - "confirmed: R ratio over the revised window >= [format %.2f [mn {*}[dict values [dict get $res cal_rev ratio]]]] at every corner"]
    lappend out [list osc.quad_err - 3 deg "confirmed: Rz and alpha3 beta3 each held to [dict get $in quad_each] deg, opposite in sign"]
    lappend out [list osc.thd_vo1 - 5 % "confirmed: first-order estimate <= [format %.2f [dict get $kd worst thd]] % at every corner"]
    lappend out [list osc.idd - 1.5 mA "confirmed: 3 conveyors + bias + DAC + counter = [format %.3g [expr {(3 * [dict get $in idd_conveyor] + [dict get $in idd_bias] + [dict get $in idd_dac] + [dict get $in idd_counter]) * 1e3}]] mA"]
    lappend out [list osc.startup - 20 us "confirmed: worst [format %.3g [expr {[dict get $kd worst t90] * 1e6}]] us + [format %.3g [expr {[dict get $in startup_settle] * 1e6}]] us settling"]
    lappend out [list osc.margin [format %.3g [expr {[dict get $res m_req] * 100}]] - % "least Routh margin that starts within the start-up budget (the specification's invariant: held at every corner)"]
    lappend out [list cc.beta [lindex [dict get $in beta] 0] [lindex [dict get $in beta] 1] - "gain product P = (alpha beta)^3 >= [format %.3f [expr {$abmin ** 3}]] keeps the margin > 0 with k = [dict get $kd k]"]
    lappend out [list cc.beta_ph - [dict get $in beta_ph] deg "alpha3 beta3's lag <= [dict get $in quad_each] deg of quadrature"]
    lappend out [list cc.alpha [lindex [dict get $in alpha] 0] [lindex [dict get $in alpha] 1] - "with beta: the margin's range (start-up and THD at every corner)"]
    lappend out [list cc.alpha_ph - [dict get $in alpha_ph] deg "alpha3 beta3's lag <= [dict get $in quad_each] deg of quadrature"]
    lappend out [list cc.gain [format %.4g [expr {$abmin * $rr / ($rr + $rxm)}]] [format %.4g $abmax] - "|Iz R / Vy| = alpha beta R/(R + Rx) per stage"]
    lappend out [list cc.rx - $rxm ohm "in series with R1 R3 R5: margin falls as (R/(R+Rx))^3"]
    lappend out [list cc.rz [format %.4g [expr {[dict get $kd rzmin] / 1e3}]] - kohm "atan(1/(w0 C5 Rz)) <= [dict get $in quad_each] deg with C5 = C/[dict get $kd k] at its low MiM corner"]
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
    lappend L "Written by `ipqosc milestone` from `spec/milestone.in`, the signed-off pole `[dict get $in pole]` (its MOS-resistor pair and MiM array), the MOS-resistor table `[::ipqosc::size::rel_path [::ipqosc::size::table_path [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $in pole] [dict get $in pole].params]]]]` (the one the pole was sized from), `spec/corners.tsv` and the equation solver `lib/ipqosc/osc.tcl`, whose characteristic equation `lib/ipqosc/sympy/osc_check.py` re-derives independently. The limits it fixes are in `spec/milestone.tsv`; `spec/spec.tsv` holds each of them unchanged (a test fails otherwise). **No limit of the specification is revised.**" ""
    lappend L "## Decisions" ""
    lappend L "| decision | value | why |" "|---|---|---|"
    lappend L [format "| C5 = C/k | k = %s, C5 = %.4g pF (C2 = C4 = %.4g pF, R = %.1f ohm) | the smallest k that starts at every corner within half the start-up budget and keeps the THD target; k = 2 (the reference example's 5 pF) sits on the boundary of eq. (14) and never starts |" $k [expr {[dict get $kd c5] * 1e12}] [expr {[dict get $in c] * 1e12}] $rr]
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
            [expr {[dict get $in c] * [cm [dict get $res x] [dict get $cd cap]] / [cm [dict get $res x] nom] * 1e12}] [dict get $res vcal $c] \
            [pct [dict get $p mmin]] [pct [dict get $p mnom]] [pct [dict get $p mmax]] [expr {[dict get $p tnom] * 1e6}] [expr {[dict get $p t90] * 1e6}] \
            [expr {[dict get $p amin] * 1e3}] [expr {[dict get $p anom] * 1e3}] [expr {[dict get $p amax] * 1e3}] \
            [dict get $p thdn] [dict get $p thdlim] [dict get $p thd] [dict get $p qnom]]
    }
    lappend L "" "THD estimate: the harmonic currents of the stage-1 limiter (the DFT of the clipped x current) and of each of the five MOS-resistor pairs (a 5th-order fit of the table's i(v) at the calibrated vov, driven at its node's amplitude and phase) are propagated to Vo1 through the closed linear loop at h f0 (h = 2..7) and summed as phasors. The MOS resistors dominate at the fast corners, where calibration puts them at the lowest overdrive; the limiter alone gives the figure in brackets. The specification's 5 % holds with the estimate's worst at [format %.2f [dict get $kd worst thd]] %; the benches of the oscillator (issue 8) measure it."
    # calibration
    lappend L "" "## Calibration span" ""
    set cur [dict get $res cal_cur]
    set rev [dict get $res cal_rev]
    lappend L [format "f = kappa/(2 pi R_c(vov) C_m), kappa = f_osc/f0_ideal = %.4f from the solver (chosen k, nominal conveyors: Rx and Rz raise the frequency), for every MOS corner c (at its temperature) x MiM corner m x supply; the guard of %.0f %% at each end of the window covers the behavioural check's frequency against the estimate (below)." [dict get $res kappa] [expr {[dict get $in cal_guard] * 100}]]
    lappend L "The calibration: the DAC's [dict get $cur codes] codes spread evenly over the window; codes whose vc = agnd + vov exceeds avdd are unusable at that supply; error = f at the nearest usable code / f0 - 1."
    lappend L "" [format "**The pole as signed off** (widths %s um, window vov %.2f..%.2f V): %d of %d combinations cannot reach f0, the worst error is %.1f %%, the largest step between codes %.2f %%." $pw $plo $phi [dict get $cur unreached] [llength [dict get $cur rows]] [dict get $cur max_err] [dict get $cur max_step]]
    lappend L "" [format "**Revised** (widths x %.3f, window vov %.3f..%.3f V, the top at vc = avdd at 1.62 V): %d unreached, worst error %.2f %%, largest step %.2f %%; with the counter's %s %% the calibrated f0 stays within %.2f %% of 3.18 MHz against the specification's 3 %%." $s $vlo $vhi [dict get $rev unreached] [dict get $rev max_err] [dict get $rev max_step] [dict get $in counter_err] [expr {[dict get $rev max_err] + [dict get $in counter_err]}]]
    lappend L "" "| MOS | MiM | avdd V | f0 before cal. MHz (signed off / revised) | vov for f0 V (signed off / revised) | reached (signed off / revised) | f0 error at the nearest code % (signed off / revised) |" "|---|---|---|---|---|---|---|"
    foreach a [dict get $cur rows] b [dict get $rev rows] {
        set va [expr {[dict get $a vneed] eq "" ? "outside table" : [format %.3f [dict get $a vneed]]}]
        set vb [expr {[dict get $b vneed] eq "" ? "outside table" : [format %.3f [dict get $b vneed]]}]
        lappend L [format "| %s | %s | %s | %.3f / %.3f | %s / %s | %s / %s | %+.2f / %+.2f |" [dict get $a mos] [dict get $a mim] [dict get $a vdd] \
            [expr {[dict get $a fpre] / 1e6}] [expr {[dict get $b fpre] / 1e6}] $va $vb [expr {[dict get $a reach] ? "yes" : "NO"}] [expr {[dict get $b reach] ? "yes" : "NO"}] \
            [dict get $a err] [dict get $b err]]
    }
    lappend L "" "Tuning ratio (f0 ratio = R ratio over the window, per MOS corner): signed off [join [lmap {c v} [dict get $cur ratio] {format "%s %.2f" $c $v}] {, }]; revised [join [lmap {c v} [dict get $rev ratio] {format "%s %.2f" $c $v}] {, }] (the specification's >= 1.4)."
    lappend L "" "The pole cell keeps its signed-off sizes (its rows hold); the oscillator (issue 8) sizes its five pairs with the revised widths and window."
    # budgets
    set qe [dict get $in quad_each]
    lappend L "" "## Budgets" ""
    lappend L [format "- **Quadrature (the specification's 3 deg).** Vo2/Vo1 = -(Gz + s C5)(R5 + Rx)/(a3 b3): Rz lags Vo2 by atan(1/(w0 C5 Rz)), a3 b3's lag leads it. Each is held to %s deg, so their difference stays within %s deg; %s deg is kept for layout and measurement. Rz >= 1/(w0 C5 tan %s deg) = %.0f kohm at the low MiM corner's C5; |phase(alpha)| <= %s deg, |phase(beta)| <= %s deg at f0. Stage 1 and 2 phase errors move f0 (before calibration) and the margin, not the quadrature." $qe $qe [dict get $in quad_reserve] $qe [expr {[dict get $kd rzmin] / 1e3}] [dict get $in alpha_ph] [dict get $in beta_ph]]
    set itot [expr {3 * [dict get $in idd_conveyor] + [dict get $in idd_bias] + [dict get $in idd_dac] + [dict get $in idd_counter]}]
    lappend L [format "- **Supply current (the specification's 1.5 mA).** 3 conveyors x %.2f mA + bias %.2f mA + DAC %.2f mA + counter %.2f mA = %.2f mA; %.2f mA reserve." \
        [expr {[dict get $in idd_conveyor] * 1e3}] [expr {[dict get $in idd_bias] * 1e3}] [expr {[dict get $in idd_dac] * 1e3}] [expr {[dict get $in idd_counter] * 1e3}] [expr {$itot * 1e3}] [expr {1.5 - $itot * 1e3}]]
    lappend L [format "- **Start-up (the specification's 20 us).** Growth rate sigma = Re of the dominant root; the envelope dA/dt = sigma(P N(A)) A with the limiter's describing function N, from %.0f mV to 90 %% of the final Vo1. Worst corner %.2f us with the least margin; %.1f us kept for the bias cell and the DAC. The least margin that meets the budget is %.1f %% (row osc.margin)." \
        [expr {[dict get $in startup_a0] * 1e3}] [expr {[dict get $kd worst t90] * 1e6}] [expr {[dict get $in startup_settle] * 1e6}] [expr {[dict get $res m_req] * 100}]]
    lappend L [format "- **THD (the specification's 5 %%).** Target %s %% for the estimate; worst %.2f %%." [dict get $in thd_target] [dict get $kd worst thd]]
    lappend L [format "- **f0 after calibration (the specification's +-3 %%).** Quantisation %.2f %% + counter %s %% = %.2f %%." [dict get $rev max_err] [dict get $in counter_err] [expr {[dict get $rev max_err] + [dict get $in counter_err]}]]
    lappend L [format "- **Tuning ratio (the specification's >= 1.4).** The revised window gives %.2f at the narrowest corner." [mn {*}[dict values [dict get $rev ratio]]]]
    # rows
    lappend L "" "## The rows it fixes" "" "Conveyor rows apply to both conveyor cells (ccii, moccii) at every corner, schematic and extracted; cc.ilim to the stage-1 conveyor. The specification's oscillator rows stand unchanged." ""
    lappend L "| row | min | max | unit | reason |" "|---|---|---|---|---|"
    foreach r [rows $res] { lappend L "| [join $r { | }] |" }
    lappend L "" "## Sensitivities at tt (chosen k, nominal P)" ""
    set d [comps [dict get $res x] $in tt $k [expr {$abnom ** 3}] [expr {[dict get $in rx_max] / 2.0}] [dict get $kd rzmin] [dict get $res kappa]]
    lappend L "| x | S(f0) | S(f_osc) | S(1 + margin) |" "|---|---|---|---|"
    dict for {xn v} [::ipqosc::osc::sens $d] {
        lappend L [format "| %s | %+.3f | %+.3f | %+.3f |" $xn [dict get $v f0] [dict get $v fosc] [dict get $v gain]]
    }
    return [join $L \n]\n
}

# ::ipqosc::milestone::write --
#   Analyse, check by simulation, and write spec/milestone.md, .tsv and the
#   behavioural bench (all computed before any is written; temp file, then
#   rename). A disagreement of the check is written into the report and
#   raised as an error (non-zero exit).
#   res (optional) an analyse result of the same input, not computed again
# Results:
#   the three paths
proc ::ipqosc::milestone::write {infile {dir ""} {rundir ""} {res ""}} {
    if {$dir eq ""} { set dir [::ipqosc::spec::dir] }
    if {$rundir eq ""} { set rundir [::ipqosc::util::path run milestone] }
    if {$res eq ""} { set res [analyse [read_in $infile]] }
    set bc [beh_check $res $rundir]
    set md [report $res]
    append md [join [beh_md $bc [dict get $res in]] \n] \n
    # issue 14: the section "Amplitude control" (lib/ipqosc/amp.tcl), when the input names its fixtures
    set an ""
    if {[llength [lsearch -all -inline -regexp [dict keys [dict get $res in]] {^(tuning|clip_fixture|agc)$}]]} {
        package require ipqosc::amp
        set win [measured_window [dict get $res in]]
        set an [::ipqosc::amp::analyse [dict get $res in] $win]
        append md [join [::ipqosc::amp::section [dict get $res in] $win $an] \n] \n
    }
    set tv [tsv $res]
    set deck [beh_deck $res]
    set out {}
    foreach {f t} [list milestone.md $md milestone.tsv $tv milestone_tb-tran.spice $deck] {
        lappend out [::ipqosc::util::atomic_write [file join $dir $f] $t]
    }
    if {![dict get $bc ok]} { fail "milestone: the behavioural check disagrees with the estimates (see [file join $dir milestone.md])" }
    if {$an ne "" && ![dict get $an ok]} { fail "milestone: the amplitude analysis disagrees with the issue-13 benches or misses an AGC gate (see [file join $dir milestone.md], \"Amplitude control\")" }
    return $out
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

# ---------------------------------------------------------------- behavioural check
# ::ipqosc::milestone::beh_deck --
#   A behavioural oscillator at tt that checks the milestone's estimates by
#   simulation: ideal conveyors (E, F and B sources: a bench, not a cell) with
#   the nominal case's beta, alpha, Rx, Rz and stage-1 x-current limit, around
#   five real MOS-resistor pairs (the signed-off pair's devices, widths x s,
#   at the calibrated vov) and real MiM arrays (C2 = C4 the pole's, C5 = C/k).
# Arguments:
#   res   analyse result
# Results:
#   deck text (needs corner.spice beside it)
proc ::ipqosc::milestone::beh_deck {res} {
    set in [dict get $res in]
    set x [dict get $res x]
    set kd [dict get $res k]
    lassign [dict get $res ab] - abnom -
    lassign [dict get $res window] s - -
    set p [dict get $x p]
    set rp [dict get $x rp]
    set c5 [::ipqosc::size::cap [dict get $kd c5] [dict get $p cap_w]]
    set f0 [dict get $in f0]
    set a0 [dict get $in startup_a0]
    set tstop 25e-6
    set tw [expr {$tstop - 10.0 / $f0}]
    set t "* milestone_tb-tran -- behavioural oscillator at tt checking the first milestone's estimates (written by ipqosc milestone)\n"
    append t "* Ideal conveyors (E, F, B sources: bench only) with the nominal case's alpha, beta, Rx, Rz and the stage-1\n"
    append t "* x-current limit, around five real MOS-resistor pairs (the signed-off devices, widths x ws, at the calibrated\n"
    append t "* vov) and real MiM arrays (C2 = C4 = the pole's, C5 = C/k = [format %.4g [expr {[dict get $kd c5] * 1e12}]] pF).\n"
    append t "* By hand: tclsh bin/ipqosc tb spec/milestone_tb-tran.spice (the tt corner; or: make tb TB=spec/milestone_tb-tran.spice)\n"
    append t ".include corner.spice\n"
    append t [format ".param alpha=1 beta=%.6f ilim=%.6g rz=%.6g rx=%.6g ws=%.6f vov=%.5f\n" \
        $abnom [dict get $kd ilim] [dict get $kd rzmin] [expr {[dict get $in rx_max] / 2.0}] $s [dict get $res vcal tt]]
    append t "* the signed-off pair, widths scaled by w (dummies left out: all their terminals sit on agnd)\n"
    append t ".subckt rpair node agnd vc vcb avdd avss w=1\n"
    append t "XMN node vc agnd agnd [dict get $rp nfet] L=[dict get $rp ln] W={[dict get $rp wn]*w} nf=[dict get $rp nfn]\n"
    append t "XMP node vcb agnd agnd [dict get $rp pfet] L=[dict get $rp lp] W={[dict get $rp wp]*w} nf=[dict get $rp nfp]\n"
    append t ".ends rpair\n"
    append t "Vavdd avdd 0 {vdd}\nVavss avss 0 0\nVagnd agnd 0 {agnd}\n"
    append t "* vc = agnd + vov, vcb = avdd - vc\nVvc vc agnd {vov}\nEvcb vcb 0 avdd vc 1\n"
    set mim "[dict get $p cap] W=[dict get $p cap_w] L=[dict get $p cap_l] m=[dict get $x n]"
    append t "* stage 1, CCII+: x follows y = vo1 through Rx; the x current into R1, clipped at +-ilim, leaves z into n2\n"
    append t "E1 x1e agnd vo1 agnd {beta}\nRx1 x1e x1 {rx}\nVmx1 x1 x1n 0\nXR1 x1n agnd vc vcb avdd avss rpair w={ws}\n"
    append t "B1 agnd n2 I = alpha*min(max(i(vmx1), -ilim), ilim)\nRz1 n2 agnd {rz}\n"
    append t "XR2 n2 agnd vc vcb avdd avss rpair w={ws}\nXC2 n2 avss $mim\n"
    append t "* stage 2, CCII+: y = n2, z into vo2 (R4 || C4)\n"
    append t "E2 x2e agnd n2 agnd {beta}\nRx2 x2e x2 {rx}\nVmx2 x2 x2n 0\nXR3 x2n agnd vc vcb avdd avss rpair w={ws}\n"
    append t "F2 agnd vo2 Vmx2 {alpha}\nRz2 vo2 agnd {rz}\nXR4 vo2 agnd vc vcb avdd avss rpair w={ws}\nXC4 vo2 avss $mim\n"
    append t "* integrator, inverting z: y = vo2, x to R5, z- into C5 (vo1)\n"
    append t "E3 x3e agnd vo2 agnd {beta}\nRx3 x3e x3 {rx}\nVmx3 x3 x3n 0\nXR5 x3n agnd vc vcb avdd avss rpair w={ws}\n"
    append t "F3 vo1 agnd Vmx3 {alpha}\nRz3 vo1 agnd {rz}\n"
    append t "XC5 vo1 avss [dict get $p cap] W=[dict get $c5 cap_w] L=[dict get $c5 cap_l] m=[expr {[dict get $c5 cap_nx] * [dict get $c5 cap_ny]}]\n"
    append t [format "* kick: %.3g C into vo1 (%.3g V on C5) at 20 ns\n" [expr {$a0 * [dict get $kd c5]}] $a0]
    append t [format "Ik agnd vo1 pulse(0 %.6g 20n 0.1n 0.1n 1n 1)\n" [expr {$a0 * [dict get $kd c5] / 1.1e-9}]]
    append t ".options reltol=1e-4\n"
    append t ".control\n"
    append t "tran 0.5n [format %.6g $tstop] 0 0.5n\n"
    append t "* agnd of this corner, and the steady window: the last 10 nominal periods\n"
    append t "let ag = v(agnd)\[0\]\nset agv = \$&ag\n"
    append t [format "meas tran v1max max v(vo1) from=%.6g to=%.6g\nmeas tran v1min min v(vo1) from=%.6g to=%.6g\n" $tw $tstop $tw $tstop]
    append t [format "meas tran v2max max v(vo2) from=%.6g to=%.6g\nmeas tran v2min min v(vo2) from=%.6g to=%.6g\n" $tw $tstop $tw $tstop]
    append t "* amplitudes (peak) = (max - min)/2; vo2/vo1 their ratio\n"
    append t "let a1 = (v1max - v1min) / 2\nlet a2 = (v2max - v2min) / 2\nlet ratio = a2 / a1\n"
    append t "echo RESULT amp1 \$&a1\necho RESULT amp2 \$&a2\necho RESULT ratio \$&ratio\n"
    append t "* start-up: the first rising crossing of agnd + 0.9 a1 (the first cycle whose peak reaches 90 %), less the kick time\n"
    append t "let lev = ag + 0.9 * a1\nmeas tran t90 when v(vo1)=\$&lev rise=1\nlet t90s = t90 - 20n\necho RESULT t90 \$&t90s\n"
    append t "* frequency: 20 periods between rising crossings of agnd after 15 us\n"
    append t "meas tran ta when v(vo1)=\$agv rise=1 td=15u\nmeas tran tb when v(vo1)=\$agv rise=21 td=15u\n"
    append t "let fosc = 20 / (tb - ta)\necho RESULT fosc \$&fosc\n"
    append t "* quadrature: delay of vo2's crossings after vo1's, rising and falling, in degrees of the period; lag = the mean\n"
    append t "set tav = \$&ta\n"
    append t "meas tran qr when v(vo2)=\$agv rise=1 td=\$tav\n"
    append t "meas tran tf when v(vo1)=\$agv fall=1 td=\$tav\nset tfv = \$&tf\n"
    append t "meas tran qf when v(vo2)=\$agv fall=1 td=\$tfv\n"
    append t "let lag = ((qr - ta) + (qf - tf)) / 2 * fosc * 360\necho RESULT lag \$&lag\n"
    append t "* THD of vo1, and the fundamentals of vo1 and vo2 (magnitude, phase), by ngspice fourier at the measured frequency (last period)\n"
    append t "set fv = \$&fosc\nfourier \$fv v(vo1) v(vo2)\n"
    append t ".endc\n.end\n"
    return $t
}

# ::ipqosc::milestone::beh_run --
#   Run the behavioural check in its own run folder.
# Results:
#   dict of RESULT figures and thd_four; {started 0 reason <why>} when the
#   oscillator never reaches a steady amplitude (a FAIL, never a number)
proc ::ipqosc::milestone::beh_run {res dir} {
    package require ipqosc::bench
    set d [::ipqosc::util::rundir $dir]
    ::ipqosc::util::atomic_write [file join $d corner.spice] [::ipqosc::bench::corner_text tt]
    ::ipqosc::util::atomic_write [file join $d milestone_tb-tran.spice] [beh_deck $res]
    # the log is judged here (a loop that never starts leaves the later measures undefined)
    set log [::ipqosc::util::run $d milestone_tb-tran.log ngspice -b milestone_tb-tran.spice]
    # judged as every bench is: an error line, a RESULT that is no finite number or a promised one missing
    set why [::ipqosc::util::ng_judge $log [::ipqosc::util::ng_promised [beh_deck $res]]]
    if {[llength $why]} {
        return [dict create started 0 reason "[join $why {; }] (see $d)"]
    }
    set r [::ipqosc::bench::parse $log]
    set a0 [dict get $res in startup_a0]
    if {![dict exists $r amp1]} {
        set err [lsearch -inline -regexp [split $log \n] {(?i)error}]
        return [dict create started 0 reason "no amplitude measured: $err (see $d)"]
    }
    if {[dict get $r amp1] < 10 * $a0} {
        return [dict create started 0 reason [format "did not start: vo1 amplitude %.3g V after 25 us from a %.3g mV kick" [dict get $r amp1] [expr {$a0 * 1e3}]]]
    }
    # fourier blocks: the fundamental's magnitude and phase of each output;
    # fund_ratio = |Vo2|/|Vo1|, lag_dft = phase(Vo1) - phase(Vo2) in degrees (0..360)
    foreach blk [lrange [split [string map [list "Fourier analysis for " \x01] $log] \x01] 1 end] {
        if {![regexp {^v\((\w+)\):(.*)$} $blk -> node body]} continue
        if {[regexp -line {^\s*1\s+\S+\s+(\S+)\s+(\S+)} $body -> mag ph]} {
            dict set r mag_$node $mag
            dict set r ph_$node $ph
        }
        if {[regexp {THD:\s*([-0-9.eE+]+)\s*%} $body -> th]} { dict set r thd_$node $th }
    }
    if {[dict exists $r mag_vo1] && [dict exists $r mag_vo2]} {
        dict set r fund_ratio [expr {[dict get $r mag_vo2] / [dict get $r mag_vo1]}]
        set lg [expr {fmod([dict get $r ph_vo1] - [dict get $r ph_vo2] + 720.0, 360.0)}]
        dict set r lag_dft $lg
        dict set r thd_four [dict get $r thd_vo1]
    }
    foreach k {t90 fosc lag thd_four fund_ratio lag_dft} {
        if {![dict exists $r $k]} { return [dict create started 0 reason "no steady oscillation: $k not measured (see $d)"] }
    }
    dict set r started 1
    return $r
}

# ::ipqosc::milestone::beh_check --
#   The behavioural bench against the milestone's nominal tt estimates, and
#   the solver with R1 = 2 R (the nominal case's conveyors at tt: R1's device
#   width halved, a planted fault of the specification, must lose the start-up
#   condition; the oscillator's own planted-fault run simulates it).
#   Tolerances (each catches a factor of 2, a swapped sign, min for max):
#     f_osc within 5 %, Vo1 amplitude within 15 %, |Vo2/Vo1| within 5 %,
#     start-up and THD within a factor 1.5, Vo2's lag within 1.5 degrees of the estimate.
# Results:
#   dict {rows {{figure predicted measured unit ok} ...} r1x2 <the solver's line with R1 = 2 R> ok 0|1}
proc ::ipqosc::milestone::beh_check {res dir} {
    set p [dict get $res k per tt]
    set b [beh_run $res [file join $dir nominal]]
    set rows {}
    if {![dict get $b started]} {
        lappend rows [list "start-up" - [dict get $b reason] - 0]
    } else {
        set lagp [expr {90 + [dict get $p qnom]}]
        foreach {fig pr me unit tol kind} [list \
            "frequency f_osc" [expr {[dict get $p fosc] / 1e6}] [expr {[dict get $b fosc] / 1e6}] MHz 0.05 rel \
            "Vo1 amplitude" [expr {[dict get $p anom] * 1e3}] [expr {[dict get $b amp1] * 1e3}] mV 0.15 rel \
            "Vo2/Vo1, fundamentals" [dict get $p rnom] [dict get $b fund_ratio] - 0.05 rel \
            "start-up to 90 %" [expr {[dict get $p tnom] * 1e6}] [expr {[dict get $b t90] * 1e6}] us 1.5 fac \
            "THD of Vo1" [dict get $p thdn] [dict get $b thd_four] % 1.5 fac \
            "Vo2 lag behind Vo1, zero crossings" $lagp [dict get $b lag] deg 1.5 abs \
            "Vo2 lag behind Vo1, fundamentals' phase" $lagp [dict get $b lag_dft] deg 1.5 abs] {
            switch $kind {
                rel { set ok [expr {abs($me / $pr - 1) <= $tol}] }
                fac { set ok [expr {$me / $pr <= $tol && $pr / $me <= $tol}] }
                abs { set ok [expr {abs($me - $pr) <= $tol}] }
            }
            lappend rows [list $fig $pr $me $unit $ok $tol $kind]
        }
    }
    # the solver with R1 = 2 R (a pair's R goes as 1/W: R1's device width halved)
    set in [dict get $res in]
    set d [comps [dict get $res x] $in tt [dict get $res k k] [expr {[lindex [dict get $res ab] 1] ** 3}] [expr {[dict get $in rx_max] / 2.0}] [dict get $res k rzmin] [dict get $res kappa]]
    dict set d r1 [expr {2 * [dict get $d r1]}]
    set v [::ipqosc::osc::verdict $d]
    set ok [expr {[llength [lsearch -all -index 4 $rows 0]] == 0 && [string match "does not start*" $v]}]
    return [dict create rows $rows r1x2 $v ok $ok]
}

# ::ipqosc::milestone::beh_md --  report lines of a beh_check result.
proc ::ipqosc::milestone::beh_md {bc in} {
    set L {}
    lappend L "" "## Check by simulation" ""
    lappend L "`spec/milestone_tb-tran.spice` (written by the tool) closes the loop at tt with ideal conveyors (E, F, B sources: a bench, not a cell) carrying the nominal case's alpha, beta, Rx, Rz and stage-1 limit, around five real MOS-resistor pairs at the revised widths and calibrated vov and real MiM arrays, kicked by 1 mV on C5. It measures what the estimates above predict for the tt nominal row:" ""
    lappend L "| figure | estimate | ngspice | tolerance | result |" "|---|---|---|---|---|"
    foreach r [dict get $bc rows] {
        lassign $r fig pr me unit ok tol kind
        if {$pr eq "-"} { lappend L "| $fig | - | $me | - | FAIL |"; continue }
        set tt [switch $kind { rel { format "within %g %%" [expr {$tol * 100}] } fac { format "within x%g" $tol } abs { format "within %g %s" $tol $unit } }]
        lappend L [format "| %s | %.4g %s | %.4g %s | %s | %s |" $fig $pr $unit $me $unit $tt [expr {$ok ? "pass" : "FAIL"}]]
    }
    lappend L "" "R1's device width halved (a planted fault of the specification): a pair's R goes as 1/W, and with R1 = 2 R and the nominal case's conveyors at tt the solver says \"[dict get $bc r1x2]\" (the oscillator's planted-fault run in tests/mosc_osc.test simulates it)."
    lappend L "" "The two quadrature measures differ: Vo2 carries the limiter's harmonics through two poles only, and they move its zero crossings; the fundamentals' phase is the quadrature of the tones themselves. The estimate (fundamentals, Rz at its row limit, no device capacitance) lies between them. The oscillator's benches (issue 8) gate on the larger of the two, against 3 degrees: with Rz at its limit the reserve of 1 degree is partly used, so the conveyors should beat the Rz row."
    lappend L "" "The frequency comes out above the estimate (the pairs' device capacitance at the x nodes leads the stages' currents); the calibration window keeps a guard of [expr {[dict get $in cal_guard] * 100}] % at each end for it."
    return $L
}

# ---------------------------------------------------------------- the window against the measured oscillator
# (issue 14, spec/milestone.md "Amplitude control": with the AGC the loop is linear, so its frequency is the
# loop's phase-zero frequency; the conveyors' phase lags make kappa = f_osc 2 pi R C fall with frequency)
#
# ::ipqosc::milestone::read_tuning --
#   The measured tuning fixture: rows {corner mos cap scale vov f} (tab-separated, # comments).
# Results:
#   dict corner -> {mos cap scale points {{vov f} ...}}
proc ::ipqosc::milestone::read_tuning {file} {
    set out [dict create]
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 6} { fail "malformed tuning fixture $file: '$line' (corner mos cap scale vov f)" }
        lassign $f c mos cap s v fr
        if {$c eq "corner"} continue
        foreach n [list $s $v $fr] { if {![string is double -strict $n] || $n <= 0} { fail "malformed tuning fixture $file: '$line'" } }
        set pts {}
        if {[dict exists $out $c points]} { set pts [dict get $out $c points] }
        dict set out $c mos $mos
        dict set out $c cap $cap
        dict set out $c scale $s
        dict set out $c points [lappend pts [list $v $fr]]
    }
    if {![dict size $out]} { fail "tuning fixture $file holds no points" }
    return $out
}

# ::ipqosc::milestone::kappa_measured --
#   kappa = f_meas 2 pi R_table(c, vov, scale) C_m at each measured tuning point of
#   each corner, and kappa at f0 by linear interpolation in f (the end segment
#   beyond the points). Every MOS corner of spec/corners.tsv must be measured.
# Results:
#   dict mos-corner -> {kappa <at f0> points {{f kappa} ...}}
proc ::ipqosc::milestone::kappa_measured {x in tun} {
    variable pi
    set f0 [dict get $in f0]
    set out [dict create]
    dict for {c d} $tun {
        set cc [cm $x [dict get $d cap]]
        set pts {}
        foreach vf [dict get $d points] {
            lassign $vf v fr
            lappend pts [list $fr [expr {$fr * 2 * $pi * [r $x [dict get $d mos] $v [dict get $d scale]] * $cc}]]
        }
        set pts [lsort -real -index 0 $pts]
        if {[llength $pts] < 2} { fail "tuning fixture: corner $c needs two points at least" }
        set i 0
        while {$i < [llength $pts] - 2 && [lindex $pts $i+1 0] < $f0} { incr i }
        lassign [lindex $pts $i] fa ka
        lassign [lindex $pts $i+1] fb kb
        dict set out [dict get $d mos] [dict create kappa [expr {$ka + ($f0 - $fa) * ($kb - $ka) / ($fb - $fa)}] points $pts corner $c]
    }
    foreach c [::ipqosc::spec::corners] {
        set m [dict get [::ipqosc::spec::corner $c] mos]
        if {![dict exists $out $m]} { fail "tuning fixture: MOS corner $m (corner $c) not measured" }
    }
    return $out
}

# ::ipqosc::milestone::kap --  kappa of a MOS corner: a number, or a dict mos -> {kappa ...}.
proc ::ipqosc::milestone::kap {kappa c} {
    if {[string is double -strict $kappa]} { return $kappa }
    return [dict get $kappa $c kappa]
}

# ::ipqosc::milestone::window_kappa --
#   revise_window with a kappa per MOS corner: the smallest width scale s for
#   which every MOS x MiM x supply combination reaches f0 (1 + g) at or below its
#   rail's top vov; the window [min vov for f0 (1 - g), max vov for f0 (1 + g)].
# Results:
#   {s vlo vhi}
proc ::ipqosc::milestone::window_kappa {x in kk} {
    return [revise_window $x $in $kk]
}

# ::ipqosc::milestone::cal_span_kappa --
#   cal_span with a kappa per MOS corner (the same table: rows, worst error,
#   largest step, unreached, R ratio).
proc ::ipqosc::milestone::cal_span_kappa {x in s vlo vhi vnom kk} {
    set rows {}; set maxerr 0.0; set maxstep 0.0; set unreached 0; set ratio [dict create]
    foreach c [lsort -unique [lmap c [::ipqosc::spec::corners] {dict get [::ipqosc::spec::corner $c] mos}]] {
        set one [cal_span $x $in $s $vlo $vhi $vnom [kap $kk $c]]
        foreach row [dict get $one rows] { if {[dict get $row mos] eq $c} { lappend rows $row } }
        foreach row [dict get $one rows] {
            if {[dict get $row mos] ne $c} continue
            set maxerr [mx $maxerr [expr {abs([dict get $row err])}]]
            if {![dict get $row reach]} { incr unreached }
        }
        set maxstep [mx $maxstep [dict get $one max_step]]
        dict set ratio $c [dict get $one ratio $c]
    }
    return [dict create rows $rows max_err $maxerr max_step $maxstep unreached $unreached ratio $ratio]
}

# ::ipqosc::milestone::measured_window --
#   The window and widths revised against the measured oscillator (input key
#   tuning: the fixture), with the calibration span over it and the predicted
#   calibrated vov per spec corner. "" when the input names no fixture.
# Results:
#   dict {kappa <per mos> window {s vlo vhi} span <cal_span> vcal <corner -> vov> fixture <file>}
proc ::ipqosc::milestone::measured_window {in} {
    variable pi
    if {![dict exists $in tuning]} { return "" }
    set file [::ipqosc::util::path [dict get $in tuning]]
    set x [ctx $in]
    set kk [kappa_measured $x $in [read_tuning $file]]
    lassign [window_kappa $x $in $kk] s vlo vhi
    set span [cal_span_kappa $x $in $s $vlo $vhi [expr {($vlo + $vhi) / 2}] $kk]
    set vcal [dict create]
    foreach c [::ipqosc::spec::corners] {
        set cd [::ipqosc::spec::corner $c]
        set rneed [expr {[kap $kk [dict get $cd mos]] / (2 * $pi * [dict get $in f0] * [cm $x [dict get $cd cap]])}]
        dict set vcal $c [vov_for $x [dict get $cd mos] $rneed $s]
    }
    return [dict create kappa $kk window [list $s $vlo $vhi] span $span vcal $vcal fixture [dict get $in tuning]]
}
