# faults.tcl -- the planted-fault runner of the test suites (never part of
# the product): a planted fault is a file under tests/faults/<cell>/, a
# unified diff against tracked files of the tree whose first lines say that
# it is a deliberate test bug, which gate must catch it and why. The runner
# copies a tree (the project's tracked and untracked files, or a test's copy
# with the run folders it names), applies the patch to the copy, runs the
# stages the header names with the copy's own CLI in the copy's own run
# folder, and judges the copy's stored results: every gate the header names
# must fail, with the reason the gate printed. The tree it copied from is
# left as it was (checked by content before and after).
#
# Header (lines before the diff, each "# key: value"; the first line holds
# "DELIBERATE TEST BUG"):
#   fault:   the fault's name
#   designs: the designs (cells) that have the part; the runner takes one
#   run:     a CLI command run in the copy ({design} is the design); one line
#            each, in order (e.g. "signoff {design}")
#   gate:    the gates that must fail: sign-off gates (magic_drc klayout_drc
#            guard ties lvs; a sign-off fault must fail exactly these) or
#            spec row ids (failing at any corner the copy measured); a gate
#            written a|b|.. is caught when any one of its spec rows fails
#   match:   "<gate> <glob>": the gate's findings (one line, " | " between
#            them) must match the glob
#   nomatch: "<gate> <glob>": they must not (e.g. a ring fault names no device
#            of the other kind)
#   why:     why that gate catches it (one or more lines)
# Sourced by the suites after common.tcl; tests/fault.tcl runs one by hand;
# ::fault::parallel runs this file as its worker (tclsh tests/faults.tcl worker ...).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] common.tcl]
}
package require ipqosc::util
package require ipqosc::spec
package require ipqosc::flow

namespace eval ::fault {
    variable dir [file join $::ipqosc_root tests faults]
    # the sign-off gates: name and the row the sign-off stores its count in
    variable signoff_gates {magic_drc sign.magic_drc klayout_drc sign.klayout_drc guard sign.guard ties sign.ties lvs sign.lvs}
}

# ::fault::files --  every planted fault file, sorted (tests/faults/<cell>/<name>.patch).
proc ::fault::files {} {
    variable dir
    return [lsort [glob -nocomplain -type f [file join $dir * *.patch]]]
}

# ::fault::find --  the file of a fault by its name (<cell>/<name> or <name>); a one-line error when none or several.
proc ::fault::find {name} {
    if {[file isfile $name]} { return [file normalize $name] }
    set hits [lmap f [files] {
        set rel "[file tail [file dirname $f]]/[file rootname [file tail $f]]"
        expr {$name eq $rel || $name eq [file rootname [file tail $f]] ? $f : [continue]}
    }]
    if {[llength $hits] != 1} {
        error "fault '$name': [expr {[llength $hits] ? "several files: $hits" : "no file tests/faults/*/$name.patch"}]"
    }
    return [lindex $hits 0]
}

# ::fault::header --
#   The header of a planted fault.
# Results:
#   dict file name designs run gate match why; a one-line error when the
#   first line does not say it is a deliberate test bug, a key is missing,
#   or the file holds no diff
proc ::fault::header {file} {
    set text [::ipqosc::util::slurp $file]
    set lines [split $text \n]
    if {![string match "*DELIBERATE TEST BUG*" [lindex $lines 0]]} {
        error "[file tail $file]: its first line does not say it is a deliberate test bug"
    }
    set h [dict create file $file name "" designs {} run {} gate {} match {} nomatch {} why ""]
    set key ""
    foreach l $lines {
        if {[string match "--- *" $l] || [string match "diff *" $l]} break
        if {[regexp {^#\s*(fault|designs|run|gate|match|nomatch|why):\s*(.*)$} $l -> key v]} {
            switch -- $key {
                fault   { dict set h name [string trim $v] }
                designs { dict set h designs [string trim $v] }
                gate    { dict set h gate [string trim $v] }
                run     { dict lappend h run [string trim $v] }
                match   { dict lappend h match [string trim $v] }
                nomatch { dict lappend h nomatch [string trim $v] }
                why     { dict set h why [string trim $v] }
            }
        } elseif {$key eq "why" && [regexp {^#\s+(\S.*)$} $l -> v]} {
            dict append h why " $v"
        } else {
            set key ""
        }
    }
    foreach k {name designs run gate why} {
        if {[dict get $h $k] eq ""} { error "[file tail $file]: no '$k:' line in its header" }
    }
    if {![regexp -line {^\+\+\+ } $text]} { error "[file tail $file]: no diff after its header" }
    return $h
}

# ::fault::tracked --  the files of a tree: git's tracked and untracked (not ignored) files of
#   a checkout; every file of a copy (no .git of its own); run/ left out either way.
proc ::fault::tracked {base} {
    if {[file exists [file join $base .git]]} {
        set fs [split [exec git -C $base ls-files -co --exclude-standard] \n]
    } else {
        set fs {}
        set todo [list ""]
        while {[llength $todo]} {
            set d [lindex $todo 0]; set todo [lrange $todo 1 end]
            foreach p [glob -nocomplain -directory [file join $base $d] *] {
                set rel [string trimleft [file join $d [file tail $p]] /]
                if {$rel eq "run"} continue
                if {[file isdirectory $p]} { lappend todo $rel } else { lappend fs $rel }
            }
        }
    }
    return [lsort [lmap f $fs {expr {$f eq "" || [string match run/* $f] || ![file isfile [file join $base $f]] ? [continue] : $f}}]]
}

# ::fault::stamp --  sha256 of every file of the tree (run/ left out) and of every file of the
#   run folders named (relative paths under base): what a fault run must leave as it was.
proc ::fault::stamp {base runs} {
    set fs [lmap f [tracked $base] {file join $base $f}]
    foreach r $runs {
        set todo [list [file join $base $r]]
        while {[llength $todo]} {
            set d [lindex $todo 0]; set todo [lrange $todo 1 end]
            foreach p [glob -nocomplain -directory $d *] {
                if {[file isdirectory $p]} { lappend todo $p } else { lappend fs $p }
            }
        }
    }
    set out {}
    foreach chunk [lsort $fs] { lappend out $chunk [file mtime $chunk] [file size $chunk] }
    return [lindex [exec sha256sum << [join $out \n]] 0]
}

# ::fault::copy --  a copy of base's files (run/ left out) at dst, plus base's run folders runs.
proc ::fault::copy {base dst {runs {}}} {
    file delete -force $dst
    foreach f [tracked $base] {
        file mkdir [file dirname [file join $dst $f]]
        file copy [file join $base $f] [file join $dst $f]
    }
    foreach r $runs {
        if {![file isdirectory [file join $base $r]]} { error "fault copy: no run folder $r in $base" }
        file mkdir [file dirname [file join $dst $r]]
        file copy [file join $base $r] [file join $dst $r]
    }
}

# ::fault::plant --
#   Apply a planted fault's diff to a tree (GNU patch -p1, no fuzz: the
#   context must be as written; a shifted line is fine). A diff that no
#   longer applies is a one-line error, never a skip.
proc ::fault::plant {file tree} {
    set rc [catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- \
                       -d $tree -i $file 2>@1} out]
    if {$rc || [regexp -nocase {FAILED|malformed|can't find file|Reversed|ignored} $out]} {
        error "FAIL: [file tail [file dirname $file]]/[file tail $file] no longer applies: [string map {\n { | }} [string trim $out]]"
    }
    return $out
}

# ::fault::results --  dict "id stage corner" -> value of a tree's run/<cell>/results.tsv
#   (the flow's own reader, pointed at the tree).
proc ::fault::results {tree cell} {
    set keep $::ipqosc::root
    set ::ipqosc::root $tree
    try {
        return [::ipqosc::flow::load_results $cell]
    } finally {
        set ::ipqosc::root $keep
    }
}

# ::fault::verdict --
#   Judge one gate from a tree's stored results.
# Results:
#   {failed reason}: failed 1 when the gate fails (a sign-off gate: its
#   count > 0, the reason its findings; a spec row: a stored value at some
#   corner fails the row, the reason "<corner>: value (limits)"), -1 when the
#   gate left no result (a FAIL of the runner, never a catch)
proc ::fault::verdict {tree design gate} {
    variable signoff_gates
    if {[string match *|* $gate]} {
        # alternatives (spec rows): caught when one fails; no result only when none left one
        set vs [lmap g [split $gate |] {verdict $tree $design $g}]
        set f [expr {[lsearch -index 0 $vs 1] >= 0 ? 1 : ([lsearch -index 0 $vs 0] >= 0 ? 0 : -1)}]
        return [list $f [join [lmap v $vs {expr {$f != 1 || [lindex $v 0] == 1 ? [lindex $v 1] : [continue]}}] " | "]]
    }
    set r [results $tree $design]
    if {[dict exists $signoff_gates $gate]} {
        set k [list [dict get $signoff_gates $gate] lay tt]
        if {![dict exists $r $k]} { return [list -1 "no stored $gate count (run/$design/results.tsv)"] }
        set n [dict get $r $k]
        if {![string is double -strict $n]} { return [list 1 "$gate: $n"] }
        if {$n == 0} { return [list 0 "$gate: 0"] }
        set notes [file join $tree run $design lay.notes]
        set f [expr {[file exists $notes] ? [lsearch -all -inline [split [::ipqosc::util::slurp $notes] \n] "$gate: *"] : {}}]
        return [list 1 [expr {[llength $f] ? [join $f " | "] : "$gate: $n (no findings kept)"}]]
    }
    set row [::ipqosc::spec::row $gate]
    set bad {}
    set seen 0
    dict for {k v} $r {
        lassign $k id st c
        if {$id ne $gate} continue
        incr seen
        lassign [::ipqosc::spec::judge $row $v] ok - why
        if {!$ok} {
            # a value that is no number: FAIL with its reason (once)
            lappend bad [format "%s %s %s: %s (limits %s..%s %s)" $gate $st $c [expr {$why ne "" ? "FAIL: $why" : $v}] [dict get $row min] [dict get $row max] [dict get $row unit]]
        }
    }
    if {!$seen} { return [list -1 "no stored value of $gate (run/$design/results.tsv)"] }
    if {[llength $bad]} { return [list 1 [join $bad " | "]] }
    return [list 0 "$gate passes at every stored corner"]
}

# ::fault::run --
#   Plant one fault in a copy and run it.
# Arguments:
#   file    the fault file
#   design  one of its designs
#   base    the tree to copy (default the project root)
#   runs    run folders of base to copy too (e.g. run/mosc_osc: a late-stage fault
#           reuses the finished earlier stages)
#   envs    environment settings NAME=value for the copy's CLI (default the short form)
# Results:
#   dict name design tree out (the CLI's output) gates {gate {failed reason}}
#   others {gate {failed reason}} (a sign-off fault: the sign-off gates it does not
#   name) matched (the match lines not met) caught 0|1 why (the reasons the fault is
#   not caught, or the runner failed) untouched 0|1
proc ::fault::run {file design {base ""} {runs {}} {envs {IPQOSC_SHORT=1}}} {
    variable signoff_gates
    if {$base eq ""} { set base $::ipqosc_root }
    set h [header $file]
    if {$design ni [dict get $h designs]} { error "fault [dict get $h name]: design $design is not one of [dict get $h designs]" }
    set name [dict get $h name]
    set tree [file join $::ipqosc_root run faults [file tail [file dirname $file]]-$name-$design tree]
    # what must stay as it was: base's files, the run folders copied, and base's own run folder of the design
    set watch $runs
    if {[file isdirectory [file join $base run $design]] && "run/$design" ni $watch} { lappend watch run/$design }
    set st0 [stamp $base $watch]
    copy $base $tree $runs
    set res [dict create name $name design $design tree $tree out "" gates {} others {} unmatched {} caught 0 why {}]
    if {[catch {plant $file $tree} e]} {
        dict set res why [list $e]
        dict set res untouched [expr {[stamp $base $watch] eq $st0}]
        return $res
    }
    set out ""
    foreach cmd [dict get $h run] {
        set cmd [string map [list "{design}" $design] $cmd]
        set rc [catch {exec env {*}$envs tclsh [file join $tree bin ipqosc] {*}$cmd 2>@1} o opts]
        append out "\$ ipqosc $cmd\n$o\n"
        if {$rc} {
            set code [lindex [dict get $opts -errorcode] end]
            # exit 1 is a miss (the check); anything else is no result
            if {$code ni {1}} { dict lappend res why "FAIL: ipqosc $cmd exited $code: [lindex [split [string trim $o] \n] end]" }
        }
    }
    dict set res out $out
    set why [dict get $res why]
    foreach g [dict get $h gate] {
        lassign [verdict $tree $design $g] f r
        dict set res gates $g [list $f $r]
        if {$f < 0} { lappend why "FAIL: $r" } elseif {!$f} { lappend why "not caught by $g: $r" }
    }
    if {[lsearch -exact [dict keys $signoff_gates] [lindex [dict get $h gate] 0]] >= 0} {
        # a sign-off fault fails exactly the gates it names
        foreach g [dict keys $signoff_gates] {
            if {$g in [dict get $h gate]} continue
            lassign [verdict $tree $design $g] f r
            dict set res others $g [list $f $r]
            if {$f != 0} { lappend why "$g fails too (the fault is not the one planted): $r" }
        }
    }
    foreach kind {match nomatch} {
        foreach m [dict get $h $kind] {
            regexp {^(\S+)\s+(.*)$} $m -> g pat
            set r [expr {[dict exists $res gates $g] ? [lindex [dict get $res gates $g] 1] : ""}]
            if {[string match $pat $r] != ($kind eq "match")} {
                dict lappend res unmatched $m
                lappend why "the findings of $g [expr {$kind eq "match" ? "do not match" : "match"}] '$pat': $r"
            }
        }
    }
    dict set res why $why
    dict set res caught [expr {[llength $why] == 0}]
    dict set res untouched [expr {[stamp $base $watch] eq $st0}]
    return $res
}

# ::fault::line --  one line for the log: the fault, the design, the gates that caught it and why.
proc ::fault::line {res} {
    set n "[dict get $res name] on [dict get $res design]"
    if {[dict get $res caught]} {
        set g [join [lmap {k v} [dict get $res gates] {format "%s (%s)" $k [lindex $v 1]}] "; "]
        return "FAULT $n: caught by $g"
    }
    return "FAULT $n: NOT caught: [join [dict get $res why] {; }]"
}

# ::fault::parallel --
#   Run planted faults n at a time, each in a tclsh of its own (this file's
#   worker mode: ::fault::run, its result dict written to a file), so a suite
#   on 2 cores runs two faults at once. Each run copies the tree into its own
#   folder and judges its own copy; the tree's files and the design's run
#   folder, which every run stamps before and after, are not written by any.
# Arguments:
#   jobs   list of {file design ?base? ?runs?} (::fault::run's arguments)
#   n      runs at a time
#   dir    folder for the result files
# Results:
#   dict job -> {res <the run's result dict> seconds <wall s>};
#   a worker that left no result gives a result with caught 0 and its
#   output as the reason (never a pass)
proc ::fault::parallel {jobs n dir} {
    variable pool
    file delete -force $dir
    file mkdir $dir
    array unset pool
    set pool(running) 0
    set pool(done) 0
    set queue {}
    set k 0
    foreach j $jobs { lappend queue [list $k {*}$j]; incr k }
    set total $k
    while {$pool(done) < $total} {
        while {[llength $queue] && $pool(running) < $n} {
            set job [lassign [lindex $queue 0] k]
            set queue [lrange $queue 1 end]
            set out [file join $dir $k.res]
            set fh [open |[list [info nameofexecutable] [file join $::ipqosc_root tests faults.tcl] worker $out {*}$job 2>@1] r]
            fconfigure $fh -blocking 0
            set pool(t0,$k) [clock milliseconds]
            set pool(out,$k) ""
            fileevent $fh readable [list ::fault::_done $fh $k]
            incr pool(running)
        }
        vwait ::fault::pool(done)
    }
    set res [dict create]
    set k 0
    foreach j $jobs {
        lassign $j file design
        set f [file join $dir $k.res]
        if {[file exists $f] && ![catch {dict size [set r [::ipqosc::util::slurp $f]]}] && [dict exists $r caught]} {
            set one $r
        } else {
            set one [dict create name [file rootname [file tail $file]] design $design tree "" out "" caught 0 untouched 0 gates {} \
                why [list "FAIL: the worker left no result: [string trim $pool(out,$k)]"]]
        }
        dict set res $j [dict create res $one seconds $pool(sec,$k)]
        incr k
    }
    return $res
}

proc ::fault::_done {fh k} {
    variable pool
    append pool(out,$k) [read $fh]
    if {![eof $fh]} return
    catch {close $fh}
    set pool(sec,$k) [expr {([clock milliseconds] - $pool(t0,$k)) / 1e3}]
    incr pool(running) -1
    incr pool(done)
}

# worker mode: tclsh tests/faults.tcl worker OUT FILE DESIGN ?BASE? ?RUNS? (::fault::parallel)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $::argv 0] eq "worker"} {
    set args [lassign $::argv - out]
    set r [::fault::run {*}$args]
    set fh [open $out.tmp w]
    puts -nonewline $fh $r
    close $fh
    file rename -force $out.tmp $out
}
