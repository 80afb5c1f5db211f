# loop.test -- loop gain by breaking the loop (lib/ipqosc/loop.tcl):
# break_gate on the conveyor's schematic and on a hand-written extracted-style
# fixture (tests/cases/loop_extracted.spice); Tian's double injection and the
# step held to macromodel loops designed here for a phase margin of exactly
# 45 and 60 deg at a loaded break; planted: the voltage-only estimate, a
# sign-flipped formula, a loop with no unity crossing.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::loop
package require ipqosc::bench
package require ipqosc::netlist
kit_constraint ngspice

set pi [expr {acos(-1)}]

# ---------------------------------------------------------------- break_gate

set ccii_flat [::ipqosc::netlist::flat [file join $::ipqosc_root cells ccii ccii.spice]]
set fx_flat [::ipqosc::util::slurp [file join $::ipqosc_root tests cases loop_extracted.spice]]
set lvt sky130_fd_pr__pfet_01v8_lvt

# the lines of one subckt of a text (header to .ends, physical lines)
proc subckt_lines {text name} {
    set out {}
    set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $l]} { set in 1 }
        if {$in} { lappend out $l }
        if {$in && [regexp -nocase {^\.ends} $l]} break
    }
    return $out
}

test loop-1.1 {break_gate on the conveyor: ccii_brk gains the pin xg, MA1's gate x -> xg; MA2 (gate y) and MPX (drain x) untouched; the original ccii kept as it was} -body {
    set t [::ipqosc::loop::break_gate $ccii_flat ccii x $lvt xg]
    set b [subckt_lines $t ccii_brk]
    list [string equal [string range $t 0 [string length $ccii_flat]-1] $ccii_flat] \
        [lindex $b 0] \
        [lsearch -inline $b {XMA1 *}] [lsearch -inline $b {XMA2 *}] [lsearch -inline $b {XMPX *}] \
        [llength [lsearch -all $b {* xg *}]] [lindex $b end] \
        [expr {[llength $b] == [llength [subckt_lines $ccii_flat ccii]]}]
} -result {1 {.subckt ccii_brk y x z ibias avdd avss xg} {XMA1 d3 xg ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=30.73 nf=7} {XMA2 va y ta ta sky130_fd_pr__pfet_01v8_lvt L=1 W=30.73 nf=7} {XMPX x vbp avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=18.88 nf=4} 1 {.ends ccii_brk} 1}

test loop-1.2 {break_gate on the extracted-style fixture: the three lvt fingers on inn move (one with its nodes on "+" lines), the nfet MOS capacitor on inn (another model) and the devices with inn on a drain stay; the continued header gains the pin} -body {
    set t [::ipqosc::loop::break_gate $fx_flat fxota inn $lvt inng]
    join [subckt_lines $t fxota_brk] \n
} -result {.subckt fxota_brk inp inn out vdd vss a_120_n40# inng
X0 tail a_120_n40# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 m1 inng tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.5
X2 tail inng m1 tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58
+w=1 l=0.5
X3 out inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.5
X4 m1 m1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 out m1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X6 inn out vss vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.58 as=0.15 ps=1.58 w=0.5 l=4
X7 vss inn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 m1
+ inng tail tail
+ sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 inn a_120_n40# vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.15 pd=1.58 as=0.15 ps=1.58
+ w=0.5 l=4
C0 inn vss 0.21fF
.ends fxota_brk}

test loop-1.3 {break_gate: the comment names the moved devices; the original fixture text comes first, unchanged} -body {
    set t [::ipqosc::loop::break_gate $fx_flat fxota inn $lvt inng]
    list [string equal [string range $t 0 [string length $fx_flat]-1] $fx_flat] \
        [regexp -line {^\* fxota_brk: fxota with the gate\(s\) of X1, X2, X8 \(sky130_fd_pr__pfet_01v8_lvt\) moved from inn to the new pin inng$} $t]
} -result {1 1}

test loop-1.4 {break_gate fails in one line: no device of the model with its gate on the net, no such subckt, newpin already a net or pin, the broken subckt already there} -body {
    set out {}
    foreach args [list [list $fx_flat fxota inp sky130_fd_pr__nfet_01v8 g] [list $ccii_flat ccii z $lvt zg] \
                      [list $fx_flat nosuch inn $lvt g] [list $fx_flat fxota inn $lvt m1] [list $fx_flat fxota inn $lvt vss] \
                      [list [::ipqosc::loop::break_gate $fx_flat fxota inn $lvt inng] fxota inn $lvt g]] {
        catch {::ipqosc::loop::break_gate {*}$args} m
        lappend out $m
    }
    join $out \n
} -result {break_gate: no sky130_fd_pr__nfet_01v8 device with its gate on inp in subckt fxota
break_gate: no sky130_fd_pr__pfet_01v8_lvt device with its gate on z in subckt ccii
break_gate: no .subckt nosuch in the netlist
break_gate: m1 is already a net of fxota (X1)
break_gate: vss is already a pin of fxota
break_gate: subckt fxota_brk exists already in the netlist}

# The broken conveyor with x tied back to xg through a 0 V source is the
# conveyor: the same operating point node by node (tt, 28 uA, x into 5004.9 ohm).
proc brk_op {} {
    set d [::ipqosc::util::rundir [file join $::ipqosc_root run test-loop brk_op]]
    ::ipqosc::util::atomic_write [file join $d corner.spice] [::ipqosc::bench::corner_text tt]
    ::ipqosc::util::atomic_write [file join $d dut.spice] [::ipqosc::loop::break_gate $::ccii_flat ccii x $::lvt xg]
    set t "* ccii against ccii_brk with xg tied to x (0 V): one operating point\n[::ipqosc::bench::rails]"
    append t "Iib1 avdd ib1 dc 28e-6\nIib2 avdd ib2 dc 28e-6\n"
    append t "X1 agnd x1 z1 ib1 avdd avss ccii\nRl1 x1 agnd 5004.9\nVz1 z1 agnd 0\n"
    append t "X2 agnd x2 z2 ib2 avdd avss xg2 ccii_brk\nRl2 x2 agnd 5004.9\nVz2 z2 agnd 0\nVt x2 xg2 dc 0\n"
    append t ".control\nop\nlet dmax = 0\n"
    foreach n {x va d3 ta c_x vbp} {
        set a [expr {$n eq "x" ? "v(x1)" : "v(x1.$n)"}]
        set b [expr {$n eq "x" ? "v(x2)" : "v(x2.$n)"}]
        append t "let dn = abs($a - $b)\nif dn > dmax\n  let dmax = dn\nend\n"
    }
    append t "let vx = v(x1) - v(agnd)\necho RESULT dmax \$&dmax\necho RESULT vx \$&vx\n.endc\n.end\n"
    ::ipqosc::util::atomic_write [file join $d brk_op.spice] $t
    return [::ipqosc::bench::parse [lindex [::ipqosc::util::parallel [list [list $d brk_op.spice]] 1] 0]]
}

test loop-1.5 {the broken conveyor closed by a 0 V source from x to xg has the conveyor's operating point (|dV| < 1 nV at x, va, d3, ta, c_x, vbp): the gate draws no DC current} -constraints kit -body {
    set r [brk_op]
    list [expr {[dict get $r dmax] < 1e-9}] [expr {abs([dict get $r vx]) < 0.05}]
} -result {1 1}

# ---------------------------------------------------------------- the macromodel loops
#
# The loop, broken between a (driving) and b (loaded):
#   b: Rb || Cb to ground (the loaded side's input impedance Zb)
#   G1: gm1 v(b) into R1 || C1 (n1); G2: gm2 v(n1) into R2 || C2 (n2)
#   E1: e = -k v(n2) (the inversion); Rs from e to a (the driving side's impedance Za)
# so v(a) = -A v(b) - Rs i, A = k gm1 Z1 gm2 Z2, and the loop gain (the
# return ratio, unilateral loop) is T = A Zb / (Rs + Zb). Rs / |Zb| at fu is
# about 0.26: a voltage injection alone would read Tv = A + Rs/Zb.
set M0 [dict create gm1 1e-3 r1 1e5 c1 [expr {1 / (2 * $pi * 1e5 * 1e3)}] gm2 1e-3 r2 1e4 c2 10e-12 \
            k 1.0 rs 1e3 rb 1e5 cb 50e-12]

# complex helpers {re im}
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc cdiv {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br + $bi*$bi}]; list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}] }
# R || C at f: R / (1 + j 2 pi f R C)
proc zrc {r c f} { cdiv [list $r 0.0] [list 1.0 [expr {2 * acos(-1) * $f * $r * $c}]] }

# T(f) of the model from its element values: {|T| phase-deg}; the phase is the
# sum of the factors' phases (each in (-90, 0], so no wrap)
proc model_t {m f} {
    dict with m {}
    set zb [zrc $rb $cb $f]
    set ld [cdiv $zb [list [expr {$rs + [lindex $zb 0]}] [lindex $zb 1]]]
    set mag [expr {$k * $gm1 * $gm2}]
    set ph 0.0
    foreach z [list [zrc $r1 $c1 $f] [zrc $r2 $c2 $f] $ld] {
        set mag [expr {$mag * hypot([lindex $z 0], [lindex $z 1])}]
        set ph [expr {$ph + atan2([lindex $z 1], [lindex $z 0])}]
    }
    list $mag [expr {$ph * 180 / acos(-1)}]
}

# the model's fu (|T| = 1, bisection in log f: |T| falls monotonically), PM = 180 + phase(T(fu)),
# GM = -20 log10 |T| where the phase is -180 deg (bisection: the phase falls monotonically)
proc model_margins {m} {
    set lo 1.0; set hi 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        if {[lindex [model_t $m $f] 0] > 1} { set lo $f } else { set hi $f }
    }
    set fu $lo
    set pm [expr {180 + [lindex [model_t $m $fu] 1]}]
    set lo 1.0; set hi 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        if {[lindex [model_t $m $f] 1] > -180} { set lo $f } else { set hi $f }
    }
    set gm [expr {-20 * log10([lindex [model_t $m $lo] 0])}]
    lassign [zrc [dict get $m rb] [dict get $m cb] $fu] zr zi
    dict create fu $fu pm $pm gm $gm dc [expr {20 * log10([lindex [model_t $m 1e-3] 0])}] \
        rs_zb [expr {[dict get $m rs] / hypot($zr, $zi)}]
}

# the design: C2 (the second pole) by bisection so that the PM is exactly the target
proc design {target} {
    set m $::M0
    set lo 1e-15; set hi 1e-9
    for {set i 0} {$i < 200} {incr i} {
        set c [expr {sqrt($lo * $hi)}]
        dict set m c2 $c
        # a larger C2 brings the second pole down: less margin
        if {[dict get [model_margins $m] pm] > $target} { set lo $c } else { set hi $c }
    }
    dict set m c2 $lo
    return $m
}

set M45 [design 45]
set M60 [design 60]
# the loop that never reaches 1: the forward gain cut to T0 = 0.5
set Mlow [dict replace $M45 gm1 [expr {0.5 / ([dict get $M45 r1] * [dict get $M45 gm2] * [dict get $M45 r2] * [dict get $M45 rb] / ([dict get $M45 rs] + [dict get $M45 rb]))}]]
# two poles only (C2 and Cb removed): the phase never reaches -180 deg (no gain margin to measure)
set M2p [dict replace $M45 c2 0 cb 0]

# the sweep and the step of every deck
set sweep {10 1e9 100}
set vstep 1e-3
set tr 1e-9
set tstop 20e-6

proc model_deck {m title {ctl ""} {swap 0}} {
    dict with m {}
    set t "* loop.test: $title\n"
    append t "Rb b 0 $rb\n[expr {$cb > 0 ? "Cb b 0 $cb\n" : ""}]G1 0 n1 b 0 $gm1\nR1 n1 0 $r1\nC1 n1 0 $c1\n"
    append t "G2 0 n2 n1 0 $gm2\nR2 n2 0 $r2\n[expr {$c2 > 0 ? "C2 n2 0 $c2\n" : ""}]E1 e 0 n2 0 [expr {-$k}]\nRs e a $rs\n"
    if {$swap} {
        append t [::ipqosc::loop::tian_elements lp b a]
    } else {
        append t [::ipqosc::loop::step_elements lp a b $::vstep $::tr]
    }
    if {$ctl eq ""} { set ctl [::ipqosc::loop::tian_control lp {*}$::sweep][::ipqosc::loop::step_control lp $::vstep $::tstop] }
    append t ".control\n$ctl.endc\n.end\n"
    return $t
}

# Tian's formula with its sign flipped (T = +1/(1 - 1/X)): planted
set flipped [string map {"let lp_t = -1 / (1 - 1 / lp_x)" "let lp_t = 1 / (1 - 1 / lp_x)"} [::ipqosc::loop::tian_control lp {*}$sweep]]

# every deck in its own ngspice process, two at a time; dict deck -> RESULT dict
proc loop_runs {} {
    if {[info exists ::runs]} { return $::runs }
    set decks [dict create m45 [model_deck $::M45 "PM 45 deg by design"] m60 [model_deck $::M60 "PM 60 deg by design"] \
                   flip [model_deck $::M45 "PM 45 deg by design, Tian's sign flipped (planted)" $::flipped] \
                   low [model_deck $::Mlow "T0 = 0.5: no unity crossing (planted)"] \
                   two [model_deck $::M2p "two poles: no phase crossover"] \
                   swap [model_deck $::M45 "PM 45 deg by design, the break's sides swapped" [::ipqosc::loop::tian_control lp {*}$::sweep] 1]]
    set jobs {}
    dict for {n t} $decks {
        set d [::ipqosc::util::rundir [file join $::ipqosc_root run test-loop $n]]
        ::ipqosc::util::atomic_write [file join $d $n.spice] $t
        lappend jobs [list $d $n.spice]
    }
    set ::runs [dict create]
    foreach n [dict keys $decks] log [::ipqosc::util::parallel $jobs 2] { dict set ::runs $n [::ipqosc::bench::parse $log] }
    return $::runs
}

# the gates of the loop figures: PM within 2 deg, fu within 2 %
proc pm_ok {pm ref} { expr {[string is double -strict $pm] && abs($pm - $ref) <= 2} }
proc fu_ok {fu ref} { expr {[string is double -strict $fu] && abs($fu / $ref - 1) <= 0.02} }

test loop-2.1 {the designs: the models' analytic PM is 45 and 60 deg (loading at the break included), fu near 0.8 and 0.9 MHz, Rs/|Zb| at fu about 0.26} -body {
    set a [model_margins $M45]
    set b [model_margins $M60]
    list [format %.6f [dict get $a pm]] [format %.6f [dict get $b pm]] [format %.2f [expr {[dict get $a fu] / 1e6}]] \
        [format %.2f [expr {[dict get $b fu] / 1e6}]] [format %.2f [dict get $a rs_zb]]
} -result {45.000000 60.000000 0.82 0.92 0.26}

foreach {n m ref} [list m45 $M45 45 m60 $M60 60] {
    test loop-2.2.$n "Tian's double injection on the $ref deg model: PM within 2 deg of the analytic $ref deg, fu within 2 %, dc gain within 0.1 dB, gain margin within 0.5 dB; the impedances at the break from the same runs: Za = Rs, Zb = |Rb || Cb| at fu, within 0.5 %" -constraints kit -body {
        set r [dict get [loop_runs] $n]
        set a [model_margins $m]
        puts [format "LOOP %s: Tian fu %.5g Hz (analytic %.5g), pm %.3f deg (analytic %.3f), gm %.3f dB (analytic %.3f), dc %.3f dB (analytic %.3f), |Za/Zb| at fu %.3f" \
                  $n [dict get $r lp_fu] [dict get $a fu] [dict get $r lp_pm] [dict get $a pm] [dict get $r lp_gm_db] [dict get $a gm] [dict get $r lp_dc_gain_db] [dict get $a dc] [dict get $r lp_zab_fu]]
        lassign [zrc [dict get $m rb] [dict get $m cb] [dict get $r lp_fu]] zr zi
        list [pm_ok [::ipqosc::loop::pm_figure $r lp] [dict get $a pm]] [fu_ok [::ipqosc::loop::pm_figure $r lp fu] [dict get $a fu]] \
            [expr {abs([dict get $r lp_dc_gain_db] - [dict get $a dc]) < 0.1}] [expr {abs([dict get $r lp_gm_db] - [dict get $a gm]) < 0.5}] \
            [expr {abs([dict get $r lp_za_fu] / [dict get $m rs] - 1) < 0.005}] [expr {abs([dict get $r lp_zb_fu] / hypot($zr, $zi) - 1) < 0.005}] \
            [expr {abs([dict get $r lp_zab_fu] / ([dict get $m rs] / hypot($zr, $zi)) - 1) < 0.005}]
    } -result {1 1 1 1 1 1 1}
}

test loop-2.3 {the step of the same series source: the overshoot's mapped PM of each model lands closer to its own model's PM than to the other's (45 vs 60 never confused); the deck's mapping equals step_pm} -constraints kit -body {
    set r45 [dict get [loop_runs] m45]
    set r60 [dict get [loop_runs] m60]
    set p45 [dict get $r45 lp_pms]
    set p60 [dict get $r60 lp_pms]
    puts [format "STEP pm45 model: os %.2f %%, mapped PM %.2f deg; pm60 model: os %.2f %%, mapped PM %.2f deg" \
              [dict get $r45 lp_os] $p45 [dict get $r60 lp_os] $p60]
    list [expr {abs($p45 - 45) < abs($p45 - 60)}] [expr {abs($p60 - 60) < abs($p60 - 45)}] \
        [expr {abs([::ipqosc::loop::step_pm [dict get $r45 lp_os]] - $p45) < 1e-3}] \
        [expr {abs([::ipqosc::loop::step_pm [dict get $r60 lp_os]] - $p60) < 1e-3}]
} -result {1 1 1 1}

test loop-2.4 {step_pm: zeta = 0.5 (os 16.30 %) -> 51.83 deg; zeta = 1/sqrt2 (os = e^-pi = 4.32 %) -> 65.53 deg; os <= 0 -> 76 deg} -body {
    set os05 [expr {100 * exp(-$pi * 0.5 / sqrt(0.75))}]
    set os07 [expr {100 * exp(-$pi)}]
    list [format %.2f [::ipqosc::loop::step_pm $os05]] [format %.2f [::ipqosc::loop::step_pm $os07]] \
        [::ipqosc::loop::step_pm 0] [::ipqosc::loop::step_pm -0.3]
} -result {51.83 65.53 76 76}

test loop-2.5 {planted: voltage injection alone (Tv = -v(a)/v(b) of the first run) at the loaded break misses the true PM by more than 2 deg on both models, Tian's does not} -constraints kit -body {
    set out {}
    foreach {n m} [list m45 $M45 m60 $M60] {
        set r [dict get [loop_runs] $n]
        set a [model_margins $m]
        set pmv [::ipqosc::loop::pm_figure $r lp pm_v]
        set pmt [::ipqosc::loop::pm_figure $r lp]
        if {![pm_ok $pmv [dict get $a pm]]} {
            planted "loop: voltage-only injection at a break with Rs/|Zb| = [format %.2f [dict get $a rs_zb]] ($n)" \
                [format "PM %.2f deg against the true %.2f deg (Tian: %.2f deg)" $pmv [dict get $a pm] $pmt]
        }
        lappend out [pm_ok $pmv [dict get $a pm]] [pm_ok $pmt [dict get $a pm]]
    }
    set out
} -result {0 1 0 1}

test loop-2.6 {planted: Tian's formula with its sign flipped gives a PM off by 180 deg and fails the gate} -constraints kit -body {
    set r [dict get [loop_runs] flip]
    set pm [::ipqosc::loop::pm_figure $r lp]
    set ok [pm_ok $pm 45]
    if {!$ok} { planted "loop: Tian's T with its sign flipped" [format "PM %.2f deg against 45 deg" $pm] }
    list $ok [expr {abs(abs($pm - 45) - 180) < 2}]
} -result {0 1}

test loop-2.7 {planted: a loop that never reaches |T| = 1 gives no fu and no pm: pm_figure is a FAIL with its reason, never a number} -constraints kit -body {
    set r [dict get [loop_runs] low]
    set pm [::ipqosc::loop::pm_figure $r lp]
    set fu [::ipqosc::loop::pm_figure $r lp fu]
    if {![::ipqosc::spec::finite $pm]} { planted "loop: T0 = 0.5, no unity crossing" [::ipqosc::spec::why $pm] }
    list [dict exists $r lp_pm] [dict exists $r lp_fu] [format %.2f [dict get $r lp_dc_gain_db]] \
        [string match {FAIL: no lp_pm: no unity-gain crossing, the loop gain never reaches 1 in the sweep (|T| from -6.02 dB to *)} $pm] \
        [string match {FAIL: no lp_fu: *} $fu]
} -result {0 0 -6.02 1 1}

test loop-2.8 {pm_figure: NaN or Inf, or no loop figures at all, is a FAIL with the reason; a number passes through} -body {
    list [::ipqosc::loop::pm_figure {lp_pm nan} lp] [::ipqosc::loop::pm_figure {lp_pm Inf} lp] [::ipqosc::loop::pm_figure {} lp] \
        [::ipqosc::loop::pm_figure {lp_pm 52.5} lp] [::ipqosc::loop::pm_figure {lp_tmax_db 40 lp_tmin_db 3} lp fu]
} -result {{FAIL: lp_pm = nan from the loop-gain bench (no finite number)} {FAIL: lp_pm = Inf from the loop-gain bench (no finite number)} {FAIL: no lp_pm: the loop-gain bench yielded nothing} 52.5 {FAIL: no lp_fu: no unity-gain crossing, the loop gain never falls to 1 in the sweep (|T| from 40 dB to 3 dB): widen the sweep}}

test loop-2.9 {a two-pole loop (phase never reaches -180 deg): gain margin 999 stands for none, the PM still matches the analytic one} -constraints kit -body {
    set r [dict get [loop_runs] two]
    set a [model_margins $M2p]
    list [dict get $r lp_gm_db] [pm_ok [::ipqosc::loop::pm_figure $r lp] [dict get $a pm]] [fu_ok [::ipqosc::loop::pm_figure $r lp fu] [dict get $a fu]]
} -result {999 1 1}

test loop-2.10 {Tian's T is symmetric in the break's sides: a and b swapped give the same PM and fu on the 45 deg model (the voltage-only reading does not)} -constraints kit -body {
    set r [dict get [loop_runs] swap]
    set r0 [dict get [loop_runs] m45]
    list [expr {abs([dict get $r lp_pm] - [dict get $r0 lp_pm]) < 0.01}] [expr {abs([dict get $r lp_fu] / [dict get $r0 lp_fu] - 1) < 1e-4}] \
        [pm_ok [::ipqosc::loop::pm_figure $r lp pm_v] 45]
} -result {1 1 0}

test loop-3.1 {the bench lines: elements named by the tag, the series source at dc 0 (operating point kept) and ac 1, the current source into the b side; a tag that is no lower-case word is refused} -body {
    set e [::ipqosc::loop::tian_elements lp x xg]
    set s [::ipqosc::loop::step_elements lp x xg 1e-3 1e-9]
    catch {::ipqosc::loop::tian_elements Lp-1 x xg} m
    list [regexp -line {^Vlp_v lp_b lp_a dc 0 ac 1$} $e] [regexp -line {^Ilp_i 0 lp_b dc 0 ac 0$} $e] \
        [regexp -line {^Vlp_la x lp_a dc 0$} $e] [regexp -line {^Vlp_lb lp_b xg dc 0$} $e] \
        [regexp -line {^Vlp_v lp_b lp_a dc 0 ac 1 pulse\(0 1e-3 0 1e-9 1e-9 1 2\)$} $s] $m
} -result {1 1 1 1 1 {loop: tag 'Lp-1' is no lower-case word (letters and digits, a letter first)}}

test loop-3.2 {every post-processing step of the control lines states its formula in a comment} -body {
    set c [::ipqosc::loop::tian_control lp 10 1e9 100][::ipqosc::loop::step_control lp 1e-3 20e-6]
    list [regexp -line {^\* Tian: X = 2 \(I1 V2 - V1 I2\) \+ V1 \+ I2, T = -1 / \(1 - 1/X\)} $c] \
        [regexp -line {^\* pm = 180 \+ phase\(T\) at fu} $c] [regexp -line {^\* gm \(dB\) = -20 log10 \|T\|} $c] \
        [regexp -line {^\* dc gain \(dB\) = 20 log10 \|T\|} $c] [regexp -line {^\* .*os = \(max\(r\) - final\) / final \* 100 %} $c] \
        [regexp -line {^\* second-order mapping: zeta = -ln\(os\) / sqrt\(pi\^2 \+ ln\(os\)\^2\)} $c]
} -result {1 1 1 1 1 1}

cleanupTests
