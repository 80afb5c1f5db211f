# mosc_agc_size.tcl -- the sizing rule and netlist writer of the oscillator's
# amplitude control (sourced by ::ipqosc::cell::load into
# ::ipqosc::cells::mosc_agc). The analysis is spec/milestone.md, section
# "Amplitude control" (lib/ipqosc/amp.tcl).
#
# Where it acts: stage 1's z- output (-Ix1) enters the common source iin of
# an nfet steering pair on a tail I_T; Ma takes beta (I_T + Ix1) from iout
# (the R2 || C2 node, where stage 1's z+ puts +Ix1), Mb dumps the rest into
# avdd. A signal-free replica pair (same gates, same tail) sources beta I_T
# into iout through a pfet mirror, so iout carries -beta Ix1 and stage 1's
# current into R2 || C2 is alpha Ix1, alpha = 1 - beta. Only the constant
# term of the characteristic equation scales (alpha G1 G3 G5/(C2 C4 C5)): f0 =
# 1/(2 pi sqrt(R2 R4 C2 C4)) and the quadrature (the integrator) are
# untouched; alpha <= 1, so the AGC can only lower the loop gain.
#   gain control  Ma's gate is the loop filter node vagc, Mb's gate vb: the
#                 replica diode MVB1 (one steering finger at the balanced
#                 current) over vbs = agnd - v_off (a sink of the bias and
#                 R_off from agnd); beta = 1/2 at vagc = vb
#   detector      the integrator's second z+ output (+Ix3 = Vo2/R5, in phase with
#                 Vo2, Vo1/k in size) into idet: the integrator's x current has no
#                 DC (C5 integrates it), so a DC never reads as amplitude. (Stage
#                 1's x current would: with alpha -> 0 the loop's offsets drive a
#                 DC Ix1 of many uA, which the detector takes for amplitude, and the
#                 oscillator latches with its gain turned off.) The integrator's
#                 output still carries a systematic DC (its z+ mirror's, -0.4..+1.7
#                 uA over the corners, as large as the held peak at ff): a DC servo
#                 integrates the rectifier's imbalance (I_Mp - I_Mn)/5 on C_s and
#                 its nfet Msv sinks the DC from idet (against a pfet bias source),
#                 a loop of unity gain w_s far under f0 (its 90-degree share of the
#                 AC, w_s/w0, changes the rectified mean by (w_s/w0)^2/2). At idet a
#                 class-AB full-wave current rectifier: nfet_lvt Mn (gate vbn) passes
#                 the outflow, pfet_lvt Mp (gate vbp, body at its source) the
#                 inflow; vbn, vbp are their replica diodes at agnd (quiescent
#                 I_q0/10 each); both halves mirrored 1:m_det into vagc
#   reference     I_ref = a mirror of the bias, sunk from vagc: vagc integrates
#                 |Ix3|/m_det - I_ref, so the held integrator x-current peak is
#                 (pi/2) m_det I_ref (full-wave mean 2/pi of the peak), stage 1's
#                 k times that (|Vo2/Vo1| = 1/k)
#   loop filter   R_z (res_xhigh_po) + C_i (MiM) from vagc to avss, C_p (MiM)
#                 across: a PI controller around the envelope, which is itself
#                 an integrator (dA/dt = sigma(alpha) A); the steering gates (Ma,
#                 its replica) see vagc through R_g C_g, a second pole at wg_ratio
#                 wc that takes the full-wave ripple (2 f0 and its cusps) off them
#   start clamp   an nfet_lvt follower from avdd holds vagc at vb - nUT
#                 ln(clamp_ratio) at rest (beta ~ 0: full start-up gain);
#                 its gate is the replica diode MCR stacked on vb
namespace import ::ipqosc::util::fail
source [file join [file dirname [info script]] agc_plan.tcl]
package require ipqosc::gmid
package require ipqosc::osc

variable title "amplitude control of the quadrature oscillator (steering gain control, full-wave detector, PI loop filter)"
variable inputs {
    cell        word
    vdd         pos
    agnd        pos
    ib          pos
    ilim        pos
    r           pos
    c           pos
    k           pos
    f0          pos
    margin      pos
    amp_ratio   pos
    tail_ratio  pos
    v_off       pos
    gmid_st     pos
    l_st        pos
    nf_st       int
    m_det       int
    wc          pos
    nz          pos
    np          pos
    wg_ratio    pos
    c_g         pos
    clamp_ratio pos
    ws_ratio    pos
    cap_w_max   pos
    gmid_tables list
}
variable pins {iin iout idet vagc ibias agnd avdd avss}

# unit devices (fingers of these are every mirror of the cell; one finger
# width per mirror, so narrow-width effects cancel): role {model L W/finger}
variable units {
    nb   {sky130_fd_pr__nfet_01v8     1   4}
    pb   {sky130_fd_pr__pfet_01v8     1   4}
    pbh  {sky130_fd_pr__pfet_01v8     4   1}
    pm   {sky130_fd_pr__pfet_01v8_lvt 2   8}
    nlr  {sky130_fd_pr__nfet_01v8_lvt 1   4}
    plr  {sky130_fd_pr__pfet_01v8_lvt 1   4}
    pdn  {sky130_fd_pr__pfet_01v8_lvt 4   1}
    ndp  {sky130_fd_pr__nfet_01v8     2   1}
    pdp  {sky130_fd_pr__pfet_01v8     1   2}
    ncr  {sky130_fd_pr__nfet_01v8_lvt 2   5}
    ncl  {sky130_fd_pr__nfet_01v8_lvt 2   0.5}
    psv  {sky130_fd_pr__pfet_01v8     1   4}
    nsv  {sky130_fd_pr__nfet_01v8     4   1}
}
# the poly resistor (w um) and its bulk
variable res {sky130_fd_pr__res_xhigh_po 0.35}

# sheet --  R per um of length of the poly resistor at w (tt, by ngspice: two lengths).
proc sheet {rundir} {
    variable res
    lassign $res model w
    set d [::ipqosc::util::rundir [file join $rundir sheet]]
    set c [::ipqosc::spec::corner tt]
    set t "* ipqosc size: res_xhigh_po w=$w at tt, R(10 um) and R(30 um)\n"
    append t ".include [::ipqosc::util::models [dict get $c mos]]\n.temp [dict get $c temp]\n"
    append t "V1 a 0 0.1\nXR1 a 0 0 $model w=$w l=10\nV2 b 0 0.1\nXR2 b 0 0 $model w=$w l=30\n"
    append t ".control\nop\nlet r1 = -0.1 / v1#branch\nlet r2 = -0.1 / v2#branch\necho RESULT r10 \$&r1\necho RESULT r30 \$&r2\n.endc\n.end\n"
    ::ipqosc::util::atomic_write [file join $d sheet.spice] $t
    set log [::ipqosc::util::ngspice $d sheet.spice]
    if {![regexp -line {^RESULT r10 (\S+)} $log -> r10] || ![regexp -line {^RESULT r30 (\S+)} $log -> r30]} {
        fail "res_xhigh_po sheet measurement failed (see $d)"
    }
    # R(l) = r0 + rho l
    set rho [expr {($r30 - $r10) / 20.0}]
    return [list $rho [expr {$r10 - 10 * $rho}]]
}

# res_len --  length (um, 0.01 grid) of the poly resistor for R ohm.
proc res_len {r rho r0} {
    return [::ipqosc::size::snap [expr {max(1.0, ($r - $r0) / $rho)}]]
}

# envelope --
#   The envelope plant from the equation solver: equal R, C2 = C4 = c,
#   C5 = c/k, ideal conveyors at the full-gain product p = pcrit (1 + margin);
#   alpha0 = 1/(1 + margin) holds the amplitude; sigma' = d sigma/d alpha there
#   (central difference on the dominant root's real part).
proc envelope {in} {
    set r [dict get $in r]
    set d [dict create r1 $r r2 $r r3 $r r4 $r r5 $r c2 [dict get $in c] c4 [dict get $in c] c5 [expr {[dict get $in c] / [dict get $in k]}] p 1.0]
    set pc [dict get [::ipqosc::osc::solve $d] pcrit]
    set pf [expr {$pc * (1 + [dict get $in margin])}]
    set a0 [expr {1.0 / (1 + [dict get $in margin])}]
    set h 0.01
    set s1 [lindex [::ipqosc::osc::dominant [dict replace $d p [expr {$pf * $a0 * (1 + $h)}]]] 0]
    set s2 [lindex [::ipqosc::osc::dominant [dict replace $d p [expr {$pf * $a0 * (1 - $h)}]]] 0]
    set sf [lindex [::ipqosc::osc::dominant [dict replace $d p $pf]] 0]
    return [dict create pfull $pf alpha0 $a0 sigma_d [expr {($s1 - $s2) / (2 * $h * $a0)}] sigma_full $sf comps $d]
}

# size --
#   The AGC from its input: the tail and the steering pair (gm/ID), the
#   replica bias, the detector's reference for the held amplitude, the PI
#   loop filter for the crossover wc on the envelope plant, the start clamp.
# Results:
#   dict {params {mosc_agc <dict>} report <lines>}
proc size {in rundir} {
    variable pins
    variable units
    variable res
    set pi [expr {acos(-1)}]
    foreach k {nf_st m_det} { if {[dict get $in $k] < 1} { fail "input $k must be at least 1" } }
    if {[dict get $in amp_ratio] >= 0.9} { fail "input amp_ratio [dict get $in amp_ratio] leaves the clip no room (below 0.9)" }
    set ib [dict get $in ib]
    set ilim [dict get $in ilim]
    # unit currents: the bias diode is 3 nb fingers, its pfet copy 4 pb fingers
    set iu [expr {$ib / 3.0}]
    set pu [expr {$ib / 4.0}]
    set nt [expr {max(1, round([dict get $in tail_ratio] * $ilim / $iu))}]
    set it [expr {$nt * $iu}]
    if {$it <= $ilim} { fail "tail [format %.3g $it] A would not carry the stage-1 limit [format %.3g $ilim] A" }
    # steering pair from the gm/ID table at its balanced current (VDS 0.2 V: Ma sits v_off under its drain, VSB 0.4 V)
    set t [::ipqosc::gmid::load {*}[lmap f [dict get $in gmid_tables] {::ipqosc::util::path $f}]]
    set nst [dict get $in nf_st]
    set op [::ipqosc::gmid::at $t sky130_fd_pr__nfet_01v8_lvt tt [dict get $in l_st] 0.2 0.4 [dict get $in gmid_st]]
    set wtot [expr {$it / 2.0 / [dict get $op id_w]}]
    set wst [::ipqosc::size::snap [expr {max(0.42, $wtot / $nst)}]]
    # the replica diode MVB1 is one steering finger at the balanced current per finger: I_vb = I_T/(2 nf_st), in pb fingers
    set kvb [expr {max(1, round($it / (2.0 * $nst) / $pu))}]
    set ivb [expr {$kvb * $pu}]
    # clamp reference branch: a pbh finger (W/L 1/4 of pb's 4/1: 1/16 of pu)
    set ih [expr {$pu / 16.0}]
    # vbs = agnd - v_off: sink n7 nb fingers; R_off carries n7 iu - I_vb - I_h from agnd
    set n7 [expr {int(ceil(($ivb + $ih + 3e-6) / $iu))}]
    set ir [expr {$n7 * $iu - $ivb - $ih}]
    lassign [sheet $rundir] rho r0
    set roff [expr {[dict get $in v_off] / $ir}]
    set loff [res_len $roff $rho $r0]
    # detector: held stage-1 peak ipk = amp_ratio Ilim, the integrator's ipk/k; mean of |Ix3| = 2/pi of its peak;
    # I_ref = that / m_det, from the pfet unit: one pb finger (pu) into nrd ndp fingers, one ndp finger out
    set mdet [dict get $in m_det]
    set kk [dict get $in k]
    set ipk [expr {[dict get $in amp_ratio] * $ilim}]
    set iref_t [expr {2.0 / $pi * $ipk / $kk / $mdet}]
    set nrd [expr {max(1, round($pu / $iref_t))}]
    set iref [expr {$pu / $nrd}]
    set ipk3_hold [expr {$pi / 2.0 * $mdet * $iref}]
    set ipk_hold [expr {$ipk3_hold * $kk}]
    # envelope plant and the PI loop filter
    set env [envelope $in]
    set gb [expr {[dict get $in gmid_st] / 4.0}]
    set kd [expr {2.0 / $pi / ($mdet * $kk * [dict get $in r])}]
    set a0 [expr {$ipk_hold * [dict get $in r]}]
    set kl [expr {$a0 * [dict get $env sigma_d] * $gb * $kd}]
    set wc [dict get $in wc]
    set rz [expr {$wc / $kl}]
    set ci [expr {[dict get $in nz] / ($wc * $rz)}]
    set cp [expr {1.0 / ([dict get $in np] * $wc * $rz)}]
    set lz [res_len $rz $rho $r0]
    set cg [dict get $in c_g]
    set rg [expr {1.0 / ([dict get $in wg_ratio] * $wc * $cg)}]
    set lg [res_len $rg $rho $r0]
    set wmax [dict get $in cap_w_max]
    set cid [::ipqosc::size::cap $ci $wmax]
    set cpd [::ipqosc::size::cap $cp $wmax]
    set cgd [::ipqosc::size::cap $cg $wmax]
    set w0 [expr {2 * $pi * [dict get $in f0]}]
    # the DC servo: Msv (nsv: nfet L 4 W 1) at the bias source's current I_sv = one pb finger; gm from the
    # gm/ID table's nfet at L 4? (not tabulated): strong inversion, gm = 2 I/Vov with Vov ~ 0.25 V; its
    # integrator C_s sets w_s = gm/(5 C_s) = w0/ws_ratio
    set isv $pu
    set gmsv [expr {2.0 * $isv / 0.25}]
    set cs [expr {$gmsv * [dict get $in ws_ratio] / (5.0 * $w0)}]
    set csd [::ipqosc::size::cap $cs $wmax]
    set caps [dict create]
    foreach {n d} [list ci $cid cp $cpd cg $cgd cs $csd] {
        dict set caps $n [list [dict get $d cap_w] [dict get $d cap_l] [expr {[dict get $d cap_nx] * [dict get $d cap_ny]}]]
    }
    # start clamp: MCL (ncl) at rest carries I_ref; MCR (ncr, nf_cr fingers) carries I_h: density ratio clamp_ratio
    lassign [dict get $units ncl] - - wcl
    lassign [dict get $units ncr] - - wcr
    set ncr [expr {max(1, round([dict get $in clamp_ratio] * $ih * $wcl / ($iref * $wcr)))}]
    set cr [expr {($iref / $wcl) / ($ih / ($ncr * $wcr))}]
    # ripple of vagc at 2 f0 (full wave: 4/(3 pi) of the peak) on C_p, and the gain ripple it makes
    set vrip [expr {4.0 / (3 * $pi) * $ipk / $kk / $mdet / (2 * $w0 * $cp)}]
    set devices [dict create]
    dict for {role u} $units { dict set devices $role $u }
    dict set devices nst [list sky130_fd_pr__nfet_01v8_lvt [dict get $in l_st] $wst]
    set p [dict create cell [dict get $in cell] pins $pins devices $devices res $res \
        cap sky130_fd_pr__cap_mim_m3_1 caps $caps ib $ib ilim $ilim r [dict get $in r] c [dict get $in c] k [dict get $in k] f0 [dict get $in f0] \
        nt $nt nst $nst kvb $kvb n7 $n7 nrd $nrd ncr $ncr mdet $mdet l_off $loff l_z $lz l_g $lg \
        i_t [format %.4g $it] i_vb [format %.4g $ivb] i_ref [format %.4g $iref] ipk_hold [format %.4g $ipk_hold] \
        r_off [format %.4g $roff] r_z [format %.4g $rz] c_i [format %.4g $ci] c_p [format %.4g $cp] r_g [format %.4g $rg] c_g [format %.4g $cg] c_s [format %.4g $cs] ipk3_hold [format %.4g $ipk3_hold] \
        g_beta [format %.4g $gb] k_det [format %.4g $kd] sigma_d [format %.4g [dict get $env sigma_d]] \
        alpha0 [format %.4f [dict get $env alpha0]] wc $wc v_off [dict get $in v_off] clamp_ratio [format %.3g $cr]]
    set rep [list "# mosc_agc sizing report (ipqosc size)" ""]
    lappend rep "The analysis: spec/milestone.md, section \"Amplitude control\". Bias ibias = [format %.3g [expr {$ib * 1e6}]] uA; unit currents: nb finger [format %.4g [expr {$iu * 1e6}]] uA, pb finger [format %.4g [expr {$pu * 1e6}]] uA."
    lappend rep ""
    lappend rep "| quantity | value | from |"
    lappend rep "|---|---|---|"
    lappend rep [format "| tail I_T | %.4g uA (%d nb fingers) | tail_ratio x Ilim = %.4g uA, at least Ilim (stage 1's z- current never empties a side) |" [expr {$it * 1e6}] $nt [expr {[dict get $in tail_ratio] * $ilim * 1e6}]]
    lappend rep [format "| steering pair Ma, Mb (and replica) | nfet_01v8_lvt L %s, %d x %s um | gm/ID %s /V at I_T/2 (table: %.3g uA/um, VGS %.3f V): G_beta = (gm/ID)/4 = %.3g /V |" \
        [dict get $in l_st] $nst $wst [dict get $in gmid_st] [expr {[dict get $op id_w] * 1e6}] [dict get $op vgs] $gb]
    lappend rep [format "| vb replica MVB1 | one steering finger at I_vb = %.4g uA (%d pb fingers) | I_T/(2 nf_st): Ma, Mb balanced (beta = 1/2) at vagc = vb |" [expr {$ivb * 1e6}] $kvb]
    lappend rep [format "| R_off (agnd to vbs) | %.4g kohm, res_xhigh_po w 0.35 l %s um | v_off / I_r, I_r = %d nb - I_vb - I_h = %.4g uA; rho = %.4g ohm/um (ngspice, tt) |" [expr {$roff / 1e3}] $loff $n7 [expr {$ir * 1e6}] $rho]
    lappend rep [format "| reference I_ref | %.4g nA (pb finger into %d ndp, one out) | (2/pi) amp_ratio Ilim / (k m_det) = %.4g nA |" [expr {$iref * 1e9}] $nrd [expr {$iref_t * 1e9}]]
    lappend rep [format "| held x-current peak | integrator %.4g uA; stage 1 k x that = %.4g uA = %.3f Ilim | (pi/2) m_det I_ref (full-wave mean); \|Vo2/Vo1\| = 1/k |" [expr {$ipk3_hold * 1e6}] [expr {$ipk_hold * 1e6}] [expr {$ipk_hold / $ilim}]]
    lappend rep [format "| envelope plant | sigma' = %.4g /s per unit alpha at alpha0 = %.4f; full-gain growth %.4g /s | solver, equal R, margin %.3g |" \
        [dict get $env sigma_d] [dict get $env alpha0] [dict get $env sigma_full] [dict get $in margin]]
    lappend rep [format "| loop constant K = A0 sigma' G_beta K_d | %.4g /(s ohm) | A0 = %.4g mV, K_d = 2/(pi m_det k R) = %.4g A/V (detector current per volt of Vo1 amplitude) |" $kl [expr {$a0 * 1e3}] $kd]
    lappend rep [format "| R_z | %.4g kohm (l %s um) | wc / K, wc = %.3g rad/s |" [expr {$rz / 1e3}] $lz $wc]
    lappend rep [format "| C_i | %.4g pF: %s | nz / (wc R_z): the PI zero at wc/%s |" [expr {$ci * 1e12}] [dict get $caps ci] [dict get $in nz]]
    lappend rep [format "| C_p | %.4g pF: %s | 1 / (np wc R_z): the ripple pole at %s wc |" [expr {$cp * 1e12}] [dict get $caps cp] [dict get $in np]]
    lappend rep [format "| gate filter R_g, C_g | %.4g kohm (l %s um), %.4g pF: %s | the steering gates' pole at wg_ratio wc = %.3g rad/s: R_g = 1/(wg_ratio wc C_g) |" \
        [expr {$rg / 1e3}] $lg [expr {$cg * 1e12}] [dict get $caps cg] [expr {[dict get $in wg_ratio] * $wc}]]
    lappend rep [format "| vagc ripple at 2 f0 | %.3g mV (gain ripple %.3g %%) | (4/(3 pi)) Ipk3 / m_det / (2 w0 C_p), x G_beta |" [expr {$vrip * 1e3}] [expr {$vrip * $gb * 100}]]
    lappend rep [format "| detector DC servo | Msv at %.3g uA (gm about %.3g uS), C_s %.4g pF: %s | w_s = gm/(5 C_s) = w0/%s: the DC of the integrator's z+ output sunk, the AC passed |" \
        [expr {$isv * 1e6}] [expr {$gmsv * 1e6}] [expr {$cs * 1e12}] [dict get $caps cs] [dict get $in ws_ratio]]
    lappend rep [format "| start clamp | MCR %d x %s um at I_h = %.3g nA, MCL 1 x %s um at I_ref: density ratio %.3g | rest at vb - nUT ln(ratio) |" $ncr $wcr [expr {$ih * 1e9}] $wcl $cr]
    lappend rep {*}[::ipqosc::agcplan::report $p]
    return [dict create params [dict create [dict get $in cell] $p] report $rep]
}

# netlist --  the AGC's .subckt from its params: the items of agc_plan.tcl
# (the devices the layout draws) and the layout's dummies.
proc netlist {p} {
    set cell [dict get $p cell]
    set num ::ipqosc::netlist::num
    set rmod [::ipqosc::agcplan::resmodel $p]
    set t "* $cell -- amplitude control of the quadrature oscillator (stage: schematic)\n"
    append t "* written by ipqosc netlist from cells/$cell/$cell.params\n"
    append t "* iin: stage 1's z- (the steered current); iout: into R2 || C2; idet: stage 1's second z+ (detector);\n"
    append t "* vagc: the loop filter node (gain control: beta = 1/2 at vagc = vb); ibias: the AGC's bias from outside\n"
    append t ".subckt $cell [join [dict get $p pins] { }]\n"
    foreach it [::ipqosc::agcplan::items $p] {
        switch -- [lindex $it 0] {
            c { append t "* [lindex $it 1]\n" }
            m { append t [::ipqosc::rowplan::line [lindex $it 1]]\n }
            r {
                lassign $it - name a b body l
                append t "X$name $a $b $body $rmod l=[$num $l]\n"
            }
            k {
                lassign $it - name top bot w l m
                append t "X$name $top $bot [dict get $p cap] W=[$num $w] L=[$num $l] m=$m\n"
            }
        }
    }
    append t [::ipqosc::agcplan::dummies $p]
    append t ".ends $cell\n"
    return $t
}
