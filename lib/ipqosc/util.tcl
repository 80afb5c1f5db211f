# util.tcl -- shared helpers for every ipqosc stage: project paths, kit
# discovery, atomic file writes, one-line errors and tool execution.
package require Tcl 8.6
package provide ipqosc::util 0.1

namespace eval ::ipqosc {
    # Project root: two levels above this file (lib/ipqosc/util.tcl).
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

namespace eval ::ipqosc::util {
    namespace export *
    # Largest peak RSS (kB) of any tool run since the last peak_reset.
    variable peak_kb 0
    # ngspice processes run and their CPU seconds (user + system) since the last peak_reset.
    variable ng_count 0
    variable ng_cpu 0.0
    # 1: long stages print a line as each job ends (the CLI sets it; tests keep 0).
    variable verbose 0
    # Kits ipqosc draws (rules, device names and decks are sky130A's).
    variable supported {sky130A}
    # A lower ngspice guard for a test (seconds; "" = the spec's ngspice_guard, see ng_guard).
    variable guard_test ""
    # ngspice output lines that say a step did not run (ng_error_lines)
    variable ng_error_res {
        {\m(Error|ERROR)\M}
        {(?i)no such vector}
        {(?i)\mmeas(ure)?\M.*\mfailed}
        {(?i)failed to load}
        {(?i)unable to open}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)simulation interrupted}
    }
}

# ::ipqosc::util::note_rss --
#   Fold one tool run's GNU time record (format "%M %U %S": peak RSS in kB,
#   user and system CPU seconds) into peak_kb; count it as an ngspice run
#   (processes, CPU seconds) when ng is 1.
proc ::ipqosc::util::note_rss {file {ng 0}} {
    variable peak_kb
    variable ng_count
    variable ng_cpu
    if {[catch {open $file r} fh]} return
    set t [read $fh]
    close $fh
    set w [regexp -all -inline {[0-9.]+} [lindex [split [string trim $t] \n] end]]
    lassign $w kb us ss
    if {[string is integer -strict $kb] && $kb > $peak_kb} { set peak_kb $kb }
    if {$ng} {
        incr ng_count
        if {[string is double -strict $us] && [string is double -strict $ss]} { set ng_cpu [expr {$ng_cpu + $us + $ss}] }
    }
}

# ::ipqosc::util::peak_reset --
#   Start a new window for peak memory and ngspice counts.
# Results:
#   {peak-kB ngspice-processes ngspice-CPU-seconds} of the window that ends
proc ::ipqosc::util::peak_reset {} {
    variable peak_kb
    variable ng_count
    variable ng_cpu
    set p [list $peak_kb $ng_count $ng_cpu]
    set peak_kb 0
    set ng_count 0
    set ng_cpu 0.0
    return $p
}

# ::ipqosc::util::fail --
#   Raise a one-line, user-facing error that bin/ipqosc prints and exits 1 on.
# Arguments:
#   msg   the message (one line)
# Results:
#   never returns
proc ::ipqosc::util::fail {msg} {
    return -code error -errorcode {IPQOSC USER} [string map {\n " "} $msg]
}

# ::ipqosc::util::path --
#   Absolute path of a file relative to the project root.
proc ::ipqosc::util::path {args} {
    return [file join $::ipqosc::root {*}$args]
}

# ::ipqosc::util::pdk --
#   The kit's name: $PDK (default sky130A), never overridden. ipqosc draws
#   sky130A only, so any other name is a one-line error naming it.
# Results:
#   the kit name
proc ::ipqosc::util::pdk {} {
    variable supported
    set k sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} { set k $::env(PDK) }
    return $k
}

# ::ipqosc::util::pdk_root --
#   The kit root, or an {IPQOSC NOKIT} error naming the kit when $PDK is not
#   a folder under $PDK_ROOT or is a kit ipqosc does not draw.
# Results:
#   $PDK_ROOT (the folder holding $PDK)
proc ::ipqosc::util::pdk_root {} {
    variable supported
    set k [pdk]
    set r [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$r eq "" || ![file isdirectory [file join $r $k]]} {
        return -code error -errorcode {IPQOSC NOKIT} "nokit: PDK '$k' not found under PDK_ROOT '$r'"
    }
    if {$k ni $supported} {
        return -code error -errorcode {IPQOSC NOKIT} "nokit: PDK '$k' is not a kit ipqosc draws (supported: [join $supported {, }])"
    }
    return $r
}

# ::ipqosc::util::pdk_dir --
#   The kit folder $PDK_ROOT/$PDK (checked as pdk_root does).
proc ::ipqosc::util::pdk_dir {} {
    return [file join [pdk_root] [pdk]]
}

# ::ipqosc::util::modellib --
#   The combined (fast-loading) sky130 model library.
proc ::ipqosc::util::modellib {} {
    return [file join [pdk_dir] libs.tech combined sky130.lib.spice]
}

# ::ipqosc::util::models --
#   A trimmed model include for one section of the combined library: the
#   section's own .param lines and every include it names except the legacy
#   discrete models (corners/<c>.spice, corners/<c>/specialized_cells.spice,
#   rescap/*__lin.spice: RF, vpp caps, SONOS, SRAM), which take almost all of
#   a section's load time and hold no device ipqosc uses. What is left is the
#   section's parameter files, continuous/models_{global,fet,bjt,diodes,
#   resistors,capacitors}.spice and rescap/res_<r>__cap_<c>.spice, in the
#   section's order (so AGAUSS draws the same numbers), with absolute paths.
#   The resistor models are not the kit's continuous/models_resistors.spice
#   but ipqosc's copy of it with res_xhigh_po's declared temperature
#   coefficients restored (res_tc, beside the include).
#   Written at run time (it names $PDK_ROOT, so never committed) to
#   run/models/<pdk>/<section>.spice, rewritten only when its text changes.
#   lib/ipqosc/models.test holds it against the full .lib per device and
#   corner, lib/ipqosc/restc.test the restored resistor against the kit's
#   coefficients.
# Arguments:
#   section  a section of sky130.lib.spice (tt ss ff sf fs tt_mm ...)
# Results:
#   the absolute path of the include; a one-line error for an unknown section
proc ::ipqosc::util::models {section} {
    variable models_done
    set out [file join $::ipqosc::root run models [pdk] $section.spice]
    set lib [modellib]
    if {[info exists models_done($out)] && $models_done($out) eq $lib} { return $out }
    set dir [file dirname $lib]
    set in 0
    set found 0
    set keep 1
    set t "* ipqosc trimmed models: section $section of $lib\n"
    append t "* (the section's .param lines and includes less the legacy discrete models; written by ipqosc util::models;\n"
    append t "* continuous/models_resistors.spice is replaced by ipqosc's copy with res_xhigh_po's declared TC restored: util::res_tc)\n"
    foreach line [split [slurp $lib] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> s]} {
            set in [expr {$s eq $section}]
            if {$in} { set found 1 }
            continue
        }
        if {!$in} continue
        if {[regexp -nocase {^\s*\.endl} $line]} { set in 0; continue }
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> f]} {
            set keep [expr {![string match corners/* $f] && ![string match *__lin.spice $f]}]
            if {$keep && $f eq "continuous/models_resistors.spice"} {
                append t ".include [res_tc [file join $dir $f]]\n"
            } elseif {$keep} {
                append t ".include [file join $dir $f]\n"
            }
            continue
        }
        if {[regexp -nocase {^\s*\.param\M} $line]} { set keep 1; append t $line \n; continue }
        if {[string match +* [string trimleft $line]]} {
            if {$keep} { append t $line \n }
            continue
        }
        set keep 0
    }
    if {!$found} { fail "no section '$section' in $lib" }
    if {![file exists $out] || [slurp $out] ne $t} { atomic_write $out $t }
    set models_done($out) $lib
    return $out
}

# ::ipqosc::util::res_tc_model --
#   tc1, tc2 and tnom of one .model line of the kit's resistor file (each a
#   number or a {expression}, kept as the kit writes it).
# Arguments:
#   src    the file (for the message)
#   name   the model name (resbody, reshead)
#   line   the model's logical line, or "" when the file has none
# Results:
#   dict {tc1 <expr> tc2 <expr> tnom <expr>}; a one-line error when the line is
#   missing or a coefficient cannot be read
proc ::ipqosc::util::res_tc_model {src name line} {
    set why "cannot restore res_xhigh_po's temperature coefficients: the .model $name line of $src"
    if {$line eq ""} { fail "$why is missing" }
    set out [dict create]
    foreach k {tc1 tc2 tnom} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\\{\[^{}\]*\\}|\[^\\s{}\]+)" $line -> v]} {
            fail "$why has no $k (want tc1, tc2 and tnom, each a number or a {expression}): [string range [string trim $line] 0 119]"
        }
        if {[string index $v 0] eq "\{"} {
            set v [string trim [string range $v 1 end-1]]
            if {$v eq "" || ![regexp {^[-+*/().0-9A-Za-z_ ]+$} $v] || [catch {expr_balance $v}]} {
                fail "$why has an unreadable $k '{$v}': [string range [string trim $line] 0 119]"
            }
        } elseif {![string is double -strict $v]} {
            fail "$why has a $k that is no number '$v': [string range [string trim $line] 0 119]"
        }
        dict set out $k $v
    }
    return $out
}

# ::ipqosc::util::expr_balance --  an error unless the parentheses of an expression balance.
proc ::ipqosc::util::expr_balance {e} {
    set n 0
    foreach ch [split $e ""] {
        if {$ch eq "("} { incr n } elseif {$ch eq ")"} { incr n -1 }
        if {$n < 0} { error unbalanced }
    }
    if {$n} { error unbalanced }
}

# ::ipqosc::util::res_tc_text --
#   The kit's resistor model file with res_xhigh_po's declared temperature
#   dependence restored. ngspice turns a resistor whose value depends on
#   node voltages into a behavioural source and drops its model's tc1/tc2:
#   the body of sky130_fd_pr__res_xhigh_po (rbody, .model resbody: a value
#   with the kit's voltage coefficient) reads the same at every
#   temperature. Every such resistor of the subckt gets its value multiplied
#   by ipqosc_tc_<model> = 1 + tc1 (temper - tnom) + tc2 (temper - tnom)^2, a
#   subckt parameter written from its .model line's own tc1, tc2 and tnom
#   (the kit's expressions kept: the body's tc1 depends on the sheet
#   parameter, so a resistor corner moves it too). A resistor of the subckt
#   whose value depends on no node voltage (the heads rend1, rend2, .model
#   reshead) keeps the model TC ngspice applies itself. Every other line is
#   the kit's; the header says what changed and why.
# Arguments:
#   src   the kit's continuous/models_resistors.spice (or a copy, in tests)
# Results:
#   the text; a one-line error when the subckt, its .model resbody or
#   reshead line or the body's value cannot be read
proc ::ipqosc::util::res_tc_text {src} {
    set sub sky130_fd_pr__res_xhigh_po
    set lines [split [slurp $src] \n]
    set s -1
    set e -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {$s < 0 && [regexp -nocase "^\\s*\\.subckt\\s+$sub\\s" $l]} { set s $i; continue }
        if {$s >= 0 && [regexp -nocase {^\s*\.ends\M} $l]} { set e $i; break }
    }
    if {$s < 0 || $e < 0} { fail "cannot restore res_xhigh_po's temperature coefficients: no .subckt $sub ... .ends in $src" }
    # the subckt's logical lines: {first last joined-text}
    set groups {}
    for {set i [expr {$s + 1}]} {$i < $e} {incr i} {
        set l [lindex $lines $i]
        if {[string match +* [string trimleft $l]] && [llength $groups]} {
            lassign [lindex $groups end] f - j
            lset groups end [list $f $i "$j [string range [string trimleft $l] 1 end]"]
        } else {
            lappend groups [list $i $i $l]
        }
    }
    set mline [dict create resbody "" reshead ""]
    foreach g $groups {
        set j [lindex $g 2]
        if {[regexp -nocase {^\s*\.model\s+(resbody|reshead)\s+r\M} $j -> m]} { dict set mline [string tolower $m] $j }
    }
    set tc [dict create]
    dict for {m j} $mline { dict set tc $m [res_tc_model $src $m $j] }
    # resistors on those models whose value depends on node voltages: multiply the value by the factor
    set edit [dict create]
    set scaled {}
    set first -1
    foreach g $groups {
        lassign $g f l j
        if {$first < 0 && [regexp {^\s*[A-Za-z]} $j]} { set first $f }
        if {![regexp -nocase {^\s*r\S*\s+\S+\s+\S+\s+(resbody|reshead)\s+r\s*=\s*\{(.*)\}\s*(;.*)?$} $j -> m val]} continue
        if {![regexp -nocase {\mv\s*\(} $val]} continue
        set m [string tolower $m]
        set a [lindex $lines $f]
        set b [lindex $lines $l]
        if {![regexp -nocase -indices {\mr\s*=\s*\{} $a ix] || [set k [string last "\}" $b]] < 0} {
            fail "cannot restore res_xhigh_po's temperature coefficients: the value of [lindex $j 0] in $src cannot be read"
        }
        set a "[string range $a 0 [lindex $ix 0]-1]r = \{ipqosc_tc_$m*([string range $a [lindex $ix 1]+1 end]"
        if {$f == $l} { set b $a; set k [string last "\}" $b] }
        set b "[string range $b 0 $k-1])[string range $b $k end]"
        if {$f == $l} { dict set edit $f $b } else { dict set edit $f $a; dict set edit $l $b }
        lappend scaled [lindex $j 0]:$m
    }
    if {![llength [lsearch -all -glob $scaled *:resbody]]} {
        fail "cannot restore res_xhigh_po's temperature coefficients: no resistor on .model resbody with a voltage-dependent value in .subckt $sub of $src"
    }
    set models [lsort -unique [lmap x $scaled {lindex [split $x :] 1}]]
    set b [dict get $tc resbody]
    set h [dict get $tc reshead]
    set t "* ipqosc: the kit's resistor models with res_xhigh_po's declared temperature coefficients restored\n"
    append t "* written at run time by ipqosc util::res_tc (names \$PDK_ROOT: never committed) from\n*   $src\n"
    append t "* What changed: only the lines marked \"ipqosc\" in .subckt $sub; every other line is the kit's.\n"
    append t "* Why: ngspice turns a resistor whose value depends on node voltages into a behavioural source and drops\n"
    append t "*   its model's tc1/tc2, so the body of $sub ([join [lmap x $scaled {lindex [split $x :] 0}] {, }]: the kit's voltage coefficient)\n"
    append t "*   reads the same at every temperature, where its .model resbody declares tc1 = [dict get $b tc1],\n"
    append t "*   tc2 = [dict get $b tc2], tnom = [dict get $b tnom].\n"
    append t "* How: that value is multiplied by ipqosc_tc_<model> = 1 + tc1 (temper - tnom) + tc2 (temper - tnom)^2, a subckt\n"
    append t "*   parameter made of the model line's own tc1, tc2 and tnom (the kit's expressions kept: the body's tc1 follows\n"
    append t "*   the sheet parameter, so a resistor corner file moves it too). The heads (.model reshead: tc1 = [dict get $h tc1],\n"
    append t "*   tc2 = [dict get $h tc2], tnom = [dict get $h tnom]) have values that depend on no node voltage: ngspice applies\n"
    append t "*   their model TC itself, and they are left as they are.\n"
    append t "* Monte Carlo: with temper in its value ngspice evaluates the body once more when the temperature is set; the\n"
    append t "*   body keeps one value through a run, but that takes one more number from the generator after the devices' own\n"
    append t "*   draws, so a run draws what the kit's library draws when setseed precedes its mc_source (as in every bench here).\n"
    append t "* The netlists (cells/*/*.spice, which LVS reads) name the kit's device unchanged: only this simulation model\n"
    append t "*   carries the correction. lib/ipqosc/restc.test holds it against the coefficients of the kit's file.\n"
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {$i == $first} {
            foreach m $models {
                set c [dict get $tc $m]
                set dt "(temper-([dict get $c tnom]))"
                append t "* ipqosc: the declared TC of .model $m (ngspice drops it on a voltage-dependent value)\n"
                append t ".param ipqosc_tc_$m = \{1+([dict get $c tc1])*$dt+([dict get $c tc2])*$dt*$dt\}\n"
            }
        }
        if {[dict exists $edit $i]} {
            if {![dict exists $edit [expr {$i - 1}]]} { append t "* ipqosc: value multiplied by its model's declared TC\n" }
            append t [dict get $edit $i]
        } else {
            append t [lindex $lines $i]
        }
        if {$i < [llength $lines] - 1} { append t \n }
    }
    return $t
}

# ::ipqosc::util::res_tc --
#   Write res_tc_text of the kit's resistor model file to
#   run/models/<pdk>/models_resistors_tc.spice (rewritten only when its text
#   changes) and return its path; util::models includes it in place of the kit's.
# Arguments:
#   src   the kit's continuous/models_resistors.spice
proc ::ipqosc::util::res_tc {src} {
    variable res_tc_done
    set out [file join $::ipqosc::root run models [pdk] models_resistors_tc.spice]
    if {[info exists res_tc_done($out)] && $res_tc_done($out) eq $src && [file exists $out]} { return $out }
    set t [res_tc_text $src]
    if {![file exists $out] || [slurp $out] ne $t} { atomic_write $out $t }
    set res_tc_done($out) $src
    return $out
}

# ::ipqosc::util::have --
#   1 if an executable is on PATH.
proc ::ipqosc::util::have {exe} {
    return [expr {[auto_execok $exe] ne ""}]
}

# ::ipqosc::util::kit_ok --
#   1 if the kit and every named tool are present; used by tests to report nokit.
# Arguments:
#   tools  list of executables needed
proc ::ipqosc::util::kit_ok {{tools {}}} {
    if {[catch {pdk_root}]} { return 0 }
    foreach t $tools {
        if {![have $t]} { return 0 }
    }
    return 1
}

# ::ipqosc::util::atomic_write --
#   Write text to a file through a temp file and rename, so an existing
#   file is never left half-written.
# Arguments:
#   file  target path
#   text  contents
# Results:
#   the target path
proc ::ipqosc::util::atomic_write {file text} {
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $file
    return $file
}

# ::ipqosc::util::slurp --
#   Whole contents of a file; a one-line error if it is missing.
proc ::ipqosc::util::slurp {file} {
    if {![file readable $file]} {
        fail "missing file: $file"
    }
    set fh [open $file r]
    set t [read $fh]
    close $fh
    return $t
}

# ::ipqosc::util::read_dict --
#   Read a file that holds a Tcl dict with # comment lines (inputs, params).
# Arguments:
#   file   path
#   what   what the file is, for the one-line error ("input file", ...)
# Results:
#   the dict; a one-line error for a missing file or one that is not a key/value list
proc ::ipqosc::util::read_dict {file what} {
    set body ""
    foreach line [split [slurp $file] \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} { fail "malformed $what $file: not a key/value list" }
    return $body
}

# ::ipqosc::util::inline --
#   Text of a SPICE file with every .include replaced by the included file's
#   text (recursively, paths relative to the including file; include loops
#   and .end lines dropped): a self-contained netlist for netgen and run folders.
# Arguments:
#   file   SPICE file
#   seen   files already inlined
proc ::ipqosc::util::inline {file {seen {}}} {
    set file [file normalize $file]
    if {$file in $seen} { return "" }
    lappend seen $file
    set out ""
    foreach line [split [slurp $file] \n] {
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)["']?} $line -> inc]} {
            set path [file join [file dirname $file] $inc]
            append out "* inlined from $inc\n" [inline $path $seen]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} { continue }
        append out $line \n
    }
    return $out
}

# ::ipqosc::util::need_tool --
#   Raise {IPQOSC NOKIT} unless an executable is on PATH.
proc ::ipqosc::util::need_tool {exe} {
    if {![have $exe]} {
        return -code error -errorcode {IPQOSC NOKIT} "nokit: $exe not on PATH"
    }
}

# ::ipqosc::util::need_gds --
#   Normalized path of a readable GDS, or an {IPQOSC <stage> NOGDS} error.
proc ::ipqosc::util::need_gds {gds stage} {
    set gds [file normalize $gds]
    if {![file readable $gds]} {
        return -code error -errorcode [list IPQOSC [string toupper $stage] NOGDS] "$stage: GDS not found: $gds"
    }
    return $gds
}

# ::ipqosc::util::klayout_report --
#   Run one KLayout layout check (lib/ipqosc/klayout/<script>) on a GDS cell
#   and read its report: tab-separated records whose last line is END. A
#   report left from an earlier run is deleted first; KLayout's exit code
#   is not trusted.
# Arguments:
#   stage   gate name for messages and error codes (guard, ties)
#   script  the Python script
#   gds top GDS file (checked readable) and its top cell
#   rundir  folder for <top>.<stage>.txt and <top>.<stage>.log
#   rd      further -rd variables {name value ...}
# Results:
#   {lines report seconds}: the records without END; errorcode
#   {IPQOSC <STAGE> NOREPORT|BADREPORT} when no complete report was left,
#   {IPQOSC NOKIT} when klayout is missing
proc ::ipqosc::util::klayout_report {stage script gds top rundir {rd {}}} {
    tool_env
    need_tool klayout
    set gds [need_gds $gds $stage]
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set report [file join $rundir $top.$stage.txt]
    set log $top.$stage.log
    file delete -force $report
    set cmd [list klayout -b -r $script -rd gds=$gds -rd top=$top]
    foreach {k v} $rd { lappend cmd -rd $k=$v }
    lappend cmd -rd out=$report
    set t0 [clock milliseconds]
    set text [run $rundir $log {*}$cmd]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set up [string toupper $stage]
    if {![file exists $report]} {
        set why ""
        regexp -line {^.*ERROR.*$} $text why
        return -code error -errorcode [list IPQOSC $up NOREPORT] "$stage: no report for $top (see [file join $rundir $log]) $why"
    }
    return [list [report_lines $stage $report $top] $report $secs]
}

# ::ipqosc::util::report_lines --
#   The records of a layout-check report (see klayout_report), END checked.
proc ::ipqosc::util::report_lines {stage report top} {
    set up [string toupper $stage]
    if {![file readable $report]} {
        return -code error -errorcode [list IPQOSC $up NOREPORT] "$stage: no report for $top ($report)"
    }
    set lines [split [string trimright [slurp $report] \n] \n]
    if {[lindex $lines end] ne "END"} {
        return -code error -errorcode [list IPQOSC $up BADREPORT] "$stage: report for $top is incomplete: $report"
    }
    return [lrange $lines 0 end-1]
}

# ::ipqosc::util::rundir --
#   Create (fresh) a run folder for one job and seed its .spiceinit
#   (kit spinit plus one thread per ngspice run).
# Arguments:
#   dir    the folder
#   clean  1 to empty it first
proc ::ipqosc::util::rundir {dir {clean 1}} {
    if {$clean && [file exists $dir]} { file delete -force $dir }
    file mkdir $dir
    set spinit [file join [pdk_dir] libs.tech ngspice spinit]
    set t [slurp $spinit]
    append t "\nset num_threads=1\n"
    atomic_write [file join $dir .spiceinit] $t
    return [file normalize $dir]
}

# ::ipqosc::util::tool_env --
#   Environment every tool run needs (HOME writable, PDK_ROOT, PDK).
proc ::ipqosc::util::tool_env {} {
    if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file writable $::env(HOME)]} {
        set ::env(HOME) [file join $::ipqosc::root run home]
        file mkdir $::env(HOME)
    }
    set ::env(PDK) [pdk]
    pdk_root
}

# ::ipqosc::util::run --
#   Run a command in a folder, logging stdout+stderr to a file. Tool exit
#   codes are not trusted (Magic, netgen exit 0 on failure); callers judge
#   the report files.
# Arguments:
#   dir   working folder
#   log   log file name (in dir)
#   args  command words
# Results:
#   the log text
proc ::ipqosc::util::run {dir log args} {
    tool_env
    set here [pwd]
    cd $dir
    set rss [file join $dir $log.rss]
    # the wall-clock guard (spec tool_guard; only to detect a hang): timeout kills the tool
    set guard [tool_guard]
    if {[auto_execok timeout] eq ""} { fail "no timeout on PATH: the guard of [lindex $args 0] cannot run" }
    set t0 [clock milliseconds]
    try {
        if {[file executable /usr/bin/time]} {
            set rc [catch {exec /usr/bin/time -f "%M %U %S" -o $rss timeout -k 10 $guard {*}$args < /dev/null >& $log} msg opts]
        } else {
            set rc [catch {exec timeout -k 10 $guard {*}$args < /dev/null >& $log} msg opts]
        }
    } finally {
        cd $here
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    if {$rc && $code in {124 137} && $secs >= $guard} {
        return -code error -errorcode {IPQOSC HANG} "[file tail [lindex $args 0]] ran past the guard of $guard s (hang; killed, see [file join $dir $log])"
    }
    note_rss $rss [expr {[file tail [lindex $args 0]] eq "ngspice"}]
    set text ""
    catch {set text [slurp [file join $dir $log]]}
    return $text
}

# ::ipqosc::util::ng_guard --
#   The wall-clock guard of one ngspice process, in seconds: the row
#   ngspice_guard of spec/conditions.tsv. It only detects a hang (every
#   bench's work is bounded by counts: its time steps and iteration
#   limits); a process that runs past it is killed with its children and
#   its analyses FAIL. A test may lower it (variable guard_test: the
#   smaller of the two holds), never raise it.
# Results:
#   the guard in seconds
#   kind: long (a Monte Carlo process or a time-step convergence run:
#   ngspice_guard) or run (every other process: ngspice_guard_run).
proc ::ipqosc::util::ng_guard {{kind long}} {
    variable guard_test
    package require ipqosc::spec
    if {$kind ni {long run}} { fail "ng_guard: kind '$kind' (long or run)" }
    set row [expr {$kind eq "long" ? "ngspice_guard" : "ngspice_guard_run"}]
    set g [::ipqosc::spec::cond $row]
    if {![string is double -strict $g] || $g <= 0} { fail "malformed spec: $row '$g' in conditions.tsv is no positive number of seconds" }
    if {[string is double -strict $guard_test] && $guard_test > 0 && $guard_test < $g} { set g $guard_test }
    return $g
}

# ::ipqosc::util::tool_guard --
#   The wall-clock guard of one run of a layout tool (Magic, KLayout,
#   netgen) or of a single deck run by util::run, in seconds: the row
#   tool_guard of spec/conditions.tsv, only to detect a hang; a test may
#   lower it (variable guard_test), never raise it.
proc ::ipqosc::util::tool_guard {} {
    variable guard_test
    package require ipqosc::spec
    set g [::ipqosc::spec::cond tool_guard]
    if {![string is double -strict $g] || $g <= 0} { fail "malformed spec: tool_guard '$g' in conditions.tsv is no positive number of seconds" }
    if {[string is double -strict $guard_test] && $guard_test > 0 && $guard_test < $g} { set g $guard_test }
    return $g
}

# ::ipqosc::util::ng_error_lines --
#   The lines of an ngspice log (or of one analysis's segment) that say a
#   step did not run: Error/ERROR lines, "no such vector", a measurement
#   that failed ("meas ... failed!", "Error: measure"), "failed to load",
#   "Unable to open", "timestep too small", an aborted or interrupted
#   simulation. RESULT lines are judged by their values (ng_judge), not here.
# Results:
#   the lines, trimmed, in log order
proc ::ipqosc::util::ng_error_lines {text} {
    variable ng_error_res
    set out {}
    foreach line [split $text \n] {
        if {[string match "RESULT *" $line] || [string match "IPQOSC-*" $line]} continue
        foreach re $ng_error_res {
            if {[regexp $re $line]} { lappend out [string trim $line]; break }
        }
    }
    return $out
}

# ::ipqosc::util::ng_promised --
#   The RESULT names a deck promises: every "echo RESULT <name> ..." line
#   whose name holds no "$" (a name built in a loop, e.g. mcvos_b1_$nv, is
#   no promise: its count is the loop's business).
#   Only a line outside every if/while/repeat/dowhile block of the .control
#   section is a promise: a RESULT the deck prints under a condition (what it
#   measured) is no promise, its absence fails the rows that read it alone.
proc ::ipqosc::util::ng_promised {deck} {
    set out {}
    set depth 0
    foreach line [split $deck \n] {
        set w [lindex [regexp -inline {^\s*(\S+)} $line] 1]
        if {$w in {if while repeat dowhile foreach}} { incr depth; continue }
        if {$w eq "end"} { if {$depth > 0} { incr depth -1 }; continue }
        if {$depth == 0 && [regexp {^\s*echo\s+RESULT\s+(\S+)} $line -> n]} {
            if {[string first "\$" $n] < 0 && $n ni $out} { lappend out $n }
        }
    }
    return $out
}

# ::ipqosc::util::ng_judge --
#   Why one analysis's ngspice output cannot be used (empty when it can):
#   its error lines (ng_error_lines: the first three and how many more), a
#   RESULT that printed no value or a value that is no finite number (NaN,
#   Inf, text), a RESULT the deck promised (ng_promised) and did not print.
# Arguments:
#   text      the analysis's output
#   promised  the names its deck promised
# Results:
#   list of reasons
proc ::ipqosc::util::ng_judge {text promised} {
    set why {}
    set err [ng_error_lines $text]
    if {[llength $err]} {
        set e "ngspice error: [join [lrange $err 0 2] { | }]"
        if {[llength $err] > 3} { append e " (and [expr {[llength $err] - 3}] more error lines)" }
        lappend why $e
    }
    set seen {}
    set bad {}
    foreach line [split $text \n] {
        if {![regexp {^RESULT\s+(\S+)\s*(\S*)} $line -> k v]} continue
        lappend seen $k
        if {$v eq ""} {
            lappend bad "RESULT $k printed no value"
        } elseif {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} ok] || !$ok} {
            lappend bad "RESULT $k = $v is no finite number"
        }
    }
    if {[llength $bad]} {
        set e [join [lrange $bad 0 2] "; "]
        if {[llength $bad] > 3} { append e " (and [expr {[llength $bad] - 3}] more)" }
        lappend why $e
    }
    set miss [lmap n $promised {expr {$n in $seen ? [continue] : $n}}]
    if {[llength $miss]} { lappend why "the bench promised RESULT [join $miss {, }] and did not print [expr {[llength $miss] > 1 ? {them} : {it}}]" }
    return $why
}

# ::ipqosc::util::ng_exit --
#   Why a process's exit cannot be trusted (empty when it exited 0 within
#   the guard), from one status of parallel.
proc ::ipqosc::util::ng_exit {st} {
    if {[dict get $st hang]} { return "ngspice ran past the guard of [dict get $st guard] s (hang)" }
    set rc [dict get $st rc]
    if {$rc eq ""} { return "ngspice left no exit status" }
    if {$rc == 0} { return "" }
    if {$rc > 128} { return "ngspice was killed by signal [expr {$rc - 128}] (exit status $rc)" }
    return "ngspice exited with status $rc"
}

# ::ipqosc::util::ngspice --
#   Run one deck in batch mode in its run folder (one thread, see rundir)
#   through parallel (the same guard) and judge it as one analysis: a
#   non-zero exit or a kill at the guard (ng_exit), an error line, a RESULT
#   that is no finite number or a promised RESULT missing (ng_judge) is a
#   one-line error naming the deck and the reason.
# Results:
#   the log text
proc ::ipqosc::util::ngspice {dir deck} {
    set text [lindex [parallel [list [list $dir $deck]] 1 st] 0]
    set why [ng_judge $text [ng_promised [slurp [file join $dir [file tail $deck]]]]]
    set x [ng_exit [lindex $st 0]]
    if {$x ne ""} { set why [linsert $why 0 $x] }
    if {[llength $why]} {
        fail "ngspice failed on $deck: [join $why {; }] (see [file join $dir [file rootname [file tail $deck]].log])"
    }
    return $text
}

# ::ipqosc::util::parallel --
#   Run ngspice on several decks, at most $n at a time, each in its own
#   run folder (never two jobs in one folder). Each process runs under the
#   wall-clock guard (ng_guard, through timeout: past it the process and
#   its children are killed), only there to detect a hang.
# Arguments:
#   jobs       list of {dir deck}
#   n          concurrency (cores)
#   statusVar  when given: a variable of the caller set to the list (in the
#              order given) of each process's status dict {rc <exit status,
#              "" when none was read> hang <1: killed at the guard> guard
#              <seconds> secs <wall seconds>} (ng_exit says why one is bad)
# Results:
#   list of log texts in the order given
proc ::ipqosc::util::parallel {jobs {n 2} {statusVar ""}} {
    variable par
    tool_env
    if {[auto_execok timeout] eq ""} { fail "no timeout on PATH: the ngspice guard cannot run" }
    array unset par
    set par(running) 0
    set k 0
    set queue {}
    foreach j $jobs { lappend queue [list $k {*}$j]; incr k }
    set total $k
    set par(done) 0
    while {$par(done) < $total} {
        while {[llength $queue] && $par(running) < $n} {
            lassign [lindex $queue 0] k dir deck kind
            set queue [lrange $queue 1 end]
            # the job's guard: run (default) or long (a Monte Carlo, a convergence run)
            set guard [ng_guard [expr {$kind eq "" ? "run" : $kind}]]
            set par(guard,$k) $guard
            set log [file rootname [file tail $deck]].log
            set tm [expr {[file executable /usr/bin/time] ? "/usr/bin/time -f '%M %U %S' -o '$log.rss' " : ""}]
            # unbuffered stdout: ngspice's errors (stderr) land in the log where they happened
            set sb [expr {[auto_execok stdbuf] ne "" ? "stdbuf -o0 -e0 " : ""}]
            # the guard: timeout runs ngspice in a process group of its own, kills that group (TERM, KILL
            # 10 s later) past the guard and exits 124 (137). Its group gets no signal of the terminal's or
            # of ours, so the shell passes an INT, TERM or HUP it gets on to that group (no ngspice outlives
            # its caller); no input (a read of a terminal from that group would stop it).
            set to "timeout -k 10 $guard "
            set sh "cd '$dir' || exit 1; ${to}${tm}${sb}ngspice -b '[file tail $deck]' < /dev/null > '$log' 2>&1 &"
            append sh " p=\$!; trap 'kill -TERM -\$p 2>/dev/null; exit 143' INT TERM HUP; wait \$p; echo \$?"
            set fh [open |[list sh -c $sh] r]
            fconfigure $fh -blocking 0
            set par(log,$k) [file join $dir $log]
            set par(t0,$k) [clock milliseconds]
            set par(dir,$k) $dir
            set par(out,$k) ""
            set par(total) $total
            fileevent $fh readable [list ::ipqosc::util::_pardone $fh $k]
            incr par(running)
        }
        vwait ::ipqosc::util::par(done)
    }
    set out {}
    set st {}
    for {set k 0} {$k < $total} {incr k} {
        note_rss $par(log,$k).rss 1
        set t ""
        catch {set t [slurp $par(log,$k)]}
        lappend out $t
        set rc [string trim $par(out,$k)]
        if {![string is integer -strict $rc]} { set rc "" }
        set secs $par(secs,$k)
        set guard $par(guard,$k)
        lappend st [dict create rc $rc hang [expr {$rc in {124 137} && $secs >= $guard}] guard $guard secs $secs]
    }
    if {$statusVar ne ""} { upvar 1 $statusVar sv; set sv $st }
    return $out
}

proc ::ipqosc::util::_pardone {fh k} {
    variable par
    variable verbose
    append par(out,$k) [read $fh]
    if {![eof $fh]} { return }
    catch {close $fh}
    incr par(running) -1
    set par(secs,$k) [expr {([clock milliseconds] - $par(t0,$k)) / 1000.0}]
    if {$verbose} {
        # one line as each job ends: which, how long
        set d $par(dir,$k)
        set r [file normalize $::ipqosc::root]
        if {[string first $r/ $d] == 0} { set d [string range $d [string length $r/] end] }
        puts [format "  ngspice %3d/%-3d %-44s %6.1f s" [expr {$par(done) + 1}] $par(total) $d $par(secs,$k)]
        flush stdout
    }
    incr par(done)
}

# ::ipqosc::util::python --
#   A Python interpreter that imports the named modules (IPQOSC_PYTHON
#   first, then python3 on PATH, then /usr/bin/python3, where Debian's
#   python3-sympy installs); a one-line error naming the modules otherwise.
# Arguments:
#   mods   module names
# Results:
#   the interpreter's path
proc ::ipqosc::util::python {{mods sympy}} {
    set cands {}
    if {[info exists ::env(IPQOSC_PYTHON)]} { lappend cands $::env(IPQOSC_PYTHON) }
    lappend cands python3 /usr/bin/python3
    foreach p $cands {
        set exe [auto_execok $p]
        if {$exe eq ""} continue
        if {![catch {exec {*}$exe -c "import [join $mods ,]" 2>@1}]} { return [lindex $exe 0] }
    }
    fail "no python3 with [join $mods {, }] (apt-get install python3-sympy)"
}
