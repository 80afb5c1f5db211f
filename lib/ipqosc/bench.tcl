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
    append t ".lib $lib $mos\n"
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

    # --- DC: R by slope, window ratio, current drawn from vc/vcb; R against the rail
    set t "* ${cell}_tb-dc -- R by DC slope at vc_lo, vc_nom, vc_hi; current drawn from vc; R against avdd +-10 % (written by ipqosc bench)\n"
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
        if {$name eq "nom"} {
            append t "* current drawn from vc and vcb at node = agnd, nA (sources report current into their + pin)\n"
            append t "let ivc = max(abs(i(vmc)\[1\]), abs(i(vmcb)\[1\])) * 1e9\n"
            append t "echo RESULT ivc \$&ivc\n"
        }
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

    # --- TRAN: THD at vpk, coherent DFT vs ngspice fourier; step time constant
    set vpk [::ipqosc::spec::cond thd_vpk]
    set np [::ipqosc::spec::cond thd_periods]
    set ns [::ipqosc::spec::cond thd_settle]
    set nh [::ipqosc::spec::cond thd_nharm]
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
    append t "* 1) f_c and |Z(f_c)| of this corner from AC, so the sine gives $vpk V peak at f_c\n"
    append t [ac_fc fc]
    append t "* i0 = vpk / |Z(f_c)|\nlet i0 = $vpk / zc\n"
    append t "* keep the AC figures as variables: vectors stay in the AC plot once tran runs\n"
    append t "set fcv = \$&fc\nset i0v = \$&i0\n"
    append t "alter @isin\[sin\] = \[ 0 \$&i0 \$&fc \]\n"
    append t "let tper = 1 / fc\nlet tstep = tper / $spp\nlet tstop = [expr {$ns + $np}] * tper\n"
    append t "tran \$&tstep \$&tstop 0 \$&tstep\n"
    append t "* 2) step response: v = agnd + I R (1 - exp(-t/tau)); tau at 1 - 1/e of the final step, f_c_step = 1/(2 pi tau)\n"
    append t "let vfin = v(node2)\[length(v(node2)) - 1\]\n"
    append t "let v63 = \$agv + (vfin - \$agv) * (1 - exp(-1))\n"
    append t "meas tran t63 when v(node2)=\$&v63 rise=1\n"
    append t "let tau = t63 - 100.05e-9\nlet fc_step = 1 / (2 * pi * tau)\n"
    append t "echo RESULT fc \$fcv\necho RESULT i0 \$i0v\necho RESULT fc_step \$&fc_step\n"
    append t "* 3) THD by ngspice fourier (last period, harmonics 2..9)\n"
    append t "fourier \$fcv v(node)\n"
    append t "* 4) THD by coherent DFT over $np whole periods after $ns settling periods, $spp samples per period:\n"
    append t "*    a_h = 2 mean(x cos(2 pi h k/N')), b_h likewise with sin, N' = samples per period;\n"
    append t "*    THD = sqrt(sum_{h=2..$nh} (a_h^2 + b_h^2)) / sqrt(a_1^2 + b_1^2) * 100 %\n"
    append t "linearize v(node)\n"
    append t "let x0 = [expr {$ns * $spp}]\nlet x1 = x0 + [expr {$np * $spp}] - 1\n"
    append t "let x = v(node)\[x0,x1\] - \$agv\n"
    append t "let k = vector([expr {$np * $spp}])\nlet ph = 2 * pi * k / $spp\n"
    append t "let h1 = sqrt((2*mean(x*cos(ph)))^2 + (2*mean(x*sin(ph)))^2)\n"
    append t "let hsum = 0\n"
    for {set h 2} {$h <= $nh} {incr h} {
        append t "let hsum = hsum + (2*mean(x*cos($h*ph)))^2 + (2*mean(x*sin($h*ph)))^2\n"
    }
    append t "let thd_dft = sqrt(hsum) / h1 * 100\nlet vpk_meas = h1\n"
    append t "echo RESULT thd_dft \$&thd_dft\necho RESULT vpk \$&vpk_meas\n"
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
        if {![dict size $r]} {
            set err [lsearch -inline -regexp [split $log \n] {(?i)error}]
            fail "bench $an at $c ($stage) gave no results: $err (see $d)"
        }
        foreach {k v} $r { dict set out $c $k $v }
    }
    return $out
}

# ::ipqosc::bench::figures --
#   Spec figures from raw measurements (formulas stated per row).
# Arguments:
#   cell   pole cell
#   stage  sch or pex
#   raw    dict from run
#   tfile  MOS-resistor table for the table cross-check
# Results:
#   dict "id stage corner" -> value
proc ::ipqosc::bench::figures {cell stage raw tfile} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set rp [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $p res] [dict get $p res].params]]
    set t [::ipqosc::table::load $tfile]
    set n [expr {[dict get $p cap_nx] * [dict get $p cap_ny]}]
    set f [dict create]
    dict for {c m} $raw {
        if {$c eq "mc"} {
            # pole.r_mismatch = sigma(R)/mean(R) in %; xchk_mm = sigma_pair / sigma_single
            dict set f [list pole.r_mismatch $stage tt] [dict get $m mm_sigma]
            dict set f [list pole.xchk_mm $stage tt] [expr {[dict get $m mm_pair] / [dict get $m mm_sigma]}]
            continue
        }
        set k [list $stage $c]
        if {[dict exists $m r_nom]} {
            # pole.r_nom in kohm; r_ratio = R(vc_lo)/R(vc_hi)
            if {$c eq "tt"} { dict set f [list pole.r_nom {*}$k] [expr {[dict get $m r_nom] / 1e3}] }
            dict set f [list pole.r_ratio {*}$k] [expr {[dict get $m r_lo] / [dict get $m r_hi]}]
            if {$stage eq "sch"} { dict set f [list pole.ivc {*}$k] [dict get $m ivc] }
            # R against avdd +-10 %: r_vdd = max |R/R_nom - 1| in % with vc - agnd held (the design);
            # info rows: the same with vc held absolute and held ratiometric (signed, -10 % and +10 %)
            if {[dict exists $m dr_m_vov]} {
                dict set f [list pole.r_vdd {*}$k] [expr {max(abs([dict get $m dr_m_vov]), abs([dict get $m dr_p_vov]))}]
                foreach {row key} {r_vddm_vc dr_m_vc r_vddp_vc dr_p_vc r_vddm_x dr_m_x r_vddp_x dr_p_x} {
                    dict set f [list pole.$row {*}$k] [dict get $m $key]
                }
            }
        }
        if {[dict exists $m fc_ac]} {
            set fc [dict get $m fc_ac]
            if {$c eq "tt"} { dict set f [list pole.fc {*}$k] [expr {$fc / 1e6}] }
            dict set f [list pole.fc_corner {*}$k] [expr {$fc / 1e6}]
            if {[dict exists $m r_nom]} {
                # xchk_r = |R_ac(1 kHz) / R_dc - 1| in %
                dict set f [list pole.xchk_r {*}$k] [expr {abs([dict get $m r_ac] / [dict get $m r_nom] - 1) * 100}]
            }
            # xchk_fc_table = |f_c / (1/(2 pi R_table C_model)) - 1| in %, R_table = R_unit(vc_nom)/Wn
            set cc [::ipqosc::size::mim_c [dict get $p cap_w] [dict get $p cap_l] $n [dict get [::ipqosc::spec::corner $c] cap]]
            set rt [::ipqosc::table::r $t pair_lvt $c [dict get $p vc_nom] [list [dict get $rp wn] [dict get $rp wp]]]
            set ft [expr {1.0 / (2 * acos(-1) * $rt * $cc)}]
            dict set f [list pole.xchk_fc_table {*}$k] [expr {abs($fc / $ft - 1) * 100}]
            if {[dict exists $m fc_step]} {
                # xchk_fc_step = |f_c,step / f_c,ac - 1| in %
                dict set f [list pole.xchk_fc_step {*}$k] [expr {abs([dict get $m fc_step] / $fc - 1) * 100}]
            }
        }
        if {[dict exists $m thd_dft]} {
            if {$c eq "tt"} { dict set f [list pole.thd_tt {*}$k] [dict get $m thd_dft] }
            dict set f [list pole.thd {*}$k] [dict get $m thd_dft]
            # xchk_thd = THD_fourier / THD_dft
            if {[dict exists $m thd_four]} {
                dict set f [list pole.xchk_thd {*}$k] [expr {[dict get $m thd_four] / [dict get $m thd_dft]}]
            }
        }
    }
    return $f
}
