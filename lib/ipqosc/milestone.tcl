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
        idd_conveyor num idd_bias num idd_dac num idd_counter num supplies list mim_corners list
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
    set body ""
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} { fail "malformed milestone input $file: not a key/value list" }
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
