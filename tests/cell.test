# cell.test -- the flow is cell-generic: a throw-away cell from a fixture
# folder (tests/fixtures/cells/fxdiv/: its own _size.tcl, _bench.tcl, params,
# input and spec rows; a divider of two res_xhigh_po resistors) runs through
# size, netlist, bench, sim sch and check in a copy of the tree, with no
# change to lib/; a figure rule that yields NaN makes its row FAIL with the
# reason; provenance holds the cell's rule files. The stage packages name no
# cell.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::cell
package require ipqosc::spec
kit_constraint ngspice

set fx [file join $::ipqosc_root tests fixtures cells fxdiv]
set tree [file join $::ipqosc_root run test-cell tree]

# a copy of the tracked tree (run/ left out) plus the fixture cell and its spec rows
proc copy_tree {} {
    global tree fx
    file delete -force $tree
    foreach f [split [exec git -C $::ipqosc_root ls-files -co --exclude-standard] \n] {
        if {$f eq "" || [string match run/* $f] || ![file exists [file join $::ipqosc_root $f]]} continue
        file mkdir [file dirname [file join $tree $f]]
        file copy [file join $::ipqosc_root $f] [file join $tree $f]
    }
    file mkdir [file join $tree cells fxdiv]
    foreach f {fxdiv_size.tcl fxdiv_bench.tcl} { file copy [file join $fx $f] [file join $tree cells fxdiv $f] }
    set rows [lsearch -all -inline -not -regexp [split [::ipqosc::util::slurp [file join $fx spec_rows.tsv]] \n] {^#|^$}]
    set spec [file join $tree spec spec.tsv]
    ::ipqosc::util::atomic_write $spec "[string trimright [::ipqosc::util::slurp $spec] \n]\n[join $rows \n]\n"
    file mkdir [file join $tree run]
    file copy [file join $fx fxdiv.in] [file join $tree run fxdiv.in]
}
proc ipq {args} {
    global tree
    set rc [catch {exec env IPQOSC_RELEASED=0 tclsh [file join $tree bin ipqosc] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] end] }
    return [list $rc $out]
}
proc tf {args} { return [file join $::tree {*}$args] }
if {[testConstraint kit]} { copy_tree }

test cell-1.1 {the fixture cell is a cell: its folder has the rule files, the loader finds its procs and variables} -constraints kit -body {
    list [::ipqosc::cell::exists fxdiv $tree] [expr {"fxdiv" in [::ipqosc::cell::names $tree]}] \
        [::ipqosc::cell::exists fxdiv] [llength [::ipqosc::cell::var fxdiv figures "" $tree]]
} -result {1 1 0 12}

test cell-1.2 {size: the fixture's rule writes its params (as the fixture holds them), netlist, benches and sizing report} -constraints kit -body {
    lassign [ipq size [tf run fxdiv.in]] rc out
    list $rc [expr {[::ipqosc::util::slurp [tf cells fxdiv fxdiv.params]] eq [::ipqosc::util::slurp [file join $fx fxdiv.params]]}] \
        [lsort [lmap f [glob -directory [tf cells fxdiv] *] {file tail $f}]] $out
} -result [list 0 1 {fxdiv.params fxdiv.spice fxdiv_bench.tcl fxdiv_size.tcl fxdiv_sizing.md fxdiv_tb-ac.spice fxdiv_tb-dc.spice} [join [lmap f {fxdiv.params fxdiv.spice fxdiv_tb-dc.spice fxdiv_tb-ac.spice fxdiv_sizing.md} {tf cells fxdiv $f}] \n]]

test cell-1.3 {netlist and bench rewrite the same views from the params} -constraints kit -body {
    set before [lmap f {fxdiv.spice fxdiv_tb-dc.spice fxdiv_tb-ac.spice} {::ipqosc::util::slurp [tf cells fxdiv $f]}]
    lassign [ipq netlist fxdiv] rc1
    lassign [ipq bench fxdiv] rc2
    set after [lmap f {fxdiv.spice fxdiv_tb-dc.spice fxdiv_tb-ac.spice} {::ipqosc::util::slurp [tf cells fxdiv $f]}]
    list $rc1 $rc2 [expr {$before eq $after}] [regexp -line {^\.subckt fxdiv in out gnd$} [lindex $after 0]] \
        [regexp -line {^\* by hand: tclsh bin/ipqosc tb cells/fxdiv/fxdiv_tb-dc\.spice } [lindex $after 1]]
} -result {0 0 1 1 1}

test cell-1.4 {sim sch: one ngspice process per corner runs both benches; every row met at every corner} -constraints kit -body {
    lassign [ipq sim fxdiv sch] rc out
    set ::simout $out
    set lines [lsearch -all -inline -regexp [split $out \n] {^fx\.}]
    list $rc [llength [regexp -all -line -inline {^  ngspice +\d+/\d+ +run/fxdiv/sch/\S+ } $out]] \
        [llength [lsearch -all -regexp $lines { pass }]] [expr {1 + 2 * [llength [::ipqosc::spec::corners]]}] \
        [regexp -line {^pole\.} $out]
} -result [list 0 [llength [::ipqosc::spec::corners]] [expr {1 + 2 * [llength [::ipqosc::spec::corners]]}] [expr {1 + 2 * [llength [::ipqosc::spec::corners]]}] 0]

test cell-1.5 {check: the fixture's rows only, exit 0; provenance holds its rule files, no formula text of a stage} -constraints kit -body {
    lassign [ipq check fxdiv] rc out
    set res [::ipqosc::util::slurp [tf run fxdiv results.tsv]]
    list $rc [regexp -line {^(pole|sign|cc|osc)\.} $out] [regexp -line "^#on\tsch\tcells/fxdiv/fxdiv_bench.tcl\t\[0-9a-f\]{64}$" $res] \
        [regexp -line "^#on\tsch\tcells/fxdiv/fxdiv_size.tcl\t" $res] [regexp {figure_rules|table } $res]
} -result {0 0 1 1 0}

test cell-1.6 {a committed bench of the fixture runs by hand at a corner} -constraints kit -body {
    lassign [ipq tb [tf cells fxdiv fxdiv_tb-dc.spice] ss] rc out
    list $rc [regexp -line {^RESULT ratio 0\.5} $out] [regexp -line {^RESULT r_dc \S+} $out]
} -result {0 1 1}

test cell-2.1 {the cell's figure rule edited: check refuses the old figures as stale, naming the rule file} -constraints kit -body {
    set f [tf cells fxdiv fxdiv_bench.tcl]
    set ::keep [::ipqosc::util::slurp $f]
    ::ipqosc::util::atomic_write $f [string map {{{$ratio}} {{sqrt(-$ratio)}}} $::keep]
    lassign [ipq check fxdiv] rc out
    set st [lsearch -inline -regexp [split $out \n] {^stale: }]
    if {$rc == 1} { planted "stale results after the cell's _bench.tcl changed" $st }
    list $rc [regexp {^stale: results of stage sch were measured on other inputs: cells/fxdiv/fxdiv_bench.tcl changed since \(rerun: ipqosc sim fxdiv sch\)$} $st]
} -result {1 1}

test cell-2.2 {a figure rule that yields NaN: its row is FAIL with the reason at every corner, exit 1, the other rows still pass} -constraints kit -body {
    lassign [ipq sim fxdiv sch] rc out
    set bad [lsearch -all -inline -regexp [split $out \n] {^fx\.ratio }]
    set ok [lsearch -all -inline -regexp [split $out \n] {^fx\.r .* pass }]
    if {$rc == 1} { planted "fixture cell: figure rule sqrt(-ratio)" [lindex $bad 0] }
    ::ipqosc::util::atomic_write [tf cells fxdiv fxdiv_bench.tcl] $::keep
    list $rc [llength $bad] [llength [lsearch -all -regexp $bad { FAIL .* FAIL +sqrt\(-\$ratio\) gives no finite number at \w+ \(sch\)}]] [llength $ok]
} -result [list 1 [llength [::ipqosc::spec::corners]] [llength [::ipqosc::spec::corners]] 1]

test cell-2.3 {a CELL that is no cell folder: one line naming it, exit 1} -body {
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] sim nocell sch} msg]
    list $rc [llength [split [string trim $msg] \n]] [string match "ipqosc: error: unknown cell 'nocell': no cells/nocell/nocell_size.tcl (cells: *mosc_pole*)" $msg]
} -result {1 1 1}

test cell-2.4 {an input naming no cell folder: one line, exit 1} -body {
    set d [file join $::ipqosc_root run test-cell]
    file mkdir $d
    ::ipqosc::util::atomic_write [file join $d nocell.in] "cell nocell\nf0 1\n"
    set rc [catch {exec tclsh [file join $::ipqosc_root bin ipqosc] size [file join $d nocell.in]} msg]
    list $rc [string match "ipqosc: error: input file *nocell.in: unknown cell 'nocell' (cells: *)" $msg]
} -result {1 1}

test cell-3.1 {the stage packages name no cell and no figure of one (only comments; milestone and table keep their own subject)} -body {
    set bad {}
    foreach f [glob [file join $::ipqosc_root lib ipqosc *.tcl] [file join $::ipqosc_root lib ipqosc magic *.tcl]] {
        if {[file tail $f] in {milestone.tcl table.tcl}} continue
        set n 0
        foreach line [split [::ipqosc::util::slurp $f] \n] {
            incr n
            if {[string match "#*" [string trimleft $line]]} continue
            if {[regexp {mosc_pole|mosres_pair|pole\.|pair_lvt} $line]} { lappend bad "[file tail $f]:$n" }
        }
    }
    set bad
} -result {}

# ---- make all / make bench print a line as each ngspice job ends, as it ends ----------------
# stream -- run a command, reading its output line by line as it comes: {rc t_eof {{t line} ...}} (ms)
proc stream {args} {
    set fh [open |[concat $args [list 2>@1]] r]
    set lines {}
    while {[gets $fh line] >= 0} { lappend lines [list [clock milliseconds] $line] }
    set t1 [clock milliseconds]
    set rc [catch {close $fh}]
    return [list $rc $t1 $lines]
}
# job_lines -- the per-job lines of a stream: {{t seconds} ...}
proc job_lines {lines} {
    set out {}
    foreach l $lines {
        if {[regexp {^  ngspice +\d+/\d+ +run/fxdiv/sch/\S+ +([0-9.]+) s$} [lindex $l 1] -> s]} { lappend out [list [lindex $l 0] $s] }
    }
    return $out
}

test cell-4.1 {make bench (its output filtered through grep) shows a line per ngspice job, each as it ends: one job at a time, the first line comes before the end by at least half the later jobs' time; then each planted fault of FAULTS on each of its designs, with its wall time and ngspice CPU-s} -constraints kit -body {
    lassign [stream make -s -C $tree bench INPUTS=[tf run fxdiv.in] JOBS=1 FAULTS=mosres_pair/notie_avss] rc t1 lines
    set j [job_lines $lines]
    set later 0.0
    foreach x [lrange $j 1 end] { set later [expr {$later + [lindex $x 1]}] }
    set gap [expr {($t1 - [lindex $j 0 0]) / 1000.0}]
    puts "make bench: [llength $j] job lines; first [format %.2f $gap] s before the end, the later jobs took [format %.2f $later] s"
    list $rc [llength $j] [expr {$later > 0 && $gap >= 0.5 * $later}] [llength [lsearch -all -regexp [lmap l $lines {lindex $l 1}] {^stage fxdiv +(size|sim_sch|total) }]] \
        [llength [lsearch -all -regexp [lmap l $lines {lindex $l 1}] {^FAULT-TIME mosres_pair/notie_avss on (mosres_pair|mosc_pole): [0-9.]+ s wall, ngspice 0 processes 0.0 CPU-s; .*the tree left as it was$}]]
} -result [list 0 [llength [::ipqosc::spec::corners]] 1 3 2]

test cell-4.2 {make all shows a line per ngspice job too} -constraints kit -body {
    lassign [stream make -s -C $tree all INPUTS=[tf run fxdiv.in] JOBS=1] rc t1 lines
    list $rc [llength [job_lines $lines]]
} -result [list 0 [llength [::ipqosc::spec::corners]]]

cleanupTests
