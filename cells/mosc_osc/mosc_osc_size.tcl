# mosc_osc_size.tcl -- the sizing rule and netlist writer of the oscillator
# top (sourced by ::ipqosc::cell::load into ::ipqosc::cells::mosc_osc).
#
# The loop (the MOS-C oscillator paper, Fig. 5 and its MOS-C form Fig. 6; spec/milestone.md "The equation"):
#   stage 1     moccii at ibias1 (the stage-1 x-current limit): y = vo1, x into
#               R1, zp into R2 || C2 (node n2), zp2 unused: held at agnd, zn into
#               the AGC's steering pair (izn1)
#   AGC         mosc_agc at ibias4 (spec/milestone.md "Amplitude control"): takes
#               beta Ix1 back out of n2 (stage 1 then gives alpha Ix1, alpha =
#               1 - beta <= 1), beta set by the loop filter node vagc from the
#               full-wave mean of the integrator's x current (its zp2, idet3: no
#               DC) against its reference
#   stage 2     ccii at ibias2: y = n2, x into R3, z into R4 || C4 (vo2)
#   integrator  moccii at ibias3: y = vo2, x into R5, zn into C5 (vo1),
#               zp = io2 (current output), zp2 into the AGC's detector (idet3)
#   R1..R5      five equal mosres_osc pairs (node to agnd) on one vc and vcb
#   C2, C4, C5  cap_mim_m3_1 arrays, bottom plate avss
# Characteristic equation (the specification's invariant; the MOS-C oscillator paper, eq. (12)): s^3 + s^2 (C2 G4 + C4 G2)/(C2 C4)
#   + s G2 G4/(C2 C4) + G1 G3 G5/(C2 C4 C5) = 0; f0 = 1/(2 pi sqrt(R2 R4 C2 C4));
#   with equal R and C2 = C4 = C, C5 = C/k, the Routh margin is k/2 - 1 (ideal conveyors).
# The rule reads the first milestone's analysis (lib/ipqosc/milestone.tcl on
# spec/milestone.in): k, the VC window and the pair's width scale, the
# stage-1 limit, the predicted calibration per corner. The bias currents come
# from outside (pins ibias1..3; the bias cell comes later).
namespace import ::ipqosc::util::fail
package require ipqosc::milestone
package require ipqosc::osc
package require ipqosc::netlist
::ipqosc::cell::load mosres_osc
source [file join [file dirname [info script]] osc_plan.tcl]

variable title "MOS-C third-order quadrature oscillator (top)"
# the input file (::ipqosc::inputs::read): key kind
variable inputs {
    cell         word
    agc          word
    ib_agc       pos
    f0           pos
    vdd          pos
    agnd         pos
    milestone    path
    stage1       word
    stage2       word
    integ        word
    res_base     word
    cap_w_max    pos
    ib_stage1    pos
    ib_stage2    pos
    ib_integ     pos
    bench        list
}
# bench settings the input must give (bench list), each a positive number
variable bench_keys {tmax tstep reltol kick_v tune_kick_v tune_settle tune_periods f_min cal_iter cal_tol
    settle_budget win_periods amp_periods mc_seed}

# pins of the top, in order
variable pins {vo1 vo2 io2 vc vcb agnd ibias1 ibias2 ibias3 ibias4 avdd avss}
# the sign-off's area row (the specification's stretch row, mm2)
variable area_row osc.area
# the nets whose extracted capacitance the flow prints after extraction: the
# conveyors' x nodes (their capacitance sets the conveyors' phase margin) and
# the loop's nodes (added to C2, C4, C5)
variable pex_nets {x1 x2 x3 n2 vo2 vo1 izn1 idet3}

# size --
#   The oscillator from the milestone's analysis: R = 1/(2 pi f0 C), C5 = C/k,
#   the five pairs at the pole's widths x the window's scale, MiM arrays from
#   the nominal model, the DAC window, the predicted calibrated vov per corner
#   (table: R(vov) = kappa/(2 pi f0 C_corner)) and the solver's Routh margin.
# Arguments:
#   in      input dict; rundir unused (no simulation in this rule)
# Results:
#   dict {params {mosc_osc <dict> mosres_osc <dict>} report <lines>}
proc size {in rundir} {
    variable pins
    variable bench_keys
    set b [dict get $in bench]
    foreach k $bench_keys {
        if {![dict exists $b $k] || ![string is double -strict [dict get $b $k]] || [dict get $b $k] <= 0} {
            fail "malformed input: bench needs '$k' as a positive number"
        }
    }
    foreach k [dict keys $b] { if {$k ni $bench_keys} { fail "malformed input: bench has unknown key '$k'" } }
    foreach k {stage1 stage2 integ res_base agc} {
        if {![::ipqosc::cell::exists [dict get $in $k]]} { fail "input $k: unknown cell '[dict get $in $k]'" }
    }
    set mi [::ipqosc::milestone::read_in [dict get $in milestone]]
    if {abs([dict get $mi f0] - [dict get $in f0]) > 1e-3} { fail "input f0 [dict get $in f0] differs from the milestone's [dict get $mi f0]" }
    set res [::ipqosc::milestone::analyse $mi]
    set k [dict get $res k k]
    # stage 1's bias sets its x-current limit, now the backstop above the AGC's amplitude (issue 14): at least the
    # first milestone's limit (cc.ilim, the clip's amplitude), so the clip never engages below the amplitude the
    # first milestone held with it
    set ilim [dict get $res k ilim]
    if {[dict get $in ib_stage1] < $ilim * 0.99} {
        fail [format "input ib_stage1 %.4g A is below the milestone's stage-1 limit %.4g A (spec/milestone.md): the backstop would clip under the first milestone's amplitude" [dict get $in ib_stage1] $ilim]
    }
    set c [dict get $mi c]
    set f0 [dict get $in f0]
    set r [::ipqosc::size::r_target $f0 $c]
    set c5 [expr {$c / $k}]
    lassign [dict get $res window] s vlo vhi
    # issue 14: the window and widths revised against the measured oscillator (milestone input key tuning)
    set mw [::ipqosc::milestone::measured_window $mi]
    if {$mw ne ""} { lassign [dict get $mw window] s vlo vhi }
    # the pair: the base pair's widths x s, each finger on the grid
    set bp [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $in res_base] [dict get $in res_base].params]]
    set pr $bp
    dict set pr cell mosres_osc
    foreach {w nf} {wn nfn wp nfp} {
        dict set pr $w [::ipqosc::size::snap [expr {[::ipqosc::size::snap [expr {[dict get $bp $w] * $s / [dict get $bp $nf]}]] * [dict get $bp $nf]}]]
    }
    dict set pr scale [format %.4f $s]
    dict set pr base [dict get $in res_base]
    set wmax [dict get $in cap_w_max]
    set cc [::ipqosc::size::cap $c $wmax]
    set c5d [::ipqosc::size::cap $c5 $wmax]
    set caps {}
    foreach {n d} [list c2 $cc c4 $cc c5 $c5d] {
        dict set caps $n [list [dict get $d cap_w] [dict get $d cap_l] [expr {[dict get $d cap_nx] * [dict get $d cap_ny]}]]
    }
    set vpred [dict create]
    dict for {cn v} [dict get [expr {$mw ne "" ? $mw : $res}] vcal] { dict set vpred $cn [format %.4f $v] }
    set bits [expr {int([dict get $mi dac_bits])}]
    # the AGC serves this oscillator: its input's stage-1 limit, R, C, k and f0 must be the top's
    set ap [::ipqosc::size::read_params [::ipqosc::util::path cells [dict get $in agc] [dict get $in agc].params]]
    foreach {key mine tol} [list ilim [dict get $in ib_stage1] 0.01 r $r 0.001 c $c 1e-6 k $k 1e-6 f0 $f0 1e-6 ib [dict get $in ib_agc] 1e-6] {
        set v [dict get $ap $key]
        if {abs($v / $mine - 1) > $tol} {
            fail [format "the AGC (cells/%s) was sized for %s = %.6g, the oscillator has %.6g: resize the AGC (its input)" [dict get $in agc] $key $v $mine]
        }
    }
    set p [dict create cell [dict get $in cell] pins $pins \
        stage1 [dict get $in stage1] stage2 [dict get $in stage2] integ [dict get $in integ] res mosres_osc agc [dict get $in agc] \
        cap sky130_fd_pr__cap_mim_m3_1 caps $caps \
        f0 $f0 c $c k $k c5 [format %.5g $c5] r_target [format %.1f $r] \
        ib [list [dict get $in ib_stage1] [dict get $in ib_stage2] [dict get $in ib_integ] [dict get $in ib_agc]] \
        vov_lo [format %.4f $vlo] vov_hi [format %.4f $vhi] dac_bits $bits vov_pred $vpred \
        bench $b]
    # the solver on the design: ideal conveyors
    set d [solver_point $p]
    set sv [::ipqosc::osc::solve $d]
    set rep [list "# mosc_osc sizing report (ipqosc size)" ""]
    lappend rep "From the first milestone's analysis (spec/milestone.md, run on [::ipqosc::size::rel_path [dict get $in milestone]]) and the characteristic equation:"
    lappend rep ""
    lappend rep "| quantity | value | from |"
    lappend rep "|---|---|---|"
    lappend rep [format "| R1..R5 | %.1f ohm | R = 1/(2 pi f0 C), f0 = %.4g MHz, C = %.4g pF |" $r [expr {$f0 / 1e6}] [expr {$c * 1e12}]]
    lappend rep [format "| C2 = C4 | %.4g pF: %s | MiM array, nominal model |" [expr {$c * 1e12}] [dict get $caps c2]]
    lappend rep [format "| C5 = C/k | %.4g pF: %s, k = %s | the milestone's k (start-up within half the budget at the least margin) |" [expr {$c5 * 1e12}] [dict get $caps c5] $k]
    set wfrom [expr {$mw ne "" ? "the window revised against the measured oscillator (spec/milestone.md \"Amplitude control\", [dict get $mw fixture])" : "the milestone's revised window"}]
    lappend rep [format "| pair widths | Wn %s um (nf %d), Wp %s um (nf %d), L %s um | %s's widths x %.4f (%s) |" \
        [dict get $pr wn] [dict get $pr nfn] [dict get $pr wp] [dict get $pr nfp] [dict get $pr ln] [dict get $in res_base] $s $wfrom]
    lappend rep [format "| DAC window | vov %.4f .. %.4f V (vc = agnd + vov, vcb = agnd - vov), %d bits | the calibration span (%s) |" $vlo $vhi $bits $wfrom]
    lappend rep [format "| bias | ibias1 %.4g uA (stage 1: the x-current limit, a backstop above the AGC's amplitude), ibias2 %.4g uA, ibias3 %.4g uA, ibias4 %.4g uA (the AGC) | the conveyor rows cc.ilim, cc.ix; cells/%s |" \
        [expr {[dict get $in ib_stage1] * 1e6}] [expr {[dict get $in ib_stage2] * 1e6}] [expr {[dict get $in ib_integ] * 1e6}] [expr {[dict get $in ib_agc] * 1e6}] [dict get $in agc]]
    lappend rep [format "| amplitude control | %s: held stage-1 x-current peak %.4g uA = %.3f Ilim (vo1 about %.3g mV at R), alpha0 = %s, R_z %.4g kohm, C_i %.4g pF, C_p %.4g pF | spec/milestone.md \"Amplitude control\", cells/%s/%s_sizing.md |" \
        [dict get $in agc] [expr {[dict get $ap ipk_hold] * 1e6}] [expr {[dict get $ap ipk_hold] / [dict get $in ib_stage1]}] [expr {[dict get $ap ipk_hold] * $r * 1e3}] \
        [dict get $ap alpha0] [expr {[dict get $ap r_z] / 1e3}] [expr {[dict get $ap c_i] * 1e12}] [expr {[dict get $ap c_p] * 1e12}] [dict get $in agc] [dict get $in agc]]
    lappend rep ""
    lappend rep [format "Solver (ideal conveyors, nominal R and C): f0 = %.4g MHz, Routh margin P/P_crit - 1 = %.1f %% (k/2 - 1 = %.1f %%; osc.margin holds at least %s %%)." \
        [expr {[dict get $sv f0_ideal] / 1e6}] [expr {[dict get $sv margin] * 100}] [expr {($k / 2.0 - 1) * 100}] [::ipqosc::spec::limit osc.margin min]]
    lappend rep ""
    if {$mw ne ""} {
        lappend rep "Predicted calibration (table, kappa per MOS corner measured at f0: [join [lmap {m d} [dict get $mw kappa] {format "%s %.4f" $m [dict get $d kappa]}] {, }]): vov for f0 per corner: [join [lmap {cn v} $vpred {format "%s %.4f V" $cn $v}] {, }]."
    } else {
        lappend rep "Predicted calibration (table, the milestone's kappa = [format %.4f [dict get $res kappa]]): vov for f0 per corner: [join [lmap {cn v} $vpred {format "%s %.4f V" $cn $v}] {, }]."
    }
    lappend rep "The benches calibrate by simulation (secant on vov, limited by count) and measure at the nearest DAC code."
    lappend rep ""
    lappend rep "Bench timing (input bench settings): tmax = [format %.3g [expr {[dict get $b tmax] * 1e9}]] ns, chosen by the convergence test (make converge-osc,"
    lappend rep "cells/mosc_osc/mosc_osc_convergence.md: f0 within 0.1 % and THD within 0.05 points when tmax halves). The full run lasts"
    lappend rep "settle_budget = [format %.3g [expr {[dict get $b settle_budget] * 1e6}]] us (the specification's start-up budget; measured t90 1.3..2.0 us at every corner) plus"
    lappend rep "[expr {int([dict get $b win_periods]) + 4}] periods at the expected f0: the f0, THD and quadrature window of [expr {int([dict get $b win_periods])}] periods and two amplitude windows of"
    lappend rep "[expr {int([dict get $b amp_periods])}] periods (settled when they agree within 2 %). Tuning and calibration runs start with [format %.3g [dict get $b tune_kick_v]] V on C5, settle"
    lappend rep "[format %.3g [expr {[dict get $b tune_settle] * 1e6}]] us and count [expr {int([dict get $b tune_periods])}] periods (f0 down to [format %.3g [expr {[dict get $b f_min] / 1e6}]] MHz)."
    lappend rep ""
    lappend rep {*}[::ipqosc::oscplan::report $p]
    return [dict create params [dict create [dict get $in cell] $p mosres_osc $pr] report $rep]
}

# solver_point --
#   The solver's point of the design (osc::solve keys): every R = r_target,
#   C2 = C4 = c, C5 = c5, ideal conveyors (p 1, rx 0, rz inf).
proc solver_point {p} {
    set r [dict get $p r_target]
    return [dict create r1 $r r2 $r r3 $r r4 $r r5 $r c2 [dict get $p c] c4 [dict get $p c] c5 [dict get $p c5] p 1.0]
}

# body --
#   The instance lines of the top, from the params. Options (bench views
#   only; the top itself takes none):
#     open 1       stage 1's y on its own net y1 (the loop broken at vo1)
#     ammeters 1   each conveyor's avdd on its own net avdd_cc<i>, the AGC's on avdd_agc
# Results:
#   the lines (text)
proc body {p {opts {}}} {
    set o [dict merge {open 0 ammeters 0} $opts]
    set num ::ipqosc::netlist::num
    set y1 [expr {[dict get $o open] ? "y1" : "vo1"}]
    foreach i {1 2 3} { set dd($i) [expr {[dict get $o ammeters] ? "avdd_cc$i" : "avdd"}] }
    set dda [expr {[dict get $o ammeters] ? "avdd_agc" : "avdd"}]
    set cap [dict get $p cap]
    set res [dict get $p res]
    set cl {}
    foreach n {c2 c4 c5} {
        lassign [dict get $p caps $n] w l m
        dict set cl $n "$cap W=[$num $w] L=[$num $l] m=$m"
    }
    set s1 [dict get $p stage1]
    set s2 [dict get $p stage2]
    set s3 [dict get $p integ]
    set ag [dict get $p agc]
    set t "* stage 1: $s1 at ibias1: y = vo1, x into R1, zp into R2 || C2 (n2), zp2 held at agnd, zn into the AGC's\n"
    append t "* steering pair (izn1)\n"
    append t "XCC1 $y1 x1 n2 agnd izn1 ibias1 $dd(1) avss $s1\n"
    append t "* amplitude control: $ag at ibias4 takes beta Ix1 back out of n2 (stage 1 gives alpha Ix1 into R2 || C2);\n"
    append t "* its detector reads the integrator's x current (idet3)\n"
    append t "XAGC izn1 n2 idet3 vagc ibias4 agnd $dda avss $ag\n"
    append t "XR1 x1 agnd vc vcb avdd avss $res\n"
    append t "XR2 n2 agnd vc vcb avdd avss $res\n"
    append t "XC2 n2 avss [dict get $cl c2]\n"
    append t "* stage 2: $s2 at ibias2: y = n2, x into R3, z into R4 || C4 (vo2)\n"
    append t "XCC2 n2 x2 vo2 ibias2 $dd(2) avss $s2\n"
    append t "XR3 x2 agnd vc vcb avdd avss $res\n"
    append t "XR4 vo2 agnd vc vcb avdd avss $res\n"
    append t "XC4 vo2 avss [dict get $cl c4]\n"
    append t "* integrator: $s3 at ibias3: y = vo2, x into R5, zn into C5 (vo1), zp = io2, zp2 into the AGC's detector (idet3)\n"
    append t "XCC3 vo2 x3 io2 idet3 vo1 ibias3 $dd(3) avss $s3\n"
    append t "XR5 x3 agnd vc vcb avdd avss $res\n"
    append t "XC5 vo1 avss [dict get $cl c5]\n"
    append t [::ipqosc::oscplan::dummies $p]
    return $t
}

# includes --  .include lines of the subcells (paths relative to the cell folder).
proc includes {p} {
    set t ""
    foreach c [lsort -unique [list [dict get $p stage1] [dict get $p stage2] [dict get $p integ] [dict get $p res] [dict get $p agc]]] {
        append t ".include ../$c/$c.spice\n"
    }
    return $t
}

# netlist --
#   The top's .subckt (one per file; the subcells by .include).
proc netlist {p} {
    set cell [dict get $p cell]
    set t "* $cell -- MOS-C third-order quadrature oscillator (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/$cell/$cell.params\n"
    append t "* vo1: the integrator's output (C5), vo2: R4 || C4; io2: current output (zp of the integrator); vagc: the AGC's loop filter\n"
    append t [includes $p]
    append t ".subckt $cell [join [dict get $p pins] { }]\n"
    append t [body $p]
    append t ".ends $cell\n"
    return $t
}

# view --
#   A bench view of the top (never the signed-off netlist): the same body with
#   the options of proc body, as a .subckt named name with pins pins (the top's
#   pins, plus y1 when open, plus avdd_cc1..3 avdd_agc when ammeters). The
#   subcells come from dut.spice (the top's flat schematic).
proc view {p name opts} {
    set o [dict merge {open 0 ammeters 0} $opts]
    set pins [dict get $p pins]
    if {[dict get $o open]} { lappend pins y1 }
    if {[dict get $o ammeters]} { lappend pins avdd_cc1 avdd_cc2 avdd_cc3 avdd_agc }
    return ".subckt $name [join $pins { }]\n[body $p $o].ends $name\n"
}
