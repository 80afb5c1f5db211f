# milestone.test -- the first milestone: its rows and spec/spec.tsv agree (and
# a limit changed in the spec is caught), the committed report is what the
# tool writes, its decisions and findings, its THD machinery against closed
# forms, and malformed input.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::milestone
kit_constraint {}

# rows of a milestone.tsv and the disagreements with a spec folder
proc ms_rows {file} {
    set out {}
    foreach line [split [::ipqosc::util::slurp $file] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out [lrange [split $line \t] 0 3]
    }
    return $out
}
proc disagreements {msfile} {
    set bad {}
    set ids {}
    foreach r [ms_rows $msfile] {
        lassign $r id mn mx unit
        lappend ids $id
        if {[catch {::ipqosc::spec::row $id} row]} { lappend bad "$id missing"; continue }
        foreach k {min max unit} v [list $mn $mx $unit] {
            set s [dict get $row $k]
            if {$s ne $v && !([string is double -strict $s] && [string is double -strict $v] && $s == $v)} { lappend bad "$id $k $s != $v" }
            if {[dict get $row kind] ne "binding"} { lappend bad "$id not binding" }
        }
    }
    # every binding oscillator or conveyor row of the spec comes from the milestone (the cross-check
    # rows *.xchk_* hold two measurements of one figure against each other, not a limit of the block;
    # rows a later issue added say so in their note, "issue 13: ...", and tests/mosc_osc.test pins their limits)
    foreach row [::ipqosc::spec::rows] {
        set id [dict get $row id]
        if {[regexp {^issue (\d+):} [dict get $row note] -> n] && $n > 5} continue
        if {[dict get $row kind] eq "binding" && [regexp {^(osc|cc)\.} $id] && ![string match *.xchk_* $id] && $id ni $ids} { lappend bad "$id not in the milestone" }
    }
    return [lsort -unique $bad]
}
set msfile [file join $::ipqosc_root spec milestone.tsv]

test milestone-1.1 {spec/spec.tsv holds every limit the milestone fixed, unchanged, and no other oscillator or conveyor limit} -body {
    disagreements $msfile
} -result {}

test milestone-1.2 {the table is fixed: a conveyor limit changed in spec.tsv (cc.rz 567.4 -> 250) fails} -setup {
    set d [file join $::ipqosc_root run test-milestone spec]
    file delete -force $d; file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    set t [::ipqosc::util::slurp [file join $d spec.tsv]]
    ::ipqosc::util::atomic_write [file join $d spec.tsv] [regsub -line {^(cc\.rz(\t[^\t]*){4})\t[0-9.]+\t} $t "\\1\t250\t"]
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
} -body {
    disagreements $msfile
} -cleanup {
    unset ::env(IPQOSC_SPEC)
    ::ipqosc::spec::reset
} -match glob -result {{cc.rz min 250 != *}}

test milestone-1.3 {a row of the specification's oscillator table revised in spec.tsv (THD 5 -> 10 %) fails} -setup {
    set d [file join $::ipqosc_root run test-milestone spec2]
    file delete -force $d; file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    set t [::ipqosc::util::slurp [file join $d spec.tsv]]
    ::ipqosc::util::atomic_write [file join $d spec.tsv] [string map [list "\t-\t5\t%\t<= 5 %" "\t-\t10\t%\t<= 5 %"] $t]
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
} -body {
    disagreements $msfile
} -cleanup {
    unset ::env(IPQOSC_SPEC)
    ::ipqosc::spec::reset
} -result {{osc.thd_vo1 max 10 != 5}}

test milestone-1.4 {the specification's limits stand: every oscillator row of the milestone carries the specification's figure} -body {
    lmap id {osc.f0 osc.tuning osc.quad_err osc.thd_vo1 osc.idd osc.startup} {
        set r [lsearch -inline -index 0 [ms_rows $msfile] $id]
        list $id [lindex $r 1] [lindex $r 2]
    }
} -result {{osc.f0 3.0846 3.2754} {osc.tuning 1.4 -} {osc.quad_err - 3} {osc.thd_vo1 - 5} {osc.idd - 1.5} {osc.startup - 20}}

set ::res ""
proc res {} {
    if {$::res eq ""} { set ::res [::ipqosc::milestone::analyse [::ipqosc::milestone::read_in [file join $::ipqosc_root spec milestone.in]]] }
    return $::res
}

test milestone-2.1 {the committed spec/milestone.md, .tsv and behavioural bench are what the tool writes (its simulation check passes)} -constraints kit -body {
    set d [file join $::ipqosc_root run test-milestone out]
    file delete -force $d; file mkdir $d
    set ::msout [::ipqosc::milestone::write [file join $::ipqosc_root spec milestone.in] $d [file join $d beh] [res]]
    lmap f {milestone.tsv milestone.md milestone_tb-tran.spice} {
        expr {[::ipqosc::util::slurp [file join $d $f]] eq [::ipqosc::util::slurp [file join $::ipqosc_root spec $f]]}
    }
} -result {1 1 1}

test milestone-2.4 {check by simulation: every estimate within its tolerance of the behavioural bench; with R1 = 2 R (its device width halved) the solver says it does not start} -body {
    set md [::ipqosc::util::slurp [file join $::ipqosc_root spec milestone.md]]
    set sec [string range $md [string first "## Check by simulation" $md] end]
    # up to the next section (issue 14 appends "## Amplitude control")
    if {[set e [string first "\n## " $sec 5]] > 0} { set sec [string range $sec 0 $e] }
    puts [join [lsearch -all -inline -regexp [split $sec \n] {^\| [a-zA-Z]}] \n]
    list [llength [regexp -all -inline -line {\| pass \|$} $sec]] [regexp {FAIL} $sec] \
        [regexp {with R1 = 2 R and the nominal case's conveyors at tt the solver says "does not start: margin -[0-9.]+ %"} $sec]
} -result {7 0 1}

test milestone-2.2 {decisions: k = 3.5 (k = 2.5 and 2.75 do not start at the least margin); margin held at every corner} -constraints kit -body {
    set r [res]
    set k [dict get $r k]
    set per [dict get $k per]
    list [dict get $k k] [lmap kd [dict get $r ks] {list [dict get $kd k] [dict get $kd ok]}] \
        [expr {[tcl::mathfunc::min {*}[lmap {c p} $per {dict get $p mmin}]] > [dict get $r m_req]}]
} -result {3.5 {{2.5 0} {2.75 0} {3 0} {3.25 1} {3.5 1} {4 1}} 1}

test milestone-2.3 {finding: the signed-off pole cannot reach f0 at 1.62 V; the revised widths and window reach every case within 3 %} -constraints kit -body {
    set r [res]
    set cur [dict get $r cal_cur]
    set rev [dict get $r cal_rev]
    # cases the signed-off pole calibrates no closer than 3 %: all at the low rail, where vc may not pass avdd
    set miss [lmap row [dict get $cur rows] {expr {abs([dict get $row err]) > 3 ? "[dict get $row mos]/[dict get $row mim]/[dict get $row vdd]" : [continue]}}]
    list [dict get $cur unreached] $miss [dict get $rev unreached] [expr {[dict get $rev max_err] + [dict get $r in counter_err] <= 3}] \
        [expr {[lindex [dict get $r window] 2] <= 0.81 + 1e-9}]
} -result {6 {ss/nom/1.62 ss/high/1.62 sf/high/1.62} 0 1 1}

test milestone-3.1 {limiter: the DFT's fundamental of a clipped cosine equals the describing function (closed form) and its 3rd harmonic the trapezoid integral} -body {
    set a 0.6
    set h [::ipqosc::milestone::clip_harm 1.0 1.0 $a $a]
    set h1 [::ipqosc::osc::cabs [lindex $h 0]]
    # b3 = (1/pi) int_0^2pi clip(cos t) cos(3t) dt, 20000-point trapezoid
    set n 20000; set s 0.0
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {2 * acos(-1) * $i / $n}]
        set s [expr {$s + min($a, max(-$a, cos($t))) * cos(3 * $t)}]
    }
    set b3 [expr {2.0 * $s / $n}]
    # 128 samples a period: agreement within 0.2 %; no even harmonic from a symmetric clip
    list [expr {abs($h1 / [::ipqosc::osc::df_sat $a] - 1) < 2e-3}] [expr {abs([lindex $h 2 0] / $b3 - 1) < 2e-3}] [expr {[::ipqosc::osc::cabs [lindex $h 1]] < 1e-12}]
} -result {1 1 1}

test milestone-3.2 {a linear resistor and an unclipped limiter give no distortion; an asymmetric limit gives a 2nd harmonic} -body {
    set d [dict create r1 5e3 r2 5e3 r3 5e3 r4 5e3 r5 5e3 c2 1e-11 c4 1e-11 c5 2.857e-12 p 1.0]
    set w0 [expr {2 * acos(-1) * 3.18e6}]
    set lin [::ipqosc::milestone::thd $d 1.0 0.15 1.0 0.0 {2e-4 0 0 0 0} 0.0 $w0]
    set asy [::ipqosc::milestone::thd $d 1.0 0.15 20e-6 0.2 {2e-4 0 0 0 0} 0.0 $w0]
    set sym [::ipqosc::milestone::thd $d 1.0 0.15 20e-6 0.0 {2e-4 0 0 0 0} 0.0 $w0]
    list [expr {[dict get $lin thd] < 1e-9}] [expr {[lindex [dict get $asy h] 0] > 100 * [lindex [dict get $sym h] 0]}] [expr {[dict get $sym thd] > 0.1}]
} -result {1 1 1}

test milestone-3.3 {the pair's polynomial fit reproduces a synthetic cubic exactly} -body {
    set x [dict create agnd 0.9 w {1.0 1.0} t [dict create {pair_lvt tt 1.700} [lmap v {-0.3 -0.2 -0.1 0 0.1 0.2 0.3} {list $v [expr {1e-4 * $v + 3e-5 * $v**3}] 0.0}] \
                                                {pair_lvt tt 1.725} [lmap v {-0.3 -0.2 -0.1 0 0.1 0.2 0.3} {list $v [expr {1e-4 * $v + 3e-5 * $v**3}] 0.0}]]]
    lassign [::ipqosc::milestone::pair_poly $x tt 0.81] a1 a2 a3 a4 a5
    list [format %.4e $a1] [format %.4e $a3] [expr {abs($a2) < 1e-12 && abs($a4) < 1e-12 && abs($a5) < 1e-12}]
} -result {1.0000e-04 3.0000e-05 1}

test milestone-3.4 {cross-check: the table's polynomial and harmonic code predict the pole's THD bench (ngspice, committed report) within -20/+25 % at every corner} -body {
    set in [::ipqosc::milestone::read_in [file join $::ipqosc_root spec milestone.in]]
    set x [::ipqosc::milestone::ctx $in]
    set rep [::ipqosc::util::slurp [file join $::ipqosc_root cells [dict get $in pole] [dict get $in pole]_report.md]]
    set bad {}
    foreach c [::ipqosc::spec::corners] {
        if {![regexp -line "^pole\\.thd\\s+sch\\s+$c\\s+(\\S+)" $rep -> meas]} { lappend bad "$c: no measured THD"; continue }
        set mos [dict get [::ipqosc::spec::corner $c] mos]
        set pred [::ipqosc::milestone::pole_thd $x $mos [dict get $x vov_nom] [::ipqosc::spec::cond thd_vpk]]
        puts [format "  pole THD at %s: table %.3f %%, ngspice %.3f %%, ratio %.3f" $c $pred $meas [expr {$pred / $meas}]]
        if {$pred / $meas < 0.8 || $pred / $meas > 1.25} { lappend bad "$c $pred $meas" }
    }
    set bad
} -result {}

test milestone-3.5 {the mismatch sigma the milestone assumes is the pole's measured one (committed report, schematic Monte Carlo)} -body {
    set in [::ipqosc::milestone::read_in [file join $::ipqosc_root spec milestone.in]]
    set rep [::ipqosc::util::slurp [file join $::ipqosc_root cells [dict get $in pole] [dict get $in pole]_report.md]]
    regexp -line {^pole\.r_mismatch\s+sch\s+tt\s+(\S+)} $rep -> meas
    expr {abs([dict get $in sigma_r] * 100 - $meas) < 0.05}
} -result 1

test milestone-4.1 {malformed milestone input: one line naming the key, exit non-zero, nothing written} -body {
    set d [file join $::ipqosc_root run test-milestone bad]
    file mkdir $d
    set f [file join $d bad.in]
    ::ipqosc::util::atomic_write $f [string map {"rx_max        150" "rx_max        lots"} [::ipqosc::util::slurp [file join $::ipqosc_root spec milestone.in]]]
    set before [::ipqosc::util::slurp $msfile]
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] milestone $f} msg]
    list $rc $msg [expr {$before eq [::ipqosc::util::slurp $msfile]}]
} -result [list 1 "ipqosc: error: malformed milestone input [file join $::ipqosc_root run test-milestone bad bad.in]: 'rx_max' has non-numeric 'lots'" 1]

test milestone-4.2 {a missing key is named} -body {
    set d [file join $::ipqosc_root run test-milestone bad]
    set f [file join $d miss.in]
    ::ipqosc::util::atomic_write $f [regsub -line {^dac_bits.*$} [::ipqosc::util::slurp [file join $::ipqosc_root spec milestone.in]] ""]
    catch {::ipqosc::milestone::read_in $f} msg
    set msg
} -match glob -result {malformed milestone input *: missing 'dac_bits'}

cleanupTests
