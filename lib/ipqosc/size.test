# size.test -- the solver: R from f0 and C, MiM array, structure choice,
# infeasible input, and that a failing run writes nothing.
source [file join [file dirname [info script]] .. .. tests common.tcl]
package require ipqosc::inputs
package require ipqosc::size
kit_constraint ngspice

set ref [file join $::ipqosc_root tests cases ref_pole.in]
proc variant {from to} {
    set d [file join $::ipqosc_root run test-size]
    file mkdir $d
    set f [file join $d bad.in]
    ::ipqosc::util::atomic_write $f [string map [list $from $to] [::ipqosc::util::slurp $::ref]]
    return $f
}

test size-1.1 {R = 1/(2 pi f0 C) for the reference example (hand: 5004.9 ohm)} -body {
    ::ipqosc::size::r_target 3.18e6 10e-12
} -match rel -result {5004.9 1e-4}

test size-1.2 {MiM array for 10 pF: 3 x 2 units of 30 um, C within 0.1 %} -body {
    set d [::ipqosc::size::cap 10e-12 30]
    list [dict get $d cap_nx] [dict get $d cap_ny] [dict get $d cap_w] \
        [format %.3f [expr {[::ipqosc::size::mim_c [dict get $d cap_w] [dict get $d cap_l] 6] / 10e-12}]]
} -result {3 2 30.00 1.000}

test size-1.3 {MiM corners move C by the kit's +-11 %} -body {
    list [format %.2f [expr {[::ipqosc::size::mim_c 30 27.49 6 high] / [::ipqosc::size::mim_c 30 27.49 6]}]] \
         [format %.2f [expr {[::ipqosc::size::mim_c 30 27.49 6 low] / [::ipqosc::size::mim_c 30 27.49 6]}]]
} -result {1.12 0.88}

test size-2.1 {the reference example picks the lvt pair; widths and vc_nom as committed} -constraints kit -body {
    set in [::ipqosc::inputs::read $ref]
    set r [::ipqosc::size::size $in [file join $::ipqosc_root run test-size solve]]
    set res [dict get $r params mosres_pair]
    set com [::ipqosc::size::read_params [file join $::ipqosc_root cells mosres_pair mosres_pair.params]]
    set pole [::ipqosc::size::read_params [file join $::ipqosc_root cells mosc_pole mosc_pole.params]]
    list [lindex [lsearch -inline -index 1 [lmap e [dict get $r evals] {list [dict get $e ok] [dict get $e structure]}] pair_lvt] 0] \
        [expr {[dict get $res wn] == [dict get $com wn]}] [expr {[dict get $res wp] == [dict get $com wp]}] \
        [expr {[dict get $r params mosc_pole vc_nom] == [dict get $pole vc_nom]}]
} -result {1 1 1 1}

test size-2.2 {only the lvt pair is feasible: the table shows why the others fail} -constraints kit -body {
    lmap e [dict get $r evals] { list [dict get $e structure] [dict get $e ok] }
} -result {{nfet 0} {pfet 0} {pair 0} {pair_lvt 1} {pair_lvt_psub 0}}

test size-3.1 {infeasible f0 (R too low for w_max): one line, non-zero exit} -body {
    set f [variant "f0         3.18e6" "f0         60e6"]
    list [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $f} msg] [llength [split [string trim $msg] \n]] \
        [string match "ipqosc: error: infeasible: no MOS-resistor structure gives R = *" $msg]
} -result {1 1 1}

test size-3.2 {C so small that no width fits (R too high for w_min)} -body {
    set f [variant "c          10e-12" "c          0.05e-12"]
    catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $f} msg
    string match "*infeasible*w_min*" $msg
} -result 1

test size-3.3 {a failing size run leaves every committed view untouched} -body {
    set files [glob [file join $::ipqosc_root cells * *]]
    set before [lmap f $files {::ipqosc::util::slurp $f}]
    set f [variant "f0         3.18e6" "f0         60e6"]
    catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $f}
    set after [lmap f $files {::ipqosc::util::slurp $f}]
    list [expr {$before eq $after}] [llength [glob -nocomplain [file join $::ipqosc_root cells * *.tmp*]]]
} -result {1 0}

test size-3.4 {unknown corner in the input} -body {
    set f [variant "{tt ss ff sf fs}" "{tt qq}"]
    catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $f} msg
    set msg
} -result {ipqosc: error: unknown corner: qq (known: tt, ss, ff, sf, fs)}

test size-3.5 {missing table} -body {
    set f [variant "tests/cases/mosres_table.tsv" "tests/cases/none.tsv"]
    catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size $f} msg
    string match "ipqosc: error: missing table: */tests/cases/none.tsv (run: ipqosc table)" $msg
} -result 1

test size-4.1 {the solver reads its R-ratio limit from the spec: raise it past every structure and sizing fails} -constraints kit -setup {
    set d [file join $::ipqosc_root run test-size spec]
    file delete -force $d
    file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    set t [::ipqosc::util::slurp [file join $d spec.tsv]]
    ::ipqosc::util::atomic_write [file join $d spec.tsv] [regsub -line {^(pole\.r_ratio(\t[^\t]*){4})\t1\.4\t} $t "\\1\t2.8\t"]
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
} -body {
    catch {::ipqosc::size::size [::ipqosc::inputs::read $ref] [file join $::ipqosc_root run test-size solve2]} msg
    list [::ipqosc::spec::limit pole.r_ratio min] [string match "infeasible:*pair_lvt: R ratio * < 3.080 at *" $msg]
} -cleanup {
    unset ::env(IPQOSC_SPEC)
    ::ipqosc::spec::reset
} -result {2.8 1}

cleanupTests
