# common.tcl -- shared set-up for the tcltest suites: auto_path, tcltest,
# the relative-tolerance matcher and the kit constraint (prints nokit).
package require tcltest
namespace import ::tcltest::*
set ::ipqosc_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::ipqosc_root lib]
package require ipqosc::util
configure -verbose {body error skip}

# rel: expected is {value reltol}; passes when |actual/value - 1| <= reltol
proc ::relmatch {expected actual} {
    lassign $expected v tol
    if {![string is double -strict $actual]} { return 0 }
    if {$v == 0} { return [expr {abs($actual) <= $tol}] }
    return [expr {abs($actual / double($v) - 1) <= $tol}]
}
customMatch rel ::relmatch

# kit: sky130A and the named tools are present; otherwise say nokit (CI fails on any skip)
proc ::kit_constraint {tools} {
    set ok [::ipqosc::util::kit_ok $tools]
    if {!$ok} { puts "nokit: sky130A or one of {$tools} is missing; kit tests of [file tail [info script]] are skipped" }
    testConstraint kit $ok
    return $ok
}

# planted: print one line for a planted fault or a just-past-limit case that
# failed as it must, so the CI log shows each by name with its reason.
# Arguments:
#   name    the case (e.g. "tie: avdd via onto the deep-n-well ring removed")
#   reason  the gate's own one-line reason
# Results:
#   1 (so a test body can end with it)
proc ::planted {name reason} {
    puts "PLANTED $name -> FAIL as it must: [string map {\n { }} $reason]"
    return 1
}

# ::copy_tree --  a copy of the tracked and untracked (not ignored) files at
#   $::tree (run/ left out), for suites that run the CLI on a tree of their own.
proc ::copy_tree {} {
    global tree
    file delete -force $tree
    foreach f [split [exec git -C $::ipqosc_root ls-files -co --exclude-standard] \n] {
        if {$f eq "" || [string match run/* $f] || ![file exists [file join $::ipqosc_root $f]]} continue
        file mkdir [file dirname [file join $tree $f]]
        file copy [file join $::ipqosc_root $f] [file join $tree $f]
    }
}

# ::tree_ipq --  the CLI of $::tree with the environment settings envs
#   (NAME=value ...); {exit-code output}.
proc ::tree_ipq {envs args} {
    global tree
    set rc [catch {exec env {*}$envs tclsh [file join $tree bin ipqosc] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] end] }
    return [list $rc $out]
}
