#!/usr/bin/env tclsh
# fault.tcl -- run one planted fault by hand (a test tool, not part of the
# product): copy the tree, apply tests/faults/<cell>/<fault>.patch to the
# copy, run the stages its header names in the copy's run folder
# (run/faults/<cell>-<fault>-<design>/tree/run), and print which gate caught
# it and why. The tree itself and its run folders are left as they were.
# Usage: tclsh tests/fault.tcl FAULT ?DESIGN?
#   FAULT   <cell>/<name> (e.g. mosres_pair/noguard_n), a name, or a file
#   DESIGN  one of the header's designs (default: each of them)
# Exit: 0 when every run caught the fault, 1 when one did not (or the patch no
# longer applies), 2 on bad arguments.
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here faults.tcl]
lassign $argv name design
if {$name eq "" || [llength $argv] > 2} {
    puts stderr "usage: tclsh tests/fault.tcl FAULT ?DESIGN?  (FAULT: [join [lmap f [::fault::files] {format %s/%s [file tail [file dirname $f]] [file rootname [file tail $f]]}] {, }])"
    exit 2
}
if {[catch {
    set file [::fault::find $name]
    set h [::fault::header $file]
    set designs [expr {$design eq "" ? [dict get $h designs] : [list $design]}]
} err]} {
    puts stderr "fault.tcl: $err"
    exit 2
}
set rc 0
foreach d $designs {
    if {[catch {::fault::run $file $d} res]} {
        puts "FAULT [dict get $h name] on $d: FAIL: $res"
        set rc 1
        continue
    }
    puts [dict get $res out]
    puts [::fault::line $res]
    puts "  copy: [dict get $res tree]; the tree [expr {[dict get $res untouched] ? "left as it was" : "CHANGED"}]"
    if {![dict get $res caught] || ![dict get $res untouched]} { set rc 1 }
}
exit $rc
