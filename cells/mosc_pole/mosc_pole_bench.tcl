# mosc_pole_bench.tcl -- the benches of one oscillator pole and the rules
# that turn their measurements into spec figures (sourced by
# ::ipqosc::cell::load into ::ipqosc::cells::mosc_pole): DC (R by slope,
# window ratio, R against the rail), AC (f_c, R at 1 kHz), TRAN (THD at the
# stated amplitude, f_c from a step) and a fixed-seed Monte Carlo.
package require ipqosc::bench
package require ipqosc::table

# the row sign-off stores the cell's bounding-box area in (um^2)
variable area_row pole.area

# ac_fc --
#   Control lines of the AC measurement shared by the benches and the
#   sizing refinement: 1 A AC into node, R_ac and the -3 dB frequency.
# Arguments:
#   name   vector the -3 dB frequency is measured into
proc ac_fc {name} {
    set t "ac dec 200 1e3 1e9\n"
    append t "* |Z| = |v(node)| / 1 A; R_ac = |Z(1 kHz)| (C impedance there is > 1000 R); f_c where |Z| = R_ac / sqrt(2)\n"
    append t "let z = mag(v(node))\nlet r_ac = z\[0\]\nlet zc = r_ac / sqrt(2)\n"
    append t "meas ac $name when z=\$&zc fall=1\n"
    return $t
}

# supplies --
#   Common bench part: supplies from corner.spice and the control voltages
#   as the calibration DAC makes them (spec/milestone.md): referred to agnd,
#   vc = agnd + vov, vcb = avdd - vc = agnd - vov, so R depends on vov only
#   and not on the rail. Ideal sources (bench only), each through an ammeter.
# Arguments:
#   vov   vc - agnd (the pole's vc at the nominal rail less the nominal agnd)
proc supplies {vov} {
    set t [::ipqosc::bench::rails]
    append t "* vc = agnd + vov, vcb = avdd - vc; measured through Vmc, Vmcb\n"
    append t "Vvc vcs agnd [format %.4f $vov]\nVmc vcs vc 0\n"
    append t "Evcb vcbs 0 avdd vc 1\nVmcb vcbs vcb 0\n"
    return $t
}

# vov --  vc - agnd at the nominal rail (spec/conditions.tsv agnd).
proc vov {vc} {
    return [expr {$vc - [::ipqosc::spec::cond agnd]}]
}

# agnd_op --
#   Control lines that read this corner's agnd from an operating point
#   (the bench text is shared by every corner; corner.spice sets the rail).
proc agnd_op {} {
    set t "op\nlet ag = v(agnd)\nlet vdd0 = v(avdd)\nlet vsa = ag - 0.01\nlet vsb = ag + 0.01\n"
    append t "set agv = \$&ag\nset vdd0v = \$&vdd0\nset vsav = \$&vsa\nset vsbv = \$&vsb\n"
    append t "* later vectors go to the const plot, seen from every analysis' plot\nsetplot const\n"
    return $t
}

# benches --
#   The four benches of a pole cell (the bench stage adds the by-hand line).
# Arguments:
#   p   the pole's params dict (vc_lo vc_nom vc_hi f0_target ...)
# Results:
#   dict analysis -> deck text
proc benches {p} {
    set cell [dict get $p cell]
    set vlo [dict get $p vc_lo]
    set vnom [dict get $p vc_nom]
    set vhi [dict get $p vc_hi]
    set f0 [dict get $p f0_target]
    set out [dict create]

    # --- DC: R by slope, window ratio; R against the rail
    set t "* ${cell}_tb-dc -- R by DC slope at vc_lo, vc_nom, vc_hi; R against avdd +-10 % (written by ipqosc bench)\n"
    append t [supplies [vov $vnom]]
    append t "Vn node 0 {agnd}\nX1 node agnd vc vcb avdd avss $cell\n"
    append t ".control\n"
    append t "* this corner's agnd (corner.spice), and the sweep agnd +- 10 mV\n"
    append t [agnd_op]
    append t "* R = -(v2 - v0) / (i(vn)2 - i(vn)0): i(vn) is the current out of the DUT's node pin\n"
    foreach {name v} [list lo $vlo nom $vnom hi $vhi] {
        append t "* vov = [format %.4f [vov $v]] V, held at or below the rail: vc = agnd + vov <= avdd\n"
        append t "let vovc = [format %.4f [vov $v]]\nif vovc > \$agv\n  let vovc = \$agv\nend\nset vovcv = \$&vovc\n"
        append t "alter vvc dc=\$vovcv\n"
        append t "dc vn \$vsav \$vsbv 0.01\n"
        append t "let r_$name = -(v(node)\[2\] - v(node)\[0\]) / (i(vn)\[2\] - i(vn)\[0\])\n"
        append t "echo RESULT r_$name \$&r_$name\nset r_${name}v = \$&r_$name\n"
    }
    append t "* R against the rail at vc_nom: avdd and agnd scaled by 0.9 (m) and 1.1 (p), agnd = avdd/2;\n"
    append t "*   dr_<m|p>_vov = R/R_nom - 1 in %, vc - agnd held (the DAC as designed)\n"
    append t "*   dr_<m|p>_vc  = R/R_nom - 1 in %, vc held at its absolute value\n"
    append t "*   dr_<m|p>_x   = R/R_nom - 1 in %, vc held at the same fraction of avdd (ratiometric DAC)\n"
    set v0 [format %.4f [vov $vnom]]
    foreach {tag f} {m 0.9 p 1.1} {
        append t "setplot const\nlet vdds = \$vdd0v * $f\nlet ags = \$agv * $f\nlet vsa = ags - 0.01\nlet vsb = ags + 0.01\n"
        append t "let vov_vc = \$agv + $v0 - ags\nlet vov_x = (\$agv + $v0) / \$vdd0v * vdds - ags\n"
        append t "set vov_vcv = \$&vov_vc\nset vov_xv = \$&vov_x\nset vsav2 = \$&vsa\nset vsbv2 = \$&vsb\n"
        append t "alter vavdd dc=\$&vdds\nalter vagnd dc=\$&ags\n"
        foreach {kind v} [list vov $v0 vc \$vov_vcv x \$vov_xv] {
            append t "alter vvc dc=$v\ndc vn \$vsav2 \$vsbv2 0.01\n"
            append t "let dr_${tag}_$kind = (-(v(node)\[2\] - v(node)\[0\]) / (i(vn)\[2\] - i(vn)\[0\]) / \$r_nomv - 1) * 100\n"
            append t "echo RESULT dr_${tag}_$kind \$&dr_${tag}_$kind\n"
        }
    }
    append t ".endc\n.end\n"
    dict set out dc $t

    # --- AC: f_c at -3 dB under current drive; R from |Z| at 1 kHz
    set t "* ${cell}_tb-ac -- f_c (AC, -3 dB, current drive) and R from |Z(1 kHz)| (written by ipqosc bench)\n"
    append t [supplies [vov $vnom]]
    append t "Iin 0 node dc 0 ac 1\nX1 node agnd vc vcb avdd avss $cell\n"
    append t ".control\n"
    append t [ac_fc fc_ac]
    append t "echo RESULT r_ac \$&r_ac\necho RESULT fc_ac \$&fc_ac\n"
    append t ".endc\n.end\n"
    dict set out ac $t

    # --- TRAN: THD at vpk (amplitude set by passes), coherent DFT vs ngspice fourier; step time constant
    set vpk [::ipqosc::spec::cond thd_vpk]
    set np [::ipqosc::spec::cond thd_periods]
    set ns [::ipqosc::spec::cond thd_settle]
    set npass [::ipqosc::spec::cond thd_passes]
    set istep [::ipqosc::spec::cond step_amp]
    set spp 256
    set t "* ${cell}_tb-tran -- THD of the node at $vpk V peak and f_c; f_c from the step time constant (written by ipqosc bench)\n"
    append t [supplies [vov $vnom]]
    append t "* X1: sine current drive (amplitude and frequency set in .control from an AC run)\n"
    append t "Isin 0 node dc 0 ac 1 sin(0 1e-6 $f0)\nX1 node agnd vc vcb avdd avss $cell\n"
    append t "* X2: current step $istep A at 100 ns, 0.1 ns edge\n"
    append t "Istep 0 node2 pwl(0 0 100n 0 100.1n $istep)\nX2 node2 agnd vc vcb avdd avss $cell\n"
    append t ".options reltol=1e-5 vntol=1e-7 abstol=1e-13\n"
    append t ".control\n"
    append t "* this corner's agnd (corner.spice)\n"
    append t [agnd_op]
    append t "* 1) f_c and |Z(f_c)| of this corner from AC; the first pass drives i0 = vpk / |Z(f_c)|\n"
    append t [ac_fc fc]
    append t "let i0 = $vpk / zc\n"
    append t "* keep the AC figures as variables: vectors stay in the AC plot once tran runs\n"
    append t "set fcv = \$&fc\nset i0v = \$&i0\n"
    append t "let tper = 1 / fc\nlet tstep = tper / $spp\nlet tstop = [expr {$ns + $np}] * tper\n"
    append t "set tstepv = \$&tstep\nset tstopv = \$&tstop\n"
    append t "* 2) $npass passes (a count, not a tolerance): each drives i0, measures the fundamental's amplitude h1\n"
    append t "*    of the node, and scales i0 by vpk / h1 for the next, so the last pass is at vpk (the device is\n"
    append t "*    nonlinear: the small-signal |Z| alone gives a few % less). The last pass's figures are stored.\n"
    append t "repeat $npass\n"
    append t "  alter @isin\[sin\] = \[ 0 \$i0v \$fcv \]\n"
    append t "  tran \$tstepv \$tstopv 0 \$tstepv\n"
    append t "  * step response: v = agnd + I R (1 - exp(-t/tau)); tau at 1 - 1/e of the final step, f_c_step = 1/(2 pi tau)\n"
    append t "  let vfin = v(node2)\[length(v(node2)) - 1\]\n"
    append t "  let v63 = \$agv + (vfin - \$agv) * (1 - exp(-1))\n"
    append t "  meas tran t63 when v(node2)=\$&v63 rise=1\n"
    append t "  let tau = t63 - 100.05e-9\n  let fc_step = 1 / (2 * pi * tau)\n  set fc_stepv = \$&fc_step\n"
    append t "  * THD by coherent DFT (see below), on the same pass\n"
    append t "  linearize v(node)\n"
    append t "  let x0 = [expr {$ns * $spp}]\n  let x1 = x0 + [expr {$np * $spp}] - 1\n"
    append t "  let x = v(node)\[x0,x1\] - \$agv\n"
    append t [::ipqosc::bench::thd_dft x $np $spp "  "]
    append t "  echo PASS i0 \$i0v amplitude \$&h1 thd \$&thd_dft\n"
    append t "  set h1v = \$&h1\n  set thdv = \$&thd_dft\n  set i0last = \$i0v\n"
    append t "  let i0n = \$i0v * $vpk / h1\n  set i0v = \$&i0n\n"
    append t "end\n"
    append t "* 3) THD by ngspice fourier of the last pass (its last period, harmonics 2..9)\n"
    append t "fourier \$fcv v(node)\n"
    append t "echo RESULT fc \$fcv\necho RESULT i0 \$i0last\necho RESULT fc_step \$fc_stepv\n"
    append t "echo RESULT thd_dft \$thdv\necho RESULT vpk \$h1v\n"
    append t ".endc\n.end\n"
    dict set out tran $t

    # --- MC: mismatch sigma of R, two instances, fixed seed
    set runs [::ipqosc::spec::cond mc_runs]
    set seed [::ipqosc::spec::cond mc_seed]
    set t "* ${cell}_tb-mc -- R mismatch sigma, $runs-run fixed-seed Monte Carlo (mismatch section) (written by ipqosc bench)\n"
    append t [supplies [vov $vnom]]
    append t "Vn node 0 {agnd}\n"
    append t "Vm1 node n1 0\nX1 n1 agnd vc vcb avdd avss $cell\n"
    append t "Vm2 node n2 0\nX2 n2 agnd vc vcb avdd avss $cell\n"
    append t ".control\n"
    append t "* per run n: R_j = -(0.02 V) / (i(vm_j)(+10 mV) - i(vm_j)(-10 mV)), printed per run (mcr1_n, mcr2_n);\n"
    append t "*   the figure rules take the statistics over the runs (derive)\n"
    append t [agnd_op]
    append t "setseed $seed\n"
    append t "let n = 0\n"
    append t "while n < $runs\n  mc_source\n  set nv = \$&n\n  dc vn \$vsav \$vsbv 0.01\n"
    append t "  let r1 = 0.02 / (i(vm1)\[2\] - i(vm1)\[0\])\n  let r2 = 0.02 / (i(vm2)\[2\] - i(vm2)\[0\])\n"
    append t "  echo RESULT mcr1_\$nv \$&r1\n  echo RESULT mcr2_\$nv \$&r2\n"
    append t "  destroy all\n  setplot const\n  let n = n + 1\nend\n"
    append t "echo RESULT mm_runs \$&n\n"
    append t ".endc\n.end\n"
    dict set out mc $t
    return $out
}

# figures --
#   The spec figures of a pole, each from the raw measurements of one or
#   more benches: {row corners analyses formula}. corners: tt (the tt run
#   only), all, or mc (the Monte Carlo, stored at tt). The formula is an
#   expr over the raw names ($name), stated here once:
#     r_nom (kohm); r_ratio = R(vc_lo) / R(vc_hi);
#     r_vdd = the worst |R/R_nom - 1| in % of avdd -10 % and +10 %, vc - agnd held (the design);
#     r_vdd{m,p}_{vc,x}: the same, signed, with vc held absolute / ratiometric (info);
#     fc = f_c (AC -3 dB) in MHz; fc_step = 1/(2 pi tau) of the step in MHz (independent of the sizing's AC);
#     xchk_r = |R_ac(1 kHz) / R_dc - 1| in %;
#     xchk_fc_table = |f_c / (1/(2 pi R_table C_model)) - 1| in % (fc_table from the sizing's table);
#     xchk_fc_step = |f_c,step / f_c,ac - 1| in %;
#     thd = coherent-DFT THD in %; thd_amp = the amplitude it was measured at, mV;
#     xchk_thd = THD_fourier / THD_dft;
#     r_mismatch = sigma(R1)/mean(R1) in % (mm_sigma1: the first instance, the sigma the first milestone
#       takes as sigma_r; mc_stats computes the second's, mm_sigma2, which no row reads: the two estimate one device's
#       sigma, 30 runs each, about 13 % apart at 1 sigma); xchk_mm = sigma_pair / sigma_single (derive: mc_stats).
variable figures {
    pole.r_nom          tt  dc      {$r_nom / 1e3}
    pole.r_ratio        all dc      {$r_lo / $r_hi}
    pole.r_vdd          all dc      {worst(abs($dr_m_vov), abs($dr_p_vov))}
    pole.r_vddm_vc      all dc      {$dr_m_vc}
    pole.r_vddp_vc      all dc      {$dr_p_vc}
    pole.r_vddm_x       all dc      {$dr_m_x}
    pole.r_vddp_x       all dc      {$dr_p_x}
    pole.fc             tt  ac      {$fc_ac / 1e6}
    pole.fc_corner      all ac      {$fc_ac / 1e6}
    pole.xchk_r         all {ac dc} {abs($r_ac / $r_nom - 1) * 100}
    pole.xchk_fc_table  all ac      {abs($fc_ac / $fc_table - 1) * 100}
    pole.fc_step        tt  tran    {$fc_step / 1e6}
    pole.xchk_fc_step   all {tran ac} {abs($fc_step / $fc_ac - 1) * 100}
    pole.thd_tt         tt  tran    {$thd_dft}
    pole.thd            all tran    {$thd_dft}
    pole.thd_amp        all tran    {$vpk * 1e3}
    pole.xchk_thd       all tran    {$thd_four / $thd_dft}
    pole.r_mismatch     mc  mc      {$mm_sigma1}
    pole.xchk_mm        mc  mc      {$mm_pair / $mm_sigma1}
}

# derive --
#   Figures computed from the measurements and the sizing's table:
#   fc_table = 1/(2 pi R_table C_model): R from the table the sizing read
#   (params key table), R_unit(vc_nom)/W by log interpolation; C from the MiM
#   model at this corner. A failure is the AC bench's error for its rows.
# Arguments:
#   p       the pole's params
#   corner  the corner (mc: nothing to add)
#   raw     the corner's raw measurements
# Results:
#   raw with fc_table (or _err:ac) added
proc derive {p corner raw} {
    if {$corner eq "mc"} { return [mc_stats $raw] }
    if {![dict exists $raw fc_ac]} { return $raw }
    if {[catch {
        set rp [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $p res] [dict get $p res].params]]
        set n [expr {[dict get $p cap_nx] * [dict get $p cap_ny]}]
        set t [::ipqosc::table::load [::ipqosc::size::table_path $p]]
        set cc [::ipqosc::size::mim_c [dict get $p cap_w] [dict get $p cap_l] $n [dict get [::ipqosc::spec::corner $corner] cap]]
        set rt [::ipqosc::table::r $t pair_lvt $corner [dict get $p vc_nom] [list [dict get $rp wn] [dict get $rp wp]]]
        dict set raw fc_table [expr {1.0 / (2 * acos(-1) * $rt * $cc)}]
    } err]} {
        dict set raw _err:ac "table: $err"
    }
    return $raw
}

# mc_stats --
#   The Monte Carlo's runs (mcr1_<n>, mcr2_<n>: R of the two instances) into
#   the rows' names, each in %: mm_sigma1 = sigma(R1)/mean(R1), mm_sigma2 =
#   sigma(R2)/mean(R2), mm_pair = sigma(R1 - R2)/mean(R1)/sqrt(2) (an
#   estimator of the single device's sigma independent of the means), the
#   sample sigma over the runs. Fewer runs than spec/conditions.tsv's
#   mc_runs, or a run without a number: every name is that failure.
proc mc_stats {raw} {
    set runs [::ipqosc::spec::cond mc_runs]
    set names {mm_sigma1 mm_sigma2 mm_pair}
    if {"mc" ni [dict get $raw _ran]} { return $raw }
    set why [expr {[dict exists $raw _err:mc] ? ": [dict get $raw _err:mc]" : ""}]
    set bad ""
    if {![dict exists $raw mm_runs] || int([dict get $raw mm_runs]) < $runs} {
        set bad "the Monte Carlo ran [expr {[dict exists $raw mm_runs] ? [dict get $raw mm_runs] : {no count of}}] runs of $runs$why"
    }
    set r1 {}; set r2 {}
    for {set i 0} {$bad eq "" && $i < $runs} {incr i} {
        foreach j {1 2} {
            if {![dict exists $raw mcr${j}_$i] || ![::ipqosc::spec::finite [dict get $raw mcr${j}_$i]]} {
                set bad "run $i: no number for mcr${j}_$i$why"
                break
            }
            lappend r$j [dict get $raw mcr${j}_$i]
        }
    }
    if {$bad ne ""} {
        foreach nm $names { dict set raw $nm [::ipqosc::spec::failure $bad] }
        return $raw
    }
    set sd {{xs} {
        set m [expr {[::tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set ss 0
        foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
        return [list $m [expr {sqrt($ss / ([llength $xs] - 1))}]]
    }}
    lassign [apply $sd $r1] m1 s1
    lassign [apply $sd $r2] m2 s2
    lassign [apply $sd [lmap a $r1 b $r2 {expr {$a - $b}}]] - sp
    dict set raw mm_sigma1 [expr {$s1 / $m1 * 100}]
    dict set raw mm_sigma2 [expr {$s2 / $m2 * 100}]
    dict set raw mm_pair [expr {$sp / $m1 / sqrt(2) * 100}]
    dict set raw mm_mean $m1
    return $raw
}

# cross --
#   Rows that compare stages: pex_fc_dev = |f_c,pex / f_c,sch - 1| in % at tt.
# Arguments:
#   stage    the stage just simulated
#   figures  its figures (dict "id stage corner" -> value)
#   results  the stored results of the cell
# Results:
#   dict of the comparing rows' figures
proc cross {stage figures results} {
    set out [dict create]
    if {$stage ne "pex"} { return $out }
    set ks [list pole.fc sch tt]
    set kp [list pole.fc pex tt]
    if {[dict exists $results $ks] && [dict exists $figures $kp]} {
        dict set out [list pole.pex_fc_dev pex tt] [expr {abs([dict get $figures $kp] / [dict get $results $ks] - 1) * 100}]
    }
    return $out
}
