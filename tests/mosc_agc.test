# mosc_agc.test -- the oscillator's amplitude control mosc_agc (issue 14): its
# figure rules catch a factor of 2, a swapped sign, min for max and a wrong
# method, each gate with a case just past its limit on each side; the
# committed netlist is what the writer makes from the params; the sizing's
# design equations; bad input; and its flow in a copy of the tree (schematic,
# layout and sign-off, extraction, the short corners and its Monte Carlo at
# both stages) meets every binding row. Issue 22: the cross-checks of alpha at rest,
# alpha_max, alpha_min (a transient at fixed vagc against the DC sweep), of iout's
# DC (the transient's mean against the operating point) and of the supply current
# (the branch currents by the params' mirror ratios), each caught at a factor 2, a
# swapped sense, min for max and a wrong method, and just past its limit on each
# side; every greatest, least and worst through the one helper (the Monte Carlo
# run by run: a bad run first or last, either order, too few runs); the committed
# views against what the size step writes from ref_agc.in, with two planted params;
# and a healthy flow's bench logs free of error lines, every promised RESULT a number.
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
            set v [::ipqosc::bench::figure $m $ans $formula "$corner (test)" $id]
            return [list [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0] $v]
        }
    }
    error "no rule $id"
}
proc ok {id raw} { lindex [fig $id $raw] 0 }

# figure of one row from a raw set after derive, with names then replaced (a rule or bench that went wrong in
# one of the two methods: its derived value replaced)
proc figd {id raw over} {
    global cell P
    set m [dict merge [::ipqosc::cell::call $cell derive $P tt $raw] $over]
    foreach {rid cs ans formula} [::ipqosc::cell::var $cell figures] {
        if {$rid eq $id} {
            set v [::ipqosc::bench::figure $m $ans $formula "tt (test)" $id]
            return [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0]
        }
    }
    error "no rule $id"
}

# the dc bench's (and the tran bench's) 17 points: alpha_k = 1 - beta_k at vagc_k = vb + 0.05 (k - 8), beta a
# logistic of slope G_beta = 4.5 /V; vtop = 1.5 V leaves out k = 14..16 (vagc above avdd - 0.3 V)
proc points {pre {vb 1.204}} {
    set r [dict create ${pre}vtop 1.5]
    for {set k 0} {$k < 17} {incr k} {
        set va [expr {$vb + 0.05 * ($k - 8)}]
        dict set r ${pre}va_$k $va
        dict set r ${pre}alpha_$k [expr {1.0 / (1 + exp(($va - $vb) / 0.0556))}]
    }
    return $r
}
# a raw set of one corner that meets every gated row (the tt schematic's values, rounded)
proc nominal {} {
    global P
    set rz [dict get $P r_z]
    set ci [dict get $P c_i]
    return [dict merge [dict create _ran {dc rest tran det filt} vb 1.204 gbeta 3.52 out_dc 0.61 idd 0.0946 \
        vs -0.345 vrest 1.07 delta 0.134 idd_rest 0.075 alpha_rest 0.926 \
        tr_vrest 1.07 tr_alpha_rest 0.927 tr_out_dc 0.6101 \
        inet0 -2.7e-7 inet1 -1.2e-7 inet2 -1.2e-8 inet3 1.1e-7 det_gain 0.1225 ahold 0.28 inet_dc -1.15e-8 ahold_dc [expr {0.28 + 5e-10 / (0.1225 * 8e-6)}] \
        rz_ac [expr {$rz * 0.9}] ct_ac [expr {$ci * 1.2}] c_hf 1.2e-12 ct_step [expr {$ci * 1.2 * 1.03}] ci_step $ci rz_step $rz] \
        [points ""] [points tr_]]
}
# a Monte Carlo of n runs (30: spec/conditions.tsv mc_runs) that meets both rows: out_dc (uA) and beta per run
proc mcraw {{ods {}} {bts {}} {n 30}} {
    set r [dict create _ran mc mc_runs $n]
    for {set i 0} {$i < $n} {incr i} {
        dict set r mcseed_$i [expr {4242 + $i}]
        dict set r mcod_$i [expr {[llength $ods] ? [lindex $ods $i] : 0.05 * ($i % 7) - 0.15}]
        dict set r mcbeta_$i [expr {[llength $bts] ? [lindex $bts $i] : 0.5 + 0.004 * ($i % 2) + 0.0001 * $i}]
    }
    return $r
}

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
        alpha_max  {alpha_0 1.006 1.004}
        alpha_min  {floor 0.301 0.299}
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
        # floor: every point of the dc sweep at least the value (the least inside the range is it)
        foreach v [list $bad $good] kv {kb kg} {
            set r [nominal]
            if {$raw eq "floor"} {
                for {set k 0} {$k < 17} {incr k} { dict set r alpha_$k [expr {max([dict get $r alpha_$k], $v)}] }
            } else {
                dict set r $raw $v
            }
            set $kv [ok $id $r]
        }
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

test agc-1.3c {the DC rejection's cross-check: twice or half the change at the held peak, the change taken at another peak (a1, wrong method) fail; the held peak's shift 25 % off (either side) fails, 24.9 % passes} -body {
    set r [nominal]
    set d [expr {[dict get $r inet_dc] - [dict get $r inet2]}]
    set out {}
    foreach v [list [expr {[dict get $r inet2] + 2 * $d}] [expr {[dict get $r inet2] + $d / 2}]] { lappend out [figd agc.xchk_dc_reject $r [list inet_dc $v]] }
    lappend out [figd agc.xchk_dc_reject $r [list inet2 [dict get $r inet1]]]
    set s [expr {[dict get $r ahold_dc] - [dict get $r ahold]}]
    foreach f {1.251 0.749 1.249 0.751} { lappend out [figd agc.xchk_dc_reject $r [list ahold_dc [expr {[dict get $r ahold] + $s * $f}]]] }
    planted agc-1.3c "the DC's change at the held peak doubled, halved or taken at another peak: agc.xchk_dc_reject fails"
    set out
} -result {0 0 0 0 0 1 1}

test agc-1.4 {G_beta: the design's half or twice fails the cross-check; a swapped sign (beta falling with vagc) fails it} -body {
    global P
    set g [dict get $P g_beta]
    set out {}
    foreach f {0.5 0.59 0.61 1.59 1.61 2.0 -1.0} { set r [nominal]; dict set r gbeta [expr {$g * $f}]; lappend out [ok agc.xchk_gbeta $r] }
    set out
} -result {0 0 1 1 0 0 0}

test agc-1.5 {Monte Carlo: every run's replica offset gates (2 uA), either sign; draws that are all one instance fail} -body {
    set out {}
    foreach v {2.01 1.99 -2.01 -1.99} { set r [mcraw]; dict set r mcod_13 $v; lappend out [lindex [fig agc.mc_out_dc $r mc] 0] }
    set r [mcraw]
    for {set i 0} {$i < 30} {incr i} { dict set r mcbeta_$i 0.5 }
    lappend out [lindex [fig agc.mc_differ $r mc] 0]
    set out
} -result {0 1 0 1 0}

test agc-1.5b {Monte Carlo: one bad run among good ones fails its row, first or last (an offset past 2 uA; a draw that repeats the one before); the run is named with its seed} -body {
    set out {}
    foreach i {0 29} v {2.01 -2.01} {
        set r [mcraw]; dict set r mcod_$i $v
        lassign [fig agc.mc_out_dc $r mc] k x
        lappend out $k [format %.2f $x]
    }
    # run 1 repeats run 0; run 29 repeats run 28
    foreach {i j} {1 0 29 28} {
        set r [mcraw]; dict set r mcbeta_$i [dict get $r mcbeta_$j]
        lappend out [lindex [fig agc.mc_differ $r mc] 0]
    }
    set r [mcraw]; dict unset r mcod_29
    lassign [fig agc.mc_out_dc $r mc] k x
    planted agc-1.5b "one Monte Carlo run of 30 past the offset (run 0 or 29), a repeated draw (run 1 or 29), a run without a number: $x"
    lappend out $k [string match "FAIL:*run 29 seed 4271: no number for mcod_29*" $x]
} -result {0 2.01 0 2.01 0 0 0 1}

test agc-1.5c {Monte Carlo: unequal passing values in either order give the worse (the greatest |offset|; the least change between consecutive draws)} -body {
    set ods {}; for {set i 0} {$i < 30} {incr i} { lappend ods [expr {0.1 + 0.01 * $i}] }
    lset ods 0 1.7; lset ods 29 -1.2
    set a [lindex [fig agc.mc_out_dc [mcraw $ods] mc] 1]
    set b [lindex [fig agc.mc_out_dc [mcraw [lreverse $ods]] mc] 1]
    # consecutive draws 1 % apart, except a 0.01 % step at the start (0.02 % at the end)
    set bts {0.5 0.50005}; for {set i 2} {$i < 29} {incr i} { lappend bts [expr {[lindex $bts end] * ($i % 2 ? 1.01 : 0.99)}] }
    lappend bts [expr {[lindex $bts end] * 1.0002}]
    set c [lindex [fig agc.mc_differ [mcraw {} $bts] mc] 1]
    set d [lindex [fig agc.mc_differ [mcraw {} [lreverse $bts]] mc] 1]
    list [format %.2f $a] [format %.2f $b] [format %.4f $c] [format %.4f $d]
} -result {1.70 1.70 0.0100 0.0100}

test agc-1.5d {Monte Carlo: fewer runs than spec/conditions.tsv asks (29 of 30) fail every Monte Carlo row, with the reason} -body {
    set r [mcraw {} {} 29]
    set out {}
    foreach id {agc.mc_out_dc agc.mc_differ} {
        lassign [fig $id $r mc] k x
        lappend out $k [string match "FAIL:*the Monte Carlo ran 29 runs of 30*" $x]
    }
    planted agc-1.5d "a Monte Carlo of 29 runs of 30: [lindex [fig agc.mc_out_dc $r mc] 1]"
    set out
} -result {0 1 0 1}

test agc-1.6 {a bench that yields nothing is FAIL with its reason, never a number} -body {
    set r [nominal]; dict unset r ahold; dict set r _err:det "ngspice stopped"
    lassign [fig agc.ahold $r] k v
    list $k [string match "FAIL*no ahold*ngspice stopped*" $v]
} -result {0 1}

test agc-1.12 {alpha_max and alpha_min through the one helper: the greatest of the 17 points, the least of those at most avdd - 0.3 V (a point above it is left out)} -body {
    set m [::ipqosc::cell::call $cell derive $P tt [nominal]]
    set r [nominal]; dict set r alpha_16 0.0001
    set m2 [::ipqosc::cell::call $cell derive $P tt $r]
    set r [nominal]; dict set r alpha_5 1.0004
    set m3 [::ipqosc::cell::call $cell derive $P tt $r]
    set r [nominal]; dict unset r alpha_9
    set m4 [::ipqosc::cell::call $cell derive $P tt $r]
    list [format %.5f [dict get $m alpha_max]] [format %.5f [dict get $m alpha_min]] [format %.5f [dict get $m2 alpha_min]] \
        [format %.5f [dict get $m3 alpha_max]] [dict get $m4 alpha_max] [dict get $m4 alpha_min]
} -result {0.99925 0.01103 0.01103 1.00040 {FAIL: no alpha_9 from the dc bench} {FAIL: no alpha_9 from the dc bench}}

test agc-1.13 {the cross-checks of alpha: a factor 2, beta for alpha, the least for the greatest (and back), the least over every point (vagc above avdd - 0.3 V taken in) fail; just past each limit fails either side, just inside passes} -body {
    set r [nominal]
    set m [::ipqosc::cell::call $cell derive $P tt $r]
    set ar [dict get $r alpha_rest]
    set out {}
    # factor 2 (half, twice), beta for alpha at rest
    foreach v [list [expr {$ar / 2}] [expr {$ar * 2}] [expr {1 - $ar}]] { lappend out [figd agc.xchk_alpha_rest $r [list alpha_rest $v]] }
    # alpha_max: half, twice, the least for the greatest; alpha_min: half, twice, the greatest for the least,
    # the least over all 17 points
    set amax [dict get $m alpha_max]; set amin [dict get $m alpha_min]
    foreach v [list [expr {$amax / 2}] [expr {$amax * 2}] $amin] { lappend out [figd agc.xchk_alpha_max $r [list alpha_max $v]] }
    foreach v [list [expr {$amin / 2}] [expr {$amin * 2}] $amax [dict get $r alpha_16]] { lappend out [figd agc.xchk_alpha_min $r [list alpha_min $v]] }
    # just past / inside: the transient off by +-0.0101 / 0.0099 (alpha_rest, alpha_max), +-10.1 / 9.9 % (alpha_min)
    foreach d {0.0101 -0.0101 0.0099 -0.0099} { lappend out [figd agc.xchk_alpha_rest $r [list tr_alpha_rest [expr {$ar + $d}]]] }
    foreach d {0.0101 -0.0101 0.0099 -0.0099} { lappend out [figd agc.xchk_alpha_max $r [list tr_alpha_max [expr {$amax + $d}]]] }
    foreach f {1.101 0.899 1.099 0.901} { lappend out [figd agc.xchk_alpha_min $r [list tr_alpha_min [expr {$amin * $f}]]] }
    planted agc-1.13 "alpha at rest halved, doubled or beta for alpha; alpha_max halved, doubled or the least; alpha_min halved, doubled, the greatest or over every point: each agc.xchk_alpha_* fails"
    set out
} -result {0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 1 0 0 1 1}

test agc-1.14 {the cross-checks of iout's DC and the supply current: a factor 2, the other sign, the DC at +1 uA in iin (wrong method), the rail without the bias fail; just past each limit fails either side, just inside passes} -body {
    set r [nominal]
    set m [::ipqosc::cell::call $cell derive $P tt $r]
    set od [dict get $r out_dc]
    set out {}
    foreach v [list [expr {$od / 2}] [expr {$od * 2}] [expr {-$od}] [expr {$od + 0.5}]] { lappend out [figd agc.xchk_out_dc $r [list out_dc $v]] }
    foreach d {0.0501 -0.0501 0.0499 -0.0499} { lappend out [figd agc.xchk_out_dc $r [list tr_out_dc [expr {$od + $d}]]] }
    set dd [dict get $m idd_d]
    foreach v [list [expr {$dd / 2}] [expr {$dd * 2}] [expr {-$dd}] [expr {$dd - [dict get $P ib] * 1e3}]] { lappend out [figd agc.xchk_idd $r [list idd $v]] }
    foreach f {1.081 0.919 1.079 0.921} { lappend out [figd agc.xchk_idd $r [list idd [expr {$dd * $f}]]] }
    planted agc-1.14 "iout's DC halved, doubled, the other sign or at +1 uA in iin; the supply current halved, doubled, the other sign or without the bias: agc.xchk_out_dc and agc.xchk_idd fail"
    list $out [format %.4f [dict get $m idd_d]]
} -result {{0 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1} 0.0941}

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

# ---- the committed views against what `ipqosc size tests/cases/ref_agc.in` writes ----------------------------
# sized_views: the texts the size step writes for the AGC (flow::size: params, netlist, every bench, sizing
# report), made here from ref_agc.in (the sizing's own ngspice run in run/test-agc/size; nothing is written
# under cells/); views_diff: the files of a folder that differ from them, are missing, or are benches no
# rule writes
proc sized_views {} {
    global cell
    if {[info exists ::agc_views]} { return $::agc_views }
    set in [::ipqosc::inputs::read [file join $::ipqosc_root tests cases ref_agc.in]]
    set r [::ipqosc::size::size $in [file join $::ipqosc_root run test-agc size]]
    set p [dict get $r params $cell]
    set v [dict create $cell.params [::ipqosc::size::params_text $p] $cell.spice [::ipqosc::netlist::text $p]]
    dict for {an text} [::ipqosc::bench::texts $p] { dict set v ${cell}_tb-$an.spice $text }
    dict set v ${cell}_sizing.md [join [dict get $r report] \n]\n
    set ::agc_views [list [dict keys [dict get $r params]] $v]
    return $::agc_views
}
proc views_diff {dir} {
    global cell
    lassign [sized_views] cells want
    set diff {}
    dict for {f text} $want {
        if {![file exists [file join $dir $f]] || [::ipqosc::util::slurp [file join $dir $f]] ne $text} { lappend diff $f }
    }
    foreach f [lsort [glob -nocomplain -tails -directory $dir ${cell}_tb-*.spice]] {
        if {![dict exists $want $f]} { lappend diff "$f (no bench of the rules)" }
    }
    return $diff
}
package require ipqosc::inputs
test agc-3.1 {the committed views of the AGC are what the size step writes from tests/cases/ref_agc.in: params, netlist, every bench, the sizing report (the sizing sizes no other cell)} -constraints kit -body {
    lassign [sized_views] cells want
    list $cells [lsort [dict keys $want]] [views_diff [file join $::ipqosc_root cells $cell]]
} -result [list mosc_agc {mosc_agc.params mosc_agc.spice mosc_agc_sizing.md mosc_agc_tb-dc.spice mosc_agc_tb-det.spice mosc_agc_tb-filt.spice mosc_agc_tb-mc.spice mosc_agc_tb-rest.spice mosc_agc_tb-tran.spice} {}]

# a copy of the AGC's folder with its params patched (pairs: a line-anchored regexp, its replacement); the
# copy's params open with the line that says so
proc planted_copy {name args} {
    global cell
    set d [file join $::ipqosc_root run test-agc views $name]
    file delete -force $d
    file mkdir [file dirname $d]
    file copy [file join $::ipqosc_root cells $cell] $d
    set f [file join $d $cell.params]
    set t [::ipqosc::util::slurp $f]
    foreach {re to} $args {
        if {![regsub -line "^$re\$" $t $to t]} { error "planted_copy: no line '$re' in $cell.params" }
    }
    ::ipqosc::util::atomic_write $f "# DELIBERATE TEST BUG: a planted fault of tests/mosc_agc.test ($name) in a copy of the params; never the product's\n$t"
    return $d
}
test agc-3.2 {planted: a 1:4 detector mirror (m_det 4) or a smaller steering tail (10 nb fingers, not 12) in a copy of the params: the views check fails on the params} -constraints kit -body {
    set out {}
    foreach {name re to} {
        mdet4 {mdet +5} "mdet       4"
        tail10 {nt +12} "nt         10"
    } {
        set d [planted_copy $name $re $to]
        set diff [views_diff $d]
        if {"mosc_agc.params" in $diff} { planted "agc-3.2 $name" "the views check names [join $diff {, }]" }
        lappend out $name $diff
    }
    set out
} -result {mdet4 mosc_agc.params tail10 mosc_agc.params}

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

# the strict reading of a run log: per analysis segment (IPQOSC-BEGIN/END), any line with "Error", "failed",
# "no such vector" or "timestep too small", a RESULT that is no number, a RESULT its deck promises (echo
# RESULT name, a $variable in the name standing for a run or point number) that is missing
proc strict_log {dir} {
    set bad {}
    set log [::ipqosc::util::slurp [file join $dir run.log]]
    dict for {an seg} [::ipqosc::bench::segments $log] {
        foreach line [split $seg \n] {
            if {[regexp -nocase {error|failed|no such vector|timestep too small} $line]} { lappend bad "[file tail $dir] $an: [string trim $line]" }
            if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v] && ![::ipqosc::spec::finite $v]} { lappend bad "[file tail $dir] $an: RESULT $k $v" }
        }
        set deck [::ipqosc::util::slurp [file join $dir mosc_agc_tb-$an.spice]]
        foreach {- nm} [regexp -all -inline -line {echo RESULT (\S+)} $deck] {
            set re "^RESULT [regsub -all {\$\w+} $nm {\d+}]\\s"
            if {![regexp -line $re $seg]} { lappend bad "[file tail $dir] $an: no RESULT $nm" }
        }
    }
    return $bad
}
test agc-2.2 {the flow's healthy bench runs (schematic and extracted, each corner and the Monte Carlo) print no error line, and every RESULT their decks promise is there and a number} -constraints kit -body {
    set bad {}
    set dirs [glob -nocomplain -type d [file join $tree run $cell sch *] [file join $tree run $cell pex *]]
    foreach d $dirs { lappend bad {*}[strict_log $d] }
    foreach b $bad { puts "agc-2.2: $b" }
    list [expr {[llength $dirs] >= 8}] $bad
} -result {1 {}}

cleanupTests
