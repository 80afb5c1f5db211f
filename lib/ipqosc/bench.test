# bench.test -- benches use the spec's corners, temperatures, supplies and
# Monte Carlo settings; the measurement chain is checked on an ideal R||C
# against hand formulas; the planted nfet-width fault fails the R row.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::bench
kit_constraint ngspice

set pp [::ipqosc::size::read_params [file join $::ipqosc_root cells mosc_pole mosc_pole.params]]

test bench-1.1 {each corner.spice carries the spec's model section, MiM and resistor corners (laid over the section), temperature and supplies} -body {
    set bad {}
    foreach c [::ipqosc::spec::corners] {
        set d [::ipqosc::spec::corner $c]
        set t [::ipqosc::bench::corner_text $c]
        if {![regexp -line "^\\.include (\\S+/run/models/sky130A/[dict get $d mos]\\.spice)\$" $t -> m] || ![file exists $m]} { lappend bad $c:lib }
        if {![regexp -line "parameters_cap_[dict get $d cap]\\.spice\$" $t]} { lappend bad $c:cap }
        # the resistor corner's file after the section (its .param lines replace the section's nominal ones)
        set ir [string first "parameters_res_[dict get $d res].spice\n" $t]
        if {$ir < 0 || $ir < [string first "/run/models/" $t] || [regexp -all {parameters_res_} $t] != 1} { lappend bad $c:res }
        if {![regexp -line "^\\.temp [dict get $d temp]\$" $t]} { lappend bad $c:temp }
        # the corner's rail, agnd mid-rail (conditions.tsv's agnd/vdd)
        set ag [format %.4g [expr {[dict get $d vdd] * [::ipqosc::spec::cond agnd] / [::ipqosc::spec::cond vdd]}]]
        if {![regexp -line "^\\.param vdd=[dict get $d vdd] agnd=$ag\$" $t]} { lappend bad $c:supply }
    }
    set bad
} -result {}

test bench-1.2 {Monte Carlo: the spec's mismatch section, seed and run count} -body {
    set t [::ipqosc::bench::corner_text mc]
    set m [dict get [::ipqosc::bench::texts $pp] mc]
    list [regexp -line "^\\.include \\S+/[::ipqosc::spec::cond mc_lib]\\.spice\$" $t] \
        [regexp -line "^setseed [::ipqosc::spec::cond mc_seed]\$" $m] \
        [regexp -line "^while n < [::ipqosc::spec::cond mc_runs]\$" $m]
} -result {1 1 1}

test bench-1.3 {the committed benches are what the generator makes from the params} -body {
    set bad {}
    dict for {an text} [::ipqosc::bench::texts $pp] {
        set f [file join $::ipqosc_root cells mosc_pole mosc_pole_tb-$an.spice]
        if {$text ne [::ipqosc::util::slurp $f]} { lappend bad $an }
    }
    set bad
} -result {}

test bench-1.4 {benches drive vc - agnd at the sized window (nominal agnd) and the THD amplitude of the spec} -body {
    set b [::ipqosc::bench::texts $pp]
    set ag [::ipqosc::spec::cond agnd]
    list [regexp -line "^let vovc = [format %.4f [expr {[dict get $pp vc_lo] - $ag}]]\$" [dict get $b dc]] \
        [regexp -line "^let vovc = [format %.4f [expr {[dict get $pp vc_hi] - $ag}]]\$" [dict get $b dc]] \
        [regexp -line "^let i0 = [::ipqosc::spec::cond thd_vpk] / zc\$" [dict get $b tran]]
} -result {1 1 1}

test bench-1.5 {RESULT and fourier THD lines are parsed; a RESULT that is no finite number is stored as a failure naming it} -body {
    ::ipqosc::bench::parse "RESULT r_nom 4945.8\nfoo\n  No. Harmonics: 10, THD: 0.615142 %, Gridsize: 200\nRESULT bad xyz\nRESULT none\n"
} -result {r_nom 4945.8 thd_four 0.615142 bad {FAIL: RESULT bad = xyz is no finite number} none {FAIL: RESULT none printed no value}}

# An ideal 5 kohm || 10 pF standing in for the cell: every bench must return
# the hand values R = 5 kohm, f_c = 1/(2 pi R C) = 3.1831 MHz, THD ~ 0.
proc ideal_run {} {
    set d [file join $::ipqosc_root run test-bench]
    file mkdir $d
    set dut [file join $d ideal.spice]
    ::ipqosc::util::atomic_write $dut ".subckt mosc_pole node agnd vc vcb avdd avss\nR1 node agnd 5k\nC1 node avss 10p\n.ends mosc_pole\n"
    return [dict get [::ipqosc::bench::run mosc_pole sch $dut tt [file join $d ideal] 3 {dc ac tran}] tt]
}

test bench-2.1 {ideal R||C: R by DC slope and by AC at 1 kHz} -constraints kit -body {
    set ::ideal [ideal_run]
    list [dict get $::ideal r_nom] [dict get $::ideal r_ac]
} -match glob -result {5000* 50*}

test bench-2.2 {ideal R||C: f_c from AC against 1/(2 pi R C)} -constraints kit -body {
    dict get $::ideal fc_ac
} -match rel -result {3.18310e6 2e-3}

test bench-2.3 {ideal R||C: f_c from the step time constant} -constraints kit -body {
    dict get $::ideal fc_step
} -match rel -result {3.18310e6 1e-2}

test bench-2.4 {ideal R||C: THD below 0.01 % by both methods, amplitude 200 mV} -constraints kit -body {
    list [expr {[dict get $::ideal thd_dft] < 0.01}] [expr {[dict get $::ideal thd_four] < 0.01}] \
        [format %.3f [dict get $::ideal vpk]]
} -result {1 1 0.200}

# The THD routine on a signal of known distortion: 200 mV at f, 6 mV at 2f
# (phase 90 deg), 8 mV at 3f (phase 30 deg): THD = sqrt(6^2 + 8^2)/200 = 5.000 %.
# A routine that returns 0 (or sums the wrong bins) fails.
proc known_thd {} {
    set d [::ipqosc::util::rundir [file join $::ipqosc_root run test-bench known]]
    set f 3.18e6
    set np [::ipqosc::spec::cond thd_periods]
    set spp 256
    set t "* known distortion: 200 mV + 6 mV at 2f + 8 mV at 3f (THD 5 %)\n"
    append t "V1 a 0 sin(0 0.2 $f)\nV2 b a sin(0 6e-3 [expr {2*$f}] 0 0 90)\nV3 x b sin(0 8e-3 [expr {3*$f}] 0 0 30)\nR1 x 0 1k\n"
    append t ".control\nlet tper = 1 / $f\nlet tstep = tper / $spp\nlet tstop = $np * tper\n"
    append t "tran \$&tstep \$&tstop 0 \$&tstep\nfourier $f v(x)\nlinearize v(x)\nlet xs = v(x)\[1,[expr {$np * $spp}]\]\n"
    append t [::ipqosc::bench::thd_dft xs $np $spp]
    append t "echo RESULT thd_dft \$&thd_dft\necho RESULT vpk \$&h1\n.endc\n.end\n"
    ::ipqosc::util::atomic_write [file join $d known.spice] $t
    return [::ipqosc::bench::parse [::ipqosc::util::ngspice $d known.spice]]
}

test bench-2.5 {THD routine on a known distortion (6 mV 2nd + 8 mV 3rd on 200 mV): 5.000 % by the DFT, by fourier, and h1 = 200 mV} -constraints kit -body {
    set k [known_thd]
    # the gate of this case: within 1 % of the known 5.000 % (DFT), 3 % (fourier)
    set known_ok {{dft four} {expr {abs($dft / 5.0 - 1) < 0.01 && abs($four / 5.0 - 1) < 0.03}}}
    set ok [apply $known_ok [dict get $k thd_dft] [dict get $k thd_four]]
    # a routine that returns 0, or sums only the 2nd harmonic (3.0 %), fails the same gate
    foreach {bad v} {"returns 0" 0.0 "sums the 2nd harmonic only" 3.0} {
        if {![apply $known_ok $v $v]} { planted "THD routine that $bad" "known 5.000 %, it would give $v %" }
    }
    list $ok [format %.2f [dict get $k thd_dft]] [format %.4f [dict get $k vpk]] [apply $known_ok 0.0 0.0] [apply $known_ok 3.0 3.0]
} -result {1 5.00 0.2000 0 0}

test bench-2.6 {a bench that yields nothing: its rows FAIL with the bench's own error, no crash} -constraints kit -body {
    set d [file join $::ipqosc_root run test-bench empty]
    file mkdir $d
    ::ipqosc::util::atomic_write [file join $d nosub.spice] "* a DUT file that defines no mosc_pole\n.subckt other a b\nR1 a b 1k\n.ends other\n"
    set raw [::ipqosc::bench::run mosc_pole sch [file join $d nosub.spice] tt [file join $d run] 2 {dc ac}]
    set f [::ipqosc::bench::figures mosc_pole sch $raw]
    set v [dict get $f {pole.r_nom sch tt}]
    set c [::ipqosc::spec::check $f sch]
    set missed [expr {{pole.r_nom sch tt} in [dict get $c misses] || [lsearch -index 0 [dict get $c misses] pole.r_nom] >= 0}]
    if {$missed} { planted "bench: DUT without the cell (ngspice error)" [::ipqosc::spec::why $v] }
    list $missed [string match {FAIL: the dc bench at tt (sch) failed: *Error: unknown subckt: x1 * mosc_pole*} $v]
} -result {1 1}

test bench-2.7 {NaN and Inf from a bench: FAIL with the name and value, never a number} -body {
    set raw [dict create tt [dict create _ran {dc ac} r_nom nan r_lo 1 r_hi 0 r_ac 5000 fc_ac 3e6 \
        dr_m_vov 0 dr_p_vov 0 dr_m_vc 0 dr_p_vc 0 dr_m_x 0 dr_p_x 0]]
    set f [::ipqosc::bench::figures mosc_pole sch $raw]
    list [dict get $f {pole.r_nom sch tt}] [dict get $f {pole.r_ratio sch tt}] [dict get $f {pole.xchk_r sch tt}]
} -result {{FAIL: r_nom = nan from the dc bench at tt (sch)} {FAIL: $r_lo / $r_hi gives no finite number at tt (sch)} {FAIL: r_nom = nan from the ac/dc bench at tt (sch)}}

# One ngspice process per corner: the driver deck sources each bench deck in
# turn. Decks: a (works, leaves a vector in the const plot and a variable),
# b (does not parse: unknown subckt), c (works, echoes a's leftovers only if
# they leak), d (parses, its command fails: no such vector).
proc driver_run {} {
    set d [::ipqosc::util::rundir [file join $::ipqosc_root run test-bench driver]]
    set decks {}
    foreach {an text} {
        a "* a\nR1 n 0 1k\nV1 n 0 1\n.control\nop\nlet ia = -i(v1)\necho RESULT ia $&ia\nsetplot const\nlet left = 42\nset leftv = 43\necho RESULT left $&left\n.endc\n.end\n"
        b "* b\nX1 n 0 nosuch\nV1 n 0 1\n.control\nop\necho RESULT ib 1\n.endc\n.end\n"
        c "* c\nR1 n 0 2k\nV1 n 0 1\n.control\nop\nlet ic = -i(v1)\necho RESULT ic $&ic\necho RESULT left $&left\necho RESULT leftv $leftv\n.endc\n.end\n"
        d "* d\nR1 n 0 4k\nV1 n 0 1\n.control\nop\nlet id = -i(nosuch)\necho RESULT id $&id\n.endc\n.end\n"
    } {
        set text [subst -nocommands -novariables $text]
        ::ipqosc::util::atomic_write [file join $d $an.spice] $text
        lappend decks [list $an $an.spice $text]
    }
    ::ipqosc::util::atomic_write [file join $d run.spice] [::ipqosc::bench::driver test tt $decks]
    set log [lindex [::ipqosc::util::parallel [list [list $d run.spice]] 1] 0]
    set out {}
    dict for {an s} [::ipqosc::bench::segments $log] {
        lappend out $an [::ipqosc::bench::parse $s] [expr {[regexp -line {^Error: unknown subckt} $s]}]
    }
    return $out
}

test bench-2.8 {one process, many benches: sourcing runs each deck's .control; a deck that does not parse or whose command fails yields no number and the next still runs; no vector or variable leaks from one deck to the next; errors land in their deck's segment} -constraints kit -body {
    driver_run
} -result {a {ia 0.001 left 42} 0 b {} 1 c {ic 0.0005 left {FAIL: RESULT left printed no value} leftv {FAIL: RESULT leftv printed no value}} 0 d {id {FAIL: RESULT id printed no value}} 0}

test bench-2.9 {a corner's benches run in one ngspice process: run/<cell>/<stage>/<corner>/run.spice sources each bench} -constraints kit -body {
    set d [file join $::ipqosc_root run test-bench ideal tt]
    set t [::ipqosc::util::slurp [file join $d run.spice]]
    list [regexp -all -line {^source mosc_pole_tb-\w+\.spice$} $t] [llength [glob -nocomplain -directory [file join $::ipqosc_root run test-bench ideal] -type d *]]
} -result {3 1}

test bench-3.1 {planted fault: nfet width halved in the sized netlist fails the R row} -constraints kit -body {
    set d [file join $::ipqosc_root run test-bench fault]
    file mkdir $d
    set t [::ipqosc::netlist::flat [file join $::ipqosc_root cells mosc_pole mosc_pole.spice]]
    regexp -line {^XMN node vc agnd agnd \S+ L=\S+ W=(\S+) } $t -> w
    set t [regsub -line {^(XMN node vc agnd agnd \S+ L=\S+ W=)\S+} $t "\\1[expr {$w / 2.0}]"]
    ::ipqosc::util::atomic_write [file join $d dut_src.spice] $t
    set raw [::ipqosc::bench::run mosc_pole sch [file join $d dut_src.spice] tt [file join $d run] 2 {dc ac}]
    set f [::ipqosc::bench::figures mosc_pole sch $raw]
    set c [::ipqosc::spec::check $f sch]
    list [expr {[lsearch -index 0 [dict get $c misses] pole.r_nom] >= 0}] [format %.2f [dict get $f {pole.r_nom sch tt}]]
} -match glob -result {1 *}

test bench-3.2 {planted fault: the MiM array doubled in the netlist drops f_c by 2 and fails the f_c row} -constraints kit -body {
    set d [file join $::ipqosc_root run test-bench cap2]
    file mkdir $d
    set t [::ipqosc::netlist::flat [file join $::ipqosc_root cells mosc_pole mosc_pole.spice]]
    regexp -line {^XC1 .* m=(\d+)$} $t -> m
    set t [regsub -line {^(XC1 .* m=)\d+$} $t "\\1[expr {2 * $m}]"]
    ::ipqosc::util::atomic_write [file join $d dut_src.spice] $t
    set raw [::ipqosc::bench::run mosc_pole sch [file join $d dut_src.spice] tt [file join $d run] 2 {ac}]
    set f [::ipqosc::bench::figures mosc_pole sch $raw]
    set c [::ipqosc::spec::check $f sch]
    # f0 target / f_c(fault) = 2 within 5 % (C doubled, R unchanged)
    list [expr {[lsearch -index 0 [dict get $c misses] pole.fc] >= 0}] \
        [expr {abs([dict get $pp f0_target] / ([dict get $f {pole.fc sch tt}] * 1e6) / 2 - 1) < 0.05}]
} -result {1 1}

# ---- the pole's figure rules: the one helper for every worst, its Monte Carlo run by run ----------------------
# figure of one pole row from one corner's raw set (derive applied by bench::figures): {pass value}
proc pfig {id raw {corner tt}} {
    set f [::ipqosc::bench::figures mosc_pole sch [dict create $corner $raw]]
    set v [dict get $f [list $id sch tt]]
    return [list [lindex [::ipqosc::spec::judge [::ipqosc::spec::row $id] $v] 0] $v]
}
proc pdc {m p} {
    dict create _ran dc r_nom 4940 r_lo 6000 r_hi 3000 dr_m_vov $m dr_p_vov $p dr_m_vc 1 dr_p_vc 1 dr_m_x 1 dr_p_x 1
}
test bench-4.1 {pole.r_vdd: the worst of avdd -10 % and +10 % (either order, either sign); just past 2 % fails on either side, just inside passes} -body {
    set out {}
    foreach {m p} {-1.5 1.2 1.2 -1.5 0.3 -1.7} { lappend out [format %.2f [lindex [pfig pole.r_vdd [pdc $m $p]] 1]] }
    foreach {m p} {-2.01 0.1 0.1 2.01 -1.99 0.1 0.1 1.99} { lappend out [lindex [pfig pole.r_vdd [pdc $m $p]] 0] }
    set out
} -result {1.50 1.50 1.70 0 0 1 1}

# a Monte Carlo of the pole: n runs (30: spec/conditions.tsv mc_runs), R of the two instances per run, each
# 5 kohm with its own spread (sigma about s1, s2 %)
proc pmc {{n 30} {s1 0.4} {s2 0.4}} {
    set r [dict create _ran mc mm_runs $n]
    for {set i 0} {$i < $n} {incr i} {
        dict set r mcr1_$i [expr {5000 * (1 + $s1 / 100.0 * 1.4 * sin(1.7 * $i + 0.3))}]
        dict set r mcr2_$i [expr {5000 * (1 + $s2 / 100.0 * 1.4 * cos(2.9 * $i + 1.1))}]
    }
    return $r
}
proc swap12 {r} {
    set o [dict create]
    dict for {k v} $r { dict set o [string map {mcr1_ mcr2_ mcr2_ mcr1_} $k] $v }
    return $o
}
test bench-4.2 {pole Monte Carlo: the nominal runs meet both rows; one bad run among good ones (an R 8 % off, first or last): in the first instance it fails pole.r_mismatch (the pair estimator follows it: xchk_mm holds), in the second it fails pole.xchk_mm (r_mismatch reads the first alone); a run without a number fails both, named} -body {
    set out [list [lindex [pfig pole.r_mismatch [pmc] mc] 0] [lindex [pfig pole.xchk_mm [pmc] mc] 0]]
    foreach j {1 2} {
        foreach i {0 29} {
            set r [pmc]; dict set r mcr${j}_$i [expr {[dict get $r mcr${j}_$i] * 1.08}]
            lappend out [lindex [pfig pole.r_mismatch $r mc] 0] [lindex [pfig pole.xchk_mm $r mc] 0]
        }
    }
    set r [pmc]; dict unset r mcr2_29
    foreach id {pole.r_mismatch pole.xchk_mm} {
        lassign [pfig $id $r mc] k v
        lappend out $k [string match "FAIL:*run 29: no number for mcr2_29*" $v]
    }
    planted bench-4.2 "one Monte Carlo run of 30 with an R 8 % off (run 0 or 29), a run without a number: pole.r_mismatch and pole.xchk_mm fail; [lindex [pfig pole.xchk_mm $r mc] 1]"
    set out
} -result {1 1 0 1 0 1 1 0 1 0 0 1 0 1}

test bench-4.3 {pole Monte Carlo: r_mismatch is the first instance's sigma (the first milestone's sigma_r), xchk_mm the pair estimator over it; unequal instances swapped give the other instance's sigma (the rows read the first, by definition)} -body {
    set r [pmc 30 0.4 0.7]
    set a [lindex [pfig pole.r_mismatch $r mc] 1]
    set b [lindex [pfig pole.r_mismatch [swap12 $r] mc] 1]
    set c [lindex [pfig pole.xchk_mm $r mc] 1]
    set m [::ipqosc::cells::mosc_pole::mc_stats $r]
    list [expr {abs($a - [dict get $m mm_sigma1]) < 1e-12}] [expr {abs($b - [dict get $m mm_sigma2]) < 1e-12}] [expr {$b > $a}] \
        [expr {abs($c - [dict get $m mm_pair] / [dict get $m mm_sigma1]) < 1e-12}]
} -result {1 1 1 1}

test bench-4.4 {pole Monte Carlo: fewer runs than spec/conditions.tsv asks (29 of 30) fail every Monte Carlo row, with the reason} -body {
    set out {}
    foreach id {pole.r_mismatch pole.xchk_mm} {
        lassign [pfig $id [pmc 29] mc] k v
        lappend out $k [string match "FAIL:*the Monte Carlo ran 29 runs of 30*" $v]
    }
    planted bench-4.4 "a pole Monte Carlo of 29 runs of 30: [lindex [pfig pole.r_mismatch [pmc 29] mc] 1]"
    set out
} -result {0 1 0 1}

# ---- the pole's committed views against what `ipqosc size tests/cases/ref_pole.in` writes --------------------
# pole_views: the texts the size step writes (flow::size) for every cell the pole's sizing sizes (the pole and
# its MOS-resistor pair: params, netlist; the pole's benches and sizing report), made here from ref_pole.in (the
# sizing's ngspice runs in run/test-bench/size; nothing is written under cells/); pole_diff: the files of the
# cells' folders (root: a folder holding them) that differ, are missing, or are benches no rule writes
package require ipqosc::inputs
package require ipqosc::netlist
proc pole_views {} {
    if {[info exists ::pole_views]} { return $::pole_views }
    set in [::ipqosc::inputs::read [file join $::ipqosc_root tests cases ref_pole.in]]
    set r [::ipqosc::size::size $in [file join $::ipqosc_root run test-bench size]]
    set v [dict create]
    dict for {c p} [dict get $r params] {
        dict set v $c/$c.params [::ipqosc::size::params_text $p]
        dict set v $c/$c.spice [::ipqosc::netlist::text $p]
        if {[::ipqosc::cell::has $c benches]} {
            dict for {an text} [::ipqosc::bench::texts $p] { dict set v $c/${c}_tb-$an.spice $text }
        }
    }
    dict set v mosc_pole/mosc_pole_sizing.md [join [dict get $r report] \n]\n
    set ::pole_views $v
    return $v
}
proc pole_diff {root} {
    set want [pole_views]
    set diff {}
    dict for {f text} $want {
        if {![file exists [file join $root $f]] || [::ipqosc::util::slurp [file join $root $f]] ne $text} { lappend diff $f }
    }
    foreach f [lsort [glob -nocomplain -tails -directory $root mosc_pole/mosc_pole_tb-*.spice]] {
        if {![dict exists $want $f]} { lappend diff "$f (no bench of the rules)" }
    }
    return $diff
}
test bench-1.6 {the committed views of the pole and its pair are what the size step writes from tests/cases/ref_pole.in: params, netlists, every bench, the sizing report} -constraints kit -body {
    list [lsort [dict keys [pole_views]]] [pole_diff [file join $::ipqosc_root cells]]
} -result {{mosc_pole/mosc_pole.params mosc_pole/mosc_pole.spice mosc_pole/mosc_pole_sizing.md mosc_pole/mosc_pole_tb-ac.spice mosc_pole/mosc_pole_tb-dc.spice mosc_pole/mosc_pole_tb-mc.spice mosc_pole/mosc_pole_tb-tran.spice mosres_pair/mosres_pair.params mosres_pair/mosres_pair.spice} {}}

test bench-1.7 {planted: a MiM unit 1 um shorter (cap_l) in a copy of the pole's params, or a pair nfet 10 % narrower in a copy of the pair's: the views check fails on that params} -constraints kit -body {
    set out {}
    foreach {name f re to} {
        capl mosc_pole/mosc_pole.params {cap_l +27.49} "cap_l      26.49"
        wn   mosres_pair/mosres_pair.params {wn +(\S+)} ""
    } {
        set d [file join $::ipqosc_root run test-bench views $name]
        file delete -force $d
        foreach c {mosc_pole mosres_pair} { file mkdir $d; file copy [file join $::ipqosc_root cells $c] [file join $d $c] }
        set t [::ipqosc::util::slurp [file join $d $f]]
        if {$to eq ""} { regexp -line "^$re\$" $t -> w; set to [format "wn         %.2f" [expr {$w * 0.9}]] }
        if {![regsub -line "^$re\$" $t $to t]} { error "no line '$re' in $f" }
        ::ipqosc::util::atomic_write [file join $d $f] "# DELIBERATE TEST BUG: a planted fault of lib/ipqosc/bench.test ($name) in a copy of the params; never the product's\n$t"
        set diff [pole_diff $d]
        if {$f in $diff} { planted "bench-1.7 $name" "the views check names [join $diff {, }]" }
        lappend out $name $diff
    }
    set out
} -result {capl mosc_pole/mosc_pole.params wn mosres_pair/mosres_pair.params}

cleanupTests
