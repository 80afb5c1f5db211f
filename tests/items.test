# items.test -- the checklist of the specification's items (spec/items.tsv)
# against the unmet list (spec/unmet.tsv) and the repository: every item not
# built stands in the unmet list, every part.*/fault.* entry of the unmet
# list is an item, every built item's evidence is a tracked file or a row of
# spec/spec.tsv, every line parses; the checklist's ids are pinned here, so
# an item leaves it only by an edit of both. Planted cases: a garbled line, a
# missing or untracked evidence file, an unknown unmet id, an item without
# its unmet entry, an unmet part that is no item, an item dropped with its
# entry, and more, each FAIL with its reason.
source [file join [file dirname [info script]] common.tcl]
package require ipqosc::spec

# the ids of the checklist: the specification's parts, inputs, outputs, hand-over views, oscillator
# rows, planted faults and next-release items (an item removed from spec/items.tsv fails here)
set ::pinned {
    part.solver part.gmid part.netlist part.bench part.bench_jitter part.bias
    part.calibration.clock part.calibration.counter part.calibration.dac part.calibration.model part.calibration.icarus
    part.layout part.guard part.signoff part.osc_layout part.agc_layout
    input.targets input.gmid input.mosres
    output.netlists output.layout_scripts output.benches
    part.views.symbol part.views.lef part.views.veriloga part.views.datasheet
    osc.f0 osc.tuning osc.quad_err osc.thd_vo1 osc.idd osc.startup osc.margin osc.area osc.amp_ratio osc.jitter
    fault.c4x2 fault.r1half fault.vo1_vo2_short fault.mim_space fault.noguard
    part.mixer part.mixer.conv_gain part.mixer.iq_gain part.mixer.iq_phase part.mixer.ron
    part.biquad part.biquad.lp part.biquad.bp
}

# the pinned ids the checklist lacks, and its ids not pinned, one line each
proc unpinned {items} {
    set bad {}
    foreach id $::pinned {
        if {![dict exists $items $id]} { lappend bad "$id is an item of the specification pinned in tests/items.test but spec/items.tsv has no line of it" }
    }
    dict for {id d} $items {
        if {$id ni $::pinned} { lappend bad "spec/items.tsv line [dict get $d line] ($id) is no item pinned in tests/items.test (add it to the pinned ids)" }
    }
    return $bad
}

test items-1.1 {the repository's checklist holds: every line parses, every built item's evidence exists and is tracked, every item not built stands in the unmet list, every part/fault entry of the unmet list is an item} -body {
    set c [::ipqosc::spec::checklist]
    foreach p [dict get $c problems] { puts "items: $p" }
    list [expr {[dict size [dict get $c items]] >= [llength $::pinned]}] [dict get $c problems]
} -result {1 {}}

test items-1.2 {the checklist holds every pinned item of the specification and no other} -body {
    set bad [unpinned [dict get [::ipqosc::spec::checklist] items]]
    foreach b $bad { puts "items: $b" }
    set bad
} -result {}

test items-1.3 {the checklist's items by kind: four hand-over views, five planted faults, the calibration loop's five parts, the mixer's four stretch rows, the biquad's two rows} -body {
    set items [dict get [::ipqosc::spec::checklist] items]
    set n [dict create]
    dict for {id d} $items { dict incr n "[dict get $d kind] [dict get $d state]" }
    list [llength [lsearch -all -glob [dict keys $items] part.views.*]] \
        [llength [lsearch -all -glob [dict keys $items] fault.*]] \
        [llength [lsearch -all -glob [dict keys $items] part.calibration.*]] \
        [llength [lsearch -all -glob [dict keys $items] part.mixer.*]] \
        [llength [lsearch -all -glob [dict keys $items] part.biquad.*]] \
        [lsort -unique [lmap {ks v} $n {lindex $ks 0}]]
} -result {4 5 5 4 2 {fault input next output part row view}}

# ipqosc unmet, what CI prints: its part/fault section shows every item not built under a part/fault id
set ::ipq [file join $::ipqosc_root bin ipqosc]
test items-1.4 {ipqosc unmet prints every part, view, fault and next-release item not built yet, with its reason} -body {
    set rc [catch {exec tclsh $::ipq unmet 2>@1} out]
    set shown [regexp -all -inline -line {^  (?:part|fault)\.\S+} $out]
    set shown [lmap s $shown {string trim $s}]
    set missing {}
    dict for {id d} [dict get [::ipqosc::spec::checklist] items] {
        set ev [dict get $d evidence]
        if {[dict get $d state] eq "unmet" && [::ipqosc::spec::item $ev] && $ev ni $shown} { lappend missing $ev }
    }
    list $rc [regexp -line {^  parts and planted faults of the specification not built yet} $out] $missing \
        [regexp -line {^  part\.views\.datasheet +\(mosc_osc pex\) not built -- .*mosc_osc_datasheet\.md is the schematic-level} $out]
} -result {0 1 {} 1}

# ---- planted: a copy of spec/ with the checklist or the unmet list changed -------------
# name: the copy's folder; script: changes $t (spec/items.tsv's text) and/or $u (spec/unmet.tsv's)
proc planted_spec {name script} {
    set d [file join $::ipqosc_root run test-items $name]
    file delete -force $d
    file mkdir $d
    foreach f [glob [file join $::ipqosc_root spec *.tsv]] { file copy $f $d }
    set t [::ipqosc::util::slurp [file join $d items.tsv]]
    set u [::ipqosc::util::slurp [file join $d unmet.tsv]]
    eval $script
    if {$t eq "\0gone"} { file delete [file join $d items.tsv] } else { ::ipqosc::util::atomic_write [file join $d items.tsv] $t }
    ::ipqosc::util::atomic_write [file join $d unmet.tsv] $u
    set ::env(IPQOSC_SPEC) $d
    ::ipqosc::spec::reset
}
proc unplant {} {
    unset -nocomplain ::env(IPQOSC_SPEC)
    ::ipqosc::spec::reset
}
# the line number at which text t holds its first line starting with prefix (0: none)
proc lineof {t prefix} {
    set n 0
    foreach l [split $t \n] {
        incr n
        if {[string match "$prefix*" $l]} { return $n }
    }
    return 0
}
# the problems of the planted copy that name what, or that are want exactly
proc problems_of {pattern} {
    lsearch -all -inline -glob [dict get [::ipqosc::spec::checklist] problems] $pattern
}
# a line of the checklist
proc iline {args} { join $args \t }

set ::untracked [file join $::ipqosc_root run test-items untracked.txt]
foreach {k what script pattern want} {
    1 {a garbled line (the evidence column lost)}
      { append t [iline part.extra part "an extra part" built] \n }
      {spec/items.tsv line * has 4 fields*}
      {spec/items.tsv line $n has 4 fields, expected 5 (id kind what state evidence)}
    2 {a built item whose evidence file is missing}
      { append t [iline part.extra part "an extra part" built lib/ipqosc/spec.tcl,lib/ipqosc/nosuch.tcl] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): built, but its evidence lib/ipqosc/nosuch.tcl does not exist}
    3 {a built item whose evidence file exists but is not tracked}
      { append t [iline part.extra part "an extra part" built run/test-items/untracked.txt] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): built, but its evidence run/test-items/untracked.txt is not tracked (commit it)}
    4 {an unmet item under an unknown unmet id}
      { append t [iline part.extra part "an extra part" unmet osc.nosuch] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): unmet, but 'osc.nosuch' is an unknown unmet id (no row of spec/spec.tsv, nor a part.* or fault.* id)}
    5 {an item not built whose entry is gone from the unmet list (part.calibration.dac)}
      { set u [regsub -line {^part\.calibration\.dac\t[^\n]*\n} $u ""] }
      {* (part.calibration.dac)*}
      {spec/items.tsv line $n (part.calibration.dac): unmet, but spec/unmet.tsv has no entry of part.calibration.dac (add its line: part.calibration.dac, cell, stage and corner or -, not built, why)}
    6 {a part of the unmet list that is no item (part.pll)}
      { append u [join {part.pll - - - {not built} {a PLL}} \t] \n }
      {spec/unmet.tsv line * part.pll*}
      {spec/unmet.tsv line $n lists part.pll, which no item of spec/items.tsv names (add the item, state unmet, evidence part.pll)}
    7 {an unknown state}
      { set t [regsub -line {^(part\.bias\t[^\t]*\t[^\t]*)\tunmet\t} $t "\\1\tdone\t"] }
      {* (part.bias)*}
      {spec/items.tsv line $n (part.bias): unknown state 'done' (built or unmet)}
    8 {a duplicated id}
      { append t [iline part.bias part "the bias again" unmet part.bias] \n }
      {*duplicated id*}
      {spec/items.tsv line $n (part.bias): duplicated id (first on line $n0)}
    9 {a built item whose evidence row is no row of spec/spec.tsv}
      { append t [iline part.extra part "an extra part" built row:osc.nosuch] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): built, but its evidence row:osc.nosuch is no row of spec/spec.tsv}
    10 {a row of the specification's table marked built while the unmet list lists it (osc.f0)}
      { set t [regsub -line {^(osc\.f0\t[^\t]*\t[^\t]*)\tunmet\tosc\.f0$} $t "\\1\tbuilt\trow:osc.f0"] }
      {* (osc.f0)*}
      {spec/items.tsv line $n (osc.f0): built, but spec/unmet.tsv lists * entries of row osc.f0: its state is 'unmet' with evidence osc.f0}
    11 {an unknown kind}
      { append t [iline part.extra widget "an extra part" unmet part.bias] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): unknown kind 'widget' (part, input, output, view, row, fault or next)}
    12 {a built item with no evidence}
      { append t [iline part.extra part "an extra part" built {}] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): built, but its evidence '' is empty or has an empty element (a comma list of tracked files and row:<id>)}
    13 {a built item whose evidence leaves the project}
      { append t [iline part.extra part "an extra part" built ../outside.tcl] \n }
      {* (part.extra)*}
      {spec/items.tsv line $n (part.extra): built, but its evidence '../outside.tcl' is no path from the project root}
    14 {the checklist missing}
      { set t "\0gone" }
      {*missing*}
      {spec/items.tsv is missing (the checklist of the specification's items)}
    15 {a garbled unmet list}
      { append u [join {part.pll - - - 3 {a PLL}} \t] \n }
      {spec/unmet.tsv:*}
      {spec/unmet.tsv: malformed spec: unmet.tsv line $n (part.pll - - -): a part or fault of the specification is 'not built', not '3'}
} {
    test items-2.$k "planted: $what is FAIL with its reason" -setup {
        file mkdir [file dirname $::untracked]
        ::ipqosc::util::atomic_write $::untracked "not tracked\n"
        planted_spec case$k $script
    } -body {
        # the line the planted change sits on: the checklist's (or the unmet list's) last line, or the line it changed
        set d $::env(IPQOSC_SPEC)
        set it [expr {[file exists [file join $d items.tsv]] ? [::ipqosc::util::slurp [file join $d items.tsv]] : ""}]
        set ut [::ipqosc::util::slurp [file join $d unmet.tsv]]
        switch -- $k {
            5 { set n [lineof $it part.calibration.dac\t] }
            6 - 15 { set n [llength [split [string trimright $ut \n] \n]] }
            7 { set n [lineof $it part.bias\t] }
            8 { set n [llength [split [string trimright $it \n] \n]]; set n0 [lineof $it part.bias\t] }
            10 { set n [lineof $it osc.f0\t] }
            default { set n [llength [split [string trimright $it \n] \n]] }
        }
        set want [subst -nocommands $want]
        set got [problems_of $pattern]
        set hit [lsearch -inline -glob $got $want]
        if {$hit ne ""} { planted "checklist: $what" $hit }
        list [expr {$hit ne ""}] [expr {$hit ne "" ? "" : $got}]
    } -cleanup unplant -result {1 {}}
}

test items-2.16 {planted: an item dropped from the checklist together with its unmet entry (the silent loss: the checklist and the unmet list agree) fails on the pinned ids} -setup {
    planted_spec case16 {
        set t [regsub -line {^part\.calibration\.icarus\t[^\n]*\n} $t ""]
        set u [regsub -line {^part\.calibration\.icarus\t[^\n]*\n} $u ""]
    }
} -body {
    set c [::ipqosc::spec::checklist]
    set bad [unpinned [dict get $c items]]
    foreach b $bad { planted "checklist: an item dropped with its unmet entry" $b }
    list [lsearch -all -inline -glob [dict get $c problems] *icarus*] $bad
} -cleanup unplant -result {{} {{part.calibration.icarus is an item of the specification pinned in tests/items.test but spec/items.tsv has no line of it}}}

test items-2.17 {planted: a part built in the checklist while the unmet list still lists it (part.bias built, its entry kept) fails: the entry names no item} -setup {
    planted_spec case17 {
        set t [regsub -line {^(part\.bias\t[^\t]*\t[^\t]*)\tunmet\tpart\.bias$} $t "\\1\tbuilt\tlib/ipqosc/spec.tcl"]
    }
} -body {
    set got [problems_of {spec/unmet.tsv line * part.bias*}]
    foreach g $got { planted "checklist: part.bias built, its unmet entry kept" $g }
    llength $got
} -cleanup unplant -result 1

file delete -force [file join $::ipqosc_root run test-items]
cleanupTests
