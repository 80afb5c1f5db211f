# bench.tcl -- bench generator and runner for the pole cell: ngspice benches
# named <cell>_tb-<analysis>, measurements inside each .control block, one
# run folder per job, results held against spec/spec.tsv.
package require Tcl 8.6
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::size
package require ipqosc::netlist
package require ipqosc::table
package provide ipqosc::bench 0.1

namespace eval ::ipqosc::bench {
    namespace import ::ipqosc::util::fail
    # Analyses, in the order they are written and run.
    variable analyses {dc ac tran mc}
}

# ::ipqosc::bench::corner_text --
#   corner.spice for one run folder: MOS section, the MiM corner laid over
#   it, temperature and the supply parameters (all from spec/).
# Arguments:
#   corner  corner name, or "mc" for the mismatch Monte Carlo (spec mc_lib at tt)
proc ::ipqosc::bench::corner_text {corner} {
    set lib [::ipqosc::util::modellib]
    if {$corner eq "mc"} {
        set c [::ipqosc::spec::corner tt]
        set mos [::ipqosc::spec::cond mc_lib]
    } else {
        set c [::ipqosc::spec::corner $corner]
        set mos [dict get $c mos]
    }
    set capfile [file join [file dirname $lib] continuous parameters_cap_[dict get $c cap].spice]
    set t "* corner $corner: MOS [dict get $c mos] ($mos), MiM [dict get $c cap], [dict get $c temp] C, avdd [dict get $c vdd] V (spec/corners.tsv)\n"
    append t "* section $mos of [file tail $lib], less its legacy discrete models (util::models)\n"
    append t ".include [::ipqosc::util::models $mos]\n"
    append t ".include $capfile\n"
    append t ".temp [dict get $c temp]\n"
    append t ".param vdd=[dict get $c vdd] agnd=[format %.4g [dict get $c agnd]]\n"
    return $t
}

# ::ipqosc::bench::ac_fc --
#   Control lines of the AC measurement shared by the benches and the
#   sizing refinement: 1 A AC into node, R_ac and the -3 dB frequency.
# Arguments:
#   name   vector the -3 dB frequency is measured into
proc ::ipqosc::bench::ac_fc {name} {
    set t "ac dec 200 1e3 1e9\n"
    append t "* |Z| = |v(node)| / 1 A; R_ac = |Z(1 kHz)| (C impedance there is > 1000 R); f_c where |Z| = R_ac / sqrt(2)\n"
    append t "let z = mag(v(node))\nlet r_ac = z\[0\]\nlet zc = r_ac / sqrt(2)\n"
    append t "meas ac $name when z=\$&zc fall=1\n"
    return $t
}

# ::ipqosc::bench::supplies --
#   Common bench part: supplies from corner.spice and the control voltages
#   as the calibration DAC makes them (spec/milestone.md): referred to agnd,
#   vc = agnd + vov, vcb = avdd - vc = agnd - vov, so R depends on vov only
#   and not on the rail. Ideal sources (bench only), each through an ammeter.
# Arguments:
#   vov   vc - agnd (the pole's vc at the nominal rail less the nominal agnd)
proc ::ipqosc::bench::supplies {vov} {
    set t ".include corner.spice\n.include dut.spice\n"
    append t "Vavdd avdd 0 {vdd}\nVavss avss 0 0\nVagnd agnd 0 {agnd}\n"
    append t "* vc = agnd + vov, vcb = avdd - vc; measured through Vmc, Vmcb\n"
    append t "Vvc vcs agnd [format %.4f $vov]\nVmc vcs vc 0\n"
    append t "Evcb vcbs 0 avdd vc 1\nVmcb vcbs vcb 0\n"
    return $t
}

# ::ipqosc::bench::vov --  vc - agnd at the nominal rail (spec/conditions.tsv agnd).
proc ::ipqosc::bench::vov {vc} {
    return [expr {$vc - [::ipqosc::spec::cond agnd]}]
}

# ::ipqosc::bench::agnd_op --
#   Control lines that read this corner's agnd from an operating point
#   (the bench text is shared by every corner; corner.spice sets the rail).
proc ::ipqosc::bench::agnd_op {} {
    set t "op\nlet ag = v(agnd)\nlet vdd0 = v(avdd)\nlet vsa = ag - 0.01\nlet vsb = ag + 0.01\n"
    append t "set agv = \$&ag\nset vdd0v = \$&vdd0\nset vsav = \$&vsa\nset vsbv = \$&vsb\n"
    append t "* later vectors go to the const plot, seen from every analysis' plot\nsetplot const\n"
    return $t
}

# ::ipqosc::bench::thd_dft --
#   Control lines of the THD routine: coherent DFT of a vector holding np
#   whole periods of spp samples each (one routine for every bench, tested
#   on a signal of known distortion in bench.test).
#     a_h = 2 mean(x cos(2 pi h k / spp)), b_h likewise with sin;
#     h1 = sqrt(a_1^2 + b_1^2) (the fundamental's amplitude);
#     THD = sqrt(sum_{h=2..nh} (a_h^2 + b_h^2)) / h1 * 100 %
# Arguments:
#   x       vector name (signal less its mean point, e.g. agnd)
#   np spp  periods and samples per period in it
#   ind     indent of the lines
# Results:
#   the lines; they leave vectors h1 and thd_dft
proc ::ipqosc::bench::thd_dft {x np spp {ind ""}} {
    set nh [::ipqosc::spec::cond thd_nharm]
    set t "${ind}* THD by coherent DFT over $np whole periods, $spp samples per period:\n"
    append t "${ind}*   a_h = 2 mean(x cos(2 pi h k/$spp)), b_h likewise with sin, h1 = sqrt(a_1^2 + b_1^2);\n"
    append t "${ind}*   THD = sqrt(sum_{h=2..$nh} (a_h^2 + b_h^2)) / h1 * 100 %\n"
    append t "${ind}let k = vector([expr {$np * $spp}])\n${ind}let ph = 2 * pi * k / $spp\n"
    append t "${ind}let h1 = sqrt((2*mean($x*cos(ph)))^2 + (2*mean($x*sin(ph)))^2)\n"
    append t "${ind}let hsum = 0\n"
    for {set h 2} {$h <= $nh} {incr h} {
        append t "${ind}let hsum = hsum + (2*mean($x*cos($h*ph)))^2 + (2*mean($x*sin($h*ph)))^2\n"
    }
    append t "${ind}let thd_dft = sqrt(hsum) / h1 * 100\n"
    return $t
}

# ::ipqosc::bench::texts --
#   The four benches of a pole cell.
# Arguments:
#   p   the pole's params dict (vc_lo vc_nom vc_hi f0_target ...)
# Results:
#   dict analysis -> deck text
proc ::ipqosc::bench::texts {p} {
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
    append t [thd_dft x $np $spp "  "]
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
    append t "* per run: R_j = -(0.02 V) / (i(vm_j)(+10 mV) - i(vm_j)(-10 mV))\n"
    append t "* sigma_single = std(R1)/mean(R1); sigma_pair = std(R1 - R2)/mean(R1)/sqrt(2) (independent estimator)\n"
    append t [agnd_op]
    append t "setseed $seed\n"
    append t "let n = 0\nlet s1 = 0\nlet s2 = 0\nlet d1 = 0\nlet d2 = 0\n"
    append t "while n < $runs\n  mc_source\n  dc vn \$vsav \$vsbv 0.01\n"
    append t "  let r1 = 0.02 / (i(vm1)\[2\] - i(vm1)\[0\])\n  let r2 = 0.02 / (i(vm2)\[2\] - i(vm2)\[0\])\n"
    append t "  echo MCRUN \$&n \$&r1 \$&r2\n"
    append t "  let s1 = s1 + r1\n  let s2 = s2 + r1^2\n  let d1 = d1 + (r1 - r2)\n  let d2 = d2 + (r1 - r2)^2\n"
    append t "  let n = n + 1\nend\n"
    append t "let mean1 = s1 / n\n"
    append t "let mm_sigma = sqrt((s2 - s1^2 / n) / (n - 1)) / mean1 * 100\n"
    append t "let mm_pair = sqrt((d2 - d1^2 / n) / (n - 1)) / mean1 / sqrt(2) * 100\n"
    append t "echo RESULT mm_runs \$&n\necho RESULT mm_mean \$&mean1\n"
    append t "echo RESULT mm_sigma \$&mm_sigma\necho RESULT mm_pair \$&mm_pair\n"
    append t ".endc\n.end\n"
    dict set out mc $t
    # second line of each bench: how to run it by hand
    dict for {an t} $out {
        set i [string first \n $t]
        set how "* by hand: tclsh bin/ipqosc tb cells/$cell/${cell}_tb-$an.spice ?corner? (or: make tb TB=cells/$cell/${cell}_tb-$an.spice CORNER=..)\n"
        dict set out $an [string range $t 0 $i]$how[string range $t $i+1 end]
    }
    return $out
}

# ::ipqosc::bench::write --
#   Write cells/<cell>/<cell>_tb-<analysis>.spice from the cell's params.
# Results:
#   list of bench paths
proc ::ipqosc::bench::write {cell {root ""}} {
    if {$root eq ""} { set root [::ipqosc::util::path cells] }
    set p [::ipqosc::size::read_params [file join $root $cell $cell.params]]
    set files {}
    dict for {an text} [texts $p] {
        lappend files [::ipqosc::util::atomic_write [file join $root $cell ${cell}_tb-$an.spice] $text]
    }
    return $files
}

# ::ipqosc::bench::parse --
#   RESULT lines of a log -> dict name value; the THD that ngspice's
#   fourier printed -> thd_four.
proc ::ipqosc::bench::parse {log} {
    set r [dict create]
    foreach line [split $log \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {[string is double -strict $v]} { dict set r $k $v }
        }
        if {[regexp {THD:\s*([-0-9.eE+]+)\s*%} $line -> v]} { dict set r thd_four $v }
    }
    return $r
}

# ::ipqosc::bench::run --
#   Run the benches of a cell for one stage at the given corners (plus the
#   Monte Carlo at tt), each job in its own run folder.
# Arguments:
#   cell     pole cell name
#   stage    sch or pex
#   dut      netlist file holding the cell's subckt (schematic or extracted)
#   corners  corner names
#   rundir   parent folder (run/<cell>/<stage>)
#   jobs     concurrent ngspice runs
# Results:
#   dict corner -> dict of raw measurements (mc results under corner "mc")
proc ::ipqosc::bench::run {cell stage dut corners rundir {jobs 2} {analyses {dc ac tran mc}}} {
    set root [::ipqosc::util::path cells]
    set p [::ipqosc::size::read_params [file join $root $cell $cell.params]]
    set texts [texts $p]
    set duttext [::ipqosc::netlist::flat $dut]
    set runs {}
    set meta {}
    foreach an $analyses {
        set cs [expr {$an eq "mc" ? {mc} : $corners}]
        foreach c $cs {
            set d [::ipqosc::util::rundir [file join $rundir $c $an]]
            ::ipqosc::util::atomic_write [file join $d corner.spice] [corner_text $c]
            ::ipqosc::util::atomic_write [file join $d dut.spice] $duttext
            set deck ${cell}_tb-$an.spice
            ::ipqosc::util::atomic_write [file join $d $deck] [dict get $texts $an]
            lappend runs [list $d $deck]
            lappend meta [list $c $an $d]
        }
    }
    set logs [::ipqosc::util::parallel $runs $jobs]
    set out [dict create]
    foreach m $meta log $logs {
        lassign $m c an d
        set r [parse $log]
        set ran [expr {[dict exists $out $c _ran] ? [dict get $out $c _ran] : {}}]
        dict set out $c _ran [linsert $ran end $an]
        if {![dict size $r]} {
            # a bench that yields nothing is no crash: its rows FAIL with this reason
            set err [lsearch -inline -regexp [split $log \n] {(?i)error|not found|singular|timestep too small}]
            if {$err eq ""} { set err "no RESULT lines" }
            dict set out $c _err:$an "[string trim $err] (see $d)"
            continue
        }
        foreach {k v} $r { dict set out $c $k $v }
    }
    return $out
}

# ::ipqosc::bench::figure_rules --
#   The spec figures of a pole, each from the raw measurements of one or
#   more benches: {row corners analyses formula}. corners: tt (the tt run
#   only), all, or mc (the Monte Carlo, stored at tt). The formula is an
#   expr over the raw names ($name), stated here once:
#     r_nom (kohm); r_ratio = R(vc_lo) / R(vc_hi);
#     r_vdd = max |R/R_nom - 1| in % for avdd -10 %/+10 %, vc - agnd held (the design);
#     r_vdd{m,p}_{vc,x}: the same, signed, with vc held absolute / ratiometric (info);
#     fc = f_c (AC -3 dB) in MHz; fc_step = 1/(2 pi tau) of the step in MHz (independent of the sizing's AC);
#     xchk_r = |R_ac(1 kHz) / R_dc - 1| in %;
#     xchk_fc_table = |f_c / (1/(2 pi R_table C_model)) - 1| in % (fc_table from the sizing's table);
#     xchk_fc_step = |f_c,step / f_c,ac - 1| in %;
#     thd = coherent-DFT THD in %; thd_amp = the amplitude it was measured at, mV;
#     xchk_thd = THD_fourier / THD_dft;
#     r_mismatch = sigma(R)/mean(R) in %; xchk_mm = sigma_pair / sigma_single.
variable ::ipqosc::bench::figure_rules {
    pole.r_nom          tt  dc      {$r_nom / 1e3}
    pole.r_ratio        all dc      {$r_lo / $r_hi}
    pole.r_vdd          all dc      {max(abs($dr_m_vov), abs($dr_p_vov))}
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
    pole.r_mismatch     mc  mc      {$mm_sigma}
    pole.xchk_mm        mc  mc      {$mm_pair / $mm_sigma}
}

# ::ipqosc::bench::figure --
#   One figure by its formula from one corner's raw measurements.
# Arguments:
#   m        raw dict of the corner (name -> value, _err:<analysis> -> reason)
#   ans      analyses the row reads
#   formula  expr over $name
#   where    "<corner> (<stage>)" for the reasons
# Results:
#   the number, or a ::ipqosc::spec::failure naming the name that is
#   missing or not finite and the bench's own error
proc ::ipqosc::bench::figure {m ans formula where} {
    set vals [dict create]
    foreach name [lsort -unique [regexp -all -inline {\$\w+} $formula]] {
        set name [string range $name 1 end]
        if {![dict exists $m $name]} {
            set err ""
            foreach an $ans {
                if {[dict exists $m _err:$an]} { set err ": [dict get $m _err:$an]" }
            }
            return [::ipqosc::spec::failure "no $name from the [join $ans /] bench at $where$err"]
        }
        set v [dict get $m $name]
        if {![::ipqosc::spec::finite $v]} {
            return [::ipqosc::spec::failure "$name = $v from the [join $ans /] bench at $where"]
        }
        dict set vals $name $v
    }
    # the formula sees only the raw names it reads (no proc-local names)
    if {[catch {apply {{vals formula} {dict with vals {}; expr $formula}} $vals $formula} v] || ![::ipqosc::spec::finite $v]} {
        return [::ipqosc::spec::failure "[string trim $formula] gives no finite number at $where"]
    }
    return $v
}

# ::ipqosc::bench::figures --
#   Spec figures from raw measurements (formulas in figure_rules). A row
#   whose benches ran but yielded nothing, NaN or Inf is stored as a
#   failure with its reason (never a number, never a crash).
# Arguments:
#   cell   pole cell
#   stage  sch or pex
#   raw    dict from run
# Results:
#   dict "id stage corner" -> value
proc ::ipqosc::bench::figures {cell stage raw} {
    variable figure_rules
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set rp [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $p res] [dict get $p res].params]]
    set n [expr {[dict get $p cap_nx] * [dict get $p cap_ny]}]
    set f [dict create]
    dict for {c m} $raw {
        set ran [dict get $m _ran]
        if {$c ne "mc" && [dict exists $m fc_ac]} {
            # fc_table = 1/(2 pi R_table C_model): R from the table the sizing read (params key table),
            # R_unit(vc_nom)/W by log interpolation; C from the MiM model at this corner
            if {[catch {
                set t [::ipqosc::table::load [::ipqosc::size::table_path $p]]
                set cc [::ipqosc::size::mim_c [dict get $p cap_w] [dict get $p cap_l] $n [dict get [::ipqosc::spec::corner $c] cap]]
                set rt [::ipqosc::table::r $t pair_lvt $c [dict get $p vc_nom] [list [dict get $rp wn] [dict get $rp wp]]]
                dict set m fc_table [expr {1.0 / (2 * acos(-1) * $rt * $cc)}]
            } err]} {
                dict set m _err:ac "table: $err"
            }
        }
        foreach {id cs ans formula} $figure_rules {
            if {($cs eq "mc") != ($c eq "mc")} continue
            if {$cs eq "tt" && $c ne "tt"} continue
            set run 1
            foreach an $ans { if {$an ni $ran} { set run 0 } }
            if {!$run} continue
            set rc [expr {$c eq "mc" ? "tt" : $c}]
            dict set f [list $id $stage $rc] [figure $m $ans $formula "$c ($stage)"]
        }
    }
    return $f
}
