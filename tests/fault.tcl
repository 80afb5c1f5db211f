#!/usr/bin/env tclsh
# fault.tcl -- run one planted fault by hand (a test tool, not part of the
# product): copy the tree, apply tests/faults/<cell>/<fault>.patch to the
# copy, run the stages its header names in the copy's run folder
# (run/faults/<cell>-<fault>-<design>/tree/run), and print which gate caught
# it and why (the copy's own output too when it is not caught). The tree
# itself and its run folders are left as they were.
# Usage: tclsh tests/fault.tcl FAULT ?DESIGN?
#   FAULT   <cell>/<name> (e.g. mosres_pair/noguard_n), a name, a file, or
#           all (every fault file on each of its designs)
#   DESIGN  one of the header's designs (default: each of them)
# After each run one line: wall time, and the ngspice processes and CPU
# seconds of the copy's stages (their "stage" lines), for make bench.
# Exit: 0 when every run caught the fault, 1 when one did not (or the patch no
# longer applies), 2 on bad arguments.
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here faults.tcl]
package require ipqosc::size
lassign $argv name design
if {$name eq "" || [llength $argv] > 2} {
    puts stderr "usage: tclsh tests/fault.tcl FAULT ?DESIGN?  (FAULT: [join [lmap f [::fault::files] {format %s/%s [file tail [file dirname $f]] [file rootname [file tail $f]]}] {, }])"
    exit 2
}
if {[catch {
    set runs {}
    foreach file [expr {$name eq "all" ? [::fault::files] : [list [::fault::find $name]]}] {
        set h [::fault::header $file]
        foreach d [expr {$design eq "" ? [dict get $h designs] : [list $design]}] {
            if {$d ni [dict get $h designs]} { error "design $d is not one of [dict get $h designs]" }
            lappend runs $file $h $d
        }
    }
} err]} {
    puts stderr "fault.tcl: $err"
    exit 2
}
set rc 0
foreach {file h d} $runs {
    set t0 [clock milliseconds]
    if {[catch {::fault::run $file $d} res]} {
        puts "FAULT [dict get $h name] on $d: FAIL: $res"
        set rc 1
        continue
    }
    set np 0; set cpu 0.0
    foreach {- n c} [regexp -all -inline -line {^stage .* ngspice\s+(\d+) processes\s+([0-9.]+) CPU-s$} [dict get $res out]] {
        incr np $n; set cpu [expr {$cpu + $c}]
    }
    if {![dict get $res caught]} { puts [dict get $res out] }
    puts [::fault::line $res]
    puts [format "FAULT-TIME %s/%s on %s: %.1f s wall, ngspice %d processes %.1f CPU-s; copy %s; the tree %s" \
        [file tail [file dirname $file]] [dict get $h name] $d [expr {([clock milliseconds] - $t0) / 1e3}] $np $cpu \
        [::ipqosc::size::rel_path [dict get $res tree]] [expr {[dict get $res untouched] ? "left as it was" : "CHANGED"}]]
    if {![dict get $res caught] || ![dict get $res untouched]} { set rc 1 }
}
exit $rc
