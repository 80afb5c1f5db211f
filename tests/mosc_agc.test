# mosc_agc.test -- the oscillator's amplitude control mosc_agc (issue 14): its
# figure rules catch a factor of 2, a swapped sign, min for max and a wrong
# method, each gate with a case just past its limit on each side; the
# committed netlist is what the writer makes from the params; the sizing's
# design equations; bad input; and its flow in a copy of the tree (schematic,
# layout and sign-off, extraction, the short corners and its Monte Carlo at
# both stages) meets every binding row.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::cell
package require ipqosc::spec
package require ipqosc::bench
package require ipqosc::size
package require ipqosc::netlist
package require ipqosc::flow
kit_constraint {ngspice}

set cell mosc_agc
::ipqosc::cell::load $cell
set P [::ipqosc::size::read_params [file join $::ipqosc_root cells $cell $cell.params]]

# figure of one row by the cell's own rule from a raw set (derive applied), judged
proc fig {id raw {corner tt}} {
    global cell P
    set m [::ipqosc::cell::call $cell derive $P $corner $raw]
    foreach {rid cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$rid eq $id} {
            set v [::ipqosc::bench::figure $m $ans $formula "$corner (test)"]
            return [list [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0] $v]
        }
    }
    error "no rule $id"
}
proc ok {id raw} { lindex [fig $id $raw] 0 }

# a raw set of one corner that meets every gated row (the tt schematic's values, rounded)
proc nominal {} {
    global P
    set rz [dict get $P r_z]
    set ci [dict get $P c_i]
    return [dict create _ran {dc rest det filt} vb 1.204 alpha_max 0.9999 alpha_min 0.0153 gbeta 3.52 out_dc 0.61 idd 0.075 \
        vs -0.345 beta_dc 0.45 iref 2.4e-7 vrest 1.07 delta 0.134 idd_rest 0.075 alpha_rest 0.926 \
        inet0 -2.7e-7 inet1 -1.2e-7 inet2 -1.2e-8 inet3 1.1e-7 det_gain 0.1225 ahold 0.28 inet_dc -1.15e-8 \
        rz_ac [expr {$rz * 0.9}] ct_ac [expr {$ci * 1.2}] c_hf 1.2e-12 ct_step [expr {$ci * 1.2 * 1.03}] ci_step $ci rz_step $rz]
}
proc mcraw {} { dict create _ran mc mc_runs 30 mc_out_worst 1.0 mc_out_sigma 0.4 mc_differ 1.7 }

test agc-1.0 {the nominal raw set meets every gated row of the AGC's benches} -body {
    set bad {}
    foreach {id cs ans f} [::ipqosc::cell::var $cell figures] {
        set raw [expr {$cs eq "mc" ? [mcraw] : [nominal]}]
        lassign [fig $id $raw [expr {$cs eq "mc" ? "mc" : "tt"}]] k v
        if {!$k} { lappend bad "$id $v" }
    }
    set bad
} -result {}

# each gate just past its limit on each side: {row raw-name value-that-fails value-that-passes}
test agc-1.1 {every binding row of the AGC fails just past its limit, each side, and passes just inside} -body {
    set cases {
        alpha_rest {alpha_rest 0.799 0.801}
        alpha_max  {alpha_max 1.006 1.004}
        alpha_min  {alpha_min 0.301 0.299}
        out_dc     {out_dc 2.01 1.99}
        out_dc-    {out_dc -2.01 -1.99}
        idd        {idd 0.1001 0.0999}
        ahold_lo   {ahold 0.149 0.151}
        ahold_hi   {ahold 0.451 0.449}
    }
    set out {}
    foreach {name c} $cases {
        lassign $c raw bad good
        set id agc.[regsub {(_lo|_hi|-)$} $name ""]
        set r [nominal]; dict set r $raw $bad; set kb [ok $id $r]
        set r [nominal]; dict set r $raw $good; set kg [ok $id $r]
        if {!$kb} { planted "agc-1.1 $id" "$raw = $bad" }
        lappend out "$name $kb $kg"
    }
    set out
} -result {{alpha_rest 0 1} {alpha_max 0 1} {alpha_min 0 1} {out_dc 0 1} {out_dc- 0 1} {idd 0 1} {ahold_lo 0 1} {ahold_hi 0 1}}

test agc-1.2 {detector gain: half or twice the ideal full-wave mean fails; the held peak at a factor 2 from the sizing's fails its cross-check} -body {
    global P
    set d0 [expr {2.0 / acos(-1) / [dict get $P mdet]}]
    set out {}
    foreach f {0.5 0.69 0.71 1.39 1.41 2.0} { set r [nominal]; dict set r det_gain [expr {$d0 * $f}]; lappend out [ok agc.det_n $r] }
    set h0 [expr {[dict get $P ipk_hold] / [dict get $P ilim]}]
    # the held peak at half or twice the sizing's (inside 0.4..0.8 for the row itself where possible)
    foreach f {0.5 0.59 0.61 1.59 1.61} { set r [nominal]; dict set r ahold [expr {$h0 * $f}]; lappend out [ok agc.xchk_hold $r] }
    set out
} -result {0 0 1 1 0 0 0 0 1 1 0}

test agc-1.3 {the loop filter: R_z C_i just past 0.6x or 1.4x the sizing's fails; just past the time constant's limits fails; the two methods 10 % / 25 % apart fail} -body {
    global P
    set out {}
    set rz [dict get $P r_z]
    foreach f {0.59 0.61 1.39 1.41} { set r [nominal]; dict set r rz_step [expr {$rz * $f}]; dict set r rz_ac [expr {$rz * $f}]; lappend out [ok agc.xchk_tau $r] }
    # tau in us against the row's limits (the sizing's tau +-30 %)
    set ci [dict get $P c_i]
    set lo [::ipqosc::spec::limit agc.tau_z min]; set hi [::ipqosc::spec::limit agc.tau_z max]
    foreach t [list [expr {$lo * 0.995e-6}] [expr {$lo * 1.005e-6}] [expr {$hi * 0.995e-6}] [expr {$hi * 1.005e-6}]] {
        set r [nominal]; dict set r rz_step [expr {$t / $ci}]; dict set r rz_ac [expr {$t / $ci}]; lappend out [ok agc.tau_z $r]
    }
    set r [nominal]; dict set r ct_step [expr {[dict get $r ct_ac] * 1.101}]; lappend out [ok agc.xchk_ctot $r]
    set r [nominal]; dict set r ct_step [expr {[dict get $r ct_ac] * 0.899}]; lappend out [ok agc.xchk_ctot $r]
    set r [nominal]; dict set r rz_step [expr {[dict get $r rz_ac] * 1.251}]; lappend out [ok agc.xchk_rz $r]
    set r [nominal]; dict set r rz_step [expr {[dict get $r rz_ac] * 0.749}]; lappend out [ok agc.xchk_rz $r]
    set out
} -result {0 1 1 0 0 1 1 0 0 0 0 0}

test agc-1.3b {the DC servo: a DC on the detector's input that moves its output by 5 % of the held peak's (either sign) fails; 4.9 % passes} -body {
    global P
    set out {}
    set r0 [nominal]
    set unit [expr {[dict get $r0 det_gain] * [dict get $P ipk_hold] / [dict get $P k]}]
    foreach f {0.051 -0.051 0.049} { set r [nominal]; dict set r inet_dc [expr {[dict get $r inet2] + $f * $unit}]; lappend out [ok agc.dc_reject $r] }
    set out
} -result {0 0 1}

test agc-1.4 {G_beta: the design's half or twice fails the cross-check; a swapped sign (beta falling with vagc) fails it} -body {
    global P
    set g [dict get $P g_beta]
    set out {}
    foreach f {0.5 0.59 0.61 1.59 1.61 2.0 -1.0} { set r [nominal]; dict set r gbeta [expr {$g * $f}]; lappend out [ok agc.xchk_gbeta $r] }
    set out
} -result {0 0 1 1 0 0 0}

test agc-1.5 {Monte Carlo: the worst run's replica offset gates (2 uA), either sign; draws that are all one instance fail} -body {
    set out {}
    foreach v {2.01 1.99} { set r [mcraw]; dict set r mc_out_worst $v; lappend out [lindex [fig agc.mc_out_dc $r mc] 0] }
    set r [mcraw]; dict set r mc_differ 0; lappend out [lindex [fig agc.mc_differ $r mc] 0]
    set out
} -result {0 1 0}

test agc-1.6 {a bench that yields nothing is FAIL with its reason, never a number} -body {
    set r [nominal]; dict unset r ahold; dict set r _err:det "ngspice stopped"
    lassign [fig agc.ahold $r] k v
    list $k [string match "FAIL*no ahold*ngspice stopped*" $v]
} -result {0 1}

test agc-1.7 {the committed netlist is what the writer makes from the params; the AGC has no ideal element} -body {
    global P cell
    set t [::ipqosc::netlist::text $P]
    set c [::ipqosc::util::slurp [file join $::ipqosc_root cells $cell $cell.spice]]
    set ideal [regexp -line -nocase {^\s*[BEFGHIV]\S*\s} $c]
    list [expr {$t eq $c}] $ideal [regexp {\.subckt mosc_agc iin iout idet vagc ibias agnd avdd avss} $c]
} -result {1 0 1}

test agc-1.8 {the sizing: I_ref from the held peak (through k: the detector reads the integrator), R_z and C_i from the crossover on the solver's envelope plant (nz = 5)} -body {
    global P
    set pi [expr {acos(-1)}]
    # the held peak (pi/2) m_det I_ref; the loop constant K = A0 sigma' G_beta K_d with R_z = wc/K and C_i = nz/(wc R_z)
    set hold [expr {$pi / 2 * [dict get $P mdet] * [dict get $P i_ref] * [dict get $P k]}]
    set k [expr {[dict get $P ipk_hold] * [dict get $P r] * [dict get $P sigma_d] * [dict get $P g_beta] * 2 / $pi / ([dict get $P mdet] * [dict get $P k] * [dict get $P r])}]
    list [expr {abs($hold / [dict get $P ipk_hold] - 1) < 1e-3}] [expr {abs([dict get $P r_z] * $k / [dict get $P wc] - 1) < 1e-3}] \
        [expr {abs([dict get $P c_i] * [dict get $P wc] * [dict get $P r_z] / 5 - 1) < 1e-3}] \
        [expr {abs([dict get $P sigma_d] / (2.0 * 2 * $pi * [dict get $P f0] / 5) - 1) < 0.05}]
} -result {1 1 1 1}

# bad input: one line, exit 1, nothing written
proc size_bad {from to} {
    set in [file join $::ipqosc_root run test-agc bad.in]
    file mkdir [file dirname $in]
    ::ipqosc::util::atomic_write $in [string map [list $from $to] [::ipqosc::util::slurp [file join $::ipqosc_root tests cases ref_agc.in]]]
    set pf [file join $::ipqosc_root cells mosc_agc mosc_agc.params]
    set t0 [file mtime $pf]
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $in 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set out [join [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"] \n]
    return [list $code [llength [split $out \n]] [expr {[file mtime $pf] == $t0}] $out]
}
test agc-1.9 {bad input: a held peak that leaves the clip no room, a tail that cannot carry the limit, a missing key: one line, exit 1, nothing written} -body {
    lassign [size_bad "amp_ratio   0.28" "amp_ratio   0.95"] c1 n1 k1 o1
    lassign [size_bad "tail_ratio  1.15" "tail_ratio  0.8"] c2 n2 k2 o2
    lassign [size_bad "m_det       5\n" "\n"] c3 n3 k3 o3
    planted agc-1.9 "$o1 / $o2 / $o3"
    list $c1 $n1 $k1 [string match "*leaves the clip no room*" $o1] $c2 $n2 $k2 [string match "*would not carry the stage-1 limit*" $o2] $c3 $n3 $k3
} -result {1 1 1 1 1 1 1 1 1 1 1}

# ---- the AGC's flow, in a copy of the tree (schematic, sign-off, extracted; short corners, its Monte Carlo) --------
set tree [file join $::ipqosc_root run test-agc tree]
set released [::ipqosc::spec::released]
proc ipq {args} { tree_ipq [list IPQOSC_RELEASED=$::released IPQOSC_SHORT=1] {*}$args }
if {[testConstraint kit]} { copy_tree }

test agc-1.10 {the oscillator refuses an AGC sized for another oscillator (here R 2 % off): one line, exit 1, nothing written} -constraints kit -body {
    set ap [file join $tree cells mosc_agc mosc_agc.params]
    set keep [::ipqosc::util::slurp $ap]
    ::ipqosc::util::atomic_write $ap [regsub -line {^r +5004.9$} $keep "r          5105"]
    set pf [file join $tree cells mosc_osc mosc_osc.params]
    set t0 [file mtime $pf]
    lassign [ipq size [file join $tree tests cases ref_osc.in]] rc out
    ::ipqosc::util::atomic_write $ap $keep
    set out [join [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"] \n]
    planted agc-1.10 $out
    list $rc [llength [split $out \n]] [expr {[file mtime $pf] == $t0}] [string match "*AGC (cells/mosc_agc) was sized for r = 5105*resize the AGC*" $out]
} -result {1 1 1 1}

test agc-2.1 {the AGC's flow (short form): schematic, layout and sign-off (Magic DRC and KLayout DRC at zero, LVS with sizes, guard and ties), extraction and the extracted rows at the short corners: every binding row measured and met, check exits 0} -constraints kit -body {
    lassign [ipq flow [file join $tree tests cases ref_agc.in] -j 2] rc out
    puts $out
    set ::ipqosc::root $tree
    set R [::ipqosc::flow::load_results $cell]
    set ::ipqosc::root $::ipqosc_root
    set missing {}
    set tab {}
    foreach {id cs ans f} [::ipqosc::cell::var $cell figures] {
        set cl [expr {$cs eq "all" ? [::ipqosc::spec::cond short_corners] : "tt"}]
        foreach c $cl {
            set v {}
            foreach st {sch pex} {
                if {![dict exists $R [list $id $st $c]]} { lappend missing $id/$st/$c; lappend v - } else { lappend v [format %.4g [dict get $R [list $id $st $c]]] }
            }
            lappend tab [format "  %-16s %-3s sch %-10s pex %-10s" $id $c {*}$v]
        }
    }
    puts "the AGC's rows, schematic beside extracted (short form):\n[join $tab \n]"
    set sign {}
    foreach id {sign.magic_drc sign.klayout_drc sign.lvs sign.guard sign.ties} {
        lappend sign [expr {[dict exists $R [list $id lay tt]] ? [dict get $R [list $id lay tt]] : "none"}]
    }
    set area [expr {[dict exists $R {agc.area lay tt}] ? [dict get $R {agc.area lay tt}] : 0}]
    puts "the AGC's sign-off (magic klayout lvs guard ties): $sign, area $area um2"
    list $rc $missing $sign [expr {$area > 0}]
} -result {0 {} {0 0 0 0 0} 1}

cleanupTests
