#!/usr/bin/env tclsh
# all.tcl -- run every tcltest suite (lib/ipqosc/*.test, then tests/*.test),
# each in its own tclsh, and print the plain closing line "N passed, N failed".
# A skipped test (e.g. nokit) counts as failed when CI=true: CI has the kit.
# A tracked file that a suite rewrote (its time or size changed) counts as a failure.
# Usage: tclsh tests/all.tcl ?pattern ...?   (patterns match suite file names)
set root [file normalize [file join [file dirname [info script]] ..]]
set order {spec inputs models table gmid osc milestone size netlist bench kdrc guard ties layout lvs flow}
set suites {}
foreach name $order {
    set f [file join $root lib ipqosc $name.test]
    if {[file exists $f]} { lappend suites $f }
}
foreach f [lsort [glob -nocomplain [file join $root lib ipqosc *.test] [file join $root tests *.test]]] {
    if {$f ni $suites} { lappend suites $f }
}
if {[llength $argv]} {
    set suites [lmap f $suites {
        set keep 0
        foreach p $argv { if {[string match *$p* [file tail $f]]} { set keep 1 } }
        if {$keep} { set f } else continue
    }]
}
set ci [expr {[info exists env(CI)] && $env(CI) in {true 1 yes}}]
# make test rewrites no tracked file: modification time and size of each, before and after
# (a git that fails turns the guard off: that is counted as a failure, never passed over)
proc tracked_stamp {root} {
    set out [dict create]
    if {[catch {exec git -C $root ls-files} files] || ![llength $files]} {
        puts "the guard against tests rewriting tracked files cannot run: git ls-files failed ([string range [lindex [split $files \n] 0] 0 160]) -- counted as failed"
        incr ::guard_broken
        return $out
    }
    foreach f [split $files \n] {
        set p [file join $root $f]
        if {[file exists $p]} { dict set out $f [list [file mtime $p] [file size $p]] }
    }
    return $out
}
set guard_broken 0
set stamp0 [tracked_stamp $root]
set passed 0; set failed 0; set skipped 0
foreach f $suites {
    set t0 [clock milliseconds]
    # each passing test prints "ok   <name> -- <description>", so the log
    # shows every gate, planted fault and just-past-limit case by name
    set wrap [string map [list @FILE@ [list $f]] {
        package require tcltest
        rename ::tcltest::test ::tcltest::_test_orig
        proc ::tcltest::test {name desc args} {
            set before $::tcltest::numTests(Passed)
            uplevel 1 [list ::tcltest::_test_orig $name $desc {*}$args]
            if {$::tcltest::numTests(Passed) > $before} { puts "ok   $name -- $desc" }
        }
        set argv {}
        set argc 0
        source @FILE@
    }]
    set rc [catch {exec tclsh << $wrap 2>@1} out]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> n p s x]} {
        incr passed $p; incr failed $x; incr skipped $s
        if {$rc && !$x} { incr failed; puts "[file tail $f]: exited non-zero" }
    } else {
        incr failed
        puts "[file tail $f]: no tcltest summary (crashed?)"
    }
    puts [format "== %s: %.1f s" [file tail $f] $dt]
}
set rewritten {}
dict for {f st} [tracked_stamp $root] {
    if {![dict exists $stamp0 $f] || [dict get $stamp0 $f] ne $st} { lappend rewritten $f }
}
if {$guard_broken} { incr failed }
if {[llength $rewritten]} {
    puts "the tests rewrote tracked file(s): [join $rewritten {, }] -- counted as failed"
    incr failed
}
if {$skipped} {
    puts "$skipped test(s) skipped[expr {$ci ? { -- counted as failed under CI} : { (nokit)}}]"
    if {$ci} { incr failed $skipped }
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
