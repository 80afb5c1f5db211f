# mosc_pole_size.tcl -- the sizing rule of one oscillator pole (sourced by
# ::ipqosc::cell::load into ::ipqosc::cells::mosc_pole): R = 1/(2 pi f0 C)
# from the pole's f_c (equal resistors, C2 = C4 = C: f0 = 1/sqrt(R2R4C2C4)
# = 1/(2 pi R C)), the MOS-resistor structure and widths from the table
# (the flow runs the table stage first: steps), a width refinement by
# simulation, and the MiM array for C. The rule sizes the subcell
# mosres_pair too; netlist writes the pole's .subckt.
namespace import ::ipqosc::util::fail
package require ipqosc::table

# first line of the written .params
variable title "one oscillator pole"
# stages the flow runs before this rule
variable steps {table}
# the input file (::ipqosc::inputs::read): key kind
variable inputs {
    cell         word
    f0           pos
    c            pos
    vdd          pos
    agnd         pos
    vc_span      rail
    corners      list
    table        path
    structures   list
    l_res        pos
    wp_ratios    list
    table_w      pair
    ratio_margin pos
    lin_max      pos
    w_min        pos
    w_max        pos
    w_finger_max pos
    ndum         int
    cap_w_max    pos
}

# unit_w --
#   Relative widths {wn wp} of a structure for a pfet/nfet ratio rho.
proc unit_w {s rho} {
    set d [dict get $::ipqosc::table::structures $s]
    set hasn [llength [dict get $d n]]
    set hasp [llength [dict get $d p]]
    if {$hasn && $hasp} { return [list 1.0 $rho] }
    if {$hasn} { return {1.0 0.0} }
    return {0.0 1.0}
}

# solve_vc --
#   The vc where the table's R (tt, widths w) equals the geometric middle of
#   R over the window: R(vc_nom) = sqrt(R(vc_lo) R(vc_hi)), by bisection.
proc solve_vc {t s lo hi w} {
    set rlo [::ipqosc::table::r $t $s tt $lo $w]
    set rhi [::ipqosc::table::r $t $s tt $hi $w]
    set rm [expr {sqrt($rlo * $rhi)}]
    set a $lo; set b $hi
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {($a + $b) / 2.0}]
        if {[::ipqosc::table::r $t $s tt $m $w] > $rm} { set a $m } else { set b $m }
    }
    return [list [format %.4f [expr {($a + $b) / 2.0}]] $rm]
}

# evaluate --
#   Judge one structure at one pfet/nfet ratio against the window's R ratio,
#   linearity and width limits.
# Arguments:
#   in  input dict; t table; s structure; rt target R (ohm); rho wp/wn
# Results:
#   dict {structure rho ok reason vc_nom wn wp ratios nonlin score area}
proc evaluate {in t s rt rho} {
    lassign [dict get $in vc_span] lo hi
    set w [unit_w $s $rho]
    set ratio_min [expr {[::ipqosc::spec::limit pole.r_ratio min] * [dict get $in ratio_margin]}]
    set res [dict create structure $s rho $rho ok 1 reason ok score Inf]
    set ratios {}
    foreach c [dict get $in corners] {
        set rl [::ipqosc::table::r $t $s $c $lo $w]
        set rh [::ipqosc::table::r $t $s $c $hi $w]
        if {$rh == Inf} {
            dict set res ok 0
            dict set res reason "does not conduct at vc = $hi V ($c)"
            dict set res area Inf
            return $res
        }
        set ratio [expr {$rl == Inf ? 1e9 : $rl / $rh}]
        lappend ratios $c [format %.3f $ratio]
        if {$ratio < $ratio_min && [dict get $res ok]} {
            dict set res ok 0
            dict set res reason [format "R ratio %.3f < %.3f at %s" $ratio $ratio_min $c]
        }
    }
    dict set res ratios $ratios
    lassign [solve_vc $t $s $lo $hi $w] vc_nom rmid
    dict set res vc_nom $vc_nom
    # nonlinearity: chord R over |v| <= the THD amplitude; tt against lin_max,
    # every corner against 3 lin_max (the spec's 1 % / 3 % THD rows scale alike);
    # score = worst nonlinearity / its limit over the corners
    set vpk [::ipqosc::spec::cond thd_vpk]
    set nl {}
    set score 0
    foreach c [dict get $in corners] {
        set x [::ipqosc::table::nonlin $t $s $c $vc_nom $vpk $w]
        lappend nl $c [format %.3f $x]
        set lim [expr {$c eq "tt" ? [dict get $in lin_max] : 3 * [dict get $in lin_max]}]
        set score [expr {max($score, $x / $lim)}]
        if {$x > $lim && [dict get $res ok]} {
            dict set res ok 0
            dict set res reason [format "nonlinearity %.3f > %.3f at %s" $x $lim $c]
        }
    }
    dict set res nonlin $nl
    dict set res score $score
    # width: R scales as 1/W at fixed L and ratio
    set k [expr {$rmid / $rt}]
    lassign $w un up
    set wn [expr {$k * $un}]
    set wp [expr {$k * $up}]
    dict set res wn $wn
    dict set res wp $wp
    set wsmall [expr {$un > 0 && $up > 0 ? min($wn, $wp) : max($wn, $wp)}]
    if {[dict get $res ok]} {
        if {$wsmall < [dict get $in w_min]} {
            dict set res ok 0
            dict set res reason [format "needs W = %.3g um < w_min %.3g um (R target %.4g ohm too high)" $wsmall [dict get $in w_min] $rt]
        } elseif {max($wn, $wp) > [dict get $in w_max]} {
            dict set res ok 0
            dict set res reason [format "needs W = %.3g um > w_max %.3g um (R target %.4g ohm too low)" [expr {max($wn,$wp)}] [dict get $in w_max] $rt]
        }
    }
    dict set res area [expr {($wn + $wp) * [dict get $in l_res]}]
    return $res
}

# best_ratio --
#   For one structure, the pfet/nfet ratio (from wp_ratios) with the lowest
#   nonlinearity score among feasible ones (or the first infeasible result).
proc best_ratio {in t s rt} {
    set d [dict get $::ipqosc::table::structures $s]
    set rhos [expr {[llength [dict get $d n]] && [llength [dict get $d p]] ? [dict get $in wp_ratios] : {1}}]
    set best ""
    set first ""
    set all {}
    foreach rho $rhos {
        set e [evaluate $in $t $s $rt $rho]
        lappend all $e
        if {$first eq ""} { set first $e }
        if {[dict get $e ok] && ($best eq "" || [dict get $e score] < [dict get $best score])} { set best $e }
    }
    if {$best eq ""} {
        # report the ratio that came closest (lowest score)
        set best $first
        foreach e $all { if {[dict get $e score] < [dict get $best score]} { set best $e } }
    }
    dict set best tried [lmap e $all {list [dict get $e rho] [format %.3f [dict get $e score]] [dict get $e ok]}]
    return $best
}

# refine --
#   Correct the table's width scaling by simulation: AC of the sized pair (the
#   netlist's device lines, fingers included) with the MiM array at tt, then
#   W <- W f0 / f_c (f_c ~ 1/(R C), R ~ 1/W), twice.
# Arguments:
#   res    mosres_pair params; pole: pole params; rundir
# Results:
#   list {res-params-with-refined-widths {f_c wn wp f_c wn wp}}: f_c at tt
#   measured with the widths of each iteration
proc refine {res pole rundir} {
    set f0 [dict get $pole f0_target]
    set fc 0
    set fcs {}
    for {set it 0} {$it < 2} {incr it} {
        set d [::ipqosc::util::rundir [file join $rundir refine$it]]
        set c [::ipqosc::spec::corner tt]
        set t "* ipqosc size: width refinement at tt\n"
        append t ".include [::ipqosc::util::models [dict get $c mos]]\n.temp [dict get $c temp]\n"
        append t "Vavdd avdd 0 [::ipqosc::spec::cond vdd]\nVagnd agnd 0 [::ipqosc::spec::cond agnd]\nVavss avss 0 0\n"
        append t "Vvc vc 0 [dict get $pole vc_nom]\nEvcb vcb 0 avdd vc 1\n"
        foreach line [split [::ipqosc::cell::call mosres_pair netlist $res] \n] {
            if {[string match XM* $line]} { append t $line \n }
        }
        set n [expr {[dict get $pole cap_nx] * [dict get $pole cap_ny]}]
        append t "XC1 node avss [dict get $pole cap] W=[dict get $pole cap_w] L=[dict get $pole cap_l] m=$n\n"
        append t "Iin 0 node dc 0 ac 1\n"
        append t ".control\n[ac_fc fc]echo RESULT fc \$&fc\n.endc\n.end\n"
        ::ipqosc::util::atomic_write [file join $d refine.spice] $t
        set log [::ipqosc::util::ngspice $d refine.spice]
        if {![regexp -line {^RESULT fc (\S+)} $log -> fc] || ![string is double -strict $fc]} {
            fail "width refinement failed (see $d)"
        }
        lappend fcs $fc [dict get $res wn] [dict get $res wp]
        set k [expr {$f0 / $fc}]
        foreach {w nf} {wn nfn wp nfp} {
            set wf [::ipqosc::size::snap [expr {[dict get $res $w] * $k / [dict get $res $nf]}]]
            dict set res $w [::ipqosc::size::snap [expr {$wf * [dict get $res $nf]}]]
        }
    }
    return [list $res $fcs]
}

# size --
#   Size the pole: pick the feasible structure with the least gate area.
# Arguments:
#   in   input dict (inputs::read)
# Results:
#   dict {params {mosres_pair <params> <cell> <params>} report <lines> pred <per corner> evals <structures>}
#   one-line error when no structure fits
proc size {in rundir} {
    set t [::ipqosc::table::load [dict get $in table]]
    lassign [::ipqosc::table::grid $t] ts tc tv
    foreach c [dict get $in corners] {
        if {$c ni $tc} { fail "table [dict get $in table] has no corner $c (rerun: ipqosc table)" }
    }
    lassign [dict get $in vc_span] lo hi
    if {$lo < [lindex $tv 0] || $hi > [lindex $tv end]} { fail "vc_span {$lo $hi} lies outside the table's vc grid" }
    set f0 [dict get $in f0]
    set c [dict get $in c]
    set rt [::ipqosc::size::r_target $f0 $c]
    set evals {}
    set best ""
    foreach s [dict get $in structures] {
        if {$s ni $ts} { fail "table has no structure $s (rerun: ipqosc table)" }
        set e [best_ratio $in $t $s $rt]
        lappend evals $e
        if {[dict get $e ok] && ($best eq "" || [dict get $e area] < [dict get $best area])} { set best $e }
    }
    if {$best eq ""} {
        set why [join [lmap e $evals {format "%s: %s" [dict get $e structure] [dict get $e reason]}] "; "]
        fail [format "infeasible: no MOS-resistor structure gives R = %.4g ohm (f0 = %.4g Hz, C = %.4g F) -- %s" $rt $f0 $c $why]
    }
    if {[dict get $best structure] ne "pair_lvt"} {
        fail "structure [dict get $best structure] was chosen but only pair_lvt has a layout generator"
    }
    set l [::ipqosc::size::snap [dict get $in l_res]]
    set wfmax [dict get $in w_finger_max]
    set wn [dict get $best wn]
    set wp [dict get $best wp]
    set nfn [expr {int(ceil($wn / $wfmax - 1e-9))}]
    set nfp [expr {int(ceil($wp / $wfmax - 1e-9))}]
    # total widths snap so that each finger lies on the grid
    set wn [::ipqosc::size::snap [expr {[::ipqosc::size::snap [expr {$wn / $nfn}]] * $nfn}]]
    set wp [::ipqosc::size::snap [expr {[::ipqosc::size::snap [expr {$wp / $nfp}]] * $nfp}]]
    set res [dict create cell mosres_pair pins {node agnd vc vcb avdd avss} \
        nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt \
        wn $wn ln $l nfn $nfn wp $wp lp $l nfp $nfp ndum [dict get $in ndum] wp_ratio [dict get $best rho]]
    set capd [::ipqosc::size::cap $c [dict get $in cap_w_max]]
    set pole [dict create cell [dict get $in cell] pins {node agnd vc vcb avdd avss} res mosres_pair \
        cap sky130_fd_pr__cap_mim_m3_1 {*}$capd \
        vc_lo $lo vc_hi $hi vc_nom [dict get $best vc_nom] r_target [format %.1f $rt] \
        c_target $c f0_target $f0 table [::ipqosc::size::rel_path [dict get $in table]]]
    # width refinement by simulation at tt (table unit widths differ from the sized fingers)
    lassign [refine $res $pole $rundir] res fcs
    set wn [dict get $res wn]
    set wp [dict get $res wp]
    # predicted f_c per corner from the table: 1/(2 pi R_c(vc_nom) C_c)
    set pred {}
    set n [expr {[dict get $capd cap_nx] * [dict get $capd cap_ny]}]
    foreach cn [dict get $in corners] {
        set cc [::ipqosc::size::mim_c [dict get $capd cap_w] [dict get $capd cap_l] $n [dict get [::ipqosc::spec::corner $cn] cap]]
        set rc [::ipqosc::table::r $t pair_lvt $cn [dict get $best vc_nom] [list $wn $wp]]
        lappend pred $cn [dict create r $rc c $cc fc [expr {1.0 / (2 * acos(-1) * $rc * $cc)}]]
    }
    set rep {}
    lappend rep "# mosc_pole sizing report (ipqosc size)"
    lappend rep ""
    lappend rep [format "Target: f0 = %.4g MHz, C = %.4g pF -> R = 1/(2 pi f0 C) = %.1f ohm; VC window %s..%s V." \
        [expr {$f0/1e6}] [expr {$c*1e12}] $rt $lo $hi]
    lappend rep ""
    lappend rep "| structure | feasible | Wp/Wn | R(vc_lo)/R(vc_hi) per corner | nonlinearity at 200 mV per corner | Wn, Wp um | reason |"
    lappend rep "|---|---|---|---|---|---|---|"
    foreach e $evals {
        lappend rep [format "| %s | %s | %s | %s | %s | %s | %s |" [dict get $e structure] [expr {[dict get $e ok] ? "yes" : "no"}] [dict get $e rho] \
            [expr {[dict exists $e ratios] ? [dict get $e ratios] : "-"}] \
            [expr {[dict exists $e nonlin] ? [dict get $e nonlin] : "-"}] \
            [expr {[dict exists $e wn] ? [format "%.3g, %.3g" [dict get $e wn] [dict get $e wp]] : "-"}] [dict get $e reason]]
    }
    lappend rep ""
    lappend rep [format "Chosen: %s, vc_nom = %s V (R at the geometric middle of the window), Wn = %s um (nf %d), Wp = %s um (nf %d), L = %s um, %d dummy each side." \
        [dict get $best structure] [dict get $best vc_nom] $wn $nfn $wp $nfp $l [dict get $in ndum]]
    lassign $fcs fa wna wpa fb wnb wpb
    lappend rep [format "Refinement by simulation at tt (AC of the sized pair, fingers included, with the MiM array; W <- W f0/f_c): Wn %s / Wp %s um (table) gave f_c = %.4g MHz; Wn %s / Wp %s um gave %.4g MHz; final Wn %s / Wp %s um." \
        $wna $wpa [expr {$fa / 1e6}] $wnb $wpb [expr {$fb / 1e6}] $wn $wp]
    lappend rep [format "MiM: %d x %d units of %s x %s um = %.4g pF (nominal model)." [dict get $capd cap_nx] [dict get $capd cap_ny] \
        [dict get $capd cap_w] [dict get $capd cap_l] [expr {[::ipqosc::size::mim_c [dict get $capd cap_w] [dict get $capd cap_l] $n] * 1e12}]]
    lappend rep ""
    lappend rep "| corner | R table (ohm) | C model (pF) | predicted f_c (MHz) |"
    lappend rep "|---|---|---|---|"
    foreach {cn p} $pred {
        lappend rep [format "| %s | %.1f | %.4g | %.4g |" $cn [dict get $p r] [expr {[dict get $p c]*1e12}] [expr {[dict get $p fc]/1e6}]]
    }
    return [dict create params [dict create mosres_pair $res [dict get $pole cell] $pole] report $rep pred $pred evals $evals]
}

# netlist --
#   One oscillator pole: mosres_pair node-agnd in parallel with the MiM
#   array node-avss (top plate node, bottom plate avss).
proc netlist {p} {
    dict with p {}
    set num ::ipqosc::netlist::num
    set n [expr {$cap_nx * $cap_ny}]
    set t "* $cell -- one oscillator pole: MOS resistor node-agnd || MiM node-avss (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/$cell/$cell.params\n"
    append t ".include ../$res/$res.spice\n"
    append t ".subckt $cell node agnd vc vcb avdd avss\n"
    append t "XR node agnd vc vcb avdd avss $res\n"
    append t "XC1 node avss $cap W=[$num $cap_w] L=[$num $cap_l] m=$n\n"
    append t ".ends $cell\n"
    return $t
}
